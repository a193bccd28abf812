# Trim logic through the stock flow

if {![info exists env(FLOW_HOME)]} {
    error "FLOW_HOME must name the OpenROAD flow's folder"
}
set root [pwd]
set work $root/build/flow
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set results $work/results/ihp-sg13g2/choir_trim/base
set reports $work/reports/ihp-sg13g2/choir_trim/base
set logs $work/logs/ihp-sg13g2/choir_trim/base
set log $work/flow.log

# Start from an empty folder
# abc hangs under a long TMPDIR, so the flow gets /tmp.
file delete -force $work
file mkdir $work
set env(TMPDIR) /tmp
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) 2
}

# Run the flow to the final layout
puts "flow: synthesis to final layout on $env(NUM_CORES) cores, log in build/flow/flow.log"
set start [clock seconds]
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work NUM_CORES=$env(NUM_CORES) finish >& $log} message]} {
    puts [exec tail -n 30 $log]
    error "flow failed: $message"
}
puts "flow: finished in [expr {[clock seconds] - $start}] s"

# Read the routed layout at both corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Stop where the constraints leave a path untimed
if {![check_setup -verbose]} {
    error "the constraints leave paths untimed"
}

# Count routing violations
# The router's own count must agree with its report, so that a report
# written in another format is never read as clean.
package require json
set report [open $reports/5_route_drc.rpt]
set drc [regexp -all -line {^\s*violation type:} [read $report]]
close $report
set metrics [open $logs/5_2_route.json]
set counted [dict get [json::json2dict [read $metrics]] detailedroute__route__drc_errors]
close $metrics
if {$counted != $drc} {
    error "the router counted $counted violations and its report lists $drc"
}
set antenna [check_antennas]
set unrouted [expr {[design_is_routed] ? 0 : 1}]
puts "flow: $drc DRC markers, $antenna antenna violations, unrouted nets: $unrouted"

# Take the worst slack over both corners
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [sta::worst_slack -max -corner $corner]
    lappend hold [sta::worst_slack -min -corner $corner]
}
puts "flow: setup slack by corner (slow fast) $setup ns, hold $hold ns"

puts "route_violations = [expr {$drc + $antenna + $unrouted}]"
puts "setup_slack_ns = [format %.4f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.4f [tcl::mathfunc::min {*}$hold]]"
