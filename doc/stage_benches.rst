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
s1_loop     One warm-up conversion at D = 0, then one conversion for
s2_loop     each of nine operating states. s1_loop opens the loops inside
s3_loop     the extracted s1_core, and s2_loop and s3_loop in a copy of
            the core built from its cells. The states have the residue at
            0, -0.6, +0.6, +0.3, -0.3, +0.45, -0.45, +0.55 and -0.55 V
            (D = +1 and -1 for the full-scale pair, D = 0 and a stage input
            for the others). A0 is taken in every state, and the loop
            margins in the first three. s2_loop also runs s2_core itself
            beside the copy and prints the difference of their settled
            residues.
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

s1_psrr keeps its three warm-up conversions, although stage 1 could start
settled. With its summing nodes started at vcmi, the first residue of
one mismatch draw at tt lay within 1 uV of its settled value, against
120 uV when the operating point left them floating. The response to the
ripple, however, keeps growing for over a microsecond after the ripple
starts. The same fit to successive five-conversion windows of the
ss_1v70_m40c run fell from 50.9 to 50.4 dB as the ripple aged from three
to eight conversions. A ten-conversion pair from the settled start read
51.1 dB at ss_1v70_m40c, 55.2 dB at tt_1v80_27c and 53.1 dB in that
draw, 0.6 to 0.7 dB above the twelve-conversion bench, so it was not kept.

The ripple-free residues of that draw step between two levels about 3 uV
apart from one conversion to the next. In a seventeen-conversion pair the
fitted rejection of successive windows moved between 52.5 and 53.3 dB
once the ripple had run for eight conversions, so a change of the time
grid alone can move rejection_db by several tenths of a decibel. Each
transient takes about 40,600 iterations, nearly all within 5 ns of a
clock edge, and reading and resetting the netlist takes about 35 CPU-s.
The ripple is switched with alter, which spares the second reset and gave
the same residues to the last digit.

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

The operating point is the hold state settled for good, and the gaps of
stage 2 come from a common mode that has not got there by the end of a
100 ns hold. In s2_loop at ss, -40 C the copy's outputs leave mid-scale
for a full-scale state with a common-mode excursion of 150 mV, the CMFB
node is still moving by 0.4 mV/ns at the end of the hold, and the
common-mode loop crosses over at 5.9 MHz (20 MHz in stage 1). Every node
of the copy then sits 17 mV below the operating point, and vbn of its
OTA 1.8 mV above it, at the end of the +0.6 V hold, while the OTA's bias
current line agrees within 0.2 mV. s2_core itself, run beside the copy,
showed the same waveform. With the clock slowed to a 200 ns hold, the
CMFB node read 0.6836 V 100 ns into the hold, as at the end of the
normal hold, and 0.6983 V at its end, against 0.7007 V in the operating
point. The gap of stage 2 grows with the residue, from 0.1 mV at 0 V to
17 mV at +0.6 V, and is the stage's own settling, not the bench's.

The loop benches run at every corner and temperature end in CI, so each
run does only what its figures need. The transient takes one warm-up
conversion and a largest step of 5 ns, since only the settled end of
each hold is read. Each AC run keeps its own operating point as a plot
(option keepopinfo), where the CMFB node is read, so a state needs no
operating point of its own. The hold state of each operating point is
set with alter, which reads the netlist once. The return-ratio sweeps
run from 1 MHz to 1 GHz at 20 points a decade, on the grid points of the
former 10 kHz to 10 GHz sweep, so the crossovers are read between the
same points.

An operating point from ngspice's default start goes through gmin
stepping (noopiter, since the plain Newton start never converged here),
about 1,200 iterations and 7 to 10 CPU-s at ff, -40 C. With 33 of them a
copy, they were two thirds of a run. After the transient the control
block writes the flattened netlist once (listing e), and gen_loop.py
keeps each MOSFET with its four nodes. After the first operating point
of a state the plot is written out, and gen_loop.py turns its node
voltages into the starting point (ic) of every MOSFET, which ngspice
takes in place of its default junction voltages. The sweeps of the same
state then converge in 3 Newton iterations. The states run in the order
0, +0.3, +0.45, +0.55 and +0.6 V, then, restarted from the 0 V point,
-0.3 to -0.6 V, so that each starts from its neighbour, which takes 4 to
8 iterations. A change of decision, into +0.6 or -0.6 V, did not
converge from its neighbour even in 500 Newton iterations, so those two
states and the first state of each copy keep gmin stepping. The method
reads no names inside a cell, so it serves an extracted core as it is.
The listing holds the kit's model cards, about 230 MB, and is removed
once read. The helper takes about 0.3 CPU-s a call, ten calls a copy
and one for the listing, which cpu_s leaves out since it counts ngspice
alone.

