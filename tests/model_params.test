source [file join [file dirname [file normalize [info script]]] common.tcl]

# RECORDS

# Three comparators at -1, 0 and +1 step of 0.1 V on a ladder 3 % short,
# on a 196.875 MHz sine at -0.5 dBFS, sampled every 10 ps for 40 ns. Each
# slice sees the sine 100 ps late and 3 % low, and its threshold moves by
# 50 ps times the input's slope. The clock rises 0.3 ns after 0.225 ns +
# n x 2.5 ns and stays high for 1.2 ns. The preamplifier, released when the
# clock falls, follows the input less the threshold with a 0.5 ns time
# constant, clamped at 60 mV, and its output is three times that state; it
# is equalised from 0.3 ns after the rising edge until the clock falls. The latch outputs split in the sign
# of the state at the edge, and the hold node takes it 0.4 ns plus 25 ps
# per e-fold below 1 LSB at the latch after the edge.
proc bank_rows {} {
    set omega [expr {2.0 * $::pi * 196.875e6}]
    set phase [expr {334.0 * $::pi / 180.0}]
    set amplitude 0.18881
    set step 10e-12
    set rows {}
    foreach k {1 2 3} {
        set z($k) 0.0
        set decided($k) 0
        set held($k) 0
        set change($k) Inf
    }
    for {set n 0} {$n <= 4000} {incr n} {
        set time [expr {$n * $step}]
        set row [list $time 1.2]
        foreach k {1 2 3} {
            set input [expr {0.97 * $amplitude * sin($omega * ($time - 100e-12) + $phase)}]
            set slope [expr {0.97 * $amplitude * $omega * cos($omega * ($time - 100e-12) + $phase)}]
            set reference [expr {($k - 2) * 0.1 * 0.97 + 50e-12 * $slope}]
            set cycle [expr {($n - 53) % 250}]
            set high [expr {$cycle < 120}]
            if {$cycle == 0} {
                set decided($k) [expr {$z($k) > 0}]
                set output [expr {max(abs(3.0 * $z($k)), 1e-6)}]
                set change($k) [expr {$time + 0.4e-9 + 25e-12 * log(0.1 * 3.0 / $output)}]
            }
            if {$high && $cycle >= 30} {
                set z($k) 0.0
            } else {
                set z($k) [expr {$input - $reference + ($z($k) - $input + $reference) * exp(-$step / 0.5e-9)}]
                set z($k) [expr {max(-0.06, min(0.06, $z($k)))}]
            }
            if {$time >= $change($k)} {
                set held($k) $decided($k)
                set change($k) Inf
            }
            set split [expr {$high ? ($decided($k) ? 1.2 : -1.2) : 0.0}]
            lappend row $input [expr {$high ? 1.2 : 0.0}] $reference \
                [expr {0.5 + 1.5 * $z($k)}] [expr {0.5 - 1.5 * $z($k)}] \
                [expr {0.6 + $split / 2}] [expr {0.6 - $split / 2}] [expr {$held($k) ? 1.2 : 0.0}]
        }
        lappend rows $row
    }
    return $rows
}

proc bank_header {} {
    set header {time vdd}
    foreach k {1 2 3} {
        lappend header in$k clk$k ref$k pop$k pon$k lop$k lon$k hold$k
    }
    return $header
}

set bank [write_table bank.txt [bank_header] [bank_rows]]
set trips [write_table trips.txt {comparator trip} {
    {1 -0.0965} {2 -0.001} {3 0.0975}
}]

proc fitted {} {
    set params [file join $::scratch model.params]
    set figures [figures model_params $::bank -trips $::trips -corner tt -out $params -count 3 -lsb 0.1 -from 10e-9]
    set values [dict create]
    foreach line [split [read_text $params] \n] {
        if {[regexp {^comparator (\d+) (.*)$} $line -> k fields]} {
            dict set values comparator$k $fields
        } elseif {[regexp {^([a-z_]+) (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return [list $figures $values]
}
lassign [fitted] figures values

# FITS

test params-ladder {the ladder's gain and each offset come from the trip points} -body {
    list [format %.4f [dict get $values gain_error]] \
        [lmap k {1 2 3} {format %.2f [expr {[dict get [dict get $values comparator$k] offset] * 1e3}]}]
} -result {-0.0300 {0.50 -1.00 0.50}}

test params-input {each slice's input delay and gain} -body {
    set slice [dict get $values comparator2]
    list [format %.0f [expr {[dict get $slice input_delay] * 1e12}]] [format %.3f [dict get $slice input_gain]]
} -result {100 0.970}

test params-motion {tap motion as a multiple of the input's slope} -body {
    format %.0f [expr {[dict get [dict get $values comparator3] motion] * 1e12}]
} -result 50

# The latch here decides on the state at the edge, so its aperture is a few
# samples at most, and the clock, window and deadline are taken from it.
test params-clock {clock arrival, tracking window and deadline} -body {
    set slice [dict get $values comparator1]
    set aperture [expr {[dict get $figures model_latch_aperture_ps] * 1e-3}]
    list [expr {$aperture <= 0.03}] \
        [format %.2f [expr {[dict get $slice clock] * 1e9 - $aperture}]] \
        [format %.2f [expr {[dict get $slice window] * 1e9 - $aperture}]] \
        [format %.2f [expr {[dict get $slice deadline] * 1e9 + $aperture}]]
} -result {1 0.30 1.30 1.20}

# The clock edges and the hold node's steps fall between samples, so times
# read from them are known to about 5 ps, and the regeneration slope, taken
# over a narrow range of latch inputs, to about 2 ps.
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test params-preamp {the preamplifier's time constant, gain and clamp} -body {
    list [near [dict get $figures model_tau_ns] 0.5 0.02] [near [dict get $figures model_preamp_gain] 3.0 0.1] \
        [near [dict get $values saturation] 0.06 0.003] [dict get $figures model_decisions_agreed]
} -result {1 1 1 1.0000}

test params-regeneration {decision delay against the latch's input} -body {
    list [near [dict get $figures model_regen_base_ns] 0.4 0.01] [near [dict get $figures model_regen_tau_ps] 25.0 2.0]
} -result {1 1}

# FAILURES

test params-no-trips {a missing trip file fails} -body {
    failure model_params $bank -trips [file join $scratch none.txt] -corner tt \
        -out [file join $scratch out.params] -count 3 -lsb 0.1 -from 10e-9
} -result {failed: *none.txt: no such file} -match glob

test params-short-record {a record of less than two input periods fails} -body {
    failure model_params $bank -trips $trips -corner tt \
        -out [file join $scratch out.params] -count 3 -lsb 0.1 -from 33e-9
} -result {failed: *fewer than 2 input periods*} -match glob

finish
