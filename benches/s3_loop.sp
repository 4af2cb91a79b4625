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
* Stage 3 holds while the clock is low and is loaded by stage 4. Stage 8
* holds while it is high and is loaded by the flash.
* One warm-up conversion at D = 0, then one conversion for each
* operating state, with the residue at 0, -0.6, +0.6, +0.3, -0.3, +0.45,
* -0.45, +0.55 and -0.55 V.
.param tstop  = 2100n
.param vlogic = {vddd}
.param clkdc  = 0
.param rservo = 1e15
.param cmic   = 0.65
.param dhdc_c3 = 0 dldc_c3 = {vddd}
.param osp_c3 = 0 osn_c3 = 0 ocp_c3 = 0 ocn_c3 = 0 olp_c3 = 0 oln_c3 = 0
.param dhdc_c8 = 0 dldc_c8 = {vddd}
.param osp_c8 = 0 osn_c8 = 0 ocp_c8 = 0 ocn_c8 = 0 olp_c8 = 0 oln_c8 = 0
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

* ---------------------------------------------------------------- stage input
* Mid-scale through the warm-up and the full-scale states, then the
* inputs that give the intermediate residues with D = 0.
vin_c3p in_c3p_src 0 pwl(0 0.9 750n 0.9 751n 0.975 950n 0.975 951n 0.825 1150n 0.825 1151n 1.0125 1350n 1.0125 1351n 0.7875 1550n 0.7875 1551n 1.0375 1750n 1.0375 1751n 0.7625)
rin_c3p in_c3p_src in_c3p 50
vin_c3n in_c3n_src 0 pwl(0 0.9 750n 0.9 751n 0.825 950n 0.825 951n 0.975 1150n 0.975 1151n 0.7875 1350n 0.7875 1351n 1.0125 1550n 1.0125 1551n 0.7625 1750n 0.7625 1751n 1.0375)
rin_c3n in_c3n_src in_c3n 50
vin_c8p in_c8p_src 0 pwl(0 0.9 850n 0.9 851n 0.975 1050n 0.975 1051n 0.825 1250n 0.825 1251n 1.0125 1450n 1.0125 1451n 0.7875 1650n 0.7875 1651n 1.0375 1850n 1.0375 1851n 0.7625)
rin_c8p in_c8p_src in_c8p 50
vin_c8n in_c8n_src 0 pwl(0 0.9 850n 0.9 851n 0.825 1050n 0.825 1051n 0.975 1250n 0.975 1251n 0.7875 1450n 0.7875 1451n 1.0125 1650n 1.0125 1651n 0.7625 1850n 0.7625 1851n 1.0375)
rin_c8n in_c8n_src in_c8n 50

