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

* The operating points before the first seeds go straight to gmin
* stepping, since the plain Newton start never converged here. The
* control block clears noopiter once the MOSFETs carry starting points.
.options noopiter

* Each AC run keeps its operating point as a plot of its own, the one
* made just before the AC plot, which gives the CMFB node without a
* separate operating point. An option set in the control block would
* be lost at each reset.
.options keepopinfo

* ---------------------------------------------------------------- operating states
* One warm-up conversion at D = 0, then one conversion for each
* operating state, with the residue at 0, -0.6, +0.6, +0.3, -0.3, +0.45,
* -0.45, +0.55 and -0.55 V.
* benches/s1_loop.tcl adds the netlist and the opened core, and runs it.
.param tstop  = 2000n
.param vlogic = {vddd}
.param clkdc  = 0
.param rservo = 1e15
.param cmic   = 0.65
.param sumic  = 0.5
.param dhdc_c1 = 0 dldc_c1 = {vddd}
.param osp_c1 = 0 osn_c1 = 0 ocp_c1 = 0 ocn_c1 = 0 olp_c1 = 0 oln_c1 = 0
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
vib1 ib1 vdda 0
vib2 ib2 vdda 0
vib5 ib5 vdda 0
vib6 ib6 vdda 0
vib7 ib7 vdda 0
vib8 ib8 vdda 0

* ---------------------------------------------------------------- stage input
* Mid-scale through the warm-up and the full-scale states, then the
* inputs that give the intermediate residues with D = 0.
vin_c1p in_c1p_src 0 pwl(0 0.9 750n 0.9 751n 0.975 950n 0.975 951n 0.825 1150n 0.825 1151n 1.0125 1350n 1.0125 1351n 0.7875 1550n 0.7875 1551n 1.0375 1750n 1.0375 1751n 0.7625)
rin_c1p in_c1p_src in_c1p 50
vin_c1n in_c1n_src 0 pwl(0 0.9 750n 0.9 751n 0.825 950n 0.825 951n 0.975 1150n 0.975 1151n 0.7875 1350n 0.7875 1351n 1.0125 1550n 1.0125 1551n 0.7625 1750n 0.7625 1751n 1.0375)
rin_c1n in_c1n_src in_c1n 50

* ---------------------------------------------------------------- s2_core with its CMFB node as a pin, copied from mdac_core.spice
.subckt s2_core_open inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss cmfb
xnet inp inn outp outn sump sumn refp refn vcm vcmi ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss
+ mdac_net cw=11.03 nin=3 nfb=2 nref=1 nsh=1 wtop=2 wtoph=1
xota sumn sump outp outn cmfb vbn ibias vdda vss ota_fc_s2
xcmfb outp outn vcm vbn cmfb ps psb ph phb vdda vss cmfb_sc
cwop outp vss 15f
cwon outn vss 15f
cwsp sump vss 4f
cwsn sumn vss 4f
.ends s2_core_open

