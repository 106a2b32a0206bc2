source [file join [file dirname [file normalize [info script]]] table.tcl]

proc mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# Preamplifier state at each edge of one comparator, cycle after cycle:
# released from residual times the last edge's state, then
# dz/dt = (x - z)/tau on the sampled input, clamped to +-saturation.
proc preamp_states {windows step tau saturation residual} {
    set decay [expr {exp(-$step / $tau)}]
    set states {}
    set z 0.0
    foreach window $windows {
        set z [expr {$residual * $z}]
        foreach x $window {
            set z [expr {$x + ($z - $x) * $decay}]
            if {$z > $saturation} {
                set z $saturation
            } elseif {$z < -$saturation} {
                set z [expr {-$saturation}]
            }
        }
        lappend states $z
    }
    return $states
}

# Squared error of the preamplifier outputs at the edges against gain times
# the model's states, with the gain that minimises it.
proc output_fit {outputs states} {
    set cross 0.0
    set power 0.0
    foreach y $outputs z $states {
        set cross [expr {$cross + $y * $z}]
        set power [expr {$power + $z * $z}]
    }
    if {$power <= 0} {return [list Inf 0]}
    set gain [expr {$cross / $power}]
    set error 0.0
    foreach y $outputs z $states {
        set error [expr {$error + ($y - $gain * $z) ** 2}]
    }
    return [list $error $gain]
}

