# Synthesis of the sequencer lessflip_ctrl to sky130_fd_sc_hd, typical corner.
# Run from the repository root:  TMPDIR=/tmp yosys -q -c flow/synth.tcl
# Needs PDK_ROOT; writes build/ctrl/lessflip_ctrl.json and build/ctrl/lessflip_ctrl.v.

yosys -import

set pdk   $::env(PDK_ROOT)
set lib   $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out   build/ctrl
file mkdir $out

# Kit cells instantiated by hand in the RTL are black boxes with the Liberty pins.
read_liberty -lib $lib
read_verilog -sv rtl/lessflip_ctrl.sv

hierarchy -check -top lessflip_ctrl
synth -top lessflip_ctrl -flatten

# Flops to kit flops (no sync-reset cell in the kit: the reset becomes logic on D),
# then the combinational logic to kit gates.
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge

# Constants from tie cells, never from ideal sources.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

check -assert
tee -o $out/lessflip_ctrl.stat stat -liberty $lib

write_json $out/lessflip_ctrl.json
write_verilog -noattr $out/lessflip_ctrl.v
