#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# cal.tcl   calibration runs of the model in its three modes
# ------------------------------------------------------------------------
# Run by signoff once for each corner as "tclsh benches/cal.tcl plus" or
# "... minus", from the project root. Figures go to standard output as
# "name = number" and nothing else; notes and errors go to standard error.

# ---------------------------------------------------------------- settings
set learn       [expr {1 << 24}]
set fill        64
set samples     4096
set signal_bin  829
set seed        1
set mismatch    0.005
set root        [pwd]
set python      [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set driver      [file join $root build model sibpipe_model]

proc fail {message} {
    puts stderr "cal: $message"
    exit 1
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {plus minus}} {
    puts stderr "usage: tclsh benches/cal.tcl plus|minus"
    exit 2
}
set sign [expr {[lindex $argv 0] eq "plus" ? 1 : -1}]
set dc1  [expr {$sign * $mismatch}]
set dc2  [expr {-$sign * $mismatch}]

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set work $env(SIGNOFF_DIR)
file mkdir $work
if {![file executable $driver]} {
    fail "$driver is missing, run make model"
}

# ---------------------------------------------------------------- parameters
# The block runs at this corner write model_params.txt and staircase.txt
# into the run's folder.
set params    [file join $work model_params.txt]
set staircase [file join $work staircase.txt]
source [file join $root benches model_params.tcl]
if {[catch {model_params::run $work} blocks]} {
    fail "block runs failed: $blocks"
}
foreach path [list $params $staircase] {
    if {![file exists $path]} {
        fail "the block runs wrote no [file tail $path]"
    }
}
set block_cpu [expr {[dict get $blocks cpu_staircase_s] + [dict get $blocks cpu_noise_s]}]

proc read_parameters {path} {
    set values [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        regsub {#.*} $line {} line
        if {[llength $line] == 2} {
            dict set values [lindex $line 0] [lindex $line 1]
        }
    }
    close $file
    return $values
}
set values [read_parameters $params]
foreach key {s1_dc s2_dc noise_in} {
    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
        fail "$params holds no number for $key"
    }
}

# ---------------------------------------------------------------- runs
# "name = number" lines of a command's output
proc figures {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

proc model {arguments} {
    global driver params
    if {[catch {exec $driver --params $params {*}$arguments 2>@ stderr} output]} {
        fail "model run failed: $output"
    }
    return [figures $output]
}

proc measure {record} {
    global python root
    if {[catch {exec $python [file join $root python sibpipe_enob.py] measure $record 2>@ stderr} output]} {
        fail "measurement of $record failed: $output"
    }
    set result [figures $output]
    foreach name {sndr_db sfdr_db} {
        if {![dict exists $result $name]} {
            fail "no $name for $record"
        }
    }
    return $result
}

set common [list --samples $samples --bin $signal_bin --dc1 $dc1 --dc2 $dc2 --seed $seed]
set cpu 0.0
foreach mode {neither swap cal} {
    set record [file join $work $mode.rec]
    set arguments [list --mode $mode --record $record {*}$common]
    if {$mode eq "cal"} {
        lappend arguments --learn $learn --trace [file join $work cal.trace]
    } else {
        lappend arguments --learn $fill
    }
    set run($mode) [model $arguments]
    foreach name {dc1_final dc2_final cpu_s} {
        if {![dict exists $run($mode) $name]} {
            fail "the $mode run printed no $name"
        }
    }
    set cpu [expr {$cpu + [dict get $run($mode) cpu_s]}]
    set spectrum($mode) [measure $record]
}

set static [model [list --static $staircase]]
if {![dict exists $static residue_gap_uv]} {
    fail "the static comparison printed no residue_gap_uv"
}

# ---------------------------------------------------------------- figures
proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

proc spectral {mode name} {
    global spectrum
    return [dict get $spectrum($mode) $name]
}

set before1 [expr {100.0 * ($dc1 + [dict get $values s1_dc])}]
set before2 [expr {100.0 * ($dc2 + [dict get $values s2_dc])}]
set after1  [expr {100.0 * [dict get $run(cal) dc1_final]}]
set after2  [expr {100.0 * [dict get $run(cal) dc2_final]}]

figure sndr_db           [spectral cal sndr_db]
figure sfdr_db           [spectral cal sfdr_db]
figure sndr_neither_db   [spectral neither sndr_db]
figure sfdr_neither_db   [spectral neither sfdr_db]
figure sndr_swap_db      [spectral swap sndr_db]
figure sfdr_swap_db      [spectral swap sfdr_db]
figure sfdr_swap_rise_db [expr {[spectral swap sfdr_db] - [spectral neither sfdr_db]}]
figure sndr_swap_drop_db [expr {[spectral neither sndr_db] - [spectral swap sndr_db]}]
figure sndr_cal_rise_db  [expr {[spectral cal sndr_db] - [spectral swap sndr_db]}]
figure sfdr_cal_rise_db  [expr {[spectral cal sfdr_db] - [spectral swap sfdr_db]}]
figure dc1_before_pct    $before1
figure dc2_before_pct    $before2
figure dc1_after_pct     $after1
figure dc2_after_pct     $after2
figure dc1_error_pct     [expr {abs($after1 - $before1)}]
figure dc2_error_pct     [expr {abs($after2 - $before2)}]
figure residue_gap_uv    [dict get $static residue_gap_uv]

# The input noise is the block runs' estimate from .noise, since a
# transient in ngspice makes no device noise
figure noise_in_uv       [expr {1e6 * [dict get $values noise_in]}]
figure model_cpu_s       $cpu
figure block_cpu_s       $block_cpu
figure cpu_min           [expr {($block_cpu + $cpu) / 60.0}]
