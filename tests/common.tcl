package require tcltest 2.5
namespace import ::tcltest::*

set testsDirectory [file dirname [file normalize [info script]]]
set scriptsDirectory [file join [file dirname $testsDirectory] scripts]

set scratchBase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchBase regflash_tests_[pid]_[clock microseconds]]
file mkdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

# INPUT FILES

proc format_row {values} {
    set fields {}
    foreach value $values {
        lappend fields [format %.10e $value]
    }
    return " [join $fields {  }]"
}

# Writes a table the way wrdata does with wr_singlescale and wr_vecnames.
proc write_table {name header rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        puts $channel [format_row $row]
    }
    close $channel
    return $path
}

proc replace_field {rows row column value} {
    lset rows $row $column $value
    return $rows
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# RUNNING A SCRIPT

proc run {script args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set command [list [info nameofexecutable] [file join $::scriptsDirectory $script.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$command > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "$code: $message"
        }
    }
    return [list $status [read_text $output] [string trim [read_text $errors]]]
}

# Returns the printed figures as a name/value list, or a description of what
# went wrong so that a failing test shows it.
proc figures {script args} {
    lassign [run $script {*}$args] status output errors
    if {$status != 0} {
        return "exit status $status: $errors"
    }
    if {$errors ne ""} {
        return "stderr not empty: $errors"
    }
    if {[string index $output end] ne "\n"} {
        return "output does not end in a newline: '$output'"
    }
    set result {}
    foreach line [split [string range $output 0 end-1] \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = ([-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)$} $line -> name value]} {
            return "not a figure line: '$line'"
        }
        lappend result $name $value
    }
    return $result
}

# A run that must fail: exit status 1, a message, no figure.
proc failure {script args} {
    lassign [run $script {*}$args] status output errors
    if {$status == 1 && $output eq "" && $errors ne ""} {
        return "failed: $errors"
    }
    return "status $status, output '$output', stderr '$errors'"
}

# MATCHING FIGURES

# The expected result is a list of {name value ?tolerance?}. Every printed
# figure must be listed and every listed figure printed.
proc match_figures {expected actual} {
    if {[catch {llength $actual} length] || $length % 2} {
        return 0
    }
    if {[lsort [dict keys $actual]] ne [lsort [lmap entry $expected {lindex $entry 0}]]} {
        return 0
    }
    foreach entry $expected {
        lassign $entry name value tolerance
        if {$tolerance eq ""} {
            set tolerance 0
        }
        if {abs([dict get $actual $name] - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch figures match_figures

proc decibels {ratio} {
    return [expr {10.0 * log10($ratio)}]
}

# RECORDS

set lsb 0.0125
set pi [expr {acos(-1.0)}]

proc ideal_code {vin {lsb 0.0125} {offset 16}} {
    return [expr {min(max(int(floor($vin / $lsb)) + $offset, 0), 31)}]
}

# Full-scale ramp in quarter-LSB steps, overranged by about 2 LSB at both
# ends. Each row is {vin code} with the code delayed by the latency, and the
# pipeline rows before the first code read mid-scale.
proc ramp_rows {{latency 2} {lsb 0.0125} {offset 16}} {
    set inputs {}
    set start [expr {-18 * $lsb}]
    for {set n 0} {$n < 144} {incr n} {
        lappend inputs [expr {$start + ($n + 0.5) * $lsb / 4.0}]
    }
    return [delayed_rows $inputs $latency $lsb $offset]
}

proc delayed_rows {inputs latency {lsb 0.0125} {offset 16}} {
    set rows {}
    for {set n 0} {$n < [llength $inputs]} {incr n} {
        set source [expr {$n - $latency}]
        if {$source < 0} {
            set code 16
        } else {
            set code [ideal_code [lindex $inputs $source] $lsb $offset]
        }
        lappend rows [list [lindex $inputs $n] $code]
    }
    return $rows
}

# Coherent sine through an ideal 5-bit quantiser, as {time code} rows.
proc sine_rows {{amplitude_dbfs -0.5} {size 128} {bin 31} {phase 0.1}} {
    set amplitude [expr {0.2 * 10.0 ** ($amplitude_dbfs / 20.0)}]
    set rows {}
    for {set n 0} {$n < $size} {incr n} {
        set vin [expr {$amplitude * sin(2.0 * $::pi * $bin * $n / $size + $phase)}]
        lappend rows [list [expr {$n * 2.5e-9}] [ideal_code $vin]]
    }
    return $rows
}

# Trip points as {comparator trip threshold} rows. The thresholds carry a
# ladder gain error given as a fraction, and the offsets in volts per
# comparator are added to them.
proc trip_rows {{offsets {}} {lsb 0.0125} {gain 0.0}} {
    set rows {}
    for {set k 1} {$k <= 31} {incr k} {
        set threshold [expr {($k - 16) * $lsb * (1.0 + $gain)}]
        set trip $threshold
        if {[dict exists $offsets $k]} {
            set trip [expr {$trip + [dict get $offsets $k]}]
        }
        lappend rows [list $k $trip $threshold]
    }
    return $rows
}

# Wake record as {time code} rows every 2.5 ns up to 100 ns, from a list of
# {start_ns code} steps.
proc wake_rows {steps} {
    set rows {}
    for {set n 0} {$n <= 40} {incr n} {
        set time [expr {$n * 2.5}]
        foreach {start value} $steps {
            if {$time >= $start} {
                set code $value
            }
        }
        lappend rows [list [expr {$time * 1e-9}] $code]
    }
    return $rows
}
