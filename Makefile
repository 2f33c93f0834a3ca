SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/ninob.toml
FAULT_CASES := one same opposite one_12mv
FAULT_COPIES := $(FAULT_CASES:%=build/faults/ninob_fault_%.spice)
# schematic copies of the drawn blocks under other names, whose devices benches read
# at the drawn block's operating point, because extraction renumbers the devices
BLOCK_COPIES := $(foreach block,ninob_amp ninob_switch ninob_bias,build/copies/$(block)_copy.spice)
# the drawn blocks, each from its own script in layout/
DRAWN := ninob_amp ninob_switch ninob_latch ninob_bias
REDUCED := $(DRAWN:%=build/extracted/%_reduced.spice)

.PHONY: all build faults calibrate check test signoff clean

all: build calibrate

# what the benches simulate; the controller's flow is built beside the drawn blocks' sign-off
ANALOG := build/ninob_cal_cosim.so layout $(REDUCED) faults $(BLOCK_COPIES)

build: $(ANALOG) flow

faults: $(FAULT_COPIES)

$(FAULT_COPIES) &: scripts/write_faults.py netlist/ninob_amp.spice netlist/ninob.spice build/extracted/ninob_amp_reduced.spice
	$(PYTHON) scripts/write_faults.py

# the drawn blocks' extractions, each with its fingers merged for the benches
build/extracted/%.spice: build/layout/%.gds netlist/%.spice
	$(SIGNOFF) extract signoff/$*.toml $*

build/extracted/%_reduced.spice: build/extracted/%.spice scripts/reduce_extracted.py
	$(PYTHON) scripts/reduce_extracted.py $< $@

build/copies/%_copy.spice: netlist/%.spice
	mkdir -p $(@D)
	{ echo "* written by make from $<, renamed $*_copy"; \
	  sed -E 's/^(\.subckt|\.ends) $*( |$$)/\1 $*_copy\2/' $<; } > $@

calibrate: build
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

# the drawn blocks alone and the controller's flow side by side, then the whole circuit.
# the three small blocks each run one simulation on one core and the flow takes two, so
# they fit beside the amplifier's configuration. each log is printed whole when it ends.
BLOCK_CONFIGS := ninob_amp ninob_switch ninob_latch ninob_bias

signoff: $(ANALOG)
	$(MAKE) --no-print-directory -j $(words flow $(BLOCK_CONFIGS)) --output-sync=target flow $(BLOCK_CONFIGS:%=signoff-%)
	$(SIGNOFF) run $(CONFIG)

.PHONY: $(BLOCK_CONFIGS:%=signoff-%)
$(BLOCK_CONFIGS:%=signoff-%): signoff-%:
	$(SIGNOFF) run signoff/$*.toml

check: test signoff

clean:
	rm -rf build

include rtl/cal.mk
include layout/layout.mk
include crossings/crossings.mk
include doc/curves.mk
include model/model.mk
include flow/flow.mk
