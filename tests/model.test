source [file join [file dirname [file normalize [info script]]] common.tcl]

set ideal [read_text [file join $testsDirectory cases model_ideal.params]]

# The ideal params with some lines rewritten, as {pattern replacement} pairs
# for regsub.
proc params {name edits} {
    set text $::ideal
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "no line matches $pattern"
        }
    }
    return [write_text $name $text]
}

proc model_figures {params args} {
    figures model $params -dir [file join $::scratch model] {*}$args
}

# IDEAL CONVERTER

test model-1.1 {the ideal converter quantises like an ideal 5-bit converter} -body {
    model_figures [file join $testsDirectory cases model_ideal.params]
} -match figures -result {
    {sndr_nyquist_db 30.9 0.3} {sfdr_nyquist_db 39.5 2} {sndr_db 30.9 0.3} {sfdr_db 39.6 2}
    {sndr_long_db 30.9 0.3} {sfdr_long_db 41.7 2}
    {dnl_max_lsb 0 0.05} {inl_max_lsb 0 0.05} {missing_codes 0}}

test model-1.2 {-records runs a subset} -body {
    model_figures [file join $testsDirectory cases model_ideal.params] -records sine
} -match figures -result {{sndr_db 30.9 0.3} {sfdr_db 39.6 2}}

# OFFSET
# Comparator 16 trips 1.5 LSB high, above comparator 17, so code 16 is never
# output and code 15 is 2.5 LSB wide.

test model-2.1 {a large offset on one comparator loses a code} -body {
    model_figures [params offset.params {{^comparator 16 offset 0.0} {comparator 16 offset 0.01875}}] \
        -records ramp
} -match figures -result {{dnl_max_lsb 1.5 0.05} {inl_max_lsb 1.5 0.05} {missing_codes 1}}

# DEADLINE
# Decisions on less than 1 LSB take longer than the 1 ps deadline, so the
# hold latch keeps the last sample's decision. Near Nyquist the input nearly
# changes sign from one sample to the next and the held decisions cost more.

test model-3.1 {decisions under 1 LSB are held} -body {
    model_figures [params deadline.params {{deadline 1.1e-9$} {deadline 1e-12}}] -records nyquist,sine
} -match figures -result {{sndr_nyquist_db 25.55 0.3} {sfdr_nyquist_db 30.0 2}
    {sndr_db 26.62 0.3} {sfdr_db 31.0 2}}

test model-3.2 {a converter that misses every deadline fails the record} -body {
    failure model [params late.params {{^regen_base .*$} {regen_base 2e-9}}] \
        -dir [file join $scratch model] -records sine
} -match glob -result {failed: *record is constant*}

# FAILURES

test model-4.1 {a missing params file fails} -body {
    failure model [file join $scratch none.params] -dir [file join $scratch model]
} -match glob -result {failed: *no such file*}

test model-4.2 {a missing comparator line fails} -body {
    failure model [params short.params {{^comparator 31 .*$} {}}] \
        -dir [file join $scratch model] -records sine
} -match glob -result {failed: *no line for comparator 31*}

test model-4.3 {an unparsed comparator line fails} -body {
    failure model [params malformed.params {{^comparator 7 offset 0.0} {comparator 7 offset x}}] \
        -dir [file join $scratch model] -records sine
} -match glob -result {failed: *malformed comparator line*}

test model-4.4 {an unknown record fails} -body {
    failure model [file join $testsDirectory cases model_ideal.params] \
        -dir [file join $scratch model] -records sine,square
} -match glob -result {failed: *unknown record 'square'*}

test model-4.5 {-dir is required} -body {
    failure model [file join $testsDirectory cases model_ideal.params]
} -match glob -result {failed: *-dir is required*}

finish