* ---------------------------------------------------------------- probed copies
* Stage 1 is its extracted core, opened at the gates of its input pair,
* its CMFB devices and two of its cascodes. vdp and vdn sit between the
* summing nodes and the OTA inputs, vcb between the CMFB capacitors and
* the CMFB gate, vbn and vbp between a booster output and its cascode
* gate, and the current sources inject on the driving side. A voltage
* run and a current run give Middlebrook's return ratio, which holds
* whatever the impedances at the break.
*
* The summing nodes and the CMFB node hold charge in hold, so they have
* no DC level of their own. Each gets a path from its output through
* rservo, 1e12 H and a source at the settled difference, which restores
* that charge exactly in the operating point. The inductor keeps the
* path off the OTA output down to 1 Hz, where A0 is read. rservo is 1 ohm
* for the operating point and 1e15 ohm during the transient. The CMFB
* node of the load stage gets the same path. Left floating, it drifts to
* a rail in the operating point, and the railed load leaks into the
* outputs of the copy (A0 read 78 dB for 90 dB at ff, 85 C).
* ---------------------------------------------------------------- copy c1
vdh_c1 dh_c1_src 0 dc {dhdc_c1} pwl(0 0 450n 0 451n {vlogic} 650n {vlogic} 651n 0)
rdh_c1 dh_c1_src dh_c1 50
vdl_c1 dl_c1_src 0 dc {dldc_c1} pwl(0 {vlogic} 650n {vlogic} 651n 0 850n 0 851n {vlogic})
rdl_c1 dl_c1_src dl_c1 50
xctl_c1 p2 vddd dh_c1 dl_c1 a_fb_c1 a_fbb_c1 a_p_c1 a_pb_c1 a_z_c1 a_zb_c1 a_m_c1 a_mb_c1 b_fb_c1 b_fbb_c1 b_p_c1 b_pb_c1 b_z_c1 b_zb_c1 b_m_c1 b_mb_c1
+ vddd vss mdac_ctrl
xcore_c1 in_c1p in_c1n op_c1 on_c1 refp refn vcm vcmi ib3 p1 p1b p1e p2 p2b
+ a_fb_c1 a_fbb_c1 a_p_c1 a_pb_c1 a_z_c1 a_zb_c1 a_m_c1 a_mb_c1 b_fb_c1 b_fbb_c1 b_p_c1 b_pb_c1 b_z_c1 b_zb_c1 b_m_c1 b_mb_c1 vdda vss
+ sp_c1 sn_c1 cm_c1 vbn_c1 bn_c1_out bp_c1_out
+ gp_c1 gn_c1 cg_c1 bn_c1_gate bp_c1_gate s1_core_open
vdp_c1 gp_c1 sp_c1 dc 0 ac 0
vdn_c1 gn_c1 sn_c1 dc 0 ac 0
idp_c1 0 sp_c1 dc 0 ac 0
idn_c1 0 sn_c1 dc 0 ac 0
vcb_c1 cg_c1 cm_c1 dc 0 ac 0
icb_c1 0 cm_c1 dc 0 ac 0
vbnr_c1 bn_c1_gate bn_c1_out dc 0 ac 0
ibnr_c1 0 bn_c1_out dc 0 ac 0
vbpr_c1 bp_c1_gate bp_c1_out dc 0 ac 0
ibpr_c1 0 bp_c1_out dc 0 ac 0
rsp_c1 op_c1 ssp_c1 {rservo}
lsp_c1 ssp_c1 tsp_c1 1e12
vsp_c1 tsp_c1 sp_c1 {osp_c1}
rsn_c1 on_c1 ssn_c1 {rservo}
lsn_c1 ssn_c1 tsn_c1 1e12
vsn_c1 tsn_c1 sn_c1 {osn_c1}
rcp_c1 op_c1 scp_c1 {rservo}
lcp_c1 scp_c1 tcp_c1 1e12
vcp_c1 tcp_c1 cm_c1 {ocp_c1}
rcn_c1 on_c1 scn_c1 {rservo}
lcn_c1 scn_c1 tcn_c1 1e12
vcn_c1 tcn_c1 cm_c1 {ocn_c1}
xload_c1 op_c1 on_c1 lp_c1 ln_c1 refp refn vcm vcmi ib4 p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss lm_c1 s2_core_open
xkh_c1 op_c1 on_c1 t75p t75n p2eb kh_c1 khn_c1 vdda vss strongarm
xkl_c1 op_c1 on_c1 t75n t75p p2eb kl_c1 kln_c1 vdda vss strongarm
cwlp_c1 op_c1 vss 10f
cwln_c1 on_c1 vss 10f
rlp_c1 lp_c1 slp_c1 {rservo}
llp_c1 slp_c1 tlp_c1 1e12
vlp_c1 tlp_c1 lm_c1 {olp_c1}
rln_c1 ln_c1 sln_c1 {rservo}
lln_c1 sln_c1 tln_c1 1e12
vln_c1 tln_c1 lm_c1 {oln_c1}

* ---------------------------------------------------------------- CMFB start
* The CMFB capacitors of every stage start charged to vcm less vbn, the
* charge that the refresh capacitors settle them to, and the control
* block reads vbn from an operating point first. The common mode then
* settles within the warm-up.
.ic v(op_c1)=0.9 v(on_c1)=0.9 v(cm_c1)={cmic}
.ic v(lp_c1)=0.9 v(ln_c1)=0.9 v(lm_c1)={cmic}

* ---------------------------------------------------------------- summing-node start
* The transient starts in hold, where the summing nodes of the extracted
* core float. At -40 C their top-plate switches leak so little that
* rshunt pulled them to 0 V in the first operating point, and the first
* time step failed. They start at vcmi, where sampling leaves them,
* and the control block reads vcmi from an operating point first.
.ic v(sp_c1)={sumic} v(sn_c1)={sumic}

