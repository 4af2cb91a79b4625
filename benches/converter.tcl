#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# converter.tcl   whole converter in ngspice with the logic in d_cosim
# ------------------------------------------------------------------------
# Run by signoff once for each corner, from the project root. It writes its
# deck, log and record into $SIGNOFF_DIR and prints its figures as
# "name = number" on standard output, nothing else.

# ---------------------------------------------------------------- settings
set period      200e-9
set warmup      2
set latency     6
set samples     64
set signal_bin  13
set amplitude   [expr {0.3 * pow(10.0, -0.5 / 20.0)}]
set strobe      60e-9
set max_step    2n
set root        [pwd]
set python      [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set noise_seed  20261221
set sample_at   101e-9
set noise_at    150e-9

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        puts stderr "converter: $name is not set"
        exit 2
    }
}
set work   $env(SIGNOFF_DIR)
set vdda   $env(SIGNOFF_VDD)
set vddd   $env(SIGNOFF_VDDD)
set cosim  [file join $root build cosim sibpipe_cosim.so]
set model  [file join $root build model sibpipe_model]
foreach {file target} [list $cosim cosim $model model] {
    if {![file exists $file]} {
        puts stderr "converter: $file is missing, run make $target"
        exit 2
    }
}

set conversions [expr {$warmup + $latency + $samples}]
set first_read  [expr {$warmup + $latency}]
set stop        [expr {($conversions - 1) * $period + $strobe + 10e-9}]
set record_from [expr {$warmup * $period}]
set record_to   [expr {($warmup + $samples) * $period}]
set fin         [expr {double($signal_bin) / $samples / $period}]

# ---------------------------------------------------------------- block runs
# The model takes its parameters from short runs of the stages at this
# corner, and its noise figure (an estimate from .noise) sizes the noise
# that both runs add to the input.
source [file join $root benches model_params.tcl]

# The agreement row compares ENOB on 64 samples, where the 10 to 65 uV that
# reltol 1e-4 with device bypass leaves on the stage terms is far below an
# LSB, so this bench keeps the cheaper staircase that its row was met with.
set model_params::reltol 1e-4
set model_params::bypass 1
set params_dir [file join $work params]
file mkdir $params_dir
if {[catch {model_params::run $params_dir} blocks]} {
    puts stderr "converter: block runs failed: $blocks"
    exit 1
}
set block_cpu_s [expr {[dict get $blocks cpu_staircase_s] + [dict get $blocks cpu_noise_s]}]
set params_file [file join $params_dir model_params.txt]
set noise_in {}
foreach line [split [read [set f [open $params_file]]][close $f] "\n"] {
    regexp {^\s*noise_in\s+(\S+)} $line -> noise_in
}
if {![string is double -strict $noise_in] || $noise_in <= 0} {
    puts stderr "converter: no noise_in in $params_file"
    exit 1
}

