# ==============================================================================
# Makefile             Build, characterisation and tests of dhoflf
# ==============================================================================

CONFIG   := signoff/dhoflf.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV     := build/venv
BENCHES  := function wakeup startup trim noise thd supply loop drift

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all characterise late-bias predistort test unit signoff design clean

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

characterise: $(VENV)/ready
	python3 design/flf.py
	for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# wake-up with the bias of OTA1 held off 5 us, recorded outside sign-off
late-bias: $(VENV)/ready
	signoff sim $(CONFIG) wakeup --corner tt --samples 0
	python3 bench/late_bias.py

# in-place OTA figures at every corner, then the predistortion to draw
predistort: $(VENV)/ready
	python3 design/collect_inplace.py
	python3 design/flf.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff

unit: $(VENV)/ready
	python3 -m pytest -q

signoff: $(VENV)/ready
	for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
