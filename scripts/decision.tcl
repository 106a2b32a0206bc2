source [file join [file dirname [file normalize [info script]]] table.tcl]

# Index of the first sample at or after time; times must be increasing.
proc index_at {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

table::main {
    lassign [table::arguments $argv {
        -count {count 31}
        -from {real 15e-9}
        -lsb {positive 0.0125}
        -overdrive {positive 0.03125}
        -window {positive 0.3e-9}
        -aperture {positive 1.2e-9}
        -before {positive 20e-12}
        -balance {positive 0.01}
    }] path options
    set count [dict get $options -count]
    set from [dict get $options -from]
    set lsb [dict get $options -lsb]
    set overdrive [dict get $options -overdrive]
    set window [dict get $options -window]
    set aperture [dict get $options -aperture]
    set before [dict get $options -before]
    set balance [dict get $options -balance]
    if {$count < 1} {
        error "-count $count: at least one comparator is needed"
    }

    set wanted {time vdd vin}
    for {set k 1} {$k <= $count} {incr k} {
        lappend wanted clk$k ref$k pop$k pon$k lop$k lon$k hold$k
    }
    set columns [table::load $path $wanted]
    set times [dict get $columns time]
    set vin [dict get $columns vin]
    table::increasing $path $times
    set vdd [expr {[tcl::mathop::+ {*}[dict get $columns vdd]] / [llength $times]}]
    set logic [expr {$vdd / 2.0}]

    # EDGES AND LATCH DECISIONS
    # Each evaluation runs from a rising crossing of the comparator's own
    # bank clock to the next one. The latch's decision is the sign of its
    # outputs just before the clock falls; outputs less than VDD/2 apart
    # there have not decided.
    set evaluations {}
    set lowest Inf
    set restSum 0.0
    set restSamples 0
    set split 0.0
    set arrivals [dict create]
    for {set k 1} {$k <= $count} {incr k} {
        set clock [dict get $columns clk$k]
        set pop [dict get $columns pop$k]
        set pon [dict get $columns pon$k]
        set lop [dict get $columns lop$k]
        set lon [dict get $columns lon$k]
        # LOAD NODES
        # Every comparator shares one bias, so their rest level is the mean
        # of the two nodes wherever a comparator's nodes lie within
        # -balance of each other.
        foreach time $times p $pop n $pon {
            if {$time < $from} continue
            set lowest [expr {min($lowest, $p, $n)}]
            if {abs($p - $n) < $balance} {
                set restSum [expr {$restSum + ($p + $n) / 2.0}]
                incr restSamples
            }
        }

        set rises [lmap rise [table::crossings $times $clock $logic 1] {
            if {$rise < $from} continue
            set rise
        }]
        set falls [table::crossings $times $clock $logic 0]
        if {[llength $rises] < 2} {
            error "$path: comparator $k has [llength $rises] rising clock edges after $from s, at least 2 are needed"
        }
        dict set arrivals $k $rises

        foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
            set fall ""
            foreach candidate $falls {
                if {$candidate > $rise} {
                    set fall $candidate
                    break
                }
            }
            if {$fall eq "" || $fall > $next} {
                error "$path: comparator $k has no falling clock edge between [format %.4g $rise] and [format %.4g $next] s"
            }
            set at [expr {$rise - $before}]
            set split [expr {max($split, abs([table::interpolate $times $lop $at] - [table::interpolate $times $lon $at]))}]
            set at [expr {$fall - $before}]
            set difference [expr {[table::interpolate $times $lop $at] - [table::interpolate $times $lon $at]}]
            set decided [expr {abs($difference) >= $logic ? ($difference > 0) : ""}]

            # The sign that the preamplifier gives the latch while it
            # regenerates, if it keeps at least -overdrive of one sign.
            set low Inf
            set high -Inf
            for {set step 0} {$step <= 6} {incr step} {
                set at [expr {$rise + $window * $step / 6.0}]
                set output [expr {[table::interpolate $times $pop $at] - [table::interpolate $times $pon $at]}]
                set low [expr {min($low, $output)}]
                set high [expr {max($high, $output)}]
            }
            set driven [expr {$low >= $overdrive ? 1 : ($high <= -$overdrive ? 0 : "")}]
            lappend evaluations [list $k $rise $fall $next $decided $driven]
        }
    }

    if {$restSamples == 0} {
        error "$path: no comparator's load nodes come within [expr {$balance * 1e3}] mV of each other, so their rest level is unknown"
    }
    set floor [expr {$lowest / ($restSum / $restSamples)}]

    # APERTURE
    # One delay from the input to the latch for the whole bank, searched in
    # 10 ps steps: the middle of the longest run of delays with the fewest
    # latch decisions against the input.
    proc disagreements {delay} {
        upvar 1 evaluations evaluations times times vin vin columns columns
        set wrong 0
        foreach evaluation $evaluations {
            lassign $evaluation k rise fall next decided
            set at [expr {$rise - $delay}]
            set input [expr {[table::interpolate $times $vin $at] - [table::interpolate $times [dict get $columns ref$k] $at]}]
            if {$decided eq "" || $decided != ($input > 0)} {incr wrong}
        }
        return $wrong
    }
    set counts {}
    set steps [expr {int(round($aperture / 10e-12))}]
    for {set step 0} {$step <= $steps} {incr step} {
        lappend counts [disagreements [expr {$step * 10e-12}]]
    }
    set delay [expr {[table::longest_minimum $counts] * 10e-12}]

    # HOLD NODE
    # The time from the clock edge to the hold node's last crossing of
    # mid-rail towards the wanted value. A hold node on the wrong side when
    # the clock falls, or a latch that has not decided the wanted way by
    # then, counts the whole period.
    proc hold_time {evaluation wanted} {
        upvar 1 columns columns times times logic logic
        lassign $evaluation k rise fall next decided
        set hold [dict get $columns hold$k]
        set settled $rise
        set wrongAtFall 0
        set last [expr {[llength $times] - 1}]
        for {set i [index_at $times $rise]} {$i <= $last && [lindex $times $i] < $next} {incr i} {
            set time [lindex $times $i]
            set value [lindex $hold $i]
            set right [expr {$wanted ? $value >= $logic : $value < $logic}]
            if {!$right} {
                set settled ""
                if {$time >= $fall && [lindex $times $i-1] < $fall} {
                    set wrongAtFall 1
                }
            } elseif {$settled eq ""} {
                set lastTime [lindex $times $i-1]
                set lastValue [lindex $hold $i-1]
                set settled [expr {$lastTime + ($logic - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
            }
        }
        if {$decided ne $wanted || $settled eq "" || $settled > $fall || $wrongAtFall} {
            return [list 1 [expr {$next - $rise}]]
        }
        return [list 0 [expr {$settled - $rise}]]
    }

    # Every evaluation whose latch is driven with at least 1 LSB through the
    # gain row's floor while it regenerates, wanting that sign.
    set wanted [dict create]
    set changed 0
    foreach evaluation $evaluations {
        lassign $evaluation k rise fall next decided driven
        if {$driven eq ""} continue
        dict set wanted $k,$rise $driven
        set before [table::interpolate $times [dict get $columns hold$k] $rise]
        if {($before >= $logic) != $driven} {incr changed}
    }
    if {$changed == 0} {
        error "$path: no decision changed a hold node, the input does not drive the comparators across their thresholds"
    }

    # The chain alone: the same time over the latch-driven evaluations only.
    set chain 0.0
    foreach evaluation $evaluations {
        lassign $evaluation k rise fall next decided driven
        if {$driven eq ""} continue
        set time [lindex [hold_time $evaluation $driven] 1]
        set chain [expr {max($chain, $time)}]
    }

    # And every evaluation whose input at the aperture lies at least 1 LSB
    # from its threshold at that instant, wanting the input's sign. Where
    # the two disagree the latch cannot be right for both, and the
    # evaluation counts as wrong.
    set wrong 0
    foreach evaluation $evaluations {
        lassign $evaluation k rise
        set at [expr {$rise - $delay}]
        set input [expr {[table::interpolate $times $vin $at] - [table::interpolate $times [dict get $columns ref$k] $at]}]
        if {abs($input) < $lsb} continue
        set sign [expr {$input > 0}]
        if {[dict exists $wanted $k,$rise] && [dict get $wanted $k,$rise] != $sign} {
            dict set wanted $k,$rise ""
        } else {
            dict set wanted $k,$rise $sign
        }
    }

    set worst 0.0
    set late 0
    set judged 0
    foreach evaluation $evaluations {
        lassign $evaluation k rise fall next decided
        if {![dict exists $wanted $k,$rise]} continue
        incr judged
        set sign [dict get $wanted $k,$rise]
        if {$sign eq "" || ($decided ne "" && $decided != $sign)} {
            incr wrong
            set worst [expr {max($worst, $next - $rise)}]
            continue
        }
        lassign [hold_time $evaluation $sign] missed time
        incr late $missed
        set worst [expr {max($worst, $time)}]
    }

    # HOLD EXCURSIONS
    # Evaluations whose hold node crosses mid-rail and comes back before the
    # next edge, whatever the input.
    set excursions 0
    foreach evaluation $evaluations {
        lassign $evaluation k rise fall next
        set hold [dict get $columns hold$k]
        set first [index_at $times $rise]
        set start [expr {[lindex $hold $first] >= $logic}]
        set away 0
        set last [expr {[llength $times] - 1}]
        for {set i $first} {$i <= $last && [lindex $times $i] < $next} {incr i} {
            set side [expr {[lindex $hold $i] >= $logic}]
            if {$side != $start} {
                set away 1
            } elseif {$away} {
                incr excursions
                break
            }
        }
    }

    # CLOCK SKEW
    # Spread of the arrival of each bank clock edge over the comparators.
    set edges [tcl::mathfunc::min {*}[lmap k [dict keys $arrivals] {llength [dict get $arrivals $k]}]]
    set skew 0.0
    for {set edge 0} {$edge < $edges} {incr edge} {
        set arrival [lmap k [dict keys $arrivals] {lindex [dict get $arrivals $k] $edge}]
        set spread [expr {[tcl::mathfunc::max {*}$arrival] - [tcl::mathfunc::min {*}$arrival]}]
        if {$spread > 1e-9} {
            error "$path: the clock edges of the comparators differ by more than 1 ns, an edge is missing"
        }
        set skew [expr {max($skew, $spread)}]
    }

    table::report [list \
        decision_ns [format %.3f [expr {$worst * 1e9}]] \
        chain_ns [format %.3f [expr {$chain * 1e9}]] \
        late_decisions $late \
        wrong_decisions $wrong \
        decisions_judged $judged \
        hold_excursions $excursions \
        aperture_ns [format %.2f [expr {$delay * 1e9}]] \
        load_min_v [format %.4f $lowest] \
        load_floor [format %.3f $floor] \
        reset_split_mv [format %.1f [expr {$split * 1e3}]] \
        clock_skew_ps [format %.1f [expr {$skew * 1e12}]]]
}
