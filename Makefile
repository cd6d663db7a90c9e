PYTHON ?= python3
SIGNOFF ?= signoff
WAKE_RUN = build/signoff/kalstart.sim.wake/spec/wake/tt

.PHONY: setup ctrl test wake clean

setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

ctrl: build/ctrl/kalstart_ctrl.vvp

# ngspice loads ivlng.vpi itself, so the vvp file needs no -m option
build/ctrl/kalstart_ctrl.vvp: rtl/kalstart_ctrl.sv
	mkdir -p build/ctrl
	iverilog -g2012 -Wall -s kalstart_ctrl -o $@ $<

test: setup ctrl
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	$(SIGNOFF) run signoff/kalstart.toml

# the whole circuit with its logic at the typical corner, and the plot in doc/
wake: setup ctrl
	$(SIGNOFF) sim signoff/kalstart.toml wake --corner tt --samples 0
	$(PYTHON) benches/plot_wake.py $(WAKE_RUN)/wake_wave.txt doc/wake_tt.png

clean:
	rm -rf build
