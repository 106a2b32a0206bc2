#!/usr/bin/env tclsh
# Merges the parallel fingers that Magic extracts as separate devices into
# one multi-finger device each, and drops dummies whose drain, gate and
# source share one net. Wiring capacitors and every other line are kept.
# Usage: merge_fingers.tcl EXTRACTED MERGED

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> value - suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale $suffix]}]
    }
    return [expr {double($value)}]
}

if {[llength $argv] != 2} {
    fail "usage: merge_fingers.tcl EXTRACTED MERGED"
}
lassign $argv source target
if {![file isfile $source]} {
    fail "$source: no such file"
}
set channel [open $source r]
set lines [split [string trimright [read $channel]] \n]
close $channel

# DEVICES
# A finger is X<name> d g s b model key=value ...; fingers merge when model,
# gate, bulk, length, finger width and the unordered drain-source pair agree.
set order {}
set kept 0
set dropped 0
set fingers 0
set inside 0
set output {}
set number 0
foreach line $lines {
    incr number
    if {[regexp {^\.subckt } $line]} {
        set inside 1
        lappend output $line
        continue
    }
    if {[regexp {^\.ends} $line]} {
        if {!$inside} {fail "$source:$number: .ends without .subckt"}
        foreach key $order {
            set device $merged($key)
            lassign [dict get $device terminals] drain gate sourceNet bulk
            set parameters [dict get $device parameters]
            set text "XM$kept $drain $gate $sourceNet $bulk [dict get $device model]"
            foreach name {w l ng ad as pd ps} {
                set value [dict get $parameters $name]
                append text " $name=[expr {$name eq "ng" ? $value : [format %.6g $value]}]"
            }
            dict for {name value} [dict get $device extra] {
                append text " $name=$value"
            }
            lappend output $text
            incr kept
        }
        set order {}
        array unset merged
        set inside 0
        lappend output $line
        continue
    }
    if {![regexp {^X} $line]} {
        lappend output $line
        continue
    }
    if {!$inside} {fail "$source:$number: device outside a .subckt"}

    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 4] in {rppd rhigh rsil}} {
        lappend output $line
        continue
    }
    if {[llength $fields] < 6} {fail "$source:$number: a device needs four nets and a model"}
    lassign [lrange $fields 1 5] drain gate sourceNet bulk model
    if {![regexp {^sg13_lv_[np]mos$} $model]} {
        fail "$source:$number: device model $model is not an sg13_lv MOS"
    }
    set parameters [dict create ng 1 ad 0 as 0 pd 0 ps 0]
    set extra [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $field -> name value]} {
            fail "$source:$number: '$field' is not a parameter"
        }
        if {$name in {w l ad as pd ps}} {
            if {[catch {number $value} parsed]} {fail "$source:$number: $parsed"}
            dict set parameters $name $parsed
        } elseif {$name eq "ng"} {
            dict set parameters ng $value
        } else {
            dict set extra $name $value
        }
    }
    foreach name {w l} {
        if {![dict exists $parameters $name]} {fail "$source:$number: no $name"}
    }
    incr fingers

    if {$drain eq $gate && $gate eq $sourceNet} {
        incr dropped
        continue
    }
    set width [format %.4g [expr {[dict get $parameters w] / [dict get $parameters ng]}]]
    set pair [lsort [list $drain $sourceNet]]
    set key [list $model $gate $bulk [format %.4g [dict get $parameters l]] $width $pair $extra]
    if {[info exists merged($key)]} {
        set device $merged($key)
        set total [dict get $device parameters]
        foreach name {w ad as pd ps} {
            dict set total $name [expr {[dict get $total $name] + [dict get $parameters $name]}]
        }
        dict set total ng [expr {[dict get $total ng] + [dict get $parameters ng]}]
        dict set device parameters $total
        set merged($key) $device
    } else {
        set merged($key) [dict create terminals [list $drain $gate $sourceNet $bulk] \
            model $model parameters $parameters extra $extra]
        lappend order $key
    }
}
if {$inside} {fail "$source: .subckt without .ends"}
if {$fingers == 0} {fail "$source: no device"}

set channel [open $target w]
puts $channel "* Written by tools/merge_fingers.tcl from $source:"
puts $channel "* $fingers extracted fingers, $dropped shorted dummies dropped, $kept devices."
puts $channel [join $output \n]
close $channel
puts "$fingers fingers, $dropped dummies dropped, $kept devices"
