# ==============================================================================
# Makefile             Build, characterisation and tests of dhoflf
# ==============================================================================

CONFIG   := signoff/dhoflf.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV     := build/venv
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BENCHES  := compression model drift loop trim noise function wakeup rewake supply thd startup inplace bias
CORNERS  := tt slow_cold slow_hot fast_cold fast_hot

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all characterise late-bias rewake predistort layout model model-sweeps model-noise model-thd test unit signoff design clean

all: characterise

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Typical-corner characterisation of the whole filter
# ------------------------------------------------------------------------------

# Every bench runs at tt, and at slow_cold where its rows are held there only,
# even when an earlier one misses a row; up to JOBS benches run side by side,
# each in its own run folder with one ngspice thread. A bench whose only row is
# held on mismatch samples runs its ten fixed-seed samples. The table gathers
# the row lines of signoff sim; a miss or a failed run gives the exit status at
# the end.
SLOW_COLD_ONLY := compression bias
SAMPLED_ONLY   := bias
JOBS ?= $(shell nproc)

characterise: $(VENV)/ready layout model
	python3 design/flf.py
	rm -rf build/characterise
	mkdir -p build/characterise
	printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I BENCH sh -c '\
	    corner=tt; \
	    case " $(SLOW_COLD_ONLY) " in *" BENCH "*) corner=slow_cold;; esac; \
	    samples=0; \
	    case " $(SAMPLED_ONLY) " in *" BENCH "*) samples=10;; esac; \
	    signoff sim $(CONFIG) BENCH --corner $$corner --samples $$samples \
	        > build/characterise/BENCH.log 2>&1; \
	    echo $$? > build/characterise/BENCH.status' || true
	status=0; \
	for bench in $(BENCHES); do \
	    cat build/characterise/$$bench.log; \
	    [ "$$(cat build/characterise/$$bench.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== rows of the whole filter, integrator 1 extracted"; \
	python3 doc/tables.py --characterise build/characterise || status=1; \
	exit $$status

# wake-up with the bias of OTA1 held off 5 us, recorded outside sign-off
late-bias: $(VENV)/ready
	signoff sim $(CONFIG) wakeup --corner tt --samples 0
	python3 bench/late_bias.py

# wake-up after 2 us of power-down from a settled state, against the wakeup bench
rewake: $(VENV)/ready layout
	signoff sim $(CONFIG) wakeup rewake --corner tt,slow_cold --samples 0

# in-place OTA figures at every corner, then the predistortion to draw
predistort: $(VENV)/ready
	python3 design/collect_inplace.py
	python3 design/flf.py

# ------------------------------------------------------------------------------
# Layout of the drawn core
# ------------------------------------------------------------------------------

layout: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.py netlist/integ1.sp netlist/ota1.sp netlist/cmfb1.sp \
                         netlist/tune_cap.sp netlist/reset_switch.sp
	$(KLAYOUT_PYTHON) layout/integ1.py

# ------------------------------------------------------------------------------
# Verilog-A model of the filter
# ------------------------------------------------------------------------------

model: build/model/dhoflf_model.osdi

build/model/dhoflf_model.osdi: model/dhoflf_model.va
	mkdir -p build/model
	openvaf $< -o $@

# the model bench at every corner outside sign-off: every code and the wake-up
# at every code; each run's printed figures are kept in build/sweeps
model-sweeps: $(VENV)/ready layout model
	mkdir -p build/sweeps
	status=0; \
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 \
	        > build/sweeps/model_$$corner.log 2>&1 || status=1; \
	    grep -h "^model $$corner" build/sweeps/model_$$corner.log || status=1; \
	    cp build/signoff/dhoflf.sim.model/spec/model/$$corner/command.log \
	        build/sweeps/model_$$corner.figures || status=1; \
	done; \
	exit $$status

# noise spectrum and THD sweeps of the model at every corner. Each corner's
# model bench leaves the corner header, the cells and its fitted parameters in
# its run folder, and bench/model_runs.py takes them into a folder of its own. A
# missed row of the model bench fails the target but leaves the runs to go on.
MODEL_RUNS := build/signoff/dhoflf.sim.model/spec/model

model-noise model-thd: model-%: $(VENV)/ready layout model
	mkdir -p build/sweeps
	status=0; \
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 \
	        > build/sweeps/model_$*_$$corner.bench.log 2>&1 || status=1; \
	    folder=$(abspath $(MODEL_RUNS))/$$corner; \
	    [ -f $$folder/header.spice ] || { echo "$$corner: no model run folder"; status=1; continue; }; \
	    SIGNOFF_DIR=$(abspath build/sweeps/model_$*)/$$corner \
	    SIGNOFF_HEADER=$$folder/header.spice SIGNOFF_NETLIST=$$folder/cells.spice \
	        python3 bench/model_runs.py --fit $$folder --runs $* \
	        > build/sweeps/model_$*_$$corner.log 2>&1 || status=1; \
	    echo "== model $* $$corner"; cat build/sweeps/model_$*_$$corner.log; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff

unit: $(VENV)/ready
	python3 -m pytest -q

signoff: $(VENV)/ready layout model
	for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
