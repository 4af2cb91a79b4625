* ------------------------------------------------------------------------
* refladder.spice   sub-ADC threshold ladder, eight poly segments
* ------------------------------------------------------------------------

.subckt refladder refp refn t150p t75p tmid t75n t150n vss

* ---------------------------------------------------------------- segments
* Each segment is one res_high_po unit of about 3.75 kohm, so the ladder
* draws 20 uA from refp to refn. Equal units in one orientation keep the
* head resistance of every segment alike.
xr1  refp   upper1 vss  sky130_fd_pr__res_high_po  w=1  l=10.4  mult=1
xr2  upper1 t150p  vss  sky130_fd_pr__res_high_po  w=1  l=10.4  mult=1
xr3  t150p  t75p   vss  sky130_fd_pr__res_high_po  w=1  l=10.4  mult=1
xr4  t75p   tmid   vss  sky130_fd_pr__res_high_po  w=1  l=10.4  mult=1
xr5  tmid   t75n   vss  sky130_fd_pr__res_high_po  w=1  l=10.4  mult=1
xr6  t75n   t150n  vss  sky130_fd_pr__res_high_po  w=1  l=10.4  mult=1
xr7  t150n  lower1 vss  sky130_fd_pr__res_high_po  w=1  l=10.4  mult=1
xr8  lower1 refn   vss  sky130_fd_pr__res_high_po  w=1  l=10.4  mult=1

* ---------------------------------------------------------------- tap decoupling
* About 1.8 pF per tap holds the kickback of the comparators on a tap
* to a few millivolts, and the tap recovers within about 15 ns.
xc1  t150p  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xc2  t75p   vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xc3  tmid   vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xc4  t75n   vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xc5  t150n  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends refladder
