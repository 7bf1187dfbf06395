# ----------------------------------------------------------------------------
# config.mk    ORFS settings of the sequencer on sky130hd
# ----------------------------------------------------------------------------

export DESIGN_NAME     = tobra_seq
export DESIGN_NICKNAME = tobra_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TOBRA_ROOT)/rtl/tobra_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TOBRA_ROOT)/flow/tobra_seq.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit has no view at 125 C. At 1.60 V its cold ss view is slower than
# the 100 C one, and its hot ff view is the faster one at 1.95 V, so these
# two bound the macro's range.
LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, clock tree and repair
# ----------------------------------------------------------------------------

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TOBRA_ROOT)/flow/post_cts.tcl
export TOBRA_SDC              = $(TOBRA_ROOT)/flow/tobra_seq.sdc

# ----------------------------------------------------------------------------
# Control buffers, supply grid and pins
# ----------------------------------------------------------------------------

# The RTL's kit buf_2 drive the control outputs, so only the inputs get port
# buffers, and the hook marks the five buffers dont_touch before any repair.
export BUFFER_PORTS_ARGS  = -inputs
export PRE_FLOORPLAN_TCL  = $(TOBRA_ROOT)/flow/keep_buffers.tcl

# Nothing above met4: the grid stops there, and so does routing
export PDN_TCL            = $(TOBRA_ROOT)/flow/pdn.tcl
export MAX_ROUTING_LAYER  = met4
export IO_CONSTRAINTS     = $(TOBRA_ROOT)/flow/pins.tcl
