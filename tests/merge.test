source [file join [file dirname [file normalize [info script]]] common.tcl]

set mergeScript [file join [file dirname $testsDirectory] tools merge_fingers.tcl]

proc merge {text} {
    set source [write_text extracted.spice $text]
    set target [file join $::scratch merged.spice]
    file delete $target
    if {[catch {exec [info nameofexecutable] $::mergeScript $source $target 2>@1} message]} {
        return "failed: $message"
    }
    set lines {}
    foreach line [split [read_text $target] \n] {
        if {[string match X* $line] || [string match C* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

set cell {.subckt cell A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X2 A A A VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X3 A B VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.5u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X6 A B VSS rppd l=1u w=20u
C0 A B 1.5e-15
.ends cell
}

# KNOWN ANSWERS

# Merged devices follow the cell's other lines, in the order of their first
# finger.
test merge-1.1 {fingers on the same nets merge, drain and source in either order} -body {
    lindex [merge $cell] 2
} -result {XM0 A G B VSS sg13_lv_nmos w=2e-6 l=5e-7 ng=2 ad=5e-13 as=5e-13 pd=4e-6 ps=4e-6 pre_layout=0}

test merge-1.2 {a shorted dummy is dropped, other widths, lengths and gates stay apart} -body {
    concat [lrange [merge $cell] 0 1] [lrange [merge $cell] 3 end]
} -result {{X6 A B VSS rppd l=1u w=20u} {C0 A B 1.5e-15} {XM1 A B VSS VSS sg13_lv_nmos w=1e-6 l=5e-7 ng=1 ad=2e-13 as=2e-13 pd=1.4e-6 ps=1.4e-6 pre_layout=0} {XM2 A G B VSS sg13_lv_nmos w=2e-6 l=5e-7 ng=1 ad=2e-13 as=2e-13 pd=1.4e-6 ps=1.4e-6 pre_layout=0} {XM3 A G B VSS sg13_lv_nmos w=1e-6 l=1e-6 ng=1 ad=2e-13 as=2e-13 pd=1.4e-6 ps=1.4e-6 pre_layout=0}}

# BAD INPUT

test merge-2.1 {a missing file fails} -body {
    set target [file join $::scratch merged.spice]
    catch {exec [info nameofexecutable] $::mergeScript [file join $::scratch none.spice] $target 2>@1} message
    set message
} -match glob -result {*no such file*}

test merge-2.2 {a garbled width fails} -body {
    merge [string map {w=2u w=2x} $cell]
} -match glob -result {failed: *'2x' is not a number*}

test merge-2.3 {a device of another kind fails} -body {
    merge [string map {"X5 A G B VSS sg13_lv_nmos" "X5 A G B VSS sg13_hv_nmos"} $cell]
} -match glob -result {failed: *sg13_hv_nmos is not an sg13_lv MOS*}

test merge-2.4 {a cell without its end fails} -body {
    merge [string map {.ends ""} $cell]
} -match glob -result {failed: *without .ends*}

finish
