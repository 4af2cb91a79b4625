* ------------------------------------------------------------------------
* s1_core.spice   stage-1 MDAC core
* ------------------------------------------------------------------------
.subckt s1_core inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss

* 0.5 pF per capacitor, input switches under 100 ohm
xnet inp inn outp outn sump sumn refp refn vcm vcmi ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss
+ mdac_net cw=15.66 nin=10 nfb=3 nref=2 nsh=2 wtop=4 wtoph=2

* sump faces outp through the flip-around cap, so it drives the inverting input
xota sumn sump outp outn cmfb vbn ibias vdda vss ota_fc_s1
xcmfb outp outn vcm vbn cmfb ps psb ph phb vdda vss cmfb_sc
.ends s1_core
