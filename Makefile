# ----------------------------------------------------------------------------
# Makefile   Rumflo builds, benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

export TMPDIR := /tmp

.PHONY: all test check pytest rtl layout signoff loop model plants flow bench crossings ring duty lock clean

all: check

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# The tests run beside sign-off, because sign-off's loop bench sets CI's
# length. Their output follows sign-off's, and either failing fails. The
# layout is built by sign-off's own prerequisite.
test:
	@mkdir -p build; \
	$(MAKE) --no-print-directory check > build/check.log 2>&1 & check=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$check; checked=$$?; \
	echo "== make check"; cat build/check.log; \
	[ $$status -eq 0 ] && [ $$checked -eq 0 ]

check: pytest rtl

pytest:
	$(PYTHON) -m pytest -q tests

rtl:
	$(MAKE) -C tests/rtl

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Magic draws the fine line and the DCO in batch from the kit's generators
# into build/layout, each script with its own log. Each old GDS is removed
# first, so that a script that stops early leaves nothing for sign-off to
# judge. The kit is found through PDK_ROOT alone, and the target fails where
# it is unset.
MAGICRC   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := fine_line dco

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	@for cell in $(CELLS); do \
	    gds=build/layout/$$cell.gds; log=build/layout/$$cell.log; \
	    rm -f $$gds; \
	    echo "magic layout/$$cell.tcl > $$log"; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
	        < /dev/null > $$log 2>&1 || { cat $$log; echo "layout: magic stopped on $$cell"; exit 1; }; \
	    ! grep -q "^Error" $$log || { cat $$log; echo "layout: layout/$$cell.tcl stopped"; exit 1; }; \
	    test -s $$gds || { cat $$log; echo "layout: no $$gds"; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

lock:
	$(SIGNOFF) lock

# The configurations run at the same time, because the main one's loop bench
# sets CI's length and the others are short. The others run at the same
# priority as the main one, because at a lower one the fine line's line
# bench starved past its 30-minute time-out twice with the machine loaded,
# where it needs about 2 CPU-minutes a corner. The main one prints as it
# runs, and the others print when it ends. Any configuration that fails
# fails.
MAIN_CONFIG := signoff/rumflo.toml

signoff: layout
	@mkdir -p build; status=0; others=""; \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    $(SIGNOFF) run $$config > $$log 2>&1 & others="$$others $$!:$$config"; \
	done; \
	echo "== $(SIGNOFF) run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	for entry in $$others; do \
	    config=$${entry#*:}; \
	    wait $${entry%%:*} || status=1; \
	    echo "== $(SIGNOFF) run $$config"; \
	    cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Benches while designing
# ----------------------------------------------------------------------------

# The loop bench at one corner, as sign-off runs it, with the lock run and
# the step run side by side. The configuration's copy triples the time-outs,
# and LOOP_OPTIONS = --serial runs the bench's decks and transistor runs one
# at a time, the lock run first, so that a corner holds one core. The bench
# writes its set-up steps and simulated time to a progress file in its run
# folder, because signoff sim shows a bench's output only at the end. Each
# corner has its own configuration copy and run folder, so that the corners
# can run side by side.
LOOP_OPTIONS ?=
LOOP_CONFIG  := build/loop_lock_$(CORNER).toml
LOOP_OUT     := build/signoff/loop_lock_$(CORNER)
LOOP_RUN     := $(LOOP_OUT)/spec/loop/$(CORNER)

loop:
	@mkdir -p build
	@(echo "patience = 3"; sed 's|"python3 benches/loop.py"|"python3 benches/loop.py $(LOOP_OPTIONS)"|' \
	    signoff/rumflo.toml) > $(LOOP_CONFIG)
	@rm -f $(LOOP_RUN)/loop_progress.txt
	@$(SIGNOFF) sim -j 1 --out $(LOOP_OUT) $(LOOP_CONFIG) loop --corner $(CORNER) \
	    > build/loop_$(CORNER).txt 2>&1 & \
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

# The flow bench alone: the controller through the stock
# OpenROAD flow into build/flow, judged at the slow and fast corners, the
# droop scenario on the routed netlist, and its power at the typical corner.
flow:
	$(PYTHON) benches/flow.py

bench:
	$(SIGNOFF) sim signoff/rumflo.toml $(BENCH) --corner $(CORNER)

# Each block's shortest bench (ref_rx, dco, counter, fine_line and mux) from
# signoff/rumflo.toml at every process of the corners (tt, ss and ff) at both
# ends of their temperatures (-40 and 125 C) and of their supplies (1.14 and
# 1.26 V), and the fine line's bench with the passives against the process
# (ss with bcs, ff with wcs), outside CI. The TDC read bench (reads) runs from
# signoff/startup.toml at the twelve temperature and supply crossings. Each
# crossing runs on its own copy of each configuration. CROSSINGS picks some
# of them by name, such as ss_cold_high or ff_wcs, and CROSSINGS=--resume
# runs only the jobs that a stopped run left unfinished. At most three
# ngspice runs go at a time. Sign-off's own table of each run is gathered
# into build/crossings/table.md, and every row's value and verdict into
# build/crossings/values.csv.
CROSSINGS ?=

crossings: layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) scripts/crossings.py $(CROSSINGS)

# The ring bench of the drawn DCO at every corner, on the schematic and on
# the extracted layout, outside CI, which runs the extracted one alone. Each
# view's three corners run side by side into build/ring_VIEW_CORNER, and
# their figures are gathered side by side into build/ring.md.
RING_CORNERS := tt ss ff

ring: layout
	@mkdir -p build; status=0; \
	for view in schematic extracted; do \
	    flag=""; [ $$view = schematic ] && flag=--schematic; \
	    pids=""; \
	    for corner in $(RING_CORNERS); do \
	        $(SIGNOFF) sim signoff/dco.toml ring --corner $$corner $$flag \
	            --out build/ring_$${view}_$$corner > build/ring_$${view}_$$corner.txt 2>&1 & \
	        pids="$$pids $$!"; \
	    done; \
	    for pid in $$pids; do wait $$pid || status=1; done; \
	done; \
	$(PYTHON) scripts/ring_compare.py || status=1; \
	exit $$status

# The specification's duty cycle at the lane with mismatch at the slow and
# fast corners, outside CI. Sign-off runs the row's 8 samples at the typical
# corner alone, and 16 more samples of about 200 CPU-s each do not fit CI's
# share. Each corner runs the dco_driver bench with the same fixed seeds as
# sign-off, one after the other, into build/duty_ss and build/duty_ff, and
# the run without mismatch comes with it. Each sample's duty_pct, the worst
# of each corner and sign-off's verdict are gathered into build/duty.md. A
# corner whose run fails still leaves the other's, and fails the target.
DUTY_CORNERS := ss ff

duty:
	@mkdir -p build; rm -f build/duty.md; status=0; \
	for corner in $(DUTY_CORNERS); do \
	    echo "== $(SIGNOFF) sim dco_driver at $$corner"; \
	    $(SIGNOFF) sim signoff/rumflo.toml dco_driver --corner $$corner --samples 8 -j 2 \
	        --out build/duty_$$corner > build/duty_$$corner.txt 2>&1 || status=1; \
	    cat build/duty_$$corner.txt; \
	done; \
	$(PYTHON) scripts/duty.py $(DUTY_CORNERS) || status=1; \
	exit $$status

clean:
	rm -rf build
