s1_loop: stage-1 loop gain in hold
* ------------------------------------------------------------------------
* s1_loop.sp   stage-1 hold-loop margins and OTA gain
* ------------------------------------------------------------------------
.include spice/mdac_core.spice

* ------------------------------------------------------------------------
* supplies, references and bias stand-ins
* ------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

vrefp refp_s 0 1.2
rrefp refp_s refp 50
xdrefp refp vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vrefn refn_s 0 0.6
rrefn refn_s refn 50
xdrefn refn vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 50
xdvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vvcmi vcmi_s 0 0.5
rvcmi vcmi_s vcmi 50
xdvcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1

* stage input at mid-scale through 50 ohm
vinp inp_s 0 0.9
rinp inp_s inp 50
vinn inn_s 0 0.9
rinn inn_s inn 50

* ------------------------------------------------------------------------
* phases: six conversions to settle the CMFB, then a long hold
* ------------------------------------------------------------------------
* The DC values give the hold state for the AC operating point, and the
* PWL values give the transient that settles it.
.param tr=1n dpf=0 dzf=1 dmf=0
vp1 p1_s 0 dc 0 pwl(0n 0 1n 0 2n {vddd} 96n {vddd} 97n 0 201n 0 202n {vddd} 296n {vddd} 297n 0 401n 0 402n {vddd} 496n {vddd} 497n 0 601n 0 602n {vddd} 696n {vddd} 697n 0 801n 0 802n {vddd} 896n {vddd} 897n 0 1001n 0 1002n {vddd} 1096n {vddd} 1097n 0)
vp1b p1b_s 0 dc {vddd} pwl(0n {vddd} 1n {vddd} 2n 0 96n 0 97n {vddd} 201n {vddd} 202n 0 296n 0 297n {vddd} 401n {vddd} 402n 0 496n 0 497n {vddd} 601n {vddd} 602n 0 696n 0 697n {vddd} 801n {vddd} 802n 0 896n 0 897n {vddd} 1001n {vddd} 1002n 0 1096n 0 1097n {vddd})
vp1e p1e_s 0 dc 0 pwl(0n 0 1n 0 2n {vddd} 95n {vddd} 96n 0 201n 0 202n {vddd} 295n {vddd} 296n 0 401n 0 402n {vddd} 495n {vddd} 496n 0 601n 0 602n {vddd} 695n {vddd} 696n 0 801n 0 802n {vddd} 895n {vddd} 896n 0 1001n 0 1002n {vddd} 1095n {vddd} 1096n 0)
vp2 p2_s 0 dc {vddd} pwl(0n 0 99n 0 100n {vddd} 195n {vddd} 196n 0 299n 0 300n {vddd} 395n {vddd} 396n 0 499n 0 500n {vddd} 595n {vddd} 596n 0 699n 0 700n {vddd} 795n {vddd} 796n 0 899n 0 900n {vddd} 995n {vddd} 996n 0 1099n 0 1100n {vddd})
vp2b p2b_s 0 dc 0 pwl(0n {vddd} 99n {vddd} 100n 0 195n 0 196n {vddd} 299n {vddd} 300n 0 395n 0 396n {vddd} 499n {vddd} 500n 0 595n 0 596n {vddd} 699n {vddd} 700n 0 795n 0 796n {vddd} 899n {vddd} 900n 0 995n 0 996n {vddd} 1099n {vddd} 1100n 0)
vp2e p2e_s 0 dc {vddd} pwl(0n 0 99n 0 100n {vddd} 194n {vddd} 195n 0 299n 0 300n {vddd} 394n {vddd} 395n 0 499n 0 500n {vddd} 594n {vddd} 595n 0 699n 0 700n {vddd} 794n {vddd} 795n 0 899n 0 900n {vddd} 994n {vddd} 995n 0 1099n 0 1100n {vddd})
vdp dp_s 0 dc {dpf*vddd} pwl(0n 0 103n 0 104n {dpf*vddd} 195n {dpf*vddd} 196n 0 303n 0 304n {dpf*vddd} 395n {dpf*vddd} 396n 0 503n 0 504n {dpf*vddd} 595n {dpf*vddd} 596n 0 703n 0 704n {dpf*vddd} 795n {dpf*vddd} 796n 0 903n 0 904n {dpf*vddd} 995n {dpf*vddd} 996n 0 1103n 0 1104n {dpf*vddd})
vdpb dpb_s 0 dc {vddd-dpf*vddd} pwl(0n {vddd} 103n {vddd} 104n {vddd-dpf*vddd} 195n {vddd-dpf*vddd} 196n {vddd} 303n {vddd} 304n {vddd-dpf*vddd} 395n {vddd-dpf*vddd} 396n {vddd} 503n {vddd} 504n {vddd-dpf*vddd} 595n {vddd-dpf*vddd} 596n {vddd} 703n {vddd} 704n {vddd-dpf*vddd} 795n {vddd-dpf*vddd} 796n {vddd} 903n {vddd} 904n {vddd-dpf*vddd} 995n {vddd-dpf*vddd} 996n {vddd} 1103n {vddd} 1104n {vddd-dpf*vddd})
vdz dz_s 0 dc {dzf*vddd} pwl(0n 0 103n 0 104n {dzf*vddd} 195n {dzf*vddd} 196n 0 303n 0 304n {dzf*vddd} 395n {dzf*vddd} 396n 0 503n 0 504n {dzf*vddd} 595n {dzf*vddd} 596n 0 703n 0 704n {dzf*vddd} 795n {dzf*vddd} 796n 0 903n 0 904n {dzf*vddd} 995n {dzf*vddd} 996n 0 1103n 0 1104n {dzf*vddd})
vdzb dzb_s 0 dc {vddd-dzf*vddd} pwl(0n {vddd} 103n {vddd} 104n {vddd-dzf*vddd} 195n {vddd-dzf*vddd} 196n {vddd} 303n {vddd} 304n {vddd-dzf*vddd} 395n {vddd-dzf*vddd} 396n {vddd} 503n {vddd} 504n {vddd-dzf*vddd} 595n {vddd-dzf*vddd} 596n {vddd} 703n {vddd} 704n {vddd-dzf*vddd} 795n {vddd-dzf*vddd} 796n {vddd} 903n {vddd} 904n {vddd-dzf*vddd} 995n {vddd-dzf*vddd} 996n {vddd} 1103n {vddd} 1104n {vddd-dzf*vddd})
vdm dm_s 0 dc {dmf*vddd} pwl(0n 0 103n 0 104n {dmf*vddd} 195n {dmf*vddd} 196n 0 303n 0 304n {dmf*vddd} 395n {dmf*vddd} 396n 0 503n 0 504n {dmf*vddd} 595n {dmf*vddd} 596n 0 703n 0 704n {dmf*vddd} 795n {dmf*vddd} 796n 0 903n 0 904n {dmf*vddd} 995n {dmf*vddd} 996n 0 1103n 0 1104n {dmf*vddd})
vdmb dmb_s 0 dc {vddd-dmf*vddd} pwl(0n {vddd} 103n {vddd} 104n {vddd-dmf*vddd} 195n {vddd-dmf*vddd} 196n {vddd} 303n {vddd} 304n {vddd-dmf*vddd} 395n {vddd-dmf*vddd} 396n {vddd} 503n {vddd} 504n {vddd-dmf*vddd} 595n {vddd-dmf*vddd} 596n {vddd} 703n {vddd} 704n {vddd-dmf*vddd} 795n {vddd-dmf*vddd} 796n {vddd} 903n {vddd} 904n {vddd-dmf*vddd} 995n {vddd-dmf*vddd} 996n {vddd} 1103n {vddd} 1104n {vddd-dmf*vddd})
rp1   p1_s  p1  50
rp1b  p1b_s p1b 50
rp1e  p1e_s p1e 50
rp2   p2_s  p2  50
rp2b  p2b_s p2b 50
rp2e  p2e_s p2e 50
rdp   dp_s  dp  50
rdpb  dpb_s dpb 50
rdz   dz_s  dz  50
rdzb  dzb_s dzb 50
rdm   dm_s  dm  50
rdmb  dmb_s dmb 50

