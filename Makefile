# ---------------------------------------------------------------------------
# Makefile    layout, decks, tests, sign-off runs and records of abecam
# ---------------------------------------------------------------------------

PYTHON     ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG     := signoff/abecam.toml
WORD       := signoff/cam_word.toml
CORNER     ?= tt
BENCHES    := delay race cshare droop wsearch write_hold lookup energy columns
VENV       := build/venv

.PHONY: all layout decks test signoff picture record-pulldown record-crossings clean
.PHONY: $(addprefix sim-,$(BENCHES))

all: layout decks test

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

layout: build/gds/cam_word.gds

build/gds/cam_word.gds: layout/*.py
	$(KLAYOUT_PY) layout/cam_word.py $@

decks:
	$(PYTHON) python/make_decks.py

picture: build/gds/cam_word.gds
	$(KLAYOUT_PY) layout/picture.py $< doc/cam_word.png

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
$(addprefix sim-,$(BENCHES)): sim-%: layout
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

signoff: layout
	signoff run $(WORD)
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Records outside CI, committed under doc/records
# ---------------------------------------------------------------------------

record-pulldown: layout
	$(PYTHON) python/record.py pulldown

record-crossings: layout
	$(PYTHON) python/record.py crossings

clean:
	rm -rf build
