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

# The loop bench writes its set-up steps and simulated time to a progress
# file in its run folder, because signoff sim shows a bench's output only at
# the end. The file is followed until the run ends.
LOOP_RUN := build/signoff/rumflo.sim.loop/spec/loop/$(CORNER)

loop:
	@mkdir -p build
	@rm -f $(LOOP_RUN)/loop_progress.txt
	@$(SIGNOFF) sim signoff/rumflo.toml loop --corner $(CORNER) > build/loop_$(CORNER).txt 2>&1 & \
	pid=$$!; \
	tail -n +1 -F --pid=$$pid $(LOOP_RUN)/loop_progress.txt 2>/dev/null; \
	wait $$pid; status=$$?; \
	cat build/loop_$(CORNER).txt; \
	exit $$status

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
