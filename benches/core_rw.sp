lessflip drawn core: write 0 and 1 into the middle cell of the middle column, read each back
* The extracted core (3 x 3 DICE cells and the middle column's drawn precharge, write driver
* and sense amplifier). Wordlines and control lines come from sources with 100 ps edges
* through 200 ohm; the outer columns' bitlines are held at the supply through 1 kohm (their
* precharge is not drawn). Q carries 10 fF. Every cell starts from a held state (.ic).
*   0 - 1 ns        precharge (PRE_N low)
*   1 - 2.6 ns      write 0: DR low, WDE high 1 - 2.5 ns, WL1 high 1.2 - 2.4 ns
*   2.6 - 3.6 ns    precharge
*   3.6 - 7.4 ns    read: WL1 high 3.7 - 4.7 ns, SAE high 4.6 - 7.1 ns (2.5 ns, shorter than
*                   the macro's: its replica holds SAE about 3.7 ns at ss); Q judged at 7.4 ns
*   7.2 - 8.2 ns    precharge
*   8.4 - 10 ns     write 1: DR high, WDE high 8.4 - 9.9 ns, WL1 high 8.6 - 9.8 ns
*   10 - 11 ns      precharge
*   11 - 14.8 ns    read: WL1 high 11.1 - 12.1 ns, SAE high 12 - 14.5 ns; Q judged at 14.8 ns
* errors counts a write that did not take (xc11.x1 and x3 at 2.6 and 10 ns), a wrong Q
* (7.4 and 14.8 ns), and any other cell of the tile whose x1 changed side by 14.8 ns.

.param rs = 200
.param tr = 100p

vdd vdd 0 {vdd}
vss vss 0 0

* control lines: pwl(time value ...), each through rs
vpre pre_src 0 pwl(0 0 1n 0 {1n+tr} {vdd} 2.6n {vdd} {2.6n+tr} 0 3.5n 0 {3.5n+tr} {vdd}
+ 7.2n {vdd} {7.2n+tr} 0 8.2n 0 {8.2n+tr} {vdd} 10n {vdd} {10n+tr} 0 10.9n 0 {10.9n+tr} {vdd})
vwde wde_src 0 pwl(0 0 1n 0 {1n+tr} {vdd} 2.5n {vdd} {2.5n+tr} 0 8.4n 0 {8.4n+tr} {vdd} 9.9n {vdd} {9.9n+tr} 0)
vwden wden_src 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0 2.5n 0 {2.5n+tr} {vdd} 8.4n {vdd} {8.4n+tr} 0 9.9n 0 {9.9n+tr} {vdd})
vdr dr_src 0 pwl(0 0 7.9n 0 {7.9n+tr} {vdd})
vwl1 wl1_src 0 pwl(0 0 1.2n 0 {1.2n+tr} {vdd} 2.4n {vdd} {2.4n+tr} 0 3.7n 0 {3.7n+tr} {vdd} 4.7n {vdd} {4.7n+tr} 0
+ 8.6n 0 {8.6n+tr} {vdd} 9.8n {vdd} {9.8n+tr} 0 11.1n 0 {11.1n+tr} {vdd} 12.1n {vdd} {12.1n+tr} 0)
vsae sae_src 0 pwl(0 0 4.6n 0 {4.6n+tr} {vdd} 7.1n {vdd} {7.1n+tr} 0 12n 0 {12n+tr} {vdd} 14.5n {vdd} {14.5n+tr} 0)
rpre pre_src pre_n {rs}
rwde wde_src wde {rs}
rwden wden_src wde_n {rs}
rdr dr_src dr {rs}
rwl1 wl1_src wl1 {rs}
rsae sae_src sae {rs}
rwl0 wl0 0 {rs}
rwl2 wl2 0 {rs}
rbl0 vdd bl0 1k
rblb0 vdd blb0 1k
rbl2 vdd bl2 1k
rblb2 vdd blb2 1k

xdut bl0 blb0 bl1 blb1 bl2 blb2 wl0 wl1 wl2 pre_n wde wde_n dr sae q vdd vss core
cq q 0 10f

