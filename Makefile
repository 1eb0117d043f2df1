PYTHON ?= python3
CONFIG := signoff/schooner_rx.toml
CORNER ?= tt

.PHONY: setup rtl prbs test eye layout signoff clean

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

# Magic runs in build/layout so that nothing it leaves behind lands in the tree.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/equalizer.gds

build/layout/equalizer.gds: layout/equalizer.tcl layout/mark_resistors.py layout/plot_layout.py
	mkdir -p build/layout
	cd build/layout && LAYOUT_GDS=equalizer_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/equalizer.tcl > magic.log 2>&1 || (tail -20 magic.log; false)
	klayout -b -r layout/mark_resistors.py -rd input_path=build/layout/equalizer_magic.gds -rd output_path=$@
	klayout -b -r layout/plot_layout.py -rd input_path=$@ -rd output_path=build/layout/equalizer.png \
		-rd layer_props=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
