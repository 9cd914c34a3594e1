# ----------------------------------------------------------------------
# config.mk  ORFS settings of celer_cal on sky130hd
# ----------------------------------------------------------------------
CELER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CELER_ROOT := $(patsubst %/,%,$(dir $(CELER_FLOW)))
CELER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = celer_cal
export DESIGN_NICKNAME = celer_cal
export PLATFORM        = sky130hd

# ---------------------------------------------------------------- synthesis
export VERILOG_FILES      = $(CELER_ROOT)/rtl/celer_cal.sv
export SDC_FILE           = $(CELER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Registers on both edges leave half a period between them, so ABC maps
# for 3.125 ns. The kit's half adders were slower than plain gates on
# those paths.
export ABC_CLOCK_PERIOD_IN_PS = 3125
export ADDER_MAP_FILE         =

# At the slow corner dfrtn_1 needs up to 0.46 ns of setup and dfstp_1 takes
# 1.26 ns from clock to output. Falling-edge registers are therefore dfrtp
# behind a clock inverter, and set registers are reset ones with inverted
# data. The platform appends its own list to this one.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfrtn_* sky130_fd_sc_hd__dfstp_* \
                        sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbbp_* \
                        sky130_fd_sc_hd__dfbbn_*

# ---------------------------------------------------------------- corners
# ss_n40C_1v60 lies below the slow corner (ss, 1.7 V, -40 C) in supply at
# the same temperature. ff_n40C_1v95 lies above the fast supply (1.9 V) at
# the cold end of the range. At 1.95 V the kit's flip-flops switch faster
# cold than hot, and every hold path starts at one, so this block showed
# less hold slack with it than with ff_100C_1v95.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
# A dense placement keeps the half-period paths short.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5 5 75 75
export PLACE_DENSITY = 0.80

# ---------------------------------------------------------------- timing repair
# The port budgets count from the tree's mean arrival, so the repair after
# clock tree synthesis runs in post_cts.tcl once the SDC has been read
# again. SDC_FILE is unset in that step, hence the second name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CELER_FLOW)/post_cts.tcl
export CELER_SDC              = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.05
# Detailed routing took up to 0.2 ns from the slow corner's setup slack
# after the repairs, so they aim 0.2 ns above zero.
export SETUP_SLACK_MARGIN     = 0.2

# ---------------------------------------------------------------- run
export NUM_CORES = 2
export OR_SEED   = 1
