# Donqs build, simulation and sign-off

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/donqs.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS    := sky130_fd_sc_hd__buf_2

.PHONY: all sim test history budget pytest signoff pending clean

all: build/cosim/sequencer.vvp build/kit/sc_hd_cells.spice

build/cosim/sequencer.vvp: rtl/sequencer.sv bench/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# the kit's buffer subcircuits, copied at build time and never committed
build/kit/sc_hd_cells.spice: $(KIT_CELLS)
	@mkdir -p $(dir $@)
	$(PYTHON) tools/kit_cells.py $< $(CELLS) > $@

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

clean:
	rm -rf build
