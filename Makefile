IVERILOG ?= iverilog
PYTHON ?= python3

RTL_SOURCES := rtl/sequencer.sv
COSIM_SOURCES := benches/sequencer_cosim.sv
CHANNEL_RUN := build/signoff/bulquad.sim.channel/spec/channel/typical
DAC_STEP_LOG := build/signoff/bulquad.sim.dac_step/spec/dac_step/typical/run.log

.PHONY: setup rtl channel test transfer-gain ron crossings hold-long

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

rtl: build/rtl/sequencer.vvp

# the d_cosim wrapper sits with the benches, since rtl/ holds only what is synthesised
build/rtl/sequencer.vvp: $(RTL_SOURCES) $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(RTL_SOURCES) $(COSIM_SOURCES)

# tone recovery at the typical corner, on the extracted array
channel: setup rtl layout
	signoff sim signoff/bulquad.toml channel --corner typical
	$(PYTHON) -m bulquad.recover $(CHANNEL_RUN)/codes.txt --magnitude 0.4 --phase 30

test: setup
	$(PYTHON) -m pytest -q tests

# transfer gain of the top-plate node, committed in bulquad/transfer_gain.txt
transfer-gain: layout
	signoff sim signoff/bulquad.toml dac_step --corner typical
	$(PYTHON) -m bulquad.gain $(DAC_STEP_LOG)

# mixer pass-gate resistance from 0.05 to 0.95 V at every corner
ron:
	signoff sim signoff/bulquad.toml mixer

# each block's shortest bench at the crossings of the ranges, written to doc/crossings.md
CROSSING_CHANNEL ?= ff_hot_low_supply_passives_high
crossings: setup rtl layout
	$(PYTHON) benches/record.py crossings --channel $(CROSSING_CHANNEL)

# the hold bench with a 0.5 ms track, about 2.3 CPU hours a condition, written to doc/hold_long.md
hold-long: setup layout
	$(PYTHON) benches/record.py hold-long

# drawn cdac array; the script needs the klayout module of $(PYTHON_EXE)
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout:
	$(PYTHON_EXE) layout/cdac_array.py build/layout/cdac_array.gds

layout-png:
	$(PYTHON_EXE) layout/cdac_array.py build/layout/cdac_array.gds --png doc/cdac_array.png
