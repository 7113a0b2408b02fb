# ----------------------------------------------------------------------
# Makefile  build, test and sign-off of saulock
# ----------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/saulock.toml
RTL     := rtl/saulock_sar.sv
BUILD   := build

.PHONY: all logic gates layout layout-plot test crossings wakeup signoff clean

all: logic gates layout

# ----------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------

logic: $(BUILD)/logic/saulock_sar.vvp

$(BUILD)/logic/saulock_sar.vvp: rtl/saulock_sar_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/saulock_sar_cosim.sv $(RTL)

# The gate-level netlist is committed for the sleep testbench. This
# target rebuilds it and fails when the committed copy differs.
gates: $(BUILD)/logic/saulock_logic_gates.spice
	cmp $< cells/saulock_logic_gates.spice

$(BUILD)/logic/saulock_logic_gates.spice: $(RTL) scripts/logic_synth.tcl scripts/logic_spice.tcl
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -c scripts/logic_synth.tcl
	tclsh scripts/logic_spice.tcl $(BUILD)/logic/saulock_sar_gates.v $@

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN  := saulock_bank saulock_slicer

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

# Each subcell is drawn alone in its own Magic session, because a second
# GDS write in one session loses the poly resistor's implant layer.
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw_cell.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && CELL=$* $(MAGIC) $(CURDIR)/layout/draw_cell.tcl < /dev/null > $*.log 2>&1 \
	    || { tail -30 $*.log; exit 1; }
	test -s $@

# The plot of the layout in doc/ is remade by hand after a layout change.
layout-plot: layout
	$(PYTHON_EXE) scripts/layout_plot.py $(BUILD)/layout/saulock_bank.gds doc/saulock_bank_layout.png

# ----------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

test: logic gates
	tclsh tests/run.tcl
	iverilog -g2012 -o $(BUILD)/logic/saulock_sar_tb.vvp tests/logic/saulock_sar_tb.sv $(RTL)
	vvp -n $(BUILD)/logic/saulock_sar_tb.vvp
	iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o $(BUILD)/logic/saulock_sar_gates_tb.vvp \
	    tests/logic/saulock_sar_tb.sv $(BUILD)/logic/saulock_sar_gates.v \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n $(BUILD)/logic/saulock_sar_gates_tb.vvp

# Each block's shortest testbench at the crossings of the ranges, the
# whole circuit at the slow, cold crossing at both band edges, and the
# second wake-up at tt. Not part of CI; the results go to doc/.
CROSSINGS := tests/crossings/saulock_crossings.toml
CROSSING_CORNERS := ss_cold_low_rc ff_hot_low_vdd ff_hot_high_rc

crossings: logic layout
	mkdir -p $(BUILD)/crossings
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
	    for bench in startup stability prescaler core; do \
	        $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --out $(BUILD)/crossings/$$bench-$$corner -j 1 \
	            > $(BUILD)/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	    done; \
	done; \
	$(SIGNOFF) sim $(CROSSINGS) wakeup --corner ss_cold_low_rc --at fin=902e6,928e6 --out $(BUILD)/crossings/wakeup-ss_cold_low_rc -j 2 \
	    > $(BUILD)/crossings/wakeup-ss_cold_low_rc.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) rewake --corner tt --out $(BUILD)/crossings/rewake-tt -j 1 \
	    > $(BUILD)/crossings/rewake-tt.log 2>&1 || status=1; \
	grep -h "^row" $(BUILD)/crossings/*.log; exit $$status

wakeup: logic
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt
	gnuplot -e "folder='$(BUILD)/signoff/saulock.sim.wakeup/spec/wakeup/tt_fin_915e6'" scripts/wakeup_plot.gp

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
