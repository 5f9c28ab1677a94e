# Fintank

PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/fintank.toml
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: setup test lock lock-full signoff bench plots clean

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
lock: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/fintank.sim.loop/spec/loop/tt/lock.csv doc/plots/lock_tt.png

# Run the whole loop on transistors until it settles, at one corner (about 30 min at tt, over 50 at slow)
lock-full: setup
	FINTANK_LOOP_FORM=full $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py build/signoff/fintank.sim.loop/spec/loop/$(CORNER)/lock.csv build/lock_full_$(CORNER).png

# Run one bench at one corner (make bench BENCH=vco CORNER=slow)
bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff: setup
	$(SIGNOFF) run $(CONFIG)

# Redraw the tuning curves
plots: setup
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(PYTHON) scripts/plot_tuning.py build/signoff/fintank.sim.vco/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png

clean:
	rm -rf build
