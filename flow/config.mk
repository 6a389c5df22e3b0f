# ==============================================================================
# config.mk  Stock flow settings of the SAR control on sg13g2_stdcell
# ==============================================================================

# Design
FILCOUNT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = filcount_sar
export DESIGN_NICKNAME    = filcount_sar
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FILCOUNT_FLOW)/../rtl/filcount_sar.sv
export SDC_FILE           = $(FILCOUNT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period for ABC from a clk_period line, which the
# constraint file does not have, so it is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 62500

# Floorplan and placement
export CORE_UTILIZATION = 30
export MAKE_TRACKS      = $(FILCOUNT_FLOW)/tracks.tcl
export PLACE_DENSITY    = 0.60

# Pins
# On the east and west edges the ring's via stacks to every Metal1 rail leave
# Metal3 pins little room, which cost the router many iterations on the
# clock pin, so the pins go on the north and south edges only.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Timing corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, at its leaves and its root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Finish
# Decap cells are left out of the fill, and the fill shapes and the drop
# analysis, which no figure of the block reads, are skipped.
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL          = 0
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
