#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

# Runs a tool, writes what it printed to a log, and returns that text with
# its exit status.
proc run {log args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            fail "[lindex $args 0] did not run: $output"
        }
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    return [list $status $output]
}

# PATHS
set root [pwd]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
set model [file join $root model revtag.sv]
set params [file join $root model revtag_tt.params]
set bench [file join $root bench logic tag_logic_tb.sv]
if {[llength $sources] == 0} {
    fail "no sources in rtl/"
}
foreach path [list $model $params $bench] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}

# LINT
lassign [run [file join $work lint.log] verilator --lint-only -Wall --top-module tag_logic {*}$sources] status output
if {$status != 0 || [regexp {%(Warning|Error)} $output]} {
    puts $output
    fail "verilator lint of rtl/ is not clean"
}
puts "lint clean: [llength $sources] files in rtl/"

# COMPILE
set binary [file join $work tag_logic_tb.vvp]
lassign [run [file join $work compile.log] iverilog -g2012 -s tag_logic_tb -DMODEL_PARAMS="$params" \
    -o $binary $model {*}$sources $bench] status output
if {$status != 0 || ![file isfile $binary]} {
    puts $output
    fail "iverilog failed"
}

# SIMULATE
cd $work
lassign [run [file join $work sim.log] vvp -n $binary] status output
puts $output
if {$status != 0} {
    fail "vvp exited with status $status"
}
if {![regexp -line {^logic bench done$} $output]} {
    fail "the testbench did not reach its end"
}
foreach figure {failures unknowns} {
    if {[llength [regexp -all -inline -line "^$figure = \\d+\$" $output]] != 1} {
        fail "no single line '$figure = N' in the simulation's output"
    }
}