# ---------------------------------------------------------------- input noise
# ngspice's devices are silent in a transient, so one Gaussian value of the
# estimated input-referred noise is added to the input for each
# conversion. It changes while stage 1 holds, and the model is given the
# same sequence.
proc gaussian {} {
    set u1 [expr {1.0 - rand()}]
    set u2 [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}
expr {srand($noise_seed)}
set noise {}
for {set m 0} {$m < $conversions} {incr m} {
    lappend noise [expr {$noise_in * [gaussian]}]
}
set noise_p [list "0 [expr {[lindex $noise 0] / 2.0}]"]
set noise_n [list "0 [expr {-[lindex $noise 0] / 2.0}]"]
for {set m 1} {$m < $conversions} {incr m} {
    set t0 [expr {($m - 1) * $period + $noise_at}]
    set t1 [expr {$t0 + 1e-9}]
    set before [expr {[lindex $noise [expr {$m - 1}]] / 2.0}]
    set after  [expr {[lindex $noise $m] / 2.0}]
    lappend noise_p "$t0 $before $t1 $after"
    lappend noise_n "$t0 [expr {-$before}] $t1 [expr {-$after}]"
}

# ---------------------------------------------------------------- settled start
# From the settled start every 64-sample record from the second input on
# was valid at all three corners (codes of the warm-up in the log), so two
# warm-up conversions are kept.
set settled_start {}
set read_vbn      {}
for {set stage 1} {$stage <= 8} {incr stage} {
    lappend settled_start ".param cmfb$stage = 0.68"
    lappend settled_start ".ic v(xadc.xs$stage.xcore.cmfb)=\{cmfb$stage\} v(xadc.r${stage}p)=0.9 v(xadc.r${stage}n)=0.9"
    lappend read_vbn "let vbn = v(xadc.xs$stage.xcore.vbn)"
    lappend read_vbn "alterparam cmfb$stage = \$&vbn"
}

# ---------------------------------------------------------------- deck
set deck [open [file join $work converter.sp] w]
puts $deck "* sibpipe converter, [expr {$conversions}] conversions at 5 MS/s
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$root/spice/refladder.spice\"
.include \"$root/spice/mdac_core.spice\"
.include \"$root/spice/mdac_stage.spice\"
.include \"$root/spice/flash2.spice\"
.include \"$root/spice/sibpipe.spice\"

* supplies, ideal at the pins
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references and input through 50 ohm
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
vvcm  vcm_s  0 0.9
rrefp refp_s refp 50
rrefn refn_s refn 50
rvcm  vcm_s  vcm  50
vinp vinp_s vinp_z sin(0.9 $amplitude $fin 0 0 0)
vinn vinn_s vinn_z sin(0.9 [expr {-$amplitude}] $fin 0 0 0)
vnoisep vinp_z 0 pwl([join $noise_p " "])
vnoisen vinn_z 0 pwl([join $noise_n " "])
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* clock, 1 ns edges through 50 ohm
vclk clk_s 0 pulse(0 {vddd} 0 1n 1n 99n 200n)
rclk clk_s clk 50

xadc vinp vinn refp refn vcm clk n1 n2
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l d7h d7l d8h d8l
+ t1 t2 t3 dclk vdda vddd 0 sibpipe

* ---------------------------------------------------------------- logic
* Reset is held low across the first clock edges, since a reset that is
* low from time zero gives the logic no edge.
vrst  rst_n   0 pwl(0 0 300n 0 301n {vddd})
vswap swap_en 0 {vddd}
vcal  cal_en  0 0
ain \[dclk rst_n swap_en cal_en d1l d1h d2l d2h d3l d3h d4l d4h d5l d5h d6l d6h d7l d7h d8l d8h t1 t2 t3\]
+ \[clk_d rst_d swap_d cal_d l1_d h1_d l2_d h2_d l3_d h3_d l4_d h4_d l5_d h5_d l6_d h6_d l7_d h7_d l8_d h8_d t0_d t1_d t2_d\] bridge_in
* d_cosim takes each vector from its most significant bit down
alogic \[t2_d t1_d t0_d h8_d l8_d h7_d l7_d h6_d l6_d h5_d l5_d h4_d l4_d h3_d l3_d h2_d l2_d h1_d l1_d cal_d swap_d rst_d clk_d\]
+ \[o11_d o10_d o9_d o8_d o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d valid_d n2_d n1_d\] logic
aout \[valid_d o0_d o1_d o2_d o3_d o4_d o5_d o6_d o7_d o8_d o9_d o10_d o11_d\]
+ \[valid o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11\] bridge_out
adrive \[n1_d n2_d\] \[n1_l n2_l\] bridge_drive
.model bridge_in    adc_bridge(in_low=0.8 in_high=1.0 rise_delay=100p fall_delay=100p)
.model logic        d_cosim(simulation=\"$cosim\" delay=500p)
.model bridge_out   dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model bridge_drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)

* swap bits through the logic's output cells
xbn1 n1_l 0 0 vddd vddd n1 sky130_fd_sc_hd__buf_2
xbn2 n2_l 0 0 vddd vddd n2 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- settled start
* Each stage starts with its outputs at vcm and its CMFB node at its own
* vbn, the charge that the refresh capacitors settle the sense capacitors
* to. The control block reads each vbn from an operating point first.
[join $settled_start "\n"]

* gear integration, since trapezoidal ringing at the latch outputs moves
* the comparator thresholds
*
* Device bypass skips a transistor whose terminal voltages have not moved
* since its last evaluation. That is most of the circuit between clock
* edges, and a 12-conversion check gave the same codes in a quarter less
* time.
.options klu method=gear bypass=1
.control
set num_threads=1

* ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE
* instance is present, which triples the steps after each clock edge. The
* default is restored, since the figures do not move with it.
set xtrtol=7

op
[join $read_vbn "\n"]
reset

save v(valid) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8) v(o9) v(o10) v(o11) i(vdda) i(vddd)
tran 1n $stop 0 $max_step
rusage traniter accept rejected
let code = v(o0) + 2*v(o1) + 4*v(o2) + 8*v(o3) + 16*v(o4) + 32*v(o5) + 64*v(o6) + 128*v(o7) + 256*v(o8) + 512*v(o9) + 1024*v(o10) - 2048*v(o11)
meas tran ia avg i(vdda) from=$record_from to=$record_to
meas tran id avg i(vddd) from=$record_from to=$record_to
echo \"supply_currents $&ia $&id\"
let k = 0
while k < $samples
  let at = (k + $first_read) * $period + $strobe
  let c = 1e9
  let w = 1e9
  meas tran c find code at=$&at
  meas tran w find v(valid) at=$&at
  echo \"sample $&k $&c $&w\"
  let k = k + 1
end

* codes of the warm-up, for the log only
let k = $latency
while k < $first_read
  let at = k * $period + $strobe
  let c = 1e9
  meas tran c find code at=$&at
  echo \"warmup $&k $&c\"
  let k = k + 1
end
.endc
.end"
close $deck

# ---------------------------------------------------------------- run
# bash's times gives the CPU seconds of ngspice, whatever else the machine runs.
set log [file join $work converter.log]
set status [catch {
    exec bash -c {cd "$1" && ngspice -b converter.sp > converter.log 2>&1; code=$?; times > cpu.txt; exit $code} bash $work
} message]
if {$status} {
    puts stderr "converter: ngspice failed, see $log"
    exit 1
}

