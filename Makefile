# lorgate build, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp
SHELL = /bin/bash

.PHONY: all build test check signoff macro crossings pending leakage gmid clean layout layout-png plots

all: build

KIT = $(PDK_ROOT)/ihp-sg13g2

# Generated netlists and stimulus
build: kit cells/core.spice cells/lorgate.spice benches/hold.sp benches/corehold.sp benches/rowhold.sp benches/energy.sp benches/retention.sp build/seq/sequencer.spice kitcells stimulus layout

cells/core.spice: cells/gen_core.py
	$(PYTHON) cells/gen_core.py > $@

# The core's layout, and the pictures of it in doc/
layout:
	$(PYTHON) layout/core.py build/gds

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/core.gds doc

cells/lorgate.spice: cells/gen_lorgate.py
	$(PYTHON) cells/gen_lorgate.py > $@

benches/hold.sp benches/corehold.sp benches/rowhold.sp benches/energy.sp benches/retention.sp &: benches/gen_benches.py cells/gen_lorgate.py
	$(PYTHON) benches/gen_benches.py

build/seq/sequencer.spice: rtl/sequencer.sv rtl/synth.ys lorgate/seqspice.py
	mkdir -p build/seq
	ln -sf $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/seq/stdcell.lib
	yosys -q -s rtl/synth.ys -l build/seq/synth.log
	$(PYTHON) -m lorgate.seqspice build/seq/sequencer.json > $@.tmp && mv $@.tmp $@

# The sequencer's synthesis and every simulation read the kit from $PDK_ROOT.
.PHONY: kit
kit:
	@if [ -z "$(PDK_ROOT)" ] || [ ! -d "$(KIT)/libs.ref/sg13g2_stdcell/lib" ]; then \
	  echo "Error: PDK_ROOT must name the folder that holds ihp-sg13g2 (now '$(PDK_ROOT)')" >&2; exit 1; fi

# Every kit cell of the macro must be simulated from the kit's extracted layout, and given to the
# command benches that hold the macro
.PHONY: kitcells
kitcells: cells/lorgate.spice build/seq/sequencer.spice
	$(PYTHON) -m lorgate.kitcells signoff/lorgate.toml $^ --bench model --bench seq_check

.PHONY: stimulus
stimulus:
	$(PYTHON) -m lorgate.stimulus build/stim

# Unit tests of the measurement and stimulus code
test:
	$(PYTHON) -m pytest -q tests

# The main job: the whole macro at typical (1.2 V) writes and reads the checkerboard. signoff empties
# its run folder on every call, so each finished run is copied to a folder of its own. The --at
# keeps it at 1.2 V: without it the bench also runs the 1.0 V and 1.32 V points of function_corners.
macro: build
	@stamp=$$(date +%Y%m%d-%H%M%S); kept=build/runs/macro-$$stamp; \
	echo "The whole macro at typical runs for about 27 minutes on one core."; \
	echo "Its waveforms, deck and log will be kept in $$kept."; \
	$(SIGNOFF) sim signoff/lorgate.toml macro --corner typical --at vdd=1.2 -j 1 | tee build/macro.log; \
	status=$${PIPESTATUS[0]}; mkdir -p $$kept; \
	cp -r build/signoff/lorgate.sim.macro/spec/macro/typical_vdd_1.2/. $$kept/; mv build/macro.log $$kept/sim.log; \
	echo "Kept in $$kept"; exit $$status

# Each block's shortest bench at the 16 crossings of the specification's ranges (outside CI)
CROSSING_JOBS ?= 3
CROSSINGS = $(SIGNOFF) sim build/crossings/crossings.toml butterfly ncurve biashold blocks offset read --samples 0 --out build/crossings/run
crossings: build
	$(PYTHON) benches/gen_crossings.py config build/crossings/crossings.toml
	status=0; $(CROSSINGS) -j $(CROSSING_JOBS) || status=1; \
	$(PYTHON) benches/gen_crossings.py table build/crossings/run/spec/values.csv "$(CROSSINGS)" > build/crossings/table.rst \
	  && cp build/crossings/table.rst doc/crossings.rst || status=1; \
	exit $$status

# The datasheet's plots, each drawn from one bench run at its corner (outside CI)
SIM = $(SIGNOFF) sim signoff/lorgate.toml
RUNS = build/signoff/lorgate.sim
plots: build
	$(SIM) butterfly --corner fast --samples 0 --at vdd=1.0
	$(PYTHON) doc/plots.py butterfly $(RUNS).butterfly/spec/butterfly/fast_vdd_1.0 doc/butterfly_fast.png
	$(SIM) ncurve --corner sf_cold --samples 0
	$(PYTHON) doc/plots.py ncurve $(RUNS).ncurve/spec/ncurve/sf_cold doc/ncurve_sf_cold.png
	$(SIM) read --corner slow --at vdd=1.0 --at clk_high=0.5
	$(PYTHON) doc/plots.py read $(RUNS).read/spec/read/slow_clk_high_0.5_vdd_1.0 doc/read_slow.png
	$(SIM) retention --corner fast
	$(PYTHON) doc/plots.py retention $(RUNS).retention/spec/retention/fast doc/retention_fast.png

signoff: build
	$(SIGNOFF) run signoff/lorgate.toml -j $(JOBS)

# What CI runs: unit tests, our own rule checks, sign-off of every configuration, then the open
# items. The configurations run side by side (the core's on two cores), each into its own log.
check: build
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py build/gds/core.gds
	mkdir -p build/check; \
	configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  case $$name in lorgate) jobs=$(JOBS) ;; *) jobs=2 ;; esac; \
	  ( $(SIGNOFF) run $$config -j $$jobs > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	wait; status=0; \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); cat build/check/$$name.log; echo; \
	  [ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# Sizing tables (long sweeps, recorded in doc/)
leakage:
	$(PYTHON) sizing/leakage.py

gmid:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
