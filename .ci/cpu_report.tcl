#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# cpu_report.tcl   CPU minutes of each bench of a sign-off run
# ------------------------------------------------------------------------
# Every deck prints "cpu_s = N" for its own ngspice process into run.log,
# and the converter prints cpu_min for the whole command into command.log. Runs of planted faults
# are counted apart from the clean run. A run that printed nothing is
# listed, because its CPU is then missing from the table.

set folders [lassign $argv total_s]
set benches [dict create]
set silent {}

proc add {key seconds} {
    global benches
    dict set benches $key [expr {[dict exists $benches $key] ? [dict get $benches $key] + $seconds : $seconds}]
}

foreach folder $folders {
    if {![file isdirectory $folder]} {
        puts "no run folder $folder"
        continue
    }
    foreach log [split [exec find $folder -name run.log -o -name command.log] "\n"] {
        if {$log eq ""} { continue }
        set f [open $log]
        set text [read $f]
        close $f
        set parts [file split $log]
        set at [lsearch $parts spec]
        if {$at < 0} { continue }
        set bench [lindex $parts [expr {$at + 1}]]
        set kind [expr {[string match *fault* $log] ? "fault run" : "clean run"}]
        if {[regexp {(?m)^cpu_min = ([-+0-9.eE]+)} $text -> minutes]} {
            add [list $bench $kind] [expr {60.0 * $minutes}]
        } elseif {[regexp {(?m)^cpu_s = ([-+0-9.eE]+)} $text -> seconds]} {
            add [list $bench $kind] $seconds
        } else {
            lappend silent $log
        }
    }
}

puts "== CPU minutes by bench"
puts [format "%-14s %-10s %8s" bench run minutes]
set counted 0.0
foreach key [lsort [dict keys $benches]] {
    lassign $key bench kind
    set seconds [dict get $benches $key]
    set counted [expr {$counted + $seconds}]
    puts [format "%-14s %-10s %8.1f" $bench $kind [expr {$seconds / 60.0}]]
}
puts [format "%-25s %8.1f" "benches, summed" [expr {$counted / 60.0}]]
puts [format "%-25s %8.1f" "whole CI run" [expr {$total_s / 60.0}]]
foreach log $silent {
    puts "no CPU figure in $log"
}