set text [read [set f [open $log]]][close $f]
foreach pattern {{(?m)^Error} {(?m)^ERROR} {Timestep too small} {simulation\(s\) aborted}} {
    if {[regexp $pattern $text line]} {
        puts stderr "converter: ngspice reported a failure ($line), see $log"
        exit 1
    }
}

set cpu [read [set f [open [file join $work cpu.txt]]]][close $f]
set lines [split [string trim $cpu] "\n"]
if {[llength $lines] != 2 || ![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines 1] -> um us sm ss]} {
    puts stderr "converter: CPU time not read from '$cpu'"
    exit 1
}
set cpu_s [expr {60 * $um + $us + 60 * $sm + $ss}]

set counts {}
foreach {name pattern} {iterations {Transient iterations} accepted {Accepted timepoints} rejected {Rejected timepoints}} {
    if {![regexp "(?m)^$pattern = (\\d+)" $text -> count]} {
        puts stderr "converter: '$pattern' not found in $log"
        exit 1
    }
    dict set counts $name $count
}

# ---------------------------------------------------------------- record
if {![regexp {(?m)^supply_currents (\S+) (\S+)} $text -> ia id]} {
    puts stderr "converter: supply currents not found in $log"
    exit 1
}
set codes {}
foreach {- k code valid} [regexp -all -inline {(?m)^sample (\d+) (\S+) (\S+)} $text] {
    if {$code >= 1e8 || $valid >= 1e8} {
        puts stderr "converter: sample $k was not measured"
        exit 1
    }
    if {$valid < 0.5} {
        puts stderr "converter: sample $k read while valid was low"
        exit 1
    }
    lappend codes [expr {round($code)}]
}
if {[llength $codes] != $samples} {
    puts stderr "converter: [llength $codes] samples read, $samples expected"
    exit 1
}

set record [file join $work converter.rec]
exec $python [file join $root python sibpipe_enob.py] write $record --bin $signal_bin << [join $codes "\n"]
if {[catch {exec $python [file join $root python sibpipe_enob.py] measure $record} figures]} {
    puts stderr "converter: measurement failed: $figures"
    exit 1
}

# ---------------------------------------------------------------- model on the same record
# Sample m of the record is the input that stage 1 took in conversion
# warmup + m, with its noise value.
set inputs {}
for {set k 0} {$k < $samples} {incr k} {
    set m [expr {$warmup + $k}]
    set t [expr {$m * $period + $sample_at}]
    lappend inputs [expr {2.0 * $amplitude * sin(2.0 * acos(-1.0) * $fin * $t) + [lindex $noise $m]}]
}
set input_file [file join $work model_input.txt]
set f [open $input_file w]
puts $f [join $inputs "\n"]
close $f
set model_record [file join $work model.rec]
# The noise is already in the inputs, and the swap runs with the estimates
# at zero, as in the transistor run.
if {[catch {exec $model --params $params_file --input $input_file --mode swap --learn 0 --noise 0 \
        --bin $signal_bin --record $model_record} message]} {
    puts stderr "converter: model run failed: $message"
    exit 1
}
if {[catch {exec $python [file join $root python sibpipe_enob.py] measure $model_record} model_figures]} {
    puts stderr "converter: measurement of the model record failed: $model_figures"
    exit 1
}

# ---------------------------------------------------------------- figures
foreach name {sndr_db sfdr_db enob_bits} {
    if {![regexp "(?m)^$name = (\\S+)" $figures -> value]} {
        puts stderr "converter: $name missing from the measurement"
        exit 1
    }
    puts "$name = $value"
    if {![regexp "(?m)^$name = (\\S+)" $model_figures -> model_value]} {
        puts stderr "converter: $name missing from the model's measurement"
        exit 1
    }
    set model_fig($name) $model_value
    set transistor($name) $value
}
puts "model_sndr_db = $model_fig(sndr_db)"
puts "model_enob_bits = $model_fig(enob_bits)"
puts [format "enob_gap_bits = %.4f" [expr {abs($model_fig(enob_bits) - $transistor(enob_bits))}]]
puts [format "noise_in_uv = %.1f" [expr {1e6 * $noise_in}]]
set power_mw [expr {-1000.0 * ($vdda * $ia + $vddd * $id)}]
puts [format "power_mw = %.4f" $power_mw]
puts [format "cpu_min = %.2f" [expr {($cpu_s + $block_cpu_s) / 60.0}]]
puts [format "transient_cpu_min = %.2f" [expr {$cpu_s / 60.0}]]
puts [format "block_cpu_min = %.2f" [expr {$block_cpu_s / 60.0}]]
puts [format "cpu_s_per_conversion = %.3f" [expr {$cpu_s / $conversions}]]
puts [format "points_per_conversion = %.1f" [expr {double([dict get $counts accepted]) / $conversions}]]
puts [format "rejected_per_conversion = %.1f" [expr {double([dict get $counts rejected]) / $conversions}]]
puts [format "cpu_ms_per_iteration = %.2f" [expr {1000.0 * $cpu_s / [dict get $counts iterations]}]]
