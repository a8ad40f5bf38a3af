# Logic flow configuration
# PROJECT is the project's root as seen from the run folder (flow/run.tcl passes it).
export PROJECT ?= ../..
export DESIGN_NAME = vco_logic
export DESIGN_NICKNAME = vco_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/phase_decode.sv $(PROJECT)/rtl/first_diff.sv \
                       $(PROJECT)/rtl/ring_sub.sv $(PROJECT)/rtl/vco_logic.sv
export SDC_FILE = $(PROJECT)/flow/vco_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast

# margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# floorplan
# The kit's power ring needs a core of 100 um or more, 20 um inside the die. The core leaves the
# logic room to grow by a third.
export DIE_AREA = 0 0 170 170
export CORE_AREA = 20 20 150 150
export PLACE_DENSITY = 0.65

# Decap cells break the kit's rule M1.b, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# routing grid
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl
