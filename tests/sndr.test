source [file join [file dirname [file normalize [info script]]] common.tcl]

# Sum of the signal's power over the whole record, by least squares at its
# bin, and the variance of what is left. This is Parseval's theorem worked in
# the time domain, so it shares no code with the DFT.
proc time_domain_sndr {codes bin} {
    set size [llength $codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($size)}]
    set inPhase 0.0
    set quadrature 0.0
    set total 0.0
    set n 0
    foreach code $codes {
        set value [expr {$code - $mean}]
        set angle [expr {2.0 * $::pi * $bin * $n / $size}]
        set inPhase [expr {$inPhase + $value * cos($angle)}]
        set quadrature [expr {$quadrature + $value * sin($angle)}]
        set total [expr {$total + $value * $value}]
        incr n
    }
    set signal [expr {2.0 * ($inPhase ** 2 + $quadrature ** 2) / $size}]
    return [decibels [expr {$signal / ($total - $signal)}]]
}

# Integer record of 96 samples: a tone of amplitude 12 at bin 16, a spur at
# bin 24 and a tone at Nyquist, whose one-sided powers are 72, a^2/2 and b^2.
proc three_tone_rows {spur nyquist} {
    set rows {}
    for {set n 0} {$n < 96} {incr n} {
        set code [expr {round(16 + 12 * cos($::pi * $n / 3.0)
            + $spur * cos($::pi * $n / 2.0) + $nyquist * cos($::pi * $n))}]
        lappend rows [list [expr {$n * 2.5e-9}] $code]
    }
    return $rows
}

# IDEAL QUANTISER

# The textbook 6.02 N + 1.76 dB assumes a quantisation error that is uniform
# and independent of the signal. On one coherent 128-sample record of a 5-bit
# quantiser the figure falls short of it by a few tenths of a dB. The set of
# sampled phases repeats when the sine's phase moves by 2 pi / 128, and 64
# phases over that span gave 30.85 to 31.04 dB against 31.36 dB. The window of -0.6 to +0.2 dB holds that scatter and is far inside
# the 3 dB that a factor of 2 in power would move.
test sndr-1.1 {ideal 5-bit quantiser at -0.5 dBFS against 6.02 N + 1.76 dB} -body {
    set textbook [expr {6.02 * 5 + 1.76 - 0.5}]
    set outside {}
    for {set step 0} {$step < 8} {incr step} {
        set phase [expr {0.1 + 2.0 * $::pi * $step / 8.0 / 128.0}]
        set result [figures sndr [write_table sine.txt {time code} [sine_rows -0.5 128 31 $phase]]]
        set sndr [dict get $result sndr_db]
        if {$sndr < $textbook - 0.6 || $sndr > $textbook + 0.2} {
            lappend outside $phase $sndr
        }
    }
    set outside
} -result {}

test sndr-1.2 {SNDR of a quantised sine agrees with the time domain} -body {
    set rows [sine_rows -0.5 128 31 0.37]
    set expected [time_domain_sndr [lmap row $rows {lindex $row 1}] 31]
    set result [figures sndr [write_table sine.txt {time code} $rows]]
    expr {abs([dict get $result sndr_db] - $expected) < 0.002 ? "ok" : "$result against $expected"}
} -result ok

test sndr-1.3 {SNDR falls 6 dB for a sine 6 dB lower} -body {
    set full [figures sndr [write_table sine.txt {time code} [sine_rows -0.5]]]
    set half [figures sndr [write_table sine.txt {time code} [sine_rows -6.5]]]
    set drop [expr {[dict get $full sndr_db] - [dict get $half sndr_db]}]
    expr {$drop > 4.5 && $drop < 7.5 ? "ok" : "drop $drop dB"}
} -result ok

# KNOWN SPECTRA

# The spectrum file of a quantised -0.5 dBFS sine peaks at the signal bin
# near -0.5 dBFS; the same record with the tone 6 dB lower peaks 6 dB lower.
test sndr-1.4 {the spectrum file holds every bin and the tone's level} -body {
    set path [file join $::scratch spectrum.txt]
    set result {}
    foreach level {-0.5 -6.5} {
        figures sndr [write_table sine.txt {time code} [sine_rows $level 128 31 0.1]] -spectrum $path
        set lines [lrange [split [string trim [read_text $path]] \n] 1 end]
        set peak [lindex [lsort -real -decreasing -index 1 $lines] 0]
        lappend result [llength $lines] [lindex $peak 0] [expr {abs([lindex $peak 1] - $level) < 0.3}]
    }
    set result
} -result {64 31 1 64 31 1}

