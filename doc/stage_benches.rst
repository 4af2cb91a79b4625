=================================
MDAC core testbench design notes
=================================

1. Testbenches
==============

Every testbench drives the core under test from the clock generator
(clkgen) with its clock from a 50 ohm source with 1 ns edges, takes the
switch controls from mdac_ctrl with forced decisions, and biases the OTAs
from bias_beta, which also makes vcmi. The references and vcm come through
50 ohm with 50 pF of MIM each. Each core drives its next stage: stage 1
drives s2_core and the two stage-2 comparators, stage 3 drives a second
s3_core with its comparators, and stage 8 drives flash2. The switch
controls of a load stage are idle while the core under test holds, so they
are tied to the phases.

The testbenches are listed below.

==========  ===============================================================
Testbench   Method
==========  ===============================================================
s1_settle   One run for each polarity. One warm-up conversion with a
            full-scale input and the matching decision leaves the stage in
            its periodic state, and the second conversion is measured, +0.6 V
            of residue in one run and -0.6 V in the other. The clock stops
            low for 150 ns after the measured hold starts, so the same
            conversion shows its final value. The error is read at the
            stage-2 sampling instant, one period after the p2e fall of the
            running clock. reltol is 1e-5 and trtol 50.
s1_loop     Three warm-up conversions at D = 0, then one conversion for
s2_loop     each of nine operating states, in a copy of the core built
s3_loop     from its cells. The states have the residue at 0, -0.6, +0.6,
            +0.3, -0.3, +0.45, -0.45, +0.55 and -0.55 V (D = +1 and -1 for
            the full-scale pair, D = 0 and a stage input for the others).
            A0 is taken in every state, and the loop margins in the first
            three. s1_loop also runs s1_core itself beside the copy and
            prints the difference of their settled residues.
s1_psrr     12 conversions at a 0.4 V residue from a settled start, once
            with 10 mV at 1 MHz on vdda and once without, same mismatch
            draw. The residue is read 1 ns before the stage-2 sampling
            edge, and a 1 MHz sine is fitted by least squares to the
            difference of the last five residues (one ripple period).
==========  ===============================================================

