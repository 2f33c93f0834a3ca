MODEL_SOURCES := model/ninob_model.sv tb/ninob_search_tb.sv rtl/ninob_cal.sv
MODEL_WORK := build/model
MODEL_PARAMETERS ?= tests/cases/model_tt
MODEL_RUN := build/model_parameters/spec/model/tt

.PHONY: model logic model-parameters

# the model alone at the parameters in MODEL_PARAMETERS, a few seconds
model: $(MODEL_WORK)/Vninob_search_tb
	cd $(MODEL_WORK) && ./Vninob_search_tb +model_params=$(CURDIR)/$(MODEL_PARAMETERS)/model_params.txt \
		+dac_offsets=$(CURDIR)/$(MODEL_PARAMETERS)/dac_offsets.txt +wave=calibration_model.txt

VERILATE = verilator --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style

$(MODEL_WORK)/Vninob_search_tb: $(MODEL_SOURCES)
	mkdir -p $(MODEL_WORK)
	$(VERILATE) --top-module ninob_search_tb -Mdir $(MODEL_WORK) $(MODEL_SOURCES)

# the bare controller's period bench, for make logic
PERIOD_SOURCES := tb/ninob_cal_period_tb.sv rtl/ninob_cal.sv

$(MODEL_WORK)/Vninob_cal_period_tb: $(PERIOD_SOURCES)
	mkdir -p $(MODEL_WORK)
	$(VERILATE) --top-module ninob_cal_period_tb -Mdir $(MODEL_WORK) $(PERIOD_SOURCES)

logic:
	sh tb/run_logic.sh

# parameters of the logic bench, from the model bench at tt
model-parameters: build/ninob_cal_cosim.so faults layout
	rm -rf build/model_parameters
	$(SIGNOFF) sim signoff/ninob.toml model --corner tt --out build/model_parameters
	mkdir -p tests/cases/model_tt
	for file in model_params.txt dac_offsets.txt; do \
		{ echo "# written by make model-parameters from the model bench at tt, $$(git rev-parse --short HEAD)"; \
		  grep -v '^#' $(MODEL_RUN)/$$file; } > tests/cases/model_tt/$$file; \
	done
