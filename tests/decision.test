source [file join [file dirname [file normalize [info script]]] common.tcl]

# RECORDS

# Three comparators at thresholds -5, 0 and +5 LSB on a 196.875 MHz sine at
# -0.5 dBFS, sampled every 10 ps for 60 ns. Comparator k's clock rises at
# 0.5 ns + n x 2.5 ns plus its skew and stays high for 1.25 ns. Its
# preamplifier output is three times the input 0.4 ns earlier less the
# threshold, and its latch outputs split to the rails 0.2 ns after the edge
# and sit 20 mV apart, in the sign of the last decision, at the end of
# reset. The hold node takes the decision after the comparator's own delay.
# A comparator listed as inverted holds the opposite decision, one listed as
# wrong has its latch decide the opposite way too, and one listed as
# glitching drives its hold node to the other rail for the first 0.2 ns of
# every evaluation.
proc decision_rows {delays {skews {0 0 0}} {inverted {}} {amplitude 0.188813} {stop 60e-9} {wrong {}} {glitching {}}} {
    set thresholds {-0.0625 0.0 0.0625}
    set omega [expr {2.0 * $::pi * 196.875e6}]
    set rows {}
    foreach k {1 2 3} {
        set decision($k) 0
        set held($k) 0
        set hold($k) 0
        set change($k) Inf
    }
    for {set n 0} {$n * 10e-12 <= $stop} {incr n} {
        set time [expr {$n * 10e-12}]
        set vin [expr {$amplitude * sin($omega * $time)}]
        set row [list $time $vin 1.2]
        foreach k {1 2 3} threshold $thresholds delay $delays skew $skews {
            # Clock phase in 10 ps steps: 250 a period, high for the first 125
            set phase [expr {($n - 50 - int(round($skew / 10e-12))) % 250}]
            set high [expr {$phase < 125}]
            set edge [expr {$time - $phase * 10e-12}]
            if {$phase == 0} {
                set before [expr {$amplitude * sin($omega * ($edge - 0.4e-9))}]
                set decision($k) [expr {$before > $threshold}]
                if {$k in $wrong} {set decision($k) [expr {!$decision($k)}]}
                set held($k) [expr {$k in $inverted ? !$decision($k) : $decision($k)}]
                set change($k) [expr {$edge + $delay}]
            }
            if {$time >= $change($k) - 1e-15} {
                set hold($k) $held($k)
                set change($k) Inf
            }
            set shown $hold($k)
            if {$k in $glitching && $high && $phase < 20} {set shown [expr {!$hold($k)}]}
            set output [expr {3.0 * ($amplitude * sin($omega * ($time - 0.4e-9)) - $threshold)}]
            set pop [expr {0.4 + 0.5 * $output}]
            set pon [expr {0.4 - 0.5 * $output}]
            if {$high && $phase >= 20} {
                set lop [expr {$decision($k) ? 1.2 : 0.0}]
            } else {
                set lop [expr {0.6 + ($decision($k) ? 0.01 : -0.01)}]
            }
            lappend row [expr {$high ? 1.2 : 0.0}] $threshold $pop $pon $lop [expr {1.2 - $lop}] \
                [expr {1.2 * $shown}]
        }
        lappend rows $row
    }
    return $rows
}

set header {time vin vdd}
foreach k {1 2 3} {
    lappend header clk$k ref$k pop$k pon$k lop$k lon$k hold$k
}

proc decision {path args} {
    figures decision $path -count 3 {*}$args
}

# KNOWN ANSWERS

test decision-1.1 {hold delays of 0.5 ns give 0.5 ns and no late decision} -body {
    set result [decision [write_table bank.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9}]]]
    list [expr {abs([dict get $result decision_ns] - 0.5) <= 0.02}] [dict get $result late_decisions] \
        [dict get $result wrong_decisions] [expr {[dict get $result decisions_judged] >= 20}] \
        [dict get $result hold_excursions]
} -result {1 0 0 1 0}

test decision-1.2 {the aperture, split and lowest load node are read back} -body {
    set result [decision [write_table bank.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9}]]]
    set lowest [expr {0.4 - 1.5 * (0.188813 + 0.0625)}]
    list [expr {abs([dict get $result aperture_ns] - 0.4) <= 0.1}] \
        [expr {abs([dict get $result reset_split_mv] - 20.0) <= 0.5}] \
        [expr {abs([dict get $result load_min_v] - $lowest) <= 0.005}] \
        [expr {abs([dict get $result load_floor] - $lowest / 0.4) <= 0.015}]
} -result {1 1 1 1}

