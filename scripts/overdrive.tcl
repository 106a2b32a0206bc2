source [file join [file dirname [file normalize [info script]]] table.tcl]

table::main {
    lassign [table::arguments $argv {
        -low {count 2}
        -high {count 30}
        -from {real 10e-9}
        -margin {positive 0.00625}
        -aperture {positive 1e-9}
    }] path options
    set from [dict get $options -from]
    set margin [dict get $options -margin]
    set aperture [dict get $options -aperture]
    set low [dict get $options -low]
    set high [dict get $options -high]
    if {$low < 1 || $low > 15} {
        error "-low $low: must be a comparator below mid-scale, 1..15"
    }
    if {$high < 17 || $high > 31} {
        error "-high $high: must be a comparator above mid-scale, 17..31"
    }
    set comparators [list $low $high]

    set wanted {time vin clk vdd}
    foreach k $comparators {
        lappend wanted t$k ref$k
    }
    set columns [table::load $path $wanted]
    set times [dict get $columns time]
    set vin [dict get $columns vin]
    set clock [dict get $columns clk]
    table::increasing $path $times
    set vdd [expr {[tcl::mathop::+ {*}[dict get $columns vdd]] / [llength $times]}]
    set logic [expr {$vdd / 2.0}]

    # DECISION EDGES
    # Rising crossings of the bank clock after -from. Each decision is read
    # from the comparator output just before the next edge, where the
    # encoder captures it.
    set edges {}
    set last [lindex $clock 0]
    foreach time $times level $clock {
        if {$last < $logic && $level >= $logic && $time >= $from} {
            lappend edges $time
        }
        set last $level
    }
    if {[llength $edges] < 20} {
        error "$path: [llength $edges] clock edges after $from s, at least 20 are needed"
    }

    # STATIC THRESHOLDS
    # The mean tap difference over the record, so the ladder's gain error is
    # not counted against the comparator.
    foreach k $comparators {
        set sum 0.0
        set count 0
        foreach time $times value [dict get $columns ref$k] {
            if {$time >= $from} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        set threshold($k) [expr {$sum / $count}]
        set decisions($k) {}
        foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
            set output [table::interpolate $times [dict get $columns t$k] [expr {$next - 20e-12}]]
            lappend decisions($k) [expr {$output > $logic}]
        }
    }

    # APERTURE
    # The delay from the input to the decision, searched in 10 ps steps: the
    # middle of the longest run of delays at which every comparator agrees
    # best with the input, judging every sample.
    proc judge {delay margin} {
        upvar 1 comparators comparators edges edges decisions decisions \
            threshold threshold times times vin vin
        set wrong 0
        set missed 0
        set outer 0
        foreach k $comparators {
            foreach edge [lrange $edges 0 end-1] decision $decisions($k) {
                set overdrive [expr {[table::interpolate $times $vin [expr {$edge - $delay}]] - $threshold($k)}]
                if {abs($overdrive) <= $margin} continue
                set beyond [expr {$k > 16 ? $overdrive > 0 : $overdrive < 0}]
                if {$beyond} {incr outer}
                if {$decision != ($overdrive > 0)} {
                    incr wrong
                    if {$beyond} {incr missed}
                }
            }
        }
        return [list $wrong $missed $outer]
    }
    set steps [expr {int(round($aperture / 10e-12))}]
    set counts {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend counts [lindex [judge [expr {$step * 10e-12}] 0.0] 0]
    }
    set delay [expr {[table::longest_minimum $counts] * 10e-12}]

    # DECISIONS BEYOND THE THRESHOLDS
    lassign [judge $delay $margin] wrong missed outer
    if {$outer == 0} {
        error "$path: no sample lies beyond a threshold by [expr {$margin * 1e3}] mV, the input does not overdrive the comparators"
    }

    table::report [list \
        missed_peaks $missed \
        wrong_decisions $wrong \
        peaks_judged $outer \
        aperture_ns [format %.3f [expr {$delay * 1e9}]]]
}
