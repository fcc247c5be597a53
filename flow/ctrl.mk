# Sequencer lessflip_ctrl: RTL -> kit cells, placed and routed (the kit's stock OpenROAD flow)
# -> SPICE subcircuit with its extracted wiring.
# Included by the top Makefile; paths are relative to the repository root.
#   make flow        flow/run_flow.sh: ORFS (sky130hd) from the RTL to the routed, extracted
#                    sequencer in build/flow/ (its log in build/flow_run.log)
#   make ctrl        build/ctrl/lessflip_ctrl.spice: the routed sequencer (6_final.v, clock tree
#                    and repair buffers included) as SPICE of kit cells, with each net's
#                    extracted capacitance (6_final.spef) to VSS; the port order is the RTL's.
#                    And build/ctrl/lessflip_ctrl_lvs.spice: the same cells and nets with no
#                    capacitor, the schematic that LVS matches the flow's 6_final.gds against
#                    (LVS refuses ideal elements)
#   make ctrl-sim    the logic bench (benches/logic.py): the model's self-checking bench and
#                    the reset test, each on the RTL, the synthesised and the routed netlist
#   make ctrl-test   unit tests of the converter and the flow bench's report reader
#   make flow-png    redraw docs/ctrl_layout.png from the flow's final image
# The Yosys synthesis of flow/synth.tcl (build/ctrl/lessflip_ctrl.{json,v}) gives the RTL's
# port order to the converter and the synthesised netlist to the Icarus bench; the flow runs
# its own synthesis of the same RTL.

PDK_ROOT   ?= /opt/pdk
CTRL_BUILD := build/ctrl
CTRL_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_RES := build/flow/results/sky130hd/lessflip_ctrl/base
FLOW_SRC := rtl/lessflip_ctrl.sv flow/config.mk flow/constraint.sdc flow/keep.tcl \
            flow/post_cts.tcl flow/run_flow.sh flow/orfs.sh flow/io.tcl flow/pdn.tcl

.PHONY: ctrl ctrl-sim ctrl-test flow flow-png

ctrl: $(CTRL_BUILD)/lessflip_ctrl.spice $(CTRL_BUILD)/lessflip_ctrl_lvs.spice
flow: $(FLOW_RES)/6_final.v

# One run of the whole flow, afresh, whenever its sources change (54 s, 63 CPU-seconds here).
$(FLOW_RES)/6_final.v $(FLOW_RES)/6_final.spef $(FLOW_RES)/6_final.odb $(FLOW_RES)/6_final.gds &: $(FLOW_SRC)
	@mkdir -p build
	PDK_ROOT=$(PDK_ROOT) flow/run_flow.sh > build/flow_run.log 2>&1 || { tail -40 build/flow_run.log; exit 1; }
	@tail -22 build/flow_run.log

# abc needs a writable TMPDIR that it does not share with a sandbox; /tmp is safe.
$(CTRL_BUILD)/lessflip_ctrl.json $(CTRL_BUILD)/lessflip_ctrl.v &: rtl/lessflip_ctrl.sv flow/synth.tcl $(CTRL_LIB)
	@mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(CTRL_BUILD)/synth.log -c flow/synth.tcl

# The routed netlist, read against the kit's Liberty (cells as black boxes), as Yosys JSON.
$(CTRL_BUILD)/lessflip_ctrl_routed.json: $(FLOW_RES)/6_final.v $(CTRL_LIB)
	@mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/routed.log -p 'read_liberty -lib $(CTRL_LIB); read_verilog $<; hierarchy -check -top lessflip_ctrl; check -assert; write_json $@'

$(CTRL_BUILD)/lessflip_ctrl.spice: $(CTRL_BUILD)/lessflip_ctrl_routed.json $(CTRL_BUILD)/lessflip_ctrl.json \
                                   $(FLOW_RES)/6_final.spef tools/ctrl2spice.py
	PDK_ROOT=$(PDK_ROOT) python3 tools/ctrl2spice.py $< $@ --top lessflip_ctrl \
	  --port-order $(CTRL_BUILD)/lessflip_ctrl.json --spef $(FLOW_RES)/6_final.spef

# For LVS: the routed cells alone, no wiring capacitance; bus bits named as the layout's pin
# labels (A[0], not A_0), so that netgen pairs the ports by name.
$(CTRL_BUILD)/lessflip_ctrl_lvs.spice: $(CTRL_BUILD)/lessflip_ctrl_routed.json $(CTRL_BUILD)/lessflip_ctrl.json \
                                       tools/ctrl2spice.py
	PDK_ROOT=$(PDK_ROOT) python3 tools/ctrl2spice.py $< $@ --top lessflip_ctrl \
	  --port-order $(CTRL_BUILD)/lessflip_ctrl.json --bus-brackets

# The same command that signoff runs as the bench logic (signoff/lessflip.toml).
ctrl-sim: $(CTRL_BUILD)/lessflip_ctrl.v $(FLOW_RES)/6_final.v
	PDK_ROOT=$(PDK_ROOT) python3 benches/logic.py

flow-png: $(FLOW_RES)/6_final.v
	python3 flow/layout_png.py build/flow/reports/sky130hd/lessflip_ctrl/base/final_all.webp.png docs/ctrl_layout.png

ctrl-test:
	PDK_ROOT=$(PDK_ROOT) python3 -m unittest tests/test_ctrl2spice.py tests/test_flowreport.py
