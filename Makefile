# citclk: build, test and sign-off targets.
#   make            netlists, symbols and logic (everything built from source)
#   make main       the whole PLL at typical: lock time and output frequency
#   make check      what CI runs: build, tests, then `signoff run` on each configuration
#   make test       the measurement tests (tcltest) and the control logic's reset test
#   make sim BENCH=vco CORNER=ss_cold   one bench at one corner, while designing
#   make starts     the whole PLL from VCTRL = 0 and VCTRL = VDD (recorded runs, outside CI)
#   make crossings  each block's shortest bench at the range's crossings (outside CI)
#   make plots      the datasheet's PNG plots from the pll and vco runs (needs matplotlib)

SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := signoff/citclk.toml
CELLS := ibias pfd cp lpf vstart v2i ring_stage vcobuf div2
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SYMS := $(CELLS:%=build/sym/%.sym)
BENCH ?= pll
CORNER ?= tt

.PHONY: all netlists symbols logic ctl test check main sim starts crossings plots clean

all: netlists symbols logic

netlists: $(NETLISTS)

# xschem takes a subcircuit's port order from the cell's symbol, so the
# netlist follows the .sym too, and is checked against the schematic's order.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	$(PYTHON) tools/mksym.py --check $< $@

# The committed symbols are generated; `rebuilt` in signoff compares them with these.
symbols: $(SYMS)

build/sym/%.sym: xschem/%.sch tools/mksym.py
	@mkdir -p build/sym
	cp $< build/sym/$*.sch
	$(PYTHON) tools/mksym.py build/sym/$*.sch
	rm build/sym/$*.sch

# The control logic, synthesised to kit cells and written as SPICE; the
# committed spice/citclk_ctl.spice must equal this rebuilt one (signoff's
# rebuilt check). `make ctl` copies a new one into place after an RTL change.
logic: build/logic/citclk_ctl.spice

build/ctl/citclk_ctl.json build/ctl/citclk_ctl.v: rtl/citclk_ctl.sv flow/synth.tcl
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

build/logic/citclk_ctl.spice: build/ctl/citclk_ctl.json flow/ctl_to_spice.py
	@mkdir -p build/logic
	$(PYTHON) flow/ctl_to_spice.py build/ctl/citclk_ctl.json $@

ctl: build/logic/citclk_ctl.spice
	cp $< spice/citclk_ctl.spice

CTL_CELLS_V = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

test: build/ctl/citclk_ctl.v
	tclsh tests/all.tcl
	@mkdir -p build/ctl
	iverilog -g2012 -o build/ctl/ctl_reset_rtl.vvp tests/ctl_reset_tb.sv rtl/citclk_ctl.sv
	vvp -n build/ctl/ctl_reset_rtl.vvp
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/ctl/ctl_reset_gl.vvp \
	  tests/ctl_reset_tb.sv build/ctl/citclk_ctl.v $(CTL_CELLS_V)/primitives.v $(CTL_CELLS_V)/sky130_fd_sc_hd.v
	vvp -n build/ctl/ctl_reset_gl.vvp

check: all test
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

main: all
	signoff sim signoff/citclk.toml pll --corner tt --samples 0

# --samples 0: one nominal run; a bench whose rows have samples would
# otherwise run its 30 mismatch samples too
sim: all
	signoff sim signoff/citclk.toml $(BENCH) --corner $(CORNER) --samples 0

starts: all
	signoff sim signoff/starts.toml pll_starts --corner $(CORNER) --samples 0

crossings: all
	@for c in ss_hot ff_cold tt_rchigh tt_rclow; do for b in cp vstart div vco; do \
	  signoff sim signoff/crossings.toml $$b --corner $$c --samples 0 | head -1; done; done

# The plots read the pll and vco runs of every corner; matplotlib goes into a
# private virtual environment under build/.
plots: all
	signoff sim signoff/citclk.toml pll --samples 0 -j 3
	signoff sim signoff/citclk.toml vco --samples 0 -j 3
	$(PYTHON) -m venv build/venv && build/venv/bin/pip install -q matplotlib numpy
	build/venv/bin/python docs/plots.py build/signoff

clean:
	rm -rf build
