# rx2g: make targets. `make lane` is the main job; `make test` is what CI runs before signoff.
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
BITS ?= 180
export OMP_NUM_THREADS := 1

.PHONY: dr9 build help lane lane-signoff model test unit dr1 dr1-faults crossed dr5 cold timing signoff plots clean logic logic-synth layout extract layout-png

help:
	@echo "make help                 this list"
	@echo "make build                everything CI builds: Verilator and Icarus binaries, the drawn pair and its extraction"
	@echo "make lane [CORNER=tt|ss|ff|ss_cold] [BITS=300]  characterise, train on the model, then the transistor lane on the trained codes"
	@echo "make lane-signoff [CORNER=...]  the lane bench as signoff runs it (signoff sim, one corner)"
	@echo "make layout               the drawn slicer pair: build/layout/specpair.gds from layout/specpair.py (KLayout, the kit's PCells)"
	@echo "make layout-png           docs/img/specpair_layout.png from that GDS"
	@echo "make extract              its extraction (signoff extract, Magic), fingers merged: build/extracted/specpair_sim.spice"
	@echo "make model [CORNER=...]   the model bench: characterisation, the model with the real logic, its figures"
	@echo "make test                 the project's own tests (bench functions, bad input, DR-1 at tt)"
	@echo "make unit                 the same tests (pytest on tests/)"
	@echo "make clean                removes build/"
	@echo "make signoff              signoff run on every configuration in signoff/ (as CI does)"
	@echo "make dr1 [CORNER=...]     divider and both deserialisers with a split PRBS7 (DR-1)"
	@echo "make dr1-faults [CORNER=...]  the DR-1 bench on copies with its deliberate test bugs (must fail)"
	@echo "make crossed              front-end and clock blocks, and the drawn pair's tap, at the crossed corners (outside CI)"
	@echo "make dr5                  the lane at tt with 50 ps added to the bench clocks (DR-5)"
	@echo "make clock-duty [JOBS=1]   the lane at tt with the bench clocks at 47 / 53 % duty and 10 ps cki/ckbi skew (LB-3)"
	@echo "make cold                 the lane at slow parts, 1.14 V, -20 C (second review, case 1)"
	@echo "make timing [CORNER=...]  times each bench at one corner (DR-10)"
	@echo "make dr9                  the tap with +-40 mV of pair offset trimmed out, at ss (DR-9)"
	@echo "make phase-scan [CORNER=ss] [JOBS=3]  train once, then the transistor lane with its clocks -200..+200 ps off the placed phase"
	@echo "make wirecap              wire C per net of the drawn pair's extraction against the Layout budgets, and its area"
	@echo "make dp6                  tap steps and trim DNL at ss over the 12 mismatch samples; trim scan vs the model's weights (DP-6)"
	@echo "make pair-timing [CORNER=...]  the slicer pair's DFE loop, aperture, input C and retime slack"
	@echo "make logic                the logic bench (rx_core on the model, every case) and the reset test"
	@echo "make logic-synth          rx_core through Yosys with the kit's cells: no latch, cell count"
	@echo "make flow                 rx_core through the kit's OpenROAD flow (flow/run.sh, build/flow), both corners' slack"
	@echo "make flow-png             docs/img/flow_routed.png from the flow's routed GDS"
	@echo "make plots [CORNER=ss RUN=folder LABEL=...]  the committed PNGs from a lane run (eye, training trace, bathtub)"

# The drawn slicer pair: the layout script places the kit's PCells and draws its wires (KLayout in
# batch mode with the kit's PCell library); the extraction is signoff's (Magic, matched against the
# schematic), with each device's fingers merged back into one instance for ngspice
# (layout/merge_fingers.py). Benches and `make lane` simulate build/extracted/specpair_sim.spice.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PAIR_SCH := circuits/specpair.spice circuits/strongarm.spice circuits/srlatch.spice
layout: build/layout/specpair.gds
PAIR_LAYOUT := layout/specpair.py layout/strongarm.py layout/strongarm_trim.py layout/srlatch.py \
	layout/rtff.py layout/draw.py
# The kit's PCell library writes each preprocessed cell to $$TMPDIR/<cell>_pre.py and deletes it,
# so two builds at once (signoff's fault copies) take each other's file: each build gets a
# temporary folder of its own (design note "Layout: two builds shared the PCells' temporary file").
build/layout/specpair.gds: $(PAIR_LAYOUT) $(PAIR_SCH)
	@mkdir -p $(@D) $(@D)/tmp
	TMPDIR=$(abspath $(@D)/tmp) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/specpair.py -rd out=$@

# The committed picture of the layout (docs/img/specpair_layout.png), from the GDS just built.
layout-png: build/layout/specpair.gds
	klayout -zz -r layout/png.py -rd gds=$< -rd png=docs/img/specpair_layout.png

extract: build/extracted/specpair_sim.spice
build/extracted/specpair_sim.spice: build/layout/specpair.gds layout/merge_fingers.py
	signoff extract layout/magic.toml specpair
	$(PYTHON) layout/merge_fingers.py build/extracted/specpair.spice $@

