s3_loop stage-3 and stage-8 loop gain in hold
* ------------------------------------------------------------------------
* s3_loop.sp   quarter-size stage hold-loop margins, stages 3 and 8
* ------------------------------------------------------------------------
* Written by benches/gen_loop.py. Edit the script, not this deck.
.include spice/mdac_core.spice
.include spice/refladder.spice
.include spice/flash2.spice

* Every node gets 1 Tohm to ground, so that the floating nodes of the
* loads and of the cores that sample have a DC path and the operating
* point converges. It moves a summing node by under 1 uV in a hold.
.options klu rshunt=1e12

* ---------------------------------------------------------------- operating states
* Stage 3 holds while the clock is low and is loaded by stage 4. Stage 8
* holds while it is high and is loaded by the flash. Each runs three
* warm-up conversions at D = 0, then D = +1 and D = -1.
.param tstop  = 1100n
.param vlogic = {vddd}
.param clkdc  = 0
.param rservo = 1e15
.param dhdc_c3 = 0 dldc_c3 = {vddd}
.param osp_c3 = 0 osn_c3 = 0 ocp_c3 = 0 ocn_c3 = 0
.param dhdc_c8 = 0 dldc_c8 = {vddd}
.param osp_c8 = 0 osn_c8 = 0 ocp_c8 = 0 ocn_c8 = 0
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
vin_c3p in_c3p_src 0 0.9
rin_c3p in_c3p_src in_c3p 50
vin_c3n in_c3n_src 0 0.9
rin_c3n in_c3n_src in_c3n 50
vin_c8p in_c8p_src 0 0.9
rin_c8p in_c8p_src in_c8p 50
vin_c8n in_c8n_src 0 0.9
rin_c8n in_c8n_src in_c8n 50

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
* ---------------------------------------------------------------- copy c3
vdh_c3 dh_c3_src 0 dc {dhdc_c3} pwl(0 0 650n 0 651n {vlogic} 850n {vlogic} 851n 0)
rdh_c3 dh_c3_src dh_c3 50
vdl_c3 dl_c3_src 0 dc {dldc_c3} pwl(0 {vlogic} 850n {vlogic} 851n 0)
rdl_c3 dl_c3_src dl_c3 50
xctl_c3 p2 vddd dh_c3 dl_c3 a_fb_c3 a_fbb_c3 a_p_c3 a_pb_c3 a_z_c3 a_zb_c3 a_m_c3 a_mb_c3 b_fb_c3 b_fbb_c3 b_p_c3 b_pb_c3 b_z_c3 b_zb_c3 b_m_c3 b_mb_c3
+ vddd vss mdac_ctrl
xnet_c3 in_c3p in_c3n op_c3 on_c3 sp_c3 sn_c3 refp refn vcm vcmi p1 p1b p1e p2 p2b
+ a_fb_c3 a_fbb_c3 a_p_c3 a_pb_c3 a_z_c3 a_zb_c3 a_m_c3 a_mb_c3 b_fb_c3 b_fbb_c3 b_p_c3 b_pb_c3 b_z_c3 b_zb_c3 b_m_c3 b_mb_c3 vdda vss
+ mdac_net cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5
xota_c3 gn_c3 gp_c3 op_c3 on_c3 cg_c3 vbn_c3 ib1 vdda vss ota_fc_s3
xcmfb_c3 op_c3 on_c3 vcm vbn_c3 cm_c3 p1 p1b p2 p2b vdda vss cmfb_sc
cwop_c3 op_c3 vss 10f
cwon_c3 on_c3 vss 10f
cwsp_c3 sp_c3 vss 3f
cwsn_c3 sn_c3 vss 3f
vdp_c3 gp_c3 sp_c3 dc 0 ac 0
vdn_c3 gn_c3 sn_c3 dc 0 ac 0
idp_c3 0 sp_c3 dc 0 ac 0
idn_c3 0 sn_c3 dc 0 ac 0
vcb_c3 cg_c3 cm_c3 dc 0 ac 0
icb_c3 0 cm_c3 dc 0 ac 0
rsp_c3 op_c3 ssp_c3 {rservo}
vsp_c3 ssp_c3 sp_c3 {osp_c3}
rsn_c3 on_c3 ssn_c3 {rservo}
vsn_c3 ssn_c3 sn_c3 {osn_c3}
rcp_c3 op_c3 scp_c3 {rservo}
vcp_c3 scp_c3 cm_c3 {ocp_c3}
rcn_c3 on_c3 scn_c3 {rservo}
vcn_c3 scn_c3 cm_c3 {ocn_c3}
xload_c3 op_c3 on_c3 lp_c3 ln_c3 refp refn vcm vcmi ib2 p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss s3_core
xkh_c3 op_c3 on_c3 t75p t75n p2eb kh_c3 khn_c3 vdda vss strongarm
xkl_c3 op_c3 on_c3 t75n t75p p2eb kl_c3 kln_c3 vdda vss strongarm
cwlp_c3 op_c3 vss 10f
cwln_c3 on_c3 vss 10f

