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

# A fixed die, kept small because the clock's wire is a large part of the power
export DIE_AREA      = 0 0 130 130
export CORE_AREA     = 10 10 120 120
export PLACE_DENSITY = 0.65

# Small clock buffers in large clusters: the stock choice of clkbuf_16 throughout cost about 20 uW at 10 MHz
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_4 -root_buf sky130_fd_sc_hd__clkbuf_4 \
                  -sink_clustering_size 30 -sink_clustering_max_diameter 100

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
export NUM_CORES          = 2
