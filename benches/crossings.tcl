#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# crossings.tcl   block benches at crossed process, supply and passives
# ------------------------------------------------------------------------
# Not part of CI. Each bench runs through signoff sim at the locked corner
# named, moved to the crossing's supply and temperature. A crossing of the
# passives reruns those decks with the kit's resistor and capacitor corner
# swapped in the header. Figures are printed as the decks print them and
# collected in build/crossings/figures.BENCHES.txt.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/sibpipe.toml
set out    [file join $root build crossings]

# ---------------------------------------------------------------- crossings
#   name            corner         supply and temperature       res   cap
set crossings {
    {slow_hot       ss_1v70_m40c   {vdd 1.7 vddd 1.7 temp 85}   {}    {}}
    {fast_hot_low   ff_1v90_85c    {vdd 1.7 vddd 1.7 temp 85}   {}    {}}
    {fast_cold_low  ff_1v90_85c    {vdd 1.7 vddd 1.7 temp -40}  {}    {}}
    {slow_low_rc    ss_1v70_m40c   {vdd 1.7 vddd 1.7 temp -40}  low   low}
    {slow_hot_low_rc ss_1v70_m40c  {vdd 1.7 vddd 1.7 temp 85}   low   low}
    {fast_high_rc   ff_1v90_85c    {vdd 1.9 vddd 1.9 temp 85}   high  high}
}

# shortest bench of each block
set benches {
    bias_start  benches/bias_start.sp
    ron         benches/ron_sweep.sp
    comp_offset benches/comp_offset.sp
    s1_settle   benches/s1_settle.sp
    s1_loop     benches/s1_loop.tcl
    s2_loop     benches/s2_loop.sp
    s3_loop     benches/s3_loop.sp
    s1_psrr     benches/s1_psrr.sp
}
if {[llength $argv] > 0} {
    set chosen {}
    foreach {bench deck} $benches {
        if {$bench in $argv} { lappend chosen $bench $deck }
    }
    set benches $chosen
}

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

# ---------------------------------------------------------------- one bench at one crossing
# A deck that never uses {vddd} is refused a vddd setting, so it gets vdd
# and temp alone.
proc at_arguments {deck settings} {
    set uses_vddd [string match "*\{vddd*" [read_file [file rootname $deck].sp]]
    set args {}
    foreach {name value} $settings {
        if {$name eq "vddd" && !$uses_vddd} { continue }
        lappend args --at $name=$value
    }
    return $args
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

# The passives corner lives in four header lines of each run deck.
proc swap_passives {deck res cap} {
    set text [read_file $deck]
    regsub -all {parameters_res_[a-z]+\.spice} $text "parameters_res_$res.spice" text
    regsub -all {parameters_cap_[a-z]+\.spice} $text "parameters_cap_$cap.spice" text
    regsub -all {rescap/res_[a-z]+__cap_[a-z]+} $text "rescap/res_${res}__cap_$cap" text
    write_file $deck $text
}

file mkdir $out
set table [file join $out figures.[join [dict keys $benches] _].txt]
set summary [open $table w]

foreach crossing $crossings {
    lassign $crossing name corner settings res cap
    foreach {bench deck} $benches {
        set args [at_arguments $deck $settings]
        set sim_log [file join $out $name.$bench.log]
        # signoff sim exits non-zero when a row is missed, which is a result
        # here, so only a run with no folder counts as a failure.
        catch {exec signoff sim $config $bench --corner $corner --samples 0 {*}$args > $sim_log 2>@1}
        set runs [glob -nocomplain -type d [file join build signoff sibpipe.sim.$bench spec $bench *]]
        if {[llength $runs] == 0} {
            puts $summary "$name $bench FAILED signoff sim, see $sim_log"
            continue
        }
        foreach line [split [read_file $sim_log] "\n"] {
            if {[string match "row *missed*" $line]} { puts $summary "$name $bench $line" }
        }

        # A command bench prints its figures to command.log, and its passives
        # crossing reruns the command on a copy of the run's header.
        set command [string match *.tcl $deck]
        foreach run [lsort $runs] {
            set label [file tail $run]
            set log [file join $run [expr {$command ? "command.log" : "run.log"}]]
            if {$res ne ""} {
                set copy [file join $out $name $bench $label]
                file delete -force $copy
                file mkdir [file dirname $copy]
                file copy $run $copy
                set init [file join $root build signoff sibpipe.sim.$bench spice]
                if {$command} {
                    swap_passives [file join $copy header.spice] $res $cap
                    set log [file join $copy command.log]
                    set failed [catch {exec env SPICE_USERINIT_DIR=$init ROOT=$root SIGNOFF_DIR=$copy \
                        SIGNOFF_HEADER=[file join $copy header.spice] SIGNOFF_NETLIST=[file join $copy cells.spice] \
                        tclsh $deck > $log 2>@1}]
                } else {
                    swap_passives [file join $copy run.sp] $res $cap
                    set log [file join $copy run.log]
                    set failed [catch {exec env SPICE_USERINIT_DIR=$init ROOT=$root sh -c "cd '$copy' && ngspice -b run.sp > run.log 2>&1"}]
                }
                if {$failed} {
                    puts $summary "$name $bench $label FAILED, see $log"
                    continue
                }
            }
            if {[regexp {(?m)^Error|Timestep too small|simulation\(s\) aborted} [read_file $log]]} {
                puts $summary "$name $bench $label FAILED ngspice, see $log"
                continue
            }
            puts $summary "$name $bench $label [join [figures_of $log] { }]"
        }
        flush $summary
    }
}
close $summary
puts [read_file $table]
