# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl
# Writes build/layout/slice_magic.gds; layout/extblock.py makes slice.gds of it.

# DEVICE SIZES
# Total width, length and fingers of each device of circuits/*.spice, under
# a key that names its devices. Where the schematic has one finger and the
# table more, the device is drawn folded.

# preamplifier: xt1 xt2, the four pair devices, common source pull-downs
# xcsd1 xcsd2, xdp xdn, xparkp xparkn, clamps xclp xcln, equaliser, bleed
# reference and replica pair xrpa xrpb, bleed diode and its switch, bleeds
# and their switches
array set size {
    xt {80 0.5 16}  xp {20 0.5 4}  xcsd {0.5 0.13 1}  xd {1.8 0.5 1}  xpark {0.3 0.13 1}
    xcl {2 0.5 2}  xeq {4 0.13 1}  xmr {10 0.5 2}  xrpa {2.67 0.5 1}  xdr {4 2 4}  xsd {2 0.13 1}
    xb {30 2 30}  xsb {15 0.13 3}
}

# latch: input mirrors xmp xmn, cascodes xcp xcn, pairs, tail, power-down
# pull-ups xpdp xpdn, reset gates
array set size {
    xm {3.6 0.5 2}  xc {1 0.13 1}  xlp {4 0.3 1}  xln {4 0.3 1}
    xtail {4 0.13 1}  xpd {0.3 0.13 1}  xrn {6 0.2 2}  xrp {9 0.2 2}
}

# post-amplifier: switches, tails, input pairs, reset switches xrsp xrsn,
# park, clocked inverter, hold latch and its keeper, output NOR (both devices
# of a pair or stack under one key)
array set size {
    xps {6 0.13 2}  xpt {6 0.5 2}  xpin {1.5 0.5 1}  xnin {0.75 0.5 1}  xnt {3 0.5 2}
    xns {3 0.13 2}  xrsp {2 0.13 1}  xrsn {1 0.13 1}  xppark {0.3 0.13 1}
    xcp {2 0.13 1}  xcn {2 0.13 1}  xfip {1 0.13 1}  xfin {0.5 0.13 1}
    xkp {0.3 0.13 1}  xkn {0.15 0.13 1}  xop {2 0.13 1}  xon {0.5 0.13 1}
}

# slice bias diode and its park switch, equaliser timing inverters and NOR,
# hold enable inverter, ladder segment (w, l)
array set size {
    xbias {20 0.5 4}  xbpark {1 0.13 1}
    xeq0p {0.5 0.13 1}  xeq0n {0.3 0.13 1}  xeq1p {1 0.5 1}  xeq1n {0.5 0.5 1}
    xnorp {1.5 0.13 1}  xnorn {0.75 0.13 1}  xhebp {0.5 0.13 1}  xhebn {0.3 0.13 1}
    rseg {20 1}
}

set width 25.0
set out build/layout