* ---------------------------------------------------------------- copy c8
vdh_c8 dh_c8_src 0 dc {dhdc_c8} pwl(0 0 750n 0 751n {vlogic} 950n {vlogic} 951n 0)
rdh_c8 dh_c8_src dh_c8 50
vdl_c8 dl_c8_src 0 dc {dldc_c8} pwl(0 {vlogic} 950n {vlogic} 951n 0)
rdl_c8 dl_c8_src dl_c8 50
xctl_c8 p1 vddd dh_c8 dl_c8 a_fb_c8 a_fbb_c8 a_p_c8 a_pb_c8 a_z_c8 a_zb_c8 a_m_c8 a_mb_c8 b_fb_c8 b_fbb_c8 b_p_c8 b_pb_c8 b_z_c8 b_zb_c8 b_m_c8 b_mb_c8
+ vddd vss mdac_ctrl
xnet_c8 in_c8p in_c8n op_c8 on_c8 sp_c8 sn_c8 refp refn vcm vcmi p2 p2b p2e p1 p1b
+ a_fb_c8 a_fbb_c8 a_p_c8 a_pb_c8 a_z_c8 a_zb_c8 a_m_c8 a_mb_c8 b_fb_c8 b_fbb_c8 b_p_c8 b_pb_c8 b_z_c8 b_zb_c8 b_m_c8 b_mb_c8 vdda vss
+ mdac_net cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5
xota_c8 gn_c8 gp_c8 op_c8 on_c8 cg_c8 vbn_c8 ib3 vdda vss ota_fc_s3
xcmfb_c8 op_c8 on_c8 vcm vbn_c8 cm_c8 p2 p2b p1 p1b vdda vss cmfb_sc
cwop_c8 op_c8 vss 10f
cwon_c8 on_c8 vss 10f
cwsp_c8 sp_c8 vss 3f
cwsn_c8 sn_c8 vss 3f
vdp_c8 gp_c8 sp_c8 dc 0 ac 0
vdn_c8 gn_c8 sn_c8 dc 0 ac 0
idp_c8 0 sp_c8 dc 0 ac 0
idn_c8 0 sn_c8 dc 0 ac 0
vcb_c8 cg_c8 cm_c8 dc 0 ac 0
icb_c8 0 cm_c8 dc 0 ac 0
rsp_c8 op_c8 ssp_c8 {rservo}
vsp_c8 ssp_c8 sp_c8 {osp_c8}
rsn_c8 on_c8 ssn_c8 {rservo}
vsn_c8 ssn_c8 sn_c8 {osn_c8}
rcp_c8 op_c8 scp_c8 {rservo}
vcp_c8 scp_c8 cm_c8 {ocp_c8}
rcn_c8 on_c8 scn_c8 {rservo}
vcn_c8 scn_c8 cm_c8 {ocn_c8}
xload_c8 op_c8 on_c8 t150p tmid t150n refp refn vcm vcmi
+ p1 p1b p1e p1eb p2 p2b ft1_c8 ft2_c8 ft3_c8 vdda vss flash2
cwlp_c8 op_c8 vss 10f
cwln_c8 on_c8 vss 10f

.control
set num_threads=1
save v(op_c3) v(on_c3) v(sp_c3) v(sn_c3) v(cm_c3) v(op_c8) v(on_c8) v(sp_c8) v(sn_c8) v(cm_c8)
tran 0.1n $&tstop 0 0.5n
set tranplot = $curplot

