Calibration logic and ENOB measurement
======================================

1. Calibration logic
--------------------

sibpipe_cal (rtl/sibpipe_cal.sv) takes the raw decisions of the eight stages
and the flash, corrects the codes of stages 2 and 1 for their capacitor
mismatch, assembles the output word and drives the swap bits of both
stages. It estimates each mismatch in the background by the capacitor-swapping
update of Taherzadeh-Sani and Hamoui (Section II.A, equations (5) to (8)).

The ports are listed below. dout, dc1 and dc2 are two's complement. Their
ports are declared without the signed keyword, because OpenSTA's netlist
reader refuses it in the flow's netlist.

========== ===== ===== =====================================================
Port       Dir   Width Use
========== ===== ===== =====================================================
clk        in    1     dclk, high during p1
rst_n      in    1     asynchronous reset, active low
d1 .. d8   in    2     stage decisions as thermometer pairs {H, L}
t          in    3     flash thermometer, t[0] lowest threshold
swap_en    in    1     N1 and N2 from the LFSRs when high, +1 when low
cal_en     in    1     estimates updated or held when high, cleared when low
n1, n2     out   1     swap bits, 1 for N = +1 (nominal Cf in feedback)
dout       out   12    output word, 2 fractional bits, +2048 at x = +1
dc1, dc2   out   16    mismatch estimates of stages 1 and 2, LSB 2^-20
valid      out   1     dout holds a whole, aligned sample
========== ===== ===== =====================================================

The four modes are listed below.

======= ====== ============= =====================================================
swap_en cal_en N1, N2        Estimates
======= ====== ============= =====================================================
0       0      held at +1    held at zero, so dout is the plain redundancy sum
1       0      random        held at zero, the mode of the transistor ENOB runs
1       1      random        updated by the LMS and applied
0       1      held at +1    frozen at their last values and applied
======= ====== ============= =====================================================

Without swapping the update would follow the signal rather than the
mismatch, so the estimates are frozen whenever swap_en is low. Lowering
cal_en clears them on the next rising edge.

1.1 Output word
~~~~~~~~~~~~~~~

A stage decision is D = H + L - 1. The pair H = 1, L = 0 cannot occur in a
working part and is read as D = 0. With c ones in t, the back-end code of
stage 2 in quarter LSB is

.. math::

   B_2 = \sum_{i=3}^{8} D_i \, 2^{11-i} + 2\,(2c - 3)

and its residue code is R2 = B2/512, in units of the stage's reference. For
stage 2 and then stage 1, the code is corrected and the stage's value formed
as

.. math::

   R_c = R - N \, \widehat{\delta C} \, (R - D)/2, \qquad
   R_{k-1} = (D_k + R_{c,k})/2

so that R1 is the value of stage 2 and dout = 2048 (D1 + Rc1)/2. With both
estimates at zero, dout is the plain redundancy sum, which spans -2046 to
+2046, and the corrected word is limited to -2048 and +2047.

1.2 Correction arithmetic
~~~~~~~~~~~~~~~~~~~~~~~~~

Every code is held in quarter LSB with FRAC = 6 bits below, so a code of
stage k is W Rc with W = 512 for stage 2 and 1024 for stage 1. The correction
then reads code - N dc (code - D W) 2^-21, with dc the 16-bit estimate. Each
product is rounded once to FRAC bits, and the word is rounded once to
quarter LSB. The correction is therefore within 2^-6 quarter LSB of the exact
value before that last rounding. The signals are listed below in the order
of the datapath.

=========== ===== ============ ==================================================
Signal      Bits  Fraction     Value
=========== ===== ============ ==================================================
back2       11    0            B2, within +/-510
distance2   12    0            B2 - 512 D2
product2    28    21           dc2 (B2 - 512 D2), before the factor 2^-21
correction2 13    6            product2 rounded
code2       18    6            512 Rc2, corrected back end of stage 2
value2      18    6            512 D2 + code2, which is 1024 R1
distance1   19    6            value2 - 1024 D1
product1    35    27           dc1 (value2 - 1024 D1), before the factor 2^-21
correction1 13    6            product1 rounded
code1       19    6            1024 Rc1, corrected back end of stage 1
word        20    6            1024 D1 + code1
rounded     14    0            word rounded to quarter LSB
dout        12    0            rounded, limited
=========== ===== ============ ==================================================

