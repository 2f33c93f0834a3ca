SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/ninob.toml
FAULT_CASES := one same opposite one_12mv
FAULT_COPIES := $(FAULT_CASES:%=build/faults/ninob_fault_%.spice)
# schematic copies of the drawn blocks under other names, whose devices benches read
# at the drawn block's operating point, because extraction renumbers the devices
BLOCK_COPIES := $(foreach block,ninob_amp ninob_switch ninob_bias,build/copies/$(block)_copy.spice)

.PHONY: all build faults calibrate check test signoff clean

all: build calibrate

build: build/ninob_cal_cosim.so layout faults $(BLOCK_COPIES) flow

faults: $(FAULT_COPIES)

$(FAULT_COPIES) &: scripts/write_faults.py netlist/ninob_amp.spice netlist/ninob.spice build/extracted/ninob_amp.spice
	$(PYTHON) scripts/write_faults.py

build/extracted/ninob_amp.spice: build/layout/ninob_amp.gds netlist/ninob_amp.spice
	$(SIGNOFF) extract signoff/ninob_amp.toml ninob_amp

build/copies/%_copy.spice: netlist/%.spice
	mkdir -p $(@D)
	{ echo "* written by make from $<, renamed $*_copy"; \
	  sed -E 's/^(\.subckt|\.ends) $*( |$$)/\1 $*_copy\2/' $<; } > $@

calibrate: build
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

# the drawn blocks alone, then the whole circuit
signoff: build
	$(SIGNOFF) run signoff/ninob_amp.toml
	$(SIGNOFF) run signoff/ninob_switch.toml
	$(SIGNOFF) run signoff/ninob_latch.toml
	$(SIGNOFF) run signoff/ninob_bias.toml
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
