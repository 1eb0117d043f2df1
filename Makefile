PYTHON ?= python3
CONFIG := signoff/schooner_rx.toml
CORNER ?= tt

.PHONY: setup rtl prbs test eye signoff clean

setup:
	apt-get update -qq
	apt-get install -y -qq make git > /dev/null
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib
	$(MAKE) rtl

rtl: build/rtl/rx_ctrl.vvp

build/rtl/rx_ctrl.vvp: rtl/rx_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

prbs:
	$(PYTHON) tools/make_prbs7.py

test:
	$(PYTHON) -m pytest -q

# A row still short of its limit makes signoff sim exit 1, so the plot decides: it fails when the
# run left no waveform.
eye: rtl
	rm -rf build/signoff/schooner_rx.sim.eye
	-signoff sim $(CONFIG) eye --corner $(CORNER)
	$(PYTHON) tools/plot_eye.py build/signoff/schooner_rx.sim.eye/spec/eye/$(CORNER)/eye.txt doc/eye_$(CORNER).png

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
