s1_settle stage-1 residue settling after a full-scale step
* ------------------------------------------------------------------------
* s1_settle.sp   stage-1 end-of-hold error, both step polarities
* ------------------------------------------------------------------------
.include spice/mdac_core.spice
.include spice/refladder.spice

.options reltol=1e-5 klu

* ---------------------------------------------------------------- timing
* Two warm-up conversions are followed by the measured conversions, +0.6 V
* and then -0.6 V of residue. The clock stops low for tlong after each
* measured hold starts, so the hold runs on and shows its final value.
.param tlong  = 800n
.param tplus  = 400n
.param tminus = {tplus + 200n + tlong}
.param tstop  = {tminus + 200n + tlong}
.param vlogic = {vddd}
.param cmfbic = 0.65
.csparam tplus  = {tplus}
.csparam tminus = {tminus}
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
+ 200n 0 201n {vlogic} 300n {vlogic} 301n 0
+ {tplus} 0 {tplus+1n} {vlogic} {tplus+100n} {vlogic} {tplus+101n} 0
+ {tminus} 0 {tminus+1n} {vlogic} {tminus+100n} {vlogic} {tminus+101n} 0)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd vss clkgen

* ---------------------------------------------------------------- input and decision
* Full-scale input with D = +1, then the mirror image with D = -1. The
* input moves while stage 1 holds and the decision while it samples.
vinp inp_src 0 pwl(0 1.2 {tminus-50n} 1.2 {tminus-49n} 0.6)
rinp inp_src inp 50
vinn inn_src 0 pwl(0 0.6 {tminus-50n} 0.6 {tminus-49n} 1.2)
rinn inn_src inn 50
vdh dh_src 0 pwl(0 {vlogic} {tminus+50n} {vlogic} {tminus+51n} 0)
rdh dh_src dh 50
vdl dl_src 0 pwl(0 {vlogic} {tminus+50n} {vlogic} {tminus+51n} 0)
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
* refresh capacitors settle them to, so two warm-up conversions leave a
* common-mode error of a few millivolts. The control block reads vbn from
* an operating point first.
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmfb)={cmfbic}
.ic v(r2p)=0.9 v(r2n)=0.9 v(xs2.cmfb)={cmfbic}

.control
set num_threads=1
op
let x = v(xdut.vbn)
alterparam cmfbic = $&x
reset
save v(outp) v(outn) v(p2e) v(xdut.cmfb)
tran 0.1n $&tstop 0 0.5n
let vod = v(outp) - v(outn)
let half = vlogic/2

* stage-2 sampling instant, measured after the second clock edge
meas tran tsample when v(p2e)=$&half fall=2
let delay = tsample - 200n

* end of each measured hold against its final value
let tend = tplus + 200n + delay
let tfinal = tminus - 1n
meas tran vend_pos find vod at=$&tend
meas tran vfinal_pos find vod at=$&tfinal
let tend = tminus + 200n + delay
meas tran vend_neg find vod at=$&tend
meas tran vfinal_neg find vod at=$&tstop

let error_pos_mv = 1000*(vend_pos - vfinal_pos)
let error_neg_mv = 1000*(vend_neg - vfinal_neg)
let residue_pos_v = vfinal_pos
let residue_neg_v = vfinal_neg
let sample_delay_ns = 1e9*delay
meas tran cmfb_v find v(xdut.cmfb) at=$&tstop
meas tran outp_v find v(outp) at=$&tstop
meas tran outn_v find v(outn) at=$&tstop
let output_cm_v = (outp_v + outn_v)/2
print sample_delay_ns output_cm_v cmfb_v residue_pos_v residue_neg_v error_pos_mv error_neg_mv
let errors = vector(2)
let errors[0] = abs(error_pos_mv)
let errors[1] = abs(error_neg_mv)
let error_mv = vecmax(errors)
print error_mv
.endc
.end
