.. ------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------------

============
Design Notes
============

Each note below is a failure met while building the converter, with its
cause and its fix. Figures come from schematic simulations at the run
named, except where a note names the extracted layout.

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
Note 1.11 gives the part that was fixed, and notes 1.13 to 1.19 the
gain-boosted cascodes that replaced this bias.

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

1.7 Common mode off at the start of the settling bench
------------------------------------------------------

The first settling runs clocked the stage from its operating point and
measured after two conversions. The output common mode was still 70 mV
low, and its drift during the hold showed in the residue as a 50 ns tail.
The bench now starts the CMFB capacitors charged to vcm less vbn, the
charge that the refresh capacitors settle them to.

1.8 Common-mode offset from the CMFB share
------------------------------------------

With that start the output common mode settled 45 mV above vcm. The CMFB
device (8/1 um) carried less than its share at a gate voltage of vbn, so
the loop moved the CMFB node 41 mV above vbn. The fixed share of the
stage-1 folding source was raised so that the CMFB device carries 10 uA at
vbn, and the common mode then settled within 5 mV of vcm (s1_settle).

1.9 Slow stage-1 settling
-------------------------

The stage-1 loop crossed over at 10 to 19 MHz and settled with a time
constant of about 12 ns, leaving 0.55 mV at ss, -40 C. The input pair had
L = 1 um, whose gate capacitance took the feedback factor down to 0.38. The
pair now has L = 0.5 um and the tail 120 uA. A tail of about 45 ns remained:
the folding-source gates load vbn with about 5 pF, and the step on the
folding nodes at the start of hold kicks vbn through their gate-drain
capacitance. The bias leg now runs at 20 uA with a replica twice as wide.

1.10 Quarter-size stages short of their residue
-----------------------------------------------

Stages 3 to 8 reached only -0.57 and +0.54 V of a 0.6 V residue by the end
of hold, with a loop crossover of 5.9 MHz (s3_loop at tt), and stage 2
crossed over at 9.8 MHz. The CMFB sense caps, comparators, wires and switch
junctions do not scale with the stage, so a quarter of stage 1's current is
not enough. Stages 3 to 8 now run a 60 uA tail with an L = 0.5 um pair
(16.5 MHz), and stage 2 an 80 uA tail (20.0 MHz), both s2_loop and s3_loop
at tt.

1.11 Gain lost at the ends of the output range
----------------------------------------------

The stage-1 OTA kept 37 dB of gain at the ends of the output range at ff,
85 C (s1_loop). Its NMOS cascode gate sat 1.09 V up, so outputs under about
0.6 V pushed the cascode out of saturation, and the PMOS cascode did the
same above about 1.2 V. Shorter bias resistors then placed both cascode gates
for outputs from about 0.5 to 1.3 V (by hand calculation), and the lowest A0 was 48.8 dB (ss, 85 C) to
67.2 dB (ff, -40 C) over the six s1_loop points. The resistor bias has
since been replaced (1.13).

1.12 Loop injections that leaked into each other
------------------------------------------------

The first loop bench injected the differential and the common-mode signals
in the same AC run. At the ends of the output range the two halves of the
OTA differ, so each injection leaked into the other loop and the crossover
moved between 10 and 19 MHz with the sign of the residue. Each loop now has
its own pair of runs.

1.13 Booster references that drifted with the bias
--------------------------------------------------

The first booster references were a resistor fed from the bias current,
which runs from 6.6 uA (ss, -40 C) to 14.9 uA (ff, 85 C), so vrn moved from
0.22 to 0.43 V and A0 fell to 64 dB at +/-0.6 V at ff, 85 C (s1_loop).
Replica devices now set the references, vrn from the folding sources and
vrp from the top sources, so each follows its own saturation voltage
(vrn 0.16 to 0.31 V over the corners).

1.14 Output common mode low with the replica references
-------------------------------------------------------

With the replica drain at vrn, the 8/1 um CMFB device carried about 18 uA
in place of 10 uA and the output common mode sat 40 to 49 mV low. The
folding widths were rebalanced (104, 75 and 55 um in stages 1, 2 and 3 to
8). Stages 2 and 3 were checked within +/-10 mV in scratch runs, and the
stage-1 settle runs show an output common mode of 0.885 to 0.914 V.

1.15 Booster pair in triode at the fast corner
----------------------------------------------

At ff, 85 C the booster input pair left saturation, which gave a 6.7 MHz
booster and a 0.12 mV settling tail in a scratch step test. booster_n now
has lvt mirrors.

1.16 Booster loop margin
------------------------

The first booster loops had 23 degrees of margin. L = 1.5 um mirrors and
MIM compensation capacitors give 54 to 68 degrees over the states run
(booster_pm_deg of the loop benches).

1.17 Narrow booster devices
---------------------------

Narrow booster devices cost about 4 dB of A0. The unit width was doubled
and the unit count halved.

1.18 Settling tail from the common-mode loop
--------------------------------------------

With boosters in place, s1_settle still left 0.13 to 0.20 mV at ss, 85 C.
The common-mode loop crossed over near 6 MHz, and about 10 % of its 25 ns
recovery reached the residue. A 16/0.5 um CMFB device moves the crossover
to 17 to 23 MHz, and the error to 0.009 mV. In a diagnostic run at ss,
85 C the replica references moved by under 0.6 mV through the step, where
the first cut's resistor-biased cascode lines moved by up to 90 mV.

1.19 A0 read below the dominant pole
------------------------------------

With gain boosting the OTA's dominant pole sits near 1 kHz, so A0 read at
10 kHz was about 20 dB low. A0 is now read at 1 Hz, with the servo paths
of the loop benches through 1e12 H inductors so that they stay open at
that frequency. A0 of 78 dB in place of 90 dB at ff, 85 C came from the
load stage's CMFB node, which floated in the AC operating point. That
node now has its own servo.

1.20 The -0.6 V settling error of the first cut
-----------------------------------------------

The 0.71 mV error of the -0.6 V step at tt, -40 C was measured straight
after the long +0.6 V hold, so part of it was the bench. s1_settle now
runs each polarity on its own from a periodic start, and the two
polarities differ by at most 9 uV.

1.21 Common mode of stages 2 to 8 still moving at the end of hold
-----------------------------------------------------------------

The CMFB node of stages 2 and 3 to 8 ended a full-scale hold 12 to 21 mV
from its settled value, and up to 2.4 mV with the hold stretched to
200 ns, so the loop benches read the true hold state and the loop was too
slow. Their CMFB device was 4/1 um (stage 2) and 2/1 um (stage 3), with
about a tenth of the fixed folding share's gm. In a full-scale hold the
starved folding node collapsed and kicked vbn by 14 mV, and the CMFB node
had to cancel the fixed share's current error through that small gm, in a
loop that crossed over at 5.9 MHz. The two shares are now close in size,
45/3 um fixed with a 16/0.5 um CMFB device in stage 2 and 30/3 um with
12/0.5 um in stage 3, with the total current at vbn kept, so the common
mode still sits at vcm. The common-mode crossover moved to 29 to 40 MHz
and cmfb_gap_mv to 0.07 to 3.2 mV (s2_loop at ss and tt, -40 C and ff,
85 C, s3_loop at tt, -40 C and ff, 85 C, ``signoff sim``). A first try
with 10/0.5 um against 60/3 um left 9.7 mV at ss, -40 C.

1.22 Stage-1 gain lost at the fast corner, hot
----------------------------------------------

After the folding reference was raised (section 8), s1_loop at
ff_1v90_85c, 85 C read 70.2 dB over the +/-0.55 V residue. There the
output common mode sits at 0.879 V, so the low output reaches 0.605 V at
-0.55 V, and vrn at 0.443 V left MN6 with 0.135 to 0.166 V across it
against a saturation voltage of 0.177 V. With the CMFB loop closed the
differential gain follows both halves in parallel, so the half in triode
set A0. A bench of the OTA alone with its common mode left free read
82.5 dB and missed the loss, and with a common-mode servo it read 71.3 dB.