table::main {
    lassign [table::arguments $argv {
        -trips {path required}
        -corner {name required}
        -out {path required}
        -count {count 31}
        -from {real 15e-9}
        -lsb {positive 0.0125}
        -period {positive 2.5e-9}
        -edge {real 0.225e-9}
        -frequency {positive 196.875e6}
        -amplitude {positive 0.18881}
        -phase {real 334}
        -before {positive 20e-12}
        -latch {positive 0.3e-9}
    }] path options
    dict with options {}
    set count ${-count}
    set from ${-from}
    set lsb ${-lsb}
    set period ${-period}
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * ${-frequency}}]
    set phase [expr {${-phase} * $pi / 180.0}]

    # LADDER AND OFFSETS
    # A line through the trip points gives the ladder's gain; what is left
    # is each comparator's offset.
    set trips [table::load ${-trips} {comparator trip}]
    set indices [lmap value [dict get $trips comparator] {expr {round($value)}}]
    if {$indices ne [lmap k [lsearch -all [lrepeat $count x] x] {expr {$k + 1}}]} {
        error "${-trips}: expected comparators 1 to $count in order"
    }
    set middle [expr {($count + 1) / 2.0}]
    set ideal [lmap k $indices {expr {($k - $middle) * $lsb}}]
    set trip [dict get $trips trip]
    set sxx 0.0
    set sxy 0.0
    set meanIdeal [mean $ideal]
    set meanTrip [mean $trip]
    foreach x $ideal y $trip {
        set sxx [expr {$sxx + ($x - $meanIdeal) ** 2}]
        set sxy [expr {$sxy + ($x - $meanIdeal) * ($y - $meanTrip)}]
    }
    set slope [expr {$sxy / $sxx}]
    set offsets [lmap x $ideal y $trip {expr {$y - $slope * $x}}]

    # BANK RUN
    set wanted {time vdd}
    for {set k 1} {$k <= $count} {incr k} {
        lappend wanted in$k clk$k ref$k pop$k pon$k lop$k lon$k hold$k
    }
    set columns [table::load $path $wanted]
    set times [dict get $columns time]
    table::increasing $path $times
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {abs($b - $a - $step) > 1e-3 * $step} {
            error "$path: the time step is not uniform at $a s"
        }
    }
    set logic [expr {[mean [dict get $columns vdd]] / 2.0}]

    # A whole number of input periods after -from.
    set cycles [expr {int(([lindex $times end] - $from) * ${-frequency})}]
    if {$cycles < 2} {
        error "$path: fewer than 2 input periods after $from s"
    }
    set first [expr {int(ceil(($from - [lindex $times 0]) / $step))}]
    set last [expr {$first + int(round($cycles / ${-frequency} / $step)) - 1}]

    # INPUT, TAPS AND CLOCK
    # Each slice's input is fitted as a delayed and scaled copy of the
    # source sine, and its threshold's motion as a multiple of that input's
    # slope.
    set slices {}
    set evaluations {}
    for {set k 1} {$k <= $count} {incr k} {
        set input [dict get $columns in$k]
        set reference [dict get $columns ref$k]
        set inPhase 0.0
        set quadrature 0.0
        for {set i $first} {$i <= $last} {incr i} {
            set angle [expr {$omega * [lindex $times $i] + $phase}]
            set value [lindex $input $i]
            set inPhase [expr {$inPhase + $value * sin($angle)}]
            set quadrature [expr {$quadrature + $value * cos($angle)}]
        }
        set samples [expr {$last - $first + 1}]
        set a [expr {2.0 * $inPhase / $samples}]
        set b [expr {2.0 * $quadrature / $samples}]
        set gain [expr {hypot($a, $b) / ${-amplitude}}]
        set delay [expr {atan2(-$b, $a) / $omega}]

        set referenceMean [mean [lrange $reference $first $last]]
        set cross 0.0
        set power 0.0
        for {set i $first} {$i <= $last} {incr i} {
            set rate [expr {$gain * ${-amplitude} * $omega * cos($omega * ([lindex $times $i] - $delay) + $phase)}]
            set cross [expr {$cross + ([lindex $reference $i] - $referenceMean) * $rate}]
            set power [expr {$power + $rate * $rate}]
        }
        set motion [expr {$cross / $power}]

        set clock [dict get $columns clk$k]
        set rises [lmap t [table::crossings $times $clock $logic 1] {if {$t < $from} continue; set t}]
        set falls [table::crossings $times $clock $logic 0]
        if {[llength $rises] < 3} {
            error "$path: comparator $k has [llength $rises] rising clock edges after $from s"
        }
        set arrivals [lmap t $rises {
            expr {$t - ${-edge} - round(($t - ${-edge}) / $period) * $period}
        }]
        set highs {}
        set lows {}
        set pop [dict get $columns pop$k]
        set pon [dict get $columns pon$k]
        set lop [dict get $columns lop$k]
        set lon [dict get $columns lon$k]
        set hold [dict get $columns hold$k]
        foreach rise $rises {
            set fall ""
            set released ""
            foreach t $falls {
                if {$t < $rise} {set released $t}
                if {$t > $rise} {set fall $t; break}
            }
            if {$fall eq "" || $released eq "" || $released < [lindex $times 0] + $step} continue
            lappend highs [expr {$fall - $rise}]
            lappend lows [expr {$rise - $released}]

            # Tracking window samples of the input less the threshold, and
            # those of the first -latch seconds after the edge
            set window {}
            set after {}
            set i [expr {int(ceil(($released - [lindex $times 0]) / $step))}]
            while {$i < [llength $times] && [lindex $times $i] <= $rise + ${-latch}} {
                set x [expr {[lindex $input $i] - [lindex $reference $i]}]
                if {[lindex $times $i] <= $rise} {
                    lappend window $x
                } else {
                    lappend after $x
                }
                incr i
            }
            set output [expr {[table::interpolate $times $pop $rise] - [table::interpolate $times $pon $rise]}]

            # Decision and the hold node's crossing of mid-rail
            set at [expr {$fall - ${-before}}]
            set split [expr {[table::interpolate $times $lop $at] - [table::interpolate $times $lon $at]}]
            set decided [expr {abs($split) >= $logic ? ($split > 0) : ""}]
            set start [expr {[table::interpolate $times $hold $rise] >= $logic}]
            set settled ""
            set i [expr {int(ceil(($rise - [lindex $times 0]) / $step))}]
            while {$i < [llength $times] && [lindex $times $i] < $fall} {
                set side [expr {[lindex $hold $i] >= $logic}]
                if {$side != $start && $settled eq ""} {
                    set t0 [lindex $times $i-1]
                    set v0 [lindex $hold $i-1]
                    set settled [expr {$t0 + ($logic - $v0) * $step / ([lindex $hold $i] - $v0) - $rise}]
                } elseif {$side == $start} {
                    set settled ""
                }
                incr i
            }
            lappend evaluations [list $k $rise $output $decided $settled $window $after $fall]
        }
        if {[llength $highs] < 2} {
            error "$path: comparator $k has fewer than 2 whole clock cycles after $from s"
        }
        lappend slices [list $gain $delay $motion [mean $arrivals] [mean $lows] [mean $highs]]
    }

    # PREAMPLIFIER
    # Time constant, clamp and gain from the outputs at the clock edges.
    set byComparator [dict create]
    set outputs {}
    foreach evaluation $evaluations {
        lassign $evaluation k rise output decided settled window
        dict lappend byComparator $k $window
        lappend outputs $output
    }
    set largest [tcl::mathfunc::max {*}[lmap y $outputs {expr {abs($y)}}]]
    proc fit {taus saturations residual} {
        upvar 1 byComparator byComparator outputs outputs step step
        set best {}
        foreach tau $taus {
            foreach saturation $saturations {
                set states {}
                dict for {k windows} $byComparator {
                    lappend states {*}[preamp_states $windows $step $tau $saturation $residual]
                }
                lassign [output_fit $outputs $states] error gain
                if {$best eq "" || $error < [lindex $best 0]} {
                    set best [list $error $tau $saturation $gain]
                }
            }
        }
        return $best
    }
    proc scaled {value factors} {
        lmap factor $factors {expr {$value * $factor}}
    }

    # A coarse grid of time constant and clamp, then two finer ones around
    # the best point, with no residual state.
    set taus [lmap i [lsearch -all [lrepeat 18 x] x] {expr {0.1e-9 * 1.2 ** $i}}]
    set saturations [lmap i [lsearch -all [lrepeat 15 x] x] {expr {0.005 * 1.3 ** $i}}]
    lassign [fit $taus $saturations 0.0] error tau saturation gain
    foreach spread {0.1 0.04} {
        set factors [list [expr {1 - 2 * $spread}] [expr {1 - $spread}] 1.0 [expr {1 + $spread}] [expr {1 + 2 * $spread}]]
        lassign [fit [scaled $tau $factors] [scaled $saturation $factors] 0.0] error tau saturation gain
    }

    # EQUALISER
    # What the equaliser leaves of a full swing: the output as the clock
    # falls against the output at the rising edge before it, over the
    # evaluations within 20 % of the largest output.
    set cross 0.0
    set power 0.0
    foreach evaluation $evaluations {
        lassign $evaluation k rise output decided settled window after fall
        if {abs($output) < 0.8 * $largest} continue
        set left [expr {[table::interpolate $times [dict get $columns pop$k] $fall] - [table::interpolate $times [dict get $columns pon$k] $fall]}]
        set cross [expr {$cross + $left * $output}]
        set power [expr {$power + $output * $output}]
    }
    set residual [expr {$power > 0 ? max(0.0, $cross / $power) : 0.0}]

    # LATCH APERTURE
    # The latch goes on weighing the preamplifier for a while after the
    # clock edge, longer where it regenerates slowly. The decision instant
    # is the delay after the edge, in 10 ps steps, at the middle of the
    # longest run with the fewest latch decisions against the fitted
    # preamplifier's sign.
    set counts {}
    for {set aperture 0.0} {$aperture <= ${-latch} + 1e-15} {set aperture [expr {$aperture + 10e-12}]} {
        set extra [expr {int(round($aperture / $step))}]
        set lengthened [dict create]
        foreach evaluation $evaluations {
            lassign $evaluation k rise output decided settled window after
            dict lappend lengthened $k [concat $window [lrange $after 0 $extra-1]]
        }
        set states {}
        dict for {k windows} $lengthened {
            lappend states {*}[preamp_states $windows $step $tau $saturation $residual]
        }
        set wrong 0
        foreach evaluation $evaluations z $states {
            set decided [lindex $evaluation 3]
            if {$decided ne "" && ($z > 0) != $decided} {incr wrong}
        }
        lappend counts $wrong
    }
    set latchAperture [expr {[table::longest_minimum $counts] * 10e-12}]
    set judged [llength [lmap evaluation $evaluations {
        if {[lindex $evaluation 3] eq ""} continue
        set evaluation
    }]]
    set agreed [expr {$judged - [tcl::mathfunc::min {*}$counts]}]

    # DECISION DELAY
    # Clock edge to the hold node at mid-rail against the preamplifier
    # output referred to the input, over the decisions that moved the hold.
    set xs {}
    set ys {}
    foreach evaluation $evaluations {
        lassign $evaluation k rise output decided settled
        if {$settled eq "" || abs($output) < 1e-6} continue
        lappend xs [expr {log($lsb * $gain / abs($output))}]
        lappend ys $settled
    }
    if {[llength $xs] < 10} {
        error "$path: only [llength $xs] decisions moved a hold node"
    }
    set meanX [mean $xs]
    set meanY [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    set regenTau [expr {max($sxy / $sxx, 1e-12)}]
    set regenBase [expr {$meanY - $regenTau * $meanX}]

    # PARAMETERS
    set channel [open ${-out} w]
    puts $channel "# Written by scripts/model_params.tcl from the trip and bank runs at ${-corner}."
    puts $channel "corner ${-corner}"
    puts $channel [format "lsb %.6g" $lsb]
    puts $channel [format "period %.6g" $period]
    puts $channel [format "clock_phase %.6g" ${-edge}]
    puts $channel [format "gain_error %.6g" [expr {$slope - 1.0}]]
    puts $channel [format "tau %.6g" $tau]
    puts $channel [format "saturation %.6g" $saturation]
    puts $channel [format "residual %.6g" $residual]
    puts $channel [format "regen_base %.6g" [expr {$regenBase - $latchAperture}]]
    puts $channel [format "regen_tau %.6g" $regenTau]
    puts $channel [format "# preamplifier gain %.4g, %d evaluations, latch aperture %.3g s after the clock edge" \
        $gain [llength $evaluations] $latchAperture]
    puts $channel "# The clock, window and deadline of each comparator, and regen_base, are"
    puts $channel "# taken from the decision instant, the latch aperture after the edge."
    for {set k 1} {$k <= $count} {incr k} {
        lassign [lindex $slices $k-1] inputGain inputDelay motion clock low high
        puts $channel [format "comparator %d offset %.6g motion %.6g clock %.6g input_gain %.6g input_delay %.6g window %.6g deadline %.6g" \
            $k [lindex $offsets $k-1] $motion [expr {$clock + $latchAperture}] $inputGain $inputDelay \
            [expr {$low + $latchAperture}] [expr {$high - $latchAperture}]]
    }
    close $channel

    table::report [list \
        model_tau_ns [format %.3f [expr {$tau * 1e9}]] \
        model_preamp_gain [format %.2f $gain] \
        model_residual [format %.2f $residual] \
        model_decisions_agreed [format %.4f [expr {double($agreed) / $judged}]] \
        model_latch_aperture_ps [format %.0f [expr {$latchAperture * 1e12}]] \
        model_regen_base_ns [format %.3f [expr {$regenBase * 1e9}]] \
        model_regen_tau_ps [format %.1f [expr {$regenTau * 1e12}]]]
}
