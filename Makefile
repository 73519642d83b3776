# matched-strobe: benches, plots and tests
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt

.PHONY: setup lane channel segment-sweep plots test clean

setup: $(VENV)/installed build/kit/BUFx2_ASAP7_75t_R.sp

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

build/kit/BUFx2_ASAP7_75t_R.sp: bench/kit_cells.py $(VENV)/installed
	$(PYTHON) bench/kit_cells.py build/kit

# the lane at one corner, through the sign-off command's own corner set-up
lane: setup
	signoff sim signoff/slice.toml lane --corner $(CORNER)

channel: setup
	$(PYTHON) bench/channel.py build/channel

segment-sweep: setup
	signoff sim signoff/slice.toml segment --corner $(CORNER)

plots: setup
	$(PYTHON) bench/plots.py

# unit tests, then the whole sign-off
test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/slice.toml

clean:
	rm -rf build
