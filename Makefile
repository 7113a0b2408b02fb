# ----------------------------------------------------------------------
# Makefile  build, test and sign-off of saulock
# ----------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/saulock.toml
RTL     := rtl/saulock_sar.sv
BUILD   := build

.PHONY: all logic gates layout extracted layout-plot results test crossings wakeup latecarrier \
        model-params modelfault model-amplitudes weakest powerup \
        datasheet-plots noise modulation flow signoff clean

all: logic gates layout extracted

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

# The logic through the stock OpenROAD flow, with its slack, rule checks
# and power, as the flow testbench of sign-off runs it.
flow:
	$(SIGNOFF) sim $(CONFIG) flow --out $(BUILD)/flow -j 1

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN  := saulock_bank saulock_osc saulock_slicer

layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/saulock_core.gds

# Each subcell is drawn alone in its own Magic session, because a second
# GDS write in one session loses the poly resistor's implant layer.
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw_cell.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && CELL=$* $(MAGIC) $(CURDIR)/layout/draw_cell.tcl < /dev/null > $*.log 2>&1 \
	    || { tail -30 $*.log; exit 1; }
	test -s $@

# The core draws its three subcells again in its own session and writes
# one GDS holding them all.
$(BUILD)/layout/saulock_core.gds: layout/saulock_core.tcl $(DRAWN:%=layout/%.tcl)
	mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) $(CURDIR)/layout/saulock_core.tcl < /dev/null > saulock_core.log 2>&1 \
	    || { tail -30 saulock_core.log; exit 1; }
	test -s $@

# The core's extracted netlist that every run simulates: Magic's C-only
# extraction through signoff, with each set of parallel fingers merged
# into one instance. The bank's units keep one switch each.
extracted: $(BUILD)/layout/saulock_core_merged.spice

$(BUILD)/layout/saulock_core_merged.spice: $(BUILD)/layout/saulock_core.gds scripts/merge_fingers.tcl layout/extract.toml \
        $(wildcard cells/saulock_core.spice cells/saulock_osc.spice cells/saulock_bank.spice cells/saulock_slicer.spice)
	$(SIGNOFF) extract layout/extract.toml saulock_core
	tclsh scripts/merge_fingers.tcl $(BUILD)/extracted/saulock_core.spice $@ 'xbank_*'

# The plot of the layout in doc/ is remade by hand after a layout change.
layout-plot: layout
	$(PYTHON_EXE) scripts/layout_plot.py $(BUILD)/layout/saulock_bank.gds doc/saulock_bank_layout.png
	$(PYTHON_EXE) scripts/layout_plot.py $(BUILD)/layout/saulock_core.gds doc/saulock_core_layout.png

# ----------------------------------------------------------------------
# Results table of the last sign-off run, every row at every corner
# ----------------------------------------------------------------------

# RUN names the run in the table's first line, for example
# make results RUN="the clean-clone CI run of commit abc1234".
RUN ?= the last signoff run in build/
results:
	tclsh scripts/results_table.tcl $(CONFIG) $(BUILD)/signoff/saulock/spec "$(RUN)" > $(BUILD)/results.md
	tclsh scripts/results_table.tcl $(CONFIG) $(BUILD)/signoff/saulock/spec "$(RUN)" rst > $(BUILD)/results_table.rst
	mv $(BUILD)/results.md doc/results.md
	mv $(BUILD)/results_table.rst doc/results_table.rst

# ----------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

test: logic gates
	tclsh tests/run.tcl
	iverilog -g2012 -DEXIT_ON_FAILURE -o $(BUILD)/logic/saulock_logic_bench.vvp tests/logic/saulock_logic_bench.sv model/saulock_model.sv $(RTL)
	vvp -n $(BUILD)/logic/saulock_logic_bench.vvp
	iverilog -g2012 -DEXIT_ON_FAILURE -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o $(BUILD)/logic/saulock_logic_bench_gates.vvp \
	    tests/logic/saulock_logic_bench.sv model/saulock_model.sv $(BUILD)/logic/saulock_sar_gates.v \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n $(BUILD)/logic/saulock_logic_bench_gates.vvp

# Each block's shortest testbench and the calibration at both band
# edges at the crossings of the ranges, the whole circuit at the slow,
# cold crossing at both band edges, and the second wake-up at tt. Not
# part of CI; the results go to doc/.
CROSSINGS := tests/crossings/saulock_crossings.toml
CROSSING_CORNERS := ss_cold_low_rc ff_hot_low_vdd ff_hot_high_rc