* held states: xc11 starts at 1 (so that the first write flips it), the others alternate
.ic v(xdut.xc11.x1)={vdd} v(xdut.xc11.x3)={vdd} v(xdut.xc11.x2)=0 v(xdut.xc11.x4)=0
.ic v(xdut.xc00.x1)={vdd} v(xdut.xc00.x3)={vdd} v(xdut.xc00.x2)=0 v(xdut.xc00.x4)=0
.ic v(xdut.xc01.x1)=0 v(xdut.xc01.x3)=0 v(xdut.xc01.x2)={vdd} v(xdut.xc01.x4)={vdd}
.ic v(xdut.xc02.x1)={vdd} v(xdut.xc02.x3)={vdd} v(xdut.xc02.x2)=0 v(xdut.xc02.x4)=0
.ic v(xdut.xc10.x1)=0 v(xdut.xc10.x3)=0 v(xdut.xc10.x2)={vdd} v(xdut.xc10.x4)={vdd}
.ic v(xdut.xc12.x1)=0 v(xdut.xc12.x3)=0 v(xdut.xc12.x2)={vdd} v(xdut.xc12.x4)={vdd}
.ic v(xdut.xc20.x1)={vdd} v(xdut.xc20.x3)={vdd} v(xdut.xc20.x2)=0 v(xdut.xc20.x4)=0
.ic v(xdut.xc21.x1)={vdd} v(xdut.xc21.x3)={vdd} v(xdut.xc21.x2)=0 v(xdut.xc21.x4)=0
.ic v(xdut.xc22.x1)=0 v(xdut.xc22.x3)=0 v(xdut.xc22.x2)={vdd} v(xdut.xc22.x4)={vdd}

.save v(vdd) v(bl1) v(blb1) v(q) v(sae) v(wl1) v(xdut.xc11.x1) v(xdut.xc11.x3)
+ v(xdut.xc00.x1) v(xdut.xc01.x1) v(xdut.xc02.x1) v(xdut.xc10.x1) v(xdut.xc12.x1)
+ v(xdut.xc20.x1) v(xdut.xc21.x1) v(xdut.xc22.x1) v(xdut.xsa.en)

.control
set num_threads=1
tran 5p 15n
let h = v(vdd)[0] / 2
meas tran w0x1 find v(xdut.xc11.x1) at=2.6n
meas tran w0x3 find v(xdut.xc11.x3) at=2.6n
meas tran r0q find v(q) at=7.4n
meas tran w1x1 find v(xdut.xc11.x1) at=10n
meas tran w1x3 find v(xdut.xc11.x3) at=10n
meas tran r1q find v(q) at=14.8n
meas tran e00 find v(xdut.xc00.x1) at=14.8n
meas tran e01 find v(xdut.xc01.x1) at=14.8n
meas tran e02 find v(xdut.xc02.x1) at=14.8n
meas tran e10 find v(xdut.xc10.x1) at=14.8n
meas tran e12 find v(xdut.xc12.x1) at=14.8n
meas tran e20 find v(xdut.xc20.x1) at=14.8n
meas tran e21 find v(xdut.xc21.x1) at=14.8n
meas tran e22 find v(xdut.xc22.x1) at=14.8n
* Q valid: SAE at half swing to Q at half swing, second read (Q goes from 0 to 1; before the
* first read Q holds whatever the start gave it)
meas tran tq1 trig v(sae) val=h rise=2 targ v(q) val=h rise=1 td=12n
* the sense amplifier's Q window (EN high), second read: its opening and closing after SAE rises
meas tran ten1 trig v(sae) val=h rise=2 targ v(xdut.xsa.en) val=h rise=1 td=12n
meas tran ten0 trig v(sae) val=h rise=2 targ v(xdut.xsa.en) val=h fall=1 td=12n
let errors = (w0x1 gt h) + (w0x3 gt h) + (r0q gt h) + (w1x1 lt h) + (w1x3 lt h) + (r1q lt h)
+ + (e00 lt h) + (e01 gt h) + (e02 lt h) + (e10 gt h) + (e12 gt h) + (e20 lt h) + (e21 lt h) + (e22 gt h)
let q_read0_v = r0q
let q_read1_v = r1q
let sae_q_ns = tq1 * 1e9
let en_open_ns = ten1 * 1e9
let en_close_ns = ten0 * 1e9
let en_window_ns = en_close_ns - en_open_ns
print errors q_read0_v q_read1_v sae_q_ns en_open_ns en_close_ns en_window_ns
.endc
.end
