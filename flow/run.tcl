proc fail {message} {
  puts stderr "error: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} {
    fail "missing report $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

proc run_logged {log args} {
  if {[catch {exec {*}$args > $log 2>@1}]} {
    fail "[lindex $args 0] failed, see $log"
  }
}

# SETTINGS
if {[llength $argv] != 1} {
  fail "usage: tclsh flow/run.tcl RUN_FOLDER"
}
set root [file dirname [file dirname [file normalize [info script]]]]
set run [file normalize [lindex $argv 0]]
if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
  fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
}
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set libs [dict create \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
dict for {corner lib} $libs {
  if {![file isfile $lib]} {
    fail "missing Liberty $lib"
  }
}
foreach tool {make yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not installed"
  }
}

file delete -force $run
file mkdir $run

# FLOW CONFIGURATION
# The power ring needs a core of 100 um or more. Decap cells break the
# Metal1 rules of the kit's deck, so the rows are filled with fill cells only.
# The Liberty fanout limit of 8 also binds the clock tree leaves.
write_text $run/config.mk "export DESIGN_NAME = encoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $root/rtl/encoder.sv
export SDC_FILE = $root/flow/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = [dict get $libs slow]
export FAST_LIB_FILES = [dict get $libs fast]
export HOLD_SLACK_MARGIN = 0.05

export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export CTS_CLUSTER_SIZE = 8

export OR_SEED = 1
"

# FLOW
# Yosys's abc can hang with a long TMPDIR.
set env(TMPDIR) /tmp
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$run/config.mk \
  WORK_HOME=$run NUM_CORES=4]
cd $run
run_logged $run/flow.log {*}$make finish
run_logged $run/drc.log {*}$make drc

set results $run/results/ihp-sg13g2/encoder/base
set reports $run/reports/ihp-sg13g2/encoder/base

# SIGN-OFF TIMING AND POWER
# The routed database is timed again at the slow and fast corners with the
# extracted parasitics and the SDC, whose derate holds here too. Power is
# taken at the typical corner with OpenSTA's default input activity, stated
# here: 0.1 transitions per clock cycle at 50 % duty on every input but clk,
# which toggles each cycle at 400 MHz.
set sta {
define_corners slow fast typ
dict for {corner lib} {@LIBS@} {
  read_liberty -corner $corner $lib
}
read_db @RESULTS@/6_final.odb
read_sdc @ROOT@/flow/encoder.sdc
set_propagated_clock [all_clocks]
read_spef @RESULTS@/6_final.spef

set report [open @RUN@/signoff.rpt w]
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set slacks {}
    foreach path [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1] {
      lappend slacks [$path slack]
    }
    puts $report "$check $corner [expr {$slacks eq {} ? "none" : [tcl::mathfunc::min {*}$slacks]}]"
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded
  }
}
close $report

check_setup -verbose
set_power_activity -input -activity 0.1 -duty 0.5
report_power -corner typ -digits 4
}
write_text $run/sta.tcl [string map [list @LIBS@ $libs @RESULTS@ $results @ROOT@ $root @RUN@ $run] $sta]
run_logged $run/sta.log openroad -no_init -no_splash -exit $run/sta.tcl

# SLACK
# find_timing_paths gives slack in seconds.
set worst [dict create setup {} hold {}]
foreach line [split [string trim [read_text $run/signoff.rpt]] \n] {
  lassign $line check corner slack
  if {![string is double -strict $slack] || abs($slack) > 1e-6} {
    fail "no $check path at the $corner corner, see $run/sta.log"
  }
  dict lappend worst $check [expr {$slack * 1e9}]
}
dict for {check slacks} $worst {
  if {[llength $slacks] != 2} {
    fail "$check slack is missing at a corner in $run/signoff.rpt"
  }
}

# POWER
set power {}
foreach line [split [read_text $run/sta.log] \n] {
  if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage total]} {
    set power $total
  }
}
if {![string is double -strict $power] || $power <= 0} {
  fail "no total power in $run/sta.log"
}

# VIOLATIONS
# Detailed routing, antenna check and the platform's KLayout DRC.
set route_text [read_text $reports/5_route_drc.rpt]
set route_count [regexp -all -line {^\s*violation type:} $route_text]
# The last antenna check of the route log is the one after detailed routing.
set route_log $run/logs/ihp-sg13g2/encoder/base/5_2_route.log
set antenna_counts [regexp -all -inline {ANT-0002\] Found (\d+) net violations} [read_text $route_log]]
if {$antenna_counts eq {}} {
  fail "no antenna count in $route_log"
}
set antenna_count [lindex $antenna_counts end]
# The platform's KLayout deck runs twice, in full (make drc) and without its
# density rules. Global density is set for a whole chip, so on this small
# die it is printed apart and left out of the violation count.
set deck $platform/drc/sg13g2_minimal.lydrc
if {![file isfile $deck]} {
  fail "missing KLayout deck $deck"
}
run_logged $run/drc_layout.log klayout -b -r $deck -rd in_gds=$results/6_final.gds \
  -rd report_file=$run/drc_layout.lyrdb -rd densityRules=false
set drc_count [regexp -all {<item>} [read_text $run/drc_layout.lyrdb]]
set drc_all [regexp -all {<item>} [read_text $reports/6_drc.lyrdb]]
if {![regexp {</report-database>} [read_text $run/drc_layout.lyrdb]]
    || ![regexp {</report-database>} [read_text $reports/6_drc.lyrdb]]} {
  fail "a KLayout DRC report is cut short"
}

puts "setup_slack_ns = [format %.4f [tcl::mathfunc::min {*}[dict get $worst setup]]]"
puts "hold_slack_ns = [format %.4f [tcl::mathfunc::min {*}[dict get $worst hold]]]"
puts "route_violations = [expr {$route_count + $antenna_count + $drc_count}]"
puts "density_violations = [expr {$drc_all - $drc_count}]"
puts "encoder_power_uw = [format %.1f [expr {$power * 1e6}]]"
