# ------------------------------------------------------------------------
# model_params.tcl   block runs that set the real-number model
# ------------------------------------------------------------------------
# Sourced by the command benches. model_params::run DIR simulates at the
# corner that signoff has set and writes DIR/model_params.txt and
# DIR/staircase.txt. A bench that calls it lists these cells:
#
#   ota_fc_s1 ota_fc_s2 ota_fc_s3 booster_n booster_p cmfb_sc tgate
#   strongarm bias_beta clkgen mdac_ctrl mdac_ctrl_fixed mdac_net s1_core

package require math::linearalgebra

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # ------------------------------------------------------------ staircase
    # Differential input levels of stage 1, four, three and four in its
    # decision segments. The end levels carry stage 1 to |u| = 0.92, stage
    # 2 to 0.83 and stage 3 to 0.67, past what a -0.5 dBFS sine reaches in
    # each, so that no fitted line is used outside its points. Every stage
    # input of an ideal chain stays 30 mV or more from the +/-0.15 V
    # thresholds.
    #
    # -0.1 V comes twice, after a small and after the largest step, to show
    # how well a run repeats itself. 0 V comes last because the vdda step
    # that follows disturbs the stage-2 and stage-3 holds of the conversion
    # before it, and its swapped pair there tells stages 2 and 3 nothing.
    variable levels {-0.575 -0.45 -0.33 -0.21 -0.1 0.1 0.21 0.33 0.45 0.575 -0.1 0}
    variable warmup        3
    variable pair_levels   {-0.21 0.21 0.45 0}
    variable supply_levels {-0.45 0.45}
    variable supply_step   0.02
    variable period        200e-9
    variable max_step      2n

    # Solver settings of the staircase. At reltol 1e-4 with device bypass
    # the fitted terms moved by up to 65 uV against a run at 1e-5 without
    # it (design notes, section 10.11).
    variable reltol        1e-5
    variable bypass        0

    # Each stage is read this long before the advanced phase falls that
    # ends its hold (or its sampling), ahead of the 4 mV kick of the next
    # stage's top-plate switches and comparators.
    variable read_early    0.5e-9

    # Error window of the settling tail, as fractions of the step
    variable tail_high     1e-2
    variable tail_low      1e-3

    # ------------------------------------------------------------ noise
    # The .noise sweep starts at 100 kHz, far above the servo paths
    # (1e12 H) that hold the charge of a hold state.
    variable noise_start   100k
    variable noise_stop    100g

    # Comparator threshold errors, mean +/- 3 sigma of the comparator
    # mismatch run before any trim, as first recorded once the comparator
    # bench set its own reltol. The table of Comparator, Threshold Ladder
    # and Bias, section 1, holds a later run's +20.2 and -27.0 mV.
    variable comp_hi       20.1e-3
    variable comp_lo      -26.7e-3
}

# ---------------------------------------------------------------- helpers
proc model_params::fail {message} {
    error "model_params: $message"
}

proc model_params::write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc model_params::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# ngspice in DIR. The CPU seconds come from bash's times, whatever else
# the machine runs.
proc model_params::ngspice {dir deck} {
    set log [file rootname $deck].log
    set cpu [file rootname $deck].cpu
    if {[catch {exec bash -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1; code=$?; times > "$4"; exit $code} \
            bash $dir $deck $log $cpu} message]} {
        fail "ngspice failed on $deck ($message), see [file join $dir $log]"
    }
    set text [read_text [file join $dir $log]]
    # A failed operating point that falls back on a transient one leaves
    # the latches metastable, so it fails the run too.
    foreach pattern {{(?m)^Error.*$} {(?m)^ERROR.*$} {(?m)^.*[Tt]imestep too small.*$}
                     {(?m)^.*simulation\(s\) aborted.*$} {(?m)^.*[Tt]ransient op.*$}
                     {(?m)^.*[Ss]ource stepping failed.*$}} {
        if {[regexp $pattern $text line]} {
            fail "ngspice reported '$line' on $deck, see [file join $dir $log]"
        }
    }
    set lines [split [string trim [read_text [file join $dir $cpu]]] "\n"]
    if {[llength $lines] != 2 || ![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines 1] -> um us sm ss]} {
        fail "CPU time not read from [file join $dir $cpu]"
    }
    return [list $text [expr {60 * $um + $us + 60 * $sm + $ss}]]
}

# Columns of a wrdata file written with one scale and vector names
proc model_params::read_columns {path} {
    set f [open $path]
    gets $f header
    set names [regexp -all -inline {\S+} $header]
    set columns [lrepeat [llength $names] {}]
    set count [llength $names]
    while {[gets $f line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {$values eq {}} continue
        if {[llength $values] != $count} {
            close $f
            fail "unparsed line '$line' in $path"
        }
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [lindex $values $i]
        }
    }
    close $f
    set table [dict create]
    foreach name $names column $columns {
        dict set table [string tolower $name] $column
    }
    return $table
}

proc model_params::column {table name} {
    if {![dict exists $table $name]} {
        fail "no vector $name in the transient's data"
    }
    return [dict get $table $name]
}

# Index of the last sample at or before t
proc model_params::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        fail "time $t outside the transient"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    return $low
}

proc model_params::value_at {times values t} {
    set i [locate $times $t]
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times where the values cross level in the given direction (rise or fall)
proc model_params::crossings {times values level direction} {
    set found {}
    set previous [lindex $values 0]
    set tprevious [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$tprevious + ($level - $previous) * ($t - $tprevious) / ($v - $previous)}]
        }
        set previous $v
        set tprevious $t
    }
    return $found
}

# The one crossing inside [from, to]
proc model_params::crossing_in {edges from to what} {
    set hits {}
    foreach t $edges {
        if {$t >= $from && $t <= $to} { lappend hits $t }
    }
    if {[llength $hits] != 1} {
        fail "[llength $hits] edges of $what between $from and $to s, one expected"
    }
    return [lindex $hits 0]
}

proc model_params::decision {high low threshold} {
    set h [expr {$high > $threshold}]
    set l [expr {$low > $threshold}]
    if {$h && $l} { return 1 }
    if {!$h && $l} { return 0 }
    if {!$h && !$l} { return -1 }
    fail "decision pair H = 1, L = 0 read"
}

