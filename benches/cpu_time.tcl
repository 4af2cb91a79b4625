#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# cpu_time.tcl   prints the CPU seconds of the calling ngspice
# ------------------------------------------------------------------------
# ngspice's own analysis time is wall-clock time, which a loaded machine
# inflates, so the kernel's count for the simulator process is read
# instead. The script runs under ngspice's shell command, which starts a
# shell between the two.

proc stat_of {pid} {
    set f [open /proc/$pid/stat]
    set text [read $f]
    close $f
    # the command name is in parentheses and may hold spaces
    set name [string range $text [expr {[string first ( $text] + 1}] [expr {[string last ) $text] - 1}]]
    set fields [string trim [string range $text [expr {[string last ) $text] + 1}] end]]
    return [list $name {*}$fields]
}

set ticks [exec getconf CLK_TCK]
set pid [pid]
for {set depth 0} {$depth < 4} {incr depth} {
    set stat [stat_of $pid]
    if {[string match ngspice* [lindex $stat 0]]} {
        # utime and stime are fields 14 and 15 of the stat line
        set seconds [expr {double([lindex $stat 12] + [lindex $stat 13]) / $ticks}]
        puts [format "cpu_s = %.1f" $seconds]
        exit 0
    }
    set pid [lindex $stat 2]
}
puts stderr "cpu_time: no ngspice process above [pid]"
exit 1
