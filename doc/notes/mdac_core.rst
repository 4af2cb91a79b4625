==============================
MDAC core design notes
==============================

1. Failures met during the first cut
====================================

The first Ron trial gave about 1 kohm whatever the width, because nrd and nrs
had been left at 0.29 squares. They must be 0.29/W, and the sweep then scaled
with width as expected.

The first folded-cascode OTA used standard-Vt PMOS current sources at
W/L = 1. Their |Vt| near 1 V put the top sources in triode, and the ibias pin
sat at 0.1 V at ss, 1.7 V, -40 C against the 0.35 V minimum. Every PMOS in the
OTA is now lvt, and the diode takes W/L = 8.

Long-channel cascodes alone do not reach the A0 target over the output range.
With L = 3 um current sources and L = 2 um cascodes the open-loop gain is 74 dB
at mid-scale (tt) but about 63 to 65 dB at 0.6 and 1.2 V per side at every
corner, where the cascodes leave saturation. Gain-boosted cascodes are the
planned fix.

The first loop testbench started its hold from the DC operating point, in
which the CMFB node floats. The sense capacitors then held an arbitrary
charge, the output common mode sat at 0.79 V with the folding sources in
triode, and the stage gave 17 mV where 0.6 V was due. The testbench now
clocks six conversions before the measured hold, but s1_core still settles
to about 27 mV differential for D = +1 and -1 at tt (both temperature ends),
so the fault lies in the core and is open.

Holding the floating nodes through 1 Tohm for the AC operating point left them
indeterminate against the simulator's gmin, so the holding resistors are
1 Gohm and A0 is read at 1 kHz, where they no longer load the summing nodes.
