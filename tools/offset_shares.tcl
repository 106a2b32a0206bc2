#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set cells {ladder_segment preamp latch postamp comparator slice bias clock_buffer}
set out build/offset_shares
set jobs 3

# DEVICE GROUPS
# name, then samples and devices as cell:instance patterns. Every device
# outside the group gets mm_ok=0; the bench's own ladder switches keep their
# mismatch. Only the groups that the sensitivity run shows above 1.5 mV get
# four samples, to stay near two CPU hours.
set groups {
    pairs        {2 {preamp:xp1a preamp:xp1b preamp:xp2a preamp:xp2b}}
    tails        {2 {preamp:xt1 preamp:xt2 preamp:xcsd1 preamp:xcsd2}}
    loads        {2 {preamp:xdp preamp:xdn preamp:xparkp preamp:xparkn}}
    bleeds       {2 {preamp:xmr preamp:xrpa preamp:xrpb preamp:xdr preamp:xsd preamp:xbp preamp:xsp preamp:xbn preamp:xsn}}
    mirrors      {2 {latch:xmp latch:xmn latch:xcp latch:xcn}}
    regeneration {4 {latch:xpp latch:xpn latch:xnp latch:xnn}}
    reset        {2 {latch:xrn latch:xrp latch:xtail latch:xpdp latch:xpdn}}
    postamp      {2 {postamp:*}}
    slice_bias   {2 {comparator:xbias comparator:xbpark}}
    sinks        {2 {bias:xsink* bias:xswitch*}}
    ladder       {2 {ladder_segment:*}}
    all          {4 {*:*}}
}