* ------------------------------------------------------------------------
* s1_core as a whole, for the settled hold state
* ------------------------------------------------------------------------
ibd ibd vss 10u
rbd ibd vss 5meg
xdut inp inn outp outn refp refn vcm vcmi ibd p1 p1b p1e p2 p2b
+ p2 p2b vss vddd vss vddd vss vddd vss vddd dp dpb dz dzb dm dmb vdda vss s1_core
ib2d ib2d vss 10u
rb2d ib2d vss 5meg
xl2d outp outn l2dp l2dn refp refn vcm vcmi ib2d p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd vddd vss vss vddd vdda vss s2_core
* two stage-2 comparators, estimated at 20 fF of gate per input node
xk2dp outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xk2dn outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* ------------------------------------------------------------------------
* probed copies: loop-break sources at the OTA inputs and its cmfb gate
* ------------------------------------------------------------------------
* Copy a takes the voltage injections and copy b the current injections,
* so one AC run gives both halves of Middlebrook's return ratio.

* probed copy a
iba iba vss 10u
rba iba vss 5meg
xanet inp inn aop aon asp asn refp refn vcm vcmi p1 p1b p1e p2 p2b
+ p2 p2b vss vddd vss vddd vss vddd vss vddd dp dpb dz dzb dm dmb vdda vss
+ mdac_net cw=15.66 nin=10 nfb=3 nref=2 nsh=2 wtop=4 wtoph=2
valp agp asp dc 0 ac 0
valn agn asn dc 0 ac 0
ialp 0 agp dc 0 ac 0
ialn 0 agn dc 0 ac 0
xaota agn agp aop aon acmo avbn iba vdda vss ota_fc_s1
valc acmo acm dc 0 ac 0
ialc 0 acmo dc 0 ac 0
xacmfb aop aon vcm avbn acm p1 p1b p2 p2b vdda vss cmfb_sc
cawop aop vss 20f
cawon aon vss 20f
cawsp asp vss 5f
cawsn asn vss 5f
rahsp asp ahsp 1e9
vahsp ahsp 0 0
rahsn asn ahsn 1e9
vahsn ahsn 0 0
rahcm acm ahcm 1e9
vahcm ahcm 0 0
ib2a ib2a vss 10u
rb2a ib2a vss 5meg
xl2a aop aon l2ap l2an refp refn vcm vcmi ib2a p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd vddd vss vss vddd vdda vss s2_core
* two stage-2 comparators, estimated at 20 fF of gate per input node
xk2ap aop vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xk2an aon vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* probed copy b
ibb ibb vss 10u
rbb ibb vss 5meg
xbnet inp inn bop bon bsp bsn refp refn vcm vcmi p1 p1b p1e p2 p2b
+ p2 p2b vss vddd vss vddd vss vddd vss vddd dp dpb dz dzb dm dmb vdda vss
+ mdac_net cw=15.66 nin=10 nfb=3 nref=2 nsh=2 wtop=4 wtoph=2
vblp bgp bsp dc 0 ac 0
vbln bgn bsn dc 0 ac 0
iblp 0 bgp dc 0 ac 0
ibln 0 bgn dc 0 ac 0
xbota bgn bgp bop bon bcmo bvbn ibb vdda vss ota_fc_s1
vblc bcmo bcm dc 0 ac 0
iblc 0 bcmo dc 0 ac 0
xbcmfb bop bon vcm bvbn bcm p1 p1b p2 p2b vdda vss cmfb_sc
cbwop bop vss 20f
cbwon bon vss 20f
cbwsp bsp vss 5f
cbwsn bsn vss 5f
rbhsp bsp bhsp 1e9
vbhsp bhsp 0 0
rbhsn bsn bhsn 1e9
vbhsn bhsn 0 0
rbhcm bcm bhcm 1e9
vbhcm bhcm 0 0
ib2b ib2b vss 10u
rb2b ib2b vss 5meg
xl2b bop bon l2bp l2bn refp refn vcm vcmi ib2b p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd vddd vss vss vddd vdda vss s2_core
* two stage-2 comparators, estimated at 20 fF of gate per input node
xk2bp bop vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xk2bn bon vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.control
set num_threads=1

