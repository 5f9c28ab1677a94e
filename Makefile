# Fintank

PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/fintank.toml
CORNER ?= tt
PYTHON_EXE ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# One BLAS thread a process, since idle BLAS threads spin on a loaded machine
export OPENBLAS_NUM_THREADS ?= 1
export OMP_NUM_THREADS ?= 1
export MKL_NUM_THREADS ?= 1

.PHONY: setup test lock lock-full signoff bench crossings plots layout layout-plot extract flow clean

# Build the Python environment
setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Run the unit tests
test: setup
	$(PYTHON) -m pytest -q tests

# Run the closed loop at typical and plot its lock transient
# The exit status is the loop's own lock verdict, so a row of the bench that is still pending
# elsewhere (model agreement) does not fail this job; a failed simulation still does.
lock: override CORNER := tt
lock: PLOT = doc/plots/lock_tt.png

# Run the whole loop on transistors for 100 cycles, at one corner
# The run takes longer than the loop bench's sign-off limit, so it goes through a configuration
# that includes the sign-off one and triples every time limit.
lock-full: export FINTANK_LOOP_FORM := full
lock-full: PLOT = build/lock_full_$(CORNER).png
lock-full: CONFIG = build/lock_full.toml
lock-full: build/lock_full.toml

build/lock_full.toml: signoff/fintank.toml
	mkdir -p build
	printf 'include = "signoff/fintank.toml"\nname = "fintank"\npatience = 3\n' > $@

lock lock-full: RUN = build/signoff/fintank.sim.loop/spec/loop/$(CORNER)
lock lock-full: setup extract
	rm -f $(RUN)/lock.csv
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) || true
	$(PYTHON) scripts/plot_lock.py $(RUN)/lock.csv $(PLOT)
	@grep -q "^locked = 1" $(RUN)/command.log && echo "make: the loop locked at $(CORNER)" || \
		{ echo "make: the loop did not lock at $(CORNER), or its bench failed (see $(RUN)/command.log)"; exit 1; }

# Run one bench at one corner (make bench BENCH=vco CORNER=slow)
bench: setup extract
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the block benches at the crossings of the specification's ranges, one at a time, outside CI
# (make crossings BENCHES="vco driver" CROSSINGS="ss_cold ff_hot" runs some and redraws the whole table, and
# JOBS=8 runs the mismatch samples of the pfdcp bench eight side by side)
crossings: setup extract
	$(PYTHON) scripts/crossings.py $(if $(BENCHES),--benches $(BENCHES)) $(if $(CROSSINGS),--corners $(CROSSINGS)) $(if $(JOBS),--jobs $(JOBS))

# Place and route the controller through OpenROAD-flow-scripts, and print its slack, violations and size
# (work folder build/flow)
export FLOW_HOME ?= /opt/orfs/flow
flow: setup
	$(PYTHON) -m benches.flow

# Run the whole sign-off
signoff: setup extract
	for config in signoff/fintank.toml signoff/vco_core.toml; do $(SIGNOFF) run $$config || exit 1; done

# Redraw the tuning curves
plots: setup extract
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(PYTHON) scripts/plot_tuning.py build/signoff/fintank.sim.vco/spec/vco/tt/tuning.csv --out doc/plots/tuning_tt.png

# Draw the oscillator core's layout (KLayout's Python module and the kit's PCells)
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/vco_core.py build/gds/vco_core.gds

# Extract the drawn core, with its fingers merged for simulation
# Magic gives every finger as a device of its own, and the RF model's networks of 144 RF fingers
# slowed the oscillator's runs tenfold. The merged netlist keeps every extracted capacitor.
extract: setup layout
	$(SIGNOFF) extract signoff/vco_core.toml vco_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

# Redraw the picture of the core's layout
layout-plot: layout
	$(PYTHON_EXE) layout/plot_vco_core.py build/gds/vco_core.gds doc/plots/vco_core_layout.png

clean:
	rm -rf build
