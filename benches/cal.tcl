#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# cal.tcl   calibration runs of the model, both signs of mismatch
# ------------------------------------------------------------------------
# Figures go to standard output as "name = number" and nothing else; notes
# and errors go to standard error.

# ---------------------------------------------------------------- settings
set learn       [expr {1 << 24}]
set fill        64
set samples     4096
set records     16
set signal_bin  829
set seed        1
set mismatch    0.005
set root        [pwd]
set python      [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set driver      [file join $root build model sibpipe_model]

# Stage 1 at +0.5 % and stage 2 at -0.5 %, then the signs swapped
set signs [dict create plus [list $mismatch [expr {-$mismatch}]] minus [list [expr {-$mismatch}] $mismatch]]
set modes {neither swap cal}

proc fail {message} {
    puts stderr "cal: $message"
    exit 1
}

if {[llength $argv] != 0} {
    puts stderr "usage: tclsh benches/cal.tcl"
    exit 2
}
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set work $env(SIGNOFF_DIR)
file mkdir $work
if {![file executable $driver]} {
    fail "$driver is missing, run make model"
}

# ---------------------------------------------------------------- block runs
# One staircase and one .noise run at this corner serve both signs. They
# write model_params.txt and staircase.txt into the run's folder.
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
set values [dict get $blocks values]

# ---------------------------------------------------------------- helpers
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

# Spectral figures of each record, in the order given
proc measure {paths} {
    global python root
    if {[catch {exec $python [file join $root python sibpipe_enob.py] measure {*}$paths 2>@ stderr} output]} {
        fail "measurement of [file tail [lindex $paths 0]] and the rest failed: $output"
    }
    set blocks [regexp -all -inline {(?:[^\n]+\n?)+} $output]
    if {[llength $blocks] != [llength $paths]} {
        fail "[llength $blocks] sets of figures for [llength $paths] records"
    }
    set result {}
    foreach block $blocks path $paths {
        set spectrum [figures $block]
        foreach name {sndr_db sfdr_db hd3_dbc noise_bin_dbc} {
            if {![dict exists $spectrum $name] || ![string is double -strict [dict get $spectrum $name]]} {
                fail "no $name for $path"
            }
        }
        lappend result $spectrum
    }
    return $result
}

proc mean {numbers} {
    return [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
}

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# ---------------------------------------------------------------- model runs
# Only the learning mode needs the 2^24 conversions. Its 16 records follow
# them with the update still running, and the other modes fill the
# pipeline first.
set model_cpu 0.0
dict for {sign mismatches} $signs {
    lassign $mismatches dc1 dc2
    set folder [file join $work $sign]
    file mkdir $folder
    foreach mode $modes {
        set arguments [list --mode $mode --record [file join $folder $mode.rec] --samples $samples \
            --records $records --bin $signal_bin --dc1 $dc1 --dc2 $dc2 --seed $seed]
        if {$mode eq "cal"} {
            lappend arguments --learn $learn --trace [file join $folder cal.trace]
        } else {
            lappend arguments --learn $fill
        }
        set run($sign,$mode) [model $arguments]
        foreach name {dc1_final dc2_final cpu_s} {
            if {![dict exists $run($sign,$mode) $name]} {
                fail "the $sign $mode run printed no $name"
            }
        }
        set model_cpu [expr {$model_cpu + [dict get $run($sign,$mode) cpu_s]}]

        set paths {}
        for {set index 1} {$index <= $records} {incr index} {
            lappend paths [file join $folder [format "%s_%02d.rec" $mode $index]]
        }
        set spectra [measure $paths]
        foreach name {sndr_db sfdr_db hd3_dbc noise_bin_dbc} {
            set list($sign,$mode,$name) [lmap spectrum $spectra {dict get $spectrum $name}]
        }
    }
}

set static [model [list --static $staircase]]
if {![dict exists $static residue_gap_uv]} {
    fail "the static comparison printed no residue_gap_uv"
}

# ---------------------------------------------------------------- spectra
# Each mode's mean over the records, beside its worst record, the third
# harmonic and the largest noise bin. The learning mode's figures carry no
# mode in their names.
dict for {sign -} $signs {
    foreach mode $modes {
        set tag [expr {$mode eq "cal" ? $sign : "${mode}_$sign"}]
        foreach quantity {sndr sfdr} {
            set all $list($sign,$mode,${quantity}_db)
            set average($sign,$mode,$quantity) [mean $all]
            figure ${quantity}_${tag}_db       $average($sign,$mode,$quantity)
            figure ${quantity}_${tag}_worst_db [tcl::mathfunc::min {*}$all]
        }
        figure hd3_${tag}_dbc       [mean $list($sign,$mode,hd3_dbc)]
        figure noise_bin_${tag}_dbc [mean $list($sign,$mode,noise_bin_dbc)]
    }
}

# ---------------------------------------------------------------- ordering
# Each rise of one sign, then the worse (lower) of the two
foreach {name quantity higher lower} {
    sfdr_swap_rise sfdr swap    neither
    sndr_swap_drop sndr neither swap
    sndr_cal_rise  sndr cal     swap
    sfdr_cal_rise  sfdr cal     swap
} {
    set rises {}
    dict for {sign -} $signs {
        set rise [expr {$average($sign,$higher,$quantity) - $average($sign,$lower,$quantity)}]
        figure ${name}_${sign}_db $rise
        lappend rises $rise
    }
    figure ${name}_db [tcl::mathfunc::min {*}$rises]
}

# ---------------------------------------------------------------- mismatch
# Before calibration: the run's mismatch plus the circuit's own, from the
# staircase fit. After: the estimates at the end of the learning run.
dict for {sign mismatches} $signs {
    foreach stage {1 2} applied $mismatches {
        set before [expr {100.0 * ($applied + [dict get $values s$stage dc])}]
        set after  [expr {100.0 * [dict get $run($sign,cal) dc${stage}_final]}]
        figure dc${stage}_${sign}_before_pct $before
        figure dc${stage}_${sign}_after_pct  $after
        figure dc${stage}_${sign}_error_pct  [expr {abs($after - $before)}]
    }
}

# ---------------------------------------------------------------- staircase
# Stage 1's own segments and swapped pairs, and the model against the
# points it was fitted to
figure s1_gain_loss_ppm    [dict get $blocks gain_loss_ppm]
figure s1_pair_residual_uv [dict get $blocks pair_residual_uv]
figure s1_pair_dc_pct      [expr {100.0 * [dict get $blocks pair_dc]}]
figure repeat_gap_uv       [dict get $blocks repeat_gap_uv]
figure residue_gap_uv      [dict get $static residue_gap_uv]

# Reference term of each stage's fit against those that its own segment
# lines give, and the DAC levels of the segments less vref
set vref [dict get $values vref]
for {set stage 1} {$stage <= 3} {incr stage} {
    set segment [dict get $blocks segments $stage]
    figure s${stage}_ref_uv       [expr {1e6 * [dict get $values s$stage ref]}]
    figure s${stage}_ref_plus_uv  [expr {1e6 * [dict get $segment ref_plus]}]
    figure s${stage}_ref_minus_uv [expr {1e6 * [dict get $segment ref_minus]}]
    figure s${stage}_dac_plus_uv  [expr {1e6 * ([dict get $segment dac_plus] - $vref)}]
    figure s${stage}_dac_minus_uv [expr {1e6 * ([dict get $segment dac_minus] - $vref)}]
}

# The input noise is the block runs' estimate from .noise, since a
# transient in ngspice makes no device noise
figure noise_in_uv [expr {1e6 * [dict get $values noise_in]}]

# ---------------------------------------------------------------- CPU
source [file join $root benches cpu_self.tcl]
figure staircase_cpu_s [dict get $blocks cpu_staircase_s]
figure noise_cpu_s     [dict get $blocks cpu_noise_s]
figure model_cpu_s     $model_cpu
figure cpu_min         [expr {[cpu_self_seconds] / 60.0}]