# Least squares; rows are lists of regressors
proc model_params::least_squares {rows targets} {
    if {[llength $rows] < [llength [lindex $rows 0]]} {
        fail "[llength $rows] points for [llength [lindex $rows 0]] terms"
    }
    return [math::linearalgebra::leastSquaresSVD $rows $targets]
}

# ---------------------------------------------------------------- stage model
# The stage model of the model's parameter file, settling included
proc model_params::settle_error {step p} {
    set tau [dict get $p tau]
    set slew [dict get $p slew]
    set thold [dict get $p thold]
    if {abs($step) <= $slew * $tau} {
        return [expr {$step * exp(-$thold / $tau)}]
    }
    set ts [expr {abs($step) / $slew - $tau}]
    set sign [expr {$step < 0 ? -1.0 : 1.0}]
    return [expr {$sign * $slew * $tau * exp(-($thold - $ts) / $tau)}]
}

proc model_params::stage_residue {p x d n} {
    set vref [dict get $p vref]
    set dc [dict get $p dc]
    set ideal [expr {2.0 * $x * (1.0 + $n * $dc / 2.0) - $d * $vref * (1.0 + $n * $dc)}]
    set u [expr {$ideal / $vref}]
    set target [expr {$ideal + [dict get $p c0] + [dict get $p c1] * $u + $d * [dict get $p ref]}]
    return [expr {$target - [settle_error $target $p]}]
}

# Fits the linear terms that a short staircase resolves to the measured
# points {x d n r}: offset c0, gain error c1 (a term in u), the stage's own
# capacitor mismatch and its reference error (a term in D). The settling
# error that the model adds is taken back out of each measured residue
# first, from the previous pass. The span of u over the points is kept,
# since the model must not use the line outside it.
proc model_params::fit_stage {points p} {
    if {[llength $points] < 8} {
        fail "[llength $points] staircase points are too few for the fit"
    }
    set vref [dict get $p vref]

    # A stage that never swaps has its mismatch inside its gain and
    # reference terms, and a column of its own would make the fit singular.
    set swapped 0
    set decisions {}
    foreach point $points {
        lassign $point x d n
        if {$n < 0} { set swapped 1 }
        if {$d ni $decisions} { lappend decisions $d }
    }
    if {[llength $decisions] < 2} {
        fail "the points reach one decision only, so no reference term can be fitted"
    }

    dict set p c0 0.0
    dict set p c1 0.0
    dict set p dc 0.0
    dict set p ref 0.0
    for {set pass 0} {$pass < 20} {incr pass} {
        set rows {}
        set targets {}
        foreach point $points {
            lassign $point x d n r
            set dc [dict get $p dc]
            set ideal [expr {2.0 * $x - $d * $vref + $n * $dc * ($x - $d * $vref)}]
            set u [expr {$ideal / $vref}]
            set target [expr {$ideal + [dict get $p c0] + [dict get $p c1] * $u + $d * [dict get $p ref]}]
            set measured [expr {$r + [settle_error $target $p]}]
            set row [list 1.0 $u]
            if {$swapped} {
                lappend row [expr {$n * ($x - $d * $vref)}]
            }
            lappend row $d
            lappend rows $row
            lappend targets [expr {$measured - (2.0 * $x - $d * $vref)}]
        }
        set solution [least_squares $rows $targets]
        dict set p c0 [lindex $solution 0]
        dict set p c1 [lindex $solution 1]
        dict set p dc [expr {$swapped ? [lindex $solution 2] : 0.0}]
        dict set p ref [lindex $solution end]
    }

    set worst 0.0
    set low Inf
    set high -Inf
    foreach point $points {
        lassign $point x d n r
        set gap [expr {abs([stage_residue $p $x $d $n] - $r)}]
        if {$gap > $worst} { set worst $gap }
        set dc [dict get $p dc]
        set u [expr {(2.0 * $x * (1.0 + $n * $dc / 2.0) - $d * $vref * (1.0 + $n * $dc)) / $vref}]
        set low [expr {min($low, $u)}]
        set high [expr {max($high, $u)}]
    }
    dict set p fit_residual $worst
    dict set p u_low $low
    dict set p u_high $high
    return $p
}

# ---------------------------------------------------------------- segment figures
# A straight line through the N = +1 points of each decision segment,
# residue against the sampled input: its gain loss 1 - slope/2 and its
# value at x = 0. The D = 0 line gives the offset and each outer line a DAC
# level. A stage whose references are exact has a DAC level of vref times
# its own slope over 2, and the shortfall from that is the reference term
# that the segment shows, to be compared with the fitted one.
proc model_params::segment_lines {points vref} {
    set lines [dict create]
    foreach d {-1 0 1} {
        set rows {}
        set targets {}
        foreach point $points {
            lassign $point x dp n r
            if {$dp == $d && $n > 0} {
                lappend rows [list 1.0 $x]
                lappend targets $r
            }
        }
        if {[llength $rows] < 3} {
            fail "[llength $rows] points with N = +1 in the D = $d segment, at least 3 are needed"
        }
        lassign [least_squares $rows $targets] intercept slope
        dict set lines $d [dict create intercept $intercept slope $slope \
            gain_loss [expr {1.0 - $slope / 2.0}] count [llength $rows]]
    }
    set zero [dict get $lines 0 intercept]
    set dac_plus [expr {$zero - [dict get $lines 1 intercept]}]
    set dac_minus [expr {[dict get $lines -1 intercept] - $zero}]
    return [dict create lines $lines offset $zero dac_plus $dac_plus dac_minus $dac_minus \
        ref_plus [expr {$vref * [dict get $lines 1 slope] / 2.0 - $dac_plus}] \
        ref_minus [expr {$vref * [dict get $lines -1 slope] / 2.0 - $dac_minus}] \
        gain_loss [tcl::mathfunc::max {*}[lmap d {-1 0 1} {expr {abs([dict get $lines $d gain_loss])}}]]]
}

