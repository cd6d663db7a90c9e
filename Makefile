PYTHON ?= python3
SIGNOFF ?= signoff
WAKE_RUN = build/signoff/kalstart/spec/wake/tt

.PHONY: ctrl test wake clean

ctrl: build/ctrl/kalstart_ctrl.vvp

# ngspice loads ivlng.vpi itself, so the vvp file needs no -m option
build/ctrl/kalstart_ctrl.vvp: rtl/kalstart_ctrl.sv
	mkdir -p build/ctrl
	iverilog -g2012 -Wall -s kalstart_ctrl -o $@ $<

test: ctrl
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	$(SIGNOFF) run signoff/kalstart.toml

wake: ctrl
	$(SIGNOFF) sim signoff/kalstart.toml wake --corner tt
	$(PYTHON) benches/plot_wake.py $(WAKE_RUN)/wake_wave.txt doc/wake_tt.png

clean:
	rm -rf build
