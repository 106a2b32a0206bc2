source [file join [file dirname [file normalize [info script]]] common.tcl]

# Replaces the code read for every input whose ideal code is the given one.
proc replace_code {rows ideal code {latency 2}} {
    for {set n 0} {$n + $latency < [llength $rows]} {incr n} {
        if {[ideal_code [lindex $rows $n 0]] == $ideal} {
            lset rows [expr {$n + $latency}] 1 $code
        }
    }
    return $rows
}

# Replaces the code read for the first input whose ideal code is the given one.
proc plant_error {rows ideal code {latency 2}} {
    for {set n 0} {$n + $latency < [llength $rows]} {incr n} {
        if {[ideal_code [lindex $rows $n 0]] == $ideal} {
            lset rows [expr {$n + $latency}] 1 $code
            return $rows
        }
    }
    error "no input with ideal code $ideal"
}

# IDEAL RAMP

test codes-1.1 {an ideal ramp has no errors and no missing code} -body {
    figures codes [write_table ramp.txt {vin code} [ramp_rows]]
} -match figures -result {{code_errors 0} {missing_codes 0}}

test codes-1.2 {columns are found by name in any order} -body {
    set rows [lmap row [ramp_rows] {
        lassign $row vin code
        list [expr {$vin * 1e-9}] $code $vin
    }]
    figures codes [write_table ramp.txt {time code vin} $rows]
} -match figures -result {{code_errors 0} {missing_codes 0}}

test codes-1.3 {a ramp that stops short of full scale misses code 31} -body {
    set rows [lmap row [ramp_rows] {
        if {[lindex $row 0] >= 0.1875} continue
        set row
    }]
    figures codes [write_table ramp.txt {vin code} $rows]
} -match figures -result {{code_errors 0} {missing_codes 1}}

# PLANTED FAULTS

test codes-2.1 {a code that no sample reads is missing but is no error} -body {
    figures codes [write_table ramp.txt {vin code} [replace_code [ramp_rows] 9 10]]
} -match figures -result {{code_errors 0} {missing_codes 1}}

test codes-2.2 {one sample three codes high is one error and misses its code} -body {
    figures codes [write_table ramp.txt {vin code} [plant_error [ramp_rows] 17 20]]
} -match figures -result {{code_errors 1} {missing_codes 1}}

test codes-2.3 {one sample three codes low} -body {
    figures codes [write_table ramp.txt {vin code} [plant_error [ramp_rows] 17 14]]
} -match figures -result {{code_errors 1} {missing_codes 1}}

test codes-2.4 {a planted error and a planted missing code count apart} -body {
    set rows [plant_error [replace_code [ramp_rows] 9 10] 24 26]
    figures codes [write_table ramp.txt {vin code} $rows]
} -match figures -result {{code_errors 1} {missing_codes 2}}

test codes-2.5 {two errors that read the same code miss their own two codes} -body {
    figures codes [write_table ramp.txt {vin code} [plant_error [plant_error [ramp_rows] 17 20] 23 20]]
} -match figures -result {{code_errors 2} {missing_codes 2}}

test codes-2.6 {a sample one code off is neither an error nor a missing code} -body {
    figures codes [write_table ramp.txt {vin code} [plant_error [ramp_rows] 17 18]]
} -match figures -result {{code_errors 0} {missing_codes 0}}

# OPTIONS

# Levels stepping 7 codes at a time make every sample wrong when the latency
# is off by one.
proc scrambled_rows {latency} {
    set inputs {}
    for {set n 0} {$n < 64} {incr n} {
        lappend inputs [expr {((($n * 7) % 32) - 16 + 0.5) * $::lsb}]
    }
    return [delayed_rows $inputs $latency]
}

test codes-3.1 {-latency 3 on a record with latency 3} -body {
    figures codes [write_table scrambled.txt {vin code} [scrambled_rows 3]] -latency 3
} -match figures -result {{code_errors 0} {missing_codes 0}}

test codes-3.2 {the default latency of 2 on a record with latency 3} -body {
    figures codes [write_table scrambled.txt {vin code} [scrambled_rows 3]]
} -match figures -result {{code_errors 62} {missing_codes 32}}

test codes-3.3 {-latency 2 on a record with latency 2} -body {
    figures codes [write_table scrambled.txt {vin code} [scrambled_rows 2]] -latency 2
} -match figures -result {{code_errors 0} {missing_codes 0}}

test codes-3.4 {-skip drops input rows before pairing} -setup {
    set rows [ramp_rows]
    for {set n 0} {$n < 4} {incr n} {
        lset rows [expr {$n + 2}] 1 31
    }
    set path [write_table ramp.txt {vin code} $rows]
} -body {
    list [figures codes $path] [figures codes $path -skip 4]
} -result {{code_errors 4 missing_codes 1} {code_errors 0 missing_codes 0}}

test codes-3.5 {-lsb sets the ideal code, and the default is 12.5 mV} -setup {
    set path [write_table ramp.txt {vin code} [ramp_rows 2 0.025 16]]
} -body {
    list [figures codes $path -lsb 0.025] [figures codes $path]
} -match glob -result {{code_errors 0 missing_codes 0} {code_errors [1-9]* missing_codes [1-9]*}}

test codes-3.6 {-offset sets the ideal code, and the default is 16} -setup {
    set path [write_table ramp.txt {vin code} [ramp_rows 2 0.0125 14]]
} -body {
    list [figures codes $path -offset 14] [figures codes $path]
} -match glob -result {{code_errors 0 missing_codes 0} {code_errors [1-9]* missing_codes [1-9]*}}

# RECORD LENGTH

test codes-4.1 {fewer than 32 samples after skip and latency fail} -body {
    failure codes [write_table short.txt {vin code} [lrange [ramp_rows] 0 32]]
} -match glob -result {failed: *31 samples*}

test codes-4.2 {32 samples after skip and latency are enough} -body {
    lindex [figures codes [write_table short.txt {vin code} [lrange [ramp_rows] 0 33]]] 0
} -result code_errors

test codes-4.3 {a skip that leaves too few samples fails} -body {
    failure codes [write_table ramp.txt {vin code} [ramp_rows]] -skip 120
} -match glob -result {failed: *samples*}

finish