# Differences of the swapped pairs, each N = +1 point less its N = -1
# point at the same level, against one mismatch dC:
#   r(+1) - r(-1) - 2 (x(+1) - x(-1)) = dC (x(+1) + x(-1) - 2 D vref)
# Returns the fitted dC and the largest residual, V.
proc model_params::pair_fit {points vref} {
    set weights {}
    set targets {}
    foreach plus $points {
        lassign $plus level x d n r
        if {$n < 0} continue
        foreach minus $points {
            lassign $minus level_m x_m d_m n_m r_m
            if {$n_m > 0 || $level_m != $level} continue
            if {$d_m != $d} {
                fail "the swapped pair at $level V decided $d and $d_m"
            }
            lappend weights [expr {$x + $x_m - 2.0 * $d * $vref}]
            lappend targets [expr {$r - $r_m - 2.0 * ($x - $x_m)}]
        }
    }
    if {[llength $weights] < 2} {
        fail "[llength $weights] swapped pairs found, at least 2 are needed"
    }

    # One unknown, so the normal equation is a ratio of two dot products
    # (leastSquaresSVD takes no single-column matrix)
    set dc [expr {[math::linearalgebra::dotproduct $weights $targets] / [math::linearalgebra::dotproduct $weights $weights]}]
    set worst 0.0
    foreach weight $weights target $targets {
        set worst [expr {max($worst, abs($target - $dc * $weight))}]
    }
    return [dict create dc $dc residual $worst count [llength $weights]]
}

# ---------------------------------------------------------------- schedule
# One entry a conversion: {level N1 N2 kind}, kind one of warmup, stair,
# step (vdda rises) and supply (vdda raised, read). N2 follows N1, so each
# stage-2 input also comes once with each swap state.
proc model_params::schedule {} {
    variable levels
    variable warmup
    variable pair_levels
    variable supply_levels
    set plan {}
    for {set k 0} {$k < $warmup} {incr k} {
        lappend plan [list [lindex $levels 0] 1 1 warmup]
    }
    foreach level $levels {
        lappend plan [list $level 1 1 stair]
        if {$level in $pair_levels} {
            lappend plan [list $level -1 -1 stair]
        }
    }
    lappend plan [list [lindex $supply_levels 0] 1 1 step]
    foreach level $supply_levels {
        lappend plan [list $level 1 1 supply]
    }
    return $plan
}

# PWL of one value a conversion, changing at offset into each conversion
proc model_params::steps {values offset} {
    variable period
    set points [list 0 [lindex $values 0]]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set previous [lindex $values [expr {$k - 1}]]
        set value [lindex $values $k]
        if {$value != $previous} {
            set t [expr {$k * $period + $offset}]
            lappend points [format %.6g $t] $previous [format %.6g [expr {$t + 1e-9}]] $value
        }
    }
    return "pwl([join $points " "])"
}

