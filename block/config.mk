# ----------------------------------------------------------------------
# config.mk   OpenROAD-flow-scripts design of an eladia block
# ----------------------------------------------------------------------

# eladia.block sets ELADIA_ROOT, ELADIA_BLOCK, ELADIA_TOP, ELADIA_NETLIST and
# ELADIA_GDS on the make command line.

export DESIGN_NICKNAME = $(ELADIA_BLOCK)
export DESIGN_NAME     = $(ELADIA_TOP)
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------
# Netlist and constraints
# ----------------------------------------------------------------------

# The netlist is structural and goes to the floorplan as written, so
# Yosys remaps nothing.
export VERILOG_FILES       = $(ELADIA_NETLIST)
export SYNTH_NETLIST_FILES = $(ELADIA_NETLIST)
export SDC_FILE            = $(ELADIA_ROOT)/block/constraint.sdc

# ----------------------------------------------------------------------
# eladia views
# ----------------------------------------------------------------------

ELADIA_CELLS = el_ecrl_buf_1 el_ecrl_nand2_1 el_ecrl_xor2_1 el_cmos2ad_1 el_ad2cmos_1

export ADDITIONAL_LEFS = $(foreach cell,$(ELADIA_CELLS),$(ELADIA_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_GDS  = $(foreach cell,$(ELADIA_CELLS),$(ELADIA_GDS)/$(cell).gds)
export ADDITIONAL_LIBS = $(ELADIA_ROOT)/lib/eladia__tt_025C_1v80.lib

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# 20 rows of 54.4 um hold two met4 and two met5 straps of the platform's
# grid. The pdn step refuses a core that takes fewer (PDN-0185 at 28.5 um).
export DIE_AREA  = 0 0 64.4 64.6
export CORE_AREA = 5.06 5.44 59.34 59.84

export PLACE_DENSITY = 0.40

# ----------------------------------------------------------------------
# PC and dual-rail nets
# ----------------------------------------------------------------------

# A PC net is a supply of the adiabatic gates. The floorplan marks every
# eladia instance dont_touch, each stage that may add or swap a cell marks
# the PC and dual-rail nets again, and clock-tree synthesis builds the tree
# of clk alone.
DONT_TOUCH = $(ELADIA_ROOT)/block/dont_touch.tcl

export PRE_FLOORPLAN_TCL     = $(ELADIA_ROOT)/block/floorplan.tcl
export PRE_PDN_TCL           = $(ELADIA_ROOT)/block/pdn.tcl
export POST_PDN_TCL          = $(ELADIA_ROOT)/block/pdn.tcl
export PRE_GLOBAL_PLACE_TCL  = $(DONT_TOUCH)
export PRE_RESIZE_TCL        = $(DONT_TOUCH)
export PRE_CTS_TCL           = $(DONT_TOUCH)
export PRE_GLOBAL_ROUTE_TCL  = $(DONT_TOUCH)
export PRE_DETAIL_ROUTE_TCL  = $(DONT_TOUCH)

export DONT_BUFFER_PORTS       = 1
export REMOVE_ABC_BUFFERS      = 0
export SKIP_REPAIR_TIE_FANOUT  = 1
export CTS_ARGS                = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# Antenna diodes would hang kit cells on the PC and dual-rail nets.
export SKIP_ANTENNA_REPAIR     = 1

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

export NUM_CORES = 2
