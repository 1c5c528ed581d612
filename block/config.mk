# ----------------------------------------------------------------------------------------------
# config.mk: ORFS configuration of the glue block
# ----------------------------------------------------------------------------------------------

# BLOCK_ROOT, BLOCK_CELLS, BLOCK_MUX, BLOCK_DONT_USE and TAP_SPACING come from the project's Makefile
export DESIGN_NAME     = zu_glue
export DESIGN_NICKNAME = zu_glue
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_ROOT)/block/rtl/zu_glue.v \
                       $(BLOCK_ROOT)/block/rtl/roles.v \
                       $(BLOCK_ROOT)/$(BLOCK_MUX)
export SDC_FILE      = $(BLOCK_ROOT)/block/zu_glue.sdc

# Library cells
export ADDITIONAL_LEFS     = $(foreach cell,$(BLOCK_CELLS),$(BLOCK_ROOT)/build/cells/$(cell)/$(cell).lef)
export ADDITIONAL_GDS      = $(foreach cell,$(BLOCK_CELLS),$(BLOCK_ROOT)/build/cells/$(cell)/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(BLOCK_ROOT)/lib/zupitch_tt.lib

# The resizer would swap zu_rmux_x1 for the kit's AOI22 of the same function
export DONT_USE_CELLS += sg13g2_a22oi_1 $(BLOCK_DONT_USE)

# Taps and supply grid
export TAPCELL_TCL = $(BLOCK_ROOT)/block/tapcell.tcl
export PDN_TCL     = $(BLOCK_ROOT)/block/pdn.tcl

# Decap cells are left out: write_cdl drops them although they hold devices
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60