MN5 and MN6 went from 32/1 to 96/0.75 um, which halves their saturation
voltage, and MNRC became an lvt device with MNGD at 1.15/1.5 um, so vrn
keeps 0.176 to 0.208 V above the folding sources' saturation voltage over
seven corner and temperature points (0.147 to 0.252 V before) and falls to
0.399 V at ff, 85 C. The cascodes alone gave 83.9 dB and the reference
alone 79.8 dB in the OTA bench, both 86.9 dB. s1_loop on the schematic then
read 86.7 dB at ff, 85 C, 90.4 dB at tt, 85 C and 89.3 dB at ss, 85 C
(``signoff sim``), with margins of 84.5 deg and up and boosters of 56.8
deg and up. Supply rejection moved to 50.86 dB at ss and 55.5 dB at tt,
and its worst mismatch sample from 52.6 to 51.4 dB, likely from the
smaller MNGD. The drawn core carries the same devices (section 7.6).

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

3.5 Comparator bench at the default tolerance
---------------------------------------------

Once the configuration's global reltol of 1e-4 was removed (see 5.1), the
first whole CI run found comp_offset unable to resolve its 1 mV overdrive,
so its delay measures found nothing at every run. The bench now sets
reltol=1e-4 itself, and comp_threshold and comp_delay passed again at every
corner (``signoff sim signoff/sibpipe.toml comp_offset``).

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

4.5 Values lost between analyses
--------------------------------

In an ngspice control block a vector made in one analysis is gone after
the next, because each analysis opens a new plot. The benches keep values
that must survive, such as a search window or an operating-point current,
in control variables.

5. Converter bench
==================

5.1 Run time over budget
------------------------

The first converter run took about 318 s for the first 600 ns, about two
hours for the 82 conversions at tt. A profile of 300 ns showed the matrix
load at 7.4 ms an iteration and five iterations a time point, and the
logic's bridges doubled the time points (607 without them, 1205 with
them). The decision gates of stages 3 to 8, which never swap, became
mdac_ctrl_fixed (24 devices against 174), and the global reltol of 1e-4 was
removed, which halved the time points again. The bench now takes 39 s a
conversion at tt run alone and about 54 minutes a corner, against the 25
minutes planned, and its ``minutes`` is 90 from a measured 52-minute run at
ss. The converter runs at ngspice's default reltol of 1e-3 with gear
integration.

5.2 Time points doubled by the logic
------------------------------------

Any XSPICE instance in the deck doubled the accepted time points of the
converter, even a bridge that never saw an event. ngspice's job set-up
lowers trtol from 7 to 1 for the whole circuit once a code-model
instance is present, unless the xtrtol variable is set, and the log says
so ("Reducing trtol to 1 for xspice 'A' devices"). Only the steps limited
by truncation error shrink, which are those after the clock edges. Three
conversions at tt with the logic running took 2409 accepted points, 844
rejected and 202 CPU-s at trtol 1, and 1221, 260 and 107 CPU-s with
``set xtrtol=7`` (scratch copies of the converter deck, first-cut OTAs).
The bench now sets xtrtol to 7, ngspice's default without XSPICE.

5.3 A missing code at 5 ns steps
--------------------------------

With xtrtol at 7 and a 5 ns maximum step, the 64-sample record at tt moved
by two codes of 1 LSB against a 1 ns step (ENOB 9.851 against 9.833 bit),
but at ss_1v70_m40c one sample read 96 LSB low and ENOB fell to 4.50 bit
(``signoff sim signoff/sibpipe.toml converter``, first-cut OTAs). A
16-conversion run that put the same input on the same conversion gave the
right code, and the cause was not found. The bench keeps the 1 ns maximum
step of the first cut.

5.4 Start-up of the converter
-----------------------------

The operating point put every stage output near 0.22 V, and the common
mode then recovered by about half its error per conversion. Each stage now
starts with its outputs at vcm and its CMFB node at its own vbn, read from
a first operating point. ENOB over the record starting at conversions 1 to
9 was 9.711 bit and from conversion 10 on 9.833 bit (tt, 1 ns step,
first-cut OTAs), so the settled start needs 10 warm-up conversions, two
fewer than before.

5.5 Operating point lost at the slow corner
-------------------------------------------

A scratch run of the converter deck at ss_1v70_m40c spent 101.8 CPU-minutes
on 38 failed operating points in a row (gmin stepping, source stepping,
then the transient operating point, and again) and never reached the
transient, which is why that corner ran out of time in the whole sign-off
run. With device bypass (``.options bypass=1``) true gmin stepping
converged at the first try. Why the failure repeats was not found, so a
converged operating point at ss rests on that option.

5.6 Second round of run time
----------------------------

Device bypass skips a transistor whose terminal voltages have not moved
since its last evaluation. A 12-conversion copy of the deck at tt gave the
same codes in 364 CPU-s against 496 CPU-s, and a 2 ns largest step the
same codes again. A looser trtol cut the points after each edge further,
but it moved the clock generator's edges (p1e fell 87 ps early at trtol 15
and the p1e-to-p1 lead collapsed to 370 ps at trtol 30, against a trtol 1
reference), so the converter keeps trtol 7. From the settled start every
64-sample record from the second input on was valid at all three corners,
and the bench now runs two warm-up conversions. The three corners then
took 36.1 to 36.8 CPU-minutes each with 10 warm-up conversions (ENOB 9.75
at tt, 9.87 at ss, 9.82 at ff, ``signoff sim signoff/sibpipe.toml
converter`` on a loaded machine), still over the 25 CPU-minutes a corner
planned. Most of the time is spent in the
5 ns after each clock edge, at about five Newton iterations a point. Replacing
the clock generator with ideal phases, as a diagnostic only, saved about
23 %.

6. Supply-rejection bench
=========================

zero_ripple_db read 41 to 43 dB, which looked like the CMFB start-up. The
residue was read at the p2e crossing itself, where the stage-2 sampling
switches kick the stage-1 output by 5 mV within 50 ps, so the
interpolated reading jumped by up to 115 uV with the time grid. Read 1 ns
earlier the residue repeats within 0.4 uV from the fourth conversion on.
s1_psrr now reads there, starts both CMFB loops at their own vbn, and
records 12 conversions in place of 21 at reltol 1e-4, which gave
rejection_db 54.8 dB against 54.2 dB at 1e-5 in an 11-conversion version
at tt (first-cut OTAs).

7. Stage-1 layout
=================

7.1 Shared network inside the stage-1 file
------------------------------------------