* ---------------------------------------------------------------- ota_fc_s3 with its boosters opened, copied from its netlist
.subckt ota_fc_s3_open inp inn outp outn cmfb vbn ibias vdda vss bn1_out gcn bp1_out gpn
XMPB vrp ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt L=3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0  sb=0 sd=0 mult=1 m=1
XMPBC ibias vgp vrp vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0  sb=0 sd=0 mult=1 m=1
XMPGD vgp vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0  sd=0 mult=1 m=1
XMNGS vgp vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0  sd=0 mult=1 m=1
XMPL1 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt L=3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0  sb=0 sd=0 mult=1 m=1
XMNRC vbn vgc vrn vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0  sd=0 mult=1 m=1
XMNR vrn vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0  sd=0 mult=1 m=1
XMPGS vgc ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0  sb=0 sd=0 mult=1 m=1
XMNGD vgc vgc vss vss sky130_fd_pr__nfet_01v8 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1  m=1
XCRN vrn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCRP vrp vdda sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XMP0 tail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt L=3 W=144 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06 nrd=0.002014  nrs=0.002014 sa=0 sb=0 sd=0 mult=1 m=1
XMP1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0  sb=0 sd=0 mult=1 m=1
XMP2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0  sb=0 sd=0 mult=1 m=1
XMN3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.009667 nrs=0.009667 sa=0 sb=0  sd=0 mult=1 m=1
XMN4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.009667 nrs=0.009667 sa=0 sb=0  sd=0 mult=1 m=1
XMN3C foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0  sb=0 sd=0 mult=1 m=1
XMN4C foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0  sb=0 sd=0 mult=1 m=1
XMN5 outn gcn foldn vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0  sd=0 mult=1 m=1
XMN6 outp gcp foldp vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0  sd=0 mult=1 m=1
XMP3 srcn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt L=3 W=48 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 nrd=0.006042 nrs=0.006042  sa=0 sb=0 sd=0 mult=1 m=1
XMP4 srcp ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt L=3 W=48 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 nrd=0.006042 nrs=0.006042  sa=0 sb=0 sd=0 mult=1 m=1
XMP5 outn gpn srcn vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0  sb=0 sd=0 mult=1 m=1
XMP6 outp gpp srcp vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0  sb=0 sd=0 mult=1 m=1
XBN1 vrn foldn bn1_out ibias vdda vss booster_n units=1
XBN2 vrn foldp gcp ibias vdda vss booster_n units=1
XBP1 vrp srcn bp1_out vbn vdda vss booster_p units=1
XBP2 vrp srcp gpp vbn vdda vss booster_p units=1
.ends

* ---------------------------------------------------------------- s3_core with its CMFB node as a pin, copied from mdac_core.spice
.subckt s3_core_open inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss cmfb
xnet inp inn outp outn sump sumn refp refn vcm vcmi ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss
+ mdac_net cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5
xota sumn sump outp outn cmfb vbn ibias vdda vss ota_fc_s3
xcmfb outp outn vcm vbn cmfb ps psb ph phb vdda vss cmfb_sc
cwop outp vss 10f
cwon outn vss 10f
cwsp sump vss 3f
cwsn sumn vss 3f
.ends s3_core_open

