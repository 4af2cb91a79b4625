.. ------------------------------------------------------------------------
.. comparator_bias.rst   sub-ADC comparator, threshold ladder and bias
.. ------------------------------------------------------------------------

=====================================
Comparator, Threshold Ladder and Bias
=====================================

Every figure below comes from a schematic simulation in ngspice through
``signoff sim`` on the named bench and corner, unless the text says it came
from a development run.

1. StrongARM comparator (strongarm)
===================================

1.1 Design
----------

The comparator is a StrongARM latch with a differential-difference input.
Two equal NMOS pairs (4/0.5 um) share one clocked tail. The signal pair and
the reference pair both pull the internal nodes, so outp goes high when
(inp - inn) exceeds (refp - refn). Both pairs see the same 150 mV
differential at the threshold, which cancels their large-signal
compression when the two common modes are equal.

A high clk evaluates and a low clk resets. The latch nodes drive two
minimum inverters, which set or reset a NOR SR latch. The SR latch holds
the decision through the reset phase, so outp and outn stay valid until
the next evaluation. The inverters keep the load on both latch nodes equal
whatever the stored decision (see Section 4.1).

The ports are listed below.

======  =====  =====================================================
Port    Dir    Use
======  =====  =====================================================
inp     in     signal, positive side (0.9 V +/- 0.3 V)
inn     in     signal, negative side
refp    in     threshold, positive side (a ladder tap)
refn    in     threshold, negative side (a ladder tap)
clk     in     high evaluates, low resets
outp    out    high when inp - inn > refp - refn, held through reset
outn    out    complement of outp
vdda    inout  analog supply
vss     inout  ground
======  =====  =====================================================

1.2 Testbench
-------------

The comp_offset testbench sets one comparator at +vref/4 on the t75p and
t75n taps of the reference ladder, with refp and refn driven at 1.2 V and
0.6 V through 50 ohm and 50 pF of decoupling. The input is fed through 50
ohm per side and the clock at 5 MHz with 1 ns edges. Each output carries
the gate of one sky130_fd_sc_hd nand2 input and one inv input plus a 5 fF
wire estimate.

The threshold is found by a fixed-step search. A first ramp moves the
differential input by 6 mV per decision over 30 decisions (60 to 240 mV),
and a second ramp moves it by 0.4 mV per decision over 12 mV centred on the
first result. The threshold is the mid-point between the last low and the
first high decision. The error is taken against the ideal 150 mV, so it
includes the ladder. The testbench then holds the input 1 mV either side of
the threshold found, alternating each decision, and takes the decision
delay (clk at half supply to the output at half supply) and the supply
energy of one full cycle with a toggling output.

The testbench prints the figures below.

===========================  ==========================================
Figure                       Meaning
===========================  ==========================================
threshold_error_mv           absolute threshold error, differential
threshold_error_signed_mv    the same with its sign (input minus 150 mV)
decision_delay_ns            slower of both polarities, 1 mV overdrive
energy_pj                    vdda energy of one decision and its reset
tap_kick_mv                  peak-to-peak kickback on the t75p tap
===========================  ==========================================

1.3 Results
-----------

The nominal figures (no mismatch) are listed below. They and the mismatch
figures come from ``signoff sim signoff/sibpipe.toml comp_offset --corner C``
at each corner, with the 30-decision search passes.

============  ================  ==============  ===========  ==========
Corner        Error (mV)        Delay (ns)      Energy (pJ)  Kick (mV)
============  ================  ==============  ===========  ==========
tt_1v80_27c   -2.0              0.79            0.24         3.6
ss_1v70_m40c  -1.6              1.23            0.20         2.9
ff_1v90_85c   -2.0              0.57            0.35         4.3
============  ================  ==============  ===========  ==========

The mismatch figures come from 10 fixed-seed samples at each corner
(``--samples 10``) and are listed below. The signed error is used for the
statistics.

============  =====  =====  ===========  ===========  =========  ==========
Corner        Mean   Sigma  Mean + 3 s   Mean - 3 s   Max abs e  Max delay
============  =====  =====  ===========  ===========  =========  ==========
tt_1v80_27c   -3.8   7.3    +18.0        -25.7        15.2       0.80 ns
ss_1v70_m40c  -3.4   7.9    +20.2        -27.0        16.4       1.35 ns
ff_1v90_85c   -3.7   7.5    +18.7        -26.1        14.4       0.59 ns
============  =====  =====  ===========  ===========  =========  ==========

All error figures are in mV. The worst case of threshold error plus three
sigma is 27.0 mV at ss_1v70_m40c, against a budget of 60 mV. With 19
comparators at 5 MS/s the largest energy (0.36 pJ at ff_1v90_85c) gives
34 uW, against 0.4 mW planned. The clock load (the tail and four reset
gates) is driven from vddd and is not included.

The ten samples use the same seeds at every corner, so the three rows are
correlated. Ten samples give sigma to about +/-25 %. Development runs of 30
samples at tt_1v80_27c gave a sigma of 6.3 mV for this design and 7.8 mV
for the first cut with 1/0.15 latch devices.

