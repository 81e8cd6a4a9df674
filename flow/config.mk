# Dither controller on ihp-sg13g2

CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# Design
export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CTRL_FLOW)/../rtl/ctrl.sv
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners and run
export CORNERS = slow fast
export NUM_CORES = 2
export OR_SEED = 1

# Floorplan
# The stock power grid sets the size. Its TopMetal straps need 13.6 um plus 40 um of core height
# (PDN-0185 refused 14 rows, 52.92 um), and its ring takes 16.5 um outside the core.
# A 60.48 um core is therefore placed 20.16 um in from the left edge and 18.90 um up from the
# bottom, which keeps the sites on the 0.48 um x grid and the rows on the 3.78 um row grid.
export DIE_AREA = 0 0 100.80 98.28
export CORE_AREA = 20.16 18.90 80.64 79.38
export PLACE_DENSITY = 0.6

# Tracks and global routing on the cell grid
export MAKE_TRACKS = $(CTRL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW)/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 also binds the clock buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.2

# Fill cells without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
