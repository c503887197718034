BUILD := build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/situtune.toml
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all check test clean logic logic-test logic-stuck model flow datasheet range technique headroom layout crossings offset dac-centroid wires layout-plots

# MAIN JOB
# The whole circuit at the typical corner: calibration on the transistors with the logic,
# then the bandpass at the final code.
all: logic layout model
	$(SIM) whole --corner tt

check: logic layout model test dac-centroid
	@echo "== signoff/pending"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: logic-test
	tclsh tests/run.tcl
	tclsh tests/headroom.tcl
	tclsh tests/datasheet.tcl
	tclsh tests/model_fit.tcl
	tclsh tests/decide.tcl
	tclsh tests/bench.tcl
	tclsh tests/common.tcl
	tclsh tests/model_logic.tcl
	tclsh tests/flow.tcl

clean:
	rm -rf $(BUILD)

# LAYOUT
# Each drawn leaf is one Magic script; layout/cmfb.tcl writes cmfb and cmfb_hp.

LAYOUT_BUILD := $(BUILD)/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := $(filter-out layout/draw.tcl layout/rows.tcl,$(wildcard layout/*.tcl))

layout: $(patsubst layout/%.tcl,$(LAYOUT_BUILD)/%.gds,$(LEAVES)) $(LAYOUT_BUILD)/cmfb_hp.gds \
	$(LAYOUT_BUILD)/core_wires.spice

$(LAYOUT_BUILD)/cmfb_hp.gds: $(LAYOUT_BUILD)/cmfb.gds

$(LAYOUT_BUILD)/fdccii.gds $(LAYOUT_BUILD)/shadow.gds: layout/rows.tcl

# The core's top level reads the drawn leaves of the filter.
$(LAYOUT_BUILD)/core.gds: $(addprefix $(LAYOUT_BUILD)/,fdccii.gds ota.gds cmfb.gds cmfb_hp.gds \
	capacitors.gds shadow.gds)

# WIRE LOADS
# The loads between the core's leaves come from the core's extraction. make wires renews the
# committed copy, and signoff/core.toml checks that it equals the one built here.
$(LAYOUT_BUILD)/core_wires.spice: tcl/core_wires.tcl $(LAYOUT_BUILD)/core.gds
	$(MAGIC) tcl/core_wires.tcl > $(LAYOUT_BUILD)/core_wires.log 2>&1 </dev/null
	test -f $@ || { cat $(LAYOUT_BUILD)/core_wires.log; exit 1; }

wires: $(LAYOUT_BUILD)/core_wires.spice
	cp $< spice/core_wires.spice

# Pictures of the drawn cells, committed under doc/plots
layout-plots: layout
	tclsh tcl/layout_plots.tcl

$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/draw.tcl | $(LAYOUT_BUILD)
	$(MAGIC) $< > $(LAYOUT_BUILD)/$*.log 2>&1 </dev/null
	test -f $@ || { cat $(LAYOUT_BUILD)/$*.log; exit 1; }

$(LAYOUT_BUILD):
	mkdir -p $@

# Every group of the DAC's unit devices shares the array's centre. LVS passes two units
# that trade places, so this reads the places from the drawn layout.
dac-centroid: $(LAYOUT_BUILD)/dac.gds
	$(MAGIC) tests/dac_centroid.tcl > $(LAYOUT_BUILD)/dac_centroid.log 2>&1 </dev/null
	grep '^centroid' $(LAYOUT_BUILD)/dac_centroid.log
	grep -qx 'centroid: all groups centred' $(LAYOUT_BUILD)/dac_centroid.log

# MODEL
# signoff loads the compiled model into every ngspice run ([spice] osdi).

MODEL_BUILD := $(BUILD)/model

model: $(MODEL_BUILD)/situtune_biquad.osdi

$(MODEL_BUILD)/situtune_biquad.osdi: model/situtune_biquad.va
	mkdir -p $(MODEL_BUILD)
	openvaf $< -o $@ > $(MODEL_BUILD)/openvaf.log 2>&1 || { cat $(MODEL_BUILD)/openvaf.log; exit 1; }
	test -f $@

# LOGIC

LOGIC_BUILD := $(BUILD)/logic
LOGIC_RTL := rtl/situtune_cal.sv
LOGIC_COSIM := rtl/situtune_cal_cosim.sv
IVERILOG := iverilog -g2012

logic: $(LOGIC_BUILD)/situtune_cal_cosim.so $(LOGIC_BUILD)/situtune_cal_sim.spice

$(LOGIC_BUILD):
	mkdir -p $@

# vlnggen names its output after the first argument ending in .v, and
# exits with status 0 when Verilator fails, so the library is checked.
$(LOGIC_BUILD)/situtune_cal_cosim.so: $(LOGIC_RTL) $(LOGIC_COSIM) | $(LOGIC_BUILD)
	rm -rf $@ $(LOGIC_BUILD)/situtune_cal_cosim_obj_dir
	ln -sf $(abspath $(LOGIC_COSIM)) $(LOGIC_BUILD)/situtune_cal_cosim.v
	cd $(LOGIC_BUILD) && ngspice -b vlnggen -- --top-module situtune_cal_cosim \
		situtune_cal_cosim.v $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	test -f $@ || { cat $(LOGIC_BUILD)/vlnggen.log; exit 1; }

$(LOGIC_BUILD)/situtune_cal_sim.spice: $(LOGIC_BUILD)/situtune_cal_cosim.so
	printf '.model situtune_cal_sim d_cosim simulation="%s" delay=0.1n\n' $(abspath $<) > $@

$(LOGIC_BUILD)/%.vvp: tests/logic/%.sv $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) -o $@ $(LOGIC_RTL) $<

logic-test: $(LOGIC_BUILD)/tb_situtune_cal.vvp
	vvp -n $< | tee $(LOGIC_BUILD)/tb_situtune_cal.log
	tail -n 1 $(LOGIC_BUILD)/tb_situtune_cal.log | grep -qx '[0-9]* passed, 0 failed'

logic-stuck: $(LOGIC_BUILD)/tb_cal_stuck.vvp
	vvp -n $< > $(LOGIC_BUILD)/tb_cal_stuck.log
	tclsh tests/logic/record_stuck.tcl $(LOGIC_BUILD)/tb_cal_stuck.log doc/runs/logic_stuck.md "make logic-stuck"

# FLOW
# The logic through the kit's OpenROAD flow by hand, the same run as the flow bench. The
# flow's make reuses what it finds in its work folder, so that is emptied first.

FLOW_BUILD := $(BUILD)/flow

flow:
	rm -rf $(FLOW_BUILD)
	tclsh flow/run.tcl $(FLOW_BUILD)

# DATASHEET
# RUN is a signoff run's folder, RUN_NAME the words that name that run in the datasheet.

RUN ?= $(BUILD)/signoff/situtune
RUN_NAME ?= signoff run in $(RUN)

datasheet:
	tclsh tcl/datasheet.tcl $(RUN) "$(RUN_NAME)"

# RECORDED RUNS

RUNS_BUILD := $(BUILD)/runs

$(RUNS_BUILD):
	mkdir -p $@

range: | $(RUNS_BUILD)
	rm -f $(RUNS_BUILD)/range.txt
	-for corner in $(CORNERS); do $(SIM) range --corner $$corner >> $(RUNS_BUILD)/range.txt; done
	tclsh tcl/record.tcl --title "Bandpass f0 at the ends of the code range" --command "make range" \
		--output doc/runs/range.md $(RUNS_BUILD)/range.txt

# record.tcl judges the run itself and fails on a failed corner, so the sim line may fail
# without stopping make.
headroom: | $(RUNS_BUILD)
	-$(SIM) headroom --corner ss_cold --schematic > $(RUNS_BUILD)/headroom.txt
	tclsh tcl/record.tcl --title "Headroom at ss_cold and 1.62 V" --command "make headroom" \
		--include $(BUILD)/signoff/situtune.sim.headroom/spec/headroom/ss_cold/worst.md \
		--output doc/runs/headroom.md $(RUNS_BUILD)/headroom.txt

technique: | $(RUNS_BUILD)
	$(SIM) technique --corner tt --schematic > $(RUNS_BUILD)/technique.txt
	tclsh tcl/record.tcl --title "Bandpass at three servo settings of A" --command "make technique" \
		--output doc/runs/technique.md $(RUNS_BUILD)/technique.txt
	tclsh tcl/plot.tcl $(BUILD)/signoff/situtune.sim.technique/spec/technique/tt doc/plots/technique.png

# The oscillation's offset split one cause at a time, at tt and at the two crossings of
# signoff/crossings.toml.
OFFSET_ABOUT := Each diagnosis copy of the core replaces one cause by an ideal element: \
	ideal_follower an ideal summer for the follower, ideal_d an ideal copy of the shadow's gain \
	on the follower's d inputs, both_ideal both. f0 is the bandpass peak of each copy and \
	flinear the zero-phase frequency of its calibration loop cut at the follower's d inputs. \
	A share is what its copy takes off the small-signal offset of the circuit as drawn, the \
	peak and loop shifts are how far the copy moves f0 and flinear, share_rest_linear is what \
	both_ideal keeps (the integrators' excess phase and output conductance), and \
	share_large_signal is the oscillation of the circuit as drawn against its flinear.

offset: layout model logic | $(RUNS_BUILD)
	-$(SIM) offset --corner tt > $(RUNS_BUILD)/offset.txt
	-signoff sim signoff/crossings.toml offset --corner ss_low_rc_hot,ff_high_rc_hot -j 2 >> $(RUNS_BUILD)/offset.txt
	tclsh tcl/record.tcl --title "Split of the oscillation's offset from the bandpass f0" --command "make offset" \
		--about "$(OFFSET_ABOUT)" --output doc/runs/offset.md $(RUNS_BUILD)/offset.txt

# Each drawn leaf's own bench at four crossings of the ranges, and the filter's whole, osc,
# startup and limiter benches at all sixteen (about 6 CPU hours, eight runs at once).
crossings: layout model logic | $(RUNS_BUILD)
	-tclsh tcl/crossings.tcl $(RUNS_BUILD)/crossings.txt $(RUNS_BUILD)/crossings_summary.md 8
	tclsh tcl/record.tcl --title "Drawn leaves and the filter at the crossings of the ranges" --command "make crossings" \
		--include $(RUNS_BUILD)/crossings_summary.md --output doc/runs/crossings.md $(RUNS_BUILD)/crossings.txt