# ---------------------------------------------------------------- staircase deck
proc model_params::staircase_deck {dir plan} {
    variable root
    variable period
    variable max_step
    variable supply_step
    variable reltol
    variable bypass
    global env

    set inp {}
    set inn {}
    set n1 {}
    set n2 {}
    set supply {}
    foreach entry $plan {
        lassign $entry level nbit1 nbit2 kind
        set raised [expr {$kind in {step supply}}]
        lappend inp [format %.6g [expr {0.9 + $level / 2.0}]]
        lappend inn [format %.6g [expr {0.9 - $level / 2.0}]]
        lappend n1 [expr {$nbit1 > 0 ? $env(SIGNOFF_VDDD) : 0}]
        lappend n2 [expr {$nbit2 > 0 ? $env(SIGNOFF_VDDD) : 0}]
        lappend supply [format %.6g [expr {$env(SIGNOFF_VDD) + $raised * $supply_step}]]
    }
    set conversions [llength $plan]
    set stop [expr {($conversions - 1) * $period + 2 * $period + 5e-9}]

    set settled_start {}
    set read_vbn {}
    for {set stage 1} {$stage <= 3} {incr stage} {
        lappend settled_start ".param cmfb$stage = 0.68"
        lappend settled_start ".ic v(xs$stage.xcore.cmfb)=\{cmfb$stage\} v(r${stage}p)=0.9 v(r${stage}n)=0.9"
        lappend read_vbn "let vbn = v(xs$stage.xcore.vbn)"
        lappend read_vbn "alterparam cmfb$stage = \$&vbn"
    }

    write_text [file join $dir staircase.sp] "* model parameters, staircase of stages 1 to 3
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$root/spice/refladder.spice\"
.include \"$root/spice/mdac_core.spice\"
.include \"$root/spice/mdac_stage.spice\"

* ---------------------------------------------------------------- supplies
* vdda rises by [expr {1000 * $supply_step}] mV while stage 1 samples, one conversion
* before the levels that are repeated for the supply coupling.
vdda vdda 0 [steps $supply 20e-9]
vddd vddd 0 {vddd}

* ---------------------------------------------------------------- references, 50 pF on die
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
vvcm  vcm_s  0 0.9
rrefp refp_s refp 50
rrefn refn_s refn 50
rvcm  vcm_s  vcm  50
xdrp refp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28
xdrn refn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28
xdcm vcm  0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28

* ---------------------------------------------------------------- input and clock
* Each level arrives once stage 1 samples, since a step while it holds
* couples into its residue through the open input switches (13 mV at tt).
vinp vinp_s 0 [steps $inp 10e-9]
vinn vinn_s 0 [steps $inn 10e-9]
rinp vinp_s vinp 50
rinn vinn_s vinn 50
vclk clk_s 0 pulse(0 {vddd} 0 1n 1n 99n 200n)
rclk clk_s clk 50

* ---------------------------------------------------------------- swap bits
* n1 changes after the rising edge and n2 after the falling edge, as the
* logic drives them, through the same output cells.
vn1 n1_l 0 [steps $n1 2e-9]
vn2 n2_l 0 [steps $n2 102e-9]
xbn1 n1_l 0 0 vddd vddd n1 sky130_fd_sc_hd__buf_2
xbn2 n2_l 0 0 vddd vddd n2 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- clock, bias, thresholds
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda 0 bias_beta
vib4 ib4 vdda 0
vib5 ib5 vdda 0
vib6 ib6 vdda 0
vib7 ib7 vdda 0
vib8 ib8 vdda 0
xlad refp refn t150p t75p tmid t75n t150n 0 refladder

* ---------------------------------------------------------------- stages 1 to 3
xs1 vinp vinn r1p r1n refp refn vcm vcmi ib1 t75p t75n
+ p1 p1b p1e p1eb p2 p2b n1 d1h d1l vdda vddd 0 mdac_s1
xs2 r1p r1n r2p r2n refp refn vcm vcmi ib2 t75p t75n
+ p2 p2b p2e p2eb p1 p1b n2 d2h d2l vdda vddd 0 mdac_s2
xs3 r2p r2n r3p r3n refp refn vcm vcmi ib3 t75p t75n
+ p1 p1b p1e p1eb p2 p2b vddd d3h d3l vdda vddd 0 mdac_s3

* ---------------------------------------------------------------- stage-4 input
xl4  r3p r3n refp refn vcm vcmi p2 p2b p2e p1 p1b vdda 0 q_stage_load
xk4h r3p r3n t75p t75n p2eb d4h d4hn vdda 0 strongarm
xk4l r3p r3n t75n t75p p2eb d4l d4ln vdda 0 strongarm

* ---------------------------------------------------------------- wire loads
cw1p r1p 0 10f
cw1n r1n 0 10f
cw2p r2p 0 10f
cw2n r2n 0 10f
cw3p r3p 0 10f
cw3n r3n 0 10f

* ---------------------------------------------------------------- settled start
[join $settled_start "\n"]

* The clock generator's delay cells force picosecond steps after every
* edge, and trtol=50 lets the step grow again sooner, as in the stage-1
* settling bench.
.options klu method=gear bypass=$bypass reltol=$reltol trtol=50
.control
set num_threads=1
op
[join $read_vbn "\n"]
reset

save v(vinp) v(vinn) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(refp) v(refn)
+ v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l) v(p1) v(p2) v(p1e) v(p2e)
+ v(xs1.xcore.sump) v(xs1.xcore.sumn) v(xs1.xcore.cmfb) v(xs2.xcore.sump) v(xs2.xcore.sumn) v(xs2.xcore.cmfb)
tran 0.1n [format %.6g $stop] 0 $max_step
rusage traniter accept rejected
let x1 = v(vinp) - v(vinn)
let r1 = v(r1p) - v(r1n)
let r2 = v(r2p) - v(r2n)
let r3 = v(r3p) - v(r3n)
let vref = v(refp) - v(refn)
let d1h = v(d1h)
let d1l = v(d1l)
let d2h = v(d2h)
let d2l = v(d2l)
let d3h = v(d3h)
let d3l = v(d3l)
let p1 = v(p1)
let p2 = v(p2)
let p1e = v(p1e)
let p2e = v(p2e)
let o1p = v(r1p)
let o1n = v(r1n)
let o2p = v(r2p)
let o2n = v(r2n)
let s1p = v(xs1.xcore.sump)
let s1n = v(xs1.xcore.sumn)
let m1 = v(xs1.xcore.cmfb)
let s2p = v(xs2.xcore.sump)
let s2n = v(xs2.xcore.sumn)
let m2 = v(xs2.xcore.cmfb)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata staircase.dat x1 r1 r2 r3 vref d1h d1l d2h d2l d3h d3l p1 p2 p1e p2e o1p o1n o2p o2n s1p s1n m1 s2p s2n m2
echo staircase done
.endc
.end
"
    return $conversions
}

