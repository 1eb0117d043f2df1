PYTHON ?= python3
CONFIG := signoff/schooner_rx.toml
CORNER ?= tt

.PHONY: setup rtl prbs test eye layout flow signoff crossed supply-eye model-long adapt-run clean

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
eye: rtl layout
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

# The sequencer through the stock OpenROAD flow, timed at the slow and fast corners.
flow:
	$(PYTHON) flow/run_flow.py --out build/flow --image doc/sequencer_layout.png

signoff: rtl layout
	signoff run $(CONFIG)

# Every block's shortest bench at the crossed corners, four runs at a time. A bench whose row would miss
# still prints its figures, so failures are read from the summary, not from the exit status.
CROSSED_CORNERS := ss_cold_high ff_hot_low ss_hot_rc_bcs ff_hot_rc_wcs sf_hot_low fs_hot_low
CROSSED_BENCHES := ac tia_op nic limiter_stage loop cmloop bias_loop startup selftest

crossed: rtl layout
	rm -rf build/crossed
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim corners/crossed.toml $$0 --corner $$1 --out build/crossed/$$0_$$1 > build/crossed/$$0_$$1.log 2>&1; true'
	grep -h -E '^[a-z_]+ [a-z_]+: ' build/crossed/*.log | sort > build/crossed/summary.txt
	cat build/crossed/summary.txt

# The PRBS7 eye with a 20 mV supply step after the first pattern period, at tt and ss_hot, outside
# CI. The bench's own height covers both periods. The first period alone, cut from the same waveform
# before the step, gives the eye without it. A run that leaves no waveform fails that cut, because
# signoff sim exits 1 for any missed row.
SUPPLY_CORNERS := tt ss_hot

supply-eye: rtl layout
	rm -rf build/supply_eye
	mkdir -p build/supply_eye
	for corner in $(SUPPLY_CORNERS); do echo $$corner; done | \
	  xargs -P 2 -n 1 sh -c 'signoff sim corners/supply.toml eye_supply --corner $$0 --out build/supply_eye/$$0 > build/supply_eye/$$0.log 2>&1; true'
	for corner in $(SUPPLY_CORNERS); do \
	  grep -h -E '^eye_supply [a-z_]+: ' build/supply_eye/$$corner.log || exit 1; \
	  $(PYTHON) -c "$$SUPPLY_EYE_BEFORE" build/supply_eye/$$corner/spec/eye_supply/$$corner/eye.txt $$corner || exit 1; \
	done > build/supply_eye/summary.txt
	cat build/supply_eye/summary.txt

define SUPPLY_EYE_BEFORE
import sys
from rxmodel.eye import measure, read_waveform
from rxmodel.prbs import prbs7
time, value = read_waveform(sys.argv[1])
kept = time <= 50.8e-9
eye = measure(time[kept], value[kept], prbs7(254), 400e-12)
print(f"eye_supply {sys.argv[2]}: height_before_step_mv={eye.height * 1e3:.3f}")
endef
export SUPPLY_EYE_BEFORE

# The channel model's long runs at every corner, outside CI: eyes over 10^4 bits and more with noise
# drawn from .noise, bathtubs and the sensitivity at 1e-12. The table and the plots land in doc/.
MODEL_CORNERS := tt ss_hot ss_cold ff_hot ff_cold

model-long: rtl layout
	rm -rf build/model_long
	mkdir -p build/model_long
	for corner in $(MODEL_CORNERS); do echo $$corner; done | \
	  xargs -P 5 -n 1 sh -c 'signoff sim $(CONFIG) model_long --corner $$0 --out build/model_long/$$0 > build/model_long/$$0.log 2>&1'
	$(PYTHON) tools/model_long_report.py build/model_long doc

# The adaptive loop on transistors at tt from ADAPT_EN to ADAPT_DONE, outside CI: about three hours on
# one thread. The start code and light are set in benches/adapt_run.sp from the model's closed loop.
adapt-run: rtl layout
	rm -rf build/adapt_run
	mkdir -p build/adapt_run
	signoff sim $(CONFIG) adapt_run --corner tt --out build/adapt_run/sim > build/adapt_run/run.log 2>&1; true
	grep -h -E '^(adapt_run tt: |# codes: |# ADAPT_DONE)' build/adapt_run/run.log build/adapt_run/sim/spec/adapt_run/tt/*.log \
		2>/dev/null | sort -u > build/adapt_run/summary.txt
	grep -q '^adapt_run tt: ' build/adapt_run/summary.txt || (tail -20 build/adapt_run/run.log; false)
	cat build/adapt_run/summary.txt

clean:
	rm -rf build