* ---- settled hold states of copy c3
let hold_c3 = vector(3)
let dh_state_c3 = vector(3)
let dh_state_c3[1] = vlogic
let dl_state_c3 = vector(3)
let dl_state_c3[0] = vlogic
let dl_state_c3[1] = vlogic
let osp_c3 = vector(3)
let osn_c3 = vector(3)
let ocp_c3 = vector(3)
let ocn_c3 = vector(3)
let cm_tran_c3 = vector(3)
let vod_c3 = vector(3)
let tstate = vector(3)
let tstate[0] = 599n
let tstate[1] = 799n
let tstate[2] = 999n
let i = 0
while i < 3
  let t = tstate[i]
  meas tran op_t find v(op_c3) at=$&t
  meas tran on_t find v(on_c3) at=$&t
  meas tran sp_t find v(sp_c3) at=$&t
  meas tran sn_t find v(sn_c3) at=$&t
  meas tran cm_t find v(cm_c3) at=$&t
  let osp_c3[i] = op_t - sp_t
  let osn_c3[i] = on_t - sn_t
  let ocp_c3[i] = op_t - cm_t
  let ocn_c3[i] = on_t - cm_t
  let cm_tran_c3[i] = cm_t
  let vod_c3[i] = op_t - on_t
  let i = i + 1
end

* ---- settled hold states of copy c8
let hold_c8 = vector(3)
let dh_state_c8 = vector(3)
let dh_state_c8[1] = vlogic
let dl_state_c8 = vector(3)
let dl_state_c8[0] = vlogic
let dl_state_c8[1] = vlogic
let osp_c8 = vector(3)
let osn_c8 = vector(3)
let ocp_c8 = vector(3)
let ocn_c8 = vector(3)
let cm_tran_c8 = vector(3)
let vod_c8 = vector(3)
let tstate = vector(3)
let tstate[0] = 699n
let tstate[1] = 899n
let tstate[2] = 1099n
let i = 0
while i < 3
  let t = tstate[i]
  meas tran op_t find v(op_c8) at=$&t
  meas tran on_t find v(on_c8) at=$&t
  meas tran sp_t find v(sp_c8) at=$&t
  meas tran sn_t find v(sn_c8) at=$&t
  meas tran cm_t find v(cm_c8) at=$&t
  let osp_c8[i] = op_t - sp_t
  let osn_c8[i] = on_t - sn_t
  let ocp_c8[i] = op_t - cm_t
  let ocn_c8[i] = on_t - cm_t
  let cm_tran_c8[i] = cm_t
  let vod_c8[i] = op_t - on_t
  let i = i + 1
end

* ---- return ratios of copy c3
let pm_c3 = vector(3)
let cm_pm_c3 = vector(3)
let ugf_c3 = vector(3)
let a0_c3 = vector(3)
let cm_op_c3 = vector(3)
let i = 0
while i < 3
  setplot $tranplot
  let x = osp_c3[i]
  alterparam osp_c3 = $&x
  let x = osn_c3[i]
  alterparam osn_c3 = $&x
  let x = ocp_c3[i]
  alterparam ocp_c3 = $&x
  let x = ocn_c3[i]
  alterparam ocn_c3 = $&x
  let x = dh_state_c3[i]
  alterparam dhdc_c3 = $&x
  let x = dl_state_c3[i]
  alterparam dldc_c3 = $&x
  alterparam clkdc = 0
  alterparam rservo = 1e8
  reset

  op
  let x = v(cm_c3)
  set cm_op = "$&x"

* differential loop, voltage then current injection
  alter vdp_c3 acmag = 0.5
  alter vdn_c3 acmag = -0.5
  ac dec 20 10k 10g
  let tv = -(v(sp_c3) - v(sn_c3))/(v(gp_c3) - v(gn_c3))
  let a_ota = (v(op_c3) - v(on_c3))/(v(gn_c3) - v(gp_c3))
  let x = db(mag(a_ota[0]))
  set a0 = "$&x"
  set vplot = $curplot
  alter vdp_c3 acmag = 0
  alter vdn_c3 acmag = 0
  alter idp_c3 acmag = 0.5
  alter idn_c3 acmag = -0.5
  ac dec 20 10k 10g
  let y = i(vdp_c3) - i(vdn_c3)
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
  alter idp_c3 acmag = 0
  alter idn_c3 acmag = 0

* common-mode loop, voltage then current injection
  alter vcb_c3 acmag = 1
  ac dec 20 10k 10g
  let tv = -v(cm_c3)/v(cg_c3)
  set vplot = $curplot
  alter vcb_c3 acmag = 0
  alter icb_c3 acmag = 1
  ac dec 20 10k 10g
  let y = i(vcb_c3)
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf_cm when loop_db=0 fall=1
  meas ac phase_cm find loop_ph at=ugf_cm
  let x = 180 + phase_cm
  set cm_pm = "$&x"
  alter icb_c3 acmag = 0

  setplot $tranplot
  let pm_c3[i] = $pm
  let cm_pm_c3[i] = $cm_pm
  let ugf_c3[i] = $ugf
  let a0_c3[i] = $a0
  let cm_op_c3[i] = $cm_op
  let x = cm_tran_c3[i]
  let y = vod_c3[i]
  echo c3 state $&i vod $&y pm $pm cm_pm $cm_pm ugf $ugf a0_db $a0 cmfb op $cm_op tran $&x
  let i = i + 1
