source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval model {
    variable scripts [file dirname [file normalize [info script]]]
    variable root [file dirname $scripts]
    variable sources {
        model/regflash_params.sv
        model/input_network.sv
        model/ladder.sv
        model/comparator.sv
        model/regflash_model.sv
        model/model_tb.sv
        rtl/encoder.sv
    }

    # Rows before the first code of the record: the reset synchroniser, the
    # capture register and the output register.
    variable skip 4

    # Coherent sines at -0.5 dBFS and 17 degrees, as {cycles samples}.
    variable sines {
        nyquist {63 128}
        sine    {31 128}
        long    {2017 4096}
    }
    variable records {nyquist sine long ramp}

    # The ramp runs from 0.5 LSB below to 0.5 LSB above full scale at 1/32
    # LSB a sample.
    variable overrange 0.5
    variable resolution 32
}

# COMMAND LINE

proc model::arguments {arguments} {
    variable records
    if {[llength $arguments] < 1 || [string match -* [lindex $arguments 0]]} {
        error "usage: [file tail $::argv0] PARAMS_FILE -dir DIR ?-records NAME,NAME...?"
    }
    set options [dict create -params [lindex $arguments 0] -records $records]
    set given [lrange $arguments 1 end]
    if {[llength $given] % 2} {
        error "option [lindex $given end] has no value"
    }
    foreach {option value} $given {
        switch -- $option {
            -dir {
                dict set options -dir [table::value -dir path $value]
            }
            -records {
                set chosen [split $value ", "]
                set chosen [lsearch -all -inline -not -exact $chosen {}]
                if {[llength $chosen] == 0} {
                    error "option -records: no record named"
                }
                foreach name $chosen {
                    if {$name ni $records} {
                        error "option -records: unknown record '$name', expected some of: [join $records {, }]"
                    }
                }
                dict set options -records $chosen
            }
            default {
                error "unknown option $option, expected one of: -dir, -records"
            }
        }
    }
    if {![dict exists $options -dir]} {
        error "option -dir is required"
    }
    return $options
}

# PARAMS FILE
# Only the scalars that the records are built from are read here. The model
# checks the whole file itself.
proc model::scalars {path names} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set values [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        if {$name ni $names} continue
        if {[llength $fields] != 2 || ![regexp $table::number [lindex $fields 1]]} {
            error "$path: '$line' is not a line 'name value'"
        }
        if {[dict exists $values $name]} {
            error "$path: $name appears twice"
        }
        dict set values $name [expr {double([lindex $fields 1])}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# SIMULATION

proc model::compile {directory} {
    variable root
    variable sources
    set vvp [file join $directory model.vvp]
    file delete $vvp
    set paths [lmap source $sources {file join $root $source}]
    # The encoder has no timescale of its own and inherits the model's, so
    # that warning alone is turned off.
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $vvp {*}$paths 2>@1} output]} {
        error "iverilog failed:\n$output"
    }
    if {[string trim $output] ne ""} {
        error "iverilog warned:\n$output"
    }
    if {![file isfile $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

# Runs one record and returns its codes, one a row.
proc model::simulate {vvp params directory name rows plusargs} {
    set path [file join $directory $name.codes]
    file delete $path
    set command [list vvp -n $vvp +params=[file normalize $params] +out=$path +rows=$rows {*}$plusargs]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "record $name: vvp failed:\n$output"
    }
    # vvp reports errors of its own without an exit status, so anything but
    # the closing $finish line fails the record.
    foreach line [split [string trim $output] \n] {
        if {![regexp {\$finish called at [0-9]+ } $line]} {
            error "record $name: vvp printed '$line'"
        }
    }

    if {![file isfile $path]} {
        error "record $name: vvp wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] != $rows} {
        error "$path: [llength $lines] rows, expected $rows"
    }
    set codes {}
    set row 0
    foreach line $lines {
        incr row
        if {![regexp {^[0-9]+$} $line] || $line > 31} {
            error "$path:$row: '$line' is not a code in 0..31"
        }
        lappend codes [scan $line %d]
    }
    return $codes
}

# FIGURES

# SNDR and SFDR of a 128-sample record by the script and options of the
# transistor-level sine bench.
proc model::short_record {directory name codes samples cycles amplitude} {
    variable scripts
    variable skip
    set path [file join $directory $name.txt]
    set channel [open $path w]
    puts $channel " code"
    foreach code $codes {
        puts $channel " $code"
    }
    close $channel

    set command [list [info nameofexecutable] [file join $scripts sndr.tcl] $path \
        -skip $skip -samples $samples -bin $cycles -amplitude [format %.3f $amplitude]]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "record $name: sndr.tcl failed: $output"
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> figure value]} {
            error "record $name: sndr.tcl printed '$line'"
        }
        dict set figures $figure $value
    }
    foreach figure {sndr_db sfdr_db} {
        if {![dict exists $figures $figure]} {
            error "record $name: sndr.tcl printed no $figure"
        }
    }
    return [list [dict get $figures sndr_db] [dict get $figures sfdr_db]]
}

