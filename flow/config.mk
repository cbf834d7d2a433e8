# sculpt_logic through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Read by $FLOW_HOME's Makefile as DESIGN_CONFIG; run by flow/flow.tcl (make flow).
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = sculpt_logic
export DESIGN_NICKNAME = sculpt_logic
export PLATFORM        = ihp-sg13g2

# Every module of rtl/ but the two d_cosim wrappers (logic_cosim, cosim_top); the package first.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,trim_pkg.sv sync2.sv rst_sync.sv cdc_cfg.sv \
  div_meter.sv regs.sv seq.sv rc_cal.sv band_search.sv cp_trim.sv lock_det.sv ssc_calc.sv \
  tri_gen.sv mash2.sv sculpt_logic.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# the same SDC under a name of the project's own: ORFS unsets SDC_FILE before the CTS hook
export SCULPT_SDC = $(FLOW_DIR)/constraint.sdc
# ABC maps for the fastest clock (DIV, 3.25 ns)
export ABC_CLOCK_PERIOD_IN_PS = 3250

# The stock flow repairs one corner unless given both: slow for setup, fast for hold.
export CORNERS = slow fast

# Floorplan: 916 flops and about 13,300 cells after synthesis; a square core at 45% utilisation.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the tree too: leaves of 8 at most, root buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, with the SDC read again on the built tree (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
# CPU: repair the worst quarter of the failing endpoints, and skip the floorplan's repair of
# synthesis's own buffers (they are removed instead)
export TNS_END_PERCENT = 25
export REMOVE_ABC_BUFFERS = 1
# the one timing repair is the one after the tree (flow/post_cts.tcl); none after global
# routing (the sign-off timing judges the routed layout with its extracted parasitics)
export SKIP_INCREMENTAL_REPAIR = 1

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a global
# router's layer adjustment of 0.3: the platform's own tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler without decap cells (ORFS places it after detailed routing); ORFS's metal fill
# (Metal1 to TopMetal2) for the deck's density rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