* D = 0, +1 and -1 put the residue at 0, -0.6 and +0.6 V differential
let pmall = vector(1)

* ---- state 0
alterparam dpf=0
alterparam dzf=1
alterparam dmf=0
reset
tran 0.2n 2.2u
let n = length(time) - 1
let h = v(asp)[n]
set h_asp = "$&h"
let h = v(asn)[n]
set h_asn = "$&h"
let h = v(acm)[n]
set h_acm = "$&h"
let h = v(bsp)[n]
set h_bsp = "$&h"
let h = v(bsn)[n]
set h_bsn = "$&h"
let h = v(bcm)[n]
set h_bcm = "$&h"
let h = v(xdut.cmfb)[n]
set dutcmfb_0 = "$&h"
let h = v(outp)[n] - v(outn)[n]
set dutvod_0 = "$&h"
let h = v(acm)[n]
set trcm_a = "$&h"
alter vahsp dc = $h_asp
alter vahsn dc = $h_asn
alter vahcm dc = $h_acm
alter vbhsp dc = $h_bsp
alter vbhsn dc = $h_bsn
alter vbhcm dc = $h_bcm
alter valp acmag = 0.5
alter valn acmag = -0.5
alter valc acmag = 1
alter iblp acmag = 0.5
alter ibln acmag = -0.5
alter iblc acmag = 1
ac dec 40 1k 10g
let tv = -(v(asp)-v(asn))/(v(agp)-v(agn))
let iy = i(vblp) - i(vbln)
let ti = -iy/(1 - iy)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tvc = -v(acm)/v(acmo)
let ti2 = -i(vblc)/(1 - i(vblc))
let tcm = (tvc*ti2 - 1)/(tvc + ti2 + 2)
let adm = (v(aop)-v(aon))/(v(agp)-v(agn))
let tdmdb = db(tdm)
let tdmph = 180/pi*cph(tdm)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac ugf when tdmdb=0 fall=1
meas ac phu find tdmph at=ugf
meas ac ugfc when tcmdb=0 fall=1
meas ac phc find tcmph at=ugfc
let pm_st_0 = 180 + phu
let cmpm_st_0 = 180 + phc
let ugf_st_0 = ugf
let a0_st_0 = db(adm[0])
let cmfb_gap_st_0 = abs(real(v(acm)[0]) - $trcm_a)
set pm_st_0 = "$&pm_st_0"
set cmpm_st_0 = "$&cmpm_st_0"
set ugf_st_0 = "$&ugf_st_0"
set a0_st_0 = "$&a0_st_0"
set gap_st_0 = "$&cmfb_gap_st_0"
let h = real(v(acm)[0])
set cmac_st_0 = "$&h"
set cmtr_st_0 = "$trcm_a"
echo "state 0 st: pm $pm_st_0 cm_pm $cmpm_st_0 ugf $ugf_st_0 a0_db $a0_st_0 cmfb ac $cmac_st_0 tran $cmtr_st_0"
echo "state 0 s1_core: settled vod $dutvod_0 cmfb $dutcmfb_0"

