.. ------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------------

============
Design Notes
============

Each note below is a failure met while building the first cut, with its
cause and its fix. Figures come from schematic simulations at the run
named.

1. Stage core
=============

1.1 Common-mode loop without gain
---------------------------------

The first stage-1 core settled to 27 mV differential where 0.6 V was due,
with both outputs near 0.05 V (plain ngspice run of s1_core with clkgen and
mdac_ctrl at tt). The CMFB node drove the whole folding sources (84/3 um per
side), whose gate capacitance of about 4 pF swamped the 55 fF sense caps.
The switched-capacitor loop then moved the node by about 25 mV per
conversion and the folding nodes sat at ground. Each folding source is now
split into a fixed share biased from vbn and a small CMFB share (8/1 um in
stage 1). The same run then gave a 0.200 V residue for a 0.4 V input and
D = +1, with the output common mode at 0.90 V after four conversions.

1.2 Switch resistance independent of width
------------------------------------------

The first Ron sweep gave about 1 kohm whatever the width, because nrd and
nrs were left at 0.29 squares. They are now 0.29/W.

1.3 Standard-Vt current sources out of headroom
-----------------------------------------------

Standard-Vt PMOS current sources at W/L = 1 put the ibias pin at 0.1 V at
ss, 1.7 V, -40 C. Every PMOS of the OTA is now lvt, and the bias diode
takes W/L = 8.

1.4 Gain at the ends of the output range
----------------------------------------

Long-channel cascodes (L = 3 um sources, L = 2 um cascodes) give about
74 dB at mid-scale at tt but 63 to 65 dB at 0.6 and 1.2 V per side at every
corner, against the 76 dB planned for stage 1 (open-loop development runs).
Gain-boosted cascodes are the planned fix and are not built yet.

1.5 Multiplied instances rejected by ngspice
--------------------------------------------

The first switch network scaled its transmission gates with m on the
subcircuit instance. The netlist that sign-off assembles holds a cell's
subcircuit once for the cell and again under each listed parent, and
ngspice's parameter parser rejects m on an instance of a subcircuit that is
defined twice ("0 formal but 1 actual params"). tgate now takes a units
parameter that multiplies its devices, and instances pass units.

1.6 Subcircuit parameters lost by xschem
----------------------------------------

xschem writes no parameters on the .subckt line of a schematic netlisted as
the top level. The build now netlists each cell as an instance of its
symbol, whose format carries the parameters, and keeps that cell's
subcircuit. That netlist leaves the instance's pins open, so xschem exits
with status 10, and the build checks for the .subckt block instead.

2. Clock generator
==================

With three delay cells in each advance chain, the early phases led the
late ones by 1.04 ns at ff, 1.9 V, 85 C (plain ngspice run of clkgen with
0.6 pF loads), too close to the 1 ns minimum. A fourth cell gives 1.30 ns
at ff and 2.17 ns at ss, with a non-overlap of 1.33 ns at ff and 2.28 ns
at ss.

3. Comparator and bias
======================

3.1 Hysteresis from the SR latch load
-------------------------------------

A NAND SR latch straight on the latch nodes loaded them by its stored
state, and the threshold moved from 158.5 mV on a rising ramp to 137.5 mV
on a falling one (development run at tt). Two minimum inverters now buffer
the latch nodes into a NOR SR latch, and the two ramps gave 147.5 and
149.5 mV.

3.2 Threshold that depended on the time step
--------------------------------------------

With trapezoidal integration the latch outputs rang at the time step, and
the threshold moved from 142.5 mV to 82.5 mV as the largest step went from
0.1 ns to 0.5 ns. The comparator benches and the converter bench use gear
integration, and both steps then gave the same threshold.

3.3 Offset of the first comparator
----------------------------------

With 1/0.15 um latch devices the offset sigma was 7.8 mV over 30
development samples at tt. The latch devices are now 2/0.3 um (6.3 mV,
0.2 ns slower).

3.4 Start-up hidden by the operating point
------------------------------------------

With the start-up device removed, the operating point still found the
9.66 uA state while a 1 us supply ramp left the core at zero current
(current_ratio 5e-7). Start-up is therefore judged from the ramp, never
from the operating point.

4. Logic and measurement
========================

4.1 Delay lines that Yosys could not read
-----------------------------------------

Yosys read_verilog failed on packed two-dimensional delay lines inside a
generate loop ("Failed to detect width of signal access"). The delay lines
are flat vectors, with a separate branch for a one-stage line.

4.2 Library named after nothing
-------------------------------

ngspice vlnggen takes the library name from its first argument ending in
.v, and built a file named ".so" from the .sv sources. The build passes a
link named sibpipe_cosim.v with -sv, and checks that the library exists,
because ngspice exits with status 0 when Verilator fails.

4.3 Reset without an edge
-------------------------

A reset held low from time zero gives Verilator no edge, so the LFSRs
stayed at zero and N never changed in a first d_cosim run. The converter
bench holds rst_n low across the first clock edges.

4.4 Nyquist spur off by 3 dB in a test
--------------------------------------

A test took the reference for a spur at the Nyquist bin as an amplitude
ratio, 3 dB off for that bin. The reference now uses power by direct
correlation.
