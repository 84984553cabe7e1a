# Habcom encoder on sky130hd, for the stock OpenROAD flow

export DESIGN_NAME = habcom_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/habcom_encoder.sv)
export SDC_FILE = $(abspath $(DESIGN_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# Liberty corners
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
# At 50% the core is too narrow for the platform's met4 straps (PDN-0185).
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Only the code outputs get port buffers. The SR latches' own output stages drive the thermometer
# lines, and a buffer there cost 0.22 ns on the slow setup path.
export BUFFER_PORTS_ARGS = -outputs

# One thread, so that every run places and routes alike
export NUM_CORES = 1
