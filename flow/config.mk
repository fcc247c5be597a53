# lessflip_ctrl: the kit's stock OpenROAD flow (ORFS, platform sky130hd) on the sequencer.
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run_flow.sh sets LESSFLIP_ROOT
# (the repository) and runs it into build/flow/ (WORK_HOME), never inside $(FLOW_HOME).
ifeq ($(LESSFLIP_ROOT),)
$(error LESSFLIP_ROOT is not set: run the flow through flow/run_flow.sh)
endif

export DESIGN_NAME     = lessflip_ctrl
export DESIGN_NICKNAME = lessflip_ctrl
export PLATFORM        = sky130hd

# The flow's own synthesis reads the SystemVerilog. The kit cells instantiated by hand in the
# RTL (clock gates, flops, output buffers) are Liberty cells to Yosys and stay as written.
export VERILOG_FILES = $(LESSFLIP_ROOT)/rtl/lessflip_ctrl.sv
export SDC_FILE      = $(LESSFLIP_ROOT)/flow/constraint.sdc
# The same SDC under a name of our own: SDC_FILE is gone by the clock tree step.
export LESSFLIP_SDC  = $(LESSFLIP_ROOT)/flow/constraint.sdc

# Two corners, repaired together: the kit's slow (ss, 1.60 V, -40 C: just under the
# specification's low supply of 1.62 V, at its cold end) and fast (ff, 1.95 V, -40 C: the
# fastest the range allows, the hold corner). Synthesis keeps the platform's typical Liberty (LIB_FILES).
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 100 cells (1085 um2 in synthesis): a small square core at 40 % utilisation.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Pin sides for the sequencer's place in the macro's bottom-left corner (flow/io.tcl): the
# macro's inputs on the south edge, the periphery's controls and data on the east, the
# decoder's rails and enables on the north, each edge's pins together in a fixed order. The
# stock place_pins still picks the tracks, on the platform's layers (met2 north and south,
# met3 east); die size and the rest of the flow are unchanged (docs/notes/flow-pin-sides.md).
export IO_CONSTRAINTS = $(LESSFLIP_ROOT)/flow/io.tcl

# Power and routing layers for a block inside the macro: met1 rails and met4 stripes only, the
# stripes the block's power pins (flow/pdn.tcl; the platform's grid adds met5), and signals on
# met3 at most, so that the macro's met4 VDD and VSS straps cross no signal of the block and the
# block holds no met5 (a wrapper lays its own there). MIN_CLK_ROUTING_LAYER follows: the
# platform's met3 would leave the clock tree one layer.
export PDN_TCL               = $(LESSFLIP_ROOT)/flow/pdn.tcl
export MAX_ROUTING_LAYER     = met3
export MIN_CLK_ROUTING_LAYER = met2

# The hand-placed output buffers keep their kind and size through the flow (flow/keep.tcl):
# they are sized for the macro's loads and every analog control leaves through one. The other
# hand-placed cells keep their kind; the flow may resize them.
export PRE_FLOORPLAN_TCL = $(LESSFLIP_ROOT)/flow/keep.tcl
# The outputs already leave through the hand-placed buffers; the inputs are buffered by the
# flow where their fanout asks (repair_design), not by a buffer on every port.
export DONT_BUFFER_PORTS = 1

# Timing repair after the clock tree is flow/post_cts.tcl's, with the tree's latencies in the
# port budgets; hold is repaired with some margin at both corners.
export SKIP_CTS_REPAIR_TIMING = 1
# The stock arguments, and: no non-default rule on the tree's wires (repair_timing after the
# tree, global route's, stops with ODB-0445 on one: docs/notes/flow-tree-ndr.md); no delay
# buffers or dummy loads to balance the clock gates' latency against the registers' (they
# delayed WL_EN by 1.5 ns at the slow corner: docs/notes/flow-clock-tree.md); clkbuf_8 for the
# tree's buffers, not the stock clkbuf_16: nine of them drive at most 17 sinks within 50 um,
# with more slack at the slow corner, half the devices and less supply current
# (docs/notes/flow-clock-buffers.md).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none \
                  -no_insertion_delay -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_8
export POST_CTS_TCL           = $(LESSFLIP_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
