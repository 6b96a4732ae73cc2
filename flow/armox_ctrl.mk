# armox_ctrl on sky130hd

ARMOX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
PDK_ROOT ?= /opt/pdk
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = armox_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ARMOX_ROOT)/rtl/armox_ctrl.sv
export SDC_FILE = $(ARMOX_ROOT)/flow/armox_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is in ns, and ABC would take its period as ps
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Floorplan and placement, packed so that the clock wires stay short
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.75

# Clock tree
# Build the tree from clkbuf_1 with no dummy loads. The inferred clkbuf_16
# tree and its balancing loads drew half of the logic's power, and 71 flops
# at 20 MHz need neither. CTS_ARGS replaces the stock arguments, so the
# stock clustering and net repair are named again.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
	-buf_list sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load

# Repair at both ends of the rail and temperature. The kit's fast view
# stops at 1.95 V, just under the rail's 1.98 V top.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree in post_cts.tcl, which reads the SDC again.
# SDC_FILE is unset by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ARMOX_ROOT)/flow/post_cts.tcl
export ARMOX_SDC = $(SDC_FILE)
