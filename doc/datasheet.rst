.. ------------------------------------------------------------------------
.. datasheet.rst   sibpipe 10-bit 5 MS/s pipelined ADC
.. ------------------------------------------------------------------------

=====================================
sibpipe 10-bit 5 MS/s Pipelined ADC
=====================================

1. Description
==============

sibpipe is a 10-bit, 5 MS/s pipelined ADC hard macro for SKY130, meant to
share the die of a mixed-signal microcontroller. Eight fully differential
1.5-bit flip-around MDAC stages and a 2-bit flash resolve each sample with
one bit of redundancy per stage. Each stage samples on the bottom plates of
its capacitors through lvt transmission gates and amplifies with a
folded-cascode OTA under switched-capacitor common-mode feedback. Stage 2
uses half of stage 1's capacitance and current, and stages 3 to 8 a
quarter. Every stage OTA boosts its cascodes with auxiliary amplifiers,
which holds its gain above 84 dB (stage 1), 78 dB (stage 2) and 72 dB
(stages 3 to 8) over the residue range.

Stages 1 and 2 swap their sampling and feedback capacitors on a
pseudo-random bit N in every hold phase. The calibration logic corrects
their codes and estimates each capacitor mismatch in the background with
the LMS update of capacitor-swapping calibration (Taherzadeh-Sani and
Hamoui, "Digital Background Calibration of Interstage-Gain and
Capacitor-Mismatch Errors in Pipelined ADCs", Sections II.A and II.B).
The macro delivers raw decisions, and the calibration logic, synthesised
in the digital domain, forms the output word. Stage 1 is drawn (section
12), and every figure that holds it simulates its extracted netlist.

Each figure below says whether it comes from the model, the schematic or
the extracted layout, and names the run that made it. The whole-circuit
figures are transistor simulations in ngspice with the logic in d_cosim.
Records of 2^24 conversions come from a real-number SystemVerilog model of
the analog part, run in Verilator around the same logic, whose parameters
come from block runs of the stages at the same corner (section 6).

2. Pins
=======

The macro's pins are listed below.

=========== ====== ======================================================
Pin         Dir    Function
=========== ====== ======================================================
vinp, vinn  in     differential input, 0.9 V +/- 0.3 V per side
refp, refn  in     references, vcm + 0.3 V and vcm - 0.3 V
vcm         in     common-mode reference, 0.9 V
clk         in     conversion clock, 5 MHz, 0 to vddd
n1, n2      in     swap bits of stages 1 and 2 from the logic
d1h .. d8l  out    stage decisions, thermometer pairs {H, L}
t1, t2, t3  out    flash thermometer at -vref/2, 0, +vref/2
dclk        out    clock for the logic, high during p1
vdda        supply analog, 1.7 to 1.9 V
vddd        supply switch drivers and clock, 1.7 to 1.9 V
vss         supply ground
=========== ====== ======================================================

The references and the input come from sources of 50 ohm. The macro holds
50 pF of MIM decoupling on each of refp, refn and vcm. The calibration
logic's ports are listed in Calibration Logic and ENOB Measurement,
section 1.

3. Operating conditions
=======================

The corners of verification are listed below. The slow and fast corners
take the kit's high and low resistance and capacitance. The stage-1 rows
also run at both temperature ends of every corner, and the calibration
rows also at ss and 85 C, where the stage gains are lowest.

================ ======= ====== ======= ==============================
Corner           Process vdda   Temp    Passives
================ ======= ====== ======= ==============================
tt_1v80_27c      tt      1.8 V  27 C    typical
ss_1v70_m40c     ss      1.7 V  -40 C   high resistance, high capacitance
ff_1v90_85c      ff      1.9 V  85 C    low resistance, low capacitance
================ ======= ====== ======= ==============================

4. Performance
==============

The figures below come from the whole ``signoff run signoff/sibpipe.toml``
of a clean clone (CI's command). The converter and the stage-1 rows
simulate the extracted stage-1 core (capacitance only) with every other
block as a schematic with estimated wire loads. The converter's input
carries a seeded noise sequence sized from the .noise estimate (section
7), since ngspice's devices are silent in a transient.

======================================= ============== ======================== ===================================
Parameter                               Limit          Value                    Bench, corner, source
======================================= ============== ======================== ===================================
resolution                                             10 bit, 12-bit word
conversion rate                                        5 MS/s
ENOB, -0.5 dBFS at 13/64 fs, 64 samples >= 9.0 bit     9.56 bit                 converter, tt, extracted
ENOB, same record                       >= 8.5 bit     9.67 / 9.55 bit          converter, ss / ff, extracted
SNDR / SFDR, same record                               59.3 / 68.3 dB           converter, tt, extracted
model against transistors, ENOB gap     <= 0.3 bit     0.09 / 0.07 / 0.00 bit   converter, tt / ss / ff, model
power, vdda and vddd                    <= 5 mW        3.26 mW                  converter, tt, extracted
calibrated SNDR, 2^24 conversions       >= 57 dB       59.18 dB worst           cal_plus, cal_minus, all, model
calibrated SFDR, 2^24 conversions       >= 68 dB       72.15 dB worst           cal_plus, cal_minus, all, model
full scale, differential                               1.2 Vpp
input-referred noise, estimate          200 uV planned 190 / 157 / 229 uV       .noise, tt / ss / ff
stage-1 OTA gain, +/-0.55 V residue     >= 84 dB       84.9 dB worst (ff, 85 C) s1_loop, all, -40/85 C, extracted
stage-1 loop phase margin               >= 60 deg      84.2 deg worst           s1_loop, all, -40/85 C, extracted
stage-1 settling error                  <= 0.6 mV      0.0245 mV worst          s1_settle, all, -40/85 C, extracted
stage-1 supply rejection, 1 MHz         >= 50 dB       50.8 dB worst (ss)       s1_psrr, all, extracted
same, 10 mismatch samples at tt         >= 50 dB       54.2 dB worst            s1_psrr, tt, extracted
comparator threshold, mean -/+ 3 sigma  +/-60 mV       -27.0 / +20.2 mV         comp_offset, all, schematic
======================================= ============== ======================== ===================================

Transistor ENOB is taken with the swap running and the calibration
estimates at zero. Without the input noise the same records gave 9.74,
9.83 and 9.79 bit in the previous CI run. The comparator figures are taken
before any trim, and the model uses the worst sign of each.

5. Calibration
==============

The logic's modes are listed below. Transistor ENOB (section 4) is taken
in the second mode, with the swap running and both estimates at zero.

======= ====== ============= =====================================================
swap_en cal_en N1, N2        Estimates
======= ====== ============= =====================================================
0       0      held at +1    held at zero, so dout is the plain redundancy sum
1       0      random        held at zero
1       1      random        updated by the LMS (eps = 2^-20) and applied
0       1      held at +1    frozen at their last values and applied
======= ====== ============= =====================================================

The calibration benches run the model for 2^24 conversions of a -0.5 dBFS
sine at 829/4096 fs in the third mode, with stage 1's capacitors mismatched
by +0.5 % and stage 2's by -0.5 % (cal_plus), or the signs swapped
(cal_minus), and then take one 4096-point coherent record without a
window. The other two modes take their record after a short fill. The
mismatch before calibration is the run's plus the circuit's own, taken
from the staircase's swapped pairs, and the mismatch after it is the
logic's final estimate. The figures of the whole sign-off run are listed
below (model, with the block runs at each corner, SNDR and SFDR in dB,
mismatch in percent). The worst calibrated SNDR is 59.18 dB (cal_plus at
ff) and the worst calibrated SFDR 72.15 dB (cal_plus at ss); the SFDR rise
is lowest at ss and 85 C (-0.34 dB in cal_plus, which the rows judge, and
-0.89 dB in cal_minus).

========= ============ ======== ======== =================== =================== ================== ==================
Run       Corner       SNDR cal SFDR cal SNDR swap / neither SFDR swap / neither dc1 before / after dc2 before / after
========= ============ ======== ======== =================== =================== ================== ==================
cal_plus  tt_1v80_27c  59.48    79.21    55.56 / 56.03       78.13 / 64.26       +0.485 / +0.371    -0.494 / -0.570
cal_plus  ss_1v70_m40c 59.41    72.15    55.35 / 56.38       71.81 / 66.71       +0.489 / +0.373    -0.503 / -0.584
cal_plus  ff_1v90_85c  59.18    75.04    55.32 / 56.15       74.46 / 66.48       +0.490 / +0.376    -0.501 / -0.580
cal_plus  ss, 85 C     59.32    73.76    55.40 / 56.22       74.10 / 66.62       +0.489 / +0.376    -0.496 / -0.579
cal_minus tt_1v80_27c  59.66    79.97    55.23 / 55.30       79.61 / 63.70       -0.515 / -0.550    +0.506 / +0.390
cal_minus ss_1v70_m40c 59.63    72.23    55.21 / 54.89       72.43 / 61.14       -0.511 / -0.545    +0.497 / +0.373
cal_minus ff_1v90_85c  59.26    75.64    55.16 / 55.00       74.98 / 61.89       -0.510 / -0.546    +0.499 / +0.381
cal_minus ss, 85 C     59.53    73.76    55.17 / 55.01       74.65 / 61.49       -0.511 / -0.547    +0.504 / +0.386
========= ============ ======== ======== =================== =================== ================== ==================

Swapping alone spreads the mismatch error into noise, which raises SFDR
and costs up to 1 dB of SNDR, and calibration then removes it, as in the
reference's Table I. The calibrated SFDR does not rise by the 3 dB that
the ordering asks where the third harmonic of the model's fitted stage
nonlinearity, near -74 to -80 dBc, stays above the largest noise bin of
the swapped record. That row is open (signoff/pending, design notes,
section 10.6).

The estimates converge with a time constant of about 6 M conversions for
stage 1 and 3 M for stage 2, and at eps = 2^-20 they wander by about
0.1 % rms once converged. After 2^24 conversions every estimate sits 0.03
to 0.12 % below its target, in either sign of mismatch. The spectra of the
three modes and the convergence of dc1 and dc2 at tt are shown in
doc/plots/cal_spectra_tt.png and doc/plots/cal_convergence_tt.png (`make
plots`, python/plot_cal.py, from the whole sign-off run).

6. Model and block runs
=======================

Each calibration bench and the converter bench first run the stages at
their corner (benches/model_params.tcl). One transient of stages 1 to 3
with their real loads, the extracted stage-1 core included, steps the
input through 13 settled levels over the full range, three of them also
with both stages swapped, and repeats two levels with vdda raised by 20 mV.
Each stage's static transfer is fitted as a polynomial in its ideal
residue, its own capacitor mismatch and a reference term, after the
settling and slewing taken from the same waveforms are removed. A .noise
run of stages 1 and 2 in their sampling and hold states gives the
input-referred noise. The model and its parameters are described in
Real-Number Model, section 1.

The model's residue differs from the staircase by up to 65 to 120 uV in
stage 1 (tt 105, ss 67, ff 120, ss at 85 C 65 uV), against the 30 uV that
the project's residue rows ask, because stage 1 carries an error that
neither the polynomial nor the reference term follows (design notes,
section 10.5). The staircase runs at reltol 1e-4, where the planned 1e-5
cost 36 to 39 CPU-minutes a corner. Both are listed in signoff/pending.

The converter bench adds a seeded Gaussian noise sequence, sized from the
.noise estimate, to its transistor input, one value a conversion, and runs
the model on the same 64 input values (section 4, model agreement).

7. Noise
========

ngspice's devices are silent in a transient, so every noise figure here is
an estimate from .noise of the stages in their sampling and hold states,
integrated from 100 kHz to 100 GHz and referred to the converter input.
The estimates of the whole sign-off run are listed below.

============ ======= ================= ====== ================
Corner       Stage 1 Stage 2 and after Total  Source
============ ======= ================= ====== ================
tt_1v80_27c  155 uV  111 uV            190 uV .noise, estimate
ss_1v70_m40c 128 uV  90 uV             157 uV .noise, estimate
ff_1v90_85c  184 uV  136 uV            229 uV .noise, estimate
ss, 85 C                               196 uV .noise, estimate
============ ======= ================= ====== ================

The budget of 200 uV at ff, 85 C is exceeded, mostly by stage 1's hold
noise, and is listed in signoff/pending. The model adds this noise to
every conversion, so the calibrated figures of section 5 carry it.

8. Timing
=========

One conversion takes 200 ns. The clock generator makes the non-overlapping
phases p1 and p2 from clk, and the early phases p1e and p2e, which open the
top-plate switches before the bottom-plate switches open. Odd stages sample
on p1 and hold on p2, and even stages the reverse. The OTA outputs are
shorted while a stage samples. Each sub-ADC strobes as its stage's top
plates open, and its SR latch holds the decision for one period.

The clock generator's figures are listed below (plain ngspice run of clkgen
with 0.6 pF loads on each phase).

============================= =========== ===========
Figure                        ff, 1.9 V   ss, 1.7 V
============================= =========== ===========
non-overlap, p1 to p2         1.33 ns     2.28 ns
advance of p1e over p1        1.30 ns     2.17 ns
============================= =========== ===========

The logic captures odd-stage and flash decisions on the rising edge of
dclk and even-stage decisions on the falling edge. N1 changes only on the
rising edge, while stage 1 samples, and N2 only on the falling edge, while
stage 2 samples. The latency is six rising edges from the start of a
sample's p1, the correction included.

9. Output word
==============

dout is 12 bits in two's complement, 10 bits and 2 fractional bits, and
reads +2048 at a full-scale input of +0.6 V differential. A stage decision
is D = H + L - 1. With c ones in the flash thermometer, the back-end code
of stage 2 is

    B2 = sum over i = 3..8 of D_i 2^(11-i) + 2 (2c - 3)

For stage 2 and then stage 1, the back-end code R (in units of the stage's
reference) is corrected to Rc = R - N dC (R - D)/2 with the stage's
estimate dC, and the stage's value is (D + Rc)/2. With both estimates at
zero, dout is the plain redundancy sum. The two fractional bits are kept
because rounding a corrected word to 10 bits would add a second
quantisation.

10. Calibration logic
=====================

The logic is synthesisable SystemVerilog (rtl/sibpipe_cal.sv), described in
Calibration Logic and ENOB Measurement, section 1. Its benches and its flow
through the kit's stock OpenROAD flow on sky130hd at the converter's 200 ns
clock, with slow and fast corners and a 5 % derate, gave the figures below.

=========================== =============== ========================================
Figure                      Value           Run
=========================== =============== ========================================
failures of the model bench 0               logic, Verilator, CI
unknown outputs after reset 0               logic, Icarus, CI
setup slack, slow / fast    56.1 / 58.5 ns  flow, CI
hold slack, slow / fast     0.82 / 0.09 ns  flow, CI
detailed-route violations   0               flow, CI
cells after routing         4,632           flow, development run
die                         323 um x 323 um flow, development run
power at tt, 1.8 V, 25 C    0.22 mW         routed netlist activity, development run
=========================== =============== ========================================

11. Departures from the published design
========================================

The reference design is a 13-bit converter with a 2.5-bit first stage and
eleven 1.5-bit stages, three of them calibrated, with an update step of
2^-22 (Section IV.A). sibpipe departs from it as listed below.

=================================== ==========================================
Departure                           Reason
=================================== ==========================================
1.5-bit first stage                 A 2.5-bit stage needs a residue gain of 4,
                                    which leaves no headroom for the OTA at
                                    1.7 V.
10 bits                             The microcontroller's requirement, and the
                                    kit's capacitor matching without trim.
two calibrated stages               At 10 bits the error of stage 3 is below a
                                    quarter LSB.
update step 2^-20                   Enough for 10-bit accuracy and four times
                                    faster to converge, so that 2^24
                                    conversions take the estimates to within
                                    about 0.1 % of the mismatch.
=================================== ==========================================

12. Stage-1 layout
==================

s1_core is drawn in Magic by layout/s1_core.tcl from the kit's device
generators, with every wire an explicit segment. Each side's Cs and Cf are
two 0.25 pF MIM units in a common-centroid 2 x 2 inside a ring of dummy
units, and the two sides mirror about the core's axis. The OTA input pair
is a common-centroid quad, and the other pairs are interdigitated between
dummies, centred on the axis. Each net has one metal3 spine on the axis,
with vss shields or quiet nets between analog spines, and the CMFB node
runs between vss lines only. The layout is shown
in doc/plots/s1_core_layout.png.

The figures of the drawn core are listed below
(``signoff run signoff/s1_core.toml``, extracted with capacitance only).

============================== ==================================
Figure                         Value
============================== ==================================
size                           194.74 um x 357.84 um
area                           69,687 um2
DRC, KLayout and Magic rules   no error
LVS                            136 devices and 32 ports match
settled residue, D = +1        0.59901 to 0.59925 V
============================== ==================================
