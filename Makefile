# Donqs build, simulation and sign-off

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/donqs.toml
CORE     := signoff/donqs_core.toml
# the layout scripts need the klayout module
PYTHON_EXE ?= python3
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS    := sky130_fd_sc_hd__buf_2
# cores for the record targets, and CASES to narrow one (for example CASES="--corners ss_cold_hv")
RECORD_CORES ?= 2
CASES    ?=

.PHONY: all sim test history budget pytest signoff signoff-core layout-png pending clean crossings mismatch range \
	ripple decisions comparator-offset logic flow model-transfer model-range model-train model-noise plots

all: build/cosim/sequencer.vvp build/kit/sc_hd_cells.spice build/bench/ccal.spice build/gds/core.gds build/model/channel.vvp

# a target left half-written by a failed step is removed
.DELETE_ON_ERROR:

build/cosim/sequencer.vvp: rtl/sequencer.sv bench/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# the channel model with its testbench; bench/model.py builds its own copy in its run folder
build/model/channel.vvp: rtl/sequencer.sv model/donqs_channel.sv bench/model/channel_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s channel_tb -o $@ $^

# the kit's buffer subcircuits, copied at build time and never committed
build/kit/sc_hd_cells.spice: $(KIT_CELLS)
	@mkdir -p $(dir $@)
	$(PYTHON) tools/kit_cells.py $< $(CELLS) > $@

# the drawn core: Magic's generators give the devices, core.py places and wires them
build/devices/load.gds: layout/devices.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl

build/gds/core.gds: layout/core.py build/devices/load.gds
	$(PYTHON_EXE) layout/core.py

layout-png: build/gds/core.gds
	$(PYTHON_EXE) layout/png.py doc/core_layout.png

# lone copy of the calibration capacitor, as drawn in the integrator, for the benches' ac runs
build/bench/ccal.spice: ip/integrator.spice bench/ccal.py
	@mkdir -p $(dir $@)
	$(PYTHON) bench/ccal.py $< > $@

sim: all
	$(SIGNOFF) sim $(CONFIG) decide --corner tt

budget:
	$(PYTHON) budget/error_budget.py

# the sequencer's testbench and reset test around the model, and the stock flow with its power
logic: all
	$(SIGNOFF) sim $(CONFIG) logic --out build/runs/logic

flow: all
	$(SIGNOFF) sim $(CONFIG) flow --out build/runs/flow

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

signoff-core: all
	$(SIGNOFF) run $(CORE)

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: all pytest
	$(SIGNOFF) run $(CORE); core=$$?; $(SIGNOFF) run $(CONFIG); status=$$?; \
	$(MAKE) --no-print-directory pending; [ $$core -eq 0 ] && exit $$status; exit $$core

# two master periods: a 20 fC event in the last data window ahead of the next threshold window
history: all
	$(SIGNOFF) sim $(CONFIG) history --corner tt

# records too long for CI, each written into records/TARGET.txt with its failures
crossings: all
	$(PYTHON) tools/records.py -j $(RECORD_CORES) crossings $(CASES)

mismatch: all
	$(PYTHON) tools/records.py -j $(RECORD_CORES) mismatch $(CASES)

range: all
	$(PYTHON) tools/records.py -j $(RECORD_CORES) range $(CASES)

ripple: all
	$(PYTHON) tools/records.py -j $(RECORD_CORES) ripple $(CASES)

# the threshold rows and spread seeds with the old and the new step control at the latch
decisions: all
	$(PYTHON) tools/records.py -j $(RECORD_CORES) decisions $(CASES)

# core_tran's flip point under mismatch, 50 seeds a run (CASES="--runs tt:50" for one)
comparator-offset: all
	$(PYTHON) tools/records.py -j $(RECORD_CORES) offset $(CASES)

# datasheet plots, from the records and from runs of their own under build/plots
# Each run keeps the commit it started from, since signoff sim empties its folder first.
PLOTS_VENV := build/plots-venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python
PLOTS := doc/threshold_transfer.png doc/noise_corners.png doc/threshold_spread.png doc/channel_waveform.png \
	doc/sequencer_timing.png
BUILT := build/cosim/sequencer.vvp build/kit/sc_hd_cells.spice build/bench/ccal.spice build/gds/core.gds
CHANNEL := $(wildcard ip/*.spice) bench/sensor.spice bench/stimulus.spice

plots: layout-png $(PLOTS)

$(PLOTS_PYTHON):
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install matplotlib==3.11.2

build/plots/noise_%/spec/values.csv: bench/noise.sp bench/noise_estimate.py $(CHANNEL) $(BUILT)
	commit=$$(git describe --always --dirty --abbrev=7) && \
	$(SIGNOFF) sim $(CONFIG) noise --corner $* --out build/plots/noise_$* -j 1 && \
	echo $$commit > build/plots/noise_$*/commit.txt

build/plots/waveform/spec/waveform/tt/waveform.txt: bench/waveform.sp records/records.toml $(CHANNEL) $(BUILT)
	commit=$$(git describe --always --dirty --abbrev=7) && \
	$(SIGNOFF) sim records/records.toml waveform --corner tt --out build/plots/waveform -j 1 && \
	echo $$commit > build/plots/waveform/commit.txt

doc/noise_corners.png: tools/plots.py records/crossings.txt $(foreach corner,tt ss_cold ff_hot,build/plots/noise_$(corner)/spec/values.csv) | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) tools/plots.py noise $@

doc/threshold_spread.png: tools/plots.py $(foreach corner,tt ss_cold ff_hot,records/mismatch_$(corner).txt) | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) tools/plots.py spread $@

doc/channel_waveform.png: tools/plots.py build/plots/waveform/spec/waveform/tt/waveform.txt | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) tools/plots.py waveform $@

build/plots/diagram/diagram.vcd: rtl/sequencer.sv tb/diagram_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s diagram_tb -o build/plots/diagram/diagram.vvp $^
	cd build/plots/diagram && vvp -n diagram.vvp
	git describe --always --dirty --abbrev=7 > build/plots/diagram/commit.txt

doc/sequencer_timing.png: tools/timing_diagram.py build/plots/diagram/diagram.vcd | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) tools/timing_diagram.py build/plots/diagram/diagram.vcd build/plots/diagram/commit.txt $@

doc/threshold_transfer.png: tools/plots.py records/model_transfer.txt | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) tools/plots.py transfer $@

# records on the model, each with its parameters from the block runs at the corner, into records/model_*.txt
model-transfer: all
	$(PYTHON) tools/model_records.py -j $(RECORD_CORES) transfer $(CASES)

model-range: all
	$(PYTHON) tools/model_records.py -j $(RECORD_CORES) range $(CASES)

model-train: all
	$(PYTHON) tools/model_records.py -j $(RECORD_CORES) train $(CASES)

model-noise: all
	$(PYTHON) tools/model_records.py -j $(RECORD_CORES) noise $(CASES)

clean:
	rm -rf build