* ---------------------------------------------------------------- probed copies
* Each copy is built from the cells of its core, with the loops opened
* in the testbench. vdp and vdn sit between the summing nodes and the
* OTA inputs, vcb between the CMFB capacitors and the CMFB gate, vbn and
* vbp between a booster output and its cascode gate, and the current
* sources inject on the driving side. A voltage run and a current run
* give Middlebrook's return ratio, which holds whatever the impedances
* at the break.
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
* ---------------------------------------------------------------- copy c3
vdh_c3 dh_c3_src 0 dc {dhdc_c3} pwl(0 0 450n 0 451n {vlogic} 650n {vlogic} 651n 0)
rdh_c3 dh_c3_src dh_c3 50
vdl_c3 dl_c3_src 0 dc {dldc_c3} pwl(0 {vlogic} 650n {vlogic} 651n 0 850n 0 851n {vlogic})
rdl_c3 dl_c3_src dl_c3 50
xctl_c3 p2 vddd dh_c3 dl_c3 a_fb_c3 a_fbb_c3 a_p_c3 a_pb_c3 a_z_c3 a_zb_c3 a_m_c3 a_mb_c3 b_fb_c3 b_fbb_c3 b_p_c3 b_pb_c3 b_z_c3 b_zb_c3 b_m_c3 b_mb_c3
+ vddd vss mdac_ctrl
xnet_c3 in_c3p in_c3n op_c3 on_c3 sp_c3 sn_c3 refp refn vcm vcmi p1 p1b p1e p2 p2b
+ a_fb_c3 a_fbb_c3 a_p_c3 a_pb_c3 a_z_c3 a_zb_c3 a_m_c3 a_mb_c3 b_fb_c3 b_fbb_c3 b_p_c3 b_pb_c3 b_z_c3 b_zb_c3 b_m_c3 b_mb_c3 vdda vss
+ mdac_net cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5
xota_c3 gn_c3 gp_c3 op_c3 on_c3 cg_c3 vbn_c3 ib1 vdda vss
+ bn_c3_out bn_c3_gate bp_c3_out bp_c3_gate ota_fc_s3_open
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
vbnr_c3 bn_c3_gate bn_c3_out dc 0 ac 0
ibnr_c3 0 bn_c3_out dc 0 ac 0
vbpr_c3 bp_c3_gate bp_c3_out dc 0 ac 0
ibpr_c3 0 bp_c3_out dc 0 ac 0
rsp_c3 op_c3 ssp_c3 {rservo}
lsp_c3 ssp_c3 tsp_c3 1e12
vsp_c3 tsp_c3 sp_c3 {osp_c3}
rsn_c3 on_c3 ssn_c3 {rservo}
lsn_c3 ssn_c3 tsn_c3 1e12
vsn_c3 tsn_c3 sn_c3 {osn_c3}
rcp_c3 op_c3 scp_c3 {rservo}
lcp_c3 scp_c3 tcp_c3 1e12
vcp_c3 tcp_c3 cm_c3 {ocp_c3}
rcn_c3 on_c3 scn_c3 {rservo}
lcn_c3 scn_c3 tcn_c3 1e12
vcn_c3 tcn_c3 cm_c3 {ocn_c3}
xload_c3 op_c3 on_c3 lp_c3 ln_c3 refp refn vcm vcmi ib2 p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss lm_c3 s3_core_open
xkh_c3 op_c3 on_c3 t75p t75n p2eb kh_c3 khn_c3 vdda vss strongarm
xkl_c3 op_c3 on_c3 t75n t75p p2eb kl_c3 kln_c3 vdda vss strongarm
cwlp_c3 op_c3 vss 10f
cwln_c3 on_c3 vss 10f
rlp_c3 lp_c3 slp_c3 {rservo}
llp_c3 slp_c3 tlp_c3 1e12
vlp_c3 tlp_c3 lm_c3 {olp_c3}
rln_c3 ln_c3 sln_c3 {rservo}
lln_c3 sln_c3 tln_c3 1e12
vln_c3 tln_c3 lm_c3 {oln_c3}

* ---------------------------------------------------------------- copy c8
vdh_c8 dh_c8_src 0 dc {dhdc_c8} pwl(0 0 550n 0 551n {vlogic} 750n {vlogic} 751n 0)
rdh_c8 dh_c8_src dh_c8 50
vdl_c8 dl_c8_src 0 dc {dldc_c8} pwl(0 {vlogic} 750n {vlogic} 751n 0 950n 0 951n {vlogic})
rdl_c8 dl_c8_src dl_c8 50
xctl_c8 p1 vddd dh_c8 dl_c8 a_fb_c8 a_fbb_c8 a_p_c8 a_pb_c8 a_z_c8 a_zb_c8 a_m_c8 a_mb_c8 b_fb_c8 b_fbb_c8 b_p_c8 b_pb_c8 b_z_c8 b_zb_c8 b_m_c8 b_mb_c8
+ vddd vss mdac_ctrl
xnet_c8 in_c8p in_c8n op_c8 on_c8 sp_c8 sn_c8 refp refn vcm vcmi p2 p2b p2e p1 p1b
+ a_fb_c8 a_fbb_c8 a_p_c8 a_pb_c8 a_z_c8 a_zb_c8 a_m_c8 a_mb_c8 b_fb_c8 b_fbb_c8 b_p_c8 b_pb_c8 b_z_c8 b_zb_c8 b_m_c8 b_mb_c8 vdda vss
+ mdac_net cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5
xota_c8 gn_c8 gp_c8 op_c8 on_c8 cg_c8 vbn_c8 ib3 vdda vss
+ bn_c8_out bn_c8_gate bp_c8_out bp_c8_gate ota_fc_s3_open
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
vbnr_c8 bn_c8_gate bn_c8_out dc 0 ac 0
ibnr_c8 0 bn_c8_out dc 0 ac 0
vbpr_c8 bp_c8_gate bp_c8_out dc 0 ac 0
ibpr_c8 0 bp_c8_out dc 0 ac 0
rsp_c8 op_c8 ssp_c8 {rservo}
lsp_c8 ssp_c8 tsp_c8 1e12
vsp_c8 tsp_c8 sp_c8 {osp_c8}
rsn_c8 on_c8 ssn_c8 {rservo}
lsn_c8 ssn_c8 tsn_c8 1e12
vsn_c8 tsn_c8 sn_c8 {osn_c8}
rcp_c8 op_c8 scp_c8 {rservo}
lcp_c8 scp_c8 tcp_c8 1e12
vcp_c8 tcp_c8 cm_c8 {ocp_c8}
rcn_c8 on_c8 scn_c8 {rservo}
lcn_c8 scn_c8 tcn_c8 1e12
vcn_c8 tcn_c8 cm_c8 {ocn_c8}
xload_c8 op_c8 on_c8 t150p tmid t150n refp refn vcm vcmi
+ p1 p1b p1e p1eb p2 p2b ft1_c8 ft2_c8 ft3_c8 vdda vss flash2
cwlp_c8 op_c8 vss 10f
cwln_c8 on_c8 vss 10f