# HELPERS
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire between two points on one layer, ends extended by half the width
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Cut between metal n and n+1. The pads match the wires that meet them:
# vertical metal 1 and 2 in 0.26 and 0.2, the rest in 0.3.
proc via {n x y} {
    set lower [expr {$n == 1 ? 0.13 : ($n == 2 ? 0.1 : 0.15)}]
    set upper [expr {$n == 1 ? 0.1 : 0.15}]
    rect m$n [expr {$x - $lower}] [expr {$y - 0.15}] [expr {$x + $lower}] [expr {$y + 0.15}]
    rect m[expr {$n + 1}] [expr {$x - $upper}] [expr {$y - 0.15}] [expr {$x + $upper}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

proc labelpoint {inst label} {
    box 0 0 0 0
    findlabel $inst/$label
    set b [box values]
    if {[lindex $b 0] == 0 && [lindex $b 1] == 0} {error "no label $label in $inst"}
    return [list [lindex $b 0] [lindex $b 1]]
}

# Magic names a generator cell by a 30-bit hash of its parameters and draws
# into the cell of that name if it exists, so two parameter sets that hash
# alike would share one merged cell. Such a width is written with more
# trailing zeros until its name is free.
proc unique {type params} {
    global made
    set w [lindex $params 1]
    while {true} {
        set full [magic::gencell_defaults $type sg13g2 [dict replace $params w $w]]
        set name ${type}_[magic::get_gencell_hash $full]
        if {![info exists made($name)] || $made($name) eq $full} break
        append w [expr {[string first . $w] < 0 ? ".0" : "0"}]
        puts "generator cell $name taken, width written as $w"
    }
    set made($name) $full
    return $w
}

# Place a generator transistor with its lower left corner at (x, y) and
# record where its contacts and gates are. Contact k is numbered from the
# left, gate k lies between contacts k and k+1.
proc mos {inst type w l nf x y args} {
    global dev
    box [um $x] [um $y] [um $x] [um $y]
    # Below 0.5 um the kit's gate contact sits 0.16 um from the drain metal
    if {$w < 0.5} {lappend args gate_to_polycont 0.26}
    set params [list w $w l $l nf $nf guard 0 \
        conn_gates [expr {$nf > 1}] topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 {*}$args]
    set params [lreplace $params 1 1 [unique $type $params]]
    magic::gencell sg13g2::$type $inst {*}$params
    select cell $inst
    set bb [box values]
    if {$nf > 1} {
        lassign [labelpoint $inst D0] x0 yc
        lassign [labelpoint $inst S1] x1
        set gl [expr {[dict exists $args conn_gates] && ![dict get $args conn_gates] ? "G0" : "G"}]
    } else {
        lassign [labelpoint $inst D] x0 yc
        lassign [labelpoint $inst S] x1
        set gl G
    }
    lassign [labelpoint $inst $gl] gx gy
    set dev($inst) [dict create x0 $x0 pitch [expr {$x1 - $x0}] yc $yc w $w l $l nf $nf \
        gy $gy bbox $bb]
    select clear
    return $bb
}

proc g {inst key} {
    global dev
    return [dict get $dev($inst) $key]
}

# Contact k of a device: x and y of its centre
proc contact {inst k} {
    return [list [expr {[g $inst x0] + $k * [g $inst pitch]}] [g $inst yc]]
}

# Gate k of a device: x and y of its top contact
proc gate {inst {k 0}} {
    return [list [expr {[g $inst x0] + ($k + 0.5) * [g $inst pitch]}] [g $inst gy]]
}

proc bottom {inst} {return [expr {[g $inst yc] - [g $inst w] / 2.0}]}
proc top {inst} {return [expr {[g $inst yc] + [g $inst w] / 2.0}]}
proc right {inst} {return [lindex [g $inst bbox] 2]}

# Finger width and length of a size entry
proc finger {key} {
    global size
    lassign $size($key) w l nf
    return [list [expr {$w / double($nf)}] $l]
}

proc nmos {inst key nf x y args} {
    lassign [finger $key] w l
    return [mos $inst sg13_lv_nmos $w $l $nf $x $y {*}$args]
}

proc pmos {inst key nf x y args} {
    lassign [finger $key] w l
    return [mos $inst sg13_lv_pmos $w $l $nf $x $y {*}$args]
}

# ROWS AND CHANNELS
# Devices stand in rows. A row sends its gates to the channel on one side and
# its sources and drains to the channel on the other, each terminal on its own
# metal 2 drop to the net's metal 3 track there. Metal 4 trunks join a net's
# tracks in different channels and meet the metal 5 buses.
set grid 0.6                    ;# track and trunk pitch
set floor 0.0                   ;# top of what is drawn so far
set drops {}

# Move a placed device up by dy
proc shift {inst dy} {
    global dev
    select cell $inst
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
    dict set dev($inst) yc [expr {[g $inst yc] + $dy}]
    dict set dev($inst) gy [expr {[g $inst gy] + $dy}]
    lassign [g $inst bbox] x1 y1 x2 y2
    dict set dev($inst) bbox [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
}

# A row of the devices that the blocks put in it, placed left to right with
# gap between diffusions; {at X} moves the next one on to X. Up rows have their
# gates on top, down rows at the bottom.
proc row {name orient gap} {
    global dev rows floor specs
    set members {}
    set x 1.0
    foreach spec $specs($name) {
        lassign $spec inst kind key nf extra
        if {$inst eq "at"} {
            set x [expr {max($x, $kind)}]
            continue
        }
        set well [expr {$kind eq "p" ? 0.31 : 0.0}]
        set gates [expr {$orient eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        ${kind}mos $inst $key $nf [expr {$x - $well}] 0 {*}$gates {*}$extra
        dict set dev($inst) orient $orient
        dict set dev($inst) row $name
        if {$orient eq "up"} {shift $inst [expr {-[bottom $inst]}]} else {shift $inst [expr {-[top $inst]}]}
        set x [expr {[right $inst] - $well + $gap}]
        lappend members $inst
    }
    if {$orient eq "up"} {
        set low 0.0
        set high [tcl::mathfunc::max {*}[lmap inst $members {expr {[g $inst gy] + 0.6}}]]
    } else {
        set low [tcl::mathfunc::min {*}[lmap inst $members {expr {[g $inst gy] - 0.6}}]]
        set high 0.0
    }
    set dy [expr {$floor + 0.25 - $low}]
    foreach inst $members {shift $inst $dy}
    set rows($name) [list $members [expr {$low + $dy}] [expr {$high + $dy}]]
    puts [format "row %s %.2f to %.2f um" $name [expr {$low + $dy}] [expr {$high + $dy}]]
    set floor [expr {$high + $dy}]
    return $members
}

proc device {name args} {
    global specs
    foreach spec $args {lappend specs($name) $spec}
}

# Wiring waits until every row and channel is placed
set pending {}
proc later {script} {
    global pending
    lappend pending $script
}

# A channel of tracks above what is drawn so far. Nets in one group share a
# track and must keep apart along it.
proc channel {name groups} {
    global track floor grid
    set y [expr {$floor + 0.4}]
    foreach group $groups {
        foreach net $group {set track($name,$net) $y}
        set y [expr {$y + $grid}]
    }
    set floor [expr {$y - $grid + 0.15}]
}

proc reach {chan net x} {
    global extent
    if {[info exists extent($chan,$net)]} {
        lassign $extent($chan,$net) a b
        set extent($chan,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set extent($chan,$net) [list $x $x]
    }
}

proc drop {net chan x y} {
    global track drops landed
    set ty $track($chan,$net)
    if {abs($ty - $y) < 0.45} {
        # Short drops reach back over their own contact for metal 2 area
        set far [expr {$ty > $y ? $ty - 0.55 : $ty + 0.55}]
        wire m2 $x $far $x $ty 0.2
    } else {
        wire m2 $x $y $x $ty 0.2
    }
    set near ""
    if {[info exists landed($chan,$net)]} {
        foreach xv $landed($chan,$net) {
            if {abs($xv - $x) < 0.5} {set near $xv}
        }
    }
    if {$near eq ""} {
        via 2 $x $ty
        lappend landed($chan,$net) $x
    } else {
        # A via of the same net is too close for a second one: join it in metal 2
        rect m2 [expr {min($x, $near) - 0.15}] [expr {$ty - 0.15}] [expr {max($x, $near) + 0.15}] [expr {$ty + 0.15}]
    }
    reach $chan $net $x
    lappend drops [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
}

# Source or drain contact k to its net's track. The via sits at the end of the
# contact away from the gate, or beyond it on narrow devices.
proc away {inst} {
    return [expr {[g $inst orient] eq "up" ? -1 : 1}]
}

proc sd {inst k net} {
    global sdchan
    lassign [contact $inst $k] x y
    set half [expr {[g $inst w] / 2.0}]
    if {$half >= 0.3} {
        set yv [expr {$y + [away $inst] * ($half - 0.2)}]
    } else {
        set yv [expr {$y + [away $inst] * ($half + 0.25)}]
        wire m1 $x $y $x $yv 0.26
    }
    if {$net ne "-"} {
        via 1 $x $yv
        drop $net $sdchan([g $inst row]) $x $yv
    }
}

# Gate k to its net's track, through a metal 1 stub
proc gt {inst net {k ""}} {
    global gchan
    if {$k eq ""} {set k [expr {[g $inst nf] / 2}]}
    lassign [gate $inst $k] x y
    set yv [expr {$y - 0.45 * [away $inst]}]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yv
    via 1 $x $yv
    drop $net $gchan([g $inst row]) $x $yv
}

# Dummy: gate and both contacts under one metal 1 plate, then to the net
proc dummy {inst net} {
    lassign [contact $inst 0] x0 y
    lassign [contact $inst 1] x1
    lassign [gate $inst 0] gx gy
    set edge [expr {$gy - 0.13 * [away $inst]}]
    rect m1 [expr {$x0 - 0.13}] $y [expr {$x1 + 0.13}] $edge
    sd $inst 0 $net
    sd $inst 1 $net
}

# Every contact and gate of a device, nets listed from the left
proc hook {inst contacts gates} {
    set k 0
    foreach net $contacts {
        sd $inst $k $net
        incr k
    }
    if {[llength $gates] == 1} {
        gt $inst [lindex $gates 0]
    } else {
        set k 0
        foreach net $gates {
            gt $inst $net $k
            incr k
        }
    }
}

# Tap strip: implant, contacts and metal 1
proc tap {kind x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.07}] [expr {$x2 + 0.05}] [expr {$y2 + 0.07}]
    rect ${kind}sd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect ${kind}sc $x1 $y1 $x2 $y2
}

proc trunk {net x chans {ends {}}} {
    global track bus height
    set ys $ends
    foreach chan $chans {
        set y $track($chan,$net)
        via 3 $x $y
        reach $chan $net $x
        lappend ys $y
    }
    if {[info exists bus($net)]} {
        via 4 $x $bus($net)
        lappend ys $bus($net)
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$y2 - $y1 < 0.3} {set y2 [expr {$y1 + 0.3}]}
    rect m4 [expr {$x - 0.15}] [expr {max($y1 - 0.15, 0)}] [expr {$x + 0.15}] [expr {min($y2 + 0.15, $height)}]
}

proc bus {net y {w 0.6}} {
    global bus width
    set bus($net) $y
    pin $net m5 0 [expr {$y - $w / 2.0}] $width [expr {$y + $w / 2.0}]
}

proc tracks {} {
    global extent track width
    foreach key [array names extent] {
        lassign $extent($key) a b
        if {$b - $a < 0.3} {
            set a [expr {($a + $b) / 2.0 - 0.15}]
            set b [expr {$a + 0.3}]
        }
        set y $track($key)
        rect m3 [expr {max($a - 0.15, 0)}] [expr {$y - 0.15}] [expr {min($b + 0.15, $width)}] [expr {$y + 0.15}]
        lassign [split $key ,] chan net
        foreach other [array names extent $chan,*] {
            lassign $extent($other) c d
            if {$other ne $key && $track($other) == $y && $c < $b + 0.6 && $a < $d + 0.6} {
                error "tracks $key and $other overlap"
            }
        }
    }
}

# Metal 2 drops of different nets that come too close
proc clashes {} {
    global drops
    set n [llength $drops]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $drops $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $drops $j] other u v1 v2
            if {$net ne $other && abs($x - $u) < 0.46 && $y1 < $v2 + 0.36 && $v1 < $y2 + 0.36} {
                puts [format "clash %s and %s at x %.3f %.3f, y %.2f..%.2f and %.2f..%.2f" $net $other $x $u $y1 $y2 $v1 $v2]
            }
        }
    }
}

# Vertical well or substrate tap strip at x from y1 to y2, tied to a track
# from its end at ye
proc welltap {kind x y1 y2 ye net chan} {
    tap $kind [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    via 1 $x $ye
    drop $net $chan $x $ye
}

# Bounding box of devices, for their well
proc bounds {insts} {
    set boxes [lmap inst $insts {g $inst bbox}]
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    return [list $x1 $y1 $x2 $y2]
}

proc span {args} {
    global rows
    set insts {}
    foreach name $args {lappend insts {*}[lindex $rows($name) 0]}
    return [bounds $insts]
}

# Contacts of a multi-finger device, a b a b ... from the left
proc alternate {a b nf} {
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {lappend contacts [expr {$k % 2 ? $b : $a}]}
    return $contacts
}

# Horizontal substrate tap across the cell, tied to the VSS track below it
proc subtap {chan xs} {
    global floor width
    set y [expr {$floor + 0.4}]
    tap p 0.5 [expr {$y - 0.08}] [expr {$width - 0.5}] [expr {$y + 0.08}]
    foreach x $xs {
        via 1 $x $y
        drop VSS $chan $x $y
    }
    set floor [expr {$y + 0.3}]
    puts [format "substrate tap %.2f um" $y]
}

# LADDER SEGMENT
# The strip that faces the pairs is the tap: its net's track in chan and the
# right-hand pin. The far strip reaches the left edge at the same height, so
# neighbouring slices join end to end.
proc ladder {inst near far nearside chan} {
    global size width floor track
    lassign $size(rseg) w l
    set x [expr {($width - $w) / 2.0}]
    set y [expr {$floor + 0.3}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $inst w $w l $l bar 0 guard 0
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    set bottom [expr {$y1 + 0.19}]
    set top [expr {$y2 - 0.19}]
    if {$nearside eq "bottom"} {
        lassign [list $bottom $top] yn yf
    } else {
        lassign [list $top $bottom] yn yf
    }
    set track($chan,$near) $yn
    foreach xv [list [expr {$x1 + 0.5}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.5}]] {
        via 2 $xv $yn
        reach $chan $near $xv
    }
    reach $chan $near $width
    pin $near m3 [expr {$width - 0.3}] [expr {$yn - 0.15}] $width [expr {$yn + 0.15}]

    via 2 [expr {$x1 + 0.5}] $yf
    wire m3 0.6 $yf [expr {$x1 + 0.5}] $yf
    via 2 0.6 $yf
    wire m2 0.6 $yf 0.6 $yn 0.2
    via 2 0.6 $yn
    rect m3 0 [expr {$yn - 0.15}] 0.75 [expr {$yn + 0.15}]
    pin $far m3 0 [expr {$yn - 0.15}] 0.3 [expr {$yn + 0.15}]
    set floor [expr {$y2 + 0.1}]
}

# POST-AMPLIFIER
proc postamp {} {
    device R1 {xns n xns 2} {xnt n xnt 2} {xnin n xnin 2 {conn_gates 0}} {xrsn n xrsn 1} {xppark n xppark 1} \
        {xcn n xcn 3 {conn_gates 0}} {xfin n xfin 1} \
        {xkn n xkn 2 {conn_gates 0}} {xon n xon 2 {conn_gates 0}}
    # The clocked inverter's PMOS stands one contact right of its NMOS, where
    # the CLK and CLKB drops of the two stacks clear each other
    device R2 {xps p xps 2} {xpt p xpt 2} {xpin p xpin 2 {conn_gates 0}} {xrsp p xrsp 1} \
        [list at 11.57] {xcp p xcp 3 {conn_gates 0}} {xfip p xfip 1} {xkp p xkp 2 {conn_gates 0}} \
        {xop p xop 2 {conn_gates 0}}
    later {
        hook xns    {VSS vns VSS} PDB
        hook xnt    {vns vn vns} pnb
        hook xnin   {pnb vn amp} {lon lop}
        hook xrsn   {amp pnb} CLKB
        hook xppark {amp VSS} PD
        hook xcn    {VSS - - hold} {amp eqc0 CLK}
        hook xfin   {fb VSS} hold
        hook xkn    {VSS - hold} {fb CLKB}
        hook xon    {VSS OUT VSS} {fb PD}

        hook xps    {VDD vps VDD} PD
        hook xpt    {vps vp vps} pnb
        hook xpin   {pnb vp amp} {lon lop}
        hook xrsp   {amp pnb} CLK
        hook xcp    {VDD - - hold} {amp heb CLKB}
        hook xfip   {fb VDD} hold
        hook xkp    {VDD - hold} {fb CLK}
        hook xop    {VDD - OUT} {fb PD}
    }
}

# LATCH
proc latch {} {
    # The pull-ups stand over the cascodes, so that their PDB gate drops line up
    device R3 {xlpd1 p xlp 1 {viagate 0}} {xlp p xlp 2 {conn_gates 0}} {xlpd2 p xlp 1 {viagate 0}} {xrp p xrp 2} \
        [list at 9.89] {xpdp p xpd 1} {xpdn p xpd 1}
    device R4 {xlnd1 n xln 1 {viagate 0}} {xln n xln 2 {conn_gates 0}} {xlnd2 n xln 1 {viagate 0}} {xtail n xtail 1} \
        {xrn n xrn 2} {xcasp n xc 1} {xcasn n xc 1}
    later {
        dummy xlpd1 VDD
        hook xlp    {lop VDD lon} {lon lop}
        dummy xlpd2 VDD
        hook xrp    {lon lop lon} CLK
        hook xpdp   {lop VDD} PDB
        hook xpdn   {VDD lon} PDB
        dummy xlnd1 VSS
        hook xln    {lop tail lon} {lon lop}
        dummy xlnd2 VSS
        hook xtail  {tail VSS} CLK
        hook xrn    {lop lon lop} CLKB
        hook xcasp  {mn lon} PDB
        hook xcasn  {mp lop} PDB
    }
}

# HOLD ENABLE
# The inverter stands at the right end of the post-amplifier rows, so heb is
# made beside the stack that it gates and only eqc0 comes down from the
# equaliser timing.
proc holdenable {} {
    device R1 {xhebn n xhebn 1}
    device R2 {xhebp p xhebp 1}
    later {
        hook xhebn {VSS heb} eqc0
        hook xhebp {VDD heb} eqc0
    }
}

# EQUALISER TIMING
proc eqtiming {} {
    device R3 {xeq0p p xeq0p 1} {xeq1p p xeq1p 1} {xnorp p xnorp 2 {conn_gates 0}}
    device R4 {xeq0n n xeq0n 1} {xeq1n n xeq1n 1} {xnorn n xnorn 2 {conn_gates 0}}
    later {
        hook xeq0p {eqc0 VDD} CLKB
        hook xeq1p {clkbd VDD} eqc0
        hook xnorp {VDD - eq} {CLKB clkbd}
        hook xeq0n {eqc0 VSS} CLKB
        hook xeq1n {clkbd VSS} eqc0
        hook xnorn {VSS eq VSS} {CLKB clkbd}
    }
}

# PREAMPLIFIER
# Pair fingers run A B B A A B B A ..., so each pair's two devices share one
# centroid and every A to B boundary is a shared source. Needs an even ng.
proc pairrow {inst row a b} {
    global size
    lassign $size(xp) w l ng
    lassign $a adrain agate
    lassign $b bdrain bgate
    set contacts {}
    for {set k 0} {$k <= 2 * $ng} {incr k} {
        if {$k % 2} {
            lappend contacts cs
        } elseif {($k / 2) % 2 == 0} {
            lappend contacts $adrain
        } else {
            lappend contacts $bdrain
        }
    }
    set gates {}
    for {set f 0} {$f < 2 * $ng} {incr f} {
        lappend gates [expr {$f % 4 == 0 || $f % 4 == 3 ? $agate : $bgate}]
    }
    return [list $contacts $gates]
}

proc preamp {} {
    global size
    lassign $size(xp) w l ng
    lassign $size(xt) w l tng
    lassign $size(xmr) w l rng
    if {[finger xm] ne [finger xd]} {error "the load row draws xm in fingers of xd"}
    # Both clamps share one four-finger cell, xclp on the left
    device R5 [list at 1.6] {xldd1 n xd 1 {viagate 0}} {xmp n xm 2} {xdp n xd 1} {xdn n xd 1} {xmn n xm 2} {xldd2 n xd 1 {viagate 0}} \
        {xeq n xeq 1} {xcl n xcl 4 {conn_gates 0}} {xsp n xsb 3} {xsn n xsb 3}
    # The reference's switch stands at the end of the latch row, which leaves
    # the clamps room beside the equaliser
    device R4 {xsd n xsd 1}
    # Pair 1 leaves room on its right for the replica pair's own well
    device R6 [list at 4.36] {xp2dl p xp 1 {viagate 0}} [list xp2 p xp [expr {2 * $ng}] {conn_gates 0}] {xp2dr p xp 1 {viagate 0}}
    # The pull-downs stand outside the tails' well, at its right
    device R7 [list xt2 p xt $tng] [list at 19.5] {xparkp n xpark 1} {xcsd2 n xcsd 1}
    # xparkn stands where its drop to pon clears those of the replica pair
    device R8 [list xt1 p xt $tng] [list xmr p xmr $rng] [list at 19.5] {xcsd1 n xcsd 1} \
        [list at 22.55] {xparkn n xpark 1}
    device R9 [list at 4.36] {xp1dl p xp 1 {viagate 0}} [list xp1 p xp [expr {2 * $ng}] {conn_gates 0}] {xp1dr p xp 1 {viagate 0}} \
        [list at 20.3] {xrpab p xrpa 2 {conn_gates 0}}
    later {
        dummy xldd1 VSS
        hook xmp    {mn VSS mn} pop
        hook xdp    {pop VSS} pop
        hook xdn    {VSS pon} pon
        hook xmn    {mp VSS mp} pon
        dummy xldd2 VSS
        hook xeq    {pop pon} eq
        hook xcl    {VDD pop VDD pon VDD} {pon pon pop pop}
        hook xsd    {nbs VSS} PDB
        hook xsp    {bps VSS bps VSS} PDB
        hook xsn    {VSS bns VSS bns} PDB

        lassign [pairrow xp2 R6 {pop INN} {pon NLO}] contacts gates
        hook xp2 [string map {cs cs2} $contacts] $gates
        dummy xp2dl cs2
        dummy xp2dr cs2
        lassign [pairrow xp1 R9 {pon INP} {pop PHI}] contacts gates
        hook xp1 [string map {cs cs1} $contacts] $gates
        dummy xp1dl cs1
        dummy xp1dr cs1

        hook xt2 [alternate cs2 VDD [g xt2 nf]] ISLICE
        hook xt1 [alternate cs1 VDD [g xt1 nf]] ISLICE
        hook xmr [alternate VDD rm [g xmr nf]] ISLICE
        hook xrpab {nb rm nb} {PHI NLO}
        hook xparkp {pop VSS} PD
        hook xparkn {pon VSS} PD
        hook xcsd2 {cs2 VSS} PD
        hook xcsd1 {cs1 VSS} PD
    }
}

# BLEEDS
# The two bleeds stand in ten rows of three fingers each, which side each
# takes alternating so that both share the array's centroid. The diode xdr
# has the middle row. Every row has a dummy at each end.
proc leftbleed {r} {
    return [expr {($r < 6) == ($r % 2 == 1) ? "p" : "n"}]
}

proc bleeds {} {
    global size
    lassign $size(xdr) w l dng
    set chunk 3
    for {set r 1} {$r <= 11} {incr r} {
        if {$r == 6} {
            device B$r [list at 5.5] {xdd6l n xdr 1 {viagate 0}} [list xdr n xdr $dng] {xdd6r n xdr 1 {viagate 0}}
            later {
                dummy xdd6l VSS
                hook xdr [alternate nb nbs [g xdr nf]] nb
                dummy xdd6r VSS
            }
            continue
        }
        set left [leftbleed $r]
        set right [expr {$left eq "p" ? "n" : "p"}]
        device B$r [list xbd${r}l n xb 1 {viagate 0}] [list xb$left$r n xb $chunk] \
            [list xb$right$r n xb $chunk] [list xbd${r}r n xb 1 {viagate 0}]
        set drain [dict create p pop n pon]
        set source [dict create p bps n bns]
        set pl [alternate [dict get $drain $left] [dict get $source $left] $chunk]
        set pr [alternate [dict get $source $right] [dict get $drain $right] $chunk]
        later [list dummy xbd${r}l VSS]
        later [list hook xb$left$r $pl nb]
        later [list hook xb$right$r $pr nb]
        later [list dummy xbd${r}r VSS]
    }
}

# Tracks of a bleed row's source and drain channel, from the row outwards.
# Each drain track lies next to the other drain or the far bleed's source,
# which it barely overlaps, because a source track alongside was the largest
# load on pop and pon.
proc bleedtracks {r} {
    if {[leftbleed $r] eq "p"} {
        return {pon pop bns VSS bps}
    }
    return {pop pon bps VSS bns}
}

# SLICE BIAS
proc bias {} {
    lassign $::size(xbias) w l ng
    device R3 [list xbias p xbias $ng] {xbpark p xbpark 1}
    later {
        hook xbias  [alternate ISLICE VDD [g xbias nf]] ISLICE
        hook xbpark {ISLICE VDD} PDB
    }
}

# FLOORPLAN
# From the bottom: post-amplifier and hold enable, latch and equaliser timing,
# loads, clamps and bleed switches, the bleed array, the N ladder, pair 2, the
# tails, pair 1 with the replica pair, and the P ladder.
cellname create slice
load slice
select top cell
snap internal

postamp
holdenable
latch
eqtiming
bias
preamp
bleeds

tap p 0.5 0.3 [expr {$width - 0.5}] 0.46
set floor 0.6
channel C0 {VSS {vns pnb hold} {vn amp fb OUT heb}}
row R1 up 0.6
# eqc0 lies below amp, so that the NMOS stack's eqc0 drop ends short of the
# PMOS stack's amp drop above it. heb keeps two tracks from eqc0, which
# switches the other way.
channel C1 {{PDB CLKB} {lon CLK} PD eqc0 {pnb amp hold} {lop fb} heb}
row R2 down 0.6
channel C2 {{vp amp OUT heb} {vps pnb fb} hold lop VDD lon ISLICE eqc0 clkbd eq}
row R3 up 0.6
channel C3 {VSS ISLICE {lon CLK} PDB lop CLKB eqc0 clkbd}
subtap C3 {0.5}
row R4 down 0.6
# In C4 and C9 pop and pon are kept apart by a track that overlaps neither,
# in C5 by eq, and in C2 to C4 lop and lon by VDD, PDB or the latch tail
channel C4 {lop tail lon eqc0 clkbd eq VSS {mn VDD} mp pop nbs pon bps bns}
row R5 up 0.6
channel C5 {pop eq pon PDB nb VSS}
subtap C5 {0.5}
set sdchan(R1) C0; set gchan(R1) C1
set sdchan(R2) C2; set gchan(R2) C1
set sdchan(R3) C2; set gchan(R3) C3
set sdchan(R4) C4; set gchan(R4) C3
set sdchan(R5) C4; set gchan(R5) C5

# Bleed rows alternate, so each pair of rows shares a gate channel. The two
# rows that face each other across a source and drain channel have a half of
# it each, because their contacts line up and their drops would meet.
set gchan(B1) C5
for {set r 1} {$r <= 11} {incr r} {
    row B$r [expr {$r % 2 ? "down" : "up"}] 0.6
    if {$r % 2} {
        set sdchan(B$r) D$r
        channel D$r [bleedtracks $r]
        if {$r in {3 7 11}} {subtap D$r {0.5}}
        if {$r < 11} {
            set sdchan(B[expr {$r + 1}]) D${r}u
            channel D${r}u [expr {$r == 5 ? {VSS nb nbs} : [lreverse [bleedtracks [expr {$r + 1}]]]}]
        }
    } else {
        set gchan(B$r) D$r
        set gchan(B[expr {$r + 1}]) D$r
        channel D$r {nb}
    }
}

ladder rn NLO NHI top C6
channel C6 {INN}
row R6 down 0.58
channel C7 {pop pon cs2 VSS VDD}
row R7 up 0.58
channel C8 {ISLICE PD}
row R8 down 0.58
channel C9 {VDD cs1 VSS rm pop nb pon}
row R9 up 0.58
channel C10 {INP NLO}
ladder rp PHI PLO bottom C10
set height [expr {$floor + 0.3}]

set sdchan(R6) C7; set gchan(R6) C6
set sdchan(R7) C7; set gchan(R7) C8
set sdchan(R8) C9; set gchan(R8) C8
set sdchan(R9) C9; set gchan(R9) C10

# WELLS AND TAPS
proc wells {} {
    global track
    lassign [span R2 R3] x1 y1 x2 y2
    set xr [expr {$x2 + 0.29}]
    rect nwell 0 $y1 [expr {$xr + 0.55}] $y2
    set ys [lmap net {vps lon} {set track(C2,$net)}]
    foreach x [list 0.45 $xr] {
        welltap n $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys 1] + 0.3}] \
            [expr {$track(C2,VDD) - 0.5}] VDD C2
    }

    lassign [bounds {xt2 xt1 xmr}] x1 y1 x2 y2
    set xr [expr {$x2 + 0.29}]
    rect nwell 0 $y1 [expr {$xr + 0.55}] $y2
    foreach x [list 0.45 $xr] {
        welltap n $x [expr {$y1 + 0.6}] [expr {$y2 - 0.6}] [expr {$y1 + 0.6}] VDD C7
    }
    if {[lindex [bounds {xcsd2 xcsd1}] 0] - ($xr + 0.55) < 0.31} {error "pull-downs too close to the tails' well"}
    # Substrate tap for the pull-downs, which stand too far from the one
    # under the N ladder
    welltap p 24.3 $y1 [expr {$y2 - 0.3}] [expr {$y2 - 0.3}] VSS C9

    set edges {}
    foreach {insts chan net side} {{xp2dl xp2 xp2dr} C7 cs2 top {xp1dl xp1 xp1dr} C9 cs1 bottom {xrpab} C9 rm bottom} {
        lassign [bounds $insts] x1 y1 x2 y2
        set d1 [expr {$x1 + 0.31}]
        set d2 [expr {$x2 - 0.31}]
        set ya [expr {$y1 + 0.6}]
        set yb [expr {$y2 - 0.6}]
        set ye [expr {$side eq "top" ? $yb : $ya}]
        welltap n [expr {$d1 - 0.9}] $ya $yb $ye $net $chan
        welltap n [expr {$d2 + 0.9}] $ya $yb $ye $net $chan
        rect nwell [expr {$d1 - 1.3}] $y1 [expr {$d2 + 1.3}] $y2
        lappend edges [expr {$d1 - 1.3}] [expr {$d2 + 1.3}]
    }
    # Pair 1 and the replica pair stand in wells of different nets
    if {[lindex $edges 4] - [lindex $edges 3] < 1.8} {error "replica well too close to pair 1: $edges"}
}

