# ctrl through the stock OpenROAD-flow-scripts on sky130hd. Read by $(FLOW_HOME)/Makefile
# with WORK_HOME under build/flow (see the project's Makefile, target flow-orfs).
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

# SystemVerilog through Yosys's built-in slang frontend
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# ABC's delay target: the virtual clock's 20 ns period, in ps (ck's 56.8 ns is longer)
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The stock flow repairs one corner unless given two. Slow: ss at 1.60 V, -40 C (below the
# macro's 1.62 V). Fast: ff at 1.95 V, -40 C (the kit's nearest view to 1.98 V). Both are
# the -40 C views: timing the routed netlist at the four ss and ff views gave worst setup
# slack 5.870 ns at ss -40 C against 5.905 at ss 100 C, and worst hold slack 0.400 ns at
# ff -40 C against 0.413 at ff 100 C.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# timing repair aims at 50 ps of slack, setup and hold, at both corners (the SDC's 5% derate
# included)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# About a hundred cells with the lock counter's ten flip-flops: a fixed 60 um square die,
# big enough for 21 pins and one met4/met5 strap pair of the platform's grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.40

# port buffers of a plain buffer (the stock choice here was the delay cell clkdlybuf4s15_1)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# conb_1 beside some cells breaks npc.2: pad it before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_conb.tcl

# CTS without its dummy loads: a dummy load's output drives no net, which leaves a driver
# that the SPEF cannot annotate, and the flow bench refuses a partly annotated netlist
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

export NUM_CORES = 2