* ---------------------------------------------------------------- CMFB start
* The CMFB capacitors of every stage start charged to vcm less vbn, the
* charge that the refresh capacitors settle them to, and the control
* block reads vbn from an operating point first. The common mode then
* settles within the warm-up.
.ic v(op_c3)=0.9 v(on_c3)=0.9 v(cm_c3)={cmic}
.ic v(lp_c3)=0.9 v(ln_c3)=0.9 v(lm_c3)={cmic}
.ic v(op_c8)=0.9 v(on_c8)=0.9 v(cm_c8)={cmic}

.control
set num_threads=1
op
let x = v(vbn_c3)
alterparam cmic = $&x
reset
save v(op_c3) v(on_c3) v(sp_c3) v(sn_c3) v(cm_c3) v(lp_c3) v(ln_c3) v(lm_c3) v(op_c8) v(on_c8) v(sp_c8) v(sn_c8) v(cm_c8)
tran 0.1n $&tstop 0 5n
set tranplot = $curplot

* ---- settled hold states of copy c3
let dh_state_c3 = vector(9)
let dl_state_c3 = vector(9)
let osp_c3 = vector(9)
let osn_c3 = vector(9)
let ocp_c3 = vector(9)
let ocn_c3 = vector(9)
let olp_c3 = vector(9)
let oln_c3 = vector(9)
let cm_tran_c3 = vector(9)
let vod_c3 = vector(9)
let tstate = vector(9)
let tstate[0] = 399n
let dl_state_c3[0] = vlogic
let tstate[1] = 599n
let dh_state_c3[1] = vlogic
let dl_state_c3[1] = vlogic
let tstate[2] = 799n
let tstate[3] = 999n
let dl_state_c3[3] = vlogic
let tstate[4] = 1199n
let dl_state_c3[4] = vlogic
let tstate[5] = 1399n
let dl_state_c3[5] = vlogic
let tstate[6] = 1599n
let dl_state_c3[6] = vlogic
let tstate[7] = 1799n
let dl_state_c3[7] = vlogic
let tstate[8] = 1999n
let dl_state_c3[8] = vlogic
let i = 0
while i < 9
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
  meas tran lp_t find v(lp_c3) at=$&t
  meas tran ln_t find v(ln_c3) at=$&t
  meas tran lm_t find v(lm_c3) at=$&t
  let olp_c3[i] = lp_t - lm_t
  let oln_c3[i] = ln_t - lm_t
  let cm_tran_c3[i] = cm_t
  let vod_c3[i] = op_t - on_t
  let i = i + 1
end

