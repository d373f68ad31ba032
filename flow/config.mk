# wake_seq flow configuration

export DESIGN_NAME = wake_seq
export PLATFORM = sky130hd

# project sources
export WAKE_SEQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(WAKE_SEQ_FLOW)/../rtl/wake_seq.sv
export SDC_FILE = $(WAKE_SEQ_FLOW)/wake_seq.sdc

# The flow passes the SDC's period to abc as picoseconds, so give it in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# slow and fast corners
# The fast corner is ff at -40 C, where hold is worst within the macro's
# conditions (0.158 ns against 0.173 ns at 100 C on the routed block). Its
# supply is 1.95 V, below the macro's 1.98 V, because the kit has no Liberty
# above 1.95 V.
export SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.50

# timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Build the clock tree without dummy loads. Their open outputs end PD's paths
# through the clock gate, and the final report's worst-path image then hangs.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
