s1_core_residue settled residue of the drawn stage-1 core alone
* ------------------------------------------------------------------------
* s1_core_residue.sp   settled residue of the stage-1 core, no other cell
* ------------------------------------------------------------------------
.options reltol=1e-5 klu

* ---------------------------------------------------------------- timing
* Phases of one 200 ns conversion, sampling first. pse opens 3 ns before
* ps, and 4 ns separate the phases.
.param tconv  = 200n
.param nconv  = 6
.param tstop  = {nconv * tconv}
.param vlogic = {vddd}
.csparam tconv = {tconv}
.csparam tstop = {tstop}

* ---------------------------------------------------------------- supplies
vdda vdda 0 {vdd}
vddd vlogic 0 {vlogic}
vss  vss  0 0

* ---------------------------------------------------------------- references and bias
* 50 ohm sources with 50 pF of MIM each, as on the die; ibias and vcmi
* stand for the bias block.
vrefp  refp_src  0     1.2
rrefp  refp_src  refp  50
xdrefp refp vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vrefn  refn_src  0     0.6
rrefn  refn_src  refn  50
xdrefn refn vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vvcm   vcm_src   0     0.9
rvcm   vcm_src   vcm   50
xdvcm  vcm  vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vvcmi  vcmi_src  0     0.5
rvcmi  vcmi_src  vcmi  1k
xdvcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
iib    ibias vss 10u

* Gmin stepping alone can settle the bias diode stack with ibias at
* megavolts, which stops the transient at its first point, so the
* operating point starts from a guess near the diode's voltage.
.nodeset v(ibias)=0.8

* ---------------------------------------------------------------- phases
vps  ps_src  0 pulse(0 {vlogic} 2n 1n 1n 93n {tconv})
vpsb psb_src 0 pulse({vlogic} 0 2n 1n 1n 93n {tconv})
vpse pse_src 0 pulse(0 {vlogic} 2n 1n 1n 90n {tconv})
vph  ph_src  0 pulse(0 {vlogic} 100n 1n 1n 95n {tconv})
vphb phb_src 0 pulse({vlogic} 0 100n 1n 1n 95n {tconv})
rps  ps_src  ps  50
rpsb psb_src psb 50
rpse pse_src pse 50
rph  ph_src  ph  50
rphb phb_src phb 50

* ---------------------------------------------------------------- input and decision
* Full-scale input, +0.6 V differential, with D = +1 and N = +1: cap a is
* fed back and cap b goes to the positive reference, so the residue is
* 2 x 0.6 - 0.6 = 0.6 V.
vinp inp_src 0 1.2
rinp inp_src inp 50
vinn inn_src 0 0.6
rinn inn_src inn 50

* ---------------------------------------------------------------- stage 1
xdut inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ ph phb vss vlogic vss vlogic vss vlogic vss vlogic ph phb vss vlogic vss vlogic
+ vdda vss s1_core

* ---------------------------------------------------------------- stage-2 load
* Sampling capacitors and input switches of stage 2, 0.5 pF a side
xlp outp vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xln outn vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1

* ---------------------------------------------------------------- CMFB start
* The CMFB capacitors start charged to vcm less vbn, as in the settling
* bench, so the common mode is settled within the run.
.param cmfbic = 0.65
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmfb)={cmfbic}

.control
set num_threads=1
op
let x = v(xdut.vbn)
alterparam cmfbic = $&x
reset
save v(outp) v(outn)
tran 0.1n $&tstop 0 0.5n
let vod = v(outp) - v(outn)
let tend = tstop - 5n
let tlast = tend - tconv
meas tran residue_v find vod at=$&tend
meas tran residue_last_v find vod at=$&tlast
meas tran outp_v find v(outp) at=$&tend
meas tran outn_v find v(outn) at=$&tend
let output_cm_v = (outp_v + outn_v)/2
let drift_mv = 1000*abs(residue_v - residue_last_v)
print residue_v output_cm_v drift_mv

* CPU of this run, for the CI summary
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