* ---- settled hold states of copy c8
let dh_state_c8 = vector(9)
let dl_state_c8 = vector(9)
let osp_c8 = vector(9)
let osn_c8 = vector(9)
let ocp_c8 = vector(9)
let ocn_c8 = vector(9)
let olp_c8 = vector(9)
let oln_c8 = vector(9)
let cm_tran_c8 = vector(9)
let vod_c8 = vector(9)
let tstate = vector(9)
let tstate[0] = 499n
let dl_state_c8[0] = vlogic
let tstate[1] = 699n
let dh_state_c8[1] = vlogic
let dl_state_c8[1] = vlogic
let tstate[2] = 899n
let tstate[3] = 1099n
let dl_state_c8[3] = vlogic
let tstate[4] = 1299n
let dl_state_c8[4] = vlogic
let tstate[5] = 1499n
let dl_state_c8[5] = vlogic
let tstate[6] = 1699n
let dl_state_c8[6] = vlogic
let tstate[7] = 1899n
let dl_state_c8[7] = vlogic
let tstate[8] = 2099n
let dl_state_c8[8] = vlogic
let i = 0
while i < 9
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

* ---- servo paths on for the operating points
* The hold state of each operating point is set with alter, which needs
* no reset and no second reading of the netlist. Without a reset the
* transient's save list would hold on, so it is deleted first.
delete all
foreach r rsp_c3 rsn_c3 rcp_c3 rcn_c3 rlp_c3 rln_c3 rsp_c8 rsn_c8 rcp_c8 rcn_c8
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

* ---- A0 in every state, return ratios in the first 3, copy c3
* The states run from 0 V up to the highest residue and then, restarted
* from the 0 V operating point, down to the lowest, so that each operating
* point starts from its neighbour's. The first one of each copy, and one
* whose decision differs from its neighbour's, take gmin stepping, since
* Newton failed from there even with 500 iterations.
let pm_c3 = vector(3)
let cm_pm_c3 = vector(3)
let ugf_c3 = vector(3)
let bn_pm_c3 = vector(3)
let bp_pm_c3 = vector(3)
let bn_ugf_c3 = vector(3)
let bp_ugf_c3 = vector(3)
let a0_c3 = vector(9)
let cm_op_c3 = vector(9)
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
    setplot $zeroplot_c3
    write loop_op.raw
    shell python3 $ROOT/benches/gen_loop.py seed loop_devices.txt loop_op.raw loop_seed.ngs
    source loop_seed.ngs
  end
  setplot $tranplot
  let x = osp_c3[i]
  alter vsp_c3 dc = $&x
  let x = osn_c3[i]
  alter vsn_c3 dc = $&x
  let x = ocp_c3[i]
  alter vcp_c3 dc = $&x
  let x = ocn_c3[i]
  alter vcn_c3 dc = $&x
  let x = olp_c3[i]
  alter vlp_c3 dc = $&x
  let x = oln_c3[i]
  alter vln_c3 dc = $&x
  let x = dh_state_c3[i]
  alter vdh_c3 dc = $&x
  let x = dl_state_c3[i]
  alter vdl_c3 dc = $&x
  alter vclk dc = 0
  if fresh[k] = 1
    option noopiter
  end

* OTA gain at 1 Hz, output over input, and the CMFB node from the same
* operating point
  alter vdp_c3 acmag = 0.5
  alter vdn_c3 acmag = -0.5
  ac lin 1 1 1
  let a_ota = (v(op_c3) - v(on_c3))/(v(gn_c3) - v(gp_c3))
  let x = db(mag(a_ota))
  set a0 = "$&x"
  set last = none
  foreach name $plots
    set opplot = $last
    set last = $name
  end
  set a0plot = $last
  setplot $opplot
  let x = v(cm_c3)
  set cm_op = "$&x"
  write loop_op.raw
  shell python3 $ROOT/benches/gen_loop.py seed loop_devices.txt loop_op.raw loop_seed.ngs
  source loop_seed.ngs
  option noopiter=0
  alter vdp_c3 acmag = 0
  alter vdn_c3 acmag = 0

  setplot $tranplot
  destroy $a0plot
  if k = 0
    set zeroplot_c3 = $opplot
  else
    destroy $opplot
  end
  let a0_c3[i] = $a0
  let cm_op_c3[i] = $cm_op
  let x = cm_tran_c3[i]
  let y = vod_c3[i]
  echo c3 state $&i vod $&y a0_db $a0 cmfb op $cm_op tran $&x

  if i < 3
