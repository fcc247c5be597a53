bitline: bitline differential at sense enable, far cell, opposite data in the other 15 cells
* The read path of lessflip_sram with three of its sixteen columns, the drawn core in place:
* the sequencer as the kit's cells (their layouts extracted), the decoder, and columns 13 to
* 15 of the macro as spice/array_core.spice has them. Words 13 to 15 of those columns, and
* column 14's precharge, write driver and sense amplifier, are the drawn core (simulated as
* its extraction); words 0 to 12 and the outer columns' periphery are the schematic, with
* wire loads from the drawn pitch (spice/wire_loads.spice). The clock and inputs come from
* benches/bitline.seq through kit buffers (45 % high time).
* Column A (macro column 14, the drawn one): word 15 holds 1 and words 0-14 hold 0; column B
* (column 15, drawn cells 13-15, schematic periphery) the inverse. Word 0 is read, then word
* 15 (the far row, in the drawn core), so both columns read against the leakage of 15
* opposite cells and after a read of the opposite data. The cells start from .ic (the
* sequencer's reset holds the precharge on and every wordline low, so they keep it).
* Figures, at the rise of SAE (VDD/2) in the read of word 15:
*   dv1_mv  column A, v(BL) - v(BLB): a stored 1 must leave BL the higher
*   dv0_mv  column B, v(BLB) - v(BL): a stored 0 must leave BLB the higher
*   dv_mv   the lower of the two (a differential of the wrong sign is negative)
* and, reported beside them (no row): tsae_ns, twl_ns and trwl_ns, SAE's, the wordline's and
* the replica wordline's rise after E0; trbl_ns, the replica bitline's fall through VDD/2;
* bl_at_rbl_mv and bl_swing_mv, the lesser fall of the two columns' low bitlines from the
* supply when the replica bitline crosses VDD/2 and at SAE
* The other thirteen columns are not simulated; their load stays on the lines they share
* (spice/read_path.spice, read_path_three and word_rest13):
* thirteen cells on each of the two wordlines read (bitlines held at VDD), and on the
* control lines their gates as capacitance, 1.7 fF per um of gate width at L = 0.15 um
* (8.4 fF/um2 of oxide times 0.15 um, plus 0.25 fF/um of overlap on each side), and their own
* wiring of those lines, the drawn column's (spice/wire_loads.spice):
*   PRE_N  3 x 0.84 um a column     4.3 fF, x 13 = 56 fF
*   WDE    2 x 1.5 um               5.1 fF, x 13 = 66 fF
*   WDE_N  2 x 2.0 um               6.8 fF, x 13 = 88 fF
*   SAE    2 x 1.0 + 2.0 + 0.84 + 0.42 8.9 fF, x 13 = 116 fF
.include "../build/ctrl/lessflip_ctrl.spice"
.include "../spice/wire_loads.spice"
.include "../spice/decoder.spice"
.include "../spice/column.spice"
.include "../spice/read_path.spice"

vdd vdd 0 {vdd}
* the input drivers have a supply of their own
vdrv vdrv 0 {vdd}

* The read path first, then what drives it: the kit's devices take their mismatch draws in
* the order of the netlist, so the read path's draws do not hang on what drives it.
xrp ar0 ar1 ar2 ar3 arn0 arn1 arn2 arn3 wl_en pre_n rde wde wde_n dr13 dr14 dr15
+ sae q_a q_b q_c bl_a blb_a bl_b blb_b bl_c blb_c
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 read_path_three
* the drawn core, words 13 to 15 of the three columns and column 14's periphery (its
* extraction), at the top level so that its inner nodes keep the names the .ic lines give
xcore bl_c blb_c bl_a blb_a bl_b blb_b wl13 wl14 wl15 pre_n wde wde_n dr14 sae q_a vdd 0 core
* thirteen cells on each wordline read, as the rest of the word (bitlines at VDD)
xr0 wl0 vdd 0 word_rest13
xr15 wl15 vdd 0 word_rest13
.include "../build/benches/bitline.stim.spice"
xctrl clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ar3 ar2 ar1 ar0 arn3 arn2 arn1 arn0 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+ wl_en pre_n wde wde_n rde vdd 0 lessflip_ctrl
* stored data: column A word 15 = 1, words 0-14 = 0; column B the inverse (X1 = X3 high is 1)
.ic v(xrp.xca.xc0.x1)=0 v(xrp.xca.xc0.x3)=0 v(xrp.xca.xc0.x2)={vdd} v(xrp.xca.xc0.x4)={vdd}
.ic v(xrp.xca.xc1.x1)=0 v(xrp.xca.xc1.x3)=0 v(xrp.xca.xc1.x2)={vdd} v(xrp.xca.xc1.x4)={vdd}
.ic v(xrp.xca.xc2.x1)=0 v(xrp.xca.xc2.x3)=0 v(xrp.xca.xc2.x2)={vdd} v(xrp.xca.xc2.x4)={vdd}
.ic v(xrp.xca.xc3.x1)=0 v(xrp.xca.xc3.x3)=0 v(xrp.xca.xc3.x2)={vdd} v(xrp.xca.xc3.x4)={vdd}
.ic v(xrp.xca.xc4.x1)=0 v(xrp.xca.xc4.x3)=0 v(xrp.xca.xc4.x2)={vdd} v(xrp.xca.xc4.x4)={vdd}
.ic v(xrp.xca.xc5.x1)=0 v(xrp.xca.xc5.x3)=0 v(xrp.xca.xc5.x2)={vdd} v(xrp.xca.xc5.x4)={vdd}
.ic v(xrp.xca.xc6.x1)=0 v(xrp.xca.xc6.x3)=0 v(xrp.xca.xc6.x2)={vdd} v(xrp.xca.xc6.x4)={vdd}
.ic v(xrp.xca.xc7.x1)=0 v(xrp.xca.xc7.x3)=0 v(xrp.xca.xc7.x2)={vdd} v(xrp.xca.xc7.x4)={vdd}
.ic v(xrp.xca.xc8.x1)=0 v(xrp.xca.xc8.x3)=0 v(xrp.xca.xc8.x2)={vdd} v(xrp.xca.xc8.x4)={vdd}
.ic v(xrp.xca.xc9.x1)=0 v(xrp.xca.xc9.x3)=0 v(xrp.xca.xc9.x2)={vdd} v(xrp.xca.xc9.x4)={vdd}
.ic v(xrp.xca.xc10.x1)=0 v(xrp.xca.xc10.x3)=0 v(xrp.xca.xc10.x2)={vdd} v(xrp.xca.xc10.x4)={vdd}
.ic v(xrp.xca.xc11.x1)=0 v(xrp.xca.xc11.x3)=0 v(xrp.xca.xc11.x2)={vdd} v(xrp.xca.xc11.x4)={vdd}
.ic v(xrp.xca.xc12.x1)=0 v(xrp.xca.xc12.x3)=0 v(xrp.xca.xc12.x2)={vdd} v(xrp.xca.xc12.x4)={vdd}
.ic v(xcore.xc01.x1)=0 v(xcore.xc01.x3)=0 v(xcore.xc01.x2)={vdd} v(xcore.xc01.x4)={vdd}
.ic v(xcore.xc11.x1)=0 v(xcore.xc11.x3)=0 v(xcore.xc11.x2)={vdd} v(xcore.xc11.x4)={vdd}
.ic v(xcore.xc21.x1)={vdd} v(xcore.xc21.x3)={vdd} v(xcore.xc21.x2)=0 v(xcore.xc21.x4)=0
.ic v(xrp.xcb.xlow.xc0.x1)={vdd} v(xrp.xcb.xlow.xc0.x3)={vdd} v(xrp.xcb.xlow.xc0.x2)=0 v(xrp.xcb.xlow.xc0.x4)=0
.ic v(xrp.xcb.xlow.xc1.x1)={vdd} v(xrp.xcb.xlow.xc1.x3)={vdd} v(xrp.xcb.xlow.xc1.x2)=0 v(xrp.xcb.xlow.xc1.x4)=0
.ic v(xrp.xcb.xlow.xc2.x1)={vdd} v(xrp.xcb.xlow.xc2.x3)={vdd} v(xrp.xcb.xlow.xc2.x2)=0 v(xrp.xcb.xlow.xc2.x4)=0
.ic v(xrp.xcb.xlow.xc3.x1)={vdd} v(xrp.xcb.xlow.xc3.x3)={vdd} v(xrp.xcb.xlow.xc3.x2)=0 v(xrp.xcb.xlow.xc3.x4)=0
.ic v(xrp.xcb.xlow.xc4.x1)={vdd} v(xrp.xcb.xlow.xc4.x3)={vdd} v(xrp.xcb.xlow.xc4.x2)=0 v(xrp.xcb.xlow.xc4.x4)=0
.ic v(xrp.xcb.xlow.xc5.x1)={vdd} v(xrp.xcb.xlow.xc5.x3)={vdd} v(xrp.xcb.xlow.xc5.x2)=0 v(xrp.xcb.xlow.xc5.x4)=0
.ic v(xrp.xcb.xlow.xc6.x1)={vdd} v(xrp.xcb.xlow.xc6.x3)={vdd} v(xrp.xcb.xlow.xc6.x2)=0 v(xrp.xcb.xlow.xc6.x4)=0
.ic v(xrp.xcb.xlow.xc7.x1)={vdd} v(xrp.xcb.xlow.xc7.x3)={vdd} v(xrp.xcb.xlow.xc7.x2)=0 v(xrp.xcb.xlow.xc7.x4)=0
.ic v(xrp.xcb.xlow.xc8.x1)={vdd} v(xrp.xcb.xlow.xc8.x3)={vdd} v(xrp.xcb.xlow.xc8.x2)=0 v(xrp.xcb.xlow.xc8.x4)=0
.ic v(xrp.xcb.xlow.xc9.x1)={vdd} v(xrp.xcb.xlow.xc9.x3)={vdd} v(xrp.xcb.xlow.xc9.x2)=0 v(xrp.xcb.xlow.xc9.x4)=0
.ic v(xrp.xcb.xlow.xc10.x1)={vdd} v(xrp.xcb.xlow.xc10.x3)={vdd} v(xrp.xcb.xlow.xc10.x2)=0 v(xrp.xcb.xlow.xc10.x4)=0
.ic v(xrp.xcb.xlow.xc11.x1)={vdd} v(xrp.xcb.xlow.xc11.x3)={vdd} v(xrp.xcb.xlow.xc11.x2)=0 v(xrp.xcb.xlow.xc11.x4)=0
.ic v(xrp.xcb.xlow.xc12.x1)={vdd} v(xrp.xcb.xlow.xc12.x3)={vdd} v(xrp.xcb.xlow.xc12.x2)=0 v(xrp.xcb.xlow.xc12.x4)=0
.ic v(xcore.xc02.x1)={vdd} v(xcore.xc02.x3)={vdd} v(xcore.xc02.x2)=0 v(xcore.xc02.x4)=0
.ic v(xcore.xc12.x1)={vdd} v(xcore.xc12.x3)={vdd} v(xcore.xc12.x2)=0 v(xcore.xc12.x4)=0
.ic v(xcore.xc22.x1)=0 v(xcore.xc22.x3)=0 v(xcore.xc22.x2)={vdd} v(xcore.xc22.x4)={vdd}
* column C and the rest of the words: alternating data
.ic v(xrp.xcc.xlow.xc0.x1)={vdd} v(xrp.xcc.xlow.xc0.x3)={vdd} v(xrp.xcc.xlow.xc0.x2)=0 v(xrp.xcc.xlow.xc0.x4)=0
.ic v(xrp.xcc.xlow.xc1.x1)=0 v(xrp.xcc.xlow.xc1.x3)=0 v(xrp.xcc.xlow.xc1.x2)={vdd} v(xrp.xcc.xlow.xc1.x4)={vdd}
.ic v(xrp.xcc.xlow.xc2.x1)={vdd} v(xrp.xcc.xlow.xc2.x3)={vdd} v(xrp.xcc.xlow.xc2.x2)=0 v(xrp.xcc.xlow.xc2.x4)=0
.ic v(xrp.xcc.xlow.xc3.x1)=0 v(xrp.xcc.xlow.xc3.x3)=0 v(xrp.xcc.xlow.xc3.x2)={vdd} v(xrp.xcc.xlow.xc3.x4)={vdd}
.ic v(xrp.xcc.xlow.xc4.x1)={vdd} v(xrp.xcc.xlow.xc4.x3)={vdd} v(xrp.xcc.xlow.xc4.x2)=0 v(xrp.xcc.xlow.xc4.x4)=0
.ic v(xrp.xcc.xlow.xc5.x1)=0 v(xrp.xcc.xlow.xc5.x3)=0 v(xrp.xcc.xlow.xc5.x2)={vdd} v(xrp.xcc.xlow.xc5.x4)={vdd}
.ic v(xrp.xcc.xlow.xc6.x1)={vdd} v(xrp.xcc.xlow.xc6.x3)={vdd} v(xrp.xcc.xlow.xc6.x2)=0 v(xrp.xcc.xlow.xc6.x4)=0
.ic v(xrp.xcc.xlow.xc7.x1)=0 v(xrp.xcc.xlow.xc7.x3)=0 v(xrp.xcc.xlow.xc7.x2)={vdd} v(xrp.xcc.xlow.xc7.x4)={vdd}
.ic v(xrp.xcc.xlow.xc8.x1)={vdd} v(xrp.xcc.xlow.xc8.x3)={vdd} v(xrp.xcc.xlow.xc8.x2)=0 v(xrp.xcc.xlow.xc8.x4)=0
.ic v(xrp.xcc.xlow.xc9.x1)=0 v(xrp.xcc.xlow.xc9.x3)=0 v(xrp.xcc.xlow.xc9.x2)={vdd} v(xrp.xcc.xlow.xc9.x4)={vdd}
.ic v(xrp.xcc.xlow.xc10.x1)={vdd} v(xrp.xcc.xlow.xc10.x3)={vdd} v(xrp.xcc.xlow.xc10.x2)=0 v(xrp.xcc.xlow.xc10.x4)=0
.ic v(xrp.xcc.xlow.xc11.x1)=0 v(xrp.xcc.xlow.xc11.x3)=0 v(xrp.xcc.xlow.xc11.x2)={vdd} v(xrp.xcc.xlow.xc11.x4)={vdd}
.ic v(xrp.xcc.xlow.xc12.x1)={vdd} v(xrp.xcc.xlow.xc12.x3)={vdd} v(xrp.xcc.xlow.xc12.x2)=0 v(xrp.xcc.xlow.xc12.x4)=0
.ic v(xcore.xc00.x1)=0 v(xcore.xc00.x3)=0 v(xcore.xc00.x2)={vdd} v(xcore.xc00.x4)={vdd}
.ic v(xcore.xc10.x1)={vdd} v(xcore.xc10.x3)={vdd} v(xcore.xc10.x2)=0 v(xcore.xc10.x4)=0
.ic v(xcore.xc20.x1)=0 v(xcore.xc20.x3)=0 v(xcore.xc20.x2)={vdd} v(xcore.xc20.x4)={vdd}
.ic v(xr0.xc0.x1)={vdd} v(xr0.xc0.x3)={vdd} v(xr0.xc0.x2)=0 v(xr0.xc0.x4)=0
.ic v(xr0.xc1.x1)=0 v(xr0.xc1.x3)=0 v(xr0.xc1.x2)={vdd} v(xr0.xc1.x4)={vdd}
.ic v(xr0.xc2.x1)={vdd} v(xr0.xc2.x3)={vdd} v(xr0.xc2.x2)=0 v(xr0.xc2.x4)=0
.ic v(xr0.xc3.x1)=0 v(xr0.xc3.x3)=0 v(xr0.xc3.x2)={vdd} v(xr0.xc3.x4)={vdd}
.ic v(xr0.xc4.x1)={vdd} v(xr0.xc4.x3)={vdd} v(xr0.xc4.x2)=0 v(xr0.xc4.x4)=0
.ic v(xr0.xc5.x1)=0 v(xr0.xc5.x3)=0 v(xr0.xc5.x2)={vdd} v(xr0.xc5.x4)={vdd}
.ic v(xr0.xc6.x1)={vdd} v(xr0.xc6.x3)={vdd} v(xr0.xc6.x2)=0 v(xr0.xc6.x4)=0
.ic v(xr0.xc7.x1)=0 v(xr0.xc7.x3)=0 v(xr0.xc7.x2)={vdd} v(xr0.xc7.x4)={vdd}
.ic v(xr0.xc8.x1)={vdd} v(xr0.xc8.x3)={vdd} v(xr0.xc8.x2)=0 v(xr0.xc8.x4)=0
.ic v(xr0.xc9.x1)=0 v(xr0.xc9.x3)=0 v(xr0.xc9.x2)={vdd} v(xr0.xc9.x4)={vdd}
.ic v(xr0.xc10.x1)={vdd} v(xr0.xc10.x3)={vdd} v(xr0.xc10.x2)=0 v(xr0.xc10.x4)=0
.ic v(xr0.xc11.x1)=0 v(xr0.xc11.x3)=0 v(xr0.xc11.x2)={vdd} v(xr0.xc11.x4)={vdd}
.ic v(xr0.xc12.x1)={vdd} v(xr0.xc12.x3)={vdd} v(xr0.xc12.x2)=0 v(xr0.xc12.x4)=0
.ic v(xr15.xc0.x1)={vdd} v(xr15.xc0.x3)={vdd} v(xr15.xc0.x2)=0 v(xr15.xc0.x4)=0
.ic v(xr15.xc1.x1)=0 v(xr15.xc1.x3)=0 v(xr15.xc1.x2)={vdd} v(xr15.xc1.x4)={vdd}
.ic v(xr15.xc2.x1)={vdd} v(xr15.xc2.x3)={vdd} v(xr15.xc2.x2)=0 v(xr15.xc2.x4)=0
.ic v(xr15.xc3.x1)=0 v(xr15.xc3.x3)=0 v(xr15.xc3.x2)={vdd} v(xr15.xc3.x4)={vdd}
.ic v(xr15.xc4.x1)={vdd} v(xr15.xc4.x3)={vdd} v(xr15.xc4.x2)=0 v(xr15.xc4.x4)=0
.ic v(xr15.xc5.x1)=0 v(xr15.xc5.x3)=0 v(xr15.xc5.x2)={vdd} v(xr15.xc5.x4)={vdd}
.ic v(xr15.xc6.x1)={vdd} v(xr15.xc6.x3)={vdd} v(xr15.xc6.x2)=0 v(xr15.xc6.x4)=0
.ic v(xr15.xc7.x1)=0 v(xr15.xc7.x3)=0 v(xr15.xc7.x2)={vdd} v(xr15.xc7.x4)={vdd}
.ic v(xr15.xc8.x1)={vdd} v(xr15.xc8.x3)={vdd} v(xr15.xc8.x2)=0 v(xr15.xc8.x4)=0
.ic v(xr15.xc9.x1)=0 v(xr15.xc9.x3)=0 v(xr15.xc9.x2)={vdd} v(xr15.xc9.x4)={vdd}
.ic v(xr15.xc10.x1)={vdd} v(xr15.xc10.x3)={vdd} v(xr15.xc10.x2)=0 v(xr15.xc10.x4)=0
.ic v(xr15.xc11.x1)=0 v(xr15.xc11.x3)=0 v(xr15.xc11.x2)={vdd} v(xr15.xc11.x4)={vdd}
.ic v(xr15.xc12.x1)={vdd} v(xr15.xc12.x3)={vdd} v(xr15.xc12.x2)=0 v(xr15.xc12.x4)=0