crossings: logic layout extracted
	mkdir -p $(BUILD)/crossings
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
	    for bench in startup stability prescaler core; do \
	        $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --out $(BUILD)/crossings/$$bench-$$corner -j 1 \
	            > $(BUILD)/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	    done; \
	done; \
	for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS) calibration --corner $$corner --at fin=902e6,928e6 --samples 0 \
	        --out $(BUILD)/crossings/calibration-$$corner -j 2 \
	        > $(BUILD)/crossings/calibration-$$corner.log 2>&1 || status=1; \
	done; \
	$(SIGNOFF) sim $(CROSSINGS) wakeup --corner ss_cold_low_rc --at fin=902e6,928e6 --out $(BUILD)/crossings/wakeup-ss_cold_low_rc -j 2 \
	    > $(BUILD)/crossings/wakeup-ss_cold_low_rc.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) rewake --corner tt --out $(BUILD)/crossings/rewake-tt -j 1 \
	    > $(BUILD)/crossings/rewake-tt.log 2>&1 || status=1; \
	grep -h "^row" $(BUILD)/crossings/*.log; exit $$status

# One wake-up at tt and 915 MHz, plotted. Every row of the wakeup
# testbench is set to 915 MHz and 150 mV, so that all share one run.
WAKEUP_RUN := $(BUILD)/wakeup

wakeup: logic extracted
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt --at fin=915e6 --at vin=0.15 --out $(WAKEUP_RUN) -j 1
	folders=$$(ls -d $(WAKEUP_RUN)/spec/wakeup/tt*/); \
	test $$(echo $$folders | wc -w) -eq 1 || { echo "expected one wake-up run, found: $$folders"; exit 1; }; \
	gnuplot -e "folder='$$folders'" scripts/wakeup_plot.gp

# The whole circuit at tt with a 928 MHz carrier that starts at 400 ns,
# inside the second step of a search that runs from en, judged from the
# carrier's start. Not part of CI; the result goes to doc/no_carrier.rst.
latecarrier: logic extracted
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt --at fin=928e6 --at vin=0.15 --at carrier_start=400e-9 \
	    --out $(BUILD)/latecarrier -j 1

# The whole circuit with en tied high through a 10 ns supply ramp at tt
# and ff, beside the sign-off rows at ss. The corners run side by side.
# Not part of CI; the results go to doc/power_up.rst.
powerup: logic extracted
	mkdir -p $(BUILD)/powerup
	for corner in tt ff; do \
	    ( $(SIGNOFF) sim $(CONFIG) powerup --corner $$corner --at fin=915e6 --out $(BUILD)/powerup/$$corner -j 1 \
	          > $(BUILD)/powerup/$$corner.log 2>&1; echo $$? > $(BUILD)/powerup/$$corner.status ) & \
	done; wait
	grep -h "^row\|^powerup" $(BUILD)/powerup/tt.log $(BUILD)/powerup/ff.log
	grep -h "wakeup_ns\|cal_done_ns\|final_code\|supply_ready_ns" $(BUILD)/powerup/*/spec/powerup/*/command.log
	test "$$(cat $(BUILD)/powerup/tt.status $(BUILD)/powerup/ff.status | tr -d '\n')" = 00

# The weakest carrier that calibrates and locks at 915 MHz, at each
# corner: the wake-up testbench at every carrier peak of WEAK_LEVELS,
# each run judged alone (locked: lock error within 0.1% and no slip),
# with cal_done at the end and the search's windows. Every level runs,
# below a failure too, up to WEAK_JOBS at once. Not part of CI; the
# results go to doc/.
WEAK_LEVELS := 0.07 0.05 0.035 0.025 0.018 0.012
WEAK_JOBS   ?= 8

