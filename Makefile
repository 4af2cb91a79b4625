# ------------------------------------------------------------------------
# Makefile   build, simulate and sign off the sibpipe converter
# ------------------------------------------------------------------------
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATIC := $(wildcard xschem/*.sch)
NETLIST   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATIC))
COSIM     := build/cosim/sibpipe_cosim.so
CONFIG    := signoff/sibpipe.toml
CORNER    ?= tt_1v80_27c
PYTHON    ?= python3

.PHONY: all netlists cosim model logic-bench reset-test flow test converter ron crossings plots layout layout-plot \
        signoff check clean

all: netlists cosim model

# ---------------------------------------------------------------- netlists
# Each cell is netlisted as an instance of its symbol, so that the .subckt
# line carries the symbol's parameters (xschem drops them from a top-level
# subcircuit). That netlist's open top-level pins make xschem exit with 10,
# so its status is replaced by the check for the .subckt block. xschem needs
# its own folder in HOME, and runs that start together need the memory undo
# buffer.
netlists: $(NETLIST)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/wrap $(HOME)/.xschem
	printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/wrap/top_$*.sch
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o build/xschem/wrap build/xschem/wrap/top_$*.sch || test $$? -eq 10
	awk '/^\.subckt $* /{on=1} on{print} on&&/^\.ends/{exit}' build/xschem/wrap/top_$*.spice > $@
	@grep -q '^\.ends' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- logic in d_cosim
# vlnggen names the library after its first .v argument, and ngspice exits 0
# even when Verilator fails, so the link and the final test are both needed.
cosim: $(COSIM)

$(COSIM): rtl/sibpipe_cosim.sv rtl/sibpipe_cal.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/sibpipe_cosim.sv build/cosim/sibpipe_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv sibpipe_cosim.v ../../rtl/sibpipe_cal.sv
	test -f $@

# ---------------------------------------------------------------- model and logic bench
# The real-number model runs around the calibration logic in Verilator. The
# driver and the self-checking bench share the model's run class, and each
# is built in its own folder.
MODEL_RTL   := model/sibpipe_analog.sv model/sibpipe_model.sv rtl/sibpipe_cal.sv
MODEL_RUN   := model/sibpipe_model_run.cpp model/sibpipe_model_run.h
MODEL_FLAGS := --cc --exe --build -j 2 --top-module sibpipe_model -Wno-fatal -Wno-lint \
               --x-assign fast --x-initial fast -O3 -CFLAGS "-O2 -I$(CURDIR)/model"

model: build/model/sibpipe_model

build/model/sibpipe_model: $(MODEL_RTL) $(MODEL_RUN) model/sibpipe_model_main.cpp
	@mkdir -p build/model
	verilator $(MODEL_FLAGS) --Mdir build/model/driver $(MODEL_RTL) \
	    $(CURDIR)/model/sibpipe_model_main.cpp $(CURDIR)/model/sibpipe_model_run.cpp -o sibpipe_model \
	    > build/model/driver.log 2>&1 || { tail -30 build/model/driver.log; exit 1; }
	cp build/model/driver/sibpipe_model $@

logic-bench: build/model/sibpipe_model_tb

build/model/sibpipe_model_tb: $(MODEL_RTL) $(MODEL_RUN) tb/sibpipe_model_tb.cpp
	@mkdir -p build/model
	verilator $(MODEL_FLAGS) --Mdir build/model/tb $(MODEL_RTL) \
	    $(CURDIR)/tb/sibpipe_model_tb.cpp $(CURDIR)/model/sibpipe_model_run.cpp -o sibpipe_model_tb \
	    > build/model/tb.log 2>&1 || { tail -30 build/model/tb.log; exit 1; }
	cp build/model/tb/sibpipe_model_tb $@

# ---------------------------------------------------------------- logic tests and flow
reset-test:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb tb/sibpipe_cal_reset_tb.sv rtl/sibpipe_cal.sv
	vvp build/logic/reset_tb

# The stock OpenROAD flow takes 24 to 32 CPU-minutes.
flow:
	tclsh benches/flow.tcl

# ---------------------------------------------------------------- stage-1 layout
# Magic runs from the project's root and writes only into build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/s1_core.gds

build/layout/s1_core.gds: layout/s1_core.tcl
	@mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/s1_core.tcl \
	    > build/layout/s1_core.log 2>&1 < /dev/null
	@grep -q 's1_core size' build/layout/s1_core.log || { tail -20 build/layout/s1_core.log; exit 1; }
	test -f $@

# The layout plot is committed, so it is remade only on request.
layout-plot: layout
	klayout -zz -r layout/plot_layout.py

# ---------------------------------------------------------------- tests and benches
test:
	$(PYTHON) -m pytest -q python/tests

# sibpipe.toml holds the drawn stage-1 core, so every bench run through it
# needs the layout, even one that never instantiates stage 1.
converter: all layout
	signoff sim $(CONFIG) converter --corner $(CORNER)

ron: netlists layout
	signoff sim $(CONFIG) ron --corner ss_1v70_m40c

# Block benches at crossed corners, outside CI; figures in build/crossings.
crossings: netlists layout
	tclsh benches/crossings.tcl

# The plots need matplotlib and the runs of a whole sign-off first (RUN
# names its folder). The model's plots take the typical corner.
RUN ?= build/signoff/sibpipe
CAL := spec/cal/tt_1v80_27c

plots:
	$(PYTHON) python/plot_spectrum.py $(RUN)/spec/converter/tt_1v80_27c/converter.rec \
	    doc/plots/converter_spectrum_tt.png \
	    --title "converter, tt_1v80_27c, extracted stage 1, 64 samples"
	$(PYTHON) python/plot_cal.py spectra $(RUN)/$(CAL)/plus/neither_01.rec $(RUN)/$(CAL)/plus/swap_01.rec \
	    $(RUN)/$(CAL)/plus/cal_01.rec doc/plots/cal_spectra_tt.png \
	    --title "model, tt_1v80_27c, +0.5 % / -0.5 %, record 1 of 16"
	$(PYTHON) python/plot_cal.py convergence $(RUN)/$(CAL)/plus/cal.trace \
	    $(RUN)/$(CAL)/minus/cal.trace doc/plots/cal_convergence_tt.png \
	    --title "model, tt_1v80_27c, mismatch estimates over 2^24 conversions"

signoff: all layout
	signoff run $(CONFIG)
	signoff run signoff/s1_core.toml

check: all layout test signoff

clean:
	rm -rf build