# SENSITIVITY PERTURBATIONS
# slice, cell, instance, parameter, step. dvt is delvto in volts, dl a length
# change in metres, fu a relative change of the mobility factor. The slices
# left out are controls.
set perturbations {
    3  latch      xnp  dvt 10e-3
    4  latch      xnp  dvt -10e-3
    5  latch      xpp  dvt 10e-3
    6  latch      xpp  dvt -10e-3
    7  latch      xnp  dl  6e-9
    8  latch      xpp  dl  6e-9
    9  latch      xnp  fu  0.02
    10 latch      xpp  fu  0.02
    11 preamp     xp1a dvt 2e-3
    12 preamp     xp2b dvt 2e-3
    13 preamp     xp1a dl  6e-9
    14 preamp     xdp  dvt 5e-3
    15 preamp     xdp  dl  6e-9
    16 latch      xmp  dvt 5e-3
    17 latch      xcp  dvt 10e-3
    18 latch      xmp  dl  6e-9
    19 preamp     xbp  dvt 5e-3
    20 preamp     xdr  dvt 5e-3
    21 preamp     xt1  dvt 5e-3
    22 latch      xrn  dvt 10e-3
    23 latch      xtail dvt 10e-3
    24 postamp    xn1  dvt 10e-3
    25 comparator xbias dvt 5e-3
    26 bias       xsink26 dvt 5e-3
    27 latch      xrp  dvt 10e-3
    28 preamp     xbp  dl  6e-9
    29 postamp    xp1  dvt 10e-3
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc member {cell instance patterns} {
    foreach pattern $patterns {
        lassign [split $pattern :] cellPattern instancePattern
        if {[string match $cellPattern $cell] && [string match $instancePattern $instance]} {
            return 1
        }
    }
    return 0
}

# Adds mm_ok=0 to every kit device of a cell outside the group. A device is
# one line here, and its trailing comment is kept after the new parameter.
proc switch_off {cell text patterns} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^x.*\s(sg13_\w+|rppd)\s} $line]
                && ![regexp {^(x\S+)\s+(?:\S+\s+){3,4}(sg13_lv_nmos|sg13_lv_pmos|rppd)\s} $line]} {
            error "$cell: device line not understood: $line"
        }
        if {[regexp {^(x\S+)\s+(?:\S+\s+){3,4}(sg13_lv_nmos|sg13_lv_pmos|rppd)\s} $line -> instance]} {
            if {![member $cell $instance $patterns]} {
                if {[regexp {^([^;]*?)(\s*;.*)?$} $line -> device comment]} {
                    set line "$device mm_ok=0$comment"
                }
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc configuration {name folder benches} {
    global cells
    set text "include = \"signoff/regflash.limits.toml\"\nname = \"$name\"\n\n"
    append text "\[library\]\ncells = \[[join [lmap cell $cells {string cat \" $cell \"}] {, }]\]\n"
    append text "schematic = \"$folder/{cell}.spice\"\n"
    foreach {bench deck} $benches {
        append text "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"$deck\"\n"
        append text "post = \"tclsh scripts/dnl.tcl \$SIGNOFF_DIR/trips.txt\"\nminutes = 20\n"
        append text "as_printed = \[\"offset_sigma_mv\"\]\n"
    }
    spill $folder/offset.toml $text
}

# GROUP RUNS

proc write_group {group} {
    global cells out groups
    set patterns [lindex [dict get $groups $group] 1]
    foreach cell $cells {
        spill $out/$group/$cell.spice [switch_off $cell [slurp circuits/$cell.spice] $patterns]
    }
    configuration offset-$group $out/$group {mismatch bench/trip.sp}
}

proc group_command {group} {
    global out groups
    set samples [lindex [dict get $groups $group] 0]
    return [list signoff sim $out/$group/offset.toml mismatch --corner tt \
        --samples $samples -j 1 --out $out/$group/signoff]
}

# The figures of each sample, from its post-script output. signoff leaves
# sub-0.1 mV sigmas out of its own tables, since they look like a missing
# unit, and the seed is read from the sample's deck.
proc group_results {group} {
    global out groups
    set samples [lindex [dict get $groups $group] 0]
    set log $out/$group/sim.log
    if {![file isfile $log]} {
        error "$group: not run ($log)"
    }
    if {[regexp -line {.*runs failed.*|.*ngspice failed.*} [slurp $log] line]} {
        error "$group: $line"
    }
    set folders [glob -nocomplain -type d $out/$group/signoff/spec/mismatch/*]
    if {[llength $folders] != $samples} {
        error "$group: expected $samples samples under $out/$group/signoff, found [llength $folders]"
    }
    foreach folder $folders {
        if {![regexp -line {^\.option seed=(\d+)} [slurp $folder/run.sp] -> seed]} {
            error "$folder/run.sp: no seed"
        }
        if {![file isfile $folder/post.log]} {
            error "$group: sample $seed has no post.log"
        }
        set figures [slurp $folder/post.log]
        foreach {row name} {offset_sigma offset_sigma_mv dnl_mismatch dnl_max_lsb missing_codes missing_codes} {
            if {![regexp -line "^$name = (\\S+)\$" $figures -> value] || ![string is double -strict $value]} {
                error "$folder/post.log: no $name"
            }
            dict set result $seed $row $value
        }
    }
    return $result
}

# SENSITIVITY RUN
# The perturbed slices get their own copies of the slice, the comparator and
# the perturbed cell, and the perturbed device uses a copy of the kit's
# sg13_lv subcircuit that takes delvto, length and mobility offsets.

proc shifted_devices {} {
    global env
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set library [slurp $models/sg13g2_moslv_mod.lib]
    set text ""
    foreach type {nmos pmos} {
        if {![regexp "\\n(\\.subckt sg13_lv_$type .*?\\n\\.ends\[^\\n\]*)" $library -> body]} {
            error "sg13_lv_$type not found in $models/sg13g2_moslv_mod.lib"
        }
        set count [regsub -all {delvto=0} $body {delvto='dvt'} body]
        incr count [regsub -all {factuo=1} $body {factuo='1+fu'} body]
        incr count [regsub -all {\+ l=l\s*\n} $body "+ l='l+dl'\n" body]
        if {$count != 3 * [regexp -all {\n\s*N} $body]} {
            error "sg13_lv_$type in $models has an unexpected form"
        }
        regsub {\.subckt sg13_lv_(\S+) d g s b\n\+} $body ".subckt sg13_lv_\\1_shifted d g s b\n+ dvt=0 dl=0 fu=0" body
        regsub {\.include (\S+)} $body ".include $models/\\1" body
        regsub {\.ends.*$} $body ".ends sg13_lv_${type}_shifted" body
        append text $body\n
    }
    return $text
}

proc variant {text cell suffix {instance ""} {parameter ""} {step ""} {child ""}} {
    regsub "\\.subckt $cell " $text ".subckt ${cell}_$suffix " text
    regsub "\\.ends $cell" $text ".ends ${cell}_$suffix" text
    if {$child ne ""} {
        if {![regsub -line "^(x\\S+ .* )$child\$" $text "\\1${child}_$suffix" text]} {
            error "$cell has no instance of $child"
        }
    }
    if {$instance ne ""} {
        if {![regsub -line "^($instance (?:\\S+ ){4})(sg13_lv_\\w+)(\[^;\]*)" $text "\\1\\2_shifted\\3 $parameter=$step" text]} {
            error "$cell has no device $instance"
        }
    }
    return $text
}

# The nominal bench runs under signoff sim. The perturbed deck runs in
# ngspice directly, with the header that signoff gives a tt run, because
# signoff reads the kit's PSP model names in the copied device as cells.
proc write_sensitivity {} {
    global cells out perturbations env
    set folder $out/sensitivity
    file delete -force $folder/perturbed
    foreach cell $cells {
        set text($cell) [slurp circuits/$cell.spice]
        spill $folder/$cell.spice $text($cell)
    }
    configuration offset-sensitivity $folder {trip bench/trip.sp}

    set extra [shifted_devices]
    set deck [slurp bench/trip.sp]
    foreach {slice cell instance parameter step} $perturbations {
        set suffix p$slice
        if {$cell eq "bias"} {
            append extra [variant $text(bias) bias $suffix $instance $parameter $step]\n
            set count [regsub -line {^(xbias .* )bias$} $deck "\\1bias_$suffix" deck]
        } else {
            if {$cell ne "comparator"} {
                append extra [variant $text($cell) $cell $suffix $instance $parameter $step]\n
                append extra [variant $text(comparator) comparator $suffix "" "" "" $cell]\n
            } else {
                append extra [variant $text(comparator) comparator $suffix $instance $parameter $step]\n
            }
            append extra [variant $text(slice) slice $suffix "" "" "" comparator]\n
            set count [regsub -line "^(xs$slice .* )slice\$" $deck "\\1slice_$suffix" deck]
        }
        if {$count != 1} {
            error "no instance for slice $slice in bench/trip.sp"
        }
    }

    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
    set header "trip points with one device perturbed in chosen slices\n"
    foreach {file section} {MOSlv mos_tt MOShv mos_tt RES res_typ CAP cap_typ HBT hbt_typ DIO dio_tt} {
        append header ".lib $kit/models/corner$file.lib $section\n"
    }
    append header ".include $kit/models/sg13g2_bondpad.lib\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n"
    foreach cell $cells {
        append header ".include [file normalize $folder/$cell.spice]\n"
    }
    regsub {^[^\n]*\n[^\n]*\n} $deck "$header\n* PERTURBED COPIES\n$extra" deck
    spill $folder/perturbed/run.sp $deck

    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach library [lsort [glob $kit/osdi/*.osdi]] {
        append init "osdi $library\n"
    }
    spill $folder/perturbed/.spiceinit $init
}

proc sensitivity_command {bench} {
    global out
    if {$bench eq "trip"} {
        return [list signoff sim $out/sensitivity/offset.toml trip --corner tt \
            -j 1 --out $out/sensitivity/trip]
    }
    return [list sh -c "cd $out/sensitivity/perturbed && SPICE_USERINIT_DIR=. PDK=ihp-sg13g2 exec ngspice -b run.sp"]
}

proc offsets {bench} {
    global out
    if {$bench eq "perturbed"} {
        set log [slurp $out/sensitivity/perturbed.log]
        if {[regexp -line -nocase {^\s*(error|fatal).*|.*(aborted|interrupted|timestep too small).*} $log line]} {
            error "perturbed run failed: $line"
        }
        set paths [glob -nocomplain $out/sensitivity/perturbed/trips.txt]
    } else {
        set paths [glob -nocomplain $out/sensitivity/trip/spec/trip/*/trips.txt]
    }
    if {[llength $paths] != 1} {
        error "sensitivity: no trips.txt of the $bench run"
    }
    set channel [open [lindex $paths 0] r]
    gets $channel
    while {[gets $channel line] >= 0} {
        lassign $line comparator trip threshold
        dict set result [expr {round($comparator)}] [expr {$trip - $threshold}]
    }
    close $channel
    if {[dict size $result] != 31} {
        error "sensitivity: [lindex $paths 0] lacks comparators"
    }
    return $result
}

# RUNNING
# At most $jobs simulations at once; each signoff sim runs one at a time.

proc finished {channel name log} {
    global running
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        # signoff sim exits 1 when a row misses its limit, which the offset
        # rows do; a broken run is caught when its figures are read.
        puts "$name: exited with: [lindex [split $message \n] end]"
    }
    close $log
    puts "$name: done"
    incr running -1
}

