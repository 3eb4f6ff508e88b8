export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_reg.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_reg.sdc
export SYNTH_HDL_FRONTEND = slang

# the platform grid's ring and top-metal straps need a core near 100 um wide
export DIE_AREA = 0 0 135 135
export CORE_AREA = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.6

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the kit's full rule deck, not the platform's default minimal one
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/sg13g2_maximal.lydrc

export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# no decap cells, so fill placed before detailed routing stays clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