.control
set num_threads=1
op
let x = v(vbn_c1)
alterparam cmic = $&x
let x = v(vcmi)
alterparam sumic = $&x
reset
save v(op_c1) v(on_c1) v(sp_c1) v(sn_c1) v(cm_c1) v(lp_c1) v(ln_c1) v(lm_c1)
tran 0.1n $&tstop 0 5n
set tranplot = $curplot

* ---- settled hold states of copy c1
let dh_state_c1 = vector(9)
let dl_state_c1 = vector(9)
let osp_c1 = vector(9)
let osn_c1 = vector(9)
let ocp_c1 = vector(9)
let ocn_c1 = vector(9)
let olp_c1 = vector(9)
let oln_c1 = vector(9)
let cm_tran_c1 = vector(9)
let vod_c1 = vector(9)
let tstate = vector(9)
let tstate[0] = 399n
let dl_state_c1[0] = vlogic
let tstate[1] = 599n
let dh_state_c1[1] = vlogic
let dl_state_c1[1] = vlogic
let tstate[2] = 799n
let tstate[3] = 999n
let dl_state_c1[3] = vlogic
let tstate[4] = 1199n
let dl_state_c1[4] = vlogic
let tstate[5] = 1399n
let dl_state_c1[5] = vlogic
let tstate[6] = 1599n
let dl_state_c1[6] = vlogic
let tstate[7] = 1799n
let dl_state_c1[7] = vlogic
let tstate[8] = 1999n
let dl_state_c1[8] = vlogic
let i = 0
while i < 9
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
  meas tran lp_t find v(lp_c1) at=$&t
  meas tran ln_t find v(ln_c1) at=$&t
  meas tran lm_t find v(lm_c1) at=$&t
  let olp_c1[i] = lp_t - lm_t
  let oln_c1[i] = ln_t - lm_t
  let cm_tran_c1[i] = cm_t
  let vod_c1[i] = op_t - on_t
  let i = i + 1
end

* ---- servo paths on for the operating points
* The hold state of each operating point is set with alter, which needs
* no reset and no second reading of the netlist. Without a reset the
* transient's save list would hold on, so it is deleted first.
delete all
foreach r rsp_c1 rsn_c1 rcp_c1 rcn_c1 rlp_c1 rln_c1
  alter $r = 1
end

* ---- starting points of the operating points
* Every MOSFET of the flattened deck gets its starting point (ic) from
* the operating point of the current plot, written out and turned into
* alter commands by gen_loop.py. The next operating point then takes a
* few Newton steps, where gmin stepping from the default start takes
* about 600 or more.
set filetype=ascii
listing e > loop_listing.txt
shell python3 $ROOT/benches/gen_loop.py devices loop_listing.txt loop_devices.txt

* ---- A0 in every state, return ratios in the first 3, copy c1
* The states run from 0 V up to the highest residue and then, restarted
* from the 0 V operating point, down to the lowest, so that each operating
* point starts from its neighbour's. The first one of each copy, and one
* whose decision differs from its neighbour's, take gmin stepping, since
* Newton failed from there even with 500 iterations.
let pm_c1 = vector(3)
let cm_pm_c1 = vector(3)
let ugf_c1 = vector(3)
let bn_pm_c1 = vector(3)
let bp_pm_c1 = vector(3)
let bn_ugf_c1 = vector(3)
let bp_ugf_c1 = vector(3)
let a0_c1 = vector(9)
let cm_op_c1 = vector(9)
let order = vector(9)
let fresh = vector(9)
let order[0] = 0
let order[1] = 3
let order[2] = 5
let order[3] = 7
let order[4] = 2
let order[5] = 4
let order[6] = 6
let order[7] = 8
let order[8] = 1
let fresh[0] = 1
let fresh[4] = 1
let fresh[8] = 1
let k = 0
while k < 9
  let i = order[k]
  if k = 5
    setplot $zeroplot_c1
    write loop_op.raw
    shell python3 $ROOT/benches/gen_loop.py seed loop_devices.txt loop_op.raw loop_seed.ngs
    source loop_seed.ngs
  end
  setplot $tranplot
  let x = osp_c1[i]
  alter vsp_c1 dc = $&x
  let x = osn_c1[i]
  alter vsn_c1 dc = $&x
  let x = ocp_c1[i]
  alter vcp_c1 dc = $&x
  let x = ocn_c1[i]
  alter vcn_c1 dc = $&x
  let x = olp_c1[i]
  alter vlp_c1 dc = $&x
  let x = oln_c1[i]
  alter vln_c1 dc = $&x
  let x = dh_state_c1[i]
  alter vdh_c1 dc = $&x
  let x = dl_state_c1[i]
  alter vdl_c1 dc = $&x
  alter vclk dc = 0
  if fresh[k] = 1
    option noopiter
  end

