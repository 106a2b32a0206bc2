source [file join [file dirname [file normalize [info script]]] table.tcl]

table::main {
    lassign [table::arguments $argv {
        -lsb {positive 0.0125}
    }] path options
    set lsb [dict get $options -lsb]

    set columns [table::load $path {comparator trip threshold}]
    set comparators [dict get $columns comparator]
    if {[llength $comparators] != 31} {
        error "$path: [llength $comparators] rows, expected one for each of the 31 comparators"
    }

    # TRIP POINTS AND THRESHOLDS BY COMPARATOR
    foreach value $comparators voltage [dict get $columns trip] \
            reference [dict get $columns threshold] {
        set k [expr {round($value)}]
        if {abs($value - $k) > 1e-6 || $k < 1 || $k > 31} {
            error "$path: comparator $value is not in 1..31"
        }
        if {[info exists trip($k)]} {
            error "$path: comparator $k appears twice"
        }
        set trip($k) $voltage
        set threshold($k) $reference
    }

    # DNL
    set dnlMax 0.0
    set missing 0
    for {set k 1} {$k <= 30} {incr k} {
        set width [expr {$trip([expr {$k + 1}]) - $trip($k)}]
        set dnl [expr {$width / $lsb - 1.0}]
        set dnlMax [expr {max($dnlMax, abs($dnl))}]
        if {$width <= 0.0} {
            incr missing
        }
    }

    # OFFSETS
    # Offsets are taken against the measured taps, so the ladder gain error
    # stays out of them. The DNL above still sees it.
    set sum 0.0
    set offsetMax 0.0
    for {set k 1} {$k <= 31} {incr k} {
        set offset($k) [expr {$trip($k) - $threshold($k)}]
        set sum [expr {$sum + $offset($k)}]
        set offsetMax [expr {max($offsetMax, abs($offset($k)))}]
    }
    set mean [expr {$sum / 31.0}]
    set squares 0.0
    for {set k 1} {$k <= 31} {incr k} {
        set squares [expr {$squares + ($offset($k) - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / 30.0)}]

    # LADDER GAIN
    set gain [expr {($threshold(31) - $threshold(1)) / (30.0 * $lsb) - 1.0}]

    table::report [list \
        dnl_max_lsb [format %.4f $dnlMax] \
        missing_codes $missing \
        offset_sigma_mv [format %.4f [expr {1e3 * $sigma}]] \
        offset_mean_mv [format %.4f [expr {1e3 * $mean}]] \
        offset_max_mv [format %.4f [expr {1e3 * $offsetMax}]] \
        ladder_gain_error_pct [format %.4f [expr {100.0 * $gain}]]]
}
