export DESIGN_NAME = kisal_trim
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/kisal_trim.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner, so it is given both extremes that the figures are read at.
# ss at 1.60 V and 100 C and ff at 1.95 V and -40 C are the slowest and fastest libraries that
# the kit ships near the 1.8 V domain, and they bracket the regulator's -40 to 85 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed die, because ten registers at a set utilisation give a core narrower than the pitch
# of the met4 and met5 supply stripes (27 um). The core's corners lie on the site grid
# (0.46 x 2.72 um), so the floorplan does not move them.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52
