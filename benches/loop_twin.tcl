#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# loop_twin.tcl   loop-bench copies against the cores as drawn
# ------------------------------------------------------------------------
# Not part of CI. signoff sim runs the loop bench of stages 1 and 2 at
# the corner named, and each of its run decks lends its header (models,
# corner, temperature and cells) to the twin deck, which plain ngspice
# then runs in the same folder. Figures are collected in
# build/twin/figures.CORNER.txt.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/sibpipe.toml
set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt_1v80_27c"}]
set out    [file join $root build twin]
set env(ROOT) $root

proc read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ---------------------------------------------------------------- twin deck in a loop run folder
# The header ends with the cells' include. The twin's own title line is
# dropped, and its includes are made absolute for the run folder.
proc twin_deck {run twin root} {
    set header {}
    foreach line [split [read_file [file join $run run.sp]] "\n"] {
        lappend header $line
        if {[string match ".include cells.spice*" $line]} { break }
    }
    set body [lrange [split [read_file $twin] "\n"] 1 end]
    set body [string map [list ".include spice/" ".include $root/spice/"] [join $body "\n"]]
    write_file [file join $run twin.sp] "[join $header "\n"]\n$body"
}

proc figures_of {log} {
    set found {}
    foreach line [split [read_file $log] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            lappend found "$name=$value"
        }
    }
    return $found
}

file mkdir $out
set summary [open [file join $out figures.$corner.txt] w]

foreach stage {s1 s2} {
    set bench ${stage}_loop
    set sim_log [file join $out $stage.$corner.log]
    # A missed row is a result here, so only a run with no folder fails.
    catch {exec signoff sim $config $bench --corner $corner --samples 0 > $sim_log 2>@1}
    set runs [glob -nocomplain -type d [file join build signoff sibpipe.sim.$bench spec $bench *]]
    if {[llength $runs] == 0} {
        puts $summary "$stage FAILED signoff sim, see $sim_log"
        continue
    }
    set init [file join $root build signoff sibpipe.sim.$bench spice]
    foreach run [lsort $runs] {
        set label [file tail $run]
        twin_deck $run [file join benches ${stage}_twin.sp] $root
        set log [file join $run twin.log]
        if {[catch {exec env SPICE_USERINIT_DIR=$init sh -c "cd '$run' && ngspice -b twin.sp > twin.log 2>&1"}]
            || [regexp {(?m)^Error|Timestep too small|simulation\(s\) aborted} [read_file $log]]} {
            puts $summary "${stage}_twin $label FAILED ngspice, see $log"
            continue
        }
        puts $summary "${stage}_twin $label [join [figures_of $log] { }]"
    }
    flush $summary
}
close $summary
puts [read_file [file join $out figures.$corner.txt]]
