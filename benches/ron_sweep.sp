ron: on-resistance of the MDAC switches over the signal range
* ------------------------------------------------------------------------
* ron_sweep.sp   worst switch on-resistance over 0.6 to 1.2 V
* ------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vsig a 0 0.9

* one tgate unit and each switch as the cores size it
xunit a bu vddd vss vdda vss tgate
xin1  a bi1 vddd vss vdda vss tgate units=10
xfb1  a bf1 vddd vss vdda vss tgate units=3
xref1 a br1 vddd vss vdda vss tgate units=2
xin2  a bi2 vddd vss vdda vss tgate units=3
xin3  a bi3 vddd vss vdda vss tgate units=2

* 1 mV across each switch
vu  bu  a 1m
vi1 bi1 a 1m
vf1 bf1 a 1m
vr1 br1 a 1m
vi2 bi2 a 1m
vi3 bi3 a 1m

.control
set num_threads=1
dc vsig 0.6 1.2 0.01
let r_unit = 1m/abs(i(vu))
let r_in1 = 1m/abs(i(vi1))
let r_fb1 = 1m/abs(i(vf1))
let r_ref1 = 1m/abs(i(vr1))
let r_in2 = 1m/abs(i(vi2))
let r_in3 = 1m/abs(i(vi3))
let unit_ohm = vecmax(r_unit)
let s1_input_ohm = vecmax(r_in1)
let s1_feedback_ohm = vecmax(r_fb1)
let s1_dac_ohm = vecmax(r_ref1)
let s2_input_ohm = vecmax(r_in2)
let s3_input_ohm = vecmax(r_in3)
print unit_ohm s1_input_ohm s1_feedback_ohm s1_dac_ohm s2_input_ohm s3_input_ohm

* CPU of this run, for the CI summary
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end
