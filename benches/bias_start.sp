bias_start start-up of the beta-multiplier bias from a supply ramp
* ------------------------------------------------------------------------
* bias_start.sp   bias current after a supply ramp, against its op value
* ------------------------------------------------------------------------

.param ramp     = 1u
.param settle   = 50u
.param vstart   = {vdd}
.param tend     = {ramp + settle}
.param tmax     = {tend/2000}
.csparam tend   = {tend}
.csparam tmax   = {tmax}
.csparam settle = {settle}
.csparam vsupply = {vdd}

* ---------------------------------------------------------------- supplies
* The cell and the stage loads ramp together but from separate sources, so
* that the cell supply current is the bias and vcmi power alone.
vdda   vdda   0  pwl(0 {vstart} {ramp} {vdd})
vload  vload  0  pwl(0 {vstart} {ramp} {vdd})
vss    vss    0  0

* ---------------------------------------------------------------- device under test
xdut ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda vss bias_beta

* ---------------------------------------------------------------- stage loads
* Each output feeds the PMOS diode of an OTA bias input. The zero-volt
* source on ib1 reads its current.
.subckt ota_diode bias vdd
xp  bias  bias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends ota_diode
vsense  ib1_load  ib1  0
xload1  ib1_load  vload  ota_diode
xload2  ib2       vload  ota_diode
xload3  ib3       vload  ota_diode
xload4  ib4       vload  ota_diode
xload5  ib5       vload  ota_diode
xload6  ib6       vload  ota_diode
xload7  ib7       vload  ota_diode
xload8  ib8       vload  ota_diode

* ---------------------------------------------------------------- bias wires
* Each bias line crosses the macro to its stage, about 0.1 pF.
xwire1  ib1  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xwire2  ib2  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xwire3  ib3  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xwire4  ib4  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xwire5  ib5  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xwire6  ib6  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xwire7  ib7  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xwire8  ib8  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7

* ---------------------------------------------------------------- vcmi load
* The summing-node reset switches load vcmi with about 2 pF in all.
xcsum  vcmi  vss  sky130_fd_pr__cap_mim_m3_1  w=32  l=32

.control
set num_threads=1
save i(vsense) i(vdda) v(vcmi)

* ---------------------------------------------------------------- operating point
* The supply is held at vdd for this point. The start-up leaves the core
* no zero-current solution, and op_current_ua shows which state was found.
op
let iop = i(vsense)
set iop = $&iop
let op_ua = 1e6*iop
set op_ua = $&op_ua

* ---------------------------------------------------------------- ramp from zero
alterparam vstart = 0
reset
tran $&tmax $&tend 0 $&tmax
let twindow = tend - 5u
meas tran iend avg i(vsense) from=$&twindow to=$&tend
meas tran isupply avg i(vdda) from=$&twindow to=$&tend
meas tran vcmi_end avg v(vcmi) from=$&twindow to=$&tend
let ratio = iend/$iop
let ib_ua = 1e6*iend
let power_uw = -1e6*vsupply*isupply

echo "current_ratio = $&ratio"
echo "op_current_ua = $op_ua"
echo "bias_current_ua = $&ib_ua"
echo "vcmi = $&vcmi_end"
echo "bias_power_uw = $&power_uw"

* CPU of this run, for the CI summary
shell tclsh $ROOT/benches/cpu_time.tcl
.endc

.end