* trapezoidal with KLU: the differential here is hundreds of mV, and 30 samples run in CI.
* No device bypass here (the whole-macro decks have it): it moved dv_mv by 1 mV for a tenth
* of a sample's time (docs/notes/ci-run-time.md).
.option method=trap klu
* The run stops at 56 ns, 11 ns after the E0 of the read of word 15: every figure is read by
* then (SAE and the bitlines about E0 + 2.5 ns, Q at E0 + 10 ns). The stimulus runs to 70 ns
* (benches/bitline.seq's last access and a cycle); nothing after 56 ns was read.
.tran 0.5n 56n
.control
* four threads, as the whole-macro runs (benches/macro_io.spice)
set num_threads=4
save v(vdd) v(clk) v(sae) v(bl_a) v(blb_a) v(bl_b) v(blb_b) v(q_a) v(q_b) v(wl0) v(wl15) v(xrp.xdec.rbl) v(xrp.xdec.xsaet.rwl)
run
let half = v(vdd)[0]/2
* the read of word 15 has its E0 at 45 ns (benches/bitline.seq: edge 9 of 5 ns)
meas tran tsae when v(sae)=$&half rise=1 td=45n
meas tran a_bl find v(bl_a) at=$&tsae
meas tran a_blb find v(blb_a) at=$&tsae
meas tran b_bl find v(bl_b) at=$&tsae
meas tran b_blb find v(blb_b) at=$&tsae
* Q two cycles after E0, where tools/accessbench.py samples a read
meas tran qa find v(q_a) at=55n
meas tran qb find v(q_b) at=55n
let dv1_mv = 1000*(a_bl - a_blb)
let dv0_mv = 1000*(b_blb - b_bl)
let dv_mv = dv1_mv
if dv0_mv lt dv1_mv
  let dv_mv = dv0_mv
end
* the word read: column A must give 1 and column B 0
let read_errors = (qa lt half) + (qb gt half)
let tsae_ns = 1e9*tsae - 45
* the replica against the read (reported, no row): the wordline's and the replica wordline's
* rise after E0, the replica bitline's fall through VDD/2 (about the detector's threshold)
* after E0, and the lesser fall from the supply of the read's low bitlines (column A's BLB,
* column B's BL) at that moment and at SAE
meas tran twl when v(wl15)=$&half rise=1 td=45n
meas tran trwl when v(xrp.xdec.xsaet.rwl)=$&half rise=1 td=45n
meas tran trbl when v(xrp.xdec.rbl)=$&half fall=1 td=45n
meas tran a_blb_r find v(blb_a) at=$&trbl
meas tran b_bl_r find v(bl_b) at=$&trbl
let twl_ns = 1e9*twl - 45
let trwl_ns = 1e9*trwl - 45
let trbl_ns = 1e9*trbl - 45
let vddc = v(vdd)[0]
let bl_at_rbl_mv = 1000*(vddc - a_blb_r)
if b_bl_r gt a_blb_r
  let bl_at_rbl_mv = 1000*(vddc - b_bl_r)
end
let bl_swing_mv = 1000*(vddc - a_blb)
if b_bl gt a_blb
  let bl_swing_mv = 1000*(vddc - b_bl)
end
print dv1_mv dv0_mv dv_mv read_errors tsae_ns twl_ns trwl_ns trbl_ns bl_at_rbl_mv bl_swing_mv
.endc
.end
