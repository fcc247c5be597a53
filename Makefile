# lessflip_sram: build rules
#   make cells  - netlist the six leaf cells from xschem/*.sch into build/xschem/
#   make flow   - the sequencer through the kit's stock OpenROAD flow, routed and extracted
#   make ctrl   - the routed sequencer as SPICE of kit cells with its wiring (flow/ctrl.mk)
#   make benches - the whole-macro stimuli, from benches/*.seq
#   make        - all of the above
#   make demo   - write three words into the macro at the typical corner, read them back, and
#                 print what it wrote and read (benches/demo.seq, about 3 minutes)
#   make test   - build everything, run the project's tests and `signoff run` (what CI runs)
#   make crossings - each block's shortest bench at the crossings of the ranges (docs/crossings.md)
#   make watched   - write margin and bitline at fs and ss, 1.62 V, -40 C, and read disturb at sf,
#                    1.98 V, 85 C, 30 samples each (docs/watched-corners.md)
#   make strike-access - a word struck while read or written, tt ss fs (docs/strike-access.md)
#   make layout - draw the core (3 x 3 DICE tile and one column's periphery) into
#                 build/layout/core.gds, with build/layout/drains.json
#   make layout-png - redraw docs/core_layout.png from it
#   make macro  - draw the whole macro, build/layout/lessflip_sram_macro.gds, and write its LEF
#                 abstract, build/layout/lessflip_sram_macro.lef (signoff/macro.toml reads both)
#   make macro-png - redraw docs/macro_layout.png from it
#   make wrapper - the macro as a hard macro in a small wrapper design, through the kit's stock
#                 OpenROAD flow to a routed layout (flow/wrapper.mk; about a minute; not in CI)
#   make plots  - the datasheet's plots, docs/img/*.png, each from a signoff sim run it starts
#   make critical-charge - a 6T cell's critical charge beside the DICE cell's (docs/critical-charge.md)
#   make sa-noise  - the sense amplifier's input noise, an estimate from .noise (docs/sense-amp-noise.md)
#   make power-breakdown - supply current by block, standby by device type (docs/power-breakdown.md)
#   make records - the three records above

PDK_ROOT ?= /opt/pdk
# The heavy decks (the whole macro, bitline, strike_busy, the model's blocks) run four ngspice
# threads each (benches/macro_io.spice): a thread with no work sleeps rather than spins, so that
# four such runs at once share the eight cores with the rest of CI (docs/notes/ci-run-time.md,
# attempt 7).
export OMP_WAIT_POLICY ?= PASSIVE
XSCHEM   ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETDIR   := build/xschem

CELLS    := dice_cell predec2to4 row_driver precharge write_driver sense_amp sae_timer
CELL_NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)

# top_is_subckt: emit a real .subckt/.ends for the top cell, ports in
# schematic pin order; lvs_netlist 0 keeps ad/as/pd/ps on the devices.
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0

# targets added by included fragments (flow/ctrl.mk appends flow and ctrl); layout: signoff/core.toml reads it
ALL_TARGETS := cells benches layout macro

.PHONY: all cells clean-cells
all: cells

-include flow/ctrl.mk
# make wrapper: the macro in a small wrapper design through the stock flow (not in CI)
-include flow/wrapper.mk
ifneq ($(wildcard flow/ctrl.mk),)
ALL_TARGETS += flow ctrl
endif

all: $(ALL_TARGETS) kitcells

# Every kit cell that the sequencer or a stimulus instantiates must be listed in
# signoff/lessflip.cells.toml (which the models configurations include), where it is
# simulated as its own layout extracted (junctions and wiring,
# docs/notes/kit-cell-junctions.md); an unlisted one would fall back to the kit's
# SPICE, which has no junctions. The model bench, a command bench, lists its cells itself: each
# must be in its list too (an indented "name", line of its cell = [...]). Fails on the first one
# missing.
.PHONY: kitcells
kitcells: $(ALL_TARGETS)
	@for c in $$(cat build/ctrl/lessflip_ctrl.spice $(STIMS) | grep -v '^\*' | grep -o 'sky130_fd_sc_hd__[a-z0-9_]\+' | sort -u); do \
	  grep -q "^name = \"$$c\"" signoff/lessflip.cells.toml || { echo "kit cell $$c is not listed in signoff/lessflip.cells.toml (parasitics = \"c\")"; exit 1; }; \
	  grep -q "^ *\"$$c\"[],]" signoff/lessflip.toml || { echo "kit cell $$c is not in the model bench's cell list (signoff/lessflip.toml)"; exit 1; }; \
	done

cells: $(CELL_NETLISTS)

$(NETDIR)/%.spice: xschem/%.sch | $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' \
	  -o $(NETDIR) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

