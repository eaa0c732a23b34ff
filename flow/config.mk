FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_FOLDER := $(abspath $(FLOW_FOLDER)/..)

export DESIGN_NAME = rivulet_logic
export DESIGN_NICKNAME = rivulet_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_FOLDER)/rtl/,synchroniser.sv reset_synchroniser.sv sequencer.sv edge_code.sv edge_calibration.sv registers.sv rivulet_logic.sv)
export SDC_FILE = $(FLOW_FOLDER)/rivulet_logic.sdc

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_FLOORPLAN_TCL = $(FLOW_FOLDER)/keep_clock_buffer.tcl
export PRE_PDN_TCL = $(FLOW_FOLDER)/release_clock_buffer.tcl
export POST_PDN_TCL = $(FLOW_FOLDER)/keep_clock_buffer.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