Every width holds its largest value with the estimates at their limits of
+/-3.1 %, so no signal wraps before the limit at dout.

1.3 Mismatch estimates
~~~~~~~~~~~~~~~~~~~~~~

Each estimate is the top 16 bits of a 32-bit signed accumulator, so an
accumulator LSB is 2^-36 and the estimates cover +/-3.1 %. dC is (Cs - Cf)/Cf
with N = +1, so a stage 1 whose Cs is 0.5 % larger converges to dc1 = +5243.
Each conversion with D different from zero updates

.. math::

   \widehat{\delta C} \leftarrow \widehat{\delta C} - \varepsilon \, R_c \, N \, D,
   \qquad \varepsilon = 2^{-20}

on the corrected code. With FRAC = 6, eps Rc in accumulator LSBs is code1 for
stage 1 and twice code2 for stage 2, so the step is a shift of a code already
formed. The sum saturates at the 32-bit limits. With the raw code R the
update loses its restoring term and the estimate runs to its limit (Section
II.A, equation (7)), which the logic fault of Section 1.9 shows.

A stage is not updated in the conversion after one whose corrected code
exceeded 3/4 of full scale (Rc beyond +/-0.75). At a full-scale input the
restoring term (xD - 1) of equation (7) vanishes, and a long full-scale DC
input would otherwise let the estimate wander with N. The freeze is taken
from the previous conversion, because the present Rc depends on the present
N. In a first version that froze on the present code, a sample of the
coherent test sine that lay on the limit was updated with one value of N
only, and dc1 stayed near 3,000 against its target of 5,243.

The registers are listed below.

================================ ==== ======================
Register                         Bits Reset value
================================ ==== ======================
lfsr1, lfsr2                     60   seeds of Section 1.5
n1, n2                           2    1 (N = +1)
stage lines and even captures    56   0 (D = 0)
flash_count                      2    0
n1_line, n2_captured, n2_line    10   0
dout                             12   0
fill                             6    0 (valid low)
frozen1, frozen2                 2    0
accumulator1, accumulator2       64   0
================================ ==== ======================

1.4 Timing
~~~~~~~~~~

Stage i of a sample decides about i half periods after the start of its p1,
and its SR latch holds the decision for one period. Odd stages and the flash
decide as clk falls and are captured on the next rising edge. Even stages
decide as clk rises and are captured on the falling edge. Every capture is
therefore half a period inside its valid window. Even-stage decisions are
retimed to the next rising edge, and each stage is then delayed until the
whole sample lines up on one rising edge.

The capture edges of a sample whose p1 starts at rising edge 0 are listed
below (edge 1.5 is the falling edge after rising edge 1).

=================== ============= ======================
Signal              Captured at   Aligned at rising edge
=================== ============= ======================
d1, N1              1             5
d2, N2              1.5           5 (retimed at 2)
d3                  2             5
d4                  2.5           5 (retimed at 3)
d5                  3             5
d6                  3.5           5 (retimed at 4)
d7                  4             5
d8                  4.5           5 (retimed at 5)
t                   5             5
dout, valid         6             registered
=================== ============= ======================

The latency is 6 rising edges from the start of a sample's p1. valid is
asserted on the sixth rising edge after reset is released, together with the
first sample whose decisions were all captured after reset.

1.5 Swap sequences
~~~~~~~~~~~~~~~~~~

N1 is registered on the rising edge, while stage 1 samples, and N2 on the
falling edge, while stage 2 samples. Each is copied into a shift register
beside its stage's decision, so the N that swapped a sample reaches the
aligned edge with it, where the correction and the update read it. Both
LFSRs run in every mode, and swap_en only selects between their output and
+1.

