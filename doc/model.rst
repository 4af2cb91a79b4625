.. ------------------------------------------------------------------------
.. model.rst   real-number model of the analog macro and its benches
.. ------------------------------------------------------------------------

==================
Real-Number Model
==================

1. Model
========

sibpipe_analog (model/sibpipe_analog.sv) stands in for the analog macro
around the calibration logic. It holds eight 1.5-bit stages and the 2-bit
flash as real-valued equations and drives d1..d8 and t of sibpipe_cal with
the timing of the transistor circuit. sibpipe_model (model/sibpipe_model.sv)
joins the two, and Verilator builds them with a C++ driver. Every figure
the model gives is a model figure, and its input noise is the estimate from
.noise that the block runs write.

1.1 Stage equations
-------------------

Stage k receives input x (differential, V), decides D, and is swapped by N.
The stages share the equations below, with u the ideal residue over vref.

.. math::

   D = \begin{cases} +1 & x > v_{ref}/4 + \mathrm{comp\_hi} \\
                     -1 & x < -v_{ref}/4 + \mathrm{comp\_lo} \\
                      0 & \text{otherwise} \end{cases}

   r_{ideal} = 2x\,(1 + N\,\delta C/2) - D\,v_{ref}\,(1 + N\,\delta C),
   \qquad u = r_{ideal}/v_{ref}

   r_{target} = r_{ideal} + c_0 + c_1\,u + D\,e_{ref} + s\,(v_{dda} - v_{dd})

The residue starts each hold at zero, because the outputs are shorted while
the stage samples. With step = r_target, the error left at the end of hold
is

.. math::

   e = \begin{cases} \mathrm{step}\; e^{-t_{hold}/\tau} & |\mathrm{step}| \le S\tau \\
       \mathrm{sign}(\mathrm{step})\, S\tau\, e^{-(t_{hold} - t_s)/\tau},\quad
       t_s = |\mathrm{step}|/S - \tau & t_s < t_{hold} \\
       \mathrm{step} - \mathrm{sign}(\mathrm{step})\, S\, t_{hold} & \text{otherwise} \end{cases}

and the residue passed on is r = r_target - e. The third case, a stage
still slewing when hold ends, lies outside the parameter file's definition
and stops the output at S t_hold. δC is the run's mismatch plus the
circuit's own (sK_dc) in stages 1 and 2. Stages 3 to 8 use stage 3's
parameters with N = +1. The flash compares stage 8's residue with
-vref/2 + comp_lo, 0 and +vref/2 + comp_hi.

The line c0 + c1 u holds only over the span of u that the staircase points
of its stage covered (sK_u_low to sK_u_high). The model keeps the largest
excursion of every stage outside its span, and a record run that made one
fails.

One Gaussian value of rms noise_in is added to the converter input in each
conversion. It comes from a xorshift64* generator with a Box-Muller
transform, seeded by the driver, so a run repeats exactly.

1.2 Terms of each stage
-----------------------

Each stage carries only the terms that its staircase points resolve, as
listed below. The staircase holds 11 levels of stage 1 (four, three and
four in its decision segments, one of them read twice) and four swapped
pairs, at the solver settings of section 10.11 of the design notes.

========== =========================== ==============================================
Stage      Terms                       Reason
========== =========================== ==============================================
1          c0, c1, sK_dc, e_ref        three segments fix the offset, the gain and
                                       the DAC level, and the pairs the mismatch
2          c0, c1, sK_dc, e_ref        its inputs are stage 1's residues, three or
                                       four in each segment, and N2 follows N1
3 to 8     c0, c1, e_ref               never swapped, so its mismatch sits inside
                                       its gain and reference terms
========== =========================== ==============================================

No stage carries a curvature. The OTA's finite gain accounts for at most
28 uV of curvature at the stage-1 output, the straight lines leave only 3
to 19 uV at the points of the schematic runs, and a level read twice in
one staircase moved by up to 10 uV, so the staircase cannot resolve a
curve. A polynomial of higher degree would mostly fit solver error and
then extrapolate it (a quintic fitted to stage 2 over u = -0.71 to +0.41
reached -7.8 mV at u = 1). A dense table of the OTA's gain over its output
range is to carry the curvature.

1.3 Parameters
--------------