# The main job: the whole lane at one corner, a progress line per stage on stderr, figures on stdout.
lane: build/extracted/specpair_sim.spice
	$(PYTHON) benches/lane.py --corner $(CORNER) --bits $(BITS)

# The same bench as signoff runs it (one bench, one corner).
lane-signoff:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

model: build/extracted/specpair_sim.spice
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/model.py

unit:
	$(PYTHON) -m pytest -q tests

dr1:
	$(PYTHON) benches/dr1_deser.py --corner $(CORNER)

# DR-1's deliberate test bugs (tests/cases/dr1_*.patch), each on a copy under build/dr1_faults:
# the bench must fail on each with exit 1 (errors or a missed margin), never pass or crash.
dr1-faults:
	@set -e; for p in tests/cases/dr1_*.patch; do n=$$(basename $$p .patch); d=build/dr1_faults/$$n; \
	  rm -rf $$d; mkdir -p $$d/signoff; cp -r benches circuits $$d/; cp signoff/lane.limits.toml $$d/signoff/; \
	  patch -s -p1 -d $$d < $$p; rc=0; $(PYTHON) $$d/benches/dr1_deser.py --corner $(CORNER) > $$d/out.txt 2>&1 || rc=$$?; \
	  grep -E "^dr1_(bit_errors|bits_compared|margin_misses)|margin_ps.*under" $$d/out.txt | sed "s#^#$$n: #"; \
	  if [ $$rc -ne 1 ]; then echo "$$n: bench exit $$rc, not 1: not caught"; exit 1; fi; echo "$$n: caught"; done

# The crossed corners (run record "Crossed corners of the front end and clocks"): each front-end
# and clock block's shortest bench once at each corner, then the slicer tap bench on the drawn pair
# there (as `make cold` runs it), outside CI (about 35 minutes, one thread).
crossed: build/extracted/specpair_sim.spice
	@set -e; for c in ss_cold ff_hot_lv ss_pbcs ff_pwcs; do echo "== $$c"; \
	  $(PYTHON) benches/fe_checks.py $$c; \
	  $(PYTHON) benches/fe_pulse.py $$c --chan channel/channel.spice:channel14 --bits 400; \
	  $(PYTHON) benches/fe_offset.py $$c; \
	  $(PYTHON) benches/div4_reset.py --corner $$c; \
	  $(PYTHON) benches/dr1_deser.py --corner $$c; \
	  SIGNOFF_CORNER=$$c $(PYTHON) benches/slicer_tap.py; done

dr5: build/extracted/specpair_sim.spice
	$(PYTHON) benches/lane.py --corner tt --cki-skew-ps 50

# LB-3: train once at tt on nominal clocks, then the transistor lane with the clock fixture at 47 % and
# 53 % duty and with ckbi 10 ps late, and once nominal (four lane runs, JOBS at a time, one by default).
.PHONY: clock-duty
clock-duty: build/extracted/specpair_sim.spice
	$(PYTHON) benches/clock_duty.py --corner tt --jobs $(if $(filter command line environment,$(origin JOBS)),$(JOBS),1)

# Second review, case 1: slow parts at 1.14 V and -20 C (the project's corner ss_cold).
cold: build/extracted/specpair_sim.spice
	$(PYTHON) benches/lane.py --corner ss_cold --bits $(BITS)
	SIGNOFF_CORNER=ss_cold $(PYTHON) benches/slicer_tap.py
	$(PYTHON) benches/slicer_timing.py ss_cold

# Phase margin scan: the characterisation and training once at the corner (ss unless CORNER is given:
# the corner that binds the eye), then the transistor lane with the bench clocks moved -200..+200 ps
# from the placed phase (0.4 UI: the eye against the trained thresholds at ss is open about
# -168..+202 ps, 0.74 UI, so the ends reach its edges) in 50 ps steps, JOBS lane runs at a time (nine
# runs); docs/img/phase_scan_<corner>.png.
.PHONY: phase-scan
JOBS ?= 3
SCAN_CORNER = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)
phase-scan: build/extracted/specpair_sim.spice
	$(PYTHON) benches/phase_scan.py --corner $(SCAN_CORNER) --from -200 --to 200 --step 50 --jobs $(JOBS) \
	  --plot docs/img/phase_scan_$(SCAN_CORNER).png

# DR-9: the tap table at ss with +-40 mV of pair offset trimmed out (reach and largest step)
dr9: build/extracted/specpair_sim.spice
	$(PYTHON) benches/tap_sweep.py ss

timing:
	$(PYTHON) benches/time_benches.py --corner $(CORNER)

# Wire C per net of the drawn pair (Magic's extraction) and the block's area against the wiring
# budgets of the architecture's Layout section: a report, exit 0 whatever the budgets say.
.PHONY: wirecap dp6
wirecap: build/extracted/specpair_sim.spice
	$(PYTHON) layout/wirecap.py build/extracted/specpair.spice --gds build/layout/specpair.gds