N1 changes one clock-to-output delay after the rising edge of clk, so the
clock generator must have opened the hold switches of stage 1 (p2) and the
sampling switches of stage 2 by then. The same holds for N2 after the falling
edge. In the d_cosim run below, each N changed 1.79 ns after its edge.

The two registers are listed below.

======= ================== ====== ============ ===============
Stage   Polynomial         Length Period       Seed (hex)
======= ================== ====== ============ ===============
1       x^31 + x^28 + 1    31     2^31 - 1     5A3C96E1
2       x^29 + x^27 + 1    29     2^29 - 1     0E59B3A4
======= ================== ====== ============ ===============

Both periods far exceed the 2^24 conversions of a calibration run (about 430 s
and 107 s at 5 MS/s). A 23-bit register would repeat after 8.4 million
conversions, within one run. The two periods are coprime, so the pair of
sequences never repeats within any run. Both polynomials were confirmed to be
maximal by stepping each register through its whole period from state 1. The
seeds were chosen for a balanced N over the first 80 conversions after reset,
which hold the whole transistor record. Those bits contain 38 and 45 ones,
with runs of at most 5 and 6.

1.6 Reset
~~~~~~~~~

rst_n loads the seeds, sets both swap bits to N = +1 and clears the decisions,
the output word, valid, the freeze flags and both accumulators. Note that Verilator and Icarus see no edge on a
reset level that is present from time zero, so the asynchronous reset then
acts only at the first clock edge seen while rst_n is low. A testbench must
hold rst_n low across a clock edge or start it high and pull it low. If reset
is released before any clock edge, the LFSRs stay at zero and N never
changes, which was seen in a d_cosim run.

1.7 Synthesis
~~~~~~~~~~~~~

The logic lints clean in Verilator with -Wall and compiles in Icarus with
-g2012. Yosys reads it with plain read_verilog -sv, and a generic synth run
maps it to 213 flip-flops and about 4,200 gates, most of them in the two
products. That generic netlist, simulated in Verilator beside the source for
two million periods of random decisions, gave the same outputs at every
half period, with the estimates away from zero in three quarters of them.

With both estimates at zero, the output word equals that of the previous
logic, which formed the plain redundancy sum. Both were run side by side in
Icarus on random decisions for 140,000 periods, through the modes 1-0, 0-0
and 0-1 (swap_en, cal_en), and no output differed.

The OpenROAD flow of the logic alone, with its own ports as the block's
pins, is run by ``tclsh benches/flow.tcl`` from the project's root. The
script copies flow/config.mk, flow/constraint.sdc and the source into a run
folder ($SIGNOFF_DIR when set, build/flow otherwise), runs the kit's stock
flow on sky130hd, and times the routed block from its extracted parasitics
at each corner in a session of its own. It prints the five figures below
and exits with status 1, printing none, when the flow fails or a figure
cannot be read. The flow repairs both corners (CORNERS = slow fast) with a
hold margin of 0.1 ns and a setup margin of 0.5 ns.

The constraint file sets dclk to 200 ns with 0.25 ns of uncertainty and a
derate of 0.95 early and 1.05 late. Odd decisions and the flash arrive 1 to
10 ns after clk falls and even decisions 1 to 10 ns after it rises. The
controls arrive within 40 ns of the rising edge. n1 must be steady 10 ns
before clk falls, when stage 1 starts its hold, and n2 10 ns before it
rises. The results have 40 ns of output delay.

The corners and the figures of one run are listed below.

=========================== ============================== ===========
Figure                      Corner (Liberty)               Value
=========================== ============================== ===========
setup_slack_slow_ns         ss, 1.60 V, -40 C              56.103 ns
hold_slack_slow_ns          ss, 1.60 V, -40 C              0.821 ns
setup_slack_fast_ns         ff, 1.95 V, -40 C              58.486 ns
hold_slack_fast_ns          ff, 1.95 V, -40 C              0.093 ns
route_violations            detailed route                 0
=========================== ============================== ===========

