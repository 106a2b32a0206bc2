# Taps of slice k: its P segment runs from tap k-1 to tap k and its N segment
# from tap 32-k to tap 33-k. Tap 32 of ladder N is the REFH node, named top.
proc slice_taps {k top} {
    set nhi n[expr {33 - $k}]
    if {$nhi eq "n32"} {set nhi $top}
    return [list p[expr {$k - 1}] p$k n[expr {32 - $k}] $nhi]
}
