# Calibration logic through the stock flow

export DESIGN_NAME = mulra_cal
export DESIGN_NICKNAME = mulra_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MULRA_ROOT)/rtl/mulra_cal.sv
export SDC_FILE = $(MULRA_ROOT)/flow/mulra_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of about 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