The slow corner lies below the converter's slow supply of 1.70 V, and the
fast one above its fast supply of 1.90 V and colder, so both bound the
converter's corners. The worst setup path runs from rst_n to the recovery
check of an LFSR2 register on the falling edge. Synthesis gives 2,985 cells,
and the routed block holds 4,632 with its buffers, hold cells and taps, in
a die of 323 by 323 um with 36,301 um2 of cells.

The routed netlist, simulated in Icarus with the kit's cell models beside
the source, gave the same outputs for 1,199 periods of the convergence
stimulus of Section 1.10 (a sine through ideal stages), with the LMS running. Its activity over 1,000 of
those periods, read into OpenROAD with the typical Liberty (1.80 V, 25 C)
and the extracted parasitics, gave 0.223 mW, of which 48 uW is the clock
tree. The simulation had zero delay, so glitches in the products are not
counted. OpenROAD's vectorless estimate with its default activity gave
4.45 mW, because it treats the nets of the products as independent, and is
not taken as the logic's power.

The run took 13 min 38 s of wall time and 23.6 CPU-minutes with NUM_CORES =
2, on a machine shared with other jobs. Pin access took about 6 CPU-minutes
each time it ran, in global route and twice in detailed route. An earlier
run of the same logic took 18 min 50 s and 32.1 CPU-minutes, as its
synthesis gave 3,163 cells and its router needed more passes.

1.8 Reset test
~~~~~~~~~~~~~~

tb/sibpipe_cal_reset_tb.sv runs in Icarus with

.. code-block:: sh

   iverilog -g2012 -o OUT tb/sibpipe_cal_reset_tb.sv rtl/sibpipe_cal.sv && vvp OUT

It starts with every input unknown for two periods, then drives random
decisions with swap_en and cal_en high, pulls rst_n low across two rising
and two falling edges and releases it. It counts the unknown output bits
(x or z) of all 47 output bits once just after the release and at 64 rising
edges after the pipeline has filled, and prints one line,
``unknown_outputs = N``. The present logic gives 0. A scratch copy with
accumulator1 left out of the reset gave 1808, since dc1 and every corrected
word stay unknown, and one with dout left out gave 12.

1.9 Logic fault
~~~~~~~~~~~~~~~

tests/faults/lms_raw_code.patch makes the stage-1 update use the raw
back-end code (value2) in place of the corrected one (code1). In the
convergence check below, dc1 then ran from 0 to +13,892 (+1.32 %) after
2^24 conversions against a mismatch of +0.5 %, reached its limit near
+32,700 (+3.12 %) after about 38 million conversions and stayed there. ENOB
of a 4096-sample record fell from 9.80 bit to 8.50 bit after 2^24
conversions and to 6.92 bit after 2^26.

1.10 Convergence check
~~~~~~~~~~~~~~~~~~~~~~

The update was checked in development with a stimulus of ideal stages
around the logic in Verilator, outside the project. Stage 1 had dC = +0.5 %
and stage 2 dC = -0.5 %, swapped as Cs and Cf trade places. The input was a
-0.5 dBFS sine at 829/4096 of the sample rate with no noise, and the
stimulus checked every output word against the correction computed in
floating point from the estimates of the moment. The largest difference was
0.516 quarter LSB, the final rounding plus 2^-6.

Eight runs with the sine's phase moved gave the figures below. The mean
estimate of eight runs followed an exponential with the time constants
listed. The spread is the standard deviation of a single 2^26-conversion
run from 8 million conversions on, where the step of 2^-20 sets it.

============================================== ============== ==============
Figure                                         Stage 1 (dc1)  Stage 2 (dc2)
============================================== ============== ==============
target                                         +5243          -5243
time constant of the mean, conversions         6.1 million    3.3 million
mean within 10 % of the target, conversions    18.2 million   7.9 million
each run first within 10 %, conversions        8.8 to 18.9 M  5.4 to 9.4 M
mean and spread from 8 M to 64 M conversions   4952, 805      -5458, 510
============================================== ============== ==============

