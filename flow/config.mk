export DESIGN_NAME     = khuta_cal
export DESIGN_NICKNAME = khuta_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(KHUTA_ROOT)/rtl/khuta_cal.sv
export SDC_FILE      = $(KHUTA_ROOT)/flow/khuta_cal.sdc

# CORNERS
export KHUTA_LIBERTY  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KHUTA_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KHUTA_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.40

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