proc run_all {commands} {
    global jobs running out
    set running 0
    foreach {name path command} $commands {
        while {$running >= $jobs} {vwait running}
        file mkdir [file dirname $path]
        set log [open $path w]
        puts "$name: [join $command]"
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $name $log]
        incr running
    }
    while {$running > 0} {vwait running}
}

# TABLES

# Shares are of the mean variance over the samples. Each group run draws
# its own values, so the shares are compared both with the run of every
# device and with the sum over the groups.
proc group_table {} {
    global groups
    dict for {group entry} $groups {
        set result($group) [group_results $group]
        set sigmas [lmap seed [dict keys $result($group)] {dict get $result($group) $seed offset_sigma}]
        set squares [lmap sigma $sigmas {expr {$sigma ** 2}}]
        set mean($group) [expr {[tcl::mathop::+ {*}$sigmas] / [llength $sigmas]}]
        set variance($group) [expr {[tcl::mathop::+ {*}$squares] / [llength $sigmas]}]
    }
    set summed 0.0
    foreach group [dict keys $groups] {
        if {$group ne "all"} {set summed [expr {$summed + $variance($group)}]}
    }

    puts "| group | devices | offset sigma by seed (mV) | mean sigma (mV) | rms sigma (mV) | share of all | share of sum | DNL by seed (LSB) | missing codes |"
    puts "|---|---|---|---|---|---|---|---|---|"
    dict for {group entry} $groups {
        set seeds [lsort -integer [dict keys $result($group)]]
        set sigmas [lmap seed $seeds {format "%d: %.2f" $seed [dict get $result($group) $seed offset_sigma]}]
        set dnls [lmap seed $seeds {format %.2f [dict get $result($group) $seed dnl_mismatch]}]
        set missing [lmap seed $seeds {format %.0f [dict get $result($group) $seed missing_codes]}]
        set devices [join [lmap pattern [lindex $entry 1] {string map {: " "} $pattern}] ", "]
        set ofAll [format "%.0f %%" [expr {100.0 * $variance($group) / $variance(all)}]]
        set ofSum [expr {$group eq "all" ? "" : [format "%.1f %%" [expr {100.0 * $variance($group) / $summed}]]}]
        puts "| $group | $devices | [join $sigmas {, }] | [format %.2f $mean($group)] | [format %.2f [expr {sqrt($variance($group))}]] | $ofAll | $ofSum | [join $dnls {, }] | [join $missing {, }] |"
    }
    puts "\nSum of the group variances: [format %.2f $summed] mV2, [format %.0f [expr {100.0 * $summed / $variance(all)}]] % of the run with every device mismatched."
}

