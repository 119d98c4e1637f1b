# klockring_ctrl on ASAP7 through the stock OpenROAD flow (flow/run.sh)
export PLATFORM    = asap7
export DESIGN_NAME = klockring_ctrl
export WORK_HOME   = build/flow

export VERILOG_FILES = $(addprefix logic/,reset_sync.sv fb_edge_counter.sv gray_sync.sv edge_window.sv \
                         lock_detector.sv gain_calibration.sv ctrl_registers.sv ctrl_sequencer.sv centring.sv \
                         klockring_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = flow/klockring_ctrl.sdc

# Corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# Timing repair
# The tree shifts the port budgets, so timing is repaired once after the tree, with the SDC read
# again in flow/post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = flow/post_cts.tcl
export KLOCKRING_SDC     = flow/klockring_ctrl.sdc
export HOLD_SLACK_MARGIN = 20
export SKIP_LAST_GASP    = 1
