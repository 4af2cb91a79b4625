* ------------------------------------------------------------------------
* flash2.spice   2-bit back-end flash with its dummy stage load
* ------------------------------------------------------------------------
* The flash strobes like a ninth stage, at the end of stage 8's hold. The
* dummy load gives stage 8 the same load as stages 3 to 7.
.subckt flash2 inp inn t150p tmid t150n refp refn vcm vcmi
+ ps psb pse pseb ph phb t1 t2 t3 vdda vss
xlow  inp inn t150n t150p pseb t1 t1n vdda vss strongarm
xmid  inp inn tmid tmid pseb t2 t2n vdda vss strongarm
xhigh inp inn t150p t150n pseb t3 t3n vdda vss strongarm
xload inp inn refp refn vcm vcmi ps psb pse ph phb vdda vss q_stage_load
.ends flash2