# The worst must be picked whichever comparator is the slow one.
test decision-1.3 {the slowest comparator sets the figure in either order} -body {
    set first [decision [write_table first.txt $::header [decision_rows {0.8e-9 0.3e-9 0.3e-9}]]]
    set last [decision [write_table last.txt $::header [decision_rows {0.3e-9 0.3e-9 0.8e-9}]]]
    list [expr {abs([dict get $first decision_ns] - 0.8) <= 0.02}] \
        [expr {abs([dict get $last decision_ns] - 0.8) <= 0.02}]
} -result {1 1}

test decision-1.4 {clock skew is the spread of the arrivals in either order} -body {
    set early [decision [write_table early.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9} {30e-12 0 -10e-12}]]]
    set late [decision [write_table late.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9} {-10e-12 0 30e-12}]]]
    list [expr {abs([dict get $early clock_skew_ps] - 40.0) <= 1.0}] \
        [expr {abs([dict get $late clock_skew_ps] - 40.0) <= 1.0}]
} -result {1 1}

test decision-1.5 {a hold node that changes after the clock falls is late} -body {
    set result [decision [write_table slow.txt $::header [decision_rows {0.5e-9 1.4e-9 0.5e-9}]]]
    list [expr {[dict get $result late_decisions] > 0}] [expr {abs([dict get $result decision_ns] - 2.5) <= 0.02}]
} -result {1 1}

test decision-1.6 {a hold node of the wrong sign is late} -body {
    set result [decision [write_table inverted.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9} {0 0 0} 3]]]
    list [expr {[dict get $result late_decisions] > 0}] [expr {abs([dict get $result decision_ns] - 2.5) <= 0.02}]
} -result {1 1}

test decision-1.7 {a latch that decides against its input is wrong} -body {
    set result [decision [write_table wrong.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9} {0 0 0} {} 0.188813 60e-9 1]]]
    list [expr {[dict get $result wrong_decisions] > 0}] [expr {abs([dict get $result decision_ns] - 2.5) <= 0.02}] \
        [expr {[dict get $result chain_ns] >= 2.48}]
} -result {1 1 1}

# Excursions are counted on the first comparator and on the last.
test decision-1.8 {a hold node that leaves and comes back is counted} -body {
    set rows [decision_rows {0.5e-9 0.5e-9 0.5e-9} {0 0 0} {} 0.188813 60e-9 {} 1]
    set first [decision [write_table first.txt $::header $rows]]
    set rows [decision_rows {0.5e-9 0.5e-9 0.5e-9} {0 0 0} {} 0.188813 60e-9 {} 3]
    set last [decision [write_table last.txt $::header $rows]]
    list [expr {[dict get $first hold_excursions] >= 10}] [expr {[dict get $last hold_excursions] >= 10}] \
        [expr {abs([dict get $first decision_ns] - 0.5) <= 0.02}]
} -result {1 1 1}

# BAD INPUT

test decision-2.1 {a missing column fails} -body {
    set rows [lmap row [decision_rows {0.5e-9 0.5e-9 0.5e-9} {0 0 0} {} 0.188813 20e-9] {lrange $row 0 end-1}]
    failure decision [write_table short.txt [lrange $::header 0 end-1] $rows] -count 3
} -match glob -result {failed: *no column hold3*}

test decision-2.2 {an input that never crosses a threshold fails} -body {
    failure decision [write_table small.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9} {0 0 0} {} 0.005 30e-9]] -count 3
} -match glob -result {failed: *no decision changed*}

test decision-2.3 {a garbled value fails} -body {
    set path [write_table garbled.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9} {0 0 0} {} 0.188813 20e-9]]
    set text [read_text $path]
    set at [string first \n [string range $text 3000 end]]
    write_text garbled.txt [string replace $text [expr {3000 + $at + 2}] [expr {3000 + $at + 17}] nan]
    failure decision $path -count 3
} -match glob -result {failed: *not a number*}

test decision-2.4 {a record with one clock edge fails} -body {
    failure decision [write_table short_record.txt $::header [decision_rows {0.5e-9 0.5e-9 0.5e-9} {0 0 0} {} 0.188813 17e-9]] -count 3
} -match glob -result {failed: *rising clock edges*}

finish