# BUSES, TRUNKS AND PINS
proc buses {} {
    global track
    bus VSS 1.6 1.2
    bus CLK 7.6 1.2
    bus CLKB 9.4 1.2
    bus PD 10.9
    bus PDB 12.1
    bus VDD $track(C2,VDD) 1.2
    bus INN $track(C6,INN)
    bus INP $track(C10,INP)
}

proc trunks {} {
    global height track
    set sd {D1 D1u D3 D3u D5 D7 D7u D9 D9u D11}
    trunk VSS 0.4 [list C0 C3 C4 C5 {*}$sd D5u]
    # lop and lon with PDB between them up to C4 and 1.2 um from the VSS
    # trunk: side by side they shared 11.2 fF, which slowed the latch at ss_cold
    trunk lop 1.6 {C1 C2 C3 C4}
    trunk PDB 2.2 {C1 C3} $track(C4,lon)
    trunk lon 2.8 {C1 C2 C3 C4}
    trunk pnb 5.73 {C0 C1 C2}
    trunk PD 5.0 {C1 C8}
    trunk amp 9.8 {C0 C1 C2}
    trunk CLK 6.8 {C1 C3}
    trunk CLKB 7.6 {C1 C3}
    trunk eqc0 9.0 {C2 C3 C4}
    # eqc0 reaches the post-amplifier on the right, away from the amp and
    # hold trunks
    trunk eqc0 17.4 {C1 C2}
    trunk heb 19.8 {C0 C1 C2}
    trunk clkbd 9.6 {C2 C3 C4}
    # Between pop and pon, which it couples to alike
    trunk eq 12.0 {C2 C4 C5}
    # pop and pon lie 1.2 um either side of the bleed array's middle, so
    # their tracks there come out equally long, and away from ISLICE
    trunk pop 10.8 [list C4 C5 {*}$sd C7 C9]
    trunk fb 11.74 {C0 C1 C2}
    trunk pon 13.2 [list C4 C5 {*}$sd C7 C9]
    trunk hold 14.4 {C0 C1 C2}
    trunk OUT 15.76 {C0 C2} 0
    trunk ISLICE 16.4 {C2 C3 C8} $height
    # The bleed switches take PDB from here, which keeps its track in C5 short
    trunk PDB 18.6 {C3 C5}
    trunk bps 19.8 [list C4 {*}$sd]
    trunk bns 20.4 [list C4 {*}$sd]
    trunk nbs 21.0 {C4 D5u}
    trunk INN 22.0 {C6}
    trunk INP 22.0 {C10}
    trunk VSS 22.6 {D11 C7 C9}
    trunk nb 23.4 {C5 D2 D4 D5u D6 D8 D10 C9}
    trunk NLO 24.0 {C6 C10}
    trunk VDD 24.6 {C2 C4 C7 C9}
    pin OUT m4 15.61 0 15.91 0.6
    pin ISLICE m4 16.25 [expr {$height - 0.6}] 16.55 $height
}

# WIRING
wells
buses
foreach script $pending {eval $script}
trunks
tracks
clashes

# OUTPUT
box 0 0 [um $width] [um $height]
property FIXED_BBOX [box values -internal]
file mkdir $out
gds write $out/slice_magic.gds
puts [format "slice %.2f x %.2f um" $width $height]
quit -noprompt
