# odegen-sampler: `make` builds every cell's views, `make check` tests and signs off.

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python

all: build

# the pinned packages
$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# then the library itself, editable, so that $(PYTHON) imports odegen from any folder.
# Without build isolation pip builds it with the pinned setuptools and fetches nothing.
$(VENV)/installed: $(VENV)/ready pyproject.toml
	$(VENV)/bin/pip install --quiet --no-cache-dir --no-deps --no-build-isolation -e .
	touch $@

# spice, gds and lef of every swept cell, the ring lists of the wrapped ones,
# the route lists of the shielded routes, and the blocks' spice
build: $(VENV)/installed
	rm -rf build/spice build/gds build/lef build/rings build/routes build/benches
	$(PYTHON) -m odegen.build build

# renew the committed LEF views after a layout change
lef: build
	rm -f lef/*.lef
	cp build/lef/*.lef lef/

# every guard ring closed, contacted and labelled, as its ring list names it
rings: build
	$(PYTHON) -m odegen.rings

# the wrapped cell drawn in the primitives document
PICTURE := guard_dnw_w0p5_mirror_pfet_01v8_w2_l1_lc0p5_f8_x2_d2
picture: build
	$(PYTHON) -m odegen.picture build/gds/$(PICTURE).gds doc/guard_ring.png

# one labelled picture of a small swept cell of each primitive kind, for the primitives document
pictures: build
	$(PYTHON) -m odegen.picture --kinds build doc/pictures

# every shielded route whole, with its shields and planes where its route list puts them
shields: build
	$(PYTHON) -m odegen.shields

test: $(VENV)/installed
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# CEC transfer against ngspice AC on ideal elements (seconds)
cec-check: $(VENV)/installed
	$(PYTHON) -m analysis.cec_transfer check

# sampling-network study with the kit's switches (minutes), and the CEC plots
JOBS ?= $(shell nproc)
study: $(VENV)/installed
	$(PYTHON) -m analysis.sampling_study --jobs $(JOBS)
	$(PYTHON) -m analysis.cec_transfer report

# on-resistance of the switches at the slow and cold crossing (ss, -40 C, 1.62 V), outside CI
crossing-switches: build
	signoff sim signoff/sampler.toml switches --corner ss_hot --at temp=-40 --at vdd=1.62 --schematic --out build/signoff/crossing

# hold-phase noise of the OTA by device group, from the ota bench's own decks at tt and ss_hot
OTA_RUNS := build/signoff/sampler.sim.ota/spec/ota
ota-noise: build
	signoff sim signoff/sampler.toml ota --corner tt,ss_hot --schematic
	$(PYTHON) -m analysis.ota_noise $(OTA_RUNS)/tt $(OTA_RUNS)/ss_hot

# clock generator at the slow and cold crossing (ss, -40 C, 1.62 V) and at fast and hot with low supply
# (ff, 125 C, 1.62 V), where its delays move the most, outside CI
crossing-clocks: build
	signoff sim signoff/sampler.toml clocks --corner ss_hot --at temp=-40 --at vdd=1.62 --schematic --out build/signoff/crossing_clocks_ss
	signoff sim signoff/sampler.toml clocks --corner ff_cold --at temp=125 --at vdd=1.62 --schematic --out build/signoff/crossing_clocks_ff

# Print the open items whatever signoff says, then fail with it.
check: build rings shields test cec-check
	status=0; signoff run signoff/primitives.toml || status=$$?; \
	signoff run signoff/sampler.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v -e '^#' -e '^$$' signoff/pending; \
	exit $$status

clean:
	rm -rf build

.PHONY: all build lef rings shields picture pictures test cec-check study crossing-switches crossing-clocks ota-noise check clean
