# Pranull build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

PYTHON_EXE ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

.PHONY: all netlists arrays layout layout-plots test signoff model-check calibrate step oa2-noise records model-records plots clean

all: netlists arrays cosim layout $(BUILD)/extracted/output_slice_merged.spice

netlists: $(NETLISTS)

$(NETLISTS): | arrays

# Netlist each leaf cell as a subcircuit.
# xschem runs with a private HOME and memory undo, so parallel runs and an empty HOME both work.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o $(BUILD)/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# Draw each layout from its Magic script, run from the build folder so that Magic's cell files stay there.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && HOME=$(XSCHEM_HOME) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@! grep -n -i 'error' $(BUILD)/layout/$*.log || { echo "Magic reported errors for $<"; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# Merge the slice's extracted fingers for the whole-chain runs.
$(BUILD)/extracted/output_slice_merged.spice: $(BUILD)/layout/output_slice.gds $(BUILD)/xschem/output_slice.spice \
  scripts/merge_fingers.py
	signoff extract signoff/oa1.toml output_slice
	python3 scripts/merge_fingers.py $(BUILD)/extracted/output_slice.spice > $@

# Plot each layout for the datasheet.
layout-plots: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) scripts/plot_layout.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png; done

# Type out the regular netlists and the segment schematic from their scripts.
arrays:
	python3 scripts/gen_arrays.py
	python3 scripts/gen_segment.py

# Sign off every configuration, then print what is still open.
signoff: all
	@passed=0; failed=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	echo "signoff: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

# Run the model's own tests first, since every model figure depends on them.
model-check:
	python3 -m unittest -v tests/model/test_pranull.py

test: model-check signoff

# Calibrate once at typical with the sensor 0.5 % out of balance.
calibrate: all
	signoff sim signoff/pranull.toml calibrate --corner tt --samples 0 --at imbalance=0.005 --at arm_a_scale=1

# Recorded runs outside the rows.
step: all
	signoff sim benches/records.toml step --corner tt

# Datasheet plots in doc/ from their own runs, outside CI. Each run keeps to three cores, and they run one
# after another. The model step comes last, so the transistor plots are drawn even when it fails.
PLOTS := $(BUILD)/plots
PLOT := python3 scripts/plot_datasheet.py --out doc

plots: all
	@echo "plots: code sweep at tt, ss_cold and ff_hot"
	signoff sim signoff/pranull.toml sweep --corner tt,ss_cold,ff_hot -j 3 --out $(PLOTS)/sweep
	$(PLOT) sweep $(PLOTS)/sweep/spec/sweep/tt $(PLOTS)/sweep/spec/sweep/ss_cold \
	  $(PLOTS)/sweep/spec/sweep/ff_hot
	@echo "plots: calibration transient at tt, d = 0.5 %"
	signoff sim signoff/pranull.toml calibrate --corner tt --samples 0 --at imbalance=0.005 --at arm_a_scale=1 --out $(PLOTS)/calibration
	$(PLOT) calibration $(PLOTS)/calibration/spec/calibrate/tt_arm_a_scale_1.0_imbalance_0.005/calibrate.txt
	@echo "plots: loop gain and output noise at tt"
	signoff sim signoff/pranull.toml stability noise --corner tt -j 2 --out $(PLOTS)/small_signal
	$(PLOT) loop-gain $(PLOTS)/small_signal/spec/stability/tt
	$(PLOT) noise $(PLOTS)/small_signal/spec/noise/tt
	@echo "plots: calibrate at tt, 5 samples, d = -1 %, 0 and +1 %"
	signoff sim signoff/pranull.toml calibrate --corner tt --samples 5 --at imbalance=-0.01,0.0,0.01 --at arm_a_scale=1 -j 3 \
	  --out $(PLOTS)/calibrate
	@echo "plots: model draws at tt and their residual histogram"
	signoff sim signoff/pranull.toml model --corner tt --out $(PLOTS)/model
	$(PLOT) residual $(PLOTS)/model/spec/model/tt $(PLOTS)/calibrate/spec/calibrate

oa2-noise: all
	for corner in tt ss_cold ff_hot; do signoff sim benches/records.toml oa2_noise --corner $$corner; done

# Runs for doc/records.md, outside CI. Each command keeps to three cores, and they run one after another.
RECORDS := build/signoff/records
CROSSINGS := ss_cold_low_passives,ff_low_supply,ff_hot_high_passives
CAL_IMBALANCES := 0.0066,0.0068,0.007,0.0072,0.0074,0.0076,0.0078

