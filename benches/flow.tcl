#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# flow.tcl   OpenROAD flow of the calibration logic, slack and violations
# ------------------------------------------------------------------------

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ---------------------------------------------------------------- run folder
# The flow writes only below the run folder, never beside the sources.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file normalize build/flow]
}
set source [file join $run source]
set work   [file join $run work]

file delete -force $source $work
file mkdir $source $work

foreach file {flow/config.mk flow/constraint.sdc rtl/sibpipe_cal.sv} {
    file copy -force $file $source
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {fail "$name is not set"}
}

# ---------------------------------------------------------------- flow
# Yosys's abc needs a writable TMPDIR.
set env(TMPDIR) /tmp
set log [file join $run flow.log]

set status [catch {
    exec make -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $source config.mk] \
        WORK_HOME=$work \
        >& $log
}]
if {$status} {
    exec tail -n 30 $log >@ stderr
    fail "the stock flow failed, see $log"
}

set results [file join $work results sky130hd sibpipe_cal base]
set logs    [file join $work logs sky130hd sibpipe_cal base]

foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $file]]} {fail "no $file"}
}

# ---------------------------------------------------------------- slack
# Each corner is timed in a session of its own, from the routed database
# and its extracted parasitics, with the derate of the SDC.
set liberty_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set libraries {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

set figures {}
foreach {corner library} $libraries {
    set script [file join $run sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty [file join $liberty_dir $library]" \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc [file join $results 6_final.sdc]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_propagated_clock \[all_clocks\]" \
        "puts \"setup_slack = \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\"" \
        "puts \"hold_slack = \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\"" \
    ] \n]
    close $channel

    if {[catch {exec openroad -exit -no_init -threads 1 $script 2>@1} output]} {
        fail "the $corner timing run failed: $output"
    }
    foreach kind {setup hold} {
        if {![regexp -line "^${kind}_slack = (\\S+)\$" $output -> slack]
                || ![string is double -strict $slack]} {
            fail "no $kind slack at the $corner corner"
        }
        lappend figures ${kind}_slack_${corner}_ns [format %.3f $slack]
    }
}

# ---------------------------------------------------------------- routing
set route_log [file join $logs 5_2_route.log]
if {![file exists $route_log]} {fail "no detailed-route log"}

set channel [open $route_log]
set violations [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
close $channel
if {[llength $violations] == 0} {fail "no violation count in the detailed-route log"}
lappend figures route_violations [lindex $violations end]

# ---------------------------------------------------------------- figures
foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns route_violations} {
    puts "$name = [dict get $figures $name]"
}


# ---------------------------------------------------------------- CPU
source [file join [file dirname [info script]] cpu_self.tcl]
puts [format "cpu_s = %.1f" [cpu_self_seconds]]
