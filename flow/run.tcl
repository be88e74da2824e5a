proc fail {message} {
    puts stderr $message
    exit 1
}

proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} { return $env($name) }
    return $default
}

set root [pwd]
set work [file normalize [setting SIGNOFF_DIR build/flow]]
file mkdir $work
cd $work
set env(TMPDIR) /tmp

# FLOW
# The flow stops at its final report, which writes the routed database and its SPEF. The GDS is not needed here.
set design sky130hd/revtag_logic/base
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
        NUM_CORES=[setting NUM_CORES 2] $work/logs/$design/6_report.log >& flow.log}]} {
    fail "flow failed, see $work/flow.log"
}
set results $work/results/$design

# SLACK
# Each corner is timed in a session of its own, so that no other corner's Liberty is loaded.
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
foreach {corner library} {slow ss_n40C_1v35 fast ff_n40C_1v56} {
    set script [open slack_$corner.tcl w]
    puts $script "read_db $results/6_final.odb
read_liberty $liberty/sky130_fd_sc_hd__$library.lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock \[all_clocks\]
read_spef $results/6_final.spef
report_checks -path_delay min_max -format full_clock_expanded -digits 3
puts \"setup = \[sta::worst_slack_cmd max\]\"
puts \"hold = \[sta::worst_slack_cmd min\]\""
    close $script
    if {[catch {exec openroad -no_init -no_splash -exit slack_$corner.tcl >& slack_$corner.log}]} {
        fail "timing at the $corner corner failed, see $work/slack_$corner.log"
    }
    set handle [open slack_$corner.log]
    set report [read $handle]
    close $handle
    foreach check {setup hold} {
        # a corner with no timed path reports an infinite slack, which is refused too
        if {![regexp -line "^$check = (\\S+)\$" $report -> slack] || ![string is double -strict $slack]
                || !(abs($slack) < 1e-3)} {
            fail "no $check slack at the $corner corner in $work/slack_$corner.log"
        }
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [expr {$slack * 1e9}]]
    }
}

# ROUTING
set handle [open logs/$design/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)} [read $handle]]
close $handle
if {![llength $counts]} {
    fail "no violation count in $work/logs/$design/5_2_route.log"
}
puts "route_violations = [lindex $counts end]"