* ---- state 1
alterparam dpf=1
alterparam dzf=0
alterparam dmf=0
reset
tran 0.2n 2.2u
let n = length(time) - 1
let h = v(asp)[n]
set h_asp = "$&h"
let h = v(asn)[n]
set h_asn = "$&h"
let h = v(acm)[n]
set h_acm = "$&h"
let h = v(bsp)[n]
set h_bsp = "$&h"
let h = v(bsn)[n]
set h_bsn = "$&h"
let h = v(bcm)[n]
set h_bcm = "$&h"
let h = v(xdut.cmfb)[n]
set dutcmfb_1 = "$&h"
let h = v(outp)[n] - v(outn)[n]
set dutvod_1 = "$&h"
let h = v(acm)[n]
set trcm_a = "$&h"
alter vahsp dc = $h_asp
alter vahsn dc = $h_asn
alter vahcm dc = $h_acm
alter vbhsp dc = $h_bsp
alter vbhsn dc = $h_bsn
alter vbhcm dc = $h_bcm
alter valp acmag = 0.5
alter valn acmag = -0.5
alter valc acmag = 1
alter iblp acmag = 0.5
alter ibln acmag = -0.5
alter iblc acmag = 1
ac dec 40 1k 10g
let tv = -(v(asp)-v(asn))/(v(agp)-v(agn))
let iy = i(vblp) - i(vbln)
let ti = -iy/(1 - iy)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tvc = -v(acm)/v(acmo)
let ti2 = -i(vblc)/(1 - i(vblc))
let tcm = (tvc*ti2 - 1)/(tvc + ti2 + 2)
let adm = (v(aop)-v(aon))/(v(agp)-v(agn))
let tdmdb = db(tdm)
let tdmph = 180/pi*cph(tdm)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac ugf when tdmdb=0 fall=1
meas ac phu find tdmph at=ugf
meas ac ugfc when tcmdb=0 fall=1
meas ac phc find tcmph at=ugfc
let pm_st_1 = 180 + phu
let cmpm_st_1 = 180 + phc
let ugf_st_1 = ugf
let a0_st_1 = db(adm[0])
let cmfb_gap_st_1 = abs(real(v(acm)[0]) - $trcm_a)
set pm_st_1 = "$&pm_st_1"
set cmpm_st_1 = "$&cmpm_st_1"
set ugf_st_1 = "$&ugf_st_1"
set a0_st_1 = "$&a0_st_1"
set gap_st_1 = "$&cmfb_gap_st_1"
let h = real(v(acm)[0])
set cmac_st_1 = "$&h"
set cmtr_st_1 = "$trcm_a"
echo "state 1 st: pm $pm_st_1 cm_pm $cmpm_st_1 ugf $ugf_st_1 a0_db $a0_st_1 cmfb ac $cmac_st_1 tran $cmtr_st_1"
echo "state 1 s1_core: settled vod $dutvod_1 cmfb $dutcmfb_1"

