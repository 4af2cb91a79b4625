* ------------------------------------------------------------------------
* sibpipe.spice   top level of the pipelined converter
* ------------------------------------------------------------------------
.subckt sibpipe vinp vinn refp refn vcm clk n1 n2
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l d7h d7l d8h d8l
+ t1 t2 t3 dclk vdda vddd vss

* ---------------------------------------------------------------- clock, bias, thresholds
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd vss clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda vss bias_beta
xlad refp refn t150p t75p tmid t75n t150n vss refladder

* ---------------------------------------------------------------- stages
* Odd stages sample on p1 and hold on p2, even stages the reverse.
* Stages 3 to 8 never swap, so their n is tied high.
xs1 vinp vinn r1p r1n refp refn vcm vcmi ib1 t75p t75n
+ p1 p1b p1e p1eb p2 p2b n1 d1h d1l vdda vddd vss mdac_s1
xs2 r1p r1n r2p r2n refp refn vcm vcmi ib2 t75p t75n
+ p2 p2b p2e p2eb p1 p1b n2 d2h d2l vdda vddd vss mdac_s2
xs3 r2p r2n r3p r3n refp refn vcm vcmi ib3 t75p t75n
+ p1 p1b p1e p1eb p2 p2b vddd d3h d3l vdda vddd vss mdac_s3
xs4 r3p r3n r4p r4n refp refn vcm vcmi ib4 t75p t75n
+ p2 p2b p2e p2eb p1 p1b vddd d4h d4l vdda vddd vss mdac_s3
xs5 r4p r4n r5p r5n refp refn vcm vcmi ib5 t75p t75n
+ p1 p1b p1e p1eb p2 p2b vddd d5h d5l vdda vddd vss mdac_s3
xs6 r5p r5n r6p r6n refp refn vcm vcmi ib6 t75p t75n
+ p2 p2b p2e p2eb p1 p1b vddd d6h d6l vdda vddd vss mdac_s3
xs7 r6p r6n r7p r7n refp refn vcm vcmi ib7 t75p t75n
+ p1 p1b p1e p1eb p2 p2b vddd d7h d7l vdda vddd vss mdac_s3
xs8 r7p r7n r8p r8n refp refn vcm vcmi ib8 t75p t75n
+ p2 p2b p2e p2eb p1 p1b vddd d8h d8l vdda vddd vss mdac_s3
xfl r8p r8n t150p tmid t150n refp refn vcm vcmi
+ p1 p1b p1e p1eb p2 p2b t1 t2 t3 vdda vss flash2

* ---------------------------------------------------------------- reference decoupling
* 50 pF on each reference, 28 units of 30 um x 30 um. Decoupling units
* need no matching, so m copies are used here.
xdrp refp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28
xdrn refn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28
xdcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=28

* ---------------------------------------------------------------- wire loads
* estimated routing between stages, about 100 um of met2 each
cw1p r1p vss 10f
cw1n r1n vss 10f
cw2p r2p vss 10f
cw2n r2n vss 10f
cw3p r3p vss 10f
cw3n r3n vss 10f
cw4p r4p vss 10f
cw4n r4n vss 10f
cw5p r5p vss 10f
cw5n r5n vss 10f
cw6p r6p vss 10f
cw6n r6n vss 10f
cw7p r7p vss 10f
cw7n r7n vss 10f
cw8p r8p vss 10f
cw8n r8n vss 10f
.ends sibpipe