weakest: logic extracted
	mkdir -p $(BUILD)/weakest
	for corner in tt ss ff; do for vin in $(WEAK_LEVELS); do echo $$corner $$vin; done; done | \
	    xargs -P $(WEAK_JOBS) -L 1 sh -c '$(SIGNOFF) sim $(CONFIG) wakeup --corner $$0 --at fin=915e6 --at vin=$$1 \
	        --out $(BUILD)/weakest/$$0-$$1 -j 1 > $(BUILD)/weakest/$$0-$$1.log 2>&1; true'
	status=0; \
	for corner in tt ss ff; do \
	    for vin in $(WEAK_LEVELS); do \
	        log=$$(ls $(BUILD)/weakest/$$corner-$$vin/spec/wakeup/*vin_$$vin*/command.log 2>/dev/null | head -1); \
	        error=$$(sed -n 's/^lock_error_pct = //p' $$log 2>/dev/null); \
	        slips=$$(sed -n 's/^slips = //p' $$log 2>/dev/null); \
	        code=$$(sed -n 's/^final_code = //p' $$log 2>/dev/null); \
	        done_ns=$$(sed -n 's/^cal_done_ns = //p' $$log 2>/dev/null); \
	        windows=$$(grep -c '^window' $$log 2>/dev/null); \
	        if [ -z "$$error" ]; then \
	            echo "$$corner $$vin V: run failed, see $(BUILD)/weakest/$$corner-$$vin.log"; status=1; \
	        elif [ "$$slips" = 0 ] && awk "BEGIN { exit !($$error <= 0.1) }"; then \
	            echo "$$corner $$vin V: locked, code $$code, lock error $$error %, cal_done $$done_ns ns, $$windows windows"; \
	        else \
	            echo "$$corner $$vin V: not locked, code $$code, lock error $$error %, slips $$slips, cal_done $$done_ns ns, $$windows windows"; \
	        fi; \
	    done; \
	done > $(BUILD)/weakest/summary.txt; \
	cat $(BUILD)/weakest/summary.txt; exit $$status

# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

# The committed parameter files of the model, taken from the model
# testbench's runs of the last sign-off (make model-params RUN_DIR=...).
RUN_DIR ?= $(BUILD)/signoff/saulock
model-params:
	for corner in tt ss ff; do \
	    file=$$(ls $(RUN_DIR)/spec/model/$$corner*/saulock_model.txt) || exit 1; \
	    test $$(echo $$file | wc -w) -eq 1 || { echo "expected one model run at $$corner: $$file"; exit 1; }; \
	    cp $$file model/params/saulock_$$corner.txt; \
	done

# The lock term of the model rebuilt at tt from a lock-range run, with the
# other terms from model/params, and the channel sweep. Fails when a
# channel fails; the planted circuit fault of the model runs this.
MODELFAULT_RUN := $(BUILD)/modelfault

modelfault: logic extracted
	MODEL_TERMS=lock $(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODELFAULT_RUN) -j 1 \
	    > $(MODELFAULT_RUN).log 2>&1 || true
	@failed=$$(sed -n 's/^model tt:.*channels_failed=\([0-9][0-9]*\).*/\1/p' $(MODELFAULT_RUN).log); \
	grep -h '^lock edge\|^channel\|^sweep' $(MODELFAULT_RUN)/spec/model/*/command.log || true; \
	if [ -z "$$failed" ]; then tail -20 $(MODELFAULT_RUN).log; echo "model sweep: no channel count"; exit 1; fi; \
	if [ "$$failed" -ne 0 ]; then echo "model sweep: $$failed channels failed"; exit 1; fi; \
	echo "model sweep: every channel calibrated and locked"

# The sweep at carrier peaks of 100 and 200 mV, each with its own lock
# term, at every corner. Not part of CI; the results go to doc/.
AMPLITUDES := 0.1 0.2

model-amplitudes: logic extracted
	mkdir -p $(BUILD)/amplitudes
	status=0; \
	for vin in $(AMPLITUDES); do \
	    for corner in tt ss ff; do \
	        MODEL_TERMS=lock $(SIGNOFF) sim $(CONFIG) model --corner $$corner --at vin=$$vin \
	            --out $(BUILD)/amplitudes/$$corner-$$vin -j 1 > $(BUILD)/amplitudes/$$corner-$$vin.log 2>&1; \
	        log=$$(ls $(BUILD)/amplitudes/$$corner-$$vin/spec/model/*/command.log) || status=1; \
	        grep -q '^channels_failed = 0$$' $$log || status=1; \
	        grep -h '^lock_pct\|^sweep\|^channels_failed' $$log | sed "s/^/$$corner $$vin V: /"; \
	    done; \
	done; exit $$status

# ----------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------

