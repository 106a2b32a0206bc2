source [file join [file dirname [file normalize [info script]]] common.tcl]

# Offsets in volts that widen code `wide` by `plus` LSB and narrow code
# `narrow` by `minus` LSB, moving every trip point above each of them.
proc step_offsets {wide plus narrow minus} {
    set offsets {}
    for {set k 1} {$k <= 31} {incr k} {
        set shift 0.0
        if {$k > $wide} {
            set shift [expr {$shift + $plus * $::lsb}]
        }
        if {$k > $narrow} {
            set shift [expr {$shift - $minus * $::lsb}]
        }
        dict set offsets $k $shift
    }
    return $offsets
}

proc offset_figures {offsets {gain 0.0}} {
    return [figures dnl [write_table trips.txt {comparator trip threshold} \
        [trip_rows $offsets $::lsb $gain]]]
}

# IDEAL TRIP POINTS

test dnl-1.1 {ideal trip points} -body {
    offset_figures {}
} -match figures -result {{dnl_max_lsb 0} {missing_codes 0} {offset_sigma_mv 0}
    {offset_mean_mv 0} {offset_max_mv 0} {ladder_gain_error_pct 0}}

test dnl-1.2 {-lsb sets the ideal trip points} -body {
    figures dnl [write_table trips.txt {comparator trip threshold} [trip_rows {} 0.025]] -lsb 0.025
} -match figures -result {{dnl_max_lsb 0} {missing_codes 0} {offset_sigma_mv 0}
    {offset_mean_mv 0} {offset_max_mv 0} {ladder_gain_error_pct 0}}

# PLANTED DNL

# Offsets here are 0 up to comparator 10, +5 mV up to 20 and -2.5 mV above,
# or the same with the two steps swapped.
test dnl-2.1 {wide code +0.4 LSB, narrow code -0.6 LSB} -body {
    lrange [offset_figures [step_offsets 10 0.4 20 0.6]] 0 3
} -match figures -result {{dnl_max_lsb 0.6 1e-4} {missing_codes 0}}

test dnl-2.2 {wide code +0.6 LSB, narrow code -0.4 LSB} -body {
    lrange [offset_figures [step_offsets 10 0.6 20 0.4]] 0 3
} -match figures -result {{dnl_max_lsb 0.6 1e-4} {missing_codes 0}}

test dnl-2.3 {code 1 and code 30 count, +0.3 and +0.45 LSB} -body {
    lrange [offset_figures [list 1 [expr {-0.3 * $lsb}] 31 [expr {0.45 * $lsb}]]] 0 1
} -match figures -result {{dnl_max_lsb 0.45 1e-4}}

test dnl-2.4 {code 1 and code 30 count, +0.45 and +0.3 LSB} -body {
    lrange [offset_figures [list 1 [expr {-0.45 * $lsb}] 31 [expr {0.3 * $lsb}]]] 0 1
} -match figures -result {{dnl_max_lsb 0.45 1e-4}}

test dnl-2.5 {rows in reverse and shuffled order} -setup {
    set rows [trip_rows [step_offsets 10 0.4 20 0.6]]
    set shuffled {}
    for {set i 0} {$i < 31} {incr i} {
        lappend shuffled [lindex $rows [expr {($i * 13) % 31}]]
    }
} -body {
    list [figures dnl [write_table reversed.txt {comparator trip threshold} [lreverse $rows]]] \
        [figures dnl [write_table shuffled.txt {comparator trip threshold} $shuffled]]
} -result [lrepeat 2 [figures dnl [write_table sorted.txt {comparator trip threshold} \
    [trip_rows [step_offsets 10 0.4 20 0.6]]]]]

# MISSING CODES

test dnl-3.1 {a code of zero width is missing} -body {
    lrange [offset_figures [list 13 [expr {-$lsb}]]] 0 3
} -match figures -result {{dnl_max_lsb 1 1e-4} {missing_codes 1}}

test dnl-3.2 {a code of negative width is missing too} -body {
    set offsets [list 13 [expr {-$lsb}] 20 [expr {-$lsb - 0.001}]]
    lrange [offset_figures $offsets] 0 3
} -match figures -result {{dnl_max_lsb 1.08 1e-4} {missing_codes 2}}

# OFFSETS

# Fifteen comparators at +2 mV, fifteen at -2 mV and one at zero have a
# sample standard deviation of exactly 2 mV. The population figure would be
# 1.967 mV. Alternating signs make every code 0.32 LSB wide or narrow.
proc alternating_offsets {shift} {
    set offsets {}
    for {set k 1} {$k <= 30} {incr k} {
        dict set offsets $k [expr {($k % 2 ? 0.002 : -0.002) + $shift}]
    }
    dict set offsets 31 $shift
    return $offsets
}

test dnl-4.1 {offset sigma uses N - 1} -body {
    offset_figures [alternating_offsets 0.0]
} -match figures -result {{dnl_max_lsb 0.32 1e-4} {missing_codes 0}
    {offset_sigma_mv 2 1e-4} {offset_mean_mv 0 1e-4} {offset_max_mv 2 1e-4}
    {ladder_gain_error_pct 0 1e-4}}

