#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# s1_loop.tcl   stage-1 hold loops of the extracted core
# ------------------------------------------------------------------------
# Run by signoff once for each corner and temperature, from the project
# root. The loops are opened inside the extracted s1_core, so every figure
# carries the drawn wiring. Figures go to standard output as
# "name = number", nothing else.

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "s1_loop: $name is not set"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)
set env(ROOT) $root

# ---------------------------------------------------------------- breaks
# Every MOS gate on a net in the left column moves to the new port on the
# right, while the wiring and every other terminal of the net stay on the
# driving side. The driving side is brought out as a port too.
#        net        gate side
set breaks {
    sump       gp
    sumn       gn
    cmfb       cg
    xota_gcn   bn_gate
    xota_gpn   bp_gate
}
set probes {sump sumn cmfb vbn xota_gcn xota_gpn}

# ---------------------------------------------------------------- helpers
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

proc subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        }
        if {$inside} { lappend lines $line }
        if {$inside && $key eq ".ends"} { return $lines }
    }
    error "no complete .subckt $name in $::env(SIGNOFF_NETLIST)"
}

# ---------------------------------------------------------------- opened core
# Only the flat netlist of the drawn core has the input pair, the CMFB
# devices and the cascodes as devices of its own, so a core still built
# from its cells is refused.
set core [subckt_lines [read_file $env(SIGNOFF_NETLIST)] s1_core]
if {[lsearch -regexp $core {\s(ota_fc_s1|mdac_net|cmfb_sc)(\s|$)}] >= 0} {
    puts stderr "s1_loop: s1_core in the netlist is not the flat extracted core"
    exit 1
}

set moved [dict create]
set opened {}
foreach line $core {
    set words [regexp -all -inline {\S+} $line]
    set key [string tolower [lindex $words 0]]
    if {$key eq ".subckt"} {
        lappend opened [join [list .subckt s1_core_open {*}[lrange $words 2 end] \
            {*}$probes {*}[dict values $breaks]] " "]
        continue
    }
    if {$key eq ".ends"} {
        lappend opened ".ends s1_core_open"
        continue
    }
    if {[string index $key 0] eq "x" && [regexp {^sky130_fd_pr__[np]fet} [lindex $words 5]]} {
        set gate [lindex $words 2]
        if {[dict exists $breaks $gate]} {
            lset words 2 [dict get $breaks $gate]
            dict incr moved $gate
        }
    }
    lappend opened [join $words " "]
}
set core_nets [lsort -unique [regexp -all -inline {\S+} [join [lrange $core 1 end-1] " "]]]
foreach net [concat [dict keys $breaks] $probes] {
    if {$net ni $core_nets} {
        puts stderr "s1_loop: no net $net in the extracted s1_core"
        exit 1
    }
}
foreach net [dict keys $breaks] {
    if {![dict exists $moved $net]} {
        puts stderr "s1_loop: no gate of the extracted s1_core sits on $net"
        exit 1
    }
}
write_file [file join $work s1_core_open.spice] "[join $opened \n]\n"

# ---------------------------------------------------------------- deck
# The deck body is written by gen_loop.py; its includes are made absolute,
# since ngspice runs in the run folder.
set body [split [read_file [file join $root benches s1_loop.sp]] "\n"]
set deck [list [lindex $body 0] \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"$env(SIGNOFF_NETLIST)\"" \
    ".include \"[file join $work s1_core_open.spice]\""]
foreach line [lrange $body 1 end] {
    if {[regexp {^\.include (spice/\S+)$} $line -> path]} {
        set line ".include \"[file join $root $path]\""
    }
    lappend deck $line
}
write_file [file join $work s1_loop.sp] "[join $deck \n]\n"

# ---------------------------------------------------------------- run
if {[catch {exec bash -c {cd "$1" && ngspice -b s1_loop.sp > s1_loop.log 2>&1} bash $work} message]} {
    puts stderr "s1_loop: ngspice failed ($message), see [file join $work s1_loop.log]"
    exit 1
}
set text [read_file [file join $work s1_loop.log]]
foreach pattern {{(?m)^Error.*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*singular matrix.*$}} {
    if {[regexp $pattern $text line]} {
        puts stderr "s1_loop: ngspice reported a failure ($line), see [file join $work s1_loop.log]"
        exit 1
    }
}

# ---------------------------------------------------------------- figures
# The booster figures are left out when no booster loop crossed 0 dB in
# any of the three margin states, two loops each.
set figures {
    a0_at_0_db a0_at_m060_db a0_at_p060_db a0_at_p030_db a0_at_m030_db a0_at_p045_db
    a0_at_m045_db a0_at_p055_db a0_at_m055_db pm_deg cm_pm_deg ugf_mhz a0_min_db
    a0_full_scale_db cmfb_gap_mv booster_no_crossover cpu_s
}
if {![regexp {(?m)^booster_no_crossover = (\S+)\s*$} $text -> open_loops] || $open_loops < 6} {
    lappend figures booster_pm_deg booster_ugf_mhz
}
foreach name $figures {
    if {![regexp "(?m)^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "s1_loop: $name missing from [file join $work s1_loop.log]"
        exit 1
    }
    puts "$name = $value"
}
