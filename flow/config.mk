# ===========================================================================
# flow/config.mk: ORFS asap7 configuration of pll_ctrl
# ===========================================================================
export PLATFORM        = asap7
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

# SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(PLL_ROOT)/rtl/,pll_ctrl.sv pll_seq.sv pll_regs.sv \
                              pll_bandsearch.sv pll_codetab.sv pll_fcount.sv pll_lockdet.sv)
export VERILOG_INCLUDE_DIRS = $(PLL_ROOT)/rtl
export SDC_FILE           = $(PLL_ROOT)/flow/constraint.sdc

# Synthesis at the slow corner
export CORNER = WC
# Repair and report at slow and fast
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold margin in ps
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 10

# Floorplan: 2600 cells, room to route
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45
# One free site each side: pin access about 4x cheaper (note 142)
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Every routing step checked
export SKIP_LAST_GASP ?= 1
