# ------------------------------------------------------------------------
# cpu_self.tcl   CPU seconds of a command bench and its programs
# ------------------------------------------------------------------------
# utime, stime, cutime and cstime of this process, so every program that
# it waited for is counted

proc cpu_self_seconds {} {
    set channel [open /proc/[pid]/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]] " "]
    return [expr {double([::tcl::mathop::+ {*}[lrange $fields 11 14]]) / [exec getconf CLK_TCK]}]
}