test sndr-2.1 {spur above the Nyquist tone} -body {
    figures sndr [write_table tones.txt {time code} [three_tone_rows 2 1]] \
        -samples 96 -bin 16
} -match figures -result [list \
    [list sndr_db [decibels [expr {72.0 / 3.0}]] 0.001] \
    [list sfdr_db [decibels [expr {72.0 / 2.0}]] 0.001]]

test sndr-2.2 {Nyquist tone above the spur, counted once} -body {
    figures sndr [write_table tones.txt {time code} [three_tone_rows 1 2]] \
        -samples 96 -bin 16
} -match figures -result [list \
    [list sndr_db [decibels [expr {72.0 / 4.5}]] 0.001] \
    [list sfdr_db [decibels [expr {72.0 / 4.0}]] 0.001]]

test sndr-2.3 {a signal bin that is not the largest fails} -body {
    failure sndr [write_table tones.txt {time code} [three_tone_rows 2 1]] \
        -samples 96 -bin 24
} -match glob -result {failed: *bin 16 is at least as large as the signal bin 24*}

test sndr-2.4 {a constant record fails} -body {
    set rows [lmap row [sine_rows] {lset row 1 16}]
    failure sndr [write_table flat.txt {time code} $rows]
} -match glob -result {failed: *no power outside the signal bin*}

# RECORD SELECTION

test sndr-3.1 {-skip drops leading rows, and rows after the record are ignored} -setup {
    set rows [sine_rows]
    set before [lmap row [lrange $rows 0 9] {lset row 1 0}]
    set after [lmap row [lrange $rows 0 19] {lset row 1 31}]
} -body {
    set plain [figures sndr [write_table sine.txt {time code} $rows]]
    set padded [figures sndr [write_table padded.txt {time code} [concat $before $rows $after]] -skip 10]
    expr {$plain eq $padded ? "same" : "$plain against $padded"}
} -result same

test sndr-3.2 {a record one row short fails} -body {
    failure sndr [write_table sine.txt {time code} [sine_rows]] -skip 1
} -match glob -result {failed: *128 rows*}

test sndr-3.3 {-samples must be even} -body {
    failure sndr [write_table sine.txt {time code} [sine_rows]] -samples 127
} -match glob -result {failed: *-samples 127*}

test sndr-3.4 {-bin must lie below Nyquist} -body {
    failure sndr [write_table sine.txt {time code} [sine_rows]] -bin 64
} -match glob -result {failed: *-bin 64*}

# CODES AGAINST THE IDEAL QUANTISER

# A full-scale input of 15.10 LSB (-0.5 dBFS) reaches every code on the
# ideal quantiser.
test sndr-4.1 {an ideal record misses no code and fits its own amplitude} -body {
    figures sndr [write_table sine.txt {time code} [sine_rows -0.5 128 31 0.37]] -amplitude 15.104
} -match figures -result {{sndr_db 30.9 0.4} {sfdr_db 40 10} {fitted_amplitude_lsb 15.1 0.3} {code_min 0} {code_max 31} {missing_ideal_codes 0}}

# An output compressed to 12 LSB (-2.5 dBFS) spans codes 4 to 27, so the
# four codes at each end that the input reaches are missing.
test sndr-4.2 {a compressed record misses the end codes} -body {
    set result [figures sndr [write_table sine.txt {time code} [sine_rows -2.499 128 31 0.37]] -amplitude 15.104]
    list [dict get $result missing_ideal_codes] [expr {abs([dict get $result fitted_amplitude_lsb] - 12.0) < 0.3}] \
        [dict get $result code_min] [dict get $result code_max]
} -result {8 1 4 27}

# The same record at 196.875 MHz (63 cycles) gives the same count, so the
# fitted phase is taken at the signal bin and not at bin 31.
test sndr-4.3 {the ideal codes follow the signal bin} -body {
    set result [figures sndr [write_table sine.txt {time code} [sine_rows -2.499 128 63 1.1]] -bin 63 -amplitude 15.104]
    dict get $result missing_ideal_codes
} -result 8

test sndr-4.4 {a negative amplitude fails} -body {
    failure sndr [write_table sine.txt {time code} [sine_rows]] -amplitude -3
} -match glob -result {failed: *-amplitude -3*}

finish