# The data files in doc/data/ and the curves in doc/, from the model and
# lockrange runs in RUN_DIR and the runs of make model-amplitudes in
# AMPLITUDE_DIR. RUN and AMP_RUN name the two runs in every data file
# and on every curve, for example make datasheet-plots
# RUN="clean-clone CI run of commit abc1234"
# AMP_RUN="make model-amplitudes at commit abc1234". A missing file, an
# unread line or a run named by no commit stops the target.
AMPLITUDE_DIR ?= $(BUILD)/amplitudes
AMP_RUN ?= the last make model-amplitudes in build/

datasheet-plots:
	tclsh scripts/datasheet_data.tcl $(RUN_DIR) $(AMPLITUDE_DIR) "$(RUN)" "$(AMP_RUN)" doc/data
	gnuplot -e "folder='doc/data'; output='doc'" scripts/datasheet_plots.gp

# The slicers' input-referred noise and added jitter at every corner,
# estimated with .noise. Not part of CI; the results go to doc/.
RECORDS       := tests/records/saulock_records.toml
NOISE_FIGURES := rf_slicer_noise_uv rf_slicer_density_1mhz_nv rf_slicer_density_100mhz_nv \
                 rf_slicer_resistor_uv rf_slicer_jitter_fs \
                 osc_slicer_noise_uv osc_slicer_density_1mhz_nv osc_slicer_density_100mhz_nv \
                 osc_slicer_resistor_uv osc_slicer_jitter_fs

noise:
	mkdir -p $(BUILD)/noise
	status=0; \
	for corner in tt ss ff; do \
	    $(SIGNOFF) sim $(RECORDS) noise --corner $$corner --out $(BUILD)/noise/$$corner -j 1 \
	        > $(BUILD)/noise/$$corner.log 2>&1 || status=1; \
	    log=$$(ls $(BUILD)/noise/$$corner/spec/noise/*/run.log) || { status=1; continue; }; \
	    test $$(echo $$log | wc -w) -eq 1 || { echo "expected one noise run at $$corner: $$log"; status=1; continue; }; \
	    for figure in $(NOISE_FIGURES); do \
	        grep -q "^$$figure = [-+0-9.eE]*[0-9]$$" $$log || { echo "$$corner: no $$figure"; status=1; }; \
	    done; \
	    grep -h '^[a-z]*_slicer_[a-z0-9_]* = ' $$log | sed "s/^/$$corner: /"; \
	done; exit $$status

# The whole circuit through a carrier lowered to 20% or switched off for
# 2 us at 915 MHz, and off for 1 us from 902 to 928 MHz, at every
# corner, all nine runs side by side. Not part of CI; the runs go to
# build/modulation/CASE-CORNER and the results to doc/.
MODULATION_CASES   := depth80 depth100 channel
MODULATION_FIGURES := final_code cal_done_ns cal_done_held locked_before period_max_ratio period_min_ratio \
                      pulse_min_ratio low_mhz low_error_pct relock_ns lock_error_pct slips

modulation: logic extracted
	mkdir -p $(BUILD)/modulation
	for corner in tt ss ff; do \
	    for case in $(MODULATION_CASES); do \
	        case $$case in \
	            depth80)  at="--at fin=915e6 --at depth=0.8" ;; \
	            depth100) at="--at fin=915e6 --at depth=1" ;; \
	            channel)  at="--at fin=902e6 --at hop=928e6 --at low_time=1e-6 --at depth=1" ;; \
	        esac; \
	        out=$(BUILD)/modulation/$$case-$$corner; \
	        ( $(SIGNOFF) sim $(RECORDS) modulation --corner $$corner $$at --out $$out -j 1 > $$out.log 2>&1; \
	          echo $$? > $$out.status ) & \
	    done; \
	done; wait
	status=0; \
	for corner in tt ss ff; do \
	    for case in $(MODULATION_CASES); do \
	        out=$(BUILD)/modulation/$$case-$$corner; \
	        test "$$(cat $$out.status)" = 0 || { echo "$$corner $$case: signoff sim failed, see $$out.log"; status=1; }; \
	        log=$$(ls $$out/spec/modulation/*/command.log) || { status=1; continue; }; \
	        test $$(echo $$log | wc -w) -eq 1 || { echo "expected one run in $$out: $$log"; status=1; continue; }; \
	        for figure in $(MODULATION_FIGURES); do \
	            grep -q "^$$figure = \([-+0-9.eE]*[0-9]\|nan\)$$" $$log || { echo "$$corner $$case: no $$figure"; status=1; }; \
	        done; \
	        grep -h '^[a-z_]* = ' $$log | sed "s/^/$$corner $$case: /"; \
	    done; \
	done; exit $$status

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
