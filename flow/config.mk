# ----------------------------------------------------------------
# config.mk  stock flow settings of the sequencer
# ----------------------------------------------------------------
# flow/run.sh copies the sources into DUIRA_DESIGN and sets it.

export DESIGN_NAME     = duira_sequencer
export DESIGN_NICKNAME = duira_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DUIRA_DESIGN)/duira_sequencer.sv
export SDC_FILE           = $(DUIRA_DESIGN)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------
# Corners
# ----------------------------------------------------------------
# The slow and fast libraries bracket the channel's ss 1.7 V 0 C and
# ff 1.9 V 85 C corners.

export SKY130_HD_LIB  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------

export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# ----------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------
# Sink clusters stay within the fanout limit of constraint.sdc.

export CTS_CLUSTER_SIZE = 16

# ----------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------
# Repair after the tree is skipped and done in POST_CTS_TCL instead, with
# the constraints read again once the tree is built.

export HOLD_SLACK_MARGIN      = 0.25
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DUIRA_DESIGN)/post_cts.tcl
export DUIRA_SDC              = $(DUIRA_DESIGN)/constraint.sdc

# ----------------------------------------------------------------
# Run
# ----------------------------------------------------------------
# The flow's make lvs fails as installed, because the platform's LVS deck
# can't read a resistor of the cells' CDL, so the routed sequencer has no
# LVS.

export NUM_CORES ?= 2
export OR_SEED    = 7
