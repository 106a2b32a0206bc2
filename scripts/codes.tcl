source [file join [file dirname [file normalize [info script]]] table.tcl]

table::main {
    lassign [table::arguments $argv {
        -latency {count 2}
        -skip {count 0}
        -lsb {positive 0.0125}
        -offset {integer 16}
    }] path options
    set latency [dict get $options -latency]
    set skip [dict get $options -skip]
    set lsb [dict get $options -lsb]
    set offset [dict get $options -offset]

    set columns [table::load $path {vin code}]
    set vin [dict get $columns vin]
    set code [table::codes [dict get $columns code]]

    # The code of row n + latency belongs to the input of row n, so the last
    # rows of vin have no code.
    set last [expr {[llength $vin] - 1 - $latency}]
    set samples [expr {$last - $skip + 1}]
    if {$samples < 32} {
        error "$path: $samples samples after skip and latency, a full-scale ramp needs at least 32"
    }

    # COMPARE WITH IDEAL
    set errors 0
    for {set c 0} {$c < 32} {incr c} {
        set read($c) 0
        set wrong($c) 0
    }
    for {set n $skip} {$n <= $last} {incr n} {
        set ideal [expr {int(floor([lindex $vin $n] / $lsb)) + $offset}]
        set ideal [expr {min(max($ideal, 0), 31)}]
        set actual [lindex $code [expr {$n + $latency}]]
        incr read($actual)
        if {abs($actual - $ideal) > 1} {
            incr errors
            set wrong($ideal) 1
        }
    }

    set missing 0
    for {set c 0} {$c < 32} {incr c} {
        if {$read($c) == 0 || $wrong($c)} {
            incr missing
        }
    }

    table::report [list code_errors $errors missing_codes $missing]
}
