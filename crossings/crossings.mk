SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= 8

CROSSINGS_MAKEFILE := $(lastword $(MAKEFILE_LIST))
CROSSINGS_CONFIG := crossings/crossings.toml
GRID_CONFIG := crossings/grid.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_DOCS := doc
CROSSINGS_TABLES := $(PYTHON) crossings/write_tables.py --config $(GRID_CONFIG)

LOCKED_CORNERS := tt ss_cold ff_hot
CROSSING_CORNERS := ss_hot ff_hot_low_supply ff_cold tt_rc_high tt_rc_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := bias_start amp_ac amp_modes cal_edge trim_ref trim_dac calibrate recal recal_abort recal_drift
STARTUP_BENCHES := bias_start_slow bias_start_zero
TRIM_CODES := 0 127
GRID_PROCESSES := ss tt ff sf fs
GRID_SUPPLIES := 1v62 1v98
GRID_TEMPERATURES := cold=-40 hot=125
GRID_PASSIVES := low high

SWEEP_SAMPLES := 30
SWEEP_TRIM_CORNERS := ff_hot ss_cold
SWEEP_CALIBRATE_CORNERS := $(LOCKED_CORNERS)

.PHONY: crossings sweeps crossings-always

# each run is the log of one signoff sim call beside its --out folder, and RUN_ARGS_<run> holds
# the call's arguments. a missed row makes signoff exit non-zero, which must not stop the others.
$(CROSSINGS_OUT)/%.log: crossings-always
	@mkdir -p $(@D)
	@rm -rf $(CROSSINGS_OUT)/$*
	@echo '$$ $(SIGNOFF) sim $(GRID_CONFIG) $(RUN_ARGS_$*) --out $(CROSSINGS_OUT)/$*' | tee $@.part
	@$(SIGNOFF) sim $(GRID_CONFIG) $(RUN_ARGS_$*) --out $(CROSSINGS_OUT)/$* >> $@.part 2>&1 || true
	@mv $@.part $@

# crossing corners, one core for each call
$(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),\
  $(eval RUN_ARGS_crossings/$(corner)/$(bench) := $(bench) --corner $(corner) --samples 0 -j 1)\
  $(eval CROSSING_RUNS += crossings/$(corner)/$(bench))))

# start-up variants and trim codes at every corner
$(foreach corner,$(LOCKED_CORNERS) $(CROSSING_CORNERS),\
  $(foreach bench,$(STARTUP_BENCHES),\
    $(eval RUN_ARGS_crossings/$(corner)/$(bench) := $(bench) --corner $(corner) --samples 0 -j 1)\
    $(eval CROSSING_RUNS += crossings/$(corner)/$(bench)))\
  $(foreach code,$(TRIM_CODES),\
    $(eval RUN_ARGS_crossings/$(corner)/amp_ac_code_$(code) := amp_ac --corner $(corner) --at code=$(code) --samples 0 -j 1)\
    $(eval CROSSING_RUNS += crossings/$(corner)/amp_ac_code_$(code))))

# amp_ac, amp_modes and cal_edge at every combination of the extremes, the last two at the corner's own temperature
$(foreach process,$(GRID_PROCESSES),$(foreach supply,$(GRID_SUPPLIES),$(foreach temperature,$(GRID_TEMPERATURES),\
  $(foreach passives,$(GRID_PASSIVES),\
    $(eval GRID_CORNER := $(process)_$(supply)_$(firstword $(subst =, ,$(temperature)))_rc_$(passives))\
    $(eval RUN_ARGS_crossings/$(GRID_CORNER)/amp_ac := amp_ac --corner $(GRID_CORNER) --samples 0 -j 1)\
    $(eval RUN_ARGS_crossings/$(GRID_CORNER)/amp_modes := amp_modes --corner $(GRID_CORNER) --at temp=$(lastword $(subst =, ,$(temperature))) --samples 0 -j 1)\
    $(eval RUN_ARGS_crossings/$(GRID_CORNER)/cal_edge := cal_edge --corner $(GRID_CORNER) --at temp=$(lastword $(subst =, ,$(temperature))) --samples 0 -j 1)\
    $(eval CROSSING_RUNS += crossings/$(GRID_CORNER)/amp_ac crossings/$(GRID_CORNER)/amp_modes crossings/$(GRID_CORNER)/cal_edge)))))

# mismatch sweeps, all cores for each call
$(foreach corner,$(SWEEP_TRIM_CORNERS),\
  $(eval RUN_ARGS_sweeps/$(corner)/trim_dac := trim_dac --corner $(corner) --samples $(SWEEP_SAMPLES) -j $(JOBS))\
  $(eval SWEEP_RUNS += sweeps/$(corner)/trim_dac))
$(foreach corner,$(SWEEP_CALIBRATE_CORNERS),\
  $(eval RUN_ARGS_sweeps/$(corner)/calibrate := calibrate --corner $(corner) --samples $(SWEEP_SAMPLES) -j $(JOBS))\
  $(eval SWEEP_RUNS += sweeps/$(corner)/calibrate))

CROSSING_LOGS := $(CROSSING_RUNS:%=$(CROSSINGS_OUT)/%.log)
SWEEP_LOGS := $(SWEEP_RUNS:%=$(CROSSINGS_OUT)/%.log)
SWEEP_SETTINGS := $(foreach name,SWEEP_TRIM_CORNERS SWEEP_CALIBRATE_CORNERS,\
  $(if $(filter command line,$(origin $(name))),$(name)="$($(name))"))

crossings: build
	rm -rf $(CROSSINGS_OUT)/crossings
	$(MAKE) --no-print-directory -f $(CROSSINGS_MAKEFILE) -j $(JOBS) $(CROSSING_LOGS)
	$(CROSSINGS_TABLES) --kind crossings --command 'make crossings JOBS=$(JOBS)' --output $(CROSSINGS_DOCS)/crossings.md $(CROSSING_LOGS)

# the sweeps run one after another, each spread over JOBS cores
sweeps: build
	rm -rf $(CROSSINGS_OUT)/sweeps
	$(MAKE) --no-print-directory -f $(CROSSINGS_MAKEFILE) -j 1 $(SWEEP_LOGS)
	$(CROSSINGS_TABLES) --kind sweeps --command 'make sweeps JOBS=$(JOBS)$(if $(strip $(SWEEP_SETTINGS)), $(strip $(SWEEP_SETTINGS)))' --output $(CROSSINGS_DOCS)/sweeps.md $(SWEEP_LOGS)
