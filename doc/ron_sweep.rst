===============================
MDAC switch on-resistance sweep
===============================

1. Method
=========

Every switch that carries the signal, a reference or vcm is built from one
lvt transmission-gate unit (tgate: NMOS 5/0.15 um, PMOS 25/0.35 um). The
testbench ron_sweep.sp puts 1 mV across each switch and sweeps its level from
0.6 to 1.2 V. The figure is the largest on-resistance over that range.

2. Results
==========

The table below gives the worst on-resistance of each switch type from the
schematic run ``signoff sim signoff/sibpipe.toml ron --corner ss_1v70_m40c``
(ss, 1.7 V, -40 C).

=====================  =====  ==============
Switch                 Units  Worst Ron (ohm)
=====================  =====  ==============
tgate unit             1      870
stage-1 input          10     87
stage-1 feedback       3      290
stage-1 DAC and vcm    2      435
stage-2 input          3      290
stages 3 to 8 input    2      435
=====================  =====  ==============

The stage-1 input switch must stay under 100 ohm at this corner, and it does
with 87 ohm.