# ---------------------------------------------------------------- staircase reading
# Each stage's sampled input, decision and residue at the end of its hold,
# the hold time, and the settling of its largest step.
proc model_params::read_staircase {dir plan} {
    variable period
    variable tail_high
    variable tail_low
    variable read_early
    global env

    set table [read_columns [file join $dir staircase.dat]]
    set times [column $table time]
    set half [expr {$env(SIGNOFF_VDDD) / 2.0}]
    set logic [expr {$env(SIGNOFF_VDD) / 2.0}]
    set edges [dict create]
    foreach phase {p1 p2 p1e p2e} {
        dict set edges $phase,rise [crossings $times [column $table $phase] $half rise]
        dict set edges $phase,fall [crossings $times [column $table $phase] $half fall]
    }

    # Stage K of conversion k holds from 200k + 100 (K - 1) + 100 ns on.
    # Odd stages hold on p2 and end as p2e falls, even stages on p1.
    # A stage-2 or stage-3 hold that runs into the conversion where vdda
    # steps is left out.
    set result [dict create points {} holds {} vref {}]
    set k 0
    foreach entry $plan {
        lassign $entry level nbit1 nbit2 kind
        set next [lindex $plan [expr {$k + 1}] 3]
        set t0 [expr {$k * $period}]
        set sample [expr {[crossing_in [dict get $edges p1e,fall] [expr {$t0 + 80e-9}] [expr {$t0 + 105e-9}] p1e] - $read_early}]
        set x [value_at $times [column $table x1] $sample]
        for {set stage 1} {$stage <= 3} {incr stage} {
            set shift [expr {$t0 + ($stage - 1) * $period / 2}]
            set hold [expr {$stage % 2 ? "p2" : "p1"}]
            set start [crossing_in [dict get $edges $hold,rise] [expr {$shift + 95e-9}] [expr {$shift + 115e-9}] $hold]
            set end [expr {[crossing_in [dict get $edges ${hold}e,fall] [expr {$shift + 180e-9}] [expr {$shift + 205e-9}] ${hold}e] - $read_early}]
            set r [value_at $times [column $table r$stage] $end]
            set n [expr {$stage == 1 ? $nbit1 : $stage == 2 ? $nbit2 : 1}]
            set read [expr {$kind in {stair supply} && !($stage > 1 && $next eq "step")}]
            if {$read} {
                set d [decision [value_at $times [column $table d${stage}h] $end] \
                                [value_at $times [column $table d${stage}l] $end] $logic]
                if {$stage == 1} {
                    dict lappend result vref [value_at $times [column $table vref] $end]
                }
                dict lappend result points [list $stage $level $x $d $n $r [expr {$kind eq "supply"}] $nbit1]
                dict lappend result holds [list $stage $k $start $end $r]
            }
            set x $r
        }
        incr k
    }

    # Settled node voltages of the two noise states, from the first
    # conversion at 0 V with N = +1: stage 1 at the end of its hold with
    # stage 2 sampling (clock low), and stage 2 at the end of its hold with
    # stage 1 sampling the next level (clock high)
    set k0 [lsearch -exact $plan [list 0 1 1 stair]]
    if {$k0 < 0} {
        fail "no conversion at 0 V in the staircase"
    }
    set t0 [expr {$k0 * $period}]
    set low [expr {[crossing_in [dict get $edges p2e,fall] [expr {$t0 + 180e-9}] [expr {$t0 + 205e-9}] p2e] - $read_early}]
    set high [expr {[crossing_in [dict get $edges p1e,fall] [expr {$t0 + 280e-9}] [expr {$t0 + 305e-9}] p1e] - $read_early}]
    foreach {state t} [list low $low high $high] {
        foreach name {o1p o1n o2p o2n s1p s1n m1 s2p s2n m2} {
            dict set result nodes $state $name [value_at $times [column $table $name] $t]
        }
    }

    # Settling of the largest step in hold of each stage
    set settling [dict create]
    for {set stage 1} {$stage <= 3} {incr stage} {
        set largest {}
        set thold {}
        foreach hold [dict get $result holds] {
            lassign $hold s k start end r
            if {$s != $stage} continue
            lappend thold [expr {$end - $start}]
            if {$largest eq {} || abs($r) > abs([lindex $largest 3])} {
                set largest [list $k $start $end $r]
            }
        }
        lassign $largest k start end r
        set values [column $table r$stage]
        set grid 0.1e-9
        set slew 0.0
        set samples {}
        for {set t $start} {$t <= $end} {set t [expr {$t + $grid}]} {
            lappend samples $t [value_at $times $values $t]
        }
        set span 10
        for {set i $span} {$i < [llength $samples] / 2 - $span} {incr i} {
            set before [lindex $samples [expr {2 * ($i - $span) + 1}]]
            set after [lindex $samples [expr {2 * ($i + $span) + 1}]]
            set rate [expr {abs($after - $before) / (2 * $span * $grid)}]
            if {$rate > $slew} { set slew $rate }
        }

        # Tail of the error, from its last time above tail_high of the step
        # to its first time under tail_low after that
        set high [expr {$tail_high * abs($r)}]
        set low [expr {$tail_low * abs($r)}]
        set from -1
        for {set i 0} {$i < [llength $samples] / 2} {incr i} {
            if {abs($r - [lindex $samples [expr {2 * $i + 1}]]) > $high} { set from $i }
        }
        set tail {}
        for {set i [expr {$from + 1}]} {$i < [llength $samples] / 2} {incr i} {
            set error [expr {abs($r - [lindex $samples [expr {2 * $i + 1}]])}]
            if {$error < $low} break
            lappend tail [list 1.0 [expr {1e9 * ([lindex $samples [expr {2 * $i}]] - $start)}]] [expr {log($error)}]
        }
        if {$from < 0 || [llength $tail] < 20} {
            fail "stage $stage: no settling tail in the hold of conversion $k"
        }
        set rows {}
        set targets {}
        foreach {row y} $tail {
            lappend rows $row
            lappend targets $y
        }
        set line [least_squares $rows $targets]
        if {[lindex $line 1] >= 0} {
            fail "stage $stage: settling tail does not fall"
        }
        set sum 0.0
        foreach t $thold { set sum [expr {$sum + $t}] }
        dict set settling $stage [dict create tau [expr {-1e-9 / [lindex $line 1]}] slew $slew \
            thold [expr {$sum / [llength $thold]}] step $r conversion $k]
    }
    dict set result settling $settling
    return $result
}

# ---------------------------------------------------------------- supply coupling
# Each raised conversion against the nominal one of the same level and swap
# state. The fitted model takes out the change of the stage's input.
proc model_params::supply_coupling {points stage p} {
    variable supply_step
    variable supply_levels
    set sum 0.0
    set count 0
    foreach raised $points {
        lassign $raised s level x d n r up
        if {$s != $stage || !$up} continue
        foreach nominal $points {
            lassign $nominal s0 level0 x0 d0 n0 r0 up0
            if {$s0 != $stage || $up0 || $level0 != $level || $n0 != $n || $d0 != $d} continue
            set model_change [expr {[stage_residue $p $x $d $n] - [stage_residue $p $x0 $d $n]}]
            set sum [expr {$sum + ($r - $r0 - $model_change) / $supply_step}]
            incr count
            break
        }
    }
    if {$count < [llength $supply_levels]} {
        fail "stage $stage: $count supply pairs found, [llength $supply_levels] expected"
    }
    return [expr {$sum / $count}]
}

# ---------------------------------------------------------------- files
proc model_params::write_staircase {path points} {
    set lines [list "# staircase.txt   stage inputs and residues of the transistor staircase" \
                    "# stage x_V D N r_V, at the end of each hold, written by benches/model_params.tcl"]
    foreach point $points {
        lassign $point stage level x d n r raised
        if {$raised} continue
        lappend lines [format "%d %+.9f %+d %+d %+.9f" $stage $x $d $n $r]
    }
    write_text $path "[join $lines \n]\n"
}

