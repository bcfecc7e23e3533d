# rx2g: make targets. `make lane` is the main job; `make test` is what CI runs before signoff.
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
BITS ?= 220
export OMP_NUM_THREADS := 1

.PHONY: build help lane lane-signoff model test unit dr1 dr5 cold timing signoff plots clean

help:
	@echo "make lane [CORNER=tt|ss|ff|ss_cold] [BITS=300]  the transistor lane: PRBS7 through the channel, figures"
	@echo "make model [CORNER=...]   channel and termination figures (the model bench)"
	@echo "make test                 the project's own tests (bench functions, bad input, DR-1 at tt)"
	@echo "make signoff              signoff run on every configuration in signoff/ (as CI does)"
	@echo "make dr1 [CORNER=...]     divider and both deserialisers with a split PRBS7 (DR-1)"
	@echo "make dr5                  the lane at tt with 50 ps added to the bench clocks (DR-5)"
	@echo "make cold                 the lane at slow parts, 1.14 V, -20 C (second review, case 1)"
	@echo "make timing [CORNER=...]  times each bench at one corner (DR-10)"
	@echo "make plots                regenerates the committed PNG plots"

# The main job: the whole lane at one corner, a progress line per stage on stderr, figures on stdout.
lane:
	$(PYTHON) benches/lane.py --corner $(CORNER) --bits $(BITS)

# The same bench as signoff runs it (one bench, one corner).
lane-signoff:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

model:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/model.py

unit:
	$(PYTHON) -m pytest -q tests

dr1:
	$(PYTHON) benches/dr1_deser.py --corner $(CORNER)

dr5:
	$(PYTHON) benches/lane.py --corner tt --cki-skew-ps 50

# Second review, case 1: slow parts at 1.14 V and -20 C (the project's corner ss_cold).
cold:
	$(PYTHON) benches/lane.py --corner ss_cold --bits $(BITS)
	SIGNOFF_CORNER=ss_cold $(PYTHON) benches/slicer_tap.py
	$(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); import slicer_char, common; print(slicer_char.timing(common.corner('ss_cold')))"

timing:
	$(PYTHON) benches/time_benches.py --corner $(CORNER)

test: unit

# Nothing is compiled yet but the benches: byte-compile them and read the configuration.
build:
	$(PYTHON) -m py_compile benches/*.py
	signoff validate signoff/lane.toml

signoff:
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; done

plots:
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py

clean:
	rm -rf build
