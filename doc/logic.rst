Calibration logic and ENOB measurement
======================================

1. Calibration logic
--------------------

sibpipe_cal (rtl/sibpipe_cal.sv) takes the raw decisions of the eight stages
and the flash, assembles the output word and drives the swap bits of stages 1
and 2. This version forms the plain redundancy sum with both mismatch
coefficients at zero. The correction of the back-end code and the LMS update
are not built yet, so dc1 and dc2 read zero and cal_en has no effect. The rule
that the LMS must follow is kept in the source file.

The ports are listed below.

========== ===== ===== =====================================================
Port       Dir   Width Use
========== ===== ===== =====================================================
clk        in    1     dclk, high during p1
rst_n      in    1     asynchronous reset, active low
d1 .. d8   in    2     stage decisions as thermometer pairs {H, L}
t          in    3     flash thermometer, t[0] lowest threshold
swap_en    in    1     N1 and N2 from the LFSRs when high, +1 when low
cal_en     in    1     no effect in this version
n1, n2     out   1     swap bits, 1 for N = +1 (nominal Cf in feedback)
dout       out   12    output word, two's complement, 2 fractional bits
dc1, dc2   out   16    mismatch estimates, held at zero
valid      out   1     dout holds a whole, aligned sample
========== ===== ===== =====================================================

1.1 Output word
~~~~~~~~~~~~~~~

A stage decision is D = H + L - 1. The pair H = 1, L = 0 cannot occur in a
working part and is read as D = 0. With c ones in t, the output word is

.. math::

   \mathrm{dout} = \sum_{i=1}^{8} D_i \, 2^{11-i} + 2\,(2c - 3)

in quarter LSB, which spans -2046 to +2046.

1.2 Timing
~~~~~~~~~~

Stage i of a sample decides about i half periods after the start of its p1,
and its SR latch holds the decision for one period. Odd stages and the flash
decide as clk falls and are captured on the next rising edge. Even stages
decide as clk rises and are captured on the falling edge. Every capture is
therefore half a period inside its valid window. Even-stage decisions are
retimed to the next rising edge, and each stage is then delayed until the
whole sample lines up on one rising edge.

The capture edges of a sample whose p1 starts at rising edge 0 are listed
below (edge 1.5 is the falling edge after rising edge 1).

=================== ============= ======================
Signal              Captured at   Aligned at rising edge
=================== ============= ======================
d1, N1              1             5
d2, N2              1.5           5 (retimed at 2)
d3                  2             5
d4                  2.5           5 (retimed at 3)
d5                  3             5
d6                  3.5           5 (retimed at 4)
d7                  4             5
d8                  4.5           5 (retimed at 5)
t                   5             5
dout, valid         6             registered
=================== ============= ======================

The latency is 6 rising edges from the start of a sample's p1. valid is
asserted on the sixth rising edge after reset is released, together with the
first sample whose decisions were all captured after reset.

1.3 Swap sequences
~~~~~~~~~~~~~~~~~~

N1 is registered on the rising edge, while stage 1 samples, and N2 on the
falling edge, while stage 2 samples. Each is copied into a shift register
beside its stage's decision, so the N that swapped a sample reaches the
aligned edge with it. These registers are kept for the LMS update and drive
nothing yet. Both LFSRs run in every mode, and swap_en only selects between
their output and +1.

N1 changes one clock-to-output delay after the rising edge of clk, so the
clock generator must have opened the hold switches of stage 1 (p2) and the
sampling switches of stage 2 by then. The same holds for N2 after the falling
edge. In the d_cosim run below, each N changed 1.79 ns after its edge.

The two registers are listed below.

======= ================== ====== ============ ===============
Stage   Polynomial         Length Period       Seed (hex)
======= ================== ====== ============ ===============
1       x^31 + x^28 + 1    31     2^31 - 1     5A3C96E1
2       x^29 + x^27 + 1    29     2^29 - 1     0E59B3A4
======= ================== ====== ============ ===============