# Per-device sigmas of the kit's mismatch section: delvto and factuo scale
# with 1/sqrt(W L), the length offset does not.
proc kit_sigma {cell instance parameter} {
    global env
    set line ""
    regexp -line "^$instance .*" [slurp circuits/$cell.spice] line
    if {![regexp {sg13_lv_([np]mos) .*w=([0-9.]+)u l=([0-9.]+)u} $line -> type width length]} {
        error "no sg13_lv device $instance with w and l in circuits/$cell.spice"
    }
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
    set library [slurp $models]
    foreach name {delvto factuo dl} {
        if {![regexp "sg13g2_lv_${type}_${name}_mm\\s*=\\s*(\\S+)" $library -> value($name)]} {
            error "$models has no sg13g2_lv_${type}_${name}_mm"
        }
    }
    set area [expr {$width * $length}]
    switch -- $parameter {
        dvt {return [expr {$value(delvto) / sqrt($area)}]}
        fu {return [expr {$value(factuo) / sqrt($area)}]}
        dl {return $value(dl)}
    }
}

proc sensitivity_table {} {
    global perturbations
    set base [offsets trip]
    set perturbed [offsets perturbed]
    set touched {}
    puts "| slice | device | step | offset shift (mV) | per unit | kit sigma | offset sigma (mV) |"
    puts "|---|---|---|---|---|---|---|"
    foreach {slice cell instance parameter step} $perturbations {
        lappend touched $slice
        set shift [expr {[dict get $perturbed $slice] - [dict get $base $slice]}]
        set gain [expr {$shift / $step}]
        set sigma [kit_sigma $cell $instance $parameter]
        switch -- $parameter {
            dvt {
                set size "[format %g [expr {1e3 * $step}]] mV"
                set unit "[format %.3f $gain] mV/mV"
                set spread "[format %.2f [expr {1e3 * $sigma}]] mV"
            }
            dl {
                set size "[format %g [expr {1e9 * $step}]] nm"
                set unit "[format %.3f [expr {1e-6 * $gain}]] mV/nm"
                set spread "[format %g [expr {1e9 * $sigma}]] nm"
            }
            fu {
                set size "[format %g [expr {1e2 * $step}]] %"
                set unit "[format %.3f [expr {1e1 * $gain}]] mV/%"
                set spread "[format %.2f [expr {1e2 * $sigma}]] %"
            }
        }
        puts "| $slice | $cell $instance | $parameter $size | [format %.3f [expr {1e3 * $shift}]] | $unit | $spread | [format %.2f [expr {1e3 * abs($gain) * $sigma}]] |"
    }
    set controls {}
    for {set k 1} {$k <= 31} {incr k} {
        if {$k ni $touched} {
            lappend controls "$k: [format %.3f [expr {1e3 * ([dict get $perturbed $k] - [dict get $base $k])}]]"
        }
    }
    puts "\nShift of the unperturbed slices (mV): [join $controls {, }]"
}

