s1_psrr stage-1 residue rejection of 1 MHz ripple on vdda
* ------------------------------------------------------------------------
* s1_psrr.sp   stage-1 differential residue against analog-supply ripple
* ------------------------------------------------------------------------
.include spice/mdac_core.spice
.include spice/refladder.spice

* reltol 1e-4 leaves the ripple-free residues repeating within 3 uV, and
* 1e-5 gave a rejection_db within 0.6 dB of it at nearly three times the
* CPU time.
.options reltol=1e-4 klu

* ---------------------------------------------------------------- timing
* Three warm-up conversions, five before the record and a record of 5, one
* period of the ripple. The same run is made with and without the ripple.
.param nconv   = 12
.param tstop   = {nconv*200n + 5n}
.param tmax    = 2n
.param vlogic  = {vddd}
.param cmfbic1 = 0.65
.param cmfbic2 = 0.65
.csparam tstop   = {tstop}
.csparam tmax    = {tmax}
.csparam vlogic  = {vlogic}
.csparam vsupply = {vdd}

* ---------------------------------------------------------------- supplies
vdda vdda 0 dc {vdd} sin({vdd} 0 1meg 0 0 0)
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
vclk clk_src 0 pulse(0 {vlogic} 0 1n 1n 99n 200n)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd vss clkgen

* ---------------------------------------------------------------- input and decision
* 0.2 V differential with D = 0 puts the residue at 0.4 V.
vinp inp_src 0 1.0
rinp inp_src inp 50
vinn inn_src 0 0.8
rinn inn_src inn 50
vdh dh_src 0 0
rdh dh_src dh 50
vdl dl_src 0 {vlogic}
rdl dl_src dl 50

* ---------------------------------------------------------------- bias
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda vss bias_beta
vib3 ib3 vdda 0
vib4 ib4 vdda 0
vib5 ib5 vdda 0
vib6 ib6 vdda 0
vib7 ib7 vdda 0
vib8 ib8 vdda 0

* ---------------------------------------------------------------- stage 1
xctl p2 vddd dh dl a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb
+ vddd vss mdac_ctrl
xdut inp inn outp outn refp refn vcm vcmi ib1 p1 p1b p1e p2 p2b
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss s1_core

* ---------------------------------------------------------------- stage-2 load
* Stage 2 holds with D = 0 while stage 1 samples. Its switch controls are
* idle while stage 1 holds, so they come straight from the phases.
xs2 outp outn r2p r2n refp refn vcm vcmi ib2 p2 p2b p2e p1 p1b
+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss s2_core
xk2h outp outn t75p t75n p2eb d2h d2hn vdda vss strongarm
xk2l outp outn t75n t75p p2eb d2l d2ln vdda vss strongarm
cwop outp vss 10f
cwon outn vss 10f

* ---------------------------------------------------------------- CMFB start
* Each CMFB capacitor starts charged to vcm less its own vbn, near its
* settled charge. The control block reads both vbn from an operating point.
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmfb)={cmfbic1}
.ic v(r2p)=0.9 v(r2n)=0.9 v(xs2.cmfb)={cmfbic2}

.control
set num_threads=1
op
let x = v(xdut.vbn)
alterparam cmfbic1 = $&x
let x = v(xs2.vbn)
alterparam cmfbic2 = $&x
reset

* residues of conversions 4 to 13
* Each residue is read 1 ns before the p2e fall. The stage-2 switches kick
* the output by 5 mV within 50 ps of that edge, so a reading on the edge
* itself moves by 100 uV with the time grid.
* The ripple is switched with alter, which needs no second reset and gave
* the same residues to the last digit.
foreach amplitude 0 10m
  alter @vdda[sin] = [ $&vsupply $amplitude 1meg 0 0 0 ]
  save v(outp) v(outn) v(p2e)
  tran 0.1n $&tstop 0 $&tmax
  let vod = v(outp) - v(outn)
  let half = vlogic/2
  let residue = vector(10)
  let tsample = vector(10)
  let k = 0
  while k < 10
    let edge = k + 4
    meas tran tk when v(p2e)=$&half fall=$&edge
    let tk = tk - 1n
    meas tran rk find vod at=$&tk
    let residue[k] = rk
    let tsample[k] = tk
    let k = k + 1
  end
  set runplot_$amplitude = $curplot
end

* ripple response, least-squares sine at 1 MHz through one period
let record = vector(5)
let previous = vector(5)
let trecord = vector(5)
let k = 0
while k < 5
  let record[k] = {$runplot_10m}.residue[k + 5] - {$runplot_0}.residue[k + 5]
  let previous[k] = {$runplot_0}.residue[k + 5] - {$runplot_0}.residue[k]
  let trecord[k] = {$runplot_0}.tsample[k + 5]
  let k = k + 1
end
let s = sin(2*pi*1e6*trecord)
let c = cos(2*pi*1e6*trecord)
let sss = mean(s*s)
let scc = mean(c*c)
let ssc = mean(s*c)
let det = sss*scc - ssc*ssc

let d = record - mean(record)
let a = (scc*mean(d*s) - ssc*mean(d*c))/det
let b = (sss*mean(d*c) - ssc*mean(d*s))/det
let ripple_uv = 1e6*sqrt(a*a + b*b)
let rejection_db = 20*log10(10e-3/sqrt(a*a + b*b))

* The same fit to the ripple-free record less the five conversions before
* it shows whether the record still carries the CMFB start-up.
let d = previous - mean(previous)
let a = (scc*mean(d*s) - ssc*mean(d*c))/det
let b = (sss*mean(d*c) - ssc*mean(d*s))/det
* A 1 pV floor keeps the logarithm finite on an exactly repeated record.
let zero_ripple_db = 20*log10(10e-3/(sqrt(a*a + b*b) + 1e-12))

let residue_v = {$runplot_0}.residue[9]
print residue_v ripple_uv rejection_db zero_ripple_db

* CPU of this run, for the CI summary
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
