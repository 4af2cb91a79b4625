# sibpipe

sibpipe is a 10-bit, 5 MS/s pipelined ADC hard macro for a SKY130
mixed-signal microcontroller. Eight 1.5-bit flip-around MDAC stages and a
2-bit flash resolve each sample. Stages 1 and 2 swap their sampling and
feedback capacitors on a pseudo-random bit N in every hold phase, which is
the basis of capacitor-swapping background calibration (Taherzadeh-Sani and
Hamoui, "Digital Background Calibration of Interstage-Gain and
Capacitor-Mismatch Errors in Pipelined ADCs", Sections II.A and II.B). The
analog macro delivers raw decisions, and the calibration logic assembles the
12-bit output word.

Every block is at transistor level, and the stage OTAs use gain-boosted
cascodes. Stage 1 (s1_core) is drawn in Magic from a Tcl script, passes
DRC, LVS and its own residue row, and is simulated from its extracted
netlist (capacitance only) in every bench that holds it, the converter
included. The calibration logic corrects stages 2 and 1 and estimates
their capacitor mismatch with the LMS update of the reference, and a
real-number SystemVerilog model of the analog part, run in Verilator
around the same logic, carries the 2^24-conversion calibration runs. The
model takes its parameters from block runs of the stages at the corner
of each bench. What is not met or not built is listed in
`signoff/pending`.

## Block diagram

```
            refp refn vcm (50 ohm, 50 pF on die)              vdda vddd vss
               |    |   |                                        |
 vinp/vinn --> [stage 1]-->[stage 2]-->[stage 3] ... [stage 8]-->[flash2]
  (50 ohm)     0.5 pF       0.25 pF     0.125 pF      0.125 pF    + q_stage_load
                 |  ^ n1      |  ^ n2      |             |          |
 clk --> [clkgen] d1|        d2 |         d3    ...     d8        t1..t3
 (50 ohm)   p1 p2 p1e p2e    |  |          |             |          |
            +------------------------------------------------------------+
            | sibpipe_cal: capture, alignment, LFSR x2, LMS x2,          |
            | correction and redundancy sum          --> dout[11:0]      |
            +------------------------------------------------------------+
       bias_beta: beta multiplier with start-up --> every OTA, vcmi
       refladder: comparator thresholds at +/-vref/4 and +/-vref/2
```

## Results

The table below lists the figures of this revision, read from the whole
`signoff run signoff/sibpipe.toml` of a clean clone (CI's command, started
with an empty HOME) where it says CI, or from `signoff sim
signoff/sibpipe.toml BENCH --corner CORNER`. The calibration figures at
ss_1v70_m40c, at -40 and 85 C, come from `signoff sim` runs of the same
code, which the CI run repeats, since that run had not reached them when
the table was written. The converter and the
stage-1 figures come from the extracted stage-1 core with every other
block as a schematic with estimated wire loads, the figures of stages 2
to 8 and the comparator from schematics alone, and the calibration
figures from the model, whose parameters come from block runs of the
stages (extracted stage 1) at each bench's corner. CPU figures were taken
on a machine that ran eight simulations at once.

| figure | limit | value | bench, corner |
|---|---|---|---|
| ENOB, 64-sample record, -0.5 dBFS at 13/64 fs, input noise from .noise | >= 9.0 bit | 9.63 bit | converter, tt_1v80_27c, CI, extracted stage 1 |
| SNDR / SFDR, same record | | 59.8 dB / 67.2 dB | converter, tt_1v80_27c, CI, extracted stage 1 |
| ENOB at the slow and fast corners | >= 8.5 bit | 9.78 bit (ss), 9.43 bit (ff) | converter, ss_1v70_m40c and ff_1v90_85c, CI, extracted stage 1 |
| model against transistors, ENOB on the same record | <= 0.3 bit | 0.02 (tt), 0.11 (ss), 0.33 (ff), missed at ff | converter, CI, model and extracted stage 1 |
| power, vdda and vddd | <= 5 mW | 3.26 mW | converter, tt_1v80_27c, CI, extracted stage 1 |
| calibrated SNDR after 2^24 conversions, +/-0.5 %, mean of 16 records | >= 57 dB | 59.27 dB worst (plus, ff); 60.03 and 60.21 dB at ss | cal, three corners and ss at 85 C, CI, model |
| calibrated SFDR, same runs | >= 68 dB | 81.63 dB worst (plus, ff) | cal, CI, model |
| SFDR with swapping alone less SFDR with neither, worse sign | >= 3 dB | 13.9 dB worst (ff) | cal, CI, model |
| SNDR with neither less SNDR with swapping alone, worse sign | >= -1 dB | 0.19 dB worst (ss) | cal, CI, model |
| SNDR rise from calibration over swapping alone, worse sign | >= 3 dB | 3.91 dB worst (ff) | cal, CI, model |
| SFDR rise from calibration over swapping alone, worse sign | >= 3 dB | 3.83 (tt), 3.39 (ss), 3.69 (ss, 85 C), 2.42 dB (ff), missed at ff | cal, CI, model |
| model residue against the transistor staircase, stages 1 and 2 | <= 30 uV (own row) | 16.9 (tt), 21.9 (ss), 20.4 (ss, 85 C), 4.2 uV (ff) | cal, CI, model and extracted stage 1 |
| stage-1 gain loss within a decision segment | <= 200 ppm (own rows) | 293 (tt), 357 (ss), 257 (ss, 85 C), 315 ppm (ff), missed; schematic core 89 to 166 ppm | cal, CI, extracted stage 1 |
| stage-1 swapped pairs against one mismatch | <= 20 uV (own rows) | 2.0 uV worst | cal, CI, extracted stage 1 |
| input-referred noise, estimate from .noise | 200 uV planned at ff | 190 (tt), 156 (ss), 228 uV (ff) | block runs of the converter bench, CI |
| logic bench around the model / reset test | 0 failures / 0 unknown outputs | 0 / 0 | logic, CI |
| logic flow: setup and hold slack, slow and fast, 5 % derate | >= 0 ns | 56.1 / 0.82 ns (slow), 58.5 / 0.09 ns (fast), 0 route violations | flow, CI |
| CPU of the converter bench | 35 min planned (block runs included) | 54.0 to 58.1 CPU-min a corner (41.2 to 43.7 transient, 12.8 to 14.5 block runs), missed | converter, CI |
| CPU of the whole CI run | 300 min and 45 min on 8 cores planned | 594 CPU-min, 87 min on 8 cores at the last landing; this revision's run was still in its calibration benches after 85 minutes, missed | `.ci/run`, CI |
| stage-1 OTA gain over +/-0.55 V | >= 84 dB (own row) | 84.8 dB worst (ff, 85 C) | s1_loop, three corners at -40 and 85 C, CI, extracted |
| stage-1 loop phase margin, differential / common mode | >= 60 / 45 deg | 83.95 / 88.0 deg worst | s1_loop, CI, extracted |
| stage-1 booster loop margin | | 52.9 deg worst | s1_loop, CI, extracted |
| stage-1 settling, larger error of both polarities | <= 0.6 mV | 0.0008 to 0.0142 mV | s1_settle, three corners at -40 and 85 C, CI, extracted |
| stage-1 supply rejection, 1 MHz | >= 50 dB | 49.59 dB at ss, missed (53.0 tt, 56.3 ff); 50.01 dB worst of 10 mismatch samples | s1_psrr, three corners and 10 samples at tt, CI, extracted |
| stage-2 / stage-3 to 8 loop phase margin | >= 60 deg | 82.9 / 82.9 deg worst over every run | s2_loop, s3_loop, CI, schematic |
| stage-2 / stage-3 to 8 OTA gain over +/-0.55 V | >= 78 / 72 dB (own rows) | 86.5 / 87.1 dB worst | s2_loop, s3_loop, every corner and temperature end, CI, schematic |
| comparator threshold error, mean -/+ 3 sigma, 10 samples | within +/-60 mV | -27.0/+20.2 mV | comp_offset, three corners, CI, schematic |
| stage-1 input switch Ron, 0.6 to 1.2 V | <= 100 ohm | 87 ohm | ron, ss_1v70_m40c (`make ron`), schematic |
| stage-1 core, drawn | DRC, LVS | clean, 136 devices match, 75,223 um2 | `signoff run signoff/s1_core.toml` on this layout |
| summing-node coupling: gain, controls, plates | <= 50 ppm, 20 uV, 500 ppm (own rows) | 0 ppm, 0 uV, 91 ppm | s1_coupling in `signoff run signoff/s1_core.toml`, extracted |

Stage 1's drawn core still loses more residue gain within its decision
segments than its schematic (257 to 357 ppm against 89 to 166 ppm), and a gain loss
does not follow N, so capacitor calibration leaves its harmonic in the
record. It holds the calibrated SFDR rise under 3 dB at ff (design
notes, sections 7.8, 7.11, 10.13 and 10.14). The spectra of the three modes, the convergence of the
estimates and the converter's typical spectrum are in `doc/plots`, written
by `make plots` from a whole sign-off run (`python/plot_cal.py` and
`python/plot_spectrum.py`, which need matplotlib), and the stage-1 layout
in `doc/plots/s1_core_layout.png` (`make layout-plot`).

The converter's input carries one Gaussian value a conversion of the
input-referred noise that `.noise` estimates at its corner, because
ngspice's devices make no noise in a transient. The model takes the same
sequence. Transistor ENOB is taken with the swap running and the
calibration estimates at zero.

## Set-up

The machine needs ngspice 45, xschem, Verilator, Icarus Verilog, Magic,
OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`,
Tcl, Python 3 with numpy and pytest (matplotlib for the plots), and the
SKY130A PDK under `$PDK_ROOT`. Sign-off uses `signoff`,
the project's sign-off tool, which must be on the PATH. Only a run that ends
in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failure on the pending list, `signoff/pending`, which CI prints.

Run the converter at the typical corner and print its figures:

    make converter

Pass the tests (build from source, the ENOB measurement's pytest cases, and
`signoff run` on `signoff/sibpipe.toml`):

    make check

Other targets: `make netlists` (xschem netlists into `build/xschem`),
`make cosim` (the logic as a d_cosim library), `make model` (the model's
Verilator driver into `build/model`), `make logic-bench` and `make
reset-test` (the logic's benches), `make flow` (the logic through the
OpenROAD flow), `make plots` (the spectra and convergence plots from a
whole sign-off run), `make layout` (the stage-1
layout into `build/layout`), `make layout-plot` (the
layout picture in `doc/plots`, which needs KLayout), `make test` (pytest
only), `make ron` (the switch Ron sweep at ss, 1.7 V, -40 C), `make
crossings` (block benches at crossed corners, outside CI, see
`doc/crossings.rst`), and `make converter CORNER=ss_1v70_m40c` for another
corner.

`make check` runs `signoff run` on both configurations, `signoff/sibpipe.toml`
(kind models, every row of the specification) and `signoff/s1_core.toml`
(kind analog, the drawn stage-1 core). CI prints the CPU minutes of each
bench and of the whole run at its end.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: ota_fc_s1/s2/s3, booster_n, booster_p, cmfb_sc, tgate, strongarm, bias_beta, clkgen, mdac_ctrl |
| spice/ | upper levels: mdac_net, s1_core, mdac_core, mdac_stage, flash2, refladder, sibpipe |
| layout/ | Magic script of the stage-1 core and its plot script |
| rtl/ | calibration logic and its d_cosim wrapper |
| model/ | real-number model of the analog part, its Verilator top and driver |
| tb/ | logic benches: Verilator around the model, Icarus reset test |
| flow/ | OpenROAD flow settings and constraints of the calibration logic |
| benches/ | ngspice decks, the command benches (converter, calibration, model block runs, logic, flow) |
| python/ | ENOB measurement, its pytest cases, plot scripts |
| tests/ | cases/ (written here), fixtures/, faults/ (planted patches) |
| signoff/ | sibpipe.toml, the copy of the locked limits, pending |
| doc/ | datasheet, design review, design notes, block notes |

The leaf schematics were first placed by short drafting scripts and have
been edited as schematics since, so they are the sources. The three loop
decks are written by `benches/gen_loop.py` and are never edited by hand.