2. Threshold ladder (refladder)
===============================

The ladder contains eight equal res_high_po segments (1 x 10.4 um, about
3.75 kohm each) from refp to refn and a MIM capacitor of about 1.8 pF
(30 x 30 um) from each tap to vss. It draws about 20 uA at 0.6 V. The taps
are listed below with the tap voltages of the comp_offset operating point
at tt_1v80_27c, which include the 1 mV drop in each 50 ohm reference
source.

======  ===========  ===========  =======================================
Tap     Ideal (V)    tt (V)       Used by
======  ===========  ===========  =======================================
t150p   1.050        1.0495       flash, +vref/2 (refp) and -vref/2 (refn)
t75p    0.975        0.97475      stages, +vref/4 (refp), -vref/4 (refn)
tmid    0.900        0.9000       flash, 0 (both inputs)
t75n    0.825        0.82525      stages, +vref/4 (refn), -vref/4 (refp)
t150n   0.750        0.7505       flash, -vref/2 (refp) and +vref/2 (refn)
======  ===========  ===========  =======================================

The t75p to t75n difference is 149.5 mV at every corner. Its error is part
of the threshold error in Section 1.3.

3. Bias (bias_beta)
===================

3.1 Design
----------

The bias is a constant-gm beta multiplier. An NMOS diode (4/2 um) and four
equal units of the same size with a res_high_po resistor (about 8.7 kohm)
in their common source set the current, and a PMOS mirror (8/2 um) closes
the loop. Eight NMOS copies of the diode sink the stage bias currents.

The start-up contains a weak pull-up (two 0.42/8 um PMOS in series, about
1 uA) on node su, an NMOS that pulls su low once vbn is up, and an NMOS
that pulls vbp low while su is high. In the running state su sits near
20 mV and the start-up draws only the pull-up current.

vcmi is 5/18 of vdda, taken from a divider of 18 equal res_high_po units
(about 40 kohm each) and buffered by a five-transistor follower with an
lvt PMOS pair. Two MIM capacitors of about 2 pF each decouple vcmi inside
the cell.

The ports are listed below.

============  =====  ==================================================
Port          Dir    Use
============  =====  ==================================================
ib1 .. ib8    out    NMOS mirror outputs, 10 uA at tt, from 0.35 V up
vcmi          out    OTA summing-node level, about 0.5 V
vdda          inout  analog supply
vss           inout  ground
============  =====  ==================================================

3.2 Testbench
-------------

The bias_start testbench ramps vdda from zero with rise time ramp (1 us and
1 ms in the sign-off row) and lets the cell settle for 50 us. Every output
feeds a PMOS diode (4/1 um) to a supply that ramps with vdda, plus a
0.1 pF wire estimate, and vcmi carries a further 2 pF. The reference current
is the operating point of ib1 with the supply held at vdd. current_ratio is
the current of ib1 averaged over the last 5 us over that reference.

The operating point is printed as op_current_ua, so a zero-current state
shows at once. The start-up leaves the core no zero-current solution.

3.3 Results
-----------

The results at each corner are listed below. Both ramps gave the same
figures to five digits.

============  ==========  ==========  ==========  ============  ============
Corner        Ratio 1 us  Ratio 1 ms  ib (uA)     vcmi (V)      Power (uW)
============  ==========  ==========  ==========  ============  ============
tt_1v80_27c   1.000       1.000       9.66        0.506         58
ss_1v70_m40c  1.000       1.000       6.34        0.478         38
ff_1v90_85c   1.000       1.000       14.48       0.534         90
============  ==========  ==========  ==========  ============  ============

Development runs of the same netlist gave the further figures below. The
output impedance of vcmi is taken at 1 kHz, and the output current at pin
voltages of 0.3 V and 0.9 V.

============  =================  ==============  ==============
Corner        vcmi impedance     ib at 0.3 V     ib at 0.9 V
============  =================  ==============  ==============
tt_1v80_27c   13.8 kohm          9.41 uA         9.87 uA
ss_1v70_m40c  16.4 kohm          6.26 uA         6.60 uA
ff_1v90_85c   11.4 kohm          13.87 uA        14.65 uA
============  =================  ==============  ==============

The bias current follows 1/(mobility R^2), so it spans 6.3 to 14.5 uA over
the corners while the gm that it sets stays constant. The stage OTAs must
be sized for that range.

4. Open items
=============

The comp_offset testbench holds one comparator on the ladder. At chip
level about half of the 14 comparators on t75p and t75n strobe together,
so the tap kickback there will be several times the 3 to 4 mV seen here.
Its effect on the thresholds has not been simulated.

The vcmi follower has an output impedance of 11 to 16 kohm at low
frequency, and vcmi relies on its 4 pF of decoupling for the charge that
the summing-node resets draw. The charge drawn per conversion has not yet
been taken from a stage simulation.

The ss_1v70_m40c decision delay is taken at 1 mV of overdrive. Smaller
overdrives take longer and were not simulated.