* ---- state 2
alterparam dpf=0
alterparam dzf=0
alterparam dmf=1
reset
tran 0.2n 2.2u
let n = length(time) - 1
let h = v(asp)[n]
set h_asp = "$&h"
let h = v(asn)[n]
set h_asn = "$&h"
let h = v(acm)[n]
set h_acm = "$&h"
let h = v(bsp)[n]
set h_bsp = "$&h"
let h = v(bsn)[n]
set h_bsn = "$&h"
let h = v(bcm)[n]
set h_bcm = "$&h"
let h = v(xdut.cmfb)[n]
set dutcmfb_2 = "$&h"
let h = v(outp)[n] - v(outn)[n]
set dutvod_2 = "$&h"
let h = v(acm)[n]
set trcm_a = "$&h"
alter vahsp dc = $h_asp
alter vahsn dc = $h_asn
alter vahcm dc = $h_acm
alter vbhsp dc = $h_bsp
alter vbhsn dc = $h_bsn
alter vbhcm dc = $h_bcm
alter valp acmag = 0.5
alter valn acmag = -0.5
alter valc acmag = 1
alter iblp acmag = 0.5
alter ibln acmag = -0.5
alter iblc acmag = 1
ac dec 40 1k 10g
let tv = -(v(asp)-v(asn))/(v(agp)-v(agn))
let iy = i(vblp) - i(vbln)
let ti = -iy/(1 - iy)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tvc = -v(acm)/v(acmo)
let ti2 = -i(vblc)/(1 - i(vblc))
let tcm = (tvc*ti2 - 1)/(tvc + ti2 + 2)
let adm = (v(aop)-v(aon))/(v(agp)-v(agn))
let tdmdb = db(tdm)
let tdmph = 180/pi*cph(tdm)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac ugf when tdmdb=0 fall=1
meas ac phu find tdmph at=ugf
meas ac ugfc when tcmdb=0 fall=1
meas ac phc find tcmph at=ugfc
let pm_st_2 = 180 + phu
let cmpm_st_2 = 180 + phc
let ugf_st_2 = ugf
let a0_st_2 = db(adm[0])
let cmfb_gap_st_2 = abs(real(v(acm)[0]) - $trcm_a)
set pm_st_2 = "$&pm_st_2"
set cmpm_st_2 = "$&cmpm_st_2"
set ugf_st_2 = "$&ugf_st_2"
set a0_st_2 = "$&a0_st_2"
set gap_st_2 = "$&cmfb_gap_st_2"
let h = real(v(acm)[0])
set cmac_st_2 = "$&h"
set cmtr_st_2 = "$trcm_a"
echo "state 2 st: pm $pm_st_2 cm_pm $cmpm_st_2 ugf $ugf_st_2 a0_db $a0_st_2 cmfb ac $cmac_st_2 tran $cmtr_st_2"
echo "state 2 s1_core: settled vod $dutvod_2 cmfb $dutcmfb_2"
let pmv = vector(0)
let pmv = ( $pm_st_0 $pm_st_1 $pm_st_2 )
let cmv = ( $cmpm_st_0 $cmpm_st_1 $cmpm_st_2 )
let ugv = ( $ugf_st_0 $ugf_st_1 $ugf_st_2 )
let a0v = ( $a0_st_0 $a0_st_1 $a0_st_2 )
let gapv = ( $gap_st_0 $gap_st_1 $gap_st_2 )
let pm_deg = vecmin(pmv)
let cm_pm_deg = vecmin(cmv)
let ugf_mhz = vecmin(ugv)/1e6
let a0_min_db = vecmin(a0v)
let cmfb_gap_mv = 1000*vecmax(gapv)
print pm_deg cm_pm_deg ugf_mhz a0_min_db cmfb_gap_mv
.endc
.end