* differential, common-mode and booster loops, voltage then current injection
  alter vdp_c3 acmag = 0.5
  alter vdn_c3 acmag = -0.5
  ac dec 20 1meg 1g
  let tv = -(v(sp_c3) - v(sn_c3))/(v(gp_c3) - v(gn_c3))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vdp_c3 acmag = 0
  alter vdn_c3 acmag = 0
  alter idp_c3 acmag = 0.5
  alter idn_c3 acmag = -0.5
  ac dec 20 1meg 1g
  let y = i(vdp_c3) - i(vdn_c3)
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
  alter idp_c3 acmag = 0
  alter idn_c3 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vcb_c3 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(cm_c3))/(v(cg_c3))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vcb_c3 acmag = 0
  alter icb_c3 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vcb_c3)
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
  alter icb_c3 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vbnr_c3 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(bn_c3_out))/(v(bn_c3_gate))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vbnr_c3 acmag = 0
  alter ibnr_c3 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vbnr_c3)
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
  alter ibnr_c3 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vbpr_c3 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(bp_c3_out))/(v(bp_c3_gate))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vbpr_c3 acmag = 0
  alter ibpr_c3 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vbpr_c3)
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
  alter ibpr_c3 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
    setplot $tranplot
    let pm_c3[i] = $pm_dm
    let cm_pm_c3[i] = $pm_cm
    let ugf_c3[i] = $ugf_dm
    let bn_pm_c3[i] = $pm_bn
    let bp_pm_c3[i] = $pm_bp
    let bn_ugf_c3[i] = $ugf_bn
    let bp_ugf_c3[i] = $ugf_bp
    echo c3 state $&i pm $pm_dm cm_pm $pm_cm ugf $ugf_dm booster_n pm $pm_bn ugf $ugf_bn booster_p pm $pm_bp ugf $ugf_bp
  end
  let k = k + 1
end

* ---- A0 in every state, return ratios in the first 3, copy c8
* The states run from 0 V up to the highest residue and then, restarted
* from the 0 V operating point, down to the lowest, so that each operating
* point starts from its neighbour's. The first one of each copy, and one
* whose decision differs from its neighbour's, take gmin stepping, since
* Newton failed from there even with 500 iterations.
let pm_c8 = vector(3)
let cm_pm_c8 = vector(3)
let ugf_c8 = vector(3)
let bn_pm_c8 = vector(3)
let bp_pm_c8 = vector(3)
let bn_ugf_c8 = vector(3)
let bp_ugf_c8 = vector(3)
let a0_c8 = vector(9)
let cm_op_c8 = vector(9)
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
    setplot $zeroplot_c8
    write loop_op.raw
    shell python3 $ROOT/benches/gen_loop.py seed loop_devices.txt loop_op.raw loop_seed.ngs
    source loop_seed.ngs
  end
  setplot $tranplot
  let x = osp_c8[i]
  alter vsp_c8 dc = $&x
  let x = osn_c8[i]
  alter vsn_c8 dc = $&x
  let x = ocp_c8[i]
  alter vcp_c8 dc = $&x
  let x = ocn_c8[i]
  alter vcn_c8 dc = $&x
  let x = dh_state_c8[i]
  alter vdh_c8 dc = $&x
  let x = dl_state_c8[i]
  alter vdl_c8 dc = $&x
  alter vclk dc = $&vlogic
  if fresh[k] = 1
    option noopiter
  end