records: all
	signoff sim benches/records.toml mirror --corner tt,ss_cold,ff_hot,$(CROSSINGS) -j 3 --out $(RECORDS)/mirror
	signoff sim benches/records.toml oa1_open_loop oa2_open_loop --corner $(CROSSINGS) -j 3 --out $(RECORDS)/open_loop
	signoff sim benches/records.toml oa1_offset oa2_offset comparator_offset --corner $(CROSSINGS) --samples 30 -j 3 \
	  --out $(RECORDS)/offsets
	signoff sim benches/records.toml oa1_common_mode oa2_common_mode --corner tt,ss_cold -j 2 --out $(RECORDS)/common_mode
	signoff sim benches/records.toml node_range --corner ss_cold --at imbalance=-0.01,0.0,0.007,0.01 -j 2 --out $(RECORDS)/node_range
	signoff sim benches/records.toml oa1_recovery oa2_recovery --corner tt,ss_cold,ff_hot -j 3 --out $(RECORDS)/recovery
	signoff sim benches/records.toml step --corner ss_cold --out $(RECORDS)/step_ss_cold
	signoff sim signoff/pranull.toml calibrate --corner ss_cold --samples 0 --at imbalance=$(CAL_IMBALANCES) --at arm_a_scale=1 -j 3 \
	  --out $(RECORDS)/calibrate_ss_cold
	signoff sim benches/records.toml end_codes --corner tt,ff_hot --at imbalance=-0.01,0.0,0.01 -j 3 --out $(RECORDS)/end_codes
	signoff sim benches/records.toml power_down --corner tt,ss_cold,ff_hot -j 3 --out $(RECORDS)/power_down
	signoff sim benches/records.toml slice_sink --corner tt,ss_cold,ff_hot --out $(RECORDS)/slice_sink_merged
	signoff sim benches/oa1_records.toml slice_sink --corner tt,ss_cold,ff_hot --out $(RECORDS)/slice_sink_fingers
	signoff sim benches/records.toml bias_margin --schematic --corner ss_cold --out $(RECORDS)/bias_margin
	signoff sim benches/records.toml stability --corner $(CROSSINGS) -j 3 --out $(RECORDS)/stability_crossings
	signoff sim benches/records.toml stability --corner ff_hot,ss_cold_low_passives --at cpin=2p,3p,4p,5p,10p \
	  --at code=63 -j 3 --out $(RECORDS)/stability_pin_capacitance
	signoff sim benches/records.toml stability --corner ff_hot,ss_cold_low_passives --samples 16 --at code=63 -j 3 \
	  --out $(RECORDS)/stability_mismatch

# Model records outside CI: residual against d in 0.01 % steps, full linearity and yield at each corner, and the
# model beside calibrations without mismatch at the same d.
model-records: all
	signoff sim signoff/pranull.toml model --corner tt,ss_cold,ff_hot -j 3 --out $(RECORDS)/model
	signoff sim signoff/pranull.toml calibrate --corner tt,ff_hot --samples 0 --at imbalance=-0.01,0.0,0.01 --at arm_a_scale=1 -j 3 \
	  --out $(RECORDS)/calibrate_ends
	signoff sim signoff/pranull.toml calibrate --corner ss_cold --samples 0 --at imbalance=$(CAL_IMBALANCES) --at arm_a_scale=1 -j 3 \
	  --out $(RECORDS)/calibrate_ss_cold
	python3 -m model.records $(foreach corner,tt ss_cold ff_hot,$(RECORDS)/model/spec/model/$(corner)) \
	  --calibrate $(RECORDS)/calibrate_ends $(RECORDS)/calibrate_ss_cold > $(RECORDS)/model_records.md
	cat $(RECORDS)/model_records.md

clean:
	rm -rf $(BUILD)

# Calibration logic: Icarus testbench and the d_cosim library
.PHONY: logic-bench logic-check cosim

LOGIC_RTL := rtl/pranull_cal.sv
COSIM_RTL := rtl/pranull_cal_cosim.sv $(LOGIC_RTL)
COSIM_LIB := $(BUILD)/cosim/pranull_cal_cosim.so

# The bench prints its figures and exits 0 once it has run; logic-check also insists on no failure.
logic-bench: $(LOGIC_RTL) tests/logic/pranull_cal_tb.sv
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -Wall -o $(BUILD)/logic/pranull_cal_tb.vvp $^
	vvp -n $(BUILD)/logic/pranull_cal_tb.vvp | tee $(BUILD)/logic/bench.log

logic-check: logic-bench
	@grep -q '^failures = 0$$' $(BUILD)/logic/bench.log || { echo "logic-check: the bench reported failures"; exit 1; }

cosim: $(COSIM_LIB)

# vlnggen names its output after a .v argument and writes .so for .sv sources,
# so build in an empty folder and rename. Verilator compiles with -Os, never -march=native.
$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(BUILD)/cosim
	@mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module pranull_cal_cosim $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -s $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv $(BUILD)/cosim/.so $@

# Calibration logic through the stock OpenROAD flow
.PHONY: flow

flow:
	bash scripts/run_flow.sh
