# Taps of slice k: its P segment runs from tap k-1 to tap k and its N segment
# from tap 32-k to tap 33-k. Tap 32 of ladder N is the REFH node, named top.
proc slice_taps {k top} {
    set nhi n[expr {33 - $k}]
    if {$nhi eq "n32"} {set nhi $top}
    return [list p[expr {$k - 1}] p$k n[expr {32 - $k}] $nhi]
}

# Segments of the slices that a bench leaves out, as in the bank, and the
# top segment and bottom switch of each ladder.
proc ladder_rest {out drawn top} {
    for {set k 1} {$k <= 31} {incr k} {
        if {$k in $drawn} continue
        lassign [slice_taps $k $top] plo phi nlo nhi
        puts $out "xrp$k $plo $phi 0 rppd w=20u l=1u b=0"
        puts $out "xrn$k $nlo $nhi 0 rppd w=20u l=1u b=0"
    }
    ladder_ends $out $top refl pdb 0
}

# Top segment of each ladder, drawn as rppd devices because only the slice
# carries the segment subcircuit, and the equal bottom switches to REFL.
proc ladder_ends {out top refl pdb sub} {
    puts $out "xtopp p31 $top $sub rppd w=20u l=1u b=0"
    puts $out "xtopn n0 n1 $sub rppd w=20u l=1u b=0"
    puts $out "xswp p0 $pdb $refl $sub sg13_lv_nmos w=120u l=0.13u ng=24"
    puts $out "xswn n0 $pdb $refl $sub sg13_lv_nmos w=120u l=0.13u ng=24"
}

# Supply, power-down pin and the two references through their 2 ohm sources.
proc bench_references {out vcm} {
    puts $out "vdd vdd 0 {vdd}"
    puts $out "vpd pd 0 0"
    puts $out "vrefh refh_source 0 [expr {$vcm + 0.1}]"
    puts $out "rrefh refh_source refh 2"
    puts $out "vrefl refl_source 0 [expr {$vcm - 0.1}]"
    puts $out "rrefl refl_source refl 2"
}

# Bias generator and clock buffer for a bench with only some slices; the
# sinks of the slices left out draw from the supply.
proc bench_bias_clock {out drawn} {
    puts $out "* BIAS AND CLOCK BUFFER"
    puts $out "* The sinks of the slices left out draw from the supply."
    set islices {}
    for {set k 1} {$k <= 31} {incr k} {
        lappend islices [expr {$k in $drawn ? "islice$k" : "vdd"}]
    }
    puts $out "xbias pd $islices vdd 0 bias"
    puts $out "xclock clkin pd clkbank clkbbank pdbuf pdb vdd 0 clock_buffer"
}
