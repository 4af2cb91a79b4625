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
s1_settle   One run for each polarity. Two warm-up conversions with a
            full-scale input and the matching decision leave the stage in
            its periodic state, and the third conversion is measured, +0.6 V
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
s1_psrr     12 conversions at a 0.4 V residue from a settled CMFB start,
            once with 10 mV at 1 MHz on vdda and once without, same
            mismatch draw. Each residue is read 1 ns before the p2e fall,
            clear of the kick of the stage-2 switches. A 1 MHz sine is
            fitted by least squares to the difference of the last five
            residues (one ripple period). reltol is 1e-4.
==========  ===============================================================

The warm-up count of s1_settle was checked against a third warm-up
conversion, which moved the error by 2 uV (tt, -40 C). With one warm-up
it moved by 10 uV, because the stage-2 load and the common mode are not
yet periodic. The stages of this revision need picosecond steps for a few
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
was not run.

=========  =============  ========  ===================================
Testbench  Corner         Temp (C)  Figures
=========  =============  ========  ===================================
s1_settle  tt_1v80_27c    -40       error_mv 0.687, output CM 0.907 V
s1_settle  tt_1v80_27c    85        error_mv 0.294, output CM 0.894 V
s1_settle  ss_1v70_m40c   -40       error_mv 0.461, output CM 0.907 V
s1_settle  ff_1v90_85c    -40       error_mv 0.396, output CM 0.906 V
s1_settle  ff_1v90_85c    85        error_mv 0.734, output CM 0.887 V
s1_psrr    tt_1v80_27c    27        rejection_db 54.7, zero_ripple_db
                                    79.7, residue 0.400 V
s1_psrr    ss_1v70_m40c   -40       rejection_db 49.9, zero_ripple_db
                                    70.6, residue 0.400 V
s1_psrr    ff_1v90_85c    85        rejection_db 57.6, zero_ripple_db
                                    82.0, residue 0.400 V
s1_loop    tt_1v80_27c    27        pm_deg 84.2, cm_pm_deg 84.0,
                                    ugf_mhz 21.2, a0_min_db 59.0,
                                    cmfb_gap_mv 4.9
s1_loop    ff_1v90_85c    85        pm_deg 84.7, cm_pm_deg 85.1,
                                    ugf_mhz 23.2, a0_min_db 37.4,
                                    cmfb_gap_mv 5.9
s2_loop    tt_1v80_27c    27        pm_deg 86.9, cm_pm_deg 83.8,
                                    ugf_mhz 9.8, a0_min_db 52.6,
                                    cmfb_gap_mv 2.2
s3_loop    tt_1v80_27c    27        pm_deg 88.1 (stage 3 88.2, stage 8
                                    88.1), cm_pm_deg 85.4, ugf_mhz 5.9,
                                    a0_min_db 49.3, cmfb_gap_mv 1.5
=========  =============  ========  ===================================

The settling error misses the 0.6 mV limit at tt, -40 C (0.687 mV) and at
ff, 85 C (0.734 mV), and the 0.1 mV design target everywhere it was run. The residue runs past its final
value and returns with a time constant near 45 ns, and the -0.6 V step
always gives the larger error. At ff, 85 C the OTA gain at the ends of the
output range falls to 37 dB, and the residue settles 6 mV short of 0.6 V.
The -0.6 V step is measured in the conversion after the 800 ns hold of the
+0.6 V step, so part of its error may come from that history. Separate
runs for the two polarities would settle the question.

The supply rejection meets its limit at tt and ff but misses it by 0.1 dB at
ss, where zero_ripple_db reads 70.6 dB against 80 and 82 dB at the other
corners. A0 is below the plan budget at the ends of the
output range in every stage (76, 70 and 66 dB), and the quarter-size stages
reach only -0.57 and +0.54 V of their 0.6 V residue by the end of hold at
tt.

4. CMFB wiring slip
===================

A copy of the project with vcm and vbias swapped on the CMFB refresh
switches, netlisted, takes s1_settle at tt, 85 C from 0.294 mV to 5.09 mV,
with the output common mode near 0.49 V. The loop margins do not catch it
(84 and 85 degrees), because the loops stay stable while the gain falls to
30 dB. The s1_settling row is still open at tt, -40 C, so this slip is not
yet a planted case of the sign-off.
