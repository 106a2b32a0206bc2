namespace eval table {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable integer {^[-+]?[0-9]+$}
}

# COMMAND LINE

# Known options are a dict of option -> {type default}. A default of
# "required" makes the option mandatory.
proc table::arguments {arguments known} {
    if {[llength $arguments] < 1 || [string match -* [lindex $arguments 0]]} {
        error "usage: [file tail $::argv0] FILE ?options?"
    }
    set path [lindex $arguments 0]
    set given [lrange $arguments 1 end]
    if {[llength $given] % 2} {
        error "option [lindex $given end] has no value"
    }

    set options [dict create]
    foreach {option value} $given {
        if {![dict exists $known $option]} {
            error "unknown option $option, expected one of: [join [dict keys $known] {, }]"
        }
        dict set options $option [value $option [lindex [dict get $known $option] 0] $value]
    }

    dict for {option entry} $known {
        lassign $entry type default
        if {[dict exists $options $option]} continue
        if {$default eq "required"} {
            error "option $option is required"
        }
        dict set options $option $default
    }
    return [list $path $options]
}

proc table::value {option type text} {
    variable number
    variable integer
    switch -- $type {
        count - integer {
            if {![regexp $integer $text] || [scan $text %d value] != 1} {
                error "option $option: '$text' is not an integer"
            }
            if {$type eq "count" && $value < 0} {
                error "option $option: $text is negative"
            }
        }
        real - positive {
            if {![regexp $number $text] || [scan $text %g value] != 1} {
                error "option $option: '$text' is not a number"
            }
            if {$type eq "positive" && $value <= 0} {
                error "option $option: $text is not positive"
            }
        }
        name {
            if {![regexp {^[a-z][a-z0-9_]*$} $text]} {
                error "option $option: '$text' is not a figure name"
            }
            set value $text
        }
        path {
            if {$text eq "" || [string index $text 0] eq "-"} {
                error "option $option: '$text' is not a file name"
            }
            set value $text
        }
        default {
            error "option $option has unknown type $type"
        }
    }
    return $value
}

# READING

# Reads a file written by wrdata with wr_singlescale and wr_vecnames and
# returns a dict of column name -> list of values for the wanted columns.
proc table::load {path wanted} {
    variable number
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [string trimright [::read $channel]]
    close $channel
    if {$text eq ""} {
        error "$path: empty file"
    }

    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set positions [dict create]
    foreach name $header {
        if {[regexp $number $name]} {
            error "$path: no header line, the first line is numeric"
        }
        if {[dict exists $positions $name]} {
            error "$path: column $name appears twice"
        }
        dict set positions $name [dict size $positions]
    }
    foreach name $wanted {
        if {![dict exists $positions $name]} {
            error "$path: no column $name (columns: [join $header { }])"
        }
    }

    set columns [dict create]
    foreach name $wanted {
        dict set columns $name {}
    }
    set width [llength $header]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path:$lineNumber: expected $width fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![regexp $number $field] || [scan $field %g value] != 1
                    || !(abs($value) < Inf)} {
                error "$path:$lineNumber: '$field' is not a number"
            }
        }
        foreach name $wanted {
            scan [lindex $fields [dict get $positions $name]] %g value
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Turns a column of output codes into integers, failing on anything that is
# not a code of the converter.
proc table::codes {values {name code}} {
    set codes {}
    foreach value $values {
        set code [expr {round($value)}]
        if {abs($value - $code) > 1e-6 || $code < 0 || $code > 31} {
            error "$name [format %.10g $value] is not a code in 0..31"
        }
        lappend codes $code
    }
    return $codes
}

# WAVEFORMS

# Fails unless every time is later than the one before.
proc table::increasing {path times} {
    set previous -Inf
    foreach time $times {
        if {$time <= $previous} {
            error "$path: time does not increase at $time s"
        }
        set previous $time
    }
}

# Crossings of level by a sampled waveform, as interpolated times, in the
# given direction (1 rising, 0 falling).
proc table::crossings {times values level rising} {
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set above [expr {$value >= $level}]
        set wasAbove [expr {$lastValue >= $level}]
        if {$above != $wasAbove && $above == $rising} {
            lappend found [expr {$lastTime + ($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# Linear interpolation of a sampled waveform; times must be increasing.
proc table::interpolate {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0]} {return [lindex $values 0]}
    if {$time >= [lindex $times $high]} {return [lindex $values $high]}
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set v0 [lindex $values $low]
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($time - $t0) / ([lindex $times $high] - $t0)}]
}

# Index, possibly fractional, of the middle of the longest run of entries
# equal to the smallest one; the first such run wins a tie.
proc table::longest_minimum {counts} {
    set fewest [tcl::mathfunc::min {*}$counts]
    set bestStart 0
    set bestLength 0
    set start -1
    foreach count [concat $counts Inf] step [concat [lsearch -all $counts *] [llength $counts]] {
        if {$count == $fewest} {
            if {$start < 0} {set start $step}
        } elseif {$start >= 0} {
            if {$step - $start > $bestLength} {
                set bestStart $start
                set bestLength [expr {$step - $start}]
            }
            set start -1
        }
    }
    return [expr {$bestStart + ($bestLength - 1) / 2.0}]
}

# OUTPUT

proc table::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

# Figures are printed together at the end so that a failure leaves no
# partial set behind.
proc table::report {figures} {
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
