comp_offset threshold search on the +vref/4 comparator
* ------------------------------------------------------------------------
* comp_offset.sp   threshold error, decision delay and energy of strongarm
* ------------------------------------------------------------------------

.include spice/refladder.spice
* A 1 mV overdrive is resolved only with reltol at 1e-4 or tighter.
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- search settings
* Pass 1 ramps the differential input by 6 mV a decision over +/-90 mV.
* Pass 2 ramps by 0.4 mV a decision over +/-6 mV about the pass-1 result,
* which holds the threshold to within 3 mV.
.param tclk     = 200n
.param vcm      = 0.9
.param ideal    = 0.150
.param span     = 0.090
.param window   = 0.006
.param d0       = {ideal - span}
.param d1       = {ideal + span}
.param ncyc     = 30
.param dither   = 0
.param tramp    = {ncyc*tclk}
.param tend     = {tramp + tclk}
.csparam tclk   = {tclk}
.csparam ncyc   = {ncyc}
.csparam tend   = {tend}
.csparam ideal  = {ideal}
.csparam span   = {span}
.csparam window = {window}
.csparam vsupply = {vdd}

* ---------------------------------------------------------------- supplies
vdda   vdda   0  {vdd}
vss    vss    0  0
vload  vload  0  {vdd}

* ---------------------------------------------------------------- references
vrefp  refp_src  0     1.2
rrefp  refp_src  refp  50
vrefn  refn_src  0     0.6
rrefn  refn_src  refn  50
xdecp  refp  vss  sky130_fd_pr__cap_mim_m3_1  w=160  l=160
xdecn  refn  vss  sky130_fd_pr__cap_mim_m3_1  w=160  l=160
xladder refp refn t150p t75p tmid t75n t150n vss refladder

* ---------------------------------------------------------------- input
* A slow ramp plus a square wave of +/-dither that flips during each reset.
* The ramp serves the search, and the square wave the delay pass.
vinp_ramp  inp_mid  0        pwl(0 {vcm + d0/2}  {tramp} {vcm + d1/2})
vinp_step  inp_src  inp_mid  pulse({-dither/2} {dither/2} 0 1n 1n {tclk - 1n} {2*tclk})
vinn_ramp  inn_mid  0        pwl(0 {vcm - d0/2}  {tramp} {vcm - d1/2})
vinn_step  inn_src  inn_mid  pulse({dither/2} {-dither/2} 0 1n 1n {tclk - 1n} {2*tclk})
rinp       inp_src  inp      50
rinn       inn_src  inn      50

* ---------------------------------------------------------------- clock
vclk  clk_src  0    pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rclk  clk_src  clk  50

* ---------------------------------------------------------------- device under test
xdut inp inn t75p t75n clk outp outn vdda vss strongarm

* ---------------------------------------------------------------- output load
* One sky130_fd_sc_hd nand2 input and one inv input per output, with the
* cells' own device sizes, plus 5 fF of wire.
.subckt gate_load a vdd vss
xn1  y1  a  vss  vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xp1  y1  a  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xn2  y2  a  vss  vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xp2  y2  a  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xwire a  vss  sky130_fd_pr__cap_mim_m3_1  w=1.6  l=1.6
.ends gate_load
xloadp  outp  vload  vss  gate_load
xloadn  outn  vload  vss  gate_load

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(t75p) v(t75n) i(vdda)
let half = vsupply/2
let tstart = tclk

* ---------------------------------------------------------------- pass 1, coarse
tran 0.5n $&tend
meas tran tcoarse when v(outp)=$&half rise=1 td=$&tstart
let step1 = 2*span/ncyc
let k1 = floor((tcoarse - tclk/2)/tclk)
let thr1 = ideal - span + step1*k1 - step1/2
let lo = thr1 - window
let hi = thr1 + window
set lo = $&lo
set hi = $&hi

* ---------------------------------------------------------------- pass 2, fine
alterparam d0 = $lo
alterparam d1 = $hi
reset
tran 0.5n $&tend
meas tran tfine when v(outp)=$&half rise=1 td=$&tstart
let step2 = 2*window/ncyc
let k2 = floor((tfine - tclk/2)/tclk)
let thr2 = $lo + step2*k2 - step2/2
let error_signed = 1000*(thr2 - ideal)
let error_abs = abs(error_signed)
set threshold = $&thr2
set error_signed = $&error_signed
set error_abs = $&error_abs

* ---------------------------------------------------------------- pass 3, delay and energy
* The input sits 1 mV either side of the threshold found, alternating each
* decision, so every decision flips the SR latch.
alterparam d0 = $threshold
alterparam d1 = $threshold
alterparam dither = 0.001
alterparam ncyc = 4
reset
tran 0.1n $&tend
meas tran delay_n trig v(clk) val=$&half rise=2 targ v(outn) val=$&half rise=1 td=$&tstart
meas tran delay_p trig v(clk) val=$&half rise=3 targ v(outp) val=$&half rise=1 td=$&tstart
meas tran charge integ i(vdda) from=290n to=490n
meas tran tap_high max v(t75p) from=290n to=390n
meas tran tap_low min v(t75p) from=290n to=390n
let delay = 1e9*(delay_n*(delay_n ge delay_p) + delay_p*(delay_p gt delay_n))
let energy = -1e12*vsupply*charge
let kick_mv = 1000*(tap_high - tap_low)

echo "threshold_error_mv = $error_abs"
echo "threshold_error_signed_mv = $error_signed"
echo "decision_delay_ns = $&delay"
echo "energy_pj = $&energy"
echo "tap_kick_mv = $&kick_mv"

* CPU of this run, for the CI summary
shell tclsh $ROOT/benches/cpu_time.tcl
.endc

.end