Each AC plot and its operating point are destroyed once read. With all
of them kept, each alter slowed to about 15 ms, and the 1,278 alters of a
seeding took 20 CPU-s.

Run through plain ngspice with signoff's header at ff, -40 C on a loaded
machine, s1_loop took 299 CPU-s against 575 and s2_loop 282 against
526, and both printed every figure as before to the last digit. s3_loop
took 386 CPU-s against 1,086, and its stage-8 margins moved by under
0.002 degree, since an operating point that converges from another
start ends within the Newton tolerance of the first. The 20 runs of
``signoff sim`` at the three corners took 19.7 CPU-min for s1_loop, 23.9
for s2_loop and 32.2 for s3_loop, 76 together against 218 in the
clean-clone CI run, between 154 and 348 CPU-s a run. Every figure of
the CI run's table came out the same at its printed precision.

Each run still spends about 45 CPU-s reading the netlist, 26 more in
the reset that sets the CMFB start, and 100 to 120 CPU-s in the
transient, so the 2 CPU-min a run of the plan is not reached. Two other
cuts were tried and dropped. Tying each CMFB node to vbn through 1 ohm
and 1e12 H, in place of the operating point, the parameter and the
reset, made the transient 40 % slower, since the inductor currents then
limit the step. trtol 25 and 40 took the transient from 107 to 68 and
64 CPU-s, but moved the settled outputs by up to 5 mV and the CMFB node
by up to 0.7 mV, which the CMFB gap would carry.

s1_core and s2_core stay in their loop benches. Without them sign-off
reported s1_ota_gain, s1_phase_margin, s1_cm_phase_margin and
s2_ota_gain as not measured, because those rows name s1_core and
ota_fc_s2 and the copies are built from the cells. Left out, the twin
also raised A0 of stage 1 at ff, 85 C by about 0.25 dB, through the
references and vcmi that the two share in the transient.

A0 is the OTA's own gain, output over input, at 1 Hz. With gain boosting
the dominant pole of the OTA sits near 1 kHz, so the 10 kHz reading of the
first cut would be 10 to 20 dB low. a0_min_db is the lowest A0 over the
states within +/-0.55 V, a0_full_scale_db the lower of the two at +/-0.6 V,
and a0_at_STATE_db each state's own value (m055 is -0.55 V). The
unity-gain frequency is that of the differential loop.

3. Results
==========

The figures below are from the schematic runs of the whole ``signoff run
signoff/sibpipe.toml`` of a clean clone made before the stage-1 core was
put back and its NMOS cascodes were widened. The figures of the latest
CI run, with the extracted stage-1 core, are in the README and the
datasheet, and this table was not remade from it.
A temperature in the table that is a corner's own is that corner's run
without ``at``.

=========  =============  ========  ===================================
Testbench  Corner         Temp (C)  Figures
=========  =============  ========  ===================================
s1_settle  ff_1v90_85c    -40       error_mv 0.0040, output CM 0.910 V,
                                    cpu_s 119
s1_settle  ff_1v90_85c    85        error_mv 0.0039, output CM 0.884 V,
                                    cpu_s 99
s1_settle  ss_1v70_m40c   -40       error_mv 0.0055, output CM 0.914 V,
                                    cpu_s 125
s1_settle  ss_1v70_m40c   85        error_mv 0.0054, output CM 0.901 V,
                                    cpu_s 108
s1_settle  tt_1v80_27c    -40       error_mv 0.0040, output CM 0.913 V,
                                    cpu_s 127
s1_settle  tt_1v80_27c    85        error_mv 0.0069, output CM 0.895 V,
                                    cpu_s 107
s1_loop    ff_1v90_85c    -40       a0_min_db 97.4, a0_full_scale_db
                                    97.0, pm_deg 84.8, cm_pm_deg 85.8,
                                    ugf_mhz 30.4, booster_pm_deg 59.5,
                                    cmfb_gap_mv 0.05, copy_gap_mv
                                    0.0004, cpu_s 436
s1_loop    ff_1v90_85c    85        a0_min_db 70.2, a0_full_scale_db
                                    64.8, pm_deg 84.7, cm_pm_deg 86.5,
                                    ugf_mhz 26.2, booster_pm_deg 56.8,
                                    cmfb_gap_mv 0.04, copy_gap_mv
                                    0.0005, cpu_s 268
