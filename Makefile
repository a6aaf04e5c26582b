# Donqs build, simulation and sign-off

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/donqs.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS    := sky130_fd_sc_hd__buf_2
# cores for the record targets, and CASES to narrow one (for example CASES="--corners ss_cold_hv")
RECORD_CORES ?= 2
CASES    ?=

.PHONY: all sim test history budget pytest signoff pending clean crossings mismatch range

all: build/cosim/sequencer.vvp build/kit/sc_hd_cells.spice build/bench/ccal.spice

# a target left half-written by a failed step is removed
.DELETE_ON_ERROR:

build/cosim/sequencer.vvp: rtl/sequencer.sv bench/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# the kit's buffer subcircuits, copied at build time and never committed
build/kit/sc_hd_cells.spice: $(KIT_CELLS)
	@mkdir -p $(dir $@)
	$(PYTHON) tools/kit_cells.py $< $(CELLS) > $@

# lone copy of the calibration capacitor, as drawn in the integrator, for the benches' ac runs
build/bench/ccal.spice: ip/integrator.spice bench/ccal.py
	@mkdir -p $(dir $@)
	$(PYTHON) bench/ccal.py $< > $@

sim: all
	$(SIGNOFF) sim $(CONFIG) decide --corner tt

budget:
	$(PYTHON) budget/error_budget.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: all pytest
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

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

clean:
	rm -rf build
