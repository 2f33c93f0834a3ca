FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= 2
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/ninob_cal/base
FLOW_SOURCES := rtl/ninob_cal.sv flow/config.mk flow/ninob_cal.sdc flow/post_cts.tcl flow/flow.mk
FLOW_KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# ORFS runs inside its work folder, because extraction leaves a file in the current folder.
# Yosys's abc can hang under a long TMPDIR, so it gets a short one.
# ORFS's own rules race under a parallel make, so it runs with -j1 even inside make check's -j.
FLOW_ORFS = TMPDIR=/tmp $(MAKE) --no-print-directory -j1 -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) \
	OPENROAD_EXE=$(shell command -v openroad) YOSYS_EXE=$(shell command -v yosys)

.PHONY: flow flow-clean

flow: $(FLOW_WORK)/power/cal.rpt $(FLOW_WORK)/power/done.rpt

# every run starts again from synthesis, because ORFS does not track its variables and constraints
$(FLOW_WORK)/flow.done: $(FLOW_SOURCES)
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results power flow.done)
	mkdir -p $(FLOW_WORK)
	$(FLOW_ORFS) finish
	$(FLOW_ORFS) drc
	touch $@

# switching activity of the routed netlist, with the kit's cell models
$(FLOW_WORK)/power/cal.vcd $(FLOW_WORK)/power/done.vcd &: $(FLOW_WORK)/flow.done flow/power_tb.sv
	rm -rf $(FLOW_WORK)/power
	mkdir -p $(FLOW_WORK)/power
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(FLOW_WORK)/power/power_tb.vvp -s power_tb \
		flow/power_tb.sv $(FLOW_RESULTS)/6_final.v \
		$(FLOW_KIT_VERILOG)/primitives.v $(FLOW_KIT_VERILOG)/sky130_fd_sc_hd.v
	cd $(FLOW_WORK)/power && vvp -n power_tb.vvp +window=cal && vvp -n power_tb.vvp +window=done

$(FLOW_WORK)/power/cal.rpt $(FLOW_WORK)/power/done.rpt &: $(FLOW_WORK)/power/cal.vcd $(FLOW_WORK)/power/done.vcd flow/power.tcl
	rm -f $(FLOW_WORK)/power/*.rpt
	RESULTS=$(FLOW_RESULTS) POWER=$(FLOW_WORK)/power openroad -no_init -exit -threads 1 flow/power.tcl \
		> $(FLOW_WORK)/power/power.log || { rm -f $(FLOW_WORK)/power/*.rpt; exit 1; }

flow-clean:
	rm -rf $(FLOW_WORK)