proc model_params::write_parameters {path values segments} {
    variable comp_hi
    variable comp_lo
    global env
    set lines {
        "# ------------------------------------------------------------------------"
        "# model_params.txt   parameters of the real-number model at one corner"
        "# ------------------------------------------------------------------------"
        "# Written by benches/model_params.tcl from transistor runs at this corner."
    }
    lappend lines [format "%-12s %s" corner $env(SIGNOFF_CORNER)]
    lappend lines [format "%-12s %s" temp $env(SIGNOFF_TEMP)]
    lappend lines [format "%-12s %s" vdd $env(SIGNOFF_VDD)]
    lappend lines [format "%-12s %.6f" vref [dict get $values vref]]
    for {set stage 1} {$stage <= 3} {incr stage} {
        set p [dict get $values s$stage]
        set segment [dict get $segments $stage]
        lappend lines "" "# stage $stage, fit residual [format %.2f [expr {1e6 * [dict get $p fit_residual]}]] uV"
        lappend lines [format "# segment lines: offset %+.1f uV, DAC levels %+.1f and %+.1f uV from vref" \
            [expr {1e6 * [dict get $segment offset]}] \
            [expr {1e6 * ([dict get $segment dac_plus] - [dict get $values vref])}] \
            [expr {1e6 * ([dict get $segment dac_minus] - [dict get $values vref])}]]
        lappend lines [format "# reference terms of the segments D = +1 and -1: %+.1f and %+.1f uV" \
            [expr {1e6 * [dict get $segment ref_plus]}] [expr {1e6 * [dict get $segment ref_minus]}]]
        lappend lines [format "# gain loss of the segments D = -1, 0, +1: %.0f, %.0f and %.0f ppm" \
            {*}[lmap d {-1 0 1} {expr {1e6 * [dict get $segment lines $d gain_loss]}}]]
        lappend lines [format "%-12s %+.6e" s${stage}_c0 [dict get $p c0]]
        lappend lines [format "%-12s %+.6e" s${stage}_c1 [dict get $p c1]]
        lappend lines [format "%-12s %+.6e" s${stage}_dc [dict get $p dc]]
        lappend lines [format "%-12s %+.6e" s${stage}_ref [dict get $p ref]]
        lappend lines [format "%-12s %+.6f" s${stage}_u_low [dict get $p u_low]]
        lappend lines [format "%-12s %+.6f" s${stage}_u_high [dict get $p u_high]]
        lappend lines [format "%-12s %.6e" s${stage}_tau [dict get $p tau]]
        lappend lines [format "%-12s %.6e" s${stage}_slew [dict get $p slew]]
        lappend lines [format "%-12s %.6e" s${stage}_thold [dict get $p thold]]
        lappend lines [format "%-12s %+.6e" s${stage}_supply [dict get $p supply]]
    }
    lappend lines "" \
        "# Estimates from .noise, input-referred rms, integrated from 100 kHz" \
        "# to 100 GHz. Stage 2 is referred back through stage 1's gain of 2," \
        "# and noise_s2 holds the stages after it too."
    foreach key {noise_in noise_s1 noise_s2} {
        lappend lines [format "%-12s %.6e" $key [dict get $values $key]]
    }
    set parts {}
    dict for {name value} [dict get $values noise_parts] {
        lappend parts [format "%s %.1f uV" $name [expr {1e6 * $value}]]
    }
    lappend lines "# from [join $parts {, }]"
    lappend lines "" \
        "# Comparator threshold errors, mean +/- 3 sigma of the comparator" \
        "# mismatch run before any trim (Comparator, Threshold Ladder and Bias," \
        "# section 1)"
    lappend lines [format "%-12s %+.6e" comp_hi $comp_hi]
    lappend lines [format "%-12s %+.6e" comp_lo $comp_lo]
    write_text $path "[join $lines \n]\n"
}

# ---------------------------------------------------------------- noise budget
# Input-referred rms noise from the five integrated .noise outputs (V rms):
#
#   s1_sampled  stage 1's sampled input, clock high
#   s1_hold     stage 1's output in hold, clock low
#   s2_sampled  stage 2's sampled input, clock low, which holds s1_hold too
#   s2_hold     stage 2's output in hold, clock high
#   s3_sampled  stage 3's sampled input, clock high, which holds s2_hold too
#
# The quarter-size stages from stage 3 on are counted as a geometric series
# of the s3_sampled term, each a further gain of 2 away. Stage 2 samples
# only the part of s1_hold inside its own bandwidth, so stage 1's hold part
# is the lower of the two, and stage 2's part is the rest of the total.
proc model_params::noise_budget {figures} {
    foreach name {s1_sampled s1_hold s2_sampled s2_hold s3_sampled} {
        set $name [dict get $figures $name]
    }
    set total [expr {sqrt($s1_sampled ** 2 + $s2_sampled ** 2 / 4.0 + $s3_sampled ** 2 / 16.0 * 4.0 / 3.0)}]
    set stage1 [expr {sqrt($s1_sampled ** 2 + min($s1_hold, $s2_sampled) ** 2 / 4.0)}]
    set stage2 [expr {sqrt($total ** 2 - $stage1 ** 2)}]
    return [dict create noise_in $total noise_s1 $stage1 noise_s2 $stage2 noise_parts $figures]
}

# ---------------------------------------------------------------- fits
# Reads staircase.dat in DIR and fits each stage. Returns the model's
# values, the points, the settled nodes of the noise states, and the
# segment lines of each stage and the pair fit of stage 1.
proc model_params::fit_staircase {dir plan} {
    set measured [read_staircase $dir $plan]
    set points [dict get $measured points]

    set sum 0.0
    foreach v [dict get $measured vref] { set sum [expr {$sum + $v}] }
    set vref [expr {$sum / [llength [dict get $measured vref]]}]
    set values [dict create vref $vref]

    set segments [dict create]
    for {set stage 1} {$stage <= 3} {incr stage} {
        set p [dict merge [dict create vref $vref] [dict get $measured settling $stage]]
        set stage_points {}
        set level_points {}
        foreach point $points {
            lassign $point s level x d n r raised
            if {$s != $stage || $raised} continue
            lappend stage_points [list $x $d $n $r]
            lappend level_points [list $level $x $d $n $r]
        }
        set p [fit_stage $stage_points $p]
        dict set p supply [supply_coupling $points $stage $p]
        dict set values s$stage $p
        dict set segments $stage [segment_lines $stage_points $vref]
        if {$stage == 1} {
            set pairs [pair_fit $level_points $vref]
        }
    }

    # The same level and swap state read twice. The change of each stage's
    # input, times two, is taken out of its residue's change.
    set repeat 0.0
    set seen [dict create]
    foreach point $points {
        lassign $point s level x d n r raised nbit1
        if {$raised} continue
        set key [list $s $level $nbit1]
        set error [expr {$r - 2.0 * $x}]
        if {[dict exists $seen $key]} {
            set repeat [expr {max($repeat, abs($error - [dict get $seen $key]))}]
        } else {
            dict set seen $key $error
        }
    }
    return [dict create values $values points $points nodes [dict get $measured nodes] \
        segments $segments pairs $pairs repeat $repeat]
}

