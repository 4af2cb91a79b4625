s1_loop stage-1 differential and common-mode loop gain in hold
* ------------------------------------------------------------------------
* s1_loop.sp   stage-1 hold-loop margins, A0 and crossover
* ------------------------------------------------------------------------
* Written by benches/gen_loop.py. Edit the script, not this deck.
.include spice/mdac_core.spice
.include spice/refladder.spice

* Every node gets 1 Tohm to ground, so that the floating nodes of the
* loads and of the cores that sample have a DC path and the operating
* point converges. It moves a summing node by under 1 uV in a hold.
.options klu rshunt=1e12

* ---------------------------------------------------------------- operating states
* Three warm-up conversions at D = 0, then D = +1 and D = -1. The end of
* each of the last three holds gives an operating point, with the residue
* at 0, -0.6 and +0.6 V.
.param tstop  = 1000n
.param vlogic = {vddd}
.param clkdc  = 0
.param rservo = 1e15
.param dhdc_c1 = 0 dldc_c1 = {vddd}
.param osp_c1 = 0 osn_c1 = 0 ocp_c1 = 0 ocn_c1 = 0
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
* The DC level of every driven logic input sets the hold state for the
* AC operating point, and the transient uses the waveforms.
vclk clk_src 0 dc {clkdc} pulse(0 {vlogic} 0 1n 1n 99n 200n)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd vss clkgen

* ---------------------------------------------------------------- bias
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda vss bias_beta
vib5 ib5 vdda 0
vib6 ib6 vdda 0
vib7 ib7 vdda 0
vib8 ib8 vdda 0

* ---------------------------------------------------------------- stage input at mid-scale
vin_c1p in_c1p_src 0 0.9
rin_c1p in_c1p_src in_c1p 50
vin_c1n in_c1n_src 0 0.9
rin_c1n in_c1n_src in_c1n 50

* ---------------------------------------------------------------- s1_core as drawn, for comparison with its copy
xctl p2 vddd dh_c1 dl_c1 a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb
+ vddd vss mdac_ctrl
xdut in_c1p in_c1n outp outn refp refn vcm vcmi ib1 p1 p1b p1e p2 p2b
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss s1_core
xs2 outp outn r2p r2n refp refn vcm vcmi ib2 p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss s2_core
xk2h outp outn t75p t75n p2eb d2h d2hn vdda vss strongarm
xk2l outp outn t75n t75p p2eb d2l d2ln vdda vss strongarm
cwop outp vss 10f
cwon outn vss 10f