# SNDR and SFDR of a long record from an FFT, with the same bins as
# sndr.tcl: one-sided power, the Nyquist bin not doubled.
proc model::long_record {name codes cycles} {
    set size [llength $codes]
    set half [expr {$size / 2}]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($size)}]
    set spectrum [math::fourier::dft [lmap code $codes {expr {$code - $mean}}]]

    set signal 0.0
    set noise 0.0
    set spur 0.0
    for {set k 1} {$k <= $half} {incr k} {
        lassign [lindex $spectrum $k] real imaginary
        set scale [expr {$k == $half ? 1.0 : 2.0}]
        set power [expr {$scale * ($real * $real + $imaginary * $imaginary) / ($size * $size)}]
        if {$k == $cycles} {
            set signal $power
        } else {
            set noise [expr {$noise + $power}]
            set spur [expr {max($spur, $power)}]
        }
    }
    if {$noise <= 0.0 || $signal <= $spur} {
        error "record $name: the signal bin $cycles is not the largest or the record is a pure tone"
    }
    return [list [format %.3f [expr {10.0 * log10($signal / $noise)}]] \
        [format %.3f [expr {10.0 * log10($signal / $spur)}]]]
}

# DNL, end-point INL and missing codes from a slow ramp. A transition lies
# halfway between the last sample below its code and the next one, counted
# over the whole ramp so that a bubble gives one transition, not two.
proc model::ramp_record {name codes first step} {
    if {[lindex $codes 0] != 0 || [lindex $codes end] != 31} {
        error "record $name: the ramp runs from code [lindex $codes 0] to [lindex $codes end], not 0 to 31"
    }
    for {set c 1} {$c <= 31} {incr c} {
        set below 0
        foreach code $codes {
            if {$code < $c} {incr below}
        }
        set transition($c) [expr {$first + ($below - 0.5) * $step}]
    }

    set lsb [expr {($transition(31) - $transition(1)) / 30.0}]
    if {$lsb <= 0.0} {
        error "record $name: the first and last transitions do not span the ramp"
    }
    set dnlMax 0.0
    set missing 0
    for {set c 1} {$c <= 30} {incr c} {
        set width [expr {$transition([expr {$c + 1}]) - $transition($c)}]
        set dnlMax [expr {max($dnlMax, abs($width / $lsb - 1.0))}]
        if {$width <= 0.0} {
            incr missing
        }
    }
    set inlMax 0.0
    for {set c 1} {$c <= 31} {incr c} {
        set inl [expr {($transition($c) - $transition(1)) / $lsb - ($c - 1)}]
        set inlMax [expr {max($inlMax, abs($inl))}]
    }
    return [list [format %.4f $dnlMax] [format %.4f $inlMax] $missing]
}

# MAIN

table::main {
    package require math::fourier
    set options [model::arguments $argv]
    set params [dict get $options -params]
    set directory [dict get $options -dir]
    set scalars [model::scalars $params {lsb period clock_phase}]
    set lsb [dict get $scalars lsb]
    set period [dict get $scalars period]
    set clockPhase [dict get $scalars clock_phase]
    set skip $model::skip

    file mkdir $directory
    set vvp [model::compile $directory]

    set figures {}
    set names {
        nyquist {sndr_nyquist_db sfdr_nyquist_db}
        sine    {sndr_db sfdr_db}
        long    {sndr_long_db sfdr_long_db}
    }
    set amplitude [expr {16.0 * 10.0 ** (-0.5 / 20.0)}]
    foreach name [dict get $options -records] {
        if {$name eq "ramp"} {
            set from [expr {-(16.0 + $model::overrange) * $lsb}]
            set to [expr {(16.0 + $model::overrange) * $lsb}]
            set samples [expr {round(2.0 * (16.0 + $model::overrange) * $model::resolution)}]
            set rows [expr {$samples + $skip}]
            set codes [lrange [model::simulate $vvp $params $directory $name $rows \
                [list +ramp +samples=$samples +from=$from +to=$to]] $skip end]

            # The first code read is that of the sample taken on the clock
            # edge one period after time 0.
            set step [expr {($to - $from) / $samples}]
            set first [expr {$from + $step * (1.0 + $clockPhase / $period)}]
            lassign [model::ramp_record $name $codes $first $step] dnl inl missing
            lappend figures dnl_max_lsb $dnl inl_max_lsb $inl missing_codes $missing
            continue
        }

        lassign [dict get $model::sines $name] cycles samples
        set rows [expr {$samples + $skip}]
        set codes [model::simulate $vvp $params $directory $name $rows \
            [list +samples=$samples +cycles=$cycles +amplitude=[expr {$amplitude * $lsb}] +phase=17]]
        if {$samples == 128} {
            set result [model::short_record $directory $name $codes $samples $cycles $amplitude]
        } else {
            set result [model::long_record $name [lrange $codes $skip end] $cycles]
        }
        foreach figure [dict get $names $name] value $result {
            lappend figures $figure $value
        }
    }
    table::report $figures
}
