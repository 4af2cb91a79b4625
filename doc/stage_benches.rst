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
s1_settle   Two warm-up conversions, then a +0.6 V and a -0.6 V residue.
            The clock stops low for 800 ns after each measured hold
            starts, so the same conversion shows its final value. The
            error is read at the stage-2 sampling instant, one period
            after the p2e fall of the running clock. reltol is 1e-5.
s1_loop     Three warm-up conversions at D = 0, then D = +1 and D = -1,
s2_loop     in a copy of the core built from its cells. The end of each
s3_loop     of the last three holds gives an operating point with the
            residue at 0, -0.6 and +0.6 V. Margins are the lowest of the
            three. s1_loop also runs s1_core itself beside the copy and
            prints the difference of their settled residues.
s1_psrr     12 conversions at a 0.4 V residue from a settled CMFB start,
            once with 10 mV at 1 MHz on vdda and once without, same
            mismatch draw. Each residue is read 1 ns before the p2e fall,
            clear of the kick of the stage-2 switches. A 1 MHz sine is
            fitted by least squares to the difference of the last five
            residues (one ripple period). reltol is 1e-4.
==========  ===============================================================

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

In hold the summing nodes and the CMFB node hold only charge, so a plain
operating point leaves them at a rail. The copy therefore carries a 100 Mohm
path from each output to each of these nodes, in series with a source at
the difference taken from the settled transient. The operating point then
reproduces the charge of the hold state, and the CMFB node is printed beside
its transient value (cmfb_op_v, cmfb_tran_v, cmfb_gap_mv, at most 10 mV).
The paths are 1e15 ohm during the transient. A 1 Tohm shunt on every node
(rshunt) lets the operating point of the sampling loads converge.

A0 is the OTA's own gain, output over input, at 10 kHz. The unity-gain
frequency is that of the differential loop.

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