* OTA gain at 1 Hz, output over input, and the CMFB node from the same
* operating point
  alter vdp_c8 acmag = 0.5
  alter vdn_c8 acmag = -0.5
  ac lin 1 1 1
  let a_ota = (v(op_c8) - v(on_c8))/(v(gn_c8) - v(gp_c8))
  let x = db(mag(a_ota))
  set a0 = "$&x"
  set last = none
  foreach name $plots
    set opplot = $last
    set last = $name
  end
  set a0plot = $last
  setplot $opplot
  let x = v(cm_c8)
  set cm_op = "$&x"
  write loop_op.raw
  shell python3 $ROOT/benches/gen_loop.py seed loop_devices.txt loop_op.raw loop_seed.ngs
  source loop_seed.ngs
  option noopiter=0
  alter vdp_c8 acmag = 0
  alter vdn_c8 acmag = 0

  setplot $tranplot
  destroy $a0plot
  if k = 0
    set zeroplot_c8 = $opplot
  else
    destroy $opplot
  end
  let a0_c8[i] = $a0
  let cm_op_c8[i] = $cm_op
  let x = cm_tran_c8[i]
  let y = vod_c8[i]
  echo c8 state $&i vod $&y a0_db $a0 cmfb op $cm_op tran $&x

  if i < 3
* differential, common-mode and booster loops, voltage then current injection
  alter vdp_c8 acmag = 0.5
  alter vdn_c8 acmag = -0.5
  ac dec 20 1meg 1g
  let tv = -(v(sp_c8) - v(sn_c8))/(v(gp_c8) - v(gn_c8))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vdp_c8 acmag = 0
  alter vdn_c8 acmag = 0
  alter idp_c8 acmag = 0.5
  alter idn_c8 acmag = -0.5
  ac dec 20 1meg 1g
  let y = i(vdp_c8) - i(vdn_c8)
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
  alter idp_c8 acmag = 0
  alter idn_c8 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vcb_c8 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(cm_c8))/(v(cg_c8))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vcb_c8 acmag = 0
  alter icb_c8 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vcb_c8)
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
  alter icb_c8 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vbnr_c8 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(bn_c8_out))/(v(bn_c8_gate))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vbnr_c8 acmag = 0
  alter ibnr_c8 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vbnr_c8)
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
  alter ibnr_c8 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
  alter vbpr_c8 acmag = 1
  ac dec 20 1meg 1g
  let tv = -(v(bp_c8_out))/(v(bp_c8_gate))
  set vplot = $curplot
  set last = none
  foreach name $plots
  set before = $last
  set last = $name
  end
  set vop = $before
  alter vbpr_c8 acmag = 0
  alter ibpr_c8 acmag = 1
  ac dec 20 1meg 1g
  let y = i(vbpr_c8)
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
  alter ibpr_c8 acmag = 0
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
    setplot $tranplot
    let pm_c8[i] = $pm_dm
    let cm_pm_c8[i] = $pm_cm
    let ugf_c8[i] = $ugf_dm
    let bn_pm_c8[i] = $pm_bn
    let bp_pm_c8[i] = $pm_bp
    let bn_ugf_c8[i] = $ugf_bn
    let bp_ugf_c8[i] = $ugf_bp
    echo c8 state $&i pm $pm_dm cm_pm $pm_cm ugf $ugf_dm booster_n pm $pm_bn ugf $ugf_bn booster_p pm $pm_bp ugf $ugf_bp
  end
  let k = k + 1
end