* OTA gain at 1 Hz, output over input, and the CMFB node from the same
* operating point
  alter vdp_c1 acmag = 0.5
  alter vdn_c1 acmag = -0.5
  ac lin 1 1 1
  let a_ota = (v(op_c1) - v(on_c1))/(v(gn_c1) - v(gp_c1))
  let x = db(mag(a_ota))
  set a0 = "$&x"
  set last = none
  foreach name $plots
    set opplot = $last
    set last = $name
  end
  set a0plot = $last
  setplot $opplot
  let x = v(cm_c1)
  set cm_op = "$&x"
  write loop_op.raw
  shell python3 $ROOT/benches/gen_loop.py seed loop_devices.txt loop_op.raw loop_seed.ngs
  source loop_seed.ngs
  option noopiter=0
  alter vdp_c1 acmag = 0
  alter vdn_c1 acmag = 0

  setplot $tranplot
  destroy $a0plot
  if k = 0
    set zeroplot_c1 = $opplot
  else
    destroy $opplot
  end
  let a0_c1[i] = $a0
  let cm_op_c1[i] = $cm_op
  let x = cm_tran_c1[i]
  let y = vod_c1[i]
  echo c1 state $&i vod $&y a0_db $a0 cmfb op $cm_op tran $&x

  if i < 3
* differential, common-mode and booster loops, voltage then current injection
  alter vdp_c1 acmag = 0.5
  alter vdn_c1 acmag = -0.5
  ac dec 20 1meg 1g
  let tv = -(v(sp_c1) - v(sn_c1))/(v(gp_c1) - v(gn_c1))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vdp_c1 acmag = 0
  alter vdn_c1 acmag = 0
  alter idp_c1 acmag = 0.5
  alter idn_c1 acmag = -0.5
  ac dec 20 1meg 1g
  let y = i(vdp_c1) - i(vdn_c1)
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set iop = $before
  set iplot = $curplot
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf_dm when loop_db=0 fall=1
  meas ac phase_dm find loop_ph at=ugf_dm
  let x = 180 + phase_dm
  set pm_dm = "$&x"
  set ugf_dm = "$&ugf_dm"
  alter idp_c1 acmag = 0
  alter idn_c1 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vcb_c1 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(cm_c1))/(v(cg_c1))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vcb_c1 acmag = 0
  alter icb_c1 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vcb_c1)
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set iop = $before
  set iplot = $curplot
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf_cm when loop_db=0 fall=1
  meas ac phase_cm find loop_ph at=ugf_cm
  let x = 180 + phase_cm
  set pm_cm = "$&x"
  set ugf_cm = "$&ugf_cm"
  alter icb_c1 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vbnr_c1 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(bn_c1_out))/(v(bn_c1_gate))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vbnr_c1 acmag = 0
  alter ibnr_c1 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vbnr_c1)
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set iop = $before
  set iplot = $curplot
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let crossing = 0
  if vecmax(loop_db) > 0
  if vecmin(loop_db) < 0
  let crossing = 1
  end
  end
  if crossing > 0
  meas ac ugf_bn when loop_db=0 fall=1
  meas ac phase_bn find loop_ph at=ugf_bn
  let x = 180 + phase_bn
  set pm_bn = "$&x"
  set ugf_bn = "$&ugf_bn"
  else
  set pm_bn = "1000"
  set ugf_bn = "1e12"
  end
  alter ibnr_c1 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vbpr_c1 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(bp_c1_out))/(v(bp_c1_gate))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vbpr_c1 acmag = 0
  alter ibpr_c1 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vbpr_c1)
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set iop = $before
  set iplot = $curplot
  let ti = -(1 + y)/y
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let crossing = 0
  if vecmax(loop_db) > 0
  if vecmin(loop_db) < 0
  let crossing = 1
  end
  end
  if crossing > 0
  meas ac ugf_bp when loop_db=0 fall=1
  meas ac phase_bp find loop_ph at=ugf_bp
  let x = 180 + phase_bp
  set pm_bp = "$&x"
  set ugf_bp = "$&ugf_bp"
  else
  set pm_bp = "1000"
  set ugf_bp = "1e12"
  end
  alter ibpr_c1 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
    setplot $tranplot
    let pm_c1[i] = $pm_dm
    let cm_pm_c1[i] = $pm_cm
    let ugf_c1[i] = $ugf_dm
    let bn_pm_c1[i] = $pm_bn
    let bp_pm_c1[i] = $pm_bp
    let bn_ugf_c1[i] = $ugf_bn
    let bp_ugf_c1[i] = $ugf_bp
    echo c1 state $&i pm $pm_dm cm_pm $pm_cm ugf $ugf_dm booster_n pm $pm_bn ugf $ugf_bn booster_p pm $pm_bp ugf $ugf_bp
  end
  let k = k + 1