# ---------------------------------------------------------------- run
# Returns a dict of what a bench may print: the largest fit residual of
# stages 1 and 2, stage 1's gain loss and pair residual, the largest change
# of a repeated level, the segment lines and fitted values of every stage,
# and the CPU seconds of the runs.
proc model_params::run {dir} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    file mkdir $dir

    # staircase transient
    set plan [schedule]
    staircase_deck $dir $plan
    lassign [ngspice $dir staircase.sp] log cpu_staircase
    if {![regexp {(?m)^staircase done} $log]} {
        fail "the staircase run did not finish, see [file join $dir staircase.log]"
    }
    set fitted [fit_staircase $dir $plan]
    set values [dict get $fitted values]
    set worst [expr {max([dict get $values s1 fit_residual], [dict get $values s2 fit_residual])}]

    # noise
    set noise [noise_estimate $dir [dict get $fitted nodes]]
    set values [dict merge $values [noise_budget [dict get $noise figures]]]

    write_staircase [file join $dir staircase.txt] [dict get $fitted points]
    write_parameters [file join $dir model_params.txt] $values [dict get $fitted segments]
    return [dict create fit_residual_uv [expr {1e6 * $worst}] \
        gain_loss_ppm [expr {1e6 * [dict get $fitted segments 1 gain_loss]}] \
        pair_residual_uv [expr {1e6 * [dict get $fitted pairs residual]}] \
        pair_dc [dict get $fitted pairs dc] segments [dict get $fitted segments] \
        repeat_gap_uv [expr {1e6 * [dict get $fitted repeat]}] \
        cpu_staircase_s $cpu_staircase cpu_noise_s [dict get $noise cpu] values $values]
}

# ---------------------------------------------------------------- noise
# A copy of one .subckt with nets brought out as extra ports
proc model_params::probed_subckt {text name copy nets} {
    set lines {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set line [join [list .subckt $copy {*}[lrange $words 2 end] {*}$nets] " "]
        } elseif {$inside && $key eq ".ends"} {
            lappend lines ".ends $copy"
            set body [join [lrange $lines 1 end-1] " "]
            foreach net $nets {
                if {$net ni [regexp -all -inline {\S+} $body]} {
                    fail "no net $net in $name"
                }
            }
            return [join $lines "\n"]
        }
        if {$inside} { lappend lines $line }
    }
    fail "no complete .subckt $name"
}

# Control lines that print the operating point kept by the last .noise,
# the plot made just before its two noise plots
proc model_params::state_check {state} {
    return [join [list \
        "set last = none" "set second = none" "set third = none" \
        "foreach name \$plots" "  set third = \$second" "  set second = \$last" "  set last = \$name" "end" \
        "setplot \$third" \
        "let m1_op = v(m1)" "let m2_op = v(m2)" "let out1_op = v(r1p) - v(r1n)" "let out2_op = v(r2p) - v(r2n)" \
        "echo \"state $state \$&m1_op \$&m2_op \$&out1_op \$&out2_op\"" \
        "setplot \$last"] "\n"]
}

