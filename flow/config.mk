export DESIGN_NAME = minab_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(MINAB_ROOT)/rtl/minab_trim.sv
export SDC_FILE      = $(MINAB_ROOT)/flow/constraint.sdc

# both corners are repaired and reported, and the power ring needs a core of 100 um or more
export CORNERS = slow fast
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5
# repair hold to 0.1 ns beyond the clock's hold uncertainty
export HOLD_SLACK_MARGIN = 0.1

# the cells' fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break M1.b beside some cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