The restoring factor 1 - xD of equation (7), averaged over this sine with
the freeze in place, is 0.174 for stage 1, which predicts a time constant
of 2^20/0.174 = 6.0 million conversions. Without the freeze it would be
0.250. The freeze costs stage 1 more than stage 2 (0.244 with it), since
the sine spends about a quarter of its conversions above 7/8 of full scale.

A 4096-sample record taken after 2^24 conversions gave the ENOB below, with
the same stimulus.

================================================ ======== ========= =========
Record                                           ENOB     SNDR      SFDR
================================================ ======== ========= =========
no mismatch, swapping                            9.91 bit 61.43 dB  80.8 dB
+/-0.5 % mismatch, swapping, estimates at zero   8.92 bit 55.45 dB  79.9 dB
+/-0.5 % mismatch, after 2^24 conversions of LMS 9.80 bit 60.78 dB  82.7 dB
================================================ ======== ========= =========

A DC input of +0.99 or -0.995 of full scale for 4 million conversions moved
neither estimate by more than 1 LSB, since both stages stayed frozen. The
sine that followed the +0.99 input brought dc1 to +4895 and dc2 to -5675
in the next 16.8 million conversions. At
+0.6 of full scale, where stage 1 is not frozen, dc1 reached +3927 in the
same time.

2. d_cosim wrapper
------------------

sibpipe_cosim (rtl/sibpipe_cosim.sv) gives the logic one input vector and one
output vector, because vlnggen may reorder separate ports. The bits are
listed below.

=================== ==================================================
Bits                Signal
=================== ==================================================
din[0]              clk
din[1]              rst_n
din[2]              swap_en
din[3]              cal_en
din[2i+2]           L of stage i (i = 1 .. 8, din[4] to din[18])
din[2i+3]           H of stage i (din[5] to din[19])
din[22:20]          t[2:0]
dout_v[0]           n1
dout_v[1]           n2
dout_v[2]           valid
dout_v[14:3]        dout[11:0]
=================== ==================================================

The d_cosim shim maps a vector's pins from its MSB down. An instance
therefore lists din[22] (t[2]) first and din[0] (clk) last, and likewise
dout_v[14] (dout[11]) first.

The library is built into build/cosim/sibpipe_cosim.so, in about 13 s, by the
commands below, which also work with an empty HOME.

.. code-block:: make

   build/cosim/sibpipe_cosim.so: rtl/sibpipe_cosim.sv rtl/sibpipe_cal.sv
   	rm -rf build/cosim
   	mkdir -p build/cosim
   	ln -s ../../rtl/sibpipe_cosim.sv build/cosim/sibpipe_cosim.v
   	cd build/cosim && ngspice vlnggen -- -sv sibpipe_cosim.v ../../rtl/sibpipe_cal.sv
   	test -f $@

vlnggen names the library after the first argument ending in .v, so a link
with that suffix is given, and -sv keeps SystemVerilog parsing for both files.
ngspice exits with status 0 when Verilator fails, so the rule checks that the
library exists.

2.1 Check in ngspice
~~~~~~~~~~~~~~~~~~~~

The library was run in a digital-only ngspice deck with PWL sources (1 ns
edges) into an adc_bridge, d_cosim and a dac_bridge. The clock period was
200 ns. Each decision changed 2 ns after its strobe at i half periods into its
sample and held for one period. Reset was released 50 ns into a p1, after a
rising and a falling edge, and swap_en was raised between the fifth and sixth
rising edges. The bridge settings are listed
below.

=========== ===========================================================
Model       Settings
=========== ===========================================================
adc_bridge  in_low 0.8 V, in_high 1.0 V, rise and fall delay 100 ps
d_cosim     delay 500 ps
dac_bridge  out_low 0 V, out_high 1.8 V, out_undef 0.9 V, edges 1 ns
=========== ===========================================================

The results of that run are listed below.

