source [file join [file dirname [file normalize [info script]]] common.tcl]

# RECORDS

# A 196.875 MHz sine at -0.5 dBFS sampled every 10 ps for 120 ns, with the
# bank clock rising at 0.5 ns + n x 2.5 ns and two comparators (2 and 30)
# that decide vin(edge - delay) against their thresholds. Each output changes
# 0.3 ns after its edge and holds until the next decision. The thresholds
# carry a ladder gain error of -3 %. A comparator given as stuck reads 0,
# and one given as inverted decides the opposite way.
proc overdrive_rows {{delay 0.3e-9} {stuck {}} {inverted {}} {amplitude 0.188813} {stop 120e-9}} {
    set thresholds [dict create 2 [expr {-14 * 0.0125 * 0.97}] 30 [expr {14 * 0.0125 * 0.97}]]
    set omega [expr {2.0 * $::pi * 196.875e6}]
    set rows {}
    set held [dict create 2 0 30 0]
    set nextEdge 0.5e-9
    set update Inf
    set pending {}
    for {set n 0} {$n * 10e-12 <= $stop} {incr n} {
        set time [expr {$n * 10e-12}]
        if {$time >= $nextEdge - 1e-15} {
            set pending [dict create]
            foreach k {2 30} {
                set sample [expr {$amplitude * sin($omega * ($nextEdge - $delay))}]
                set decision [expr {$sample > [dict get $thresholds $k]}]
                if {$k in $inverted} {set decision [expr {!$decision}]}
                if {$k in $stuck} {set decision 0}
                dict set pending $k $decision
            }
            set update [expr {$nextEdge + 0.3e-9}]
            set nextEdge [expr {$nextEdge + 2.5e-9}]
        }
        if {$time >= $update - 1e-15} {
            set held $pending
            set update Inf
        }
        set phase [expr {fmod($time - 0.5e-9 + 5e-9, 2.5e-9)}]
        set clk [expr {$phase < 1.25e-9 ? 1.2 : 0.0}]
        lappend rows [list $time [expr {$amplitude * sin($omega * $time)}] $clk 1.2 \
            [expr {1.2 * [dict get $held 2]}] [dict get $thresholds 2] \
            [expr {1.2 * [dict get $held 30]}] [dict get $thresholds 30]]
    }
    return $rows
}

set header {time vin clk vdd t2 ref2 t30 ref30}

# KNOWN ANSWERS

test overdrive-1.1 {ideal comparators miss nothing and give their delay} -body {
    set result [figures overdrive [write_table od.txt $::header [overdrive_rows 0.3e-9]]]
    list [dict get $result missed_peaks] [dict get $result wrong_decisions] \
        [expr {[dict get $result peaks_judged] >= 4}] [expr {abs([dict get $result aperture_ns] - 0.3) <= 0.1}]
} -result {0 0 1 1}

# The search must find a delay early and late in its range alike.
test overdrive-1.2 {the aperture is found at 0.1 ns and at 0.8 ns} -body {
    set early [figures overdrive [write_table early.txt $::header [overdrive_rows 0.1e-9]]]
    set late [figures overdrive [write_table late.txt $::header [overdrive_rows 0.8e-9]]]
    list [expr {abs([dict get $early aperture_ns] - 0.1) <= 0.1}] [dict get $early wrong_decisions] \
        [expr {abs([dict get $late aperture_ns] - 0.8) <= 0.1}] [dict get $late wrong_decisions]
} -result {1 0 1 0}

# The delay fit serves the stuck comparator as well as it can, but no delay
# in the 1 ns range hides every peak of the record.
test overdrive-1.3 {a comparator that never fires misses peaks} -body {
    set result [figures overdrive [write_table stuck.txt $::header [overdrive_rows 0.3e-9 30]]]
    expr {[dict get $result missed_peaks] >= 2}
} -result 1

# An inverted comparator 2 is wrong on nearly every judged sample, both
# beyond its threshold and inside it.
test overdrive-1.4 {an inverted comparator gives many wrong decisions} -body {
    set result [figures overdrive [write_table inverted.txt $::header [overdrive_rows 0.3e-9 {} 2]]]
    list [expr {[dict get $result missed_peaks] > 0}] \
        [expr {[dict get $result wrong_decisions] > 2 * [dict get $result missed_peaks]}]
} -result {1 1}

# BAD INPUT

test overdrive-2.1 {a missing column fails} -body {
    set rows [lmap row [overdrive_rows] {lrange $row 0 6}]
    failure overdrive [write_table short.txt [lrange $::header 0 6] $rows]
} -match glob -result {failed: *no column ref30*}

test overdrive-2.2 {a record with too few clock edges fails} -body {
    failure overdrive [write_table short_record.txt $::header [overdrive_rows 0.3e-9 {} {} 0.188813 40e-9]]
} -match glob -result {failed: *clock edges*}

test overdrive-2.3 {an input that never passes a threshold fails} -body {
    failure overdrive [write_table small.txt $::header [overdrive_rows 0.3e-9 {} {} 0.05]]
} -match glob -result {failed: *does not overdrive*}

test overdrive-2.4 {a comparator on the wrong side of mid-scale fails} -body {
    failure overdrive [write_table od.txt $::header [overdrive_rows]] -low 20
} -match glob -result {failed: *-low 20*}

test overdrive-2.5 {a garbled value fails} -body {
    set path [write_table garbled.txt $::header [overdrive_rows]]
    set text [read_text $path]
    set at [string first \n [string range $text 2000 end]]
    write_text garbled.txt [string replace $text [expr {2000 + $at + 2}] [expr {2000 + $at + 17}] nan]
    failure overdrive $path
} -match glob -result {failed: *not a number*}

finish
