# lessflip_sram: build rules
#   make cells  - netlist the six leaf cells from xschem/*.sch into build/xschem/
#   make        - cells, plus the control flow when flow/ctrl.mk is present

PDK_ROOT ?= /opt/pdk
XSCHEM   ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETDIR   := build/xschem

CELLS    := dice_cell predec2to4 row_driver precharge write_driver sense_amp
CELL_NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)

# top_is_subckt: emit a real .subckt/.ends for the top cell, ports in
# schematic pin order; lvs_netlist 0 keeps ad/as/pd/ps on the devices.
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0

# targets added by included fragments (flow/ctrl.mk appends ctrl)
ALL_TARGETS := cells

.PHONY: all cells clean-cells
all: cells

-include flow/ctrl.mk
ifneq ($(wildcard flow/ctrl.mk),)
ALL_TARGETS += ctrl
endif

all: $(ALL_TARGETS)

cells: $(CELL_NETLISTS)

$(NETDIR)/%.spice: xschem/%.sch | $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' \
	  -o $(NETDIR) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

$(NETDIR) $(HOME)/.xschem:
	mkdir -p $@

clean-cells:
	rm -f $(CELL_NETLISTS)
