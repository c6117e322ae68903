# ---------------------------------------------------------------------------
# Makefile    layout, decks, tests, sign-off runs and records of abecam
# ---------------------------------------------------------------------------

PYTHON     ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG     := signoff/abecam.toml
WORD       := signoff/cam_word.toml
PAIR       := signoff/cam_pair.toml
CORNER     ?= tt
BENCHES    := delay race cshare droop wsearch write_hold lookup energy columns \
              model bist cosim flow
VENV       := build/venv

.PHONY: all layout decks test signoff picture record-pulldown record-crossings record-clock
.PHONY: record-datasheet plots datasheet clean
.PHONY: $(addprefix sim-,$(BENCHES))

all: layout decks test

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

DRAWN      := cam_word cam_pair cam_array

layout: $(patsubst %,build/gds/%.gds,$(DRAWN))

build/gds/%.gds: layout/*.py
	$(KLAYOUT_PY) layout/$*.py $@

decks:
	$(PYTHON) python/make_decks.py

picture: build/gds/cam_pair.gds
	$(KLAYOUT_PY) layout/picture.py $< doc/cam_pair.png

# Verilator library of the self-test sequencer for the cosim bench. The
# folder is emptied first and the library looked for afterwards, because
# vlnggen exits with 0 even when Verilator or the compiler fails.
COSIM_RTL := rtl/abecam_bist.sv rtl/abecam_bist_cosim.v

.PHONY: cosim
cosim: build/cosim/abecam_bist_cosim.so

build/cosim/abecam_bist_cosim.so: $(COSIM_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen -j 1 --top-module abecam_bist_cosim $(addprefix ../../,$(COSIM_RTL))
	test -f $@

# ---------------------------------------------------------------------------
# Tests, in a venv of their own so that they run with an empty HOME
# ---------------------------------------------------------------------------

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest==8.3.3
	touch $@

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

# one bench at one corner, no mismatch
$(addprefix sim-,$(BENCHES)): sim-%: layout cosim
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

signoff: layout cosim
	signoff run $(WORD)
	signoff run $(PAIR)
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Records outside CI, committed under doc/records
# ---------------------------------------------------------------------------

record-pulldown: layout
	$(PYTHON) python/record.py pulldown

record-crossings: layout
	$(PYTHON) python/record.py crossings

record-clock: layout
	$(PYTHON) python/record_clock.py

record-datasheet: layout
	$(PYTHON) python/record.py datasheet

# plots from the committed records, in a venv of their own with matplotlib
PLOT_VENV := build/plotvenv

$(PLOT_VENV)/ready:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib==3.9.2
	touch $@

plots: $(PLOT_VENV)/ready
	$(PLOT_VENV)/bin/python python/plots.py

# every record and plot behind doc/datasheet.md
datasheet: record-datasheet record-clock plots

clean:
	rm -rf build
