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

   r_{target} = r_{ideal} + \sum_{j=0}^{5} c_j\,u^j + D\,e_{ref} + s\,(v_{dda} - v_{dd})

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

One Gaussian value of rms noise_in is added to the converter input in each
conversion. It comes from a xorshift64* generator with a Box-Muller
transform, seeded by the driver, so a run repeats exactly.

1.2 Parameters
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
sK_c0 .. sK_c5                  static residue error, polynomial in u, V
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
(stage gains near 85, 86 and 87 dB with beta 0.45, a small cubic term,
150 uV of noise and the comparator's -26.7 and +20.1 mV), not a simulation
result. tests/cases/model_params_ideal.txt has no error of any kind and a
1 ps time constant.

1.3 Timing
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
                 [--bin 829] [--dc1 F] [--dc2 F] [--seed S] --record FILE [--trace FILE]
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

A record line k is the code of the k-th input of the record. The driver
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

benches/cal.tcl runs at one corner with ``plus`` (stage 1 at +0.5 %,
stage 2 at -0.5 %) or ``minus`` (signs swapped). It calls the block runs of
benches/model_params.tcl, which write model_params.txt and staircase.txt in
the run's folder, then runs the model in the three modes on the same seed,
measures each 4096-point record with sibpipe_enob.py and compares the model
with the staircase. The calibrated figures come from the record taken after
2^24 conversions with the update still running. The other two modes fill
the pipeline for 64 conversions before their records. The figures are
listed below.

======================= ====================================================
Figure                  Meaning
======================= ====================================================
sndr_db, sfdr_db        swap and calibration on, after 2^24 conversions
sndr_neither_db         neither, N held at +1
sfdr_neither_db
sndr_swap_db            swapping alone, estimates held at zero
sfdr_swap_db
sfdr_swap_rise_db       SFDR of swapping alone less SFDR of neither
sndr_swap_drop_db       SNDR of neither less SNDR of swapping alone
sndr_cal_rise_db        calibrated less swapping alone
sfdr_cal_rise_db
dc1_before_pct          run mismatch plus the circuit's own, %
dc2_before_pct
dc1_after_pct           final estimates, %
dc2_after_pct
dc1_error_pct           absolute difference of the two, %
dc2_error_pct
residue_gap_uv          static model against the staircase, stages 1 and 2
noise_in_uv             input noise, estimate from .noise
model_cpu_s             CPU seconds of the three model runs
======================= ====================================================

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
place of the block runs (``SIGNOFF_DIR=DIR tclsh benches/cal.tcl plus`` and
``minus`` in a copy of the project without benches/model_params.tcl). These
are model figures from an example set, not from the circuit, and are listed
below.

========================== ============ ============
Figure                     plus         minus
========================== ============ ============
sndr_db                    60.10        60.26
sfdr_db                    83.75        82.67
sndr_neither_db            55.96        55.90
sfdr_neither_db            64.34        63.90
sndr_swap_db               55.57        55.56
sfdr_swap_db               79.47        79.14
sfdr_swap_rise_db          15.12        15.24
sndr_swap_drop_db          0.39         0.34
sndr_cal_rise_db           4.54         4.71
sfdr_cal_rise_db           4.28         3.52
dc1_after_pct              0.3915       -0.5355
dc2_after_pct              -0.5799      0.3882
model_cpu_s                16.4         16.4
========================== ============ ============

With neither mode the largest spur is the third harmonic (-64.3 dBc), which
the mismatch of stages 1 and 2 makes. Swapping spreads it into the noise,
and in both the swapped and the calibrated records the largest bin other
than the signal is a noise bin (-79.5 and -83.7 dBc for plus), while the
third harmonic is at -92 dBc or lower. SFDR then follows the noise floor, so
its rise from calibration tracks the SNDR rise less the scatter of the
largest of 2047 noise bins, which is why the minus run gives 3.5 dB where
SNDR gains 4.7 dB.

5. Results
==========

The first calibration run at tt (``signoff sim signoff/sibpipe.toml
cal_plus --corner tt_1v80_27c``, block runs of 33 conversions at reltol
1e-5, no reference term, a quintic for stage 3) gave a calibrated SNDR of
59.19 dB and SFDR of 71.12 dB, with an SFDR rise of 0.09 dB over swapping
alone. In both records the largest spur was the third harmonic at -71 dBc.
Removing the higher-order terms (c2 to c5) of stage 1 alone or of stages 3
to 8 alone lowered it to about -75.5 dBc, and removing both to -84.7 dBc.
Stage 3's points spanned only |u| <= 0.42, where its quintic reached -36 mV
at |u| = 0.9, and the stage-1 points differed from the model by up to
267 uV with a sign that follows D. The block runs now fit a reference term
and give stages 3 to 8 a straight line (design notes, sections 10.5 and
10.6).

The figures of the whole CI run with the present block runs are listed in
the datasheet, section 5. Every calibration figure is met there except
the SFDR rise from calibration (0.34 to 1.08 dB at the corners) and the
project's residue rows (65 to 120 uV against 30 uV). The driver takes 13
to 17 CPU-s for 2^24 conversions.
