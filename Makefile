# Elaqon: the main job, the tests and the plots.
#   make setup   the Python packages the benches and the model import
#   make run     the main job: the loop at typical, locked at 7.0 GHz, with its figures and
#                the lock-transient plot
#   make test    the whole signoff run, then the project's own tests
PYTHON ?= python3
CORNER ?= tt_0p70v_25c

.PHONY: setup run test signoff pytest plots behav clean exit-corners

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

run:
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_transient.png

# the loop on the behavioural blocks of behav/: the reference the transistor loop follows
behav:
	$(PYTHON) benches/loop.py --corner $(CORNER) --behav all

test: signoff pytest

SHELL := /bin/bash

# every bench and corner starts at once (-j: 28 runs, more than the cores): the five
# whole-loop transients run on one core each and must not wait for a slot;
# the shorter benches lower their own priority (benches/lib/spice.py, background) and
# fill the cores around them
SIGNOFF_JOBS ?= 28

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/elaqon.toml 2>&1 | tee build-signoff.log; \
	  status=$${PIPESTATUS[0]}; tail -n 1 build-signoff.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# the exit bench at the five corners, two at a time (35-45 minutes a corner on one core),
# its figures written into doc/exit_corners.md (benches/exit_corners.py); CI runs it at
# ss_0p665v_125c
EXIT_CORNERS ?= tt_0p70v_25c ss_0p665v_125c ss_0p665v_m40c ff_0p735v_125c ff_0p735v_m40c

exit-corners:
	mkdir -p build/exit
	printf '%s\n' $(EXIT_CORNERS) | xargs -P 2 -I{} sh -c \
	  'signoff sim signoff/elaqon.toml exit --corner {} --out build/exit/{} \
	   > build/exit/{}.log 2>&1; echo $$? > build/exit/{}.rc'
	$(PYTHON) benches/exit_corners.py --dir build/exit --out doc/exit_corners.md $(EXIT_CORNERS)

# the tuning curves at typical and the band edges at the five corners
plots:
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning_curves.png

clean:
	rm -rf build build-signoff.log