s1_loop    ss_1v70_m40c   -40       a0_min_db 97.2, a0_full_scale_db
                                    96.7, pm_deg 86.3, cm_pm_deg 86.5,
                                    ugf_mhz 22.6, booster_pm_deg 70.4,
                                    cmfb_gap_mv 0.34, copy_gap_mv
                                    0.0005, cpu_s 508
s1_loop    ss_1v70_m40c   85        a0_min_db 87.5, a0_full_scale_db
                                    85.1, pm_deg 86.4, cm_pm_deg 87.6,
                                    ugf_mhz 19.9, booster_pm_deg 67.8,
                                    cmfb_gap_mv 0.22, copy_gap_mv
                                    0.0005, cpu_s 398
s1_loop    tt_1v80_27c    -40       a0_min_db 98.0, a0_full_scale_db
                                    97.7, pm_deg 85.4, cm_pm_deg 86.1,
                                    ugf_mhz 25.5, booster_pm_deg 66.1,
                                    cmfb_gap_mv 0.17, copy_gap_mv
                                    0.0005, cpu_s 491
s1_loop    tt_1v80_27c    85        a0_min_db 85.3, a0_full_scale_db
                                    81.8, pm_deg 85.5, cm_pm_deg 86.9,
                                    ugf_mhz 23.0, booster_pm_deg 62.8,
                                    cmfb_gap_mv 0.07, copy_gap_mv
                                    0.0005, cpu_s 379
s2_loop    ff_1v90_85c    85        a0_min_db 86.5, a0_full_scale_db
                                    85.4, pm_deg 83.9, cm_pm_deg 82.6,
                                    ugf_mhz 25.7, booster_pm_deg 54.6,
                                    cmfb_gap_mv 0.24, cpu_s 355
s2_loop    ff_1v90_85c    -40       a0_min_db 94.7, a0_full_scale_db
                                    94.5, pm_deg 82.9, cm_pm_deg 78.5,
                                    ugf_mhz 29.5, booster_pm_deg 57.2,
                                    cmfb_gap_mv 0.49, cpu_s 585
s2_loop    ss_1v70_m40c   -40       a0_min_db 96.0, a0_full_scale_db
                                    95.8, pm_deg 84.0, cm_pm_deg 78.0,
                                    ugf_mhz 23.2, booster_pm_deg 67.0,
                                    cmfb_gap_mv 3.16, cpu_s 524
s2_loop    ss_1v70_m40c   85        a0_min_db 90.3, a0_full_scale_db
                                    88.9, pm_deg 84.7, cm_pm_deg 81.8,
                                    ugf_mhz 19.5, booster_pm_deg 66.1,
                                    cmfb_gap_mv 3.15, cpu_s 431
s2_loop    tt_1v80_27c    27        a0_min_db 93.4, a0_full_scale_db
                                    93.0, pm_deg 83.8, cm_pm_deg 80.3,
                                    ugf_mhz 23.3, booster_pm_deg 61.8,
                                    cmfb_gap_mv 1.50, cpu_s 482
s2_loop    tt_1v80_27c    -40       a0_min_db 96.0, a0_full_scale_db
                                    95.8, pm_deg 83.3, cm_pm_deg 77.9,
                                    ugf_mhz 25.5, booster_pm_deg 64.1,
                                    cmfb_gap_mv 1.52, cpu_s 548
s2_loop    tt_1v80_27c    85        a0_min_db 89.7, a0_full_scale_db
                                    88.9, pm_deg 84.1, cm_pm_deg 82.0,
                                    ugf_mhz 22.1, booster_pm_deg 60.7,
                                    cmfb_gap_mv 1.26, cpu_s 423
s3_loop    ff_1v90_85c    85        a0_min_db 87.1, a0_full_scale_db
                                    85.9, pm_deg 83.5, cm_pm_deg 81.8,
                                    ugf_mhz 21.7, booster_pm_deg 57.0,
                                    cmfb_gap_mv 0.06, cpu_s 929
s3_loop    ff_1v90_85c    -40       a0_min_db 95.8, a0_full_scale_db
                                    95.6, pm_deg 82.9, cm_pm_deg 77.6,
                                    ugf_mhz 25.2, booster_pm_deg 59.7,
                                    cmfb_gap_mv 0.26, cpu_s 1077
