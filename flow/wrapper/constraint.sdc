# lessflip_wrapper: timing constraints of the wrapper for the kit's stock OpenROAD flow
# (flow/wrapper/config.mk). The macro's own interface (its input budget and CLK to Q) is in
# its Liberty stand-ins, flow/wrapper/lessflip_sram_macro_{slow,fast}.lib.

current_design lessflip_wrapper

set period 5.0                      ;# 200 MHz, the macro's clock
# High time 45 % of the period, the shortest the macro's benches run.
create_clock -name clk -period $period -waveform [list 0 [expr {0.45 * $period}]] [get_ports CLK]
# The system clock's jitter and skew to this pin, as the macro's own SDC has them.
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The bus launches its requests from its registers on the rising edge: they settle within
# 2.0 ns and may change 0.3 ns after it (the macro's own input budget, taken for the bus).
set bus_in [get_ports {RST_N CS WE A[*] D[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_in
set_input_delay -clock clk -max 2.0 $bus_in
set_input_delay -clock clk -min 0.3 $bus_in

# The bus takes Q at its next rising edge through a short route: Q must be there 1.0 ns before
# the edge, and may change at once after it. 10 fF on each, as the macro's own Q.
set_output_delay -clock clk -max 1.0 [get_ports {Q[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {Q[*]}]
set_load 0.010 [get_ports {Q[*]}]
