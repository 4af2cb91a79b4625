.. ------------------------------------------------------------------------
.. design_review.rst   findings of the plan reviews and their cover
.. ------------------------------------------------------------------------

=============
Design Review
=============

1. Scope
========

The plan was read against the specification by reviewers who had no part
in it, working concrete cases by hand. A second reading of the plan added
three cases. The first cut was then reviewed against its own runs, and a
third reading of the remaining plan against the first cut added five
findings (20 to 24), on the stage gains, the bench cost, the model's
transfer, the put-back of the layout and the calibration's worst point. A
fourth reading after the calibration landed added seven (25 to 31), on
the drawn core's summing nodes, the model's fits and records, the spur
budgets, the CPU budgets and the input network.
Each is listed below with the test or run that now covers it.

2. Findings
===========

The findings of the first review are listed in the table below.

== =========================================== ======== ========================================== ==========================================
#  Failing case                                Severity Fix                                        Covered by
== =========================================== ======== ========================================== ==========================================
1  Standard-Vt transmission gates stop         high     Every switch that carries the signal,      ``make ron`` (bench ron at ss_1v70_m40c,
   conducting near 0.9 V at ss, 1.7 V,                  vref or vcm uses lvt devices. Summing      recorded in the Ron table), s1_loop and
   -40 C.                                               nodes sit at vcmi (about 0.5 V) behind     the converter bench at ss_1v70_m40c.
                                                        single NMOS switches.
2  The third harmonic of the uncalibrated      high     A0 budgets of 76/70/66 dB set by the       Row cal_raises_sfdr (bench cal at every
   gain error masks the SFDR rise from                  third harmonic, raised to 84/78/72 dB      corner and at ss, 85 C), which prints
   calibration.                                         (case 20).                                 the third harmonic of each mode.
3  Swapping alone lowers SNDR by 1 to 2 dB,    medium   The row bounds only the rise and takes     Row swap_keeps_sndr (bench cal, worse
   so a bound of -2 dB would fail a correct             the drop with a minimum of -1 dB. N is     of the two signs).
   design.                                              held at +1 in the first mode.
