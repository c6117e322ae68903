# ---------------------------------------------------------------------------
# Makefile    decks, tests and sign-off runs of abecam
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/abecam.toml
CORNER  ?= tt
BENCHES := delay race cshare droop wsearch write_hold lookup energy columns

.PHONY: all decks test signoff $(addprefix sim-,$(BENCHES)) clean

all: decks test

# generated decks
decks:
	$(PYTHON) python/make_decks.py

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, no mismatch
$(addprefix sim-,$(BENCHES)): sim-%:
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

# every check, every corner
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
