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
quarter.

Stages 1 and 2 swap their sampling and feedback capacitors on a
pseudo-random bit N in every hold phase, as in capacitor-swapping
background calibration (Taherzadeh-Sani and Hamoui, "Digital Background
Calibration of Interstage-Gain and Capacitor-Mismatch Errors in Pipelined
ADCs", Sections II.A and II.B). The macro delivers raw decisions, and the
calibration logic, synthesised in the digital domain, forms the output
word.

Every stage OTA boosts its cascodes with four auxiliary amplifiers
(booster_n and booster_p), which holds its gain above 84 dB (stage 1), 78
dB (stage 2) and 72 dB (stages 3 to 8) over the residue range. Stage 1 is
drawn (section 8), and every figure that holds it simulates its extracted
netlist.
The calibration update, the real-number model and the logic's flow are not
built yet.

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
50 pF of MIM decoupling on each of refp, refn and vcm.

3. Operating conditions
=======================

The corners of verification are listed below. The slow and fast corners
take the kit's high and low resistance and capacitance.

================ ======= ====== ======= ==============================
Corner           Process vdda   Temp    Passives
================ ======= ====== ======= ==============================
tt_1v80_27c      tt      1.8 V  27 C    typical
ss_1v70_m40c     ss      1.7 V  -40 C   high resistance, high capacitance
ff_1v90_85c      ff      1.9 V  85 C    low resistance, low capacitance
================ ======= ====== ======= ==============================

4. Performance
==============

The figures below are simulations at transistor level from the whole
``signoff run signoff/sibpipe.toml`` of a clean clone unless the row says
otherwise. The converter and the stage-1 rows use the extracted stage-1
core (capacitance only) with every other block as a schematic with
estimated wire loads. The converter transient is
noise-free, since ngspice's devices are silent in a transient. No figure
here comes from the model, which is not built yet.

======================================== ============== ==================== ======================
Parameter                                Limit          Value                Bench, corner
======================================== ============== ==================== ======================
resolution                                              10 bit, 12-bit word
conversion rate                                         5 MS/s
ENOB, -0.5 dBFS at 13/64 fs, 64 samples  >= 9.0 bit     9.74 bit             converter, tt
ENOB, same record                        >= 8.5 bit     9.83 / 9.79 bit      converter, ss / ff
SNDR / SFDR                                             60.4 / 69.5 dB       converter, tt
power, vdda and vddd                     <= 5 mW        3.26 mW              converter, tt
full scale, differential                                1.2 Vpp
stage-1 OTA gain, +/-0.55 V residue      >= 84 dB       84.9 dB worst        s1_loop, all, -40/85 C
stage-1 loop phase margin                >= 60 deg      84.2 deg worst       s1_loop, all, -40/85 C
stage-1 settling error                   <= 0.6 mV      0.0245 mV worst      s1_settle, all, -40/85 C
stage-1 supply rejection, 1 MHz          >= 50 dB       50.8 dB worst corner s1_psrr, all
same, 10 mismatch samples at tt          >= 50 dB       54.2 dB worst        s1_psrr, tt
comparator threshold, mean -/+ 3 sigma   +/-60 mV       -27.0/+20.2 mV       comp_offset, all
======================================== ============== ==================== ======================

Transistor ENOB is taken with the swap running and the calibration
coefficients at zero.

5. Timing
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
sample's p1.

6. Output word
==============

dout is 12 bits in two's complement, 10 bits and 2 fractional bits. A stage
decision is D = H + L - 1, and with c ones in the flash thermometer

    dout = sum over i = 1..8 of D_i 2^(11-i) + 2 (2c - 3)

In this revision the mismatch coefficients are held at zero, so dout is the
plain redundancy sum. The two fractional bits are kept because rounding a
corrected word to 10 bits would add a second quantisation.

7. Departures from the published design
=======================================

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
                                    faster to converge.
=================================== ==========================================

8. Stage-1 layout
=================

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
