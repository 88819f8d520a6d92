# DESIGN_NAME is thurcmp_seq_always or thurcmp_seq_core, given by flow/run.tcl.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export PLATFORM = ihp-sg13g2

# SYNTHESIS
# The always-on part instantiates kit cells by hand, which Yosys reads from the Liberty as
# blackboxes, so their names and sizes pass through unchanged.
export VERILOG_FILES = $(PROJECT_DIR)/logic/thurcmp_seq_pkg.sv $(PROJECT_DIR)/logic/$(DESIGN_NAME).sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --threads 1
export SDC_FILE = $(FLOW_DIR)/thurcmp_seq.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
ifeq ($(DESIGN_NAME),thurcmp_seq_always)
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
endif
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 4
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too. The timing repair after the tree runs
# in POST_CTS_TCL, once the port delays can follow the tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The dummy load that CTS adds to balance a leaf has no output net, and the flow's final
# pictures then stop on it (GUI-0111) and never return.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