# Two DC states of the chain, clock high (stage 1 samples, stage 2 holds)
# and clock low (stage 1 holds, stage 2 samples). Each holding stage keeps
# the charge of its summing nodes, and each stage that of its CMFB node,
# through a servo path from its outputs: 1 ohm, 1e12 H and a source at the
# settled difference from the staircase, as in the loop benches. The
# sampled noise of a stage is that of its capacitors' bottom plates less
# their top plate, which is the input that the stage takes.
proc model_params::noise_estimate {dir nodes} {
    variable root
    variable noise_start
    variable noise_stop
    global env

    # The extracted core is flat, with the bottom plates as nets of its own
    # (xnet_bap), while the schematic core keeps them inside its switch
    # network, where a hierarchical name reaches them.
    set netlist [read_text $env(SIGNOFF_NETLIST)]
    if {[regexp {\mxnet_bap\M} $netlist]} {
        set cores [probed_subckt $netlist s1_core s1_core_noise \
            {sump sumn cmfb xnet_bap xnet_bbp xnet_ban xnet_bbn}]
        set plates "b1ap b1bp b1an b1bn"
        set sampled1 "(v(b1ap) + v(b1bp))/2 - v(s1p) - (v(b1an) + v(b1bn))/2 + v(s1n)"
    } else {
        set cores [probed_subckt $netlist s1_core s1_core_noise {sump sumn cmfb}]
        set plates ""
        set sampled1 "(v(xs1.xnet.bap) + v(xs1.xnet.bbp))/2 - v(s1p) - (v(xs1.xnet.ban) + v(xs1.xnet.bbn))/2 + v(s1n)"
    }
    append cores "\n\n" [probed_subckt [read_text [file join $root spice mdac_core.spice]] s2_core s2_core_noise \
        {sump sumn cmfb}]
    write_text [file join $dir noise_cores.spice] "$cores\n"

    set controls {a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb}
    set ctl1 [join [lmap c $controls {string cat ${c}1}] " "]
    set ctl2 [join [lmap c $controls {string cat ${c}2}] " "]

    # servo sources of each state, stage 1 then stage 2
    set servo {}
    foreach {state clock hold sample} {high {vddd} 2 1 low 0 1 2} {
        set lines [list "alter vclk dc = [expr {$clock eq "0" ? 0 : $env(SIGNOFF_VDDD)}]"]
        foreach stage [list $hold $sample] {
            set op [dict get $nodes $state o${stage}p]
            set on [dict get $nodes $state o${stage}n]
            set sp [dict get $nodes $state s${stage}p]
            set sn [dict get $nodes $state s${stage}n]
            set cm [dict get $nodes $state m${stage}]
            set path [expr {$stage == $hold ? 1 : 1e15}]
            lappend lines "alter rsp$stage = $path" "alter rsn$stage = $path" \
                          "alter rcp$stage = 1" "alter rcn$stage = 1"
            lappend lines [format "alter vsp$stage dc = %.9g" [expr {$op - $sp}]]
            lappend lines [format "alter vsn$stage dc = %.9g" [expr {$on - $sn}]]
            lappend lines [format "alter vcp$stage dc = %.9g" [expr {$op - $cm}]]
            lappend lines [format "alter vcn$stage dc = %.9g" [expr {$on - $cm}]]
        }
        dict set servo $state [join $lines "\n"]
    }

    set sweep "dec 10 $noise_start $noise_stop"
    set paths {}
    foreach stage {1 2} {
        foreach {name out node} {sp p s sn n s cp p m cn n m} {
            set target [expr {$node eq "s" ? "s${stage}$out" : "m$stage"}]
            lappend paths "r$name$stage r$stage$out t$name$stage 1e15" \
                          "l$name$stage t$name$stage u$name$stage 1e12" \
                          "v$name$stage u$name$stage $target 0"
        }
    }

    write_text [file join $dir noise.sp] "* model parameters, noise of stages 1 and 2
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$root/spice/mdac_core.spice\"
.include \"[file join $dir noise_cores.spice]\"

* ---------------------------------------------------------------- supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
vvcm  vcm_s  0 0.9
rrefp refp_s refp 50
rrefn refn_s refn 50
rvcm  vcm_s  vcm  50
xdrp refp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28
xdrn refn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28
xdcm vcm  0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28

* ---------------------------------------------------------------- input, clock, bias
vinp vinp_s 0 dc 0.9 ac 1
vinn vinn_s 0 0.9
rinp vinp_s vinp 50
rinn vinn_s vinn 50
vclk clk_s 0 0
rclk clk_s clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda 0 bias_beta
vib3 ib3 vdda 0
vib4 ib4 vdda 0
vib5 ib5 vdda 0
vib6 ib6 vdda 0
vib7 ib7 vdda 0
vib8 ib8 vdda 0

* ---------------------------------------------------------------- decisions, D = 0 and N = +1
vdh dh_s 0 0
vdl dl_s 0 {vddd}
rdh dh_s dh 50
rdl dl_s dl 50

* ---------------------------------------------------------------- stages 1 and 2, stage-3 input
xc1 p2 vddd dh dl $ctl1 vddd 0 mdac_ctrl
xs1 vinp vinn r1p r1n refp refn vcm vcmi ib1 p1 p1b p1e p2 p2b
+ $ctl1 vdda 0 s1p s1n m1 $plates s1_core_noise
xc2 p1 vddd dh dl $ctl2 vddd 0 mdac_ctrl
xs2 r1p r1n r2p r2n refp refn vcm vcmi ib2 p2 p2b p2e p1 p1b
+ $ctl2 vdda 0 s2p s2n m2 s2_core_noise
xl3 r2p r2n refp refn vcm vcmi p1 p1b p1e p2 p2b vdda 0 q_stage_load
cw1p r1p 0 10f
cw1n r1n 0 10f
cw2p r2p 0 10f
cw2n r2n 0 10f

* ---------------------------------------------------------------- servo paths
* The control block sets each path to 1 ohm or 1e15 ohm and its source
* to the settled difference of the state.
[join $paths "\n"]

* ---------------------------------------------------------------- sampled inputs
bq1 q1 0 v = $sampled1
bq2 q2 0 v = (v(xs2.xnet.bap) + v(xs2.xnet.bbp))/2 - v(s2p) - (v(xs2.xnet.ban) + v(xs2.xnet.bbn))/2 + v(s2n)
bq3 q3 0 v = (v(xl3.xnet.bap) + v(xl3.xnet.bbp))/2 - v(xl3.sump) - (v(xl3.xnet.ban) + v(xl3.xnet.bbn))/2 + v(xl3.sumn)

* Node shunts give the nodes that only capacitors reach a DC path. Each
* .noise keeps its operating point as a plot, which the control block
* reads to check the state against the staircase.
.options rshunt=1e12 keepopinfo
.control
set num_threads=1

* clock high
[dict get $servo high]
noise v(q1) vinp $sweep
let n = onoise_total
echo \"noise s1_sampled $&n\"
[state_check high]
noise v(r2p, r2n) vinp $sweep
let n = onoise_total
echo \"noise s2_hold $&n\"
noise v(q3) vinp $sweep
let n = onoise_total
echo \"noise s3_sampled $&n\"

* clock low
[dict get $servo low]
noise v(q2) vinp $sweep
let n = onoise_total
echo \"noise s2_sampled $&n\"
[state_check low]
noise v(r1p, r1n) vinp $sweep
let n = onoise_total
echo \"noise s1_hold $&n\"
.endc
.end
"
    lassign [ngspice $dir noise.sp] log cpu

    # The CMFB nodes and the held outputs against the staircase
    foreach state {high low} {
        set pattern "(?m)^state $state (\\S+) (\\S+) (\\S+) (\\S+)\\s*$"
        if {![regexp $pattern $log -> m1 m2 out1 out2]} {
            fail "operating point of state $state missing from [file join $dir noise.log]"
        }
        foreach {name value} [list m1 $m1 m2 $m2] {
            set gap [expr {abs($value - [dict get $nodes $state $name])}]
            if {$gap > 10e-3} {
                fail "node $name of state $state is [format %.1f [expr {1e3 * $gap}]] mV from the staircase's"
            }
        }
        foreach {stage value} [list 1 $out1 2 $out2] {
            set settled [expr {[dict get $nodes $state o${stage}p] - [dict get $nodes $state o${stage}n]}]
            if {abs($value - $settled) > 10e-3} {
                fail "stage-$stage output of state $state is [format %.1f [expr {1e3 * ($value - $settled)}]] mV from the staircase's"
            }
        }
    }

    set figures [dict create]
    foreach name {s1_sampled s2_hold s3_sampled s2_sampled s1_hold} {
        if {![regexp "(?m)^noise $name (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            fail "$name missing from [file join $dir noise.log]"
        }
        dict set figures $name $value
    }
    return [dict create figures $figures cpu $cpu]
}
