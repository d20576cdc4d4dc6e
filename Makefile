# ----------------------------------------------------------------------------
# Makefile   Rumflo builds, benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

export TMPDIR := /tmp

.PHONY: all test check pytest rtl signoff loop model plants bench lock clean

all: check

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: check signoff

check: pytest rtl

pytest:
	$(PYTHON) -m pytest -q tests

rtl:
	$(MAKE) -C tests/rtl

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

lock:
	$(SIGNOFF) lock

signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

# ----------------------------------------------------------------------------
# Benches while designing
# ----------------------------------------------------------------------------

loop:
	$(SIGNOFF) sim signoff/rumflo.toml loop --corner $(CORNER)

model:
	$(SIGNOFF) sim signoff/rumflo.toml model --corner $(CORNER)

# The logic bench's plants come from the model bench's block runs.
plants:
	@set -e; for corner in tt ss ff; do \
	    $(SIGNOFF) sim signoff/rumflo.toml model --corner $$corner; \
	    $(PYTHON) model/plants.py build/signoff/rumflo.sim.model/spec/model/$$corner/plant.json \
	        tests/cases/plant_$$corner.json; \
	done

bench:
	$(SIGNOFF) sim signoff/rumflo.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
