BUILD := build

.PHONY: all test clean logic logic-test logic-stuck

all: logic

test: logic-test
	tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)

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
