SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/ninob.toml
FAULT_CASES := one same opposite one_12mv
FAULT_COPIES := $(FAULT_CASES:%=build/faults/ninob_fault_%.spice)
AMP_COPY := build/copies/ninob_amp_copy.spice

.PHONY: all build faults calibrate check test signoff clean

all: build calibrate

build: build/ninob_cal_cosim.so faults $(AMP_COPY) layout flow

faults: $(FAULT_COPIES)

$(FAULT_COPIES) &: scripts/write_faults.py netlist/ninob_amp.spice netlist/ninob.spice
	$(PYTHON) scripts/write_faults.py

# schematic amplifier under another name, whose devices amp_ac reads at the loop's operating point
$(AMP_COPY): netlist/ninob_amp.spice
	mkdir -p $(@D)
	{ echo "* written by make from netlist/ninob_amp.spice, renamed ninob_amp_copy"; \
	  sed -E 's/^(\.subckt|\.ends) ninob_amp( |$$)/\1 ninob_amp_copy\2/' $<; } > $@

calibrate: build
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/ninob_amp.toml
	$(SIGNOFF) run $(CONFIG)

check: build test signoff

clean:
	rm -rf build

include rtl/cal.mk
include layout/layout.mk
include crossings/crossings.mk
include doc/curves.mk
include model/model.mk
include flow/flow.mk
