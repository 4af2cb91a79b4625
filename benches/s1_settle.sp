s1_settle stage-1 residue settling after a full-scale step
* ------------------------------------------------------------------------
* s1_settle.sp   stage-1 end-of-hold error, both step polarities
* ------------------------------------------------------------------------
.include spice/mdac_core.spice
.include spice/mdac_stage.spice
.include spice/refladder.spice

.options reltol=1e-5

.param tclk   = 200n
.param nconv  = 12
.param thold  = 2u
.param pol    = 1
.param tstop  = {nconv*tclk + thold}
.param vin    = 0.3
.param dlevel = {pol > 0 ? vddd : 0}
.csparam tclk  = {tclk}
.csparam nconv = {nconv}
.csparam tstop = {tstop}
.csparam vlogic = {vddd}

* ---------------------------------------------------------------- supplies
vdda vdda 0 {vdd}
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

* ---------------------------------------------------------------- input at full scale
vinp inp_src 0 {0.9 + pol*vin}
rinp inp_src inp 50
vinn inn_src 0 {0.9 - pol*vin}
rinn inn_src inn 50

* ---------------------------------------------------------------- clock
* The clock stops low after nconv pulses, so the last hold of stage 1 runs
* on to tstop and shows the final value of the same conversion.
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk} {nconv})
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd vss clkgen

* ---------------------------------------------------------------- bias
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda vss bias_beta
* outputs of the absent stages sink from vdda as a stage would
vib3 ib3 vdda 0
vib4 ib4 vdda 0
vib5 ib5 vdda 0
vib6 ib6 vdda 0
vib7 ib7 vdda 0
vib8 ib8 vdda 0

* ---------------------------------------------------------------- stage 1, forced decision
vdh dh_src 0 {dlevel}
rdh dh_src dh 50
vdl dl_src 0 {dlevel}
rdl dl_src dl 50
xctl p2 vddd dh dl a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb
+ vddd vss mdac_ctrl
xdut inp inn outp outn refp refn vcm vcmi ib1 p1 p1b p1e p2 p2b
+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss s1_core

* ---------------------------------------------------------------- stage-2 load
xs2 outp outn r2p r2n refp refn vcm vcmi ib2 t75p t75n
+ p2 p2b p2e p2eb p1 p1b vddd d2h d2l vdda vddd vss mdac_s2
cwop outp vss 10f
cwon outn vss 10f

.control
set num_threads=1
save v(outp) v(outn) v(p2e)
let error = vector(2)
let residue = vector(2)
let index = 0
let half = vlogic/2

foreach polarity 1 -1
  alterparam pol = $polarity
  reset
  tran 0.1n $&tstop 0 0.5n

* end of hold, one period after the last p2e fall of the running clock
  meas tran tlast when v(p2e)=$&half fall=last
  let tend = tlast + tclk
  meas tran vend find v(outp,outn) at=$&tend
  meas tran vfinal find v(outp,outn) at=$&tstop
  let error[index] = 1000*(vend - vfinal)
  let residue[index] = vfinal
  let index = index + 1
end

let error_pos_mv = error[0]
let error_neg_mv = error[1]
let residue_pos_v = residue[0]
let residue_neg_v = residue[1]
let error_mv = vecmax(abs(error))
print error_pos_mv error_neg_mv residue_pos_v residue_neg_v error_mv
.endc
.end