The warm-up count of s1_settle was checked against a second warm-up
conversion, which moved the error by under 4 uV at ss_1v70_m40c, -40 C
(-13.5 and +13.7 uV for the two polarities against -17.1 and +15.3 uV,
runs of the bench's own deck with the gain-boosted OTAs). The first-cut
stage moved by 10 uV with one warm-up against two, because its stage-2
load and common mode were not yet periodic. One warm-up takes a third
less CPU time. The stages of this revision need picosecond steps for a few
nanoseconds after every clock edge, set by the delay cells of the clock
generator at reltol 1e-5. Most of the run time goes there, so the bench
keeps the number of edges down and runs at trtol 50, which moved the
error by 2 uV against the default.

2. Loop gain
============

The loops are opened in the testbench, never in the product. Each loop
testbench holds a copy of its core made from mdac_net, the OTA and cmfb_sc
with the core's wire loads. Zero-volt sources sit between the summing nodes
and the OTA inputs, and between the CMFB capacitors and the CMFB gate, with
current sources on the capacitor side. A differential voltage run and a
differential current run give Middlebrook's return ratio, and a second pair
gives the common-mode loop. The double injection is exact whatever the
impedances at the break, which matters at the CMFB gate, where the gate
and the sense capacitors are of the same order.

The OTA of the copy is its netlist with the outputs of one NMOS-cascode
booster and one PMOS-cascode booster brought out to pins, which
``benches/gen_loop.py`` reads from ``build/xschem`` (run ``make netlists``
first). The testbench joins each pair through a zero-volt source, and a
third and fourth pair of runs give the two booster loops, broken between
the booster output and its cascode gate. The other side's boosters are the
mirror image, and the full-scale states at -0.6 and +0.6 V load both sides
in turn. booster_pm_deg and booster_ugf_mhz are the lowest of both loops
over the three margin states.

In hold the summing nodes and the CMFB node hold only charge, so a plain
operating point leaves them at a rail. The copy therefore carries a path
from each output to each of these nodes, through rservo, a 1e12 H
inductor and a source at the difference taken from the settled transient.
The operating point then reproduces the charge of the hold state exactly,
whatever the shunt conductances, and the CMFB node is printed beside its
transient value (cmfb_gap_mv, at most 10 mV). The CMFB node of the load
stage gets the same path from the load's outputs. Left floating it
drifted to 0.37 V in the operating point at ff, 85 C, the load's outputs
rose to 1.71 V, and the load's switches pulled A0 of the copy from 90 to
78 dB. The inductor keeps the path
off the output down to 1 Hz, where its impedance is about 6 Tohm. rservo
is 1 ohm for the operating point and 1e15 ohm during the transient. A
1 Tohm shunt on every node (rshunt) lets the operating point of the
sampling loads converge.

The CMFB capacitors of every core start charged to vcm less vbn, as in
s1_settle, so the common mode has settled before the first state. The
first gaps, up to 21.8 mV in s3_loop at ss, came from a common mode still
moving after three conversions from an uncharged start.

A0 is the OTA's own gain, output over input, at 1 Hz. With gain boosting
the dominant pole of the OTA sits near 1 kHz, so the 10 kHz reading of the
first cut would be 10 to 20 dB low. a0_min_db is the lowest A0 over the
states within +/-0.55 V, a0_full_scale_db the lower of the two at +/-0.6 V,
and a0_at_STATE_db each state's own value (m055 is -0.55 V). The
unity-gain frequency is that of the differential loop.

3. Results
==========

The figures below are from schematic runs of
``signoff sim signoff/sibpipe.toml BENCH --corner CORNER --at temp=T``
with the cells of this revision. A corner or temperature that is not listed
was not run with these cells.

=========  =============  ========  ===================================
Testbench  Corner         Temp (C)  Figures
=========  =============  ========  ===================================
s1_loop    tt_1v80_27c    -40       a0_min_db 95.6, a0_full_scale_db
                                    95.4, pm_deg 83.0, cm_pm_deg 80.8,
                                    ugf_mhz 25.5, booster_pm_deg 65.9,
                                    cmfb_gap_mv 0.36
s1_loop    tt_1v80_27c    85        a0_min_db 88.0, a0_full_scale_db
                                    86.9, pm_deg 83.9, cm_pm_deg 83.1,
                                    ugf_mhz 22.4, booster_pm_deg 62.6,
                                    cmfb_gap_mv 0.21
s1_loop    ss_1v70_m40c   -40       a0_min_db 95.3, a0_full_scale_db
                                    94.9, pm_deg 83.7, cm_pm_deg 81.1,
                                    ugf_mhz 22.8, booster_pm_deg 68.2,
                                    cmfb_gap_mv 0.59
s1_loop    ss_1v70_m40c   85        a0_min_db 87.9, a0_full_scale_db
                                    86.1, pm_deg 84.4, cm_pm_deg 83.0,
                                    ugf_mhz 19.6, booster_pm_deg 67.6,
                                    cmfb_gap_mv 0.80
s1_loop    ff_1v90_85c    85        a0_min_db 84.2, a0_full_scale_db
                                    82.5, pm_deg 83.8, cm_pm_deg 83.7,
                                    ugf_mhz 26.5, booster_pm_deg 56.7,
                                    cmfb_gap_mv 0.01
s1_settle  tt_1v80_27c    -40       error_mv 0.0129 (+0.6 V 0.0042,
                                    -0.6 V 0.0129), output CM 0.913 V
s1_settle  tt_1v80_27c    85        error_mv 0.0005 (+0.6 V 0.0003,
                                    -0.6 V 0.0005), output CM 0.897 V
s1_settle  ss_1v70_m40c   -40       error_mv 0.0208 (+0.6 V 0.0188,
                                    -0.6 V 0.0208), output CM 0.914 V
s1_settle  ss_1v70_m40c   85        error_mv 0.0086 (+0.6 V 0.0069,
                                    -0.6 V 0.0086), output CM 0.902 V
s1_settle  ff_1v90_85c    -40       error_mv 0.0038 (+0.6 V 0.0002,
                                    -0.6 V 0.0038), output CM 0.911 V
s1_settle  ff_1v90_85c    85        error_mv 0.0062 (+0.6 V 0.0007,
                                    -0.6 V 0.0062), output CM 0.885 V
s2_loop    ss_1v70_m40c   -40       a0_min_db 96.7, a0_full_scale_db
                                    96.5, pm_deg 82.4, cm_pm_deg 88.4,
                                    ugf_mhz 24.8, booster_pm_deg 67.9,
                                    cmfb_gap_mv 17.33
s2_loop    ff_1v90_85c    85        a0_min_db 87.7, a0_full_scale_db
                                    86.6, pm_deg 83.8, cm_pm_deg 87.7,
                                    ugf_mhz 26.1, booster_pm_deg 54.7,
                                    cmfb_gap_mv 4.63
s3_loop    ff_1v90_85c    85        a0_min_db 88.5, a0_full_scale_db
                                    87.4, pm_deg 83.4, cm_pm_deg 88.6,
                                    ugf_mhz 22.0, booster_pm_deg 57.1,
                                    cmfb_gap_mv 8.22
=========  =============  ========  ===================================

Every stage-1 settling error is now under 0.021 mV, against the 0.6 mV
limit and the 0.1 mV target. The -0.6 V step still gives the larger
error at most points, by at most 9 uV. The tail of the first cut came from the common-mode loop, which
crossed over near 6 MHz and carried a 9 mV common-mode disturbance of the
hold step for about 25 ns. A short CMFB share (16/0.5 um) moved the
common-mode crossover to 17 to 23 MHz. The cascode bias lines are now
held by the boosters and by replica references of a few kilohms. In a
diagnostic run at ss, 85 C with the same references, vrn and vrp moved by
under 0.6 mV and vbn by 0.7 mV through the step.

The lowest stage-1 A0 within +/-0.55 V is 84.2 dB at ff, 85 C, where the
bias block delivers 1.5 times its nominal current. At +/-0.6 V it falls to
82.5 dB there. The booster loops keep 54 degrees or more at every state
run, and their crossover sits between 17 and 43 MHz.

s2_loop at ss, -40 C misses the 10 mV limit on cmfb_gap_mv with 17.3 mV,
so the stage-2 common mode is still moving at the end of its warm-up
there. s2_loop and s3_loop were run only where the table shows, and s1_loop not
at ff, -40 C. In the whole sign-off run of a clean clone, s1_psrr gave
rejection_db 54.9, 50.6 and 59.3 dB at tt, ss and ff, and 48.4 to 57.0 dB
over the ten mismatch samples at tt, so sample 8 misses the 50 dB limit
(design notes, section 8). The OTAs draw 382,
270 and 159 uA at tt (operating point with bias_beta), against about 220,
140 and 105 uA in the first cut.

4. CMFB wiring slip
===================

With the first-cut cells, a copy of the project with vcm and vbias
swapped on the CMFB refresh switches, netlisted, took s1_settle at tt, 85 C from 0.294 mV to 5.09 mV,
with the output common mode near 0.49 V. The loop margins did not catch it
(84 and 85 degrees), because the loops stay stable while the gain falls to
30 dB. The slip has not been rerun with the boosted OTAs.