Both periods far exceed the 2^24 conversions of a calibration run (about 430 s
and 107 s at 5 MS/s). A 23-bit register would repeat after 8.4 million
conversions, within one run. The two periods are coprime, so the pair of
sequences never repeats within any run. Both polynomials were confirmed to be
maximal by stepping each register through its whole period from state 1. The
seeds were chosen for a balanced N over the first 80 conversions after reset,
which hold the whole transistor record. Those bits contain 38 and 45 ones,
with runs of at most 5 and 6.

1.4 Reset
~~~~~~~~~

rst_n loads the seeds, sets both swap bits to N = +1 and clears the decisions,
the output word and valid. Note that Verilator and Icarus see no edge on a
reset level that is present from time zero, so the asynchronous reset then
acts only at the first clock edge seen while rst_n is low. A testbench must
hold rst_n low across a clock edge or start it high and pull it low. If reset
is released before any clock edge, the LFSRs stay at zero and N never
changes, which was seen in a d_cosim run.

1.5 Synthesis
~~~~~~~~~~~~~

The logic reads in Yosys with plain read_verilog -sv and maps to about 136
flip-flops and 230 gates in a generic synth run, before the OpenROAD flow. It
lints clean in Verilator with -Wall and compiles in Icarus with -g2012.

2. d_cosim wrapper
------------------

sibpipe_cosim (rtl/sibpipe_cosim.sv) gives the logic one input vector and one
output vector, because vlnggen may reorder separate ports. The bits are
listed below.

=================== ==================================================
Bits                Signal
=================== ==================================================
din[0]              clk
din[1]              rst_n
din[2]              swap_en
din[3]              cal_en
din[2i+2]           L of stage i (i = 1 .. 8, din[4] to din[18])
din[2i+3]           H of stage i (din[5] to din[19])
din[22:20]          t[2:0]
dout_v[0]           n1
dout_v[1]           n2
dout_v[2]           valid
dout_v[14:3]        dout[11:0]
=================== ==================================================

The d_cosim shim maps a vector's pins from its MSB down. An instance
therefore lists din[22] (t[2]) first and din[0] (clk) last, and likewise
dout_v[14] (dout[11]) first.

The library is built into build/cosim/sibpipe_cosim.so, in about 13 s, by the
commands below, which also work with an empty HOME.

.. code-block:: make

   build/cosim/sibpipe_cosim.so: rtl/sibpipe_cosim.sv rtl/sibpipe_cal.sv
   	rm -rf build/cosim
   	mkdir -p build/cosim
   	ln -s ../../rtl/sibpipe_cosim.sv build/cosim/sibpipe_cosim.v
   	cd build/cosim && ngspice vlnggen -- -sv sibpipe_cosim.v ../../rtl/sibpipe_cal.sv
   	test -f $@

vlnggen names the library after the first argument ending in .v, so a link
with that suffix is given, and -sv keeps SystemVerilog parsing for both files.
ngspice exits with status 0 when Verilator fails, so the rule checks that the
library exists.

2.1 Check in ngspice
~~~~~~~~~~~~~~~~~~~~

The library was run in a digital-only ngspice deck with PWL sources (1 ns
edges) into an adc_bridge, d_cosim and a dac_bridge. The clock period was
200 ns. Each decision changed 2 ns after its strobe at i half periods into its
sample and held for one period. Reset was released 50 ns into a p1, after a
rising and a falling edge, and swap_en was raised between the fifth and sixth
rising edges. The bridge settings are listed
below.

=========== ===========================================================
Model       Settings
=========== ===========================================================
adc_bridge  in_low 0.8 V, in_high 1.0 V, rise and fall delay 100 ps
d_cosim     delay 500 ps
dac_bridge  out_low 0 V, out_high 1.8 V, out_undef 0.9 V, edges 1 ns
=========== ===========================================================

The results of that run are listed below.

