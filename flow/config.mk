# ------------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow settings of the trim register
# ------------------------------------------------------------------------------

export DESIGN_NAME        = trim_register
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/trim_register.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Fixed die, core edges on the site and row grid
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.74 54.4

# Pins fixed where the macro's script joins them
export IO_CONSTRAINTS     = $(DESIGN_DIR)/io.tcl

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------

KIT_LIBERTY               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Magic's full rules refuse the poly contacts of this delay buffer as the kit
# draws it (licon.8a), and the macro's DRC includes the routed block.
export DONT_USE_CELLS     = sky130_fd_sc_hd__clkdlybuf4s15_1

# Hold is repaired to 0.1 ns, so that the extracted routes still leave some.
export HOLD_SLACK_MARGIN  = 0.1

# One thread on the shared machine
export NUM_CORES          = 1
