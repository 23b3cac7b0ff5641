# dsadc controller on sky130hd

export DESIGN_NAME = dsadc_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/dsadc_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# Keep the power stripes' met3 via pads several microns from the right edge, because pins placed
# beside them on met3 break the m3.2 spacing in the GDS while the router reports no violation.
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 5 5 85 85
export PLACE_DENSITY = 0.60

# Corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold past zero, because the flow repairs on estimated parasitics and the bench times the extracted ones
export HOLD_SLACK_MARGIN = 0.1