* ---------------------------------------------------------------- probed copies
* Each copy is built from the cells of its core, with the loops opened
* in the testbench. vdp and vdn sit between the summing nodes and the
* OTA inputs, vcb between the CMFB capacitors and the CMFB gate, and the
* current sources inject on the capacitor side. A voltage run and a
* current run give Middlebrook's return ratio, which holds whatever the
* impedances at the break.
*
* The summing nodes and the CMFB node hold charge in hold, so they have
* no DC level of their own. Each gets a 100 Mohm path from its output
* with a source at the settled difference, which restores that charge in
* the operating point. From 1 MHz up these paths carry under 3 % of the
* capacitor current, so the crossover is unaffected. They are open
* (1e15 ohm) during the transient.
* ---------------------------------------------------------------- copy c1
vdh_c1 dh_c1_src 0 dc {dhdc_c1} pwl(0 0 650n 0 651n {vlogic} 850n {vlogic} 851n 0)
rdh_c1 dh_c1_src dh_c1 50
vdl_c1 dl_c1_src 0 dc {dldc_c1} pwl(0 {vlogic} 850n {vlogic} 851n 0)
rdl_c1 dl_c1_src dl_c1 50
xctl_c1 p2 vddd dh_c1 dl_c1 a_fb_c1 a_fbb_c1 a_p_c1 a_pb_c1 a_z_c1 a_zb_c1 a_m_c1 a_mb_c1 b_fb_c1 b_fbb_c1 b_p_c1 b_pb_c1 b_z_c1 b_zb_c1 b_m_c1 b_mb_c1
+ vddd vss mdac_ctrl
xnet_c1 in_c1p in_c1n op_c1 on_c1 sp_c1 sn_c1 refp refn vcm vcmi p1 p1b p1e p2 p2b
+ a_fb_c1 a_fbb_c1 a_p_c1 a_pb_c1 a_z_c1 a_zb_c1 a_m_c1 a_mb_c1 b_fb_c1 b_fbb_c1 b_p_c1 b_pb_c1 b_z_c1 b_zb_c1 b_m_c1 b_mb_c1 vdda vss
+ mdac_net cw=15.66 nin=10 nfb=3 nref=2 nsh=2 wtop=4 wtoph=2
xota_c1 gn_c1 gp_c1 op_c1 on_c1 cg_c1 vbn_c1 ib3 vdda vss ota_fc_s1
xcmfb_c1 op_c1 on_c1 vcm vbn_c1 cm_c1 p1 p1b p2 p2b vdda vss cmfb_sc
cwop_c1 op_c1 vss 20f
cwon_c1 on_c1 vss 20f
cwsp_c1 sp_c1 vss 5f
cwsn_c1 sn_c1 vss 5f
vdp_c1 gp_c1 sp_c1 dc 0 ac 0
vdn_c1 gn_c1 sn_c1 dc 0 ac 0
idp_c1 0 sp_c1 dc 0 ac 0
idn_c1 0 sn_c1 dc 0 ac 0
vcb_c1 cg_c1 cm_c1 dc 0 ac 0
icb_c1 0 cm_c1 dc 0 ac 0
rsp_c1 op_c1 ssp_c1 {rservo}
vsp_c1 ssp_c1 sp_c1 {osp_c1}
rsn_c1 on_c1 ssn_c1 {rservo}
vsn_c1 ssn_c1 sn_c1 {osn_c1}
rcp_c1 op_c1 scp_c1 {rservo}
vcp_c1 scp_c1 cm_c1 {ocp_c1}
rcn_c1 on_c1 scn_c1 {rservo}
vcn_c1 scn_c1 cm_c1 {ocn_c1}
xload_c1 op_c1 on_c1 lp_c1 ln_c1 refp refn vcm vcmi ib4 p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss s2_core
xkh_c1 op_c1 on_c1 t75p t75n p2eb kh_c1 khn_c1 vdda vss strongarm
xkl_c1 op_c1 on_c1 t75n t75p p2eb kl_c1 kln_c1 vdda vss strongarm
cwlp_c1 op_c1 vss 10f
cwln_c1 on_c1 vss 10f

.control
set num_threads=1
save v(op_c1) v(on_c1) v(sp_c1) v(sn_c1) v(cm_c1) v(outp) v(outn) v(xdut.cmfb)
tran 0.1n $&tstop 0 0.5n
set tranplot = $curplot

* ---- settled hold states of copy c1
let hold_c1 = vector(3)
let dh_state_c1 = vector(3)
let dh_state_c1[1] = vlogic
let dl_state_c1 = vector(3)
let dl_state_c1[0] = vlogic
let dl_state_c1[1] = vlogic
let osp_c1 = vector(3)
let osn_c1 = vector(3)
let ocp_c1 = vector(3)
let ocn_c1 = vector(3)
let cm_tran_c1 = vector(3)
let vod_c1 = vector(3)
let tstate = vector(3)
let tstate[0] = 599n
let tstate[1] = 799n
let tstate[2] = 999n
let i = 0
while i < 3
  let t = tstate[i]
  meas tran op_t find v(op_c1) at=$&t
  meas tran on_t find v(on_c1) at=$&t
  meas tran sp_t find v(sp_c1) at=$&t
  meas tran sn_t find v(sn_c1) at=$&t
  meas tran cm_t find v(cm_c1) at=$&t
  let osp_c1[i] = op_t - sp_t
  let osn_c1[i] = on_t - sn_t
  let ocp_c1[i] = op_t - cm_t
  let ocn_c1[i] = on_t - cm_t
  let cm_tran_c1[i] = cm_t
  let vod_c1[i] = op_t - on_t
  let i = i + 1
end

