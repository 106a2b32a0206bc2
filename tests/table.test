source [file join [file dirname [file normalize [info script]]] common.tcl]

# Every script gets a valid record, then copies of it with one fault each.
set cases [list \
    codes [list {vin code} {vin code} [ramp_rows] {} code] \
    sndr [list {time code} {code} [sine_rows] {} code] \
    dnl [list {comparator trip threshold} {comparator trip threshold} [trip_rows] {} {}] \
    wake [list {time code} {time code} [wake_rows {0 0 20 24}] {-from 10e-9} code]]

proc table_text {header rows} {
    set lines {}
    if {[llength $header]} {
        lappend lines " [join $header {  }]"
    }
    foreach row $rows {
        lappend lines [format_row $row]
    }
    return "[join $lines \n]\n"
}

# Replaces one field on line 5 of the table with any text.
proc garble {header rows column text} {
    set lines [split [table_text $header $rows] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 4]]
    lset fields $column $text
    lset lines 4 " [join $fields {  }]"
    return [join $lines \n]
}

dict for {script entry} $cases {
    lassign $entry header required rows options codeColumn

    # VALID RECORD

    test table-$script-1.1 "$script: the valid record gives figures" -body {
        regexp {^([a-z_]+ [-0-9.]+ ?)+$} \
            [figures $script [write_text good.txt [table_text $header $rows]] {*}$options]
    } -result 1

    test table-$script-1.2 "$script: trailing spaces and a missing final newline are fine" -body {
        set text [string trimright [string map [list \n "  \n"] [table_text $header $rows]]]
        regexp {^([a-z_]+ [-0-9.]+ ?)+$} \
            [figures $script [write_text good.txt $text] {*}$options]
    } -result 1

    # FILE AND HEADER

    test table-$script-2.1 "$script: a missing file fails" -body {
        failure $script [file join $::scratch absent.txt] {*}$options
    } -match glob -result {failed: *absent.txt: no such file*}

    test table-$script-2.2 "$script: an empty file fails" -body {
        failure $script [write_text bad.txt ""] {*}$options
    } -match glob -result {failed: *empty file*}

    test table-$script-2.3 "$script: a header without rows fails" -body {
        failure $script [write_text bad.txt [table_text $header {}]] {*}$options
    } -match glob -result {failed: *}

    test table-$script-2.4 "$script: a table without a header fails" -body {
        failure $script [write_text bad.txt [table_text {} $rows]] {*}$options
    } -match glob -result {failed: *no header line*}

    foreach name $required {
        test table-$script-2.5-$name "$script: a missing column $name fails" -body {
            set renamed [lmap column $header {expr {$column eq $name ? "other" : $column}}]
            failure $script [write_text bad.txt [table_text $renamed $rows]] {*}$options
        } -match glob -result "failed: *no column $name*"
    }

    test table-$script-2.6 "$script: a column twice fails" -body {
        set doubled [concat $header [lindex $header 0]]
        set widened [lmap row $rows {concat $row [lindex $row 0]}]
        failure $script [write_text bad.txt [table_text $doubled $widened]] {*}$options
    } -match glob -result "failed: *column [lindex $header 0] appears twice*"

    # GARBLED ROWS

    set column 1
    foreach {name text} {word abc exponent 1.0e-0x two_points 1.2.3 nan nan infinity inf overflow 1e999 empty_exponent 1e} {
        test table-$script-3.1-$name "$script: a field '$text' fails" -body {
            failure $script [write_text bad.txt [garble $header $rows $column $text]] {*}$options
        } -match glob -result "failed: *:5: '$text' is not a number*"
    }

    test table-$script-3.2 "$script: a short row fails" -body {
        set short [lreplace $rows 3 3 [lrange [lindex $rows 3] 0 end-1]]
        failure $script [write_text bad.txt [table_text $header $short]] {*}$options
    } -match glob -result "failed: *:5: expected [llength $header] fields, found [expr {[llength $header] - 1}]*"

    test table-$script-3.3 "$script: a long row fails" -body {
        set long [lreplace $rows 3 3 [concat [lindex $rows 3] 0]]
        failure $script [write_text bad.txt [table_text $header $long]] {*}$options
    } -match glob -result "failed: *:5: expected [llength $header] fields, found [expr {[llength $header] + 1}]*"

    test table-$script-3.4 "$script: a last line cut short fails" -body {
        set text [table_text $header $rows]
        failure $script [write_text bad.txt [string range $text 0 end-3]] {*}$options
    } -match glob -result {failed: *is not a number*}

    test table-$script-3.5 "$script: a blank line inside the table fails" -body {
        set text [table_text $header $rows]
        set lines [split $text \n]
        set text [join [linsert $lines 4 ""] \n]
        failure $script [write_text bad.txt $text] {*}$options
    } -match glob -result "failed: *:5: expected [llength $header] fields, found 0*"

    # CODES

    if {$codeColumn ne ""} {
        set index [lsearch $header $codeColumn]
        foreach {name value} {half 16.5 above 32 negative -1 near 16.00001} {
            test table-$script-4.1-$name "$script: a code $value fails" -body {
                failure $script [write_text bad.txt [garble $header $rows $index $value]] {*}$options
            } -match glob -result "failed: *code $value is not a code in 0..31*"
        }

        test table-$script-4.2 "$script: a code within 1e-6 of an integer is read" -body {
            set good [figures $script [write_text good.txt [table_text $header $rows]] {*}$options]
            set rounded [figures $script [write_text near.txt [garble $header $rows $index \
                [format %.10e [expr {[lindex $rows 3 $index] + 4e-7}]]]] {*}$options]
            expr {$good eq $rounded ? "same" : "$good against $rounded"}
        } -result same
    }

    # COMMAND LINE

    test table-$script-5.1 "$script: no file argument fails" -body {
        failure $script
    } -match glob -result {failed: *usage*}

    test table-$script-5.2 "$script: an unknown option fails" -body {
        failure $script [write_text good.txt [table_text $header $rows]] {*}$options -bogus 1
    } -match glob -result {failed: *unknown option -bogus*}

    test table-$script-5.3 "$script: an option without a value fails" -body {
        failure $script [write_text good.txt [table_text $header $rows]] {*}$options -lsb
    } -match glob -result {failed: *}
}