============================================= =================================
Check                                         Result
============================================= =================================
dout of 13 decision patterns after 6 edges    13 of 13 equal to the sum above
patterns with the pair H = 1, L = 0           2, both read as D = 0
valid                                         low before, high from the 6th edge
N1 transitions after their rising edge        9, at most 1.79 ns after the edge
N2 transitions after their falling edge       10, at most 1.79 ns after the edge
N1, N2 against the reference LFSR sequences   0 mismatches in 19 + 19 edges
N1, N2 with swap_en low                       held at +1
============================================= =================================

The same run with both pin lists in LSB-first order failed every sample,
which confirms the MSB-first mapping.

3. ENOB measurement
-------------------

sibpipe_enob.py (python/) measures a coherent record of output codes. The
record format is defined in the module's docstring. A record names its word
width, fractional bits, bit order, sample count and signal bin in one header
line, for example::

   sibpipe-record width=12 fraction=2 order=msb-first samples=64 bin=13

and holds one code a line as bits. write_record() writes integer dout codes in
this format. A bench that is not in Python can pipe the codes, one integer a
line, to ``python3 python/sibpipe_enob.py write RECORD --bin 13``. The command
``python3 python/sibpipe_enob.py measure RECORD`` prints sndr_db, sfdr_db,
enob_bits and signal_dbfs.

The spectrum is one-sided, with no window. DC is excluded from noise and
distortion, and the Nyquist bin is counted once. SFDR is taken against the
largest bin other than DC and the signal. ENOB is (SNDR - 1.76)/6.02.
signal_dbfs is taken against a full-scale sine of 512 LSB, which is
2^(width - fraction - 1) and equals 1.2 Vpp differential.

A record is refused for any of the conditions listed below. The command then
exits with status 2 and prints no figure, so a bench that reads figures finds
none and fails.

=================================================== =============================================
Condition                                           Message
=================================================== =============================================
header not exactly as defined                       names the line and the field
fewer lines than samples, or a cut last line        record ends after n of N samples
lines after the last sample                         extra lines after the N samples
a line that is not width characters of 0 and 1      names the line and shows it
the other bit order holds more signal power         bit order looks reversed
a bin other than the signal bin at least as large   signal bin is not the largest bin
=================================================== =============================================

A record written in either order is read correctly when its header names the
order. A record whose bits are reversed against its header is refused. The
reader compares the share of AC power in the signal bin under both readings,
which for a working converter is nearly all of it in the right reading and
almost none in the reversed one (0.6 % against 100 % for the test record).
This also refuses a record whose codes a bench assembled from its bit nodes
in the wrong order.

3.1 Tests
~~~~~~~~~

``python3 -m pytest -q python/tests`` runs 58 cases, and all of them pass.
There are no listed misses. The records are generated by
tests/cases/enob_cases.py into tests/cases/enob_*.rec, and one case checks
that the stored files match their generator. Expected figures come from a
least-squares sine fit in the time domain and from direct correlation at
single bins, not from the measurement's own FFT path.

The main cases are listed below.

================================================ ===============================================
Case                                             Expectation
================================================ ===============================================
ideal 10-bit quantiser, 0.99 of full scale       61.87 dB +/- 0.1 dB, fit within 0.001 dB
noisy sine, 64 samples, bin 13                   SNDR and ENOB equal to the fit within 0.001
same record read LSB-first                       identical figures
same record moved by 300 codes                   identical figures (DC excluded)
spurs 18 and 9 codes, larger at bin 7 or bin 29  spur bin and SFDR from correlation, 40.0 dB
spur at the Nyquist bin                          36.99 dB, power counted once
bits reversed against the header                 refused, and read correctly as lsb-first
truncated record, garbled line, bad headers      refused with the line named
command line on a refused record                 status 2, nothing on stdout
================================================ ===============================================

As a check of the tests, eight single-line errors were put into a scratch
copy of the measurement in turn. Each failed at least one case. They were
noise power doubled, the sign of 1.76 in ENOB, the first spur taken instead
of the largest, DC counted as noise, an unsigned decode, the Nyquist bin
counted twice, no bit-order check and the SNDR ratio inverted.