end

* ---- return ratios of copy c8
let pm_c8 = vector(3)
let cm_pm_c8 = vector(3)
let ugf_c8 = vector(3)
let a0_c8 = vector(3)
let cm_op_c8 = vector(3)
let i = 0
while i < 3
  setplot $tranplot
  let x = osp_c8[i]
  alterparam osp_c8 = $&x
  let x = osn_c8[i]
  alterparam osn_c8 = $&x
  let x = ocp_c8[i]
  alterparam ocp_c8 = $&x
  let x = ocn_c8[i]
  alterparam ocn_c8 = $&x
  let x = dh_state_c8[i]
  alterparam dhdc_c8 = $&x
  let x = dl_state_c8[i]
  alterparam dldc_c8 = $&x
  alterparam clkdc = $&vlogic
  alterparam rservo = 1e8
  reset

  op
  let x = v(cm_c8)
  set cm_op = "$&x"

* differential loop, voltage then current injection
  alter vdp_c8 acmag = 0.5
  alter vdn_c8 acmag = -0.5
  ac dec 20 10k 10g
  let tv = -(v(sp_c8) - v(sn_c8))/(v(gp_c8) - v(gn_c8))
  let a_ota = (v(op_c8) - v(on_c8))/(v(gn_c8) - v(gp_c8))
  let x = db(mag(a_ota[0]))
  set a0 = "$&x"
  set vplot = $curplot
  alter vdp_c8 acmag = 0
  alter vdn_c8 acmag = 0
  alter idp_c8 acmag = 0.5
  alter idn_c8 acmag = -0.5
  ac dec 20 10k 10g
  let y = i(vdp_c8) - i(vdn_c8)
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
  alter idp_c8 acmag = 0
  alter idn_c8 acmag = 0

* common-mode loop, voltage then current injection
  alter vcb_c8 acmag = 1
  ac dec 20 10k 10g
  let tv = -v(cm_c8)/v(cg_c8)
  set vplot = $curplot
  alter vcb_c8 acmag = 0
  alter icb_c8 acmag = 1
  ac dec 20 10k 10g
  let y = i(vcb_c8)
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf_cm when loop_db=0 fall=1
  meas ac phase_cm find loop_ph at=ugf_cm
  let x = 180 + phase_cm
  set cm_pm = "$&x"
  alter icb_c8 acmag = 0

  setplot $tranplot
  let pm_c8[i] = $pm
  let cm_pm_c8[i] = $cm_pm
  let ugf_c8[i] = $ugf
  let a0_c8[i] = $a0
  let cm_op_c8[i] = $cm_op
  let x = cm_tran_c8[i]
  let y = vod_c8[i]
  echo c8 state $&i vod $&y pm $pm cm_pm $cm_pm ugf $ugf a0_db $a0 cmfb op $cm_op tran $&x
  let i = i + 1
end

* ---- figures, the lower of stages 3 and 8
let pm_stage3_deg = vecmin(pm_c3)
let pm_stage8_deg = vecmin(pm_c8)
let cm_pm_stage3_deg = vecmin(cm_pm_c3)
let cm_pm_stage8_deg = vecmin(cm_pm_c8)
let both = vector(2)
let both[0] = pm_stage3_deg
let both[1] = pm_stage8_deg
let pm_deg = vecmin(both)
let both[0] = cm_pm_stage3_deg
let both[1] = cm_pm_stage8_deg
let cm_pm_deg = vecmin(both)
let both[0] = vecmin(ugf_c3)
let both[1] = vecmin(ugf_c8)
let ugf_mhz = vecmin(both)/1e6
let both[0] = vecmin(a0_c3)
let both[1] = vecmin(a0_c8)
let a0_min_db = vecmin(both)
let both[0] = vecmax(abs(cm_op_c3 - cm_tran_c3))
let both[1] = vecmax(abs(cm_op_c8 - cm_tran_c8))
let cmfb_gap_mv = 1000*vecmax(both)
print pm_stage3_deg pm_stage8_deg cm_pm_stage3_deg cm_pm_stage8_deg
print pm_deg cm_pm_deg ugf_mhz a0_min_db cmfb_gap_mv
.endc
.end
