# The sequencer's power grid (PDN_TCL in flow/config.mk): the platform's grid
# ($FLOW_HOME/platforms/sky130hd/pdn.tcl) without its met5 stripes, so that the block holds no
# met5. In the macro the sequencer's met4 stripes run on as the macro's own met4 VDD and VSS
# straps, and a wrapper's flow lays its met5 over the macro and lands on those met4 straps
# (docs/notes/flow-pin-sides.md).
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
# the cells' rails on met1 at the row pitch, and met4 stripes at the platform's width and
# pitch; the block's power pins are the met4 stripes
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_connect -grid {grid} -layers {met1 met4}
