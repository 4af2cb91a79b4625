* ------------------------------------------------------------------------
* mdac_net.spice   switch and capacitor network of a 1.5-bit stage
* ------------------------------------------------------------------------
* One tgate unit is 870 ohm worst case at ss,
* 1.7 V, -40 C (see the Ron table), so units sets the switch size.
.subckt mdac_net inp inn outp outn sump sumn refp refn vcm vcmi ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss
+ cw=15.66 nin=10 nfb=3 nref=2 nsh=2 wtop=4 wtoph=2

* capacitors, top plate on the summing node
* Each capacitor is two units of half its area, the halves of a common-centroid
* quad, drawn as separate instances so that their mismatch draws are apart.
xcap1 sump bap sky130_fd_pr__cap_mim_m3_1 W={cw*0.70710678} L={cw*0.70710678} MF=1 m=1
xcap2 sump bap sky130_fd_pr__cap_mim_m3_1 W={cw*0.70710678} L={cw*0.70710678} MF=1 m=1
xcbp1 sump bbp sky130_fd_pr__cap_mim_m3_1 W={cw*0.70710678} L={cw*0.70710678} MF=1 m=1
xcbp2 sump bbp sky130_fd_pr__cap_mim_m3_1 W={cw*0.70710678} L={cw*0.70710678} MF=1 m=1
xcan1 sumn ban sky130_fd_pr__cap_mim_m3_1 W={cw*0.70710678} L={cw*0.70710678} MF=1 m=1
xcan2 sumn ban sky130_fd_pr__cap_mim_m3_1 W={cw*0.70710678} L={cw*0.70710678} MF=1 m=1
xcbn1 sumn bbn sky130_fd_pr__cap_mim_m3_1 W={cw*0.70710678} L={cw*0.70710678} MF=1 m=1
xcbn2 sumn bbn sky130_fd_pr__cap_mim_m3_1 W={cw*0.70710678} L={cw*0.70710678} MF=1 m=1

* input switches
xinap inp bap ps psb vdda vss tgate units={nin}
xinbp inp bbp ps psb vdda vss tgate units={nin}
xinan inn ban ps psb vdda vss tgate units={nin}
xinbn inn bbn ps psb vdda vss tgate units={nin}

* feedback switches
xfbap bap outp a_fb a_fbb vdda vss tgate units={nfb}
xfban ban outn a_fb a_fbb vdda vss tgate units={nfb}
xfbbp bbp outp b_fb b_fbb vdda vss tgate units={nfb}
xfbbn bbn outn b_fb b_fbb vdda vss tgate units={nfb}

* DAC switches, cap a
xpap bap refp a_p a_pb vdda vss tgate units={nref}
xpan ban refn a_p a_pb vdda vss tgate units={nref}
xzap bap vcm a_z a_zb vdda vss tgate units={nref}
xzan ban vcm a_z a_zb vdda vss tgate units={nref}
xmap bap refn a_m a_mb vdda vss tgate units={nref}
xman ban refp a_m a_mb vdda vss tgate units={nref}

* DAC switches, cap b
xpbp bbp refp b_p b_pb vdda vss tgate units={nref}
xpbn bbn refn b_p b_pb vdda vss tgate units={nref}
xzbp bbp vcm b_z b_zb vdda vss tgate units={nref}
xzbn bbn vcm b_z b_zb vdda vss tgate units={nref}
xmbp bbp refn b_m b_mb vdda vss tgate units={nref}
xmbn bbn refp b_m b_mb vdda vss tgate units={nref}

* top-plate switches at vcmi, opened first by pse
* Standard-Vt NMOS keeps the hold leakage low, and 1.2 V of overdrive at vcmi is ample.
xtopp sump pse vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W={wtop} nf=2 ad={wtoph*0.29} as={wtop*0.29} pd={2*(wtoph+0.29)} ps={4*(wtoph+0.29)} nrd={0.29/wtop} nrs={0.29/wtop} sa=0 sb=0 sd=0 mult=1 m=1
xtopn sumn pse vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W={wtop} nf=2 ad={wtoph*0.29} as={wtop*0.29} pd={2*(wtoph+0.29)} ps={4*(wtoph+0.29)} nrd={0.29/wtop} nrs={0.29/wtop} sa=0 sb=0 sd=0 mult=1 m=1

* output short while sampling
xsh outp outn ps psb vdda vss tgate units={nsh}
.ends mdac_net
