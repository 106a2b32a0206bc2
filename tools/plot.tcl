#!/usr/bin/env tclsh
# Draws the datasheet's plots with gnuplot from the benches' records.

source [file join [file dirname [file normalize [info script]]] .. scripts table.tcl]

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    exec gnuplot << $script
}

proc columns {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "$path: no data"
    }
    return $lines
}

table::main {
    if {[llength $argv] != 4} {
        error "usage: plot.tcl spectrum|dnl|wake INPUT TITLE OUTPUT"
    }
    lassign $argv kind input title output
    set data [file rootname $output].dat
    set style "set terminal pngcairo noenhanced size 640,400 font 'Sans,10'\nset output '$output'\nset title '$title'\nset grid\n"

    switch -- $kind {
        spectrum {
            set lines [columns $input]
            set channel [open $data w]
            puts $channel [join [lrange $lines 1 end] \n]
            close $channel
            gnuplot "${style}set xlabel 'bin of 128'\nset ylabel 'dBFS'\nset yrange \[-80:5\]\nplot '$data' using 1:(-80):(0):(\$2 + 80) with vectors nohead lw 2 notitle\n"
        }
        dnl {
            set columns [table::load $input {comparator trip threshold}]
            set trips [lsort -real [dict get $columns trip]]
            set count [llength $trips]
            set lsb [expr {([lindex $trips end] - [lindex $trips 0]) / ($count - 1)}]
            set channel [open $data w]
            set first [lindex $trips 0]
            for {set k 1} {$k < $count} {incr k} {
                set width [expr {[lindex $trips $k] - [lindex $trips $k-1]}]
                set dnl [expr {$width / $lsb - 1.0}]
                set inl [expr {([lindex $trips $k] - $first) / $lsb - $k}]
                puts $channel "[expr {$k + 1}] $dnl $inl"
            }
            close $channel
            gnuplot "${style}set xlabel 'code'\nset ylabel 'LSB'\nset yrange \[-0.1:0.1\]\nplot '$data' using 1:2 with linespoints title 'DNL', '$data' using 1:3 with linespoints title 'INL'\n"
        }
        wake {
            set columns [table::load $input {time code}]
            set channel [open $data w]
            foreach time [dict get $columns time] code [dict get $columns code] {
                puts $channel "[expr {$time * 1e9}] $code"
            }
            close $channel
            gnuplot "${style}set xlabel 'time (ns), PD falls at 5 ns'\nset ylabel 'code'\nset yrange \[-1:32\]\nplot '$data' using 1:2 with steps lw 2 notitle\n"
        }
        default {
            error "unknown plot $kind, expected spectrum, dnl or wake"
        }
    }
    file delete $data
    if {![file exists $output]} {
        error "gnuplot wrote no $output"
    }
}
