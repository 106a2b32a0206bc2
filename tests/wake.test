source [file join [file dirname [file normalize [info script]]] common.tcl]

# Steps are {start_ns code}. Release is at 10 ns in every record.
proc wake_figures {steps args} {
    return [figures wake [write_table wake.txt {time code} [wake_rows $steps]] -from 10e-9 {*}$args]
}

# SETTLING

test wake-1.1 {reaches the final code, dips out of tolerance, settles} -body {
    wake_figures {0 0 12.5 8 17.5 20 20 24 30 21 32.5 24}
} -match figures -result {{wake_ns 22.5 1e-6}}

test wake-1.2 {codes one off the final code count as settled} -body {
    wake_figures {0 0 12.5 8 17.5 23 22.5 25 27.5 24}
} -match figures -result {{wake_ns 7.5 1e-6}}

test wake-1.3 {-tolerance 0 waits for the exact final code} -body {
    wake_figures {0 0 12.5 8 17.5 23 22.5 25 27.5 24} -tolerance 0
} -match figures -result {{wake_ns 17.5 1e-6}}

test wake-1.4 {-tolerance 3 accepts a code three off} -body {
    wake_figures {0 0 12.5 8 17.5 21 22.5 25 27.5 24} -tolerance 3
} -match figures -result {{wake_ns 7.5 1e-6}}

test wake-1.5 {-final sets the final code} -body {
    wake_figures {0 0 12.5 8 17.5 20 20 12 32.5 8} -final 8
} -match figures -result {{wake_ns 22.5 1e-6}}

# RELEASE

test wake-2.1 {rows before the release do not count} -body {
    wake_figures {0 24 10 0 17.5 24}
} -match figures -result {{wake_ns 7.5 1e-6}}

test wake-2.2 {a row at the release time counts} -body {
    wake_figures {0 0 10 24}
} -match figures -result {{wake_ns 0 1e-6}}

test wake-2.3 {release between rows starts at the next row} -body {
    figures wake [write_table wake.txt {time code} [wake_rows {0 24}]] -from 11e-9
} -match figures -result {{wake_ns 1.5 1e-6}}

test wake-2.4 {a release after the last row fails} -body {
    failure wake [write_table wake.txt {time code} [wake_rows {0 24}]] -from 101e-9
} -match glob -result {failed: *no rows at or after*}

test wake-2.5 {-from is required} -body {
    failure wake [write_table wake.txt {time code} [wake_rows {0 24}]]
} -match glob -result {failed: *-from is required*}

# NEVER SETTLED

test wake-3.1 {settling at a wrong code fails} -body {
    failure wake [write_table wake.txt {time code} \
        [wake_rows {0 0 12.5 8 17.5 22}]] -from 10e-9
} -match glob -result {failed: *last code is 22, not within 1 of 24*}

test wake-3.2 {the last row out of tolerance fails} -body {
    failure wake [write_table wake.txt {time code} \
        [wake_rows {0 0 12.5 24 100 20}]] -from 10e-9
} -match glob -result {failed: *never settled*}

test wake-3.3 {the final code is the given one, not the last one read} -body {
    failure wake [write_table wake.txt {time code} [wake_rows {0 0 12.5 24}]] \
        -from 10e-9 -final 20
} -match glob -result {failed: *not within 1 of 20*}

# OPTIONS AND ROWS

test wake-4.1 {-name sets the figure name} -body {
    wake_figures {0 0 20 24} -name valid_ns
} -match figures -result {{valid_ns 10 1e-6}}

test wake-4.2 {-final above 31 fails} -body {
    failure wake [write_table wake.txt {time code} [wake_rows {0 24}]] -from 10e-9 -final 32
} -match glob -result {failed: *-final 32*}

test wake-4.3 {time that runs backwards fails} -body {
    set rows [wake_rows {0 24}]
    failure wake [write_table wake.txt {time code} [replace_field $rows 20 0 1e-9]] -from 10e-9
} -match glob -result {failed: *time runs backwards*}

test wake-4.4 {a bad figure name fails} -body {
    failure wake [write_table wake.txt {time code} [wake_rows {0 24}]] -from 10e-9 -name "wake ns"
} -match glob -result {failed: *not a figure name*}

finish
