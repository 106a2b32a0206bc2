source [file join [file dirname [file normalize [info script]]] table.tcl]

table::main {
    lassign [table::arguments $argv {
        -from {real required}
        -final {count 24}
        -tolerance {count 1}
        -name {name wake_ns}
    }] path options
    set release [dict get $options -from]
    set final [dict get $options -final]
    set tolerance [dict get $options -tolerance]
    set figure [dict get $options -name]
    if {$final > 31} {
        error "-final $final is not a code in 0..31"
    }

    set columns [table::load $path {time code}]
    set times [dict get $columns time]
    set codes [table::codes [dict get $columns code]]

    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "$path: time runs backwards at $time s"
        }
        set previous $time
    }

    # ROWS AFTER RELEASE
    set after {}
    foreach time $times code $codes {
        if {$time >= $release} {
            lappend after $time $code
        }
    }
    if {[llength $after] == 0} {
        error "$path: no rows at or after -from $release s"
    }

    # SETTLED TAIL
    # Walk back from the end, so that a code which reaches the final value and
    # then leaves it again does not count as settled.
    set settled ""
    foreach {code time} [lreverse $after] {
        if {abs($code - $final) > $tolerance} break
        set settled $time
    }
    if {$settled eq ""} {
        error "$path: the last code is [lindex $after end], not within $tolerance of $final, so the converter never settled"
    }

    table::report [list $figure [format %.3f [expr {1e9 * ($settled - $release)}]]]
}
