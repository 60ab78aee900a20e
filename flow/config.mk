# ==============================================================================
# config.mk : ORFS configuration of the ZARDO logic on asap7
# ==============================================================================

export PLATFORM    = asap7
export DESIGN_NAME = zardo_digital

ZARDO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ZARDO_ROOT)/rtl/zardo_pkg.sv \
                            $(ZARDO_ROOT)/rtl/zardo_prbs7.sv \
                            $(ZARDO_ROOT)/rtl/zardo_serializer.sv \
                            $(ZARDO_ROOT)/rtl/zardo_regs.sv \
                            $(ZARDO_ROOT)/rtl/zardo_sequencer.sv \
                            $(ZARDO_ROOT)/rtl/zardo_cal.sv \
                            $(ZARDO_ROOT)/rtl/zardo_digital.sv
export SDC_FILE           = $(ZARDO_ROOT)/flow/constraint.sdc
export POST_FLOORPLAN_TCL = $(ZARDO_ROOT)/flow/clock_sources.tcl

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 55
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 1
export PLACE_DENSITY      = 0.65
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# A buffer on the ckword or cmpck port stops the tree builder on that net
export BUFFER_PORTS_ARGS = -inputs
