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
those runs, with the boosted OTAs of this revision. The comparator figure
is the nominal threshold error, without mismatch.

================ ============= ========= ========== ========== ============= ==========================
Crossing         bias current  Ron s1 in comparator decision   s1_settle     s1_loop
                 ratio         (ohm)     error (mV) delay (ns) error (mV)
================ ============= ========= ========== ========== ============= ==========================
slow_hot         1.000         53.5      -1.4       1.03       0.0072        A0 87.9 dB, PM 84.5 deg
fast_hot_low     1.000         33.0      -2.0       0.71       0.0048        A0 77.4 dB, PM 83.8 deg
fast_cold_low    1.000         32.9      -2.2       0.92       0.0036        A0 91.8 dB, PM 82.3 deg
slow_low_rc      1.000         87.0      -2.4       1.19       0.0040        A0 95.2 dB, PM 83.2 deg
slow_hot_low_rc  1.000         53.5      -2.2       0.99       0.0052        A0 79.5 dB, PM 84.2 deg
fast_high_rc     1.000         26.1      -1.4       0.60       0.0249        A0 87.7 dB, PM 84.6 deg
================ ============= ========= ========== ========== ============= ==========================

Every block works at every crossing run. One row is missed at two
crossings: the stage-1 OTA keeps 77.4 dB over the +/-0.55 V residue at ff,
1.7 V, 85 C and 79.5 dB at ss, 1.7 V, 85 C with low resistance and
capacitance, against the 84 dB of s1_ota_gain. The lowest supply leaves
the boosted cascodes less headroom where the bias current is highest, and
low poly resistance raises the beta multiplier's current. Both are listed
in signoff/pending, and neither is mended yet.

The bias current itself moves with the passives, from 9.1 uA (ff, high
resistance) to 14.7 uA (ss, 85 C, low resistance), because the beta
multiplier's current follows its poly resistor.

3. Not run
==========

s2_loop, s3_loop and s1_psrr were not run at the crossings, so stages 2 to
8 and the supply rejection are not yet known there. The converter is
not run at crossings, being the whole circuit rather than a block.