# DP-6: tap steps and trim DNL of the extracted pair at ss over the 12 fixed mismatch samples, and the
# 64-code trim scan at tt against the model's per-bit weights (two ngspice runs at a time).
dp6: build/extracted/specpair_sim.spice
	$(PYTHON) benches/mismatch_sweep.py --corner ss --jobs 2

# FC-1: the speculative pair's loop, aperture, input C and retime window (both halves as in the lane)
.PHONY: pair-timing
pair-timing: build/extracted/specpair_sim.spice
	$(PYTHON) benches/slicer_timing.py $(CORNER)

test: unit

# Verilator binaries: the model with rx_core (lane_tb, for the model and lane benches) and the
# logic bench (logic_tb); objects under build/verilator/<bench>/. Packages first, in use order.
MODEL_SV := $(addprefix model/,rxm_params.sv rxm_prbs7.sv rxm_channel.sv rxm_term.sv rxm_ctle.sv \
	rxm_slicer.sv rxm_eye.sv rxm_ber.sv rxm_lane.sv rxm_clocks.sv rxm_div4.sv rxm_deser4.sv \
	rxm_specpair.sv rx_model.sv)
RTL_SV := $(sort $(wildcard rtl/*.sv))
VFLAGS := --binary --timing --timescale 1ps/1ps -Wno-TIMESCALEMOD -Wno-fatal -j 1 \
	-MAKEFLAGS "OPT_SLOW=-O1 OPT_FAST=-O2"

build/verilator/lane_tb/lane_tb: $(MODEL_SV) $(RTL_SV) tb/lane_tb.sv
	@mkdir -p $(@D); rm -f $(@D)/*.gch
	verilator $(VFLAGS) -Mdir $(@D) --top-module lane_tb -o lane_tb $^

# A rebuild over old objects reuses precompiled headers that no longer match: drop them first.
build/verilator/logic_tb/logic_tb: $(MODEL_SV) $(RTL_SV) tb/logic_tb.sv
	@mkdir -p $(@D); rm -f $(@D)/*.gch
	verilator $(VFLAGS) -Mdir $(@D) --top-module logic_tb -o logic_tb $^

# The logic's reset test in Icarus (4-state): every rx_core output known after reset.
build/icarus/reset_tb.vvp: $(RTL_SV) tb/reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The logic bench as signoff runs it (no corners): every case of logic_tb, then the reset test.
logic: build/verilator/logic_tb/logic_tb build/icarus/reset_tb.vvp
	$(PYTHON) benches/logic.py

# rx_core synthesised with the kit's cells (Yosys): fails on a latch or a netlist problem; cell
# count and area in build/logic/synth_stat.txt. The OpenROAD flow is `make flow`.
LIB_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
logic-synth: $(RTL_SV)
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_liberty -lib $(LIB_TYP); read_slang $(RTL_SV) --top rx_core; \
	  synth -top rx_core; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  dfflibmap -liberty $(LIB_TYP); abc -liberty $(LIB_TYP); opt_clean; check -assert; \
	  tee -q -o build/logic/synth_stat.txt stat -liberty $(LIB_TYP)"
	@grep -E "cells$$|Chip area" build/logic/synth_stat.txt

# rx_core through the kit's stock OpenROAD flow (ORFS at $(FLOW_HOME), ihp-sg13g2): flow/run.sh, in
# build/flow; then the flow bench's figures from its reports (the bench `flow` runs both itself).
.PHONY: flow flow-png
FLOW_GDS := build/flow/results/ihp-sg13g2/rx_core/base/6_final.gds
flow:
	bash flow/run.sh
	$(PYTHON) benches/flow.py --no-run

$(FLOW_GDS):
	bash flow/run.sh

# The committed picture of the routed logic (docs/img/flow_routed.png), from the flow's GDS.
flow-png: $(FLOW_GDS)
	klayout -zz -r flow/png.py -rd gds=$< -rd png=docs/img/flow_routed.png

# Byte-compile the benches, build the Verilator binaries and read the configuration.
build: build/verilator/lane_tb/lane_tb build/verilator/logic_tb/logic_tb build/icarus/reset_tb.vvp \
	build/extracted/specpair_sim.spice
	$(PYTHON) -m py_compile benches/*.py layout/merge_fingers.py
	signoff validate signoff/lane.toml
	signoff validate signoff/specpair.toml

signoff:
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; done

# The committed PNGs: channel loss, the eye at sp/sn of a lane run, the model's training trace and
# bathtub on that run's parameter file. RUN is the lane bench's run folder, LABEL names the run.
RUN ?= build/work/lane/$(CORNER)
LABEL ?= lane bench at $(CORNER), $(RUN)
plots: build/verilator/lane_tb/lane_tb
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py --run $(RUN) --out docs/img/eye_$(CORNER).png --label "$(LABEL)"
	$(PYTHON) benches/plot_model.py --params $(RUN)/model.params --corner $(CORNER) --label "$(LABEL)"

clean:
	rm -rf build
