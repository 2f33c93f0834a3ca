SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= 8

CURVES_CONFIG ?= signoff/ninob.toml
CURVES_CORNERS := tt,ss_cold,ff_hot
CURVES_BENCHES := amp_ac trim_dac amp_noise
CURVES_OUT := build/curves
CURVES_SWEEPS := build/crossings/sweeps
CURVES_DOCS := doc/curves
CURVES_PLOT := $(PYTHON) scripts/plot_curves.py --runs $(CURVES_OUT) --sweeps $(CURVES_SWEEPS) --output $(CURVES_DOCS)

.PHONY: curves curves-blocks curves-calibration curves-recalibration curves-python

# every run simulates the drawn blocks' reduced extractions, which $(ANALOG) builds
curves: curves-blocks curves-calibration curves-recalibration

curves-python:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# the sweeps take about an hour on 8 cores, so they are read from make sweeps and never rerun here.
# --samples 0 keeps trim_dac at its nominal devices; its mismatch row would add 15 runs that no curve uses.
curves-blocks: $(ANALOG) curves-python
	@test -d $(CURVES_SWEEPS) || { echo "curves: $(CURVES_SWEEPS) is missing, run make sweeps first" >&2; exit 1; }
	for bench in $(CURVES_BENCHES); do \
	  $(SIGNOFF) sim $(CURVES_CONFIG) $$bench --corner $(CURVES_CORNERS) --samples 0 -j $(JOBS) --out $(CURVES_OUT)/$$bench || exit 1; \
	done
	$(CURVES_PLOT) loop_gain trim_codes offset_samples noise

curves-calibration: $(ANALOG) curves-python
	$(SIGNOFF) sim $(CURVES_CONFIG) model --corner tt --out $(CURVES_OUT)/model
	$(CURVES_PLOT) calibration

curves-recalibration: $(ANALOG) curves-python
	$(SIGNOFF) sim $(CURVES_CONFIG) recal --corner tt --out $(CURVES_OUT)/recal
	$(SIGNOFF) sim $(CURVES_CONFIG) recal_abort --corner tt --out $(CURVES_OUT)/recal_abort
	$(CURVES_PLOT) recalibration
