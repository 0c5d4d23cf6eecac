# The event sequencer through the kit's stock OpenROAD flow (ORFS under $FLOW_HOME, platform
# sky130hd); flow/sequencer_flow.sh passes KAZAN_ROOT, the project's root.
export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(KAZAN_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(KAZAN_ROOT)/flow/sequencer.sdc
# SystemVerilog (always_ff, logic): Yosys's slang front end, as in scripts/synth_sequencer.tcl.
export SYNTH_HDL_FRONTEND = slang

# Timing and repair at both ends of the channel's range (1.7 to 1.9 V, -20 to 85 C): the kit's
# slow cells at 1.60 V and 100 C, and its fast ones at 1.95 V and -40 C, bound it on each side.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repair aims 0.1 ns above zero, so the flow's last slack is not left at the edge.
export HOLD_SLACK_MARGIN = 0.1

# About a dozen cells: a 70 um square die, so that the core (60 um) holds the met4 and met5
# straps of the platform's power grid (27 um pitch; a 30 um core left no room for met5).
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.3

# One thread: a bench is one process's CPU time, and signoff runs other benches beside it.
export NUM_CORES = 1