$(NETDIR) $(HOME)/.xschem:
	mkdir -p $@

clean-cells:
	rm -f $(CELL_NETLISTS)

# Whole-macro stimuli: one per access sequence (tools/accessbench.py stim).
SEQS := $(wildcard benches/*.seq)
STIMS := $(SEQS:benches/%.seq=build/benches/%.stim.spice)
.PHONY: benches demo test crossings watched
benches: $(STIMS)
build/benches/%.stim.spice: benches/%.seq tools/accessbench.py
	@mkdir -p build/benches
	python3 tools/accessbench.py stim $< $@

# The short demo: benches/demo.seq (reset, three words written and read back) on the whole
# macro at tt, a bench of benches/records.toml (CI runs func itself, unchanged).
DEMO_WAVES := build/demo/spec/demo/tt/waves.txt
demo: all
	signoff sim benches/records.toml demo --corner tt -j 1 --out build/demo
	@echo "words written (benches/demo.seq):"; grep '^write' benches/demo.seq
	python3 tools/accessbench.py check benches/demo.seq $(DEMO_WAVES) --vdd 1.8 --words

test:
	bash tests/run_all.sh

# Records kept outside CI (minutes to an hour): each writes its table, failures too, and
# exits 1 if a run failed.
crossings: all
	python3 tools/sweeps.py crossings docs/crossings.md -j 4
# The watched corners (design review RM-1, RM-5, DR-7), 30 samples a run: write_margin and
# bitline one core a run, three runs at a time (a bitline sample holds about 2 GB), then
# read_disturb alone on three cores; each run's wall and CPU time in build/sweeps/NAME.json.
# Last made (docs/watched-corners.md):
#   write_margin at fs and ss, 1.62 V, -40 C (one cell, schematic; signoff sim
#     signoff/lessflip.toml write_margin --corner fs|ss --samples 30): worst 427.9 and
#     519.7 mV, target 300 mV, no sample under it
#   bitline at fs and ss, 1.62 V, -40 C (sequencer, decoder with the sense enable timer,
#     columns 13-15 with the drawn core in place as its extraction; signoff sim
#     signoff/lessflip.toml bitline --corner fs|ss --samples 30): worst 770.0 and 885.3 mV,
#     target 200 mV, no sample under it
#   read_disturb at sf, 1.98 V, 85 C (one read of word 0 through the routed sequencer, the
#     decoder and one column with its precharge, write driver and sense amplifier, schematic;
#     signoff sim benches/records.toml read_disturb --corner sf --samples 30): highest
#     low-node excursion 0.158 V, lowest flip voltage 0.652 V, worst margin 503.9 mV, no flip
WATCHED_RUNS := watched_write_margin_fs watched_write_margin_ss watched_bitline_fs watched_bitline_ss
.PHONY: watched-runs $(WATCHED_RUNS:%=run-%) run-watched_read_disturb_sf
watched: all
	-$(MAKE) -j3 watched-runs
	-$(MAKE) run-watched_read_disturb_sf
	python3 tools/sweeps.py watched docs/watched-corners.md
watched-runs: $(WATCHED_RUNS:%=run-%)
$(WATCHED_RUNS:%=run-%) run-watched_read_disturb_sf: run-%:
	python3 tools/sweeps.py watched-run $*

# The exposed window of a word struck while it is itself read or written (design review DR-5):
# benches/strike_access.sp at tt, ss and fs (the weak access at the low supply), two ngspice at a time, through benches/records.toml
# (kept out of signoff/, so CI does not run it); writes docs/strike-access.md, failures too.
SA_CORNERS := tt ss fs
.PHONY: strike-access strike-access-runs
strike-access: all
	-$(MAKE) -j2 strike-access-runs
	python3 tools/strike_access.py record docs/strike-access.md $(SA_CORNERS)
strike-access-runs: $(SA_CORNERS:%=strike-access-%)
strike-access-%:
	python3 tools/strike_access.py run $*

# The drawn core: one script, klayout.db rectangles on the kit's layers. It reads the
# periphery cells' netlists, so it follows their schematics.
PYTHON_EXE ?= python3
LAYOUT_NETS := $(NETDIR)/precharge.spice $(NETDIR)/write_driver.spice $(NETDIR)/sense_amp.spice
.PHONY: layout layout-png
layout: build/layout/core.gds
build/layout/core.gds: layout/draw_core.py $(LAYOUT_NETS)
	$(PYTHON_EXE) layout/draw_core.py build/layout
layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/core_png.py build/layout/core.gds docs/core_layout.png

# The whole macro: the array and its columns (layout/draw_array.py, over draw_core.py's cell and
# periphery), the decoder (layout/draw_decoder.py) and the routed sequencer's GDS, joined by
# layout/draw_macro.py; the LEF from the GDS (layout/write_lef.py), pins in the SPICE top's order.
MACRO := build/layout/lessflip_sram_macro
MACRO_PORTS := CLK RST_N CS WE A3 A2 A1 A0 $(foreach i,15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0,D$(i)) \
               $(foreach i,15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0,Q$(i)) VDD VSS
MACRO_OUTS := $(foreach i,15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0,Q$(i))
.PHONY: macro macro-png
macro: $(MACRO).gds $(MACRO).lef
$(MACRO).gds: layout/draw_macro.py layout/draw_array.py layout/draw_decoder.py layout/draw_core.py \
              $(LAYOUT_NETS) $(NETDIR)/dice_cell.spice $(NETDIR)/predec2to4.spice $(NETDIR)/row_driver.spice \
              $(NETDIR)/sae_timer.spice $(FLOW_RES)/6_final.gds
	$(PYTHON_EXE) layout/draw_macro.py build/layout $(FLOW_RES)/6_final.gds
$(MACRO).lef: $(MACRO).gds layout/write_lef.py
	$(PYTHON_EXE) layout/write_lef.py $< lessflip_sram_macro $@ $(MACRO_PORTS) --out "$(MACRO_OUTS)"
macro-png: $(MACRO).gds
	$(PYTHON_EXE) layout/core_png.py $(MACRO).gds docs/macro_layout.png 900 840

# The datasheet's plots: each script under tools/plots/ draws one PNG in docs/img/ from the
# run that this target starts (tools/records.py timed keeps each run's wall and CPU time in
# build/plots/NAME.json). One whole-macro run (read_waves) at a time; matplotlib from PyPI
# for $(PYTHON_EXE) if it lacks it. A run or a script that fails stops the target.
PLOTS := build/plots
SIM_TIMED = python3 tools/records.py timed $(PLOTS)/$(1).json -- signoff sim $(2) --out $(PLOTS)/$(1)
.PHONY: plots plots-python
plots-python:
	@$(PYTHON_EXE) -c 'import matplotlib' 2>/dev/null || { echo "installing from PyPI: matplotlib"; $(PYTHON_EXE) -m pip install -q matplotlib; }
	@$(PYTHON_EXE) -c 'import matplotlib'
plots: all plots-python
	$(call SIM_TIMED,read_waves,benches/records.toml read_waves --corner ss -j 1)
	$(PYTHON_EXE) tools/plots/read_plot.py $(PLOTS)/read_waves docs/img/read_ss.png
	$(call SIM_TIMED,strike,signoff/lessflip.toml strike --corner tt -j 1)
	$(PYTHON_EXE) tools/plots/strike_plot.py $(PLOTS)/strike tt docs/img/strike_tt.png
	$(call SIM_TIMED,write_margin_steps,benches/records.toml write_margin_steps --corner tt --at vdd=1.62 -j 1)
	$(PYTHON_EXE) tools/plots/write_margin_plot.py $(PLOTS)/write_margin_steps docs/img/write_margin_tt.png
	$(call SIM_TIMED,sa_offset,signoff/lessflip.toml sa_offset --corner tt --samples 30 -j 3)
	$(PYTHON_EXE) tools/plots/sa_offset_plot.py $(PLOTS)/sa_offset 30 docs/img/sa_offset_tt.png
	$(call SIM_TIMED,spread,signoff/lessflip.toml spread --corner tt -j 1)
	$(PYTHON_EXE) tools/plots/spread_plot.py $(PLOTS)/spread tt docs/img/spread_tt.png

# The datasheet's records (benches/records.toml; each writes its table, failures too, and
# exits 1 if its run failed). power-breakdown holds one whole-macro run (3.9 GB).
RECS := build/records
COMMA := ,
REC_TIMED = python3 tools/records.py timed $(RECS)/$(1).json -- signoff sim benches/records.toml $(2) --out $(RECS)/$(1)
.PHONY: records critical-charge sa-noise power-breakdown
records: critical-charge sa-noise power-breakdown
critical-charge: all
	-$(call REC_TIMED,qcrit,qcrit --corner tt$(COMMA)ss$(COMMA)ff -j 3)
	python3 tools/qcrit.py record docs/critical-charge.md $(RECS)/qcrit tt ss ff
sa-noise: all
	-$(call REC_TIMED,sa_noise,sa_noise --corner tt -j 1)
	python3 tools/sanoise.py record docs/sense-amp-noise.md $(RECS)/sa_noise
power-breakdown: all
	-$(call REC_TIMED,power_split,power_split --corner tt -j 1)
	-$(call REC_TIMED,standby_split,standby_split --corner ff -j 1)
	python3 tools/power_split.py record docs/power-breakdown.md $(RECS)