* ---- return ratios of copy c1
let pm_c1 = vector(3)
let cm_pm_c1 = vector(3)
let ugf_c1 = vector(3)
let a0_c1 = vector(3)
let cm_op_c1 = vector(3)
let i = 0
while i < 3
  setplot $tranplot
  let x = osp_c1[i]
  alterparam osp_c1 = $&x
  let x = osn_c1[i]
  alterparam osn_c1 = $&x
  let x = ocp_c1[i]
  alterparam ocp_c1 = $&x
  let x = ocn_c1[i]
  alterparam ocn_c1 = $&x
  let x = dh_state_c1[i]
  alterparam dhdc_c1 = $&x
  let x = dl_state_c1[i]
  alterparam dldc_c1 = $&x
  alterparam clkdc = 0
  alterparam rservo = 1e8
  reset

  op
  let x = v(cm_c1)
  set cm_op = "$&x"

* differential loop, voltage then current injection
  alter vdp_c1 acmag = 0.5
  alter vdn_c1 acmag = -0.5
  ac dec 20 10k 10g
  let tv = -(v(sp_c1) - v(sn_c1))/(v(gp_c1) - v(gn_c1))
  let a_ota = (v(op_c1) - v(on_c1))/(v(gn_c1) - v(gp_c1))
  let x = db(mag(a_ota[0]))
  set a0 = "$&x"
  set vplot = $curplot
  alter vdp_c1 acmag = 0
  alter vdn_c1 acmag = 0
  alter idp_c1 acmag = 0.5
  alter idn_c1 acmag = -0.5
  ac dec 20 10k 10g
  let y = i(vdp_c1) - i(vdn_c1)
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase find loop_ph at=ugf
  let x = 180 + phase
  set pm = "$&x"
  set ugf = "$&ugf"
  alter idp_c1 acmag = 0
  alter idn_c1 acmag = 0

* common-mode loop, voltage then current injection
  alter vcb_c1 acmag = 1
  ac dec 20 10k 10g
  let tv = -v(cm_c1)/v(cg_c1)
  set vplot = $curplot
  alter vcb_c1 acmag = 0
  alter icb_c1 acmag = 1
  ac dec 20 10k 10g
  let y = i(vcb_c1)
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf_cm when loop_db=0 fall=1
  meas ac phase_cm find loop_ph at=ugf_cm
  let x = 180 + phase_cm
  set cm_pm = "$&x"
  alter icb_c1 acmag = 0

  setplot $tranplot
  let pm_c1[i] = $pm
  let cm_pm_c1[i] = $cm_pm
  let ugf_c1[i] = $ugf
  let a0_c1[i] = $a0
  let cm_op_c1[i] = $cm_op
  let x = cm_tran_c1[i]
  let y = vod_c1[i]
  echo c1 state $&i vod $&y pm $pm cm_pm $cm_pm ugf $ugf a0_db $a0 cmfb op $cm_op tran $&x
  let i = i + 1
end

* ---- figures
let pm_deg = vecmin(pm_c1)
let cm_pm_deg = vecmin(cm_pm_c1)
let ugf_mhz = vecmin(ugf_c1)/1e6
let a0_min_db = vecmin(a0_c1)
let gap = abs(cm_op_c1 - cm_tran_c1)
let cmfb_gap_mv = 1000*vecmax(gap)
let cmfb_op_v = cm_op_c1[0]
let cmfb_tran_v = cm_tran_c1[0]
let tdut = vector(3)
let tdut[0] = 599n
let tdut[1] = 799n
let tdut[2] = 999n
let vod_dut = vector(3)
let vod = v(outp) - v(outn)
let i = 0
while i < 3
  let t = tdut[i]
  meas tran vod_t find vod at=$&t
  let vod_dut[i] = vod_t
  let i = i + 1
end
meas tran cmfb_t find v(xdut.cmfb) at=599n
let copy_gap_mv = 1000*vecmax(abs(vod_dut - vod_c1))
let cmfb_dut_v = cmfb_t
print pm_deg cm_pm_deg ugf_mhz a0_min_db cmfb_gap_mv cmfb_op_v cmfb_tran_v cmfb_dut_v copy_gap_mv
.endc
.end
