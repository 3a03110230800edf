export DESIGN_NAME = ashmod_ctrl
export PLATFORM    = ihp-sg13g2

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT     := $(abspath $(CTRL_FLOW_DIR)/../..)

# SOURCES
# The RTL is SystemVerilog (logic, always_ff). slang reads it, as the project's own synthesis does, so that both
# netlists come from one front end.
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/ashmod_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW_DIR)/constraint.sdc

# LIBERTY
# The kit's own views under PDK_ROOT, the release of the cell netlists that the transistor benches simulate (the
# platform keeps an older copy). The flow repairs at both corners; the SDC derates both by 5%.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
# hold repaired to 0.1 ns of slack
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core's corners lie on the sites' 0.48 um grid across and the rows' 3.78 um grid up, where the floorplan would
# snap them. The platform's power grid sets the size: its TopMetal straps need 53.6 um of core each way (PDN-0185),
# and its ring a margin of 16.5 um.
export DIE_AREA  = 0 0 93.12 94.50
export CORE_AREA = 18.72 18.90 74.40 75.60
export MAKE_TRACKS   = $(CTRL_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too: at most 8 flops a leaf.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Fill cells only: a decap_8 leaks 0.66 nA at typical, more than a flop, against 8 nA for all the kit cells off.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# PORTS
# No port buffers: at 64 kHz the flops drive the analog blocks directly, and at 105 C each buf_1 leaks in
# power-down (seven of them with the flow default).
export DONT_BUFFER_PORTS = 1
