source [file join [file dirname [file normalize [info script]]] table.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; this script runs as a sign-off command bench"
    }
    return $::env($name)
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One ngspice run of a bench deck in its own folder, on the corner's models
# and the cell under test. The deck's title stays first, its includes of
# project netlists are made absolute, and the library cells that a sign-off
# deck gets from the configuration are included here.
# Each pair of changes is a pattern and its replacement, which must match
# exactly one line of the deck.
proc run_deck {deck folder changes} {
    global root
    file mkdir $folder
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set lines [split [read_file [file join $root $deck]] \n]
    set body {}
    set matched [dict create]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(circuits/\S+)$} $line -> included]} {
            set line ".include [file join $root $included]"
        }
        foreach {pattern replacement} $changes {
            if {[regsub $pattern $line $replacement line]} {
                dict incr matched $pattern
            }
        }
        lappend body $line
    }
    foreach {pattern replacement} $changes {
        if {![dict exists $matched $pattern] || [dict get $matched $pattern] != 1} {
            error "$deck: the pattern '$pattern' must match exactly one line"
        }
    }
    set text [lindex $lines 0]\n
    append text ".include $header\n.include $netlist\n"
    foreach cell {bias clock_buffer} {
        append text ".include [file join $root circuits $cell.spice]\n"
    }
    append text [join $body \n]
    write_file [file join $folder run.sp] $text

    # The kit's compact models are compiled Verilog-A, found beside the
    # model libraries that the header names.
    if {![regexp -line {^\.lib\s+(\S+)/models/\S+} [read_file $header] -> library]} {
        error "$header: no .lib line of the kit's ngspice models"
    }
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set osdi [file join $library osdi $model.osdi]
        if {![file isfile $osdi]} {
            error "$osdi: no such file"
        }
        append init "osdi $osdi\n"
    }
    write_file [file join $folder .spiceinit] $init

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > $log 2>@1}]
    cd $here
    set errors [regexp -all -line -inline {^.*[Ee]rror.*$} [read_file $log]]
    if {$failed || [llength $errors]} {
        error "$folder: ngspice failed: [join [lrange $errors 0 2] {; }] (see $log)"
    }
}

# Figures printed by a project script, as a dict.
proc figures {arguments} {
    set output [exec tclsh {*}$arguments 2>@1]
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            error "[lindex $arguments 0]: unparsed line '$line'"
        }
        dict set found $name $value
    }
    return $found
}

table::main {
    lassign [table::arguments $argv {
        -stop {path 70n}
        -from {path 15e-9}
        -records {path all}
        -decision {path yes}
    }] directory options
    set corner [environment SIGNOFF_CORNER]

    # BLOCK RUNS
    # Trip points give the offsets and the ladder's gain. The bank on the
    # 196.875 MHz sine gives the clock arrivals, the input bus, the tap
    # motion, the preamplifier and the decision delay. Six bisection steps
    # resolve each trip point to 0.75 mV, 0.06 LSB.
    set tripFolder [file join $directory trip]
    run_deck bench/trip.sp $tripFolder {{^repeat 10$} {repeat 6}}
    set bankFolder [file join $directory bank]
    run_deck bench/decision.sp $bankFolder [list {^tran 10p \S+ } "tran 10p [dict get $options -stop] "]

    set report [dict create]
    if {[dict get $options -decision] eq "yes"} {
        set report [figures [list [file join $root scripts decision.tcl] [file join $bankFolder bank.txt]]]
        if {![regexp -line {^input_skew_ps = (\S+)$} [read_file [file join $bankFolder run.log]] -> skew]} {
            error "$bankFolder/run.log: no input_skew_ps line"
        }
        dict set report input_skew_ps $skew
    }

    # MODEL
    set parameters [file join $directory model.params]
    dict for {name value} [figures [list [file join $root scripts model_params.tcl] \
            [file join $bankFolder bank.txt] -trips [file join $tripFolder trips.txt] \
            -corner $corner -out $parameters -from [dict get $options -from]]] {
        dict set report $name $value
    }
    set records [dict get $options -records]
    set arguments [list [file join $root scripts model.tcl] $parameters -dir [file join $directory model]]
    if {$records ne "all"} {
        lappend arguments -records $records
    }
    dict for {name value} [figures $arguments] {
        dict set report $name $value
    }
    table::report $report
}
