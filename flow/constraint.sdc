# lessflip_ctrl: timing constraints of the sequencer, for the OpenROAD flow (flow/config.mk)
# and for the flow bench's OpenSTA runs (flow/sta.tcl), one corner at a time.
#
# Before the clock tree is built the clock is ideal. flow/post_cts.tcl and flow/sta.tcl set
# ::clock_tree_built to 1 and read this file again; the clock is then propagated.
#
# Inputs are timed against the mean clock arrival at the registers; the outputs that the array
# takes against WL_EN, the forwarded clock that bounds the wordline. With both corners in one
# session (the flow's) a forwarded clock's latency mixes them, so the flow's own slack on the
# outputs reads low: flow/sta.tcl judges one corner a session.

current_design lessflip_ctrl

set period 5.0                      ;# 200 MHz, four clocks an access
# High time 45 % of the period, the shortest high phase the benches run (pattern): the phase
# that holds the wordline pulse.
create_clock -name clk -period $period -waveform [list 0 [expr {0.45 * $period}]] [get_ports CLK]
# The system clock's jitter and the microcontroller's own skew to this pin.
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# --- Outputs --------------------------------------------------------------------------------
# Loads as the netlists have them: 2 fF per um of gate width (the kit's 1.8 V devices at
# L = 0.15 um, oxide and overlap, rounded up) of the decoder, replica and column devices each
# output drives (build/xschem/*.spice); the wire of spice/macro.spice (address lines 8 fF, WL_EN
# 10 fF) and of spice/wire_loads.spice: cctl_line, 36 fF for a line across the 16 columns, and
# each column's own wiring of the line inside its periphery (cpre_col 1.86, cwde_col 1.29,
# cwden_col 1.78, cdr_col 3.30 fF, the drawn column's extraction); DR takes the far column's
# line, RDE about 20 fF of line to the replica's gate beside the decoder.
set_load 0.017 [get_ports {AR[*] AR_N[*]}]  ;# one predecoder, 4.2 um 8.4 fF + 8 fF = 16.4 fF
set_load 0.049 [get_ports {DR[*]}]          ;# one write driver, 4.76 um 9.5 fF + 36 fF + 3.3 fF = 48.8 fF
# PRE_N: 16 precharges 40.32 um, 2 predecoders 3.36 um, the replica's precharge 0.84 um
set_load 0.155 [get_ports PRE_N]            ;# 44.52 um 89.0 fF + 36 fF + 16 x 1.86 fF = 154.8 fF
set_load 0.153 [get_ports WDE]              ;# 16 write drivers, 48 um 96 fF + 36 fF + 16 x 1.29 fF = 152.6 fF
set_load 0.193 [get_ports WDE_N]            ;# 16 write drivers, 64 um 128 fF + 36 fF + 16 x 1.78 fF = 192.5 fF
set_load 0.028 [get_ports RDE]              ;# the replica's SAE NAND2 beside the decoder, 4 um 8 fF + 20 fF = 28 fF
set_load 0.017 [get_ports WL_EN]            ;# 2 predecoders, 3.36 um 6.7 fF + 10 fF = 16.7 fF

# --- Inputs ---------------------------------------------------------------------------------
# Each input is driven as the whole-macro benches drive it (tools/accessbench.py): CLK through a
# clkbuf_4, the others through a buf_2.
set data_in [get_ports {CS WE A[*] D[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_in [get_ports RST_N]]

# Input budgets count from the mean clock arrival at the sequencer's registers once the tree is
# built (signoff's sdc.tcl: at_mean_arrival adds a -reference_pin), as the chip's clock tree
# balances the microcontroller's registers against them; before the tree, from CLK.
# The microcontroller launches CS, WE, A and D from its registers on the rising edge: they
# settle within 2.0 ns (40 % of the period) and may change 0.3 ns after it (a kit flop's clock
# to Q at the fast corner and a short route), the hold bound. The datasheet gives the mean
# arrival after the pin (section 8) and the window it makes at the pin (section 2).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $data_in
set_input_delay {*}$outside -min 0.3 $data_in
# RST_N comes from the system's reset synchroniser on the rising edge, with the same budget.
# It clears WL_EN at once through the wordline's AND (u_wl_rst, after the clock gate u_cg_wl:
# no data path), and every register at the following edges: the counter cnt by its reset, the
# PRE_N, WDE, RDE and address flops through start (CS & idle & RST_N), and the data flops
# (D & RST_N) behind their gate, which load ((CS & idle) | ~RST_N) opens.
set_input_delay {*}$outside -max 2.0 [get_ports RST_N]
set_input_delay {*}$outside -min 0.3 [get_ports RST_N]

# WL_EN is CLK itself, cut out by a clock gate (the high phase at E0): a forwarded clock,
# generated on its output port, whose latency through the gate is traced from CLK. It is the
# array's timing reference, so the other controls are timed against it rather than against
# CLK at the pin.
create_generated_clock -name wl_en -source [get_ports CLK] -combinational [get_ports WL_EN]

# The wordline is high from the last of AR (or AR_N) and PRE_N to WL_EN's fall, and the write
# driver drives the bitlines from DR while WDE is high. At the cells the pulse must be 1.25 ns,
# the write margin row's. WL_EN's fall reaches the wordline through two gates more than the
# address takes (the predecoder's enable NAND and inverter), and DR reaches the bitlines in two
# gates against WL_EN's six to the wordline, so at the pins each of them must be there 1.0 ns
# before WL_EN falls. The clock's high phase is 45 % of the period here (2.25 ns), the
# shortest the benches run; pattern's wl_pulse_ns measures the pulse itself in transistors.
# RDE takes the same budget, more than it needs: it only has to be up before the replica
# bitline beside the decoder fires the sense enable, which is later than the wordline rises.
set pulse 1.0
set data_out [get_ports {AR[*] AR_N[*] DR[*] PRE_N WDE WDE_N RDE}]
set_output_delay -clock wl_en -clock_fall -max $pulse $data_out
# And none of them may change again (at E1) before WL_EN has fallen (its hold check).
set_output_delay -clock wl_en -clock_fall -min 0.0 $data_out
# The order of the analog edges themselves (wordline against precharge, write enable, the
# replica's SAE and Q) is not a timing arc here: the transistor benches judge it
# (order_violations in func and pattern, the read access row).

# Once the tree is built every clock, the forwarded one too, is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
