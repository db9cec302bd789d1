IVERILOG ?= iverilog
PYTHON ?= python3

RTL_SOURCES := rtl/sequencer.sv
COSIM_SOURCES := benches/sequencer_cosim.sv
CHANNEL_RUN := build/signoff/bulquad.sim.channel/spec/channel/typical
DAC_STEP_LOG := build/signoff/bulquad.sim.dac_step/spec/dac_step/typical/run.log

.PHONY: setup rtl channel test transfer-gain ron crossings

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

# drawn cdac array; the script needs the klayout module of $(PYTHON_EXE)
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout:
	$(PYTHON_EXE) layout/cdac_array.py build/layout/cdac_array.gds

layout-png:
	$(PYTHON_EXE) layout/cdac_array.py build/layout/cdac_array.gds --png doc/cdac_array.png

# gate netlist of the sequencer on the kit's cells, for the transistor-level power bench
SKY130HD ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SKY130HD_TT := $(SKY130HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
GATES := build/gates

.PHONY: sequencer-netlist

sequencer-netlist: $(GATES)/sequencer_gates.spice

$(GATES)/sequencer_gates.spice: $(RTL_SOURCES) flow/gates_to_spice.py
	mkdir -p $(@D)
	yosys -q -l $(GATES)/yosys.log -p "read_liberty -lib $(SKY130HD_TT); read_slang $(RTL_SOURCES); \
	  hierarchy -check -top sequencer; synth -top sequencer -flatten; \
	  dfflibmap -dont_use *lpflow* -liberty $(SKY130HD_TT); \
	  abc -dont_use *lpflow* -dont_use *probe* -liberty $(SKY130HD_TT); opt_clean; \
	  setundef -zero; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  splitnets -ports; insbuf -buf sky130_fd_sc_hd__buf_2 A X; opt_clean -purge; check -assert; \
	  tee -q -o $(GATES)/sequencer_stat.txt stat -liberty $(SKY130HD_TT); write_json $(GATES)/sequencer.json"
	$(PYTHON) flow/gates_to_spice.py $(GATES)/sequencer.json $(SKY130HD)/spice/sky130_fd_sc_hd.spice $@
