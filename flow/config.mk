# Sequencer on sky130hd through the stock flow; DONQS_ROOT is set by bench/flow.py
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = donqs_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DONQS_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(DONQS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# the sequencer's clock gates become the kit's dlclkp cell
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# slow and fast Liberty for repair and timing
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A fixed die, because a utilisation target on a few hundred cells gives a core too small for the power straps
export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 10 10 150 150
export PLACE_DENSITY = 0.45

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
export NUM_CORES          = 2
