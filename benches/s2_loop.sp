s2_loop stage-2 differential and common-mode loop gain in hold
* ------------------------------------------------------------------------
* s2_loop.sp   stage-2 hold-loop margins, A0 and crossover
* ------------------------------------------------------------------------
* Written by benches/gen_loop.py. Edit the script, not this deck.
.include spice/mdac_core.spice
.include spice/refladder.spice

* Every node gets 1 Tohm to ground, so that the floating nodes of the
* loads and of the cores that sample have a DC path and the operating
* point converges. It moves a summing node by under 1 uV in a hold.
.options klu rshunt=1e12

* ---------------------------------------------------------------- operating states
* Stage 2 holds while the clock is high. Three warm-up conversions at
* D = 0, then D = +1 and D = -1, give three operating points with the
* residue at 0, -0.6 and +0.6 V.
.param tstop  = 1100n
.param vlogic = {vddd}
.param clkdc  = 0
.param rservo = 1e15
.param dhdc_c2 = 0 dldc_c2 = {vddd}
.param osp_c2 = 0 osn_c2 = 0 ocp_c2 = 0 ocn_c2 = 0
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
vib3 ib3 vdda 0
vib4 ib4 vdda 0
vib5 ib5 vdda 0
vib6 ib6 vdda 0
vib7 ib7 vdda 0
vib8 ib8 vdda 0

* ---------------------------------------------------------------- stage input at mid-scale
vin_c2p in_c2p_src 0 0.9
rin_c2p in_c2p_src in_c2p 50
vin_c2n in_c2n_src 0 0.9
rin_c2n in_c2n_src in_c2n 50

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
* ---------------------------------------------------------------- copy c2
vdh_c2 dh_c2_src 0 dc {dhdc_c2} pwl(0 0 750n 0 751n {vlogic} 950n {vlogic} 951n 0)
rdh_c2 dh_c2_src dh_c2 50
vdl_c2 dl_c2_src 0 dc {dldc_c2} pwl(0 {vlogic} 950n {vlogic} 951n 0)
rdl_c2 dl_c2_src dl_c2 50
xctl_c2 p1 vddd dh_c2 dl_c2 a_fb_c2 a_fbb_c2 a_p_c2 a_pb_c2 a_z_c2 a_zb_c2 a_m_c2 a_mb_c2 b_fb_c2 b_fbb_c2 b_p_c2 b_pb_c2 b_z_c2 b_zb_c2 b_m_c2 b_mb_c2
+ vddd vss mdac_ctrl
xnet_c2 in_c2p in_c2n op_c2 on_c2 sp_c2 sn_c2 refp refn vcm vcmi p2 p2b p2e p1 p1b
+ a_fb_c2 a_fbb_c2 a_p_c2 a_pb_c2 a_z_c2 a_zb_c2 a_m_c2 a_mb_c2 b_fb_c2 b_fbb_c2 b_p_c2 b_pb_c2 b_z_c2 b_zb_c2 b_m_c2 b_mb_c2 vdda vss
+ mdac_net cw=11.03 nin=3 nfb=2 nref=1 nsh=1 wtop=2 wtoph=1
xota_c2 gn_c2 gp_c2 op_c2 on_c2 cg_c2 vbn_c2 ib1 vdda vss ota_fc_s2
xcmfb_c2 op_c2 on_c2 vcm vbn_c2 cm_c2 p2 p2b p1 p1b vdda vss cmfb_sc
cwop_c2 op_c2 vss 15f
cwon_c2 on_c2 vss 15f
cwsp_c2 sp_c2 vss 4f
cwsn_c2 sn_c2 vss 4f
vdp_c2 gp_c2 sp_c2 dc 0 ac 0
vdn_c2 gn_c2 sn_c2 dc 0 ac 0
idp_c2 0 sp_c2 dc 0 ac 0
idn_c2 0 sn_c2 dc 0 ac 0
vcb_c2 cg_c2 cm_c2 dc 0 ac 0
icb_c2 0 cm_c2 dc 0 ac 0
rsp_c2 op_c2 ssp_c2 {rservo}
vsp_c2 ssp_c2 sp_c2 {osp_c2}
rsn_c2 on_c2 ssn_c2 {rservo}
vsn_c2 ssn_c2 sn_c2 {osn_c2}
rcp_c2 op_c2 scp_c2 {rservo}
vcp_c2 scp_c2 cm_c2 {ocp_c2}
rcn_c2 on_c2 scn_c2 {rservo}
vcn_c2 scn_c2 cm_c2 {ocn_c2}
xload_c2 op_c2 on_c2 lp_c2 ln_c2 refp refn vcm vcmi ib2 p1 p1b p1e p2 p2b
+ p2 p2b vss vddd vss vddd vss vddd vss vddd vss vddd p2 p2b vss vddd vdda vss s3_core
xkh_c2 op_c2 on_c2 t75p t75n p1eb kh_c2 khn_c2 vdda vss strongarm
xkl_c2 op_c2 on_c2 t75n t75p p1eb kl_c2 kln_c2 vdda vss strongarm
cwlp_c2 op_c2 vss 10f
cwln_c2 on_c2 vss 10f

