# matched-strobe: benches, plots and tests
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: setup lane model logic channel segment-sweep step-probe code-step ibis pad-edges plots crossed-corners drift wire2 dll-sweep fault-input-swap merge-check flow test clean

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

# block runs, model and the logic's bring-up at one corner, without the transistor decks
model: setup
	signoff sim signoff/slice.toml model --corner $(CORNER)

logic: setup
	signoff sim signoff/slice.toml logic

channel: setup
	$(PYTHON) bench/channel.py build/channel

segment-sweep: setup
	signoff sim signoff/slice.toml segment --corner $(CORNER)

# the maximum steps at which the read slicers' decisions simulate at one corner
step-probe: setup
	signoff sim signoff/slice.toml step_probe --corner $(CORNER)

# a running delay line stepped across 255/256 and 511/512: the hazard the logic avoids
code-step: setup
	mkdir -p build/code_step
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > build/code_step/.spiceinit
	cd bench/testbenches && SPICE_USERINIT_DIR=$(CURDIR)/build/code_step ngspice -b code_step_tb.sp

# the driver's IBIS file: the ibis bench through signoff sim at every corner of signoff/slice.limits.toml,
# two corners at once (rewrites model/matched_strobe.ibs; the model and lane benches write their own corner's file)
ibis: setup
	$(PYTHON) bench/ibis_gen.py --parallel 2

# the driver's pad edges into the 40 ohm line at the ZQ codes of tt, ss and ff (results in doc/datasheet.rst)
pad-edges: setup
	$(PYTHON) bench/pad_edges.py

# the model's margin scan across Vref at one corner, from the logic bench's case of that corner
plots: setup
	$(PYTHON) bench/plots.py tests/cases/blocks_$(CORNER).json

# block runs and training, and the short block benches, once at each crossing of the
# specification's ranges (table in build/crossed/table.md, results in doc/datasheet.rst)
crossed-corners: setup
	$(PYTHON) bench/crossed.py --parallel 3

# read sampling offset at tt's supply and temperature ends with K held from tt (model; after crossed-corners)
drift: setup
	signoff sim signoff/slice.toml model --corner tt --out build/crossed/tt/model
	$(PYTHON) bench/drift.py --trained build/crossed/tt/model build/crossed/tt_hot_low/model build/crossed/tt_cold_high/model

# the lane and the block benches with every wire load doubled, at tt and ss (table in
# build/wire2/table.md, results in doc/datasheet.rst)
wire2: setup
	$(PYTHON) bench/crossed.py --wire2 --folder build/wire2 --parallel 2 lane zq slicer dll standby

# every master code from FIRST to LAST at one corner, one cycle a code, after the dll bench there, which
# leaves the corner's header and netlist (results in doc/benches_dll_standby.rst; --settled gives each
# code two gated cycles, and all 753 codes then cost about 25,000 CPU-s)
FIRST ?= 0
LAST ?= 752
dll-sweep: setup
	signoff sim signoff/slice.toml dll --corner $(CORNER)
	$(PYTHON) bench/dll.py --full --first $(FIRST) --last $(LAST) --jobs 2 \
	  --header build/signoff/slice.sim.dll/spec/dll/$(CORNER)/header.spice \
	  --netlist build/signoff/slice.sim.dll/spec/dll/$(CORNER)/cells.spice --folder build/dll_sweep/$(CORNER)

# the input-swap fault, which CI no longer runs, on a copy of the tree: the zq bench at one corner
# (about 1,000 CPU-s; the outcome it must give is in doc/benches_zq_slicer.rst)
INPUT_SWAP_COPY := build/faults/input_swap
fault-input-swap: setup
	rm -rf $(INPUT_SWAP_COPY)
	mkdir -p $(INPUT_SWAP_COPY)
	rsync -a --exclude /build/ --exclude /.git ./ $(INPUT_SWAP_COPY)/
	mkdir -p $(INPUT_SWAP_COPY)/build
	ln -s $(CURDIR)/$(VENV) $(INPUT_SWAP_COPY)/build/venv
	cp -r build/kit $(INPUT_SWAP_COPY)/build/kit
	cd $(INPUT_SWAP_COPY) && patch -p1 < tests/faults/circuit_input_swap_same_polarity.patch
	cd $(INPUT_SWAP_COPY) && signoff sim signoff/slice.toml zq --corner $(CORNER)

# the lane's write, read and master decks with their copies apart and merged, side by side at one
# corner after the model bench there (about 2,500 CPU-s at tt; results in the README)
merge-check: setup
	signoff sim signoff/slice.toml model --corner $(CORNER) --out build/merge_check/model
	$(PYTHON) bench/merge_check.py build/merge_check/model/spec/model/$(CORNER) --corner $(CORNER)

# the logic through the kit's OpenROAD flow
flow: setup
	signoff sim signoff/slice.toml flow

# unit tests, then the whole sign-off. Every bench run starts at once: the three lane corners
# are the longest runs, and a lane that waits for a slot adds its wait to the whole run.
test: setup
	$(PYTHON) -m pytest -q tests
	signoff run -j 24 signoff/slice.toml

clean:
	rm -rf build
