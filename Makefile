CORNER ?= typ
JOBS ?= 8

.PHONY: stage test tables stimulus signoff sim layout layout-plot extract couplings \
	model-binary gcal gcal-seeds cal-bench cal-reset flow model-plots plate-study

# MAIN JOB
stage: extract
	signoff sim signoff/stage.toml stage_ramp --corner $(CORNER) -j 1

# TESTS
test:
	python3 -c "import pytest, numpy" 2>/dev/null || python3 -m pip install -q pytest numpy
	python3 -m pytest -q

# GENERATED INPUTS
tables:
	cd design && python3 mos_tables.py && python3 gate_delays.py

stimulus:
	python3 benches/stimulus.py
	python3 benches/sine_stimulus.py

# LAYOUT
# The kit's PCells load in the EDA Python, which has the klayout module.
PYTHON_EXE ?= /opt/eda/bin/python3

layout:
	$(PYTHON_EXE) -c "import gdstk" 2>/dev/null || $(PYTHON_EXE) -m pip install -q gdstk
	$(PYTHON_EXE) layout/mdac_core.py

extract: layout
	signoff extract layout/extract.toml mdac_core
	python3 layout/merge_fingers.py build/extracted/mdac_core.spice build/extracted/mdac_core_merged.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/mdac_core.gds doc/mdac_core_layout.png

# Each summing-node coupling of the extracted core against its mirror.
couplings: extract
	python3 layout/couplings.py

# MODEL AND CALIBRATION LOGIC
# The model binary is built once under a lock, so parallel benches can share it.
model-binary:
	model/build.sh

gcal:
	model/gcal.sh 1

gcal-seeds:
	model/gcal.sh 30

cal-bench:
	tb/cal_bench.sh

cal-reset:
	tb/cal_reset.sh

flow:
	flow/run.sh build/flow

# The spectrum after calibration and g_cal converging, from the typ parameters of the last sign-off run.
PARAMETERS ?= build/signoff/stage/spec/model/typ/parameters.txt
PLOT_TITLE ?= model, parameters of the sign-off run at typ, seed 1

model-plots: model-binary
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	mkdir -p build/plots
	python3 model/bench.py --record build/plots --parameters $(PARAMETERS) --seed 1 --trace
	python3 doc/plot_model.py build/plots --title "$(PLOT_TITLE)"

# PLATE STUDIES
# The comparator plates' time constant and pedestal over the input range at every corner, and the strobe
# against the plate switches' turn-off in a whole-stage run at the two cold corners. Not run by CI.
plate-study: extract
	for corner in typ slow_hot slow_cold fast_cold; do \
		signoff sim design/plate_study/plate_study.toml plate_tracking --corner $$corner -j 1 --out build/plate_study/tracking_$$corner || exit 1; \
	done
	for corner in slow_cold fast_cold; do \
		signoff sim design/plate_study/plate_study.toml strobe_timing --corner $$corner -j 1 --out build/plate_study/strobe_$$corner || exit 1; \
	done

# SIGN-OFF
signoff: extract
	signoff run signoff/mdac_core.toml -j $(JOBS)
	signoff run signoff/stage.toml -j $(JOBS)

sim: extract
	signoff sim signoff/stage.toml $(BENCH) --corner $(CORNER) -j 1