* ---- figures, the lower of the copies
let pick = vector(2)
let pick[0] = vecmin(pm_c3)
let pick[1] = vecmin(pm_c8)
let pm_deg = vecmin(pick)
let pick = vector(2)
let pick[0] = vecmin(cm_pm_c3)
let pick[1] = vecmin(cm_pm_c8)
let cm_pm_deg = vecmin(pick)
let pick = vector(2)
let pick[0] = vecmin(ugf_c3)
let pick[1] = vecmin(ugf_c8)
let ugf_hz = vecmin(pick)
let ugf_mhz = ugf_hz/1e6
let pick = vector(4)
let pick[0] = vecmin(bn_pm_c3)
let pick[1] = vecmin(bp_pm_c3)
let pick[2] = vecmin(bn_pm_c8)
let pick[3] = vecmin(bp_pm_c8)
let booster_pm_deg = vecmin(pick)
let booster_no_crossover = 0
let booster_no_crossover = booster_no_crossover + length(bn_pm_c3)*mean(bn_pm_c3 ge 1000)
let booster_no_crossover = booster_no_crossover + length(bp_pm_c3)*mean(bp_pm_c3 ge 1000)
let booster_no_crossover = booster_no_crossover + length(bn_pm_c8)*mean(bn_pm_c8 ge 1000)
let booster_no_crossover = booster_no_crossover + length(bp_pm_c8)*mean(bp_pm_c8 ge 1000)
let pick = vector(4)
let pick[0] = vecmin(bn_ugf_c3)
let pick[1] = vecmin(bp_ugf_c3)
let pick[2] = vecmin(bn_ugf_c8)
let pick[3] = vecmin(bp_ugf_c8)
let booster_ugf_hz = vecmin(pick)
let booster_ugf_mhz = booster_ugf_hz/1e6
let pick = vector(2)
let pick[0] = a0_c3[0]
let pick[1] = a0_c8[0]
let a0_at_0_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c3[1]
let pick[1] = a0_c8[1]
let a0_at_m060_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c3[2]
let pick[1] = a0_c8[2]
let a0_at_p060_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c3[3]
let pick[1] = a0_c8[3]
let a0_at_p030_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c3[4]
let pick[1] = a0_c8[4]
let a0_at_m030_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c3[5]
let pick[1] = a0_c8[5]
let a0_at_p045_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c3[6]
let pick[1] = a0_c8[6]
let a0_at_m045_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c3[7]
let pick[1] = a0_c8[7]
let a0_at_p055_db = vecmin(pick)
let pick = vector(2)
let pick[0] = a0_c3[8]
let pick[1] = a0_c8[8]
let a0_at_m055_db = vecmin(pick)
let pick = vector(14)
let pick[0] = a0_c3[0]
let pick[1] = a0_c3[3]
let pick[2] = a0_c3[4]
let pick[3] = a0_c3[5]
let pick[4] = a0_c3[6]
let pick[5] = a0_c3[7]
let pick[6] = a0_c3[8]
let pick[7] = a0_c8[0]
let pick[8] = a0_c8[3]
let pick[9] = a0_c8[4]
let pick[10] = a0_c8[5]
let pick[11] = a0_c8[6]
let pick[12] = a0_c8[7]
let pick[13] = a0_c8[8]
let a0_min_db = vecmin(pick)
let pick = vector(4)
let pick[0] = a0_c3[1]
let pick[1] = a0_c3[2]
let pick[2] = a0_c8[1]
let pick[3] = a0_c8[2]
let a0_full_scale_db = vecmin(pick)
let gap = vector(2)
let gap[0] = vecmax(abs(cm_op_c3 - cm_tran_c3))
let gap[1] = vecmax(abs(cm_op_c8 - cm_tran_c8))
let cmfb_gap_mv = 1000*vecmax(gap)
print a0_at_0_db a0_at_m060_db a0_at_p060_db a0_at_p030_db a0_at_m030_db a0_at_p045_db a0_at_m045_db a0_at_p055_db a0_at_m055_db
print pm_deg cm_pm_deg ugf_mhz a0_min_db a0_full_scale_db cmfb_gap_mv booster_no_crossover
if booster_pm_deg < 1000
  print booster_pm_deg booster_ugf_mhz
end
* ---- each stage on its own
let pm_stage3_deg = vecmin(pm_c3)
let pm_stage8_deg = vecmin(pm_c8)
let cm_pm_stage3_deg = vecmin(cm_pm_c3)
let cm_pm_stage8_deg = vecmin(cm_pm_c8)
print pm_stage3_deg pm_stage8_deg cm_pm_stage3_deg cm_pm_stage8_deg

* CPU of this run, for the CI summary
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