.control
set num_threads=1
save v(op_c2) v(on_c2) v(sp_c2) v(sn_c2) v(cm_c2)
tran 0.1n $&tstop 0 0.5n
set tranplot = $curplot

* ---- settled hold states of copy c2
let hold_c2 = vector(3)
let dh_state_c2 = vector(3)
let dh_state_c2[1] = vlogic
let dl_state_c2 = vector(3)
let dl_state_c2[0] = vlogic
let dl_state_c2[1] = vlogic
let osp_c2 = vector(3)
let osn_c2 = vector(3)
let ocp_c2 = vector(3)
let ocn_c2 = vector(3)
let cm_tran_c2 = vector(3)
let vod_c2 = vector(3)
let tstate = vector(3)
let tstate[0] = 699n
let tstate[1] = 899n
let tstate[2] = 1099n
let i = 0
while i < 3
  let t = tstate[i]
  meas tran op_t find v(op_c2) at=$&t
  meas tran on_t find v(on_c2) at=$&t
  meas tran sp_t find v(sp_c2) at=$&t
  meas tran sn_t find v(sn_c2) at=$&t
  meas tran cm_t find v(cm_c2) at=$&t
  let osp_c2[i] = op_t - sp_t
  let osn_c2[i] = on_t - sn_t
  let ocp_c2[i] = op_t - cm_t
  let ocn_c2[i] = on_t - cm_t
  let cm_tran_c2[i] = cm_t
  let vod_c2[i] = op_t - on_t
  let i = i + 1
end

* ---- return ratios of copy c2
let pm_c2 = vector(3)
let cm_pm_c2 = vector(3)
let ugf_c2 = vector(3)
let a0_c2 = vector(3)
let cm_op_c2 = vector(3)
let i = 0
while i < 3
  setplot $tranplot
  let x = osp_c2[i]
  alterparam osp_c2 = $&x
  let x = osn_c2[i]
  alterparam osn_c2 = $&x
  let x = ocp_c2[i]
  alterparam ocp_c2 = $&x
  let x = ocn_c2[i]
  alterparam ocn_c2 = $&x
  let x = dh_state_c2[i]
  alterparam dhdc_c2 = $&x
  let x = dl_state_c2[i]
  alterparam dldc_c2 = $&x
  alterparam clkdc = $&vlogic
  alterparam rservo = 1e8
  reset

  op
  let x = v(cm_c2)
  set cm_op = "$&x"

* differential loop, voltage then current injection
  alter vdp_c2 acmag = 0.5
  alter vdn_c2 acmag = -0.5
  ac dec 20 10k 10g
  let tv = -(v(sp_c2) - v(sn_c2))/(v(gp_c2) - v(gn_c2))
  let a_ota = (v(op_c2) - v(on_c2))/(v(gn_c2) - v(gp_c2))
  let x = db(mag(a_ota[0]))
  set a0 = "$&x"
  set vplot = $curplot
  alter vdp_c2 acmag = 0
  alter vdn_c2 acmag = 0
  alter idp_c2 acmag = 0.5
  alter idn_c2 acmag = -0.5
  ac dec 20 10k 10g
  let y = i(vdp_c2) - i(vdn_c2)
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
  alter idp_c2 acmag = 0
  alter idn_c2 acmag = 0

* common-mode loop, voltage then current injection
  alter vcb_c2 acmag = 1
  ac dec 20 10k 10g
  let tv = -v(cm_c2)/v(cg_c2)
  set vplot = $curplot
  alter vcb_c2 acmag = 0
  alter icb_c2 acmag = 1
  ac dec 20 10k 10g
  let y = i(vcb_c2)
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf_cm when loop_db=0 fall=1
  meas ac phase_cm find loop_ph at=ugf_cm
  let x = 180 + phase_cm
  set cm_pm = "$&x"
  alter icb_c2 acmag = 0

  setplot $tranplot
  let pm_c2[i] = $pm
  let cm_pm_c2[i] = $cm_pm
  let ugf_c2[i] = $ugf
  let a0_c2[i] = $a0
  let cm_op_c2[i] = $cm_op
  let x = cm_tran_c2[i]
  let y = vod_c2[i]
  echo c2 state $&i vod $&y pm $pm cm_pm $cm_pm ugf $ugf a0_db $a0 cmfb op $cm_op tran $&x
  let i = i + 1
end

* ---- figures
let pm_deg = vecmin(pm_c2)
let cm_pm_deg = vecmin(cm_pm_c2)
let ugf_mhz = vecmin(ugf_c2)/1e6
let a0_min_db = vecmin(a0_c2)
let gap = abs(cm_op_c2 - cm_tran_c2)
let cmfb_gap_mv = 1000*vecmax(gap)
let cmfb_op_v = cm_op_c2[0]
let cmfb_tran_v = cm_tran_c2[0]
print pm_deg cm_pm_deg ugf_mhz a0_min_db cmfb_gap_mv cmfb_op_v cmfb_tran_v
.endc
.end
