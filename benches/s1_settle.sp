s1_settle stage-1 residue settling after a full-scale step
* ------------------------------------------------------------------------
* s1_settle.sp   stage-1 end-of-hold error, both step polarities
* ------------------------------------------------------------------------
.include spice/mdac_core.spice
.include spice/refladder.spice

.options reltol=1e-5 klu trtol=50

* reltol stays at 1e-5 for the residue. The clock generator's delay cells
* then force picosecond steps after every edge, and trtol=50 lets the
* step grow again sooner. Against the default trtol the error moved by
* 2 uV (tt, -40 C), and the run took less than half the time.

* ---------------------------------------------------------------- timing
* Each polarity has its own run. One warm-up conversion with the same
* input and decision leaves the stage in its periodic state, and the second
* conversion is measured. A second warm-up conversion moved the error by
* under 4 uV at ss, -40 C. The clock then stops low for tlong, so that hold
* runs on and shows its final value, 250 ns after the step.
.param tlong  = 150n
.param tmeas  = 200n
.param tstop  = {tmeas + 200n + tlong}
.param vlogic = {vddd}
.param pol    = 1
.param cmfbic = 0.65
.csparam tmeas  = {tmeas}
.csparam tstop  = {tstop}
.csparam vlogic = {vlogic}

* ---------------------------------------------------------------- supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss  vss  0 0

* ---------------------------------------------------------------- references
* 50 pF of MIM on each reference and on vcm
vrefp  refp_src  0     1.2
rrefp  refp_src  refp  50
xdrefp refp vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vrefn  refn_src  0     0.6
rrefn  refn_src  refn  50
xdrefn refn vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vvcm   vcm_src   0     0.9
rvcm   vcm_src   vcm   50
xdvcm  vcm  vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
xlad refp refn t150p t75p tmid t75n t150n vss refladder

* ---------------------------------------------------------------- clock
vclk clk_src 0 pwl(0 0 1n {vlogic} 100n {vlogic} 101n 0
+ {tmeas} 0 {tmeas+1n} {vlogic} {tmeas+100n} {vlogic} {tmeas+101n} 0)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd vss clkgen

* ---------------------------------------------------------------- input and decision
* Full-scale input with D = +1 gives +0.6 V of residue, and its mirror
* image with D = -1 gives -0.6 V.
vinp inp_src 0 {0.9 + 0.3*pol}
rinp inp_src inp 50
vinn inn_src 0 {0.9 - 0.3*pol}
rinn inn_src inn 50
vdh dh_src 0 {vlogic*(1 + pol)/2}
rdh dh_src dh 50
vdl dl_src 0 {vlogic*(1 + pol)/2}
rdl dl_src dl 50

* ---------------------------------------------------------------- bias
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda vss bias_beta
vib3 ib3 vdda 0
vib4 ib4 vdda 0
vib5 ib5 vdda 0
vib6 ib6 vdda 0
vib7 ib7 vdda 0
vib8 ib8 vdda 0

* ---------------------------------------------------------------- stage 1
xctl p2 vddd dh dl a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb
+ vddd vss mdac_ctrl
xdut inp inn outp outn refp refn vcm vcmi ib1 p1 p1b p1e p2 p2b
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss s1_core

* ---------------------------------------------------------------- stage-2 load
* Stage 2 holds with D = 0 while stage 1 samples. Its switch controls are
* idle while stage 1 holds, so they come straight from the phases.
xs2 outp outn r2p r2n refp refn vcm vcmi ib2 p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss s2_core
xk2h outp outn t75p t75n p2eb d2h d2hn vdda vss strongarm
xk2l outp outn t75n t75p p2eb d2l d2ln vdda vss strongarm
cwop outp vss 10f
cwon outn vss 10f

* ---------------------------------------------------------------- CMFB start
* The CMFB capacitors start charged to vcm less vbn, the charge that the
* refresh capacitors settle them to, so the warm-up conversion leaves a
* common-mode error of a few millivolts. The control block reads vbn from
* an operating point first.
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmfb)={cmfbic}
.ic v(r2p)=0.9 v(r2n)=0.9 v(xs2.cmfb)={cmfbic}

.control
set num_threads=1
op
let x = v(xdut.vbn)
alterparam cmfbic = $&x
let half = vlogic/2
set vhalf = "$&half"

* +0.6 V run
alterparam pol = 1
reset
save v(outp) v(outn) v(p2e)
tran 0.1n $&tstop 0 2n
let vod = v(outp) - v(outn)
meas tran tsample_pos when v(p2e)=$vhalf fall=2
let tend = tmeas + tsample_pos
meas tran vend_pos find vod at=$&tend
meas tran vfinal_pos find vod at=$&tstop
meas tran outp_pos find v(outp) at=$&tstop
meas tran outn_pos find v(outn) at=$&tstop
let step_error = 1000*(vend_pos - vfinal_pos)
let cm_v = (outp_pos + outn_pos)/2
let delay_ns = 1e9*(tsample_pos - 200n)
set error_pos = "$&step_error"
set residue_pos = "$&vfinal_pos"
set cm_pos = "$&cm_v"
set delay_pos = "$&delay_ns"

* -0.6 V run
alterparam pol = -1
reset
save v(outp) v(outn) v(p2e)
tran 0.1n $&tstop 0 2n
let vod = v(outp) - v(outn)
meas tran tsample_neg when v(p2e)=$vhalf fall=2
let tend = tmeas + tsample_neg
meas tran vend_neg find vod at=$&tend
meas tran vfinal_neg find vod at=$&tstop
meas tran outp_neg find v(outp) at=$&tstop
meas tran outn_neg find v(outn) at=$&tstop
let step_error = 1000*(vend_neg - vfinal_neg)
let cm_v = (outp_neg + outn_neg)/2
set error_neg = "$&step_error"
set residue_neg = "$&vfinal_neg"
set cm_neg = "$&cm_v"

* ---- figures
let error_pos_mv = $error_pos
let error_neg_mv = $error_neg
let residue_pos_v = $residue_pos
let residue_neg_v = $residue_neg
let output_cm_pos_v = $cm_pos
let output_cm_neg_v = $cm_neg
let sample_delay_ns = $delay_pos
print sample_delay_ns output_cm_pos_v output_cm_neg_v residue_pos_v residue_neg_v error_pos_mv error_neg_mv
let errors = vector(2)
let errors[0] = abs(error_pos_mv)
let errors[1] = abs(error_neg_mv)
let error_mv = vecmax(errors)
print error_mv

* CPU of this run, for the CI summary
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