test dnl-4.2 {positive mean offset} -body {
    offset_figures [alternating_offsets 0.0015]
} -match figures -result {{dnl_max_lsb 0.32 1e-4} {missing_codes 0}
    {offset_sigma_mv 2 1e-4} {offset_mean_mv 1.5 1e-4} {offset_max_mv 3.5 1e-4}
    {ladder_gain_error_pct 0 1e-4}}

test dnl-4.3 {negative mean offset} -body {
    offset_figures [alternating_offsets -0.0015]
} -match figures -result {{dnl_max_lsb 0.32 1e-4} {missing_codes 0}
    {offset_sigma_mv 2 1e-4} {offset_mean_mv -1.5 1e-4} {offset_max_mv 3.5 1e-4}
    {ladder_gain_error_pct 0 1e-4}}

# Two offsets, +5 mV and -7 mV, or the signs swapped. Their sample sigma is
# sqrt((25 + 49 - 4 / 31) / 30) mV.
test dnl-4.4 {largest offset negative} -body {
    offset_figures {5 0.005 25 -0.007}
} -match figures -result [list {dnl_max_lsb 0.56 1e-4} {missing_codes 0} \
    [list offset_sigma_mv [expr {sqrt((74.0 - 4.0 / 31.0) / 30.0)}] 1e-4] \
    [list offset_mean_mv [expr {-2.0 / 31.0}] 1e-4] {offset_max_mv 7 1e-4} \
    {ladder_gain_error_pct 0 1e-4}]

test dnl-4.5 {largest offset positive} -body {
    offset_figures {5 -0.005 25 0.007}
} -match figures -result [list {dnl_max_lsb 0.56 1e-4} {missing_codes 0} \
    [list offset_sigma_mv [expr {sqrt((74.0 - 4.0 / 31.0) / 30.0)}] 1e-4] \
    [list offset_mean_mv [expr {2.0 / 31.0}] 1e-4] {offset_max_mv 7 1e-4} \
    {ladder_gain_error_pct 0 1e-4}]

# ROW CHECKS

test dnl-5.1 {30 rows fail} -body {
    failure dnl [write_table trips.txt {comparator trip threshold} [lrange [trip_rows] 0 end-1]]
} -match glob -result {failed: *30 rows*}

test dnl-5.2 {a comparator twice fails} -body {
    failure dnl [write_table trips.txt {comparator trip threshold} [replace_field [trip_rows] 4 0 4]]
} -match glob -result {failed: *comparator 4 appears twice*}

foreach {name number} {zero 0 above 32 fractional 3.5 negative -1} {
    test dnl-5.3-$name "comparator $number fails" -body {
        failure dnl [write_table trips.txt {comparator trip threshold} [replace_field [trip_rows] 2 0 $number]]
    } -match glob -result {failed: *not in 1..31*}
}

# MEASURED THRESHOLDS

# A ladder 2 % short puts the end trip points 3.75 mV inside the ideal ones,
# which must not show as offset.
test dnl-6.1 {ladder gain error is no offset} -body {
    offset_figures {} -0.02
} -match figures -result {{dnl_max_lsb 0.02 1e-4} {missing_codes 0} {offset_sigma_mv 0 1e-4}
    {offset_mean_mv 0 1e-4} {offset_max_mv 0 1e-4} {ladder_gain_error_pct -2 1e-4}}

# Against the ideal taps the largest offset would be 5.9375 mV (comparator
# 29), and trip minus threshold taken the other way round flips the mean.
test dnl-6.2 {offsets against a long ladder} -body {
    offset_figures [alternating_offsets 0.0015] 0.015
} -match figures -result {{dnl_max_lsb 0.335 1e-4} {missing_codes 0}
    {offset_sigma_mv 2 1e-4} {offset_mean_mv 1.5 1e-4} {offset_max_mv 3.5 1e-4}
    {ladder_gain_error_pct 1.5 1e-4}}

# A tap off the straight line, with its trip point moved along with it.
proc moved_tap {comparator shift} {
    set rows [trip_rows]
    foreach column {1 2} {
        set value [expr {[lindex $rows $comparator-1 $column] + $shift}]
        set rows [replace_field $rows $comparator-1 $column $value]
    }
    return [write_table trips.txt {comparator trip threshold} $rows]
}

test dnl-6.3 {an inner tap off the line is no offset and no gain error} -body {
    figures dnl [moved_tap 20 0.003]
} -match figures -result {{dnl_max_lsb 0.24 1e-4} {missing_codes 0} {offset_sigma_mv 0 1e-4}
    {offset_mean_mv 0 1e-4} {offset_max_mv 0 1e-4} {ladder_gain_error_pct 0 1e-4}}

# 3 mV over 30 LSB is 0.8 %.
test dnl-6.4 {the end taps set the gain error} -body {
    figures dnl [moved_tap 31 0.003]
} -match figures -result {{dnl_max_lsb 0.24 1e-4} {missing_codes 0} {offset_sigma_mv 0 1e-4}
    {offset_mean_mv 0 1e-4} {offset_max_mv 0 1e-4} {ladder_gain_error_pct 0.8 1e-4}}

test dnl-6.5 {a table without thresholds fails} -body {
    set rows [lmap row [trip_rows] {lrange $row 0 1}]
    failure dnl [write_table trips.txt {comparator trip} $rows]
} -match glob -result {failed: *no column threshold*}

finish