mdac_net, which every stage uses, was defined in the stage-1 file, and an
extracted s1_core is one flat subcircuit, so stages 2 to 8 would have lost
it at the put-back. It is now a cell of its own, spice/mdac_net.spice. A
plain include of that file was refused by sign-off ("the schematic of
s1_core has no .subckt mdac_net"), because a cell's subcircuits must come
from listed cells, so mdac_net is listed in the configuration.

7.2 Residue short on the first extraction
-----------------------------------------

The first extracted core settled 9.8 mV short at tt, with the output
common mode at 0.83 V. Adjacent wires coupled the CMFB node to the b_zb
control (11.5 fF), sump to outp (15.4 fF), and the folding and output
tracks to each other (29 and 30 fF). The same netlist without its wiring
capacitors gave 0.48 mV. vss shields and quiet nets between analog
wires, with the controls grouped apart, brought the error to 0.61 mV and
the common mode to 0.888 V (s1_settle with the extracted core, first-cut
OTA, tt).

7.3 Wire loads in the LVS schematic
-----------------------------------

LVS refused spice/s1_core.spice, whose estimated wire loads are ideal
capacitors. The layout target wrote a copy without them for LVS until the
put-back, which removed them from the source (section 7.6).

7.4 MIM contacts of the CMFB capacitors
---------------------------------------

The top-plate contacts of the CMFB capacitors sat too close to the plate
(capm.2b_a, capm.11 and the metal3 minimum area). Each now sits 1.75 um
below its plate on a 0.5 um square metal3 pad.

7.5 Core area
-------------

A first area row held the core to 60,000 um2, a figure taken from the
drawing of the first-cut OTA (51,142 um2), which had no basis in the
plan. The boosted OTA adds four boosters, two reference capacitors and
twice the top-source width, and the core now measures 193.94 um by
357.84 um, 69,400 um2, after three attempts at a tighter floorplan
(78,428, 71,912 and 69,400 um2). The area row was dropped, and the area is
reported as a figure of ``signoff run signoff/s1_core.toml``.

7.6 Put-back of the extracted core
----------------------------------

In signoff/sibpipe.toml s1_core now has its layout, extracted with
capacitance only, and its estimated wire loads are gone from the source.
Every bench that holds stage 1 (the converter, s1_settle, s1_psrr and
s1_loop) simulates the flat extracted netlist, 475 transistors and 1,364
capacitors against 118 devices in the schematic. The copy of stage 1
that s1_loop used to build from its cells could not carry the drawn
wiring, so s1_loop became a command bench, benches/s1_loop.tcl. It takes
s1_core from the netlist that signoff assembles, moves every MOS gate on
sump, sumn, cmfb, xota_gcn and xota_gpn to a new port while the wiring
stays on the driving side, and runs the deck that gen_loop.py writes
around that opened core. It refuses a core that is still built from its
cells. The twin that compared the copy with the core is gone, since the
copy is now the core itself.

The figures moved with the layout. With the OTA of that time (``signoff
sim`` at tt_1v80_27c, 85 C, schematic from the last whole CI run), the
crossover went from 23.0 to 18.7 MHz, the phase margin from 85.5 to 84.9
deg, the booster margin from 62.8 to 58.1 deg and A0 over the +/-0.55 V
residue from 85.3 to 83.7 dB. At ff_1v90_85c, 85 C, A0 fell from 70.2 to
65.1 dB. The bias references of the extracted core agree with the
schematic's within 1.2 mV, but its output common mode settled 12 to 14 mV
lower (0.883 V against 0.895 V in s1_settle at tt, 85 C), which the NMOS
cascodes feel at the low end of each output's swing. The same s1_settle
deck with the 46 wiring capacitors between the CMFB node and other signal
nets taken out gave 0.896 V, so the shift comes from charge coupled onto
the CMFB node, mostly from ps and psb (5.5 and 6.2 fF), which do not
cancel. It was not mended. The converter at tt_1v80_27c read ENOB 9.72
bit, SNDR 60.3 dB and SFDR 66.7 dB on that extracted core, against 9.80
bit, 60.7 dB and 69.9 dB on the schematic, at 40.3 CPU-minutes against
29.4.

With the OTA of section 1.22 drawn, s1_loop on the extracted core read
A0 84.9 dB at ff_1v90_85c, 85 C (86.7 dB on the schematic) and 89.7 dB
and up at tt and ss, phase margins of 84.2 deg and up and booster margins
of 52.4 deg and up (``signoff sim`` at each corner, both temperature
ends).

7.7 Supply ripple on the CMFB node
----------------------------------

s1_psrr at ss_1v70_m40c read 45.7 dB on the extracted core against 50.9
dB on the schematic. Reruns of that deck with parts of the wiring
capacitance taken out, as a diagnostic, gave 45.4 dB with the vdda
capacitances of each differential pair made equal, 48.4 dB with every
capacitance to vdda taken out, and 51.0 dB with only the two from the
CMFB node to vdda (14.2 fF) and to ibias (8.3 fF) taken out. The layout
script placed vdda and quiet nets such as ibias as shields beside analog
tracks and spines, and the CMFB node sat beside both. The ripple on the
CMFB node moved the output common mode, which the 0.4 V residue turned
into a differential error. The CMFB node is now guarded by vss lines on
both sides, in its channels and in the spine band, its capacitance to
vdda and ibias is gone, and the core grew to 69,687 um2. s1_psrr at ss
then read 50.8 dB on the extracted core (``signoff sim``), and
``signoff run signoff/s1_core.toml`` ended in SIGNOFF PASS.

7.8 Summing nodes beside the outputs and controls
-------------------------------------------------

The staircase of CI gave the extracted stage 1 a residue gain of
2 x (1 - 627 to 781 ppm) within each decision segment at tt, against 88 to
147 ppm for the schematic core, and decision- and swap-dependent errors of
up to 218 uV. Every net had one metal3 spine in the band on the core's
axis, and the summing-node spines ran about 300 um from the capacitor
arrays past the four switch rows up to the input pair. The outputs, the
capacitor controls and the phases ran beside them, their tracks crossed
them, and every port spine ran on up to the label row across the input
pair's gate tracks. Each summing node was coupled to its own output by
0.29 to 0.30 fF and to each control by up to 0.31 fF, unequally between
the two sides. A gain loss does not follow N, so calibration leaves it in
the record.

The input pair rows now hold the pair alone and sit on the capacitor
arrays, and the top-plate switches have a slot of their own (z0) against
the band just above them. The bias devices of the OTA moved to two rows of
their own above the output stage (o6 and o7). Each summing-node spine runs
from its array to its top-plate switch, about 70 um, between two vss
shields under a metal4 vss plane stitched to them. Its tracks share their
channels with vss, vcmi and the input pair's own nets only. The layout
script refuses a floorplan in which a port, control or output spine
reaches down beside the summing nodes.

The couplings of the extracted netlist before and after the change are
listed below. Both columns come from ``signoff sim signoff/s1_core.toml
s1_coupling --corner tt_1v80_27c``, the first on the layout that the
previous script drew. The netlist is the same at every corner. The gain
and control errors take Cf = 0.5 pF and a 1.8 V swing.

=====================================  =============  =============
Figure (extracted)                     Before         After
=====================================  =============  =============
sump to outp, sumn to outn             294, 304 aF    0, 0 aF
sump to outn, sumn to outp             0, 0 aF        0, 0 aF
gain loss, larger side                 608 ppm        0 ppm
largest control side difference        108 aF         0 aF
error of that control                  389 uV         0 uV
pse side difference                    108 aF         3.7 aF
a and b plate mismatch, larger side    154 ppm        91 ppm
summing-node wiring, sump and sumn     129.5, 127.8   98.9, 97.3 fF
core size                              194.74 x       194.74 x
                                       357.85 um      384.69 um
core area                              69,687 um2     74,916 um2
=====================================  =============  =============

The rows s1_core_gain_coupling (50 ppm), s1_core_control_coupling (20 uV)
and s1_core_plate_coupling (500 ppm) of signoff/s1_core.toml now hold
these figures at every corner. The pse difference is a fixed offset of
13 uV, since pse switches the same way in every conversion.

The residue row moved toward the schematic's, as the table below lists
(``signoff run signoff/s1_core.toml`` after the change, ``signoff sim``
on the previous layout and with ``--schematic``).

==============  ===========  ===========  ===========
Corner          Before       After        Schematic
==============  ===========  ===========  ===========
tt_1v80_27c     0.599093 V   0.599833 V   0.599997 V
ss_1v70_m40c    0.599247 V   0.599884 V   0.600002 V
ff_1v90_85c     0.599006 V   0.599862 V   not run
==============  ===========  ===========  ===========

The residue still sits 118 to 164 uV under the schematic's. Diagnostic
reruns of the tt deck with groups of wiring capacitors taken out gave
0.599998 V with none, 0.599851 V without those on the summing nodes and
0.599973 V without those on pse (20.7 fF of which go to psb). The rest of
the gap therefore lies outside the summing-node wiring and was not mended.

7.9 False operating point of the residue deck
---------------------------------------------

With the new floorplan the residue deck stopped at its first time point at
ss_1v70_m40c ("Timestep too small", ibias at -4.4 MV). Gmin stepping had
settled the bias diode stack on a false solution, which the order of the
extracted devices decides. The layout of the previous script reached
0.83 V on the same deck. The deck now gives ibias a nodeset of 0.8 V, and
the transient starts from the bias point at every corner (ibias 1.10, 0.83
and 1.36 V at tt, ss and ff in ``signoff run signoff/s1_core.toml``).

7.10 Loop bench on the new floorplan at -40 C
---------------------------------------------

On the layout of section 7.8, s1_loop stopped at the first time point of
its transient at -40 C at all three corners ("Timestep too small" at
ssp_c1, ``signoff sim signoff/sibpipe.toml s1_loop`` at each corner). At
85 C it read A0 over the residue of 90.3, 89.7 and 84.8 dB and phase
margins of 84.6, 84.8 and 84.7 deg at tt, ss and ff, against the 84.9 dB
at ff that section 7.6 records. The layout of the previous script
passes the same deck at ff, -40 C. During the transient the servo path of
each summing node holds the node between 1e15 ohm and 1e12 H, so the
node is held by almost nothing but its capacitors. A diagnostic rerun of
the failing ss deck with 0.29 and 0.30 fF put back between each summing
node and its own output, the coupling that section 7.8 removed, passed
the first time points, as did one with no wiring capacitance at all.

The fault lay in the start of the transient. The deck starts in hold,
with the clock low, where the summing nodes of stage 1 float, and in the
operating point that starts the transient only rshunt and the open
top-plate switches reach them. At -40 C these standard-Vt switches leak
so little that rshunt wins, and the operating point left sump and sumn
at 0.13 mV at ss, with the input pair off. The first time step then
failed. At 85 C the leakage held the nodes higher (0.108 V at ff), still
far from vcmi, and the run got through. Capacitors carry no current in an
operating point, so the diagnostic reruns above started from the same
false point and only happened to get past it.

The deck now holds sump and sumn at vcmi in that operating point with an
.ic, which is where the top-plate switches leave them at the end of
sampling. The control block reads vcmi from its first operating point,
as it already reads vbn for the CMFB node. An .ic acts on the operating
point of the transient alone, so the operating points of the AC runs and
their servo paths are unchanged. The bias needed no nodeset, since ib3
started at 0.87 to 1.30 V at every corner and end. gen_loop.py writes the
new start for the extracted stage 1 only, and the loop decks of the other
stages came out byte-identical.

The transient now starts at every corner and end. Each inner state
settled within 0.22 mV of its nominal residue, the full-scale states at
0.5975 to 0.5982 V in magnitude, and the CMFB node of each AC operating
point lies within 0.62 mV of the transient's. The figures of the
extracted core are listed below (``signoff sim signoff/sibpipe.toml
s1_loop --corner C`` at each corner, both temperature ends).

=============  ======  =======  ==========  =====  =====  =========  ========  ========
Corner         Temp    A0 min   A0 full     PM     CM PM  Crossover  Booster   CMFB gap
                       (dB)     scale (dB)  (deg)  (deg)  (MHz)      PM (deg)  (mV)
=============  ======  =======  ==========  =====  =====  =========  ========  ========
tt_1v80_27c    -40 C   97.54    97.28       84.09  88.08  20.34      62.03     0.237
tt_1v80_27c    85 C    90.29    88.93       84.59  88.00  18.49      58.54     0.157
ss_1v70_m40c   -40 C   96.63    96.19       84.46  88.26  17.97      67.52     0.621
ss_1v70_m40c   85 C    89.73    87.84       84.86  88.16  16.18      63.52     0.389
ff_1v90_85c    -40 C   97.15    96.88       83.95  88.03  24.04      55.78     0.053
ff_1v90_85c    85 C    84.79    81.62       84.69  88.12  21.53      52.93     0.288
=============  ======  =======  ==========  =====  =====  =========  ========  ========

The start moved the 85 C figures as the table below lists. The ss and ff
columns before the change come from the same command on the previous
deck (ff at 85 C alone, with ``--at temp=85``), and the tt column is the
figure given above. Every move is under a tenth of its row's margin. The
largest, the CMFB gap at ff, grew by 0.26 mV against a margin of 10 mV.
It comes from the AC operating point of one state (+0.3 V), whose
transient value moved by under 1 uV.

=====================  ===========  ===========  ===========
Figure at 85 C         tt           ss           ff
=====================  ===========  ===========  ===========
A0 min, before         90.3 dB      89.735 dB    84.789 dB
A0 min, after          90.290 dB    89.734 dB    84.788 dB
PM, before             84.6 deg     84.842 deg   84.682 deg
PM, after              84.594 deg   84.855 deg   84.685 deg
CM PM, before          not rerun    88.159 deg   88.122 deg
CM PM, after           88.002 deg   88.161 deg   88.123 deg
CMFB gap, before       not rerun    0.249 mV     0.025 mV
CMFB gap, after        0.157 mV     0.389 mV     0.288 mV
=====================  ===========  ===========  ===========

s1_settle and s1_psrr start in hold too, and their first operating point
at ss_1v70_m40c, -40 C, also left sump and sumn at 63 uV (38 mV in
s1_settle at 85 C). Both passed their first time steps, and the first
sampling phase resets the summing nodes long before either deck reads a
residue, so their starts were left as they are. The figures on the
extracted core are listed below (``signoff sim signoff/sibpipe.toml
BENCH --corner ss_1v70_m40c``, s1_psrr with ``--samples 0``).

========================  ==============  ==============  ==========
Figure                    -40 C           85 C            Limit
========================  ==============  ==============  ==========
s1_settle error_mv        0.0151 mV       0.0095 mV       0.6 mV
s1_settle residues        +/-0.60179 V    +0.60166 V,     none
                                          -0.60169 V
s1_psrr rejection_db      49.87 dB        not run         50 dB
s1_psrr ripple_uv         32.1 uV         not run         none
s1_psrr zero_ripple_db    72.5 dB         not run         none
========================  ==============  ==============  ==========

s1_psrr misses its row at ss on the layout of section 7.8, against the
50.8 dB that section 7.7 records for the layout before it. The
ripple-free record repeats to 72.5 dB, so the loss is not the CMFB
start-up. The couplings of the CMFB node that section 7.7 removed are not
back, since the node sees 0.61 fF to vdda and none to ibias in the
netlist that signoff assembles. The largest side differences to the
supply in that netlist are outp and outn to vdda (9.78 and 11.73 fF) and
the PMOS cascode gates xota_gpp and xota_gpn to vdda (19.8 and 21.9 fF).
These were read from the netlist, not tested by a rerun, and the loss is
left open for the layout.

7.11 Top-plate phase beside psb
-------------------------------

With the summing nodes of section 7.8 in place the residue row still sat
118 to 164 uV under the schematic's, and diagnostic reruns pinned the rest
of the gap on the wiring of pse (section 7.8). The digital spines ran side
by side in the band, and pse, the advanced phase that opens the top-plate
switches, lay beside psb for the whole height of the core (20.7 fF). As
the bottom-plate switches open, psb rises and kicked pse up, so the
top-plate switches conducted again while the bottom plates took their
signal-dependent charge, which the residue showed as a gain loss. The
layout script now puts a vss line on each side of pse. The extracted
netlist keeps no coupling from pse to psb, and the residue row reads
0.599971 V at tt (``signoff sim signoff/s1_core.toml s1_core_residue
--corner tt_1v80_27c``) against 0.599833 V before and 0.599997 V for the
schematic. ``signoff run signoff/s1_core.toml`` ended in SIGNOFF PASS
(75,223 um2).

7.12 Supply rejection of the new floorplan
------------------------------------------

The schematic core reads 51.09 dB at ss_1v70_m40c with the present s1_psrr
(ripple 27.9 uV, zero_ripple_db 76.0 dB), against 49.87 dB (32.1 uV) on
the extracted core of section 7.8 (``signoff sim signoff/sibpipe.toml
s1_psrr --corner ss_1v70_m40c --samples 0``, with and without
``--schematic``). The extracted MOSFETs of the previous layout and of this
one agree in every size and junction, so the two layouts differ in their
wiring alone.

The couplings to vdda of each differential pair are listed below, from
the extracted netlist of this layout and of the layout of section 7.7
(``signoff extract signoff/s1_core.toml s1_core`` on each GDS). Every
pair not listed differs by under 0.2 fF. The side differences of the
outputs and of the PMOS cascode gates were already in the previous
layout, which read 50.8 dB, so they do not explain the loss.

=============================  ===================  ===================
Pair                           Section 7.8 layout   Section 7.7 layout
=============================  ===================  ===================
outp, outn                     9.78, 11.72 fF       9.78, 11.71 fF
xota_gpp, xota_gpn             19.82, 21.87 fF      19.71, 21.67 fF
xota_srcp, xota_srcn           17.41, 16.46 fF      17.30, 16.33 fF
xota_foldp, xota_foldn         0.81, 0.89 fF        3.99, 4.41 fF
xcmfb_crp_out, xcmfb_crn_out   5.90, 5.58 fF        5.90, 5.58 fF
=============================  ===================  ===================

The couplings to vdda that did change are those of the NMOS bias lines,
vbn (7.35 to 22.78 fF) and xota_vgc (8.14 to 14.65 fF), which the new bias
rows (o6 and o7) route in channels with a vdda track between them, and of
ibias (104.3 to 112.4 fF). The CMFB node keeps 0.61 fF.

Diagnostic reruns of the ss deck with the extracted netlist edited gave
the figures below. Each rerun holds the deck that ``signoff sim``
assembles, with the s1_core subcircuit replaced. The one without vbn and
xota_vgc to vdda held the subcircuits in another order and was not
checked against an unedited netlist in the same order.

==============================================  ============  ==========
Extracted netlist                               rejection_db  ripple_uv
==============================================  ============  ==========
as drawn                                        49.87 dB      32.1
vbn and xota_vgc to vdda taken out (37.4 fF)    49.35 dB      34.1
every wiring capacitor taken out                50.64 dB      29.4
every wiring capacitor to vdda taken out        49.27 dB      34.4
bias-line couplings as in section 7.7           51.07 dB      27.9
ibias couplings alone as in section 7.7         50.01 dB      31.6
==============================================  ============  ==========

The bias lines are ibias, vbn, cmfb, xota_tail, xota_vgc, xota_vgp,
xota_vrn and xota_vrp. Their largest moves from the layout of section 7.7
are listed below.

======================  ============  ============
Coupling                Section 7.7   Section 7.8
======================  ============  ============
vbn to vss              232.6 fF      204.7 fF
vbn to vdda             7.4 fF        22.8 fF
cmfb to vss             92.3 fF       78.0 fF
ibias to xota_tail      36.6 fF       25.3 fF
xota_vgc to vss         57.3 fF       47.6 fF
ibias to vss            134.0 fF      124.4 fF
xota_vrp to vss         71.7 fF       62.1 fF
ibias to vdda           104.3 fF      112.4 fF
xota_vrn to xota_vrp    12.6 fF       4.9 fF
xota_vgc to vdda        8.1 fF        14.7 fF
ibias to refn           19.2 fF       12.8 fF
xota_tail to refn       0.3 fF        6.7 fF
xota_vgc to xota_foldn  3.6 fF        0.1 fF
xota_vgc to xota_foldp  0.3 fF        0.1 fF
======================  ============  ============

The loss therefore lies in the wiring of the bias lines, and not in
their couplings to vdda. Couplings to vdda help on the whole, since taking
every one of them out lowered the figure. The previous layout read 50.8 dB,
a little above the figure without wiring, so its couplings made up for
part of what the extracted devices lose. Note that xota_vgc coupled 3.3 fF more to foldn
than to foldp there, a side difference that section 7.8 removed. The
couplings of ibias account for 0.14 dB, so most of the loss sits on
vbn, cmfb, xota_tail, xota_vgc, xota_vgp, xota_vrn and xota_vrp. These
lines lost capacitance to vss, xota_vrn lost most of its coupling to
xota_vrp, and the vgc side difference is gone. The reruns did not
separate these further.

A layout with vbn, xota_vgc and xota_vrn added to the nets that channels
guard with vss lines brought their couplings to vdda back to 7.25, 8.70
and 4.09 fF and grew the core to 194.74 x 386.30 um. It read 49.866 dB at
ss (``signoff sim``), no change, so it was not kept. The layout is that of
section 7.8, and s1_supply_rejection stays missed at ss_1v70_m40c. The
schematic keeps 1.09 dB at ss and the extracted devices alone take 0.45 dB
of it, so a lasting margin needs a change in the circuit.

8. Supply rejection under mismatch
==================================

With the boosted OTAs, the ten-sample mismatch run of s1_psrr at tt gave
51.9 to 57.0 dB in nine samples and 48.4 dB in sample 8, whose residue also
sat 4.7 mV off its nominal 0.39997 V (whole sign-off run of a clean
clone). The first cut's worst sample was 53.0 dB.

Reruns of the sample-8 deck with the ripple on one block at a time, and
every other block on a quiet vdda, gave 38 uV of residue ripple with the
ripple on the OTA core and its NMOS boosters alone, against 35 uV with the
ripple everywhere (bias block 10.6 uV, switch network 3.6 uV, PMOS
boosters 2.1 uV, CMFB 0.6 uV). In that sample the
booster of the foldp cascode held foldp 25 mV under vrn (0.189 V against
0.214 V), and vrn sat only about 0.1 V above the saturation voltage of the
folding sources. MN4 and the CMFB device MN4C were then at the edge of
saturation, so the two halves answered the common-mode ripple on vbn, vrn
and the folding nodes differently, and 23 uV of differential ripple
appeared on the folding nodes. The same effect made most of the sample's
residue offset.

MNGD, which sets the folding-node reference, went from 2/3 um to
1.2/3 um, which raises vgc and vrn by about 0.1 V (0.214 to 0.313 V in
sample 8), so a booster offset can no longer use up the folding sources'
headroom. Sample 8 then read 52.4 dB (residue 0.40193 V), the other nine
samples 53.2 to 57.2 dB, nominal tt 55.4 dB, ss_1v70_m40c 50.6 dB and
ff_1v90_85c 60.2 dB, with the bench of that revision (two transients).
s1_loop at ss_1v70_m40c, s1_settle at tt and ``signoff run
signoff/s1_core.toml`` (SIGNOFF PASS, area unchanged) were run again after
the change. The slow corner keeps only 0.6 dB of margin, and its path,
which has no mismatch, was not traced.

The same 0.1 V came out of the NMOS cascodes' headroom. s1_loop at
ff_1v90_85c, 85 C, where the bias block delivers 1.5 times its nominal
current, then read A0 70.2 dB over the +/-0.55 V residue and 65.0 dB at
+/-0.6 V, against 84.2 and 82.5 dB before, and 85.3 dB at tt, 85 C (a
sign-off run of a clean clone, stopped once the loop runs were in). The
supply rejection row is locked and the gain row is the project's own, so
the change stays and s1_ota_gain is listed in signoff/pending. The check
after the change had run s1_loop at ss only. A lower bias current at the
fast corner, or cascodes with a lower saturation voltage, would give both.

9. Cost of the sign-off run
===========================

The last whole sign-off run of a clean clone did not finish within CI's
two hours. Its runs added up to over 600 CPU-minutes: the converter about
53 a corner, s1_psrr 8.5 a run over 13 runs, the loop benches 8 to 19 a
run over 24 runs and comp_offset 0.5 a run over 33 runs. The changes below
were each checked on the same deck before and after.

- comp_offset searches with 30 decisions a pass in place of 60, so the
  threshold is held to 0.2 mV in place of 0.1 mV. Its 3-sigma figures moved
  by under 0.3 mV, and a run takes about 15 CPU-s.
- s1_settle runs one warm-up conversion in place of two, which moved the
  error by under 4 uV at ss, -40 C and cut the iterations by a third. A
  reltol of 1e-4 raised the error to 0.18 mV, device bypass doubled it,
  and gear integration took more iterations, so none of those was kept.
- The loop benches run one warm-up conversion with a 5 ns largest step,
  keep each AC run's own operating point instead of a separate one, set
  each hold state with ``alter`` instead of a reset and sweep from 1 MHz
  to 1 GHz on the same grid points. s1_loop at tt, 85 C went from 526 to
  205 CPU-s, with the margins within 0.03 deg and A0 within 0.03 dB. Each
  AC run still costs a full operating point, about 775 gmin-stepping
  iterations, and a copy needs 33 of them. The same operating point
  started from nodesets of the settled state took 22 iterations, which is
  the next step and is not in the benches yet. s1_core and s2_core stay
  beside their copies, since the rows of those cells need a bench that
  holds them.
- The rows of stages 2 and 3 to 8 reach every temperature end in 7 runs
  a bench in place of 9, by sharing the runs at each corner's own
  temperature with the locked margin rows.
- s1_psrr kept its two transients. A trtol of 50 moved the rejection of
  mismatch sample 8 by 0.7 dB and made the ripple-free residues jump by
  17.5 uV. A looser charge tolerance moved it by up to 7 dB. One transient
  with the ripple, fitted alone and checked for drift against the five
  conversions before it, moved the rejection by up to 1.1 dB and left
  one sample's drift at 69.8 dB.

The converter is covered in section 5.6. The whole CI run of a clean
clone then took 428 CPU-minutes and 67 minutes on 8 cores, still nearly
three times the 150 CPU-minutes planned, and it is listed in
signoff/pending. s3_loop (120.8 CPU-minutes), the converter (88.1) and
s1_psrr (87.9) take most of it.

A second round followed.

- Each operating point of the loop benches now starts from the one
  before. After the transient the deck lists its flat netlist once, and
  after the first operating point of a state gen_loop.py turns the node
  voltages into initial conditions for every MOSFET, so the sweeps of the
  same state converge in 3 Newton iterations in place of about 1,200 gmin
  steps. The states run outward from 0 V on each side, so a neighbour takes
  4 to 8 iterations, and only the first state and the two where the
  decision changes still start with gmin stepping. Each AC plot is
  destroyed once read, since a growing plot list slowed every alter. The
  three benches went from 218 to 76 CPU-minutes over their 20 runs with
  every figure unchanged at its printed precision (the margins of stage 8
  by 0.002 deg), but each run still takes 154 to 348 CPU-s against the 2
  CPU-minutes aimed at. Starting the CMFB nodes through 1 ohm and 1e12 H in
  place of the first operating point made the transient 40 % slower, and
  a trtol of 25 or 40 moved the CMFB node by up to 0.7 mV, so neither was
  kept.
- s1_psrr switches the ripple on with alter instead of a second reset,
  which gives the same figures and saves about 10 CPU-s. Device bypass
  moved the residues by 30 to 40 uV, gear integration was slower and 0.7 dB
  off, a trtol of 15 left zero_ripple_db at 69.2 dB, a 5 ns largest step
  moved the figure by 0.33 dB, and a settled start with ten conversions
  raised every figure by 0.6 to 0.7 dB because the record sat closer to
  the start of the ripple. None of those was kept. Fitting each successive
  five-conversion window at ss gave 50.87 down to 50.37 dB as the ripple
  aged from three to eight conversions, so the locked figure at ss is read
  before the ripple response has fully settled, and it scatters by a few
  tenths of a dB with the time grid.
- The extracted stage-1 core (section 7.6) raised the converter to about
  40 CPU-minutes a corner, s1_settle to about 2.8 a run and s1_psrr to
  about 13 a run.

The whole CI run of a clean clone with the extracted core then took 423
CPU-minutes and 71 minutes on 8 cores (s1_psrr 176.6, the converter
123.9, the loop benches 79), so the 150 CPU-minutes stay missed and are
listed in signoff/pending.


10. Calibration, model and block runs
=====================================

10.1 Stage-1 correction 64 times too large
------------------------------------------

The first calibration logic shifted the stage-1 correction as if the
distance R - D carried no fractional bits, so the correction was 64 times
too large and the stage-1 estimate settled at 1/64 of the mismatch. A
floating-point check of the correction against the logic found errors of
about 2 quarter LSB. The shift now counts the six fractional bits, and the
correction is within 2^-6 quarter LSB of exact before the final rounding.

10.2 Freeze judged on the present sample
----------------------------------------

With the update frozen while the present abs(Rc) exceeds 3/4 of full scale,
whether a sample is frozen depends on its own N, and a sample of the
coherent sine that sat on the limit was updated for one value of N only.
Both estimates then held at 55 to 70 % of their target, in the logic and
in a floating-point model of the algorithm alike. The freeze is now taken
from the previous conversion's abs(Rc), which does not depend on the present
N and still covers a long full-scale DC input. It slows stage 1's
convergence (a time constant of about 6 M conversions at eps = 2^-20).

10.3 Netlist readers of the flow
--------------------------------

Yosys read `-18'(x)` as a cast of negative size, so the logic writes
`-(18'(x))`. OpenSTA's netlist reader stopped on `output signed` ports in
the routed netlist (STA-0171), so dout, dc1 and dc2 are declared unsigned
and remain two's complement.

10.4 Staircase readings
-----------------------

A level change while stage 1 held coupled 13 mV into its residue through
the open input switches at tt, so the levels now change 10 ns after stage
1 starts sampling. Reading a stage at the midpoint of its closing phase
caught a 4 mV kick from the next stage's top-plate switches and
comparators, so each stage is read 0.5 ns before that edge. At ff the
first conversion after two warm-up conversions was still 1.5 mV off its
swapped pair, so three warm-up conversions are run. In the noise deck the
CMFB node drifted to 0.22 V until it was given a servo path like the
summing nodes, and each noise operating point is now checked against the
staircase within 10 mV.

10.5 Stage-1 error that follows the decision
--------------------------------------------

The stage-1 staircase points differed from the fitted model by up to
267 uV, positive for D = +1 and negative for D = -1, which a polynomial in
the ideal residue cannot follow. The fit compensated with large cubic and
quintic terms (about -2.2 and +2.2 mV at full scale). A reference term,
added as D e_ref, takes this error (about -150 uV in stage 1), and the
stage-1 gap fell to 78 uV with cubic and quintic terms near 0.4 mV (the
tt staircase at reltol 1e-5). The rest still follows neither form (terms
in x, x^2 and x^3 gave 88 uV), and the staircases of the CI run at reltol
1e-4 left 65 to 120 uV, so the project's residue rows stay open.

10.6 Calibrated SFDR held by the fitted harmonics
-------------------------------------------------

With the first fits the calibration bench at tt gave an SFDR rise of
-0.09 dB against 3 dB. In both the swapped and the calibrated records the
largest spur was a third harmonic at -73 dBc, made by the stage-1 fit of
section 10.5 and by stage 3's quintic, which was fitted over abs(u) < 0.42
and reached -36 mV at abs(u) = 0.9 where stages 4 to 8 work. Stage 3's points
span too little for a curve, so stages 3 to 8 now take a straight line
(gain and reference error, 24 uV from their points against 15 uV for a
cubic that reached 1.1 mV at abs(u) = 0.9). With the reference term and the
straight line, the same tt staircase gave a calibrated SFDR of 82.0 dB
against 78.2 dB with swapping alone. At ss and 85 C the rise was -0.34 dB
(calibrated 73.8 dB, swapping alone 74.1 dB), and a cubic in place of the
quintic for stages 1 and 2 gave 1.5 dB there and at tt, so the quintic was
kept. In the CI run the rise was 0.34 to 1.08 dB at the three corners and
-0.89 dB at ss and 85 C (cal_minus), with every other calibration figure
met (calibrated SNDR 59.18 dB and SFDR 72.15 dB at worst). The third
harmonic of the fitted stage nonlinearity then sits near -74 to -80 dBc,
above the largest noise bin of the swapped record, as the architecture's
gain budget warns for summed harmonics above -84 dBc. The row stays open.

10.7 Cost of the block runs
---------------------------

The first staircase (33 conversions of stages 1 to 3 at reltol 1e-5, the
extracted stage-1 core included) took 36 to 39 CPU-minutes a corner
against the 3 planned. Loading the deck costs about 78 CPU-s, the first
operating point needs true gmin stepping (about 97 CPU-s), and each
conversion about 48 to 60 CPU-s. Over eight conversions at tt, reltol 1e-4
moved the residues by 10 to 60 uV and halved the cost. The staircase then
ran 22 conversions (13 levels, three of them also swapped, and two levels
with vdda raised) at reltol 1e-4, a departure from the planned precision
that section 10.11 has since undone.

10.8 Run limit of the calibration benches
-----------------------------------------

The first calibration run passed sign-off's default 30-minute limit in
its block runs, so the calibration benches set 90 minutes.

10.9 Whole CI run with the calibration
--------------------------------------

The whole CI run of a clean clone with the calibration, the model and the
logic's flow took 594 CPU-minutes and 87 minutes on 8 cores. It ended in
SIGNOFF OPEN for sibpipe.toml (55 of 59 spec items passed, the four
failures being the open rows cal_raises_sfdr, cal_raises_sfdr_ss_hot,
model_residue_plus and model_residue_minus; faults 3 of 3 caught) and
SIGNOFF PASS for s1_core.toml. The converter bench took 52.6 to 55.8
CPU-minutes a corner, of which 12.6 to 13.4 went to the model's block runs,
and each calibration bench 12 to 13.4 CPU-minutes a run.

10.10 Staircase points lost to the supply step
----------------------------------------------

The stage-2 and stage-3 holds of the conversion just before vdda steps are
disturbed by the step and are left out of the fits, and the last level of
the staircase (+0.555 V) sat there. Stage 2's points then reached only
u = +0.41 (+0.40 at tt in the first run of the calibration bench) on the
positive side, although a -0.5 dBFS sine drives it to about +0.77, so its
quintic was evaluated far outside its points (review finding 26). The
staircase now ends at 0 V and its swapped pair, whose stage-2 and stage-3
points add nothing to the fits, and the end levels are +/-0.575 V. Stage 1
then spans u = +/-0.92, stage 2 -0.85 to +0.84 and stage 3 -0.69 to +0.69
(tt), and the model refuses a record in which any stage leaves its span.

10.11 Staircase tolerance
-------------------------

The staircase of the calibration bench at tt (``signoff sim
signoff/sibpipe.toml cal --corner tt_1v80_27c``, reltol 1e-4 with device
bypass, extracted stage 1, 22 conversions with -0.1 V read twice) was run
again from the same deck at reltol 1e-5 without bypass. The figures of the
two runs are listed below.

================================== ============== ============= =========
Figure (tt, extracted stage 1)     1e-4, bypass   1e-5          moved
================================== ============== ============= =========
stage-1 gain loss, largest         767.7 ppm      823.0 ppm     55.3 ppm
gain loss of the D = -1 segment    689.1 ppm      823.0 ppm     133.9 ppm
stage-1 pair residual              123.9 uV       132.6 uV      8.7 uV
stage-1 c1, e_ref (uV)             -410, -193     -458, -160    48, 32
stage-2 c1, e_ref (uV)             -48, -89       -57, -24      9, 65
stage-3 c1, e_ref (uV)             -165, -223     -179, -160    15, 64
own mismatch, stages 1, 2 (ppm)    -127, 22       -142, 1       15, 21
repeated level, stages 1 to 3 (uV) 5.5, 2.5, 10.5 3.5, 0.1, 1.4
fit residual, stages 1 to 3 (uV)   105, 21, 25    96, 17, 16
calibrated SFDR rise, worse sign   0.43 dB        0.14 dB       0.29 dB
staircase CPU                      513 s          1363 s
================================== ============== ============= =========

The SFDR rise of the last line is the model on the same record with the
stage terms of each run in one parameter file. The run at 1e-5 was made
outside sign-off, without its ngspice settings (ngbehavior=hsa among
them). The bench's own run of the same deck at 1e-5 under sign-off
differed from it by up to 1.5 uV on a stage-1 residue, 0.1 ppm in the gain
loss and 1.5 uV in the pair residual, but by 17 ppm in stage 3's gain
loss. The repeated level changed
by a few microvolts in both runs, so the solver error of the looser run is
not noise from one conversion to the next but a bias that follows the
level and the decision, and it went mostly into the reference terms of
stages 2 and 3. Measured from the run at 1e-5, the rows' margins are
623 ppm (gain loss), 113 uV (pair residual) and 2.86 dB (SFDR rise), so
the looser run resolved the two stage-1 figures just within a tenth of
their margins but not the ordering figure, and a segment's gain loss moved
by 134 ppm, more than the margin that a drawn core within its 50 ppm
budget of the schematic would leave. The staircase therefore runs at
reltol 1e-5 without bypass, at about 23 CPU-minutes of staircase a run
against the 8 CPU-minutes planned for a whole calibration run.

10.12 Reference terms against the segment lines
-----------------------------------------------

Each stage's fitted reference term was compared with the terms that its
own outer segment lines give (vref times the segment's slope over 2, less
the segment's DAC level). In the tt staircase at reltol 1e-5 the two
segments of stage 2 give -27.2 and -21.6 uV against a fitted -23.8 uV, and
those of stage 3 -159.8 and -160.1 uV against -159.6 uV, so these terms
are the circuit's and not an artefact of the fit. At reltol 1e-4 with
bypass the same stages gave -89 and -223 uV, each segment agreeing with
its fit there too, so the 65 uV by which they moved is solver error that
follows D. In stage 1 of the extracted core the segments give -115.9 and
-112.8 uV against a fitted -160.4 uV, because its D = 0 segment loses
about 110 ppm less gain than the outer two and the common gain term of the
fit cannot follow that.

In the schematic runs of section 10.13 every stage's fitted term agrees
with its two segments within 7 uV at every corner (stage 2 at ss, -40 C:
-82.1 uV fitted, -86.2 and -79.2 uV from the segments), and the terms lie
between -21 and -86 uV. The -172 and -131 uV that the earlier ss
staircase gave stages 2 and 3 came from a quintic fit on a staircase at
reltol 1e-4 with bypass, and no such term is left in the present fits.

10.13 Stage-1 segments and pairs, schematic and drawn
-----------------------------------------------------

The staircase of the calibration bench was run with the schematic stage-1
core at each corner (``signoff sim signoff/sibpipe.toml cal --corner
CORNER --schematic``, reltol 1e-5 without bypass, tt at 27 C and ff at
85 C alone) and with the extracted core at tt. The stage-1 figures are
listed below, model and extracted figures aside, all from transistor
runs. The extracted run is ``signoff sim signoff/sibpipe.toml cal --corner
tt_1v80_27c --at temp=27``.

========================== ========== =============== ========= ======== ========
Run                        Core       Gain loss,      Largest   Pair     Repeated
                                      D = -1, 0, +1             residual level
========================== ========== =============== ========= ======== ========
tt_1v80_27c                schematic  101, 45, 98     100.6 ppm 0.45 uV  0.96 uV
ss_1v70_m40c               schematic  166, 104, 149   165.6 ppm 2.99 uV  9.56 uV
ss_1v70_m40c, 85 C         schematic  88, 32, 89      89.0 ppm  0.72 uV  1.06 uV
ff_1v90_85c                schematic  101, 109, 98    108.8 ppm 1.54 uV  1.31 uV
tt_1v80_27c                extracted  823, 710, 816   823.1 ppm 134.1 uV 3.33 uV
========================== ========== =============== ========= ======== ========

The schematic core meets both rows (200 ppm and 20 uV) at every point
run, and its swapped pairs agree with one mismatch within 3 uV, so the
pair differences of -15.5, -1.0 and -13.6 uV seen earlier with the
schematic were solver error of the looser staircase. The drawn core loses
about 720 ppm more gain in every segment and leaves 133 uV between its
pairs, far outside both rows, as review finding 25 found at reltol 1e-4.
The layout is being reworked for it. Note that the largest schematic
figure, 165.6 ppm at ss, -40 C, leaves 34 ppm for what the drawing may
add, less than the 50 ppm that the architecture allows it.

With the extracted core, stage 3 (a schematic in both runs) also showed
316 ppm of gain loss and a reference term of -160 uV, against 70 ppm and
-26 uV with the schematic core. Stages 1 and 3 hold in the same phase, so
the drawn core disturbs a net that stage 3 shares while both hold (the
references, vcmi or the bias), and the model carries that into stages 3
to 8. It has not been traced further.

10.14 What holds the calibrated SFDR rise
-----------------------------------------

With the schematic core the calibration bench meets every ordering row
at every corner run (section 10.13's runs), with a calibrated SFDR rise of
3.92 dB at worst (ss, -40 C), where the calibrated third harmonic sits at
-86 dBc or lower under the largest noise bin of -83.5 to -84 dBc. With the
extracted core at tt the bench gives a rise of 0.04 dB, the calibrated
record's largest spur being the third harmonic at -78.7 dBc. The model was
run with the terms of the reltol 1e-5 staircase of section 10.11 (a rise
of 0.14 dB there) and one term at a time set to zero, and the worse sign
of each is listed below.

======================================== ============ ============ ============
Term removed (tt, extracted core)        SFDR rise    HD3 swapped  HD3 with
                                         (dB)         (dBc)        calibration
======================================== ============ ============ ============
none                                     0.14         -80.1        -78.9
stage-1 gain error c1                    4.09         -89.6        -92.0
stage-1 offset c0                        0.54         -80.1        -79.4
stage-1 reference term                   -0.46        -76.9        -76.4
stage-2 gain error c1                    0.48         -80.8        -79.4
stage-3 gain error c1                    0.46         -80.6        -79.3
stage-3 reference term                   1.14         -82.0        -80.3
circuit's own mismatch of stages 1, 2    0.20         -80.2        -78.7
settling                                 0.12         -80.2        -78.9
comparator threshold errors              0.03         -78.9        -78.0
input noise                              0.54         -79.6        -79.0
every linear term                        3.96         -88.5        -92.6
======================================== ============ ============ ============

Only stage 1's gain error, the 823 ppm that the drawn core loses, frees
the SFDR rise by itself. Its third harmonic does not follow N, so
calibration leaves it, and it stands above the calibrated record's noise
bins. The rows stay open until the drawn core is within its budget.

10.15 Noise deck with the schematic core
----------------------------------------

The first runs of the calibration bench with ``--schematic`` stopped in
the noise deck, which looked for the bottom-plate nets xnet_bap to
xnet_bbn among the nets of s1_core. Those nets exist only in the flat
extracted core, while the schematic core keeps them inside its switch
network. The deck now takes them as ports when the core is flat and reads
them by their hierarchical names (xs1.xnet.bap) otherwise, as it does for
stage 2.

10.16 Cost of the calibration bench
-----------------------------------

One calibration run now takes one staircase, one noise deck and six model
runs for both signs. The CPU of each run is listed below, on a machine
that ran other simulations at the same time.

=================================== ========= ========== ======= =========
Run                                 Staircase Noise deck Model   Whole run
=================================== ========= ========== ======= =========
tt, 85 C, extracted, 1e-4, bypass   399 s     109 s      19 s    8.9 min
tt, extracted, 1e-4, bypass         513 s     205 s      30 s    12.6 min
tt, schematic, 1e-5                 1133 s    68 s       26 s    20.6 min
ss, schematic, 1e-5                 1279 s    57 s       26 s    22.8 min
ss, 85 C, schematic, 1e-5           1092 s    124 s      25 s    20.8 min
ff, schematic, 1e-5                 1096 s    135 s      38 s    21.3 min
tt, extracted, 1e-5                 1835 s    166 s      30 s    34.0 min
=================================== ========= ========== ======= =========

At the tolerance that resolves the staircase, a run takes 21 to 23
CPU-minutes with the schematic core and 34 with the extracted one on a
loaded machine, against the 8 planned, and the four runs of CI (three
corners and ss at 85 C) about 100 to 140 against 32. The staircase's 22
conversions take almost all of it. The converter bench runs the same block
runs, so its cost rises by about the same 15 to 20 CPU-minutes a corner.

10.17 The redrawn core on the calibration bench
-----------------------------------------------

With the summing nodes of section 7.8 and the shielded top-plate phase of
section 7.11, the calibration bench gives the stage-1 figures below
(model and extracted core, reltol 1e-5 without bypass; tt and ff from
the clean-clone CI run, ss from ``signoff sim signoff/sibpipe.toml cal
--corner ss_1v70_m40c`` on the same code).

====================== ========== ========= ========= ==========
Point                  Gain loss  Pair      SFDR rise Residue gap
                       (ppm)      residual  (dB)      (uV)
====================== ========== ========= ========= ==========
tt_1v80_27c            292.9      1.17 uV   3.83      16.9
ss_1v70_m40c           356.7      1.96 uV   3.39      21.9
ss_1v70_m40c, 85 C     256.7      1.97 uV   3.69      20.4
ff_1v90_85c            314.5      1.30 uV   2.42      4.2
====================== ========== ========= ========= ==========

The pairs now agree with one mismatch within 2 uV and the model's residue
within 22 uV of the staircase, where the previous floorplan left 134 uV
and 97 uV. The gain loss fell from 823 ppm at tt (310 ppm before the top-plate
phase was shielded, ``signoff sim`` on the code of section 7.8), but the drawn core
still loses about 170 to 210 ppm more than the schematic at every point
(section 10.13), and at ff the calibrated SFDR rise stays at 2.42 dB. The
residue deck of signoff/s1_core.toml, which drives the core alone from
ideal phases, sees only 26 uV (about 22 ppm) of it, and the extracted
netlist holds no coupling from either summing node to an output or a
control. The rest therefore arises with the real clock generator, the
control gates or the load of stage 2, and stage 3's own gain loss, which
grew from 70 to 316 ppm with the drawn stage 1 in section 10.13, points at
a net that both stages share while they hold (the references, vcmi or the
bias). It has not been traced, and the rows s1_gain_loss and
cal_raises_sfdr stay in signoff/pending.
