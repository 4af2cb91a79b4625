* ------------------------------------------------------------------------
* mdac_stage.spice   1.5-bit stages: core, sub-ADC and switch control
* ------------------------------------------------------------------------
* The sub-ADC strobes on pseb, as the top plates open, while the stage
* input is still the previous stage's settled residue.

* ------------------------------------------------------------------------
* stage 1
* ------------------------------------------------------------------------
.subckt mdac_s1 inp inn outp outn refp refn vcm vcmi ibias tp tn
+ ps psb pse pseb ph phb n dh dl vdda vddd vss
xcore inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss s1_core
xhigh inp inn tp tn pseb dh dhn vdda vss strongarm
xlow  inp inn tn tp pseb dl dln vdda vss strongarm
xctl ph n dh dl a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb
+ vddd vss mdac_ctrl
.ends mdac_s1

* ------------------------------------------------------------------------
* stage 2
* ------------------------------------------------------------------------
.subckt mdac_s2 inp inn outp outn refp refn vcm vcmi ibias tp tn
+ ps psb pse pseb ph phb n dh dl vdda vddd vss
xcore inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss s2_core
xhigh inp inn tp tn pseb dh dhn vdda vss strongarm
xlow  inp inn tn tp pseb dl dln vdda vss strongarm
xctl ph n dh dl a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb
+ vddd vss mdac_ctrl
.ends mdac_s2

* ------------------------------------------------------------------------
* stages 3 to 8
* ------------------------------------------------------------------------
* These stages never swap: cap a always feeds back on ph, cap b alone
* takes the DAC level, and n is unused.
.subckt mdac_s3 inp inn outp outn refp refn vcm vcmi ibias tp tn
+ ps psb pse pseb ph phb n dh dl vdda vddd vss
xcore inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
+ ph phb vss vddd vss vddd vss vddd vss vddd b_p b_pb b_z b_zb b_m b_mb vdda vss s3_core
xhigh inp inn tp tn pseb dh dhn vdda vss strongarm
xlow  inp inn tn tp pseb dl dln vdda vss strongarm
xctl ph dh dl b_p b_pb b_z b_zb b_m b_mb vddd vss mdac_ctrl_fixed
.ends mdac_s3