# COMMAND LINE
# -jobs N first sets the simulations at once (3).
# no arguments: every group and the sensitivity run, then both tables.
# run GROUP...: those groups (sensitivity is also a name, perturbed its second
# half). table ?groups|sensitivity?: tables only.

if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set command [lindex $argv 0]
set names [lrange $argv 1 end]
if {[catch {
    switch -- $command {
        "" - run {
            if {$names eq ""} {set names [list {*}[dict keys $groups] sensitivity]}
            set commands {}
            foreach name $names {
                if {$name eq "sensitivity"} {
                    write_sensitivity
                    lappend commands nominal $out/sensitivity/trip.log [sensitivity_command trip]
                    lappend commands perturbed $out/sensitivity/perturbed.log [sensitivity_command perturbed]
                } elseif {$name eq "perturbed"} {
                    write_sensitivity
                    lappend commands perturbed $out/sensitivity/perturbed.log [sensitivity_command perturbed]
                } elseif {[dict exists $groups $name]} {
                    write_group $name
                    lappend commands $name $out/$name/sim.log [group_command $name]
                } else {
                    error "unknown group $name, expected one of: [dict keys $groups] sensitivity"
                }
            }
            run_all $commands
            if {$command eq ""} {
                group_table
                puts ""
                sensitivity_table
            }
        }
        table {
            if {$names in {"" groups}} {group_table}
            if {$names eq ""} {puts ""}
            if {$names in {"" sensitivity}} {sensitivity_table}
        }
        write {
            foreach name $names {
                if {$name eq "sensitivity"} {write_sensitivity} else {write_group $name}
            }
        }
        default {
            error "usage: offset_shares.tcl ?run GROUP...|table ?groups|sensitivity?|write GROUP...?"
        }
    }
} message]} {
    puts stderr "offset_shares.tcl: $message"
    exit 1
}
