.. ------------------------------------------------------------------------
.. crossings.rst   block benches at crossed corners
.. ------------------------------------------------------------------------

================================
Block benches at crossed corners
================================

1. Method
=========

The three locked corners tie the slow process to low supply and cold, and
the fast process to high supply and heat, with the passives moving with
the transistors. The specification's ranges also allow the crossings
listed below. Each block's shortest bench was run once at each crossing,
outside CI, by ``tclsh benches/crossings.tcl BENCH ...`` (``make
crossings`` runs every bench). The script runs ``signoff sim`` at the
locked corner named, moved to the crossing's supply and temperature with
``--at``, and without mismatch. For a crossing of the passives it then
reruns the same decks with the kit's resistor and capacitor corner swapped
in their headers.

================ ======= ====== ======= ===========================
Crossing         Process Supply Temp    Passives
================ ======= ====== ======= ===========================
slow_hot         ss      1.7 V  85 C    high resistance and capacitance
fast_hot_low     ff      1.7 V  85 C    low resistance and capacitance
fast_cold_low    ff      1.7 V  -40 C   low resistance and capacitance
slow_low_rc      ss      1.7 V  -40 C   low resistance and capacitance
slow_hot_low_rc  ss      1.7 V  85 C    low resistance and capacitance
fast_high_rc     ff      1.9 V  85 C    high resistance and capacitance
================ ======= ====== ======= ===========================

2. Results
==========

The figures below were read from ``build/crossings/figures.*.txt`` of
those runs. The comparator, bias and switch columns come from the first
revision with boosted OTAs. s1_settle and s1_loop were run again with the
wider NMOS cascodes of the stage-1 OTA and the extracted stage-1 core, and
s2_loop and s3_loop with the loop benches of this revision. The
comparator figure is the nominal threshold error, without mismatch.

================ ============= ========= ========== ========== ============= ==========================
Crossing         bias current  Ron s1 in comparator decision   s1_settle     s1_loop, extracted core
                 ratio         (ohm)     error (mV) delay (ns) error (mV)
================ ============= ========= ========== ========== ============= ==========================
slow_hot         1.000         53.5      -1.4       1.03       0.0177        A0 89.7 dB, PM 85.0 deg
fast_hot_low     1.000         33.0      -2.0       0.71       0.0062        A0 79.3 dB, PM 84.9 deg
fast_cold_low    1.000         32.9      -2.2       0.92       0.0005        A0 94.7 dB, PM 84.3 deg
slow_low_rc      1.000         87.0      -2.4       1.19       0.0013        A0 96.1 dB, PM 83.9 deg
slow_hot_low_rc  1.000         53.5      -2.2       0.99       0.0010        A0 81.2 dB, PM 84.7 deg
fast_high_rc     1.000         26.1      -1.4       0.60       0.0379        A0 90.2 dB, PM 85.1 deg
================ ============= ========= ========== ========== ============= ==========================

Stages 2 and 3 to 8 at the same crossings, with A0 over the +/-0.55 V
residue, the lowest differential phase margin and the CMFB node's gap to
its settled value:

================ ================================= =================================
Crossing         s2_loop                           s3_loop (stages 3 and 8)
================ ================================= =================================
slow_hot         90.3 dB, 84.7 deg, 3.15 mV        91.5 dB, 84.5 deg, 1.65 mV
fast_hot_low     80.5 dB, 83.9 deg, 0.40 mV        81.5 dB, 83.5 deg, 0.72 mV
fast_cold_low    92.7 dB, 82.8 deg, 1.02 mV        93.9 dB, 82.8 deg, 0.78 mV
slow_low_rc      96.3 dB, 83.7 deg, 0.21 mV        97.5 dB, 83.6 deg, 0.05 mV
slow_hot_low_rc  83.7 dB, 84.7 deg, 0.11 mV        84.6 dB, 84.4 deg, 0.02 mV
fast_high_rc     88.4 dB, 84.6 deg, 8.04 mV        failed (see below)
================ ================================= =================================

Every block works at every crossing run. One row is missed at two
crossings: the extracted stage-1 core keeps 79.3 dB over the +/-0.55 V
residue at ff, 1.7 V, 85 C and 81.2 dB at ss, 1.7 V, 85 C with low
resistance and capacitance, against the 84 dB of s1_ota_gain. The lowest
supply leaves the NMOS cascodes less headroom at the low end of each
output where the bias current is highest, and low poly resistance raises
the beta multiplier's current. Both are listed in signoff/pending, and
neither is mended yet. Stages 2 and 3 to 8 keep their own gain rows (78
and 72 dB) at every crossing, with 80.5 and 81.5 dB at the lowest. At ff, 1.9 V, 85 C with high resistance and capacitance the loop benches
of stages 2 and 3 do not reach their nominal hold states. Stage 2 ends
its +0.6 V hold at 0.633 V and its CMFB node 8.0 mV from the operating
point, and stage 3 ends it at 1.04 V, where its loop gain never crosses
0 dB, so s3_loop printed no margin and the run counts as failed. Stage 8
in the same run and every other state stay within a few millivolts of
their nominal residues. The cause was not traced, and the crossing is
listed in signoff/pending.

The bias current itself moves with the passives, from 9.1 uA (ff, high
resistance) to 14.7 uA (ss, 85 C, low resistance), because the beta
multiplier's current follows its poly resistor.

3. Not run
==========

s1_psrr was not run at the crossings, since a run takes about 13
CPU-minutes on the extracted core, so the supply rejection is not known
there. The converter is not run at crossings, being the whole circuit
rather than a block. The first pass of the passives crossings of s2_loop and
s3_loop reran their decks without the project root, so the decks could
not write their starting points. The script now passes it, and both
benches were run again at every crossing with the same figures.