end

* ---- figures
let pick = vector(1)
let pick[0] = vecmin(pm_c1)
let pm_deg = vecmin(pick)
let pick = vector(1)
let pick[0] = vecmin(cm_pm_c1)
let cm_pm_deg = vecmin(pick)
let pick = vector(1)
let pick[0] = vecmin(ugf_c1)
let ugf_hz = vecmin(pick)
let ugf_mhz = ugf_hz/1e6
let pick = vector(2)
let pick[0] = vecmin(bn_pm_c1)
let pick[1] = vecmin(bp_pm_c1)
let booster_pm_deg = vecmin(pick)
let booster_no_crossover = 0
let booster_no_crossover = booster_no_crossover + length(bn_pm_c1)*mean(bn_pm_c1 ge 1000)
let booster_no_crossover = booster_no_crossover + length(bp_pm_c1)*mean(bp_pm_c1 ge 1000)
let pick = vector(2)
let pick[0] = vecmin(bn_ugf_c1)
let pick[1] = vecmin(bp_ugf_c1)
let booster_ugf_hz = vecmin(pick)
let booster_ugf_mhz = booster_ugf_hz/1e6
let pick = vector(1)
let pick[0] = a0_c1[0]
let a0_at_0_db = vecmin(pick)
let pick = vector(1)
let pick[0] = a0_c1[1]
let a0_at_m060_db = vecmin(pick)
let pick = vector(1)
let pick[0] = a0_c1[2]
let a0_at_p060_db = vecmin(pick)
let pick = vector(1)
let pick[0] = a0_c1[3]
let a0_at_p030_db = vecmin(pick)
let pick = vector(1)
let pick[0] = a0_c1[4]
let a0_at_m030_db = vecmin(pick)
let pick = vector(1)
let pick[0] = a0_c1[5]
let a0_at_p045_db = vecmin(pick)
let pick = vector(1)
let pick[0] = a0_c1[6]
let a0_at_m045_db = vecmin(pick)
let pick = vector(1)
let pick[0] = a0_c1[7]
let a0_at_p055_db = vecmin(pick)
let pick = vector(1)
let pick[0] = a0_c1[8]
let a0_at_m055_db = vecmin(pick)
let pick = vector(7)
let pick[0] = a0_c1[0]
let pick[1] = a0_c1[3]
let pick[2] = a0_c1[4]
let pick[3] = a0_c1[5]
let pick[4] = a0_c1[6]
let pick[5] = a0_c1[7]
let pick[6] = a0_c1[8]
let a0_min_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c1[1]
let pick[1] = a0_c1[2]
let a0_full_scale_db = vecmin(pick)
let gap = vector(1)
let gap[0] = vecmax(abs(cm_op_c1 - cm_tran_c1))
let cmfb_gap_mv = 1000*vecmax(gap)
print a0_at_0_db a0_at_m060_db a0_at_p060_db a0_at_p030_db a0_at_m030_db a0_at_p045_db a0_at_m045_db a0_at_p055_db a0_at_m055_db
print pm_deg cm_pm_deg ugf_mhz a0_min_db a0_full_scale_db cmfb_gap_mv booster_no_crossover
if booster_pm_deg < 1000
  print booster_pm_deg booster_ugf_mhz
end

* CPU of this run, for the CI summary
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
