# lessflip_wrapper: the SRAM macro integrated as a hard macro by the kit's stock OpenROAD flow
# (ORFS, platform sky130hd), a register stage on its bus side (lessflip_wrapper.sv).
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/wrapper/run.sh sets LESSFLIP_ROOT
# (the repository) and runs it into build/wrapper/ (WORK_HOME), never inside $(FLOW_HOME).
ifeq ($(LESSFLIP_ROOT),)
$(error LESSFLIP_ROOT is not set: run the flow through flow/wrapper/run.sh)
endif

export DESIGN_NAME     = lessflip_wrapper
export DESIGN_NICKNAME = lessflip_wrapper
export PLATFORM        = sky130hd

WRAP := $(LESSFLIP_ROOT)/flow/wrapper
export VERILOG_FILES = $(WRAP)/lessflip_wrapper.sv
export SDC_FILE      = $(WRAP)/constraint.sdc

# The macro: its abstract and its layout as make macro writes them (layout/draw_macro.py,
# layout/write_lef.py), in build/layout/ unless run.sh is given another LESSFLIP_MACRO_DIR.
# Its timing views are stand-ins written by hand from the project's own figures (each file's
# header says which run made each figure): the flow needs a Liberty cell for the instance, and
# synthesis takes the one in ADDITIONAL_LIBS as a black box (no Verilog stub).
MACRO_DIR = $(LESSFLIP_MACRO_DIR)
export ADDITIONAL_LEFS = $(MACRO_DIR)/lessflip_sram_macro.lef
export ADDITIONAL_GDS  = $(MACRO_DIR)/lessflip_sram_macro.gds
export ADDITIONAL_LIBS = $(WRAP)/lessflip_sram_macro_slow.lib

# Two corners, as the sequencer's own flow: the kit's slow (ss, 1.60 V, -40 C) and fast (ff,
# 1.95 V, -40 C), each with the macro's view at that corner. Synthesis keeps the platform's
# typical Liberty (LIB_FILES) with the slow view of the macro added.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib $(WRAP)/lessflip_sram_macro_slow.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(WRAP)/lessflip_sram_macro_fast.lib

# Die and core: the macro (206.9 x 192.3 um) in the upper part, a band of rows below it for
# the 39 registers and the flow's buffers, the wrapper's 40 pins on the bottom edge. The core's
# corners lie on the site grid (0.46 x 2.72 um).
export DIE_AREA  = 0 0 240.12 260.0
export CORE_AREA = 5.52 5.44 234.60 252.96
export MACRO_PLACEMENT_TCL = $(WRAP)/macro_place.tcl
# The platform's 40 um halo would leave no rows below the macro; 5 um keeps cells off its edge
# and leaves the router room at its pins.
export MACRO_PLACE_HALO = 5 5
export PLACE_DENSITY    = 0.40
# Every pin of the wrapper on the bottom edge (met2), under the macro's pins.
export PLACE_PINS_ARGS = -exclude top:* -exclude left:* -exclude right:*

# The platform's power grid as it stands (its pdn.tcl): met1 rails, met4 and met5 stripes, and
# the macro's met4 VDD and VSS straps joined to the met5 stripes over it (CORE_macro_grid_1).
# Signals route met1 to met5: over the macro only met5 is free (its LEF blocks li1 to met4).

# Hold. The macro's input window is narrow against the kit's spread of corners: at the fast
# corner an input must not change before 0.705 ns after the macro's CLK pin, at the slow one it
# must be there 3.142 ns after it (its Liberty stand-ins), and a delay cell is about three times
# slower at the slow corner. With the platform's cells the resizer pads each path with the
# kit's 4-stage delay gate (dlygate4sd3_1), whose step is too coarse for that window: four
# inputs stayed 0.16 ns short of hold, as one gate more would have broken setup
# (docs/notes/wrapper-flow.md). Without it the resizer takes the smaller clock delay buffers
# and closes both. The hold margin is the sequencer's flow's; the resizer reaches +0.034 ns of
# it (a third buffer would break setup), +0.01 ns after routing.
export DONT_USE_CELLS    += sky130_fd_sc_hd__dlygate4sd3_1
export HOLD_SLACK_MARGIN  = 0.05
