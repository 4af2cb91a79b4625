* ------------------------------------------------------------------------
* mdac_core.spice   stage-2 and quarter-size MDAC cores, flash dummy load
* ------------------------------------------------------------------------
* mdac_net, tgate, the OTAs and cmfb_sc are listed cells, which sign-off
* loads ahead of the including deck.

* ------------------------------------------------------------------------
* stage-2 core, half of stage 1
* ------------------------------------------------------------------------
.subckt s2_core inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss

* 0.25 pF per capacitor
xnet inp inn outp outn sump sumn refp refn vcm vcmi ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss
+ mdac_net cw=11.03 nin=3 nfb=2 nref=1 nsh=1 wtop=2 wtoph=1

xota sumn sump outp outn cmfb vbn ibias vdda vss ota_fc_s2
xcmfb outp outn vcm vbn cmfb ps psb ph phb vdda vss cmfb_sc

* estimated wire loads
cwop outp vss 15f
cwon outn vss 15f
cwsp sump vss 4f
cwsn sumn vss 4f
.ends s2_core

* ------------------------------------------------------------------------
* stages 3 to 8, a quarter of stage 1
* ------------------------------------------------------------------------
.subckt s3_core inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss

* 0.125 pF per capacitor
xnet inp inn outp outn sump sumn refp refn vcm vcmi ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss
+ mdac_net cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5

xota sumn sump outp outn cmfb vbn ibias vdda vss ota_fc_s3
xcmfb outp outn vcm vbn cmfb ps psb ph phb vdda vss cmfb_sc

* estimated wire loads
cwop outp vss 10f
cwon outn vss 10f
cwsp sump vss 3f
cwsn sumn vss 3f
.ends s3_core

* ------------------------------------------------------------------------
* input load of a quarter-size stage, carried by the flash
* ------------------------------------------------------------------------
* The capacitors sample like stage 9 would and return to vcm while it holds.
.subckt q_stage_load inp inn refp refn vcm vcmi ps psb pse ph phb vdda vss
xnet inp inn vcm vcm sump sumn refp refn vcm vcmi ps psb pse ph phb
+ vss vdda vss vdda ph phb vss vdda vss vdda vss vdda ph phb vss vdda vdda vss
+ mdac_net cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5
.ends q_stage_load