The model reads its parameters from a text file of ``key value`` lines, in
volts (differential) and seconds, where ``#`` starts a comment. A key given
twice, a value that is not a number, or a missing key stops the model. The
keys are listed below, with K = 1, 2 or 3 (stage 3's serve stages 3 to 8).

=============================== =================================================
Key                             Meaning
=============================== =================================================
corner, temp, vdd               where the block runs were made; vdd also sets
                                the supply at which coupling is zero
vref                            differential reference seen by the stages
sK_c0, sK_c1                    offset and gain error of the residue, V, as
                                c0 + c1 u
sK_u_low, sK_u_high             span of u over the points that fixed them
sK_dc                           the circuit's own mismatch (Cs - Cf)/Cf at N = +1
sK_ref                          reference error e_ref, added as D e_ref, V
sK_tau, sK_slew, sK_thold       closed-loop time constant, slew rate (V/s),
                                length of hold
sK_supply                       residue change per volt of vdda
noise_in                        input-referred rms noise, estimate from .noise
noise_s1, noise_s2              its stage-1 and stage-2 parts, read and ignored
comp_hi, comp_lo                threshold errors above and below zero
=============================== =================================================

tests/cases/model_params_example.txt is an example for the model's own tests
(stage gains near 85, 86 and 87 dB with beta 0.45, 150 uV of noise, the
comparator's -26.7 and +20.1 mV, and spans of +/-1.1), not a simulation
result. tests/cases/model_params_ideal.txt has no error of any kind and a
1 ps time constant.

1.4 Timing
----------

Each residue is computed once, at the edge that ends its stage's sampling,
as the value it reaches at the end of hold. The next stage reads it at the
following edge. The edges are listed below for a sample whose p1 starts at
rising edge 0.

============= ===================== =====================================
Stage         Samples and decides   Swap bit
============= ===================== =====================================
1             falling edge 0        n1 as set at rising edge 0
2             rising edge 1         n2 as set at falling edge 0
3, 5, 7       falling edges 1, 2, 3 none (N = +1)
4, 6, 8       rising edges 2, 3, 4  none (N = +1)
flash         falling edge 4        none
============= ===================== =====================================

2. Driver
=========

``make model`` builds build/model/sibpipe_model. It runs the model with the
calibration logic from reset and prints the mismatch applied, the final
estimates as fractions, the conversion count, the latency found and its CPU
seconds as ``name = value`` lines. Its three forms are shown below.

.. code-block:: none

   sibpipe_model --params FILE --mode neither|swap|cal [--learn N] [--samples 4096]
                 [--records R] [--bin 829] [--dc1 F] [--dc2 F] [--seed S] --record FILE
                 [--trace FILE]
   sibpipe_model --params FILE --input FILE --record FILE [--mode M] [--learn N] [--bin B]
   sibpipe_model --params FILE --static STAIRCASE

The options are listed below.

=============== ===========================================================
Option          Use
=============== ===========================================================
--mode          neither (swap_en and cal_en low), swap (swap_en alone),
                cal (both high)
--learn         conversions before the record, 2^24 in cal mode and 64
                otherwise unless given
--samples       record length, sine input (default 4096)
--records       consecutive records of the same sine (default 1); the
                record NAME.rec is then written as NAME_01.rec and on
--bin           signal bin of the record (default 829)
--amplitude     sine peak, V differential (default 0.6 V at -0.5 dBFS)
--dc1, --dc2    run mismatch of stages 1 and 2, as fractions
--seed          seed of the input noise (default 1)
--noise         rms input noise in V, in place of the file's noise_in
--vdda          analog supply, in place of the file's vdd
--input         one differential input value a line; the record holds one
                code for each, and learning cycles through them
--record        record in the project's format, latency removed
--trace         dc1 and dc2 as fractions every --trace-every conversions
                (default 65536)
--static        largest residue gap in uV against a staircase file
=============== ===========================================================

A record line k is the code of the k-th input of the record. A record run
in which a stage left the span of its fitted line fails with the stage and
the u that it reached. The driver
releases reset while clk is low and takes the latency as one more than the
rising edge at which valid first rises, which gives the logic's six edges.
In static mode each point of the staircase (``stage x_V D N r_V``) is
evaluated with its own D and N and the circuit's mismatch, and
residue_gap_uv is the largest difference over stages 1 and 2.

2^24 conversions in cal mode took 15 to 17 CPU-s on this machine while
other simulations ran, about 1 us a conversion.

3. Benches
==========

3.1 Calibration
---------------

benches/cal.tcl runs at one corner. It calls the block runs of
benches/model_params.tcl once, which write model_params.txt and
staircase.txt in the run's folder, and then runs the model in the three
modes for both signs of mismatch: ``plus`` (stage 1 at +0.5 %, stage 2 at
-0.5 %) and ``minus`` (signs swapped), in the folders plus/ and minus/.
Every run takes seed 1 and records 16 consecutive 4096-point coherent
records (fin = 829/4096 fs, no window), each measured with
sibpipe_enob.py. The learning mode (cal) takes its records after 2^24
conversions with the update still running, and the other two modes after
64 conversions that fill the pipeline. Each mode's SNDR and SFDR are the
means over its 16 records, which scatter by about 1 dB a record in SFDR.
The bench also compares the model with the staircase. Its figures are
listed below, with S = plus or minus.

================================ =============================================
Figure                           Meaning
================================ =============================================
sndr_S_db, sfdr_S_db             swapping and calibration, mean of 16 records
sndr_S_worst_db, sfdr_S_worst_db the lowest single record
hd3_S_dbc                        third harmonic, mean of 16 records
noise_bin_S_dbc                  largest bin that is not DC, the signal or a
                                 harmonic 2 to 9, mean of 16 records
sndr_M_S_db and the rest         the same for M = neither (N held at +1) and
                                 swap (swapping alone, estimates at zero)
sfdr_swap_rise_S_db              SFDR of swapping alone less SFDR of neither
sndr_swap_drop_S_db              SNDR of neither less SNDR of swapping alone
sndr_cal_rise_S_db               calibrated less swapping alone
sfdr_cal_rise_S_db
sfdr_swap_rise_db and the rest   the lower of the two signs, which the rows
                                 judge
dcK_S_before_pct                 run mismatch plus the circuit's own, %
dcK_S_after_pct                  final estimate, %
dcK_S_error_pct                  absolute difference of the two, %
s1_gain_loss_ppm                 1 - slope/2 of stage 1's N = +1 points in
                                 each decision segment, largest absolute value
s1_pair_residual_uv              stage 1's swapped pairs against one fitted
                                 mismatch, largest absolute residual
s1_pair_dc_pct                   that mismatch, %
repeat_gap_uv                    the level read twice, largest change of a
                                 stage residue
residue_gap_uv                   static model against the staircase, stages
                                 1 and 2
sK_ref_uv                        fitted reference term of stage K
sK_ref_plus_uv, sK_ref_minus_uv  reference term that each outer segment line
                                 gives, vref slope/2 less its DAC level
sK_dac_plus_uv, sK_dac_minus_uv  DAC levels from the segment lines less vref
noise_in_uv                      input noise, estimate from .noise
staircase_cpu_s, noise_cpu_s     CPU seconds of the two block runs
model_cpu_s                      CPU seconds of the six model runs
cpu_min                          CPU minutes of the whole bench
================================ =============================================

3.2 Logic
---------

benches/logic.tcl builds and runs the Verilator bench tb/sibpipe_model_tb.cpp
and the Icarus reset test, and prints ``failures`` and ``unknown_outputs``.
The Verilator bench takes the ideal parameters for its ideal cases and the
example parameters for the rest. Its cases are listed below.

=========================================== ===================================
Case                                        Pass condition
=========================================== ===================================
reset clears the outputs                    dout 0, valid low, N = +1, dc 0
valid after the latency                     rises with the 6th rising edge
                                            after release and stays high
reset while running clears again            estimates back to 0
ideal ramp and random inputs, both N modes  every code within 2 quarter LSB
                                            (1/2 LSB) of 2048 x / vref
neither                                     N = +1 and estimates 0 throughout
swap alone                                  N = -1 in 0.5 +/- 0.01 of
                                            conversions, estimates 0
learning                                    both estimates leave zero with the
                                            sign of the mismatch
swap_en low, cal_en high                    estimates unchanged, N = +1
cal_en low                                  estimates 0
convergence from +/-0.5 %                   within 0.2 % after 2^24 conversions
full-scale DC after convergence             drift under 0.02 % over 2^20
                                            conversions at +0.99 of full scale
sine after the DC input                     within 0.2 % after 2^20 conversions
=========================================== ===================================

The estimates never settle exactly, because the update follows the swap
sequence as well as the mismatch. Twenty runs of 2^24 conversions were
made with both mismatch signs, six input bins (411, 829, 831, 1021, 1237
and 1653) with the logic's own LFSR seeds, and bins 829 and 831 with two
other seed pairs in scratch copies of the logic. The final error of the
estimates was 0.10 % rms and 0.30 % at worst (bin 831). Bin 829, which the
bench uses, gave 0.11 % at worst with the logic's own seeds, so the 0.2 %
limit holds with margin there. Without the freeze, N alone
would walk an estimate by about 0.1 % rms over the 2^20-conversion DC
input, so the drift limit is set well below that.

4. Results with the example parameters
======================================

The calibration bench was run on its own with the example parameters in
place of the block runs (``SIGNOFF_DIR=DIR tclsh benches/cal.tcl`` in a
copy of the project whose benches/model_params.tcl only copies the example
file). These are model figures from an example set, not from the circuit,
and are listed below as means over 16 records.

========================== ============ ============
Figure                     plus         minus
========================== ============ ============
sndr_S_db                  60.04        60.25
sfdr_S_db                  83.61        83.69
sndr_neither_S_db          55.90        55.83
sfdr_neither_S_db          64.07        64.00
sndr_swap_S_db             55.56        55.54
sfdr_swap_S_db             79.53        79.64
sfdr_swap_rise_S_db        15.46        15.64
sndr_swap_drop_S_db        0.34         0.29
sndr_cal_rise_S_db         4.48         4.70
sfdr_cal_rise_S_db         4.09         4.05
hd3_swap_S_dbc             -90.8        -90.3
noise_bin_swap_S_dbc       -79.5        -79.6
hd3_S_dbc                  -94.7        -95.5
noise_bin_S_dbc            -83.6        -83.7
dc1_S_after_pct            0.3973       -0.5303
dc2_S_after_pct            -0.5795      0.3893
========================== ============ ============

With neither mode the largest spur is the third harmonic (-64.1 dBc),
which the mismatch of stages 1 and 2 makes. Swapping spreads it into the
noise, and in both the swapped and the calibrated records the largest bin
other than the signal is a noise bin (-79.5 and -83.6 dBc for plus), while
the third harmonic is at -90 dBc or lower. SFDR then follows the noise
floor, so its rise from calibration tracks the SNDR rise less the scatter
of the largest of 2047 noise bins. Over 16 records the two signs differ by
0.04 dB in that rise, where single records differed by 0.8 dB.

5. Results
==========

With the schematic stage-1 core the calibration bench meets every
calibration row at each corner run (``signoff sim signoff/sibpipe.toml cal
--corner CORNER --schematic``, staircase at reltol 1e-5 without bypass).
These are model figures from schematic block runs, listed below with the
worse sign of each ordering figure.

=============================== ======== ======== ========= ========
Figure                          tt       ss       ss, 85 C  ff
=============================== ======== ======== ========= ========
sndr_plus_db / sndr_minus_db    59.66 /  60.02 /  59.67 /   59.20 /
                                59.84    60.22    59.83     59.38
sfdr_plus_db / sfdr_minus_db    83.78 /  83.69 /  83.48 /   83.40 /
                                83.56    83.86    83.80     83.48
sfdr_swap_rise_db               14.72    15.21    15.21     14.74
sndr_swap_drop_db               0.24     0.20     0.26      0.23
sndr_cal_rise_db                4.23     4.43     4.22      3.96
sfdr_cal_rise_db                4.11     3.92     3.99      4.04
residue_gap_uv                  13.5     18.9     19.2      3.2
noise_in_uv                     193      159      199       233
=============================== ======== ======== ========= ========

In every calibrated record the largest bin other than the signal is a
noise bin (-83.5 to -83.9 dBc on average), and the third harmonic lies
at -86 to -91 dBc. With the extracted core the staircase at tt gives stage
1 a gain loss of 823 ppm, and the calibrated SFDR rises by only 0.04 dB
over swapping alone (``signoff sim signoff/sibpipe.toml cal --corner
tt_1v80_27c --at temp=27``), held by the third harmonic at -79 dBc that
this gain loss makes (design notes, sections 10.13 and 10.14). The driver
takes 13 to 17 CPU-s for 2^24 conversions and the bench's six model runs
19 to 38 CPU-s.