4  An LMS update on the raw back-end code      medium   The update must use the corrected code     Row logic_bench (the model's bench from
   drives the estimate to its limit.                    Rc. The rule is written in the logic's     +/-0.5 %) and the planted fault
                                                        source.                                    lms_raw_code, which it catches.
5  Stage 8 carries only the flash, so its      medium   The flash carries q_stage_load, a dummy    s3_loop, which prints the lower margin
   loop crosses over 2.5 times higher than              quarter-size stage input.                  of stages 3 and 8.
   stage 3's.
6  In .op the CMFB node floats, so AC          high     Loop benches take their operating point    s1_loop, s2_loop and s3_loop print the
   margins are taken about a false point.               from a settled transient in hold.          CMFB node beside its settled value.
7  The settling budget equals the limit.       medium   Outputs are shorted while sampling, so     s1_settle, both polarities, reltol 1e-5.
                                                        the largest step is 0.6 V. Design target
                                                        0.1 mV.
8  The supply-rejection record overlaps the    medium   Refresh to sense ratio of 1 in cmfb_sc,    s1_psrr prints zero_ripple_db.
   CMFB start-up.                                       16 warm-up conversions.
9  Signed or unresolved figures meet a lone    medium   The larger absolute error of both          s1_settle at ff, -40 C and ss, 85 C.
   max only by being negative.                          polarities is printed.
10 The converter bench overruns its CPU        medium   12 warm-up conversions, KLU, no block      cpu_s_per_conversion printed by the
   budget.                                              runs inside it, measured minutes.          converter bench; a whole CI run.
11 Thermal noise is over budget at ff.         low      Budget of 200 uV at ff, 85 C.              Open. .noise on s1_core and stage 2 at
                                                                                                   ff, which comes with the model.
== =========================================== ======== ========================================== ==========================================

The cases of the second reading are listed in the table below.

== =========================================== ======== ========================================== ==========================================
#  Failing case                                Severity Fix                                        Covered by
== =========================================== ======== ========================================== ==========================================
12 No bench measures comparator offset under   high     A fixed-seed mismatch run of the           Row comp_threshold: comp_offset, 10
   mismatch, so a comparator beyond the                 comparator at +vref/4 on the ladder, at    samples at each corner, mean -/+ 3 sigma
   redundancy could ship.                               every corner.                              within +/-60 mV.
13 Supply rejection read at one ripple phase   high     Residue differences of five consecutive    s1_psrr at every corner and in the
   can fall near a zero of the coupling and             conversions, with the 1 MHz amplitude      mismatch run.
   read high.                                           fitted to them.
14 A long full-scale DC input lets the         medium   A stage's update freezes while abs(Rc)     Row logic_bench, whose bench holds a long
   mismatch estimates drift, since the                  exceeds 3/4 of full scale, and the         full-scale DC input followed by a sine.
   restoring term vanishes.                             accumulator saturates. Written in the
                                                        logic's source.
== =========================================== ======== ========================================== ==========================================

The cases found in the runs of the first cut are listed in the table
below, with the findings of the third reading that concern the stages,
the benches and the layout.

== =========================================== ======== ========================================== ==========================================
#  Failing case                                Severity Fix                                        Covered by
== =========================================== ======== ========================================== ==========================================
15 The -0.6 V hold of s1_settle ended          high     The cascode lines are held by gain         Row s1_settling, s1_settle with one run
   0.71 mV from its final value at tt,                  boosters and replica references, and a     per polarity from a periodic start, at
   -40 C. The cascode bias lines were                   16/0.5 um CMFB device moves the            every corner and both temperature ends.
   kicked by the output step and recovered              common-mode crossover to 17 to 23 MHz.
   in about 40 ns.
16 OTA gain of 38 to 67 dB at the ends of      high     Gain-boosted cascodes in every stage       Rows s1_ota_gain, s2_ota_gain and
   the output range, so the uncalibrated                OTA, with A0 printed at residues of 0,     s3_ota_gain on s1_loop, s2_loop and
   third harmonic hides the SFDR rise from              +/-0.3, +/-0.45, +/-0.55 and +/-0.6 V.     s3_loop at every corner and both
   calibration.                                                                                    temperature ends; booster_pm_deg.
17 The converter bench took 47 to 57 minutes a medium   xtrtol=7 restores ngspice's default trtol, cpu_min of the converter bench and the CPU
   corner and the whole CI 338 CPU-minutes.             which XSPICE lowers to 1. A settled start  table that .ci/run prints. The budgets are
                                                        with two warm-up conversions, device       not met yet and are listed in
                                                        bypass and a 2 ns largest step bring a     signoff/pending (design notes, sections 5
                                                        corner to about 35 CPU-minutes. The loop   and 9).
                                                        benches start each operating point from
                                                        the one before and run 7 temperatures a
                                                        bench for stages 2 to 8.
18 zero_ripple_db of s1_psrr read 41 to 43     medium   The residue is read 1 ns before the        s1_psrr prints zero_ripple_db at every
   dB, taken for a CMFB start-up.                       stage-2 sampling edge, whose kick moved    corner.
                                                        the interpolated reading.
19 The loop benches' CMFB node sat 10.8 to     medium   Servo paths through 1e12 H inductors and a Rows s1_loop_state, s2_loop_state* and
   21.8 mV from its settled value.                      servo on the load stage's CMFB node. The   s3_loop_state* (10 mV) at every corner and
                                                        CMFB shares of stages 2 and 3 to 8 were    temperature end.
                                                        resized so that their common mode settles
                                                        within a hold (design notes, section
                                                        1.21).
20 The stages' gain errors add in phase, so    high     84, 78 and 72 dB over +/-0.55 V at         As case 16.
   76, 70 and 66 dB leave the summed third              every corner and temperature end.
   harmonic at -77.6 dBc.
21 Removing the event-driven doubling alone    medium   As case 17. The 5 ns step of a missed code As case 17.
   leaves the converter over its budget.                was not used again, and 2 ns gave the same
                                                        codes.
22 A0 read at three points cannot pin the      high     Each calibrated stage's static transfer    Rows model_residue_plus and
   third harmonic that the ordering rows turn           comes from a transistor staircase of       model_residue_minus (30 uV, open at 65 to
   on, and the 64-sample agreement row cannot           stages 1 to 3 with their real loads (13    120 uV in stage 1, design notes, section
   see it.                                              levels, three also swapped, two with vdda  10.5) and the calibration rows.
                                                        raised), fitted with a polynomial, the
                                                        stage's own mismatch and a reference term.
23 mdac_net lived in the stage-1 file, so a    medium   mdac_net is a cell of its own, and s1_core ``signoff run signoff/s1_core.toml`` (DRC,
   flat extracted s1_core would take it from            is simulated extracted in every bench that LVS, residue row). In sibpipe.toml the
   stages 2 to 8, and a fault planted in a              holds it. s1_loop opens the loops inside   stage-1 rows and the converter run on the
   stage-1 leaf would no longer reach it.               the extracted netlist. The CMFB fault now  extracted core, and the CMFB fault is
                                                        reaches stages 2 to 8 only and aims at     caught by row s2_ota_gain.
                                                        s2_ota_gain.
24 Stage-1 A0 is lowest at ss, 1.7 V, 85 C, a  medium   The calibration benches also run at ss     Rows cal_*_ss_hot, swap_*_ss_hot (bench
   point that no locked corner reaches, so the          with an at temperature of 85 C, and the    cal at ss_1v70_m40c, 85 C).
   calibration rows never see it.                       project's rows repeat every calibration
                                                        figure there.
== =========================================== ======== ========================================== ==========================================

A fourth reading followed the calibration's first landing. The calibration
rows were read against the landed design, the model's block runs were run
again on the staircase of CI, and the stage-1 staircase was simulated with
the schematic core in place of the extracted one. Its findings are listed
in the table below.

== =========================================== ======== ========================================== ==========================================
#  Failing case                                Severity Fix                                        Covered by
== =========================================== ======== ========================================== ==========================================
25 The drawn stage 1 lost 627 to 781 ppm of    high     The summing nodes run 70 um from the       Rows s1_core_gain_coupling,
   residue gain against 88 to 147 ppm for its           arrays to the input pair between vss       s1_core_control_coupling and
   schematic, and its swapped pairs differed            lines under a vss plane, with no output,   s1_core_plate_coupling (bench
   by up to 218 uV, which no single mismatch            control or port spine beside them, and     s1_coupling on the extracted netlist),
   fits. A gain loss does not follow N, so              the top-plate phase runs between vss       the planted fault
   calibration cannot remove it.                        lines away from psb (design notes,         layout_sum_shield_short, and rows
                                                        sections 7.8 and 7.11).                    s1_gain_loss and s1_pair_residual on the
                                                                                                   staircase of the cal bench at every
                                                                                                   corner and at ss, 85 C.
26 Stage 2's quintic was fitted over u =       high     The staircase fixes linear terms only,     The cal bench, whose model stops on a
   -0.71 to +0.41 and used to about +/-0.9,             its levels reach the sine's span, and the  line used outside its span (model notes).
   where it reached -7.8 mV.                            model refuses an input outside the span
                                                        that fixed a stage's line.
27 One record's SFDR rise scatters by about    medium   Each mode's figures are the mean of 16     The cal bench prints the mean, the worst
   1 dB.                                                consecutive 4096-point records.            record, the third harmonic and the
                                                                                                   largest noise bin of each mode.
28 An added spur at -85 dBc fails the SFDR     medium   Every harmonic that the circuit adds is    Row s1_gain_loss (200 ppm) and the
   rise in 40 % of records.                             budgeted at -90 dBc in total, and stage    ordering rows. The sampling budget is
                                                        1's residue gain within 150 ppm.           open (case 31).
29 A table of the OTA's gain would drop the    high     The source of each error is found before   Open. The model's residue row
   errors that the drawing adds.                        the model takes a form for it, and the     (model_residue, 30 uV) compares the
                                                        model is compared with a precise           model with the CI staircase. The precise
                                                        staircase within 20 uV.                    staircase is not built yet.
30 The CPU budgets did not add up, and the     medium   One calibration bench runs both signs of   Bench cal. The whole run's budget is
   two calibration benches each ran the                 mismatch on one set of block runs.         open (signoff/pending, ci_cpu_budget).
   same block runs.
31 The input network's tracking distortion     medium   The input network alone at ss, -40 C,      Open, not built yet.
   cannot be carried by a static term.                  64 conversions at 13/64 fs, and a term in
                                                        the input's slope if it reaches -95 dBc.
== =========================================== ======== ========================================== ==========================================