test table-5.4 {a number option given a word fails} -body {
    failure codes [write_text good.txt [table_text {vin code} [ramp_rows]]] -lsb abc
} -match glob -result {failed: *-lsb: 'abc' is not a number*}

test table-5.5 {an integer option given a fraction fails} -body {
    failure codes [write_text good.txt [table_text {vin code} [ramp_rows]]] -skip 1.5
} -match glob -result {failed: *-skip: '1.5' is not an integer*}

test table-5.6 {a count option given a negative number fails} -body {
    failure codes [write_text good.txt [table_text {vin code} [ramp_rows]]] -latency -1
} -match glob -result {failed: *-latency: -1 is negative*}

test table-5.7 {a positive option given zero fails} -body {
    failure dnl [write_text good.txt [table_text {comparator trip threshold} [trip_rows]]] -lsb 0
} -match glob -result {failed: *-lsb: 0 is not positive*}

test table-5.8 {an integer option with a leading zero is decimal} -body {
    figures codes [write_text good.txt [table_text {vin code} [ramp_rows]]] -skip 010
} -match figures -result {{code_errors 0} {missing_codes 0}}

# WAVEFORM HELPERS
# Sourced directly, as every script sources them.
source [file join $::scriptsDirectory table.tcl]

test table-6.1 {interpolation between samples and beyond the ends} -body {
    set times {0.0 1.0 2.0}
    set values {0.0 10.0 4.0}
    list [table::interpolate $times $values 0.25] [table::interpolate $times $values 1.5] \
        [table::interpolate $times $values -1.0] [table::interpolate $times $values 3.0]
} -result {2.5 7.0 0.0 4.0}

# The longest run of the smallest count wins, wherever it stands.
test table-6.2 {the middle of the longest run of the fewest, in either order} -body {
    list [table::longest_minimum {3 1 1 2 1 1 1 1 4}] [table::longest_minimum {4 1 1 1 1 2 1 1 3}] \
        [table::longest_minimum {5 0 5}] [table::longest_minimum {2 2}]
} -result {5.5 2.5 1.0 0.5}

finish
