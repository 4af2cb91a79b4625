#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# model_params_bench.tcl   model parameters at one corner, printed
# ------------------------------------------------------------------------
source [file join [pwd] benches model_params.tcl]

if {[catch {model_params::run $env(SIGNOFF_DIR)} result]} {
    puts stderr $result
    exit 1
}

# ---------------------------------------------------------------- figures
set values [dict get $result values]
puts [format "fit_residual_uv = %.3f" [dict get $result fit_residual_uv]]
for {set stage 1} {$stage <= 3} {incr stage} {
    set p [dict get $values s$stage]
    puts [format "s${stage}_fit_residual_uv = %.3f" [expr {1e6 * [dict get $p fit_residual]}]]
    puts [format "s${stage}_dc_pct = %.4f" [expr {100 * [dict get $p dc]}]]
    puts [format "s${stage}_tau_ns = %.3f" [expr {1e9 * [dict get $p tau]}]]
    puts [format "s${stage}_slew_v_per_us = %.2f" [expr {1e-6 * [dict get $p slew]}]]
    puts [format "s${stage}_thold_ns = %.3f" [expr {1e9 * [dict get $p thold]}]]
    puts [format "s${stage}_supply_mv_per_v = %.3f" [expr {1e3 * [dict get $p supply]}]]
}
foreach key {noise_in noise_s1 noise_s2} {
    puts [format "${key}_uv = %.2f" [expr {1e6 * [dict get $values $key]}]]
}
dict for {name value} [dict get $values noise_parts] {
    puts [format "noise_${name}_uv = %.2f" [expr {1e6 * $value}]]
}
puts [format "cpu_staircase_s = %.1f" [dict get $result cpu_staircase_s]]
puts [format "cpu_noise_s = %.1f" [dict get $result cpu_noise_s]]
puts [format "cpu_s = %.1f" [expr {[dict get $result cpu_staircase_s] + [dict get $result cpu_noise_s]}]]