============================================= =================================
Check                                         Result
============================================= =================================
dout of 13 decision patterns after 6 edges    13 of 13 equal to the sum above
patterns with the pair H = 1, L = 0           2, both read as D = 0
valid                                         low before, high from the 6th edge
N1 transitions after their rising edge        9, at most 1.79 ns after the edge
N2 transitions after their falling edge       10, at most 1.79 ns after the edge
N1, N2 against the reference LFSR sequences   0 mismatches in 19 + 19 edges
N1, N2 with swap_en low                       held at +1
============================================= =================================

The same run with both pin lists in LSB-first order failed every sample,
which confirms the MSB-first mapping.

3. ENOB measurement
-------------------

sibpipe_enob.py (python/) measures a coherent record of output codes. The
record format is defined in the module's docstring. A record names its word
width, fractional bits, bit order, sample count and signal bin in one header
line, for example::

   sibpipe-record width=12 fraction=2 order=msb-first samples=64 bin=13

and holds one code a line as bits. write_record() writes integer dout codes in
this format. A bench that is not in Python can pipe the codes, one integer a
line, to ``python3 python/sibpipe_enob.py write RECORD --bin 13``. The command
``python3 python/sibpipe_enob.py measure RECORD`` prints sndr_db, sfdr_db,
enob_bits and signal_dbfs.

The spectrum is one-sided, with no window. DC is excluded from noise and
distortion, and the Nyquist bin is counted once. SFDR is taken against the
largest bin other than DC and the signal. ENOB is (SNDR - 1.76)/6.02.
signal_dbfs is taken against a full-scale sine of 512 LSB, which is
2^(width - fraction - 1) and equals 1.2 Vpp differential.

A record is refused for any of the conditions listed below. The command then
exits with status 2 and prints no figure, so a bench that reads figures finds
none and fails.

=================================================== =============================================
Condition                                           Message
=================================================== =============================================
header not exactly as defined                       names the line and the field
fewer lines than samples, or a cut last line        record ends after n of N samples
lines after the last sample                         extra lines after the N samples
a line that is not width characters of 0 and 1      names the line and shows it
the other bit order holds more signal power         bit order looks reversed
a bin other than the signal bin at least as large   signal bin is not the largest bin
=================================================== =============================================

A record written in either order is read correctly when its header names the
order. A record whose bits are reversed against its header is refused. The
reader compares the share of AC power in the signal bin under both readings,
which for a working converter is nearly all of it in the right reading and
almost none in the reversed one (0.6 % against 100 % for the test record).
This also refuses a record whose codes a bench assembled from its bit nodes
in the wrong order.

3.1 Tests
~~~~~~~~~

``python3 -m pytest -q python/tests`` runs 58 cases, and all of them pass.
There are no listed misses. The records are generated by
tests/cases/enob_cases.py into tests/cases/enob_*.rec, and one case checks
that the stored files match their generator. Expected figures come from a
least-squares sine fit in the time domain and from direct correlation at
single bins, not from the measurement's own FFT path.

The main cases are listed below.

================================================ ===============================================
Case                                             Expectation
================================================ ===============================================
ideal 10-bit quantiser, 0.99 of full scale       61.87 dB +/- 0.1 dB, fit within 0.001 dB
noisy sine, 64 samples, bin 13                   SNDR and ENOB equal to the fit within 0.001
same record read LSB-first                       identical figures
same record moved by 300 codes                   identical figures (DC excluded)
spurs 18 and 9 codes, larger at bin 7 or bin 29  spur bin and SFDR from correlation, 40.0 dB
spur at the Nyquist bin                          36.99 dB, power counted once
bits reversed against the header                 refused, and read correctly as lsb-first
truncated record, garbled line, bad headers      refused with the line named
command line on a refused record                 status 2, nothing on stdout
================================================ ===============================================

As a check of the tests, eight single-line errors were put into a scratch
copy of the measurement in turn. Each failed at least one case. They were
noise power doubled, the sign of 1.76 in ENOB, the first spur taken instead
of the largest, DC counted as noise, an unsigned decode, the Nyquist bin
counted twice, no bit-order check and the SNDR ratio inverted.
