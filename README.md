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

This is a first cut: every block is at transistor level and the converter
converts at the typical corner, but nothing is drawn yet, and the
calibration update, the real-number model and the logic's flow are not
built. What is not met or not built is listed in `signoff/pending`.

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
            | sibpipe_cal: capture, alignment, LFSR x2, redundancy sum   |
            |                                        --> dout[11:0]      |
            +------------------------------------------------------------+
       bias_beta: beta multiplier with start-up --> every OTA, vcmi
       refladder: comparator thresholds at +/-vref/4 and +/-vref/2
```

## Results

The figures below come from schematic simulations of the whole converter
and its blocks (transistor level, estimated wire loads, no layout yet).
Each names the `signoff sim` run that made it.

RESULTS_TABLE

The converter transient is noise-free: ngspice's devices make no noise in a
transient, and the seeded noise sequence sized from `.noise` arrives with the
model. Transistor ENOB is taken with the swap running and the calibration
coefficients at zero.

## Set-up

The machine needs ngspice 45, xschem, Verilator, Tcl, Python 3 with numpy
and pytest, and the SKY130A PDK under `$PDK_ROOT`. Sign-off uses `signoff`,
the project's sign-off tool, which must be on the PATH. Only a run that ends
in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failure on the pending list, `signoff/pending`, which CI prints.

Run the converter at the typical corner and print its figures:

    make converter

Pass the tests (build from source, the ENOB measurement's pytest cases, and
`signoff run` on `signoff/sibpipe.toml`):

    make check

Other targets: `make netlists` (xschem netlists into `build/xschem`),
`make cosim` (the logic as a d_cosim library), `make test` (pytest only),
`make ron` (the switch Ron sweep at ss, 1.7 V, -40 C), and
`make converter CORNER=ss_1v70_m40c` for another corner.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: ota_fc_s1/s2/s3, cmfb_sc, tgate, strongarm, bias_beta, clkgen, mdac_ctrl |
| spice/ | upper levels: s1_core, mdac_core, mdac_stage, flash2, refladder, sibpipe |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and the converter's command bench |
| python/ | ENOB measurement and its pytest cases |
| tests/ | cases/ (written here), fixtures/, faults/ (planted patches) |
| signoff/ | sibpipe.toml, the copy of the locked limits, pending |
| doc/ | datasheet, design review, design notes |