s3_loop    ss_1v70_m40c   -40       a0_min_db 97.1, a0_full_scale_db
                                    96.6, pm_deg 84.1, cm_pm_deg 78.2,
                                    ugf_mhz 19.9, booster_pm_deg 68.3,
                                    cmfb_gap_mv 2.93, cpu_s 1132
s3_loop    ss_1v70_m40c   85        a0_min_db 91.4, a0_full_scale_db
                                    89.3, pm_deg 84.5, cm_pm_deg 81.6,
                                    ugf_mhz 16.9, booster_pm_deg 67.8,
                                    cmfb_gap_mv 1.65, cpu_s 976
s3_loop    tt_1v80_27c    27        a0_min_db 94.5, a0_full_scale_db
                                    94.1, pm_deg 83.8, cm_pm_deg 79.8,
                                    ugf_mhz 20.0, booster_pm_deg 63.9,
                                    cmfb_gap_mv 1.09, cpu_s 1043
s3_loop    tt_1v80_27c    -40       a0_min_db 97.2, a0_full_scale_db
                                    97.0, pm_deg 83.5, cm_pm_deg 77.4,
                                    ugf_mhz 22.0, booster_pm_deg 66.2,
                                    cmfb_gap_mv 1.06, cpu_s 1157
s3_loop    tt_1v80_27c    85        a0_min_db 90.7, a0_full_scale_db
                                    89.8, pm_deg 83.8, cm_pm_deg 81.4,
                                    ugf_mhz 19.0, booster_pm_deg 62.8,
                                    cmfb_gap_mv 1.10, cpu_s 932
s1_psrr    ff_1v90_85c    85        rejection_db 59.1, zero_ripple_db
                                    79.2, cpu_s 338
s1_psrr    ss_1v70_m40c   -40       rejection_db 50.4, zero_ripple_db
                                    73.1, cpu_s 405
s1_psrr    tt_1v80_27c    27        rejection_db 54.6, zero_ripple_db
                                    83.2, cpu_s 407
=========  =============  ========  ===================================

Every stage-1 settling error is now under 0.007 mV, against the 0.6 mV
limit and the 0.1 mV target. The tail of the first cut came from the
common-mode loop, which crossed over near 6 MHz and carried a 9 mV
common-mode disturbance of the hold step for about 25 ns. A short CMFB
share (16/0.5 um) moved the common-mode crossover to 17 to 23 MHz. The
cascode bias lines are now held by the boosters and by replica references
of a few kilohms. In a diagnostic run at ss, 85 C with the same
references, vrn and vrp moved by under 0.6 mV and vbn by 0.7 mV through
the step.

The lowest stage-1 A0 within +/-0.55 V is 70.2 dB at ff, 85 C, where the
bias block delivers 1.5 times its nominal current, and 85.3 dB at tt,
85 C. It was 84.2 dB at ff, 85 C before the folding-node reference was
raised for the supply rejection (design notes, section 8), and it misses
the 84 dB of s1_ota_gain there. The booster loops keep 54 degrees or more
at every state run.

Stages 2 and 3 to 8 now end every hold within 3.2 mV of their settled
common mode, after their CMFB share was resized (design notes, section
1.21). s1_psrr gave rejection_db 54.6, 50.4 and 59.1 dB at tt, ss and
ff, and 52.6 to 58.9 dB over the ten mismatch samples at tt. cpu_s is
from eight runs side by side. The OTAs draw 382, 270 and 159 uA at tt
(operating point with bias_beta), against about 220, 140 and 105 uA in
the first cut.

4. CMFB wiring slip
===================

With the first-cut cells, a copy of the project with vcm and vbias
swapped on the CMFB refresh switches, netlisted, took s1_settle at tt,
85 C from 0.294 mV to 5.09 mV, with the output common mode near 0.49 V.
The loop margins did not catch it (84 and 85 degrees), because the loops
stay stable while the gain falls to 30 dB. Since stage 1 is simulated
from its layout, the slip reaches only stages 2 to 8. In s2_loop at tt
(``signoff sim`` on a patched copy) the stage-2 outputs then sat between
0.21 and 0.80 V in hold and A0 over the +/-0.55 V residue fell from 93.4
to 27.1 dB, while the margins stayed at 82.5 deg and up. One NMOS booster
loop then had no 0 dB crossing, which at first voided every figure of the
run. The loop benches now count such a loop in booster_no_crossover and
leave it out of booster_pm_deg, and the planted fault is caught by row
s2_ota_gain.
