strike_access: 500 fC on each node of the word being read or written, onsets across the access
* Design review DR-5: the DICE does not survive a strike on a storage node of the word being
* accessed while its wordline is high (the access device ties the struck node to a bitline and
* the homologous node follows). This bench measures that exposure; it gates nothing.
*
* The circuit is that of benches/strike_busy.sp: the sequencer as the kit's cells, the decoder
* and one column as transistors, the controls loaded with the gates of the fifteen columns not
* simulated, and fifteen cells on the wordline used as the rest of the word. Word 5 of the
* column is both the word accessed and the struck cell (benches/strike_access.seq: reset, then
* 168 accesses of word 5, 20 ns each, from E0 = 25 ns, at 45 % high time).
*
* Cases: each node X1..X4 of word 5; a read of 1 (ffff), a write of 0 over 1, a read of 0, a
* write of 1 over 0 (both data states of each access kind); onsets k x 0.25 ns after E0, k = 0
* to 20 (E0 to E1). 4 x 4 x 21 = 336 struck accesses. Each struck access is its own, and is
* followed by an unstruck write that re-establishes the word, so no case starts from what an
* earlier strike left. One transient a node (four transients of 3385 ns), one ngspice process.
*
* The strike is that of benches/strike.sp and strike_busy.sp: I(t) = Q/(tf-tr) x
* (exp(-(t-t0)/tf) - exp(-(t-t0)/tr)), 500 fC, out of a node that sits high through its n+ drain
* (to VSS), into a node that sits low through its p+ drain (from VDD). In a write the node's
* state is that of the data written: the strike works against the new word, which is how a
* write is lost. X1 = X3 high is 1: X1 and X3 are pulled down in the read of 1 and the write of
* 1, pushed up in the write of 0 and the read of 0; X2 and X4 the other way.
*
* The struck accesses come in four streams: access position m (0 read 1, 2 write 0, 4 read 0,
* 6 write 1) of each group of eight, group k, with E0 = e0 + (8k + m) x 20 ns and onset
* k x 0.25 ns, so t0 = e0 + m x 20 ns + k x 160.25 ns: one periodic shape a stream.
*
* Judged, for each case:
*   a read:  Q at E0 + 10 ns against the data read (q_wrong); the word 1 ns before the next E0
*            (the restore write) against the data it held (word_wrong);
*   a write: the word 1 ns before the next E0 against the data written (word_wrong: lost);
*   a word is wrong if any of its four nodes is on the wrong side of VDD/2;
*   every other word of the column at the end of each transient (other_flips).
* A case fails on q_wrong or word_wrong. Figures:
*   read_window_ns, write_window_ns  failing onsets x 0.25 ns, worst node and data state
*   read_first_ns, read_last_ns, write_first_ns, write_last_ns   earliest and latest failing
*            onset of the kind, over every node and state (printed when some onset fails)
*   other_flips  words other than word 5 flipped (should be 0)
*   wl_rise_ns, wl_fall_ns, sae_rise_ns, sae_fall_ns  WL5 and SAE through VDD/2 in the first
*            read, after its E0; wlw_rise_ns, wlw_fall_ns  WL5 in the first write
* Each case is printed as a line `strike_access case node=XK kind=K data=D onset_ns=T
* q_wrong=0|1 word_wrong=0|1` for the record (tools/strike_access.py).
*
* The other fifteen columns are not simulated; their load stays on the lines they share, as in
* strike_busy (spice/read_path.spice, read_path_column and word_rest15) (1.7 fF per um of gate width):
*   PRE_N  4.3 fF a column x 15 = 64 fF    WDE    5.1 fF x 15 = 77 fF
*   WDE_N  6.8 fF x 15 = 102 fF            SAE    8.9 fF x 15 = 134 fF
.include "../build/ctrl/lessflip_ctrl.spice"
.include "../spice/wire_loads.spice"
.include "../spice/decoder.spice"
.include "../spice/column.spice"
.include "../spice/read_path.spice"

.param qc = 500f
.param tr = 10p
.param tf = 200p
* E0 of the first access; an access every ta; the onset step; a group of eight accesses
.param e0 = 25n ta = 20n step = 0.25n tg = {8*ta + step}
* the node struck in this transient (1 to 4)
.param nd = 1

vdd vdd 0 {vdd}
* the input drivers have a supply of their own
vdrv vdrv 0 {vdd}

* The read path first, then what drives it: the kit's devices take their mismatch draws in
* the order of the netlist, so the read path's draws do not hang on what drives it.
xrp ar0 ar1 ar2 ar3 arn0 arn1 arn2 arn3 wl_en pre_n rde wde wde_n dr0 sae q bl blb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 read_path_column
* fifteen cells on wordline 5, as the rest of the word; their bitlines held at VDD (a column
* not simulated, precharged), so they load WL5 and hold through the writes
xr5 wl5 vdd 0 word_rest15
.include "../build/benches/strike_access.stim.spice"
xctrl clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ar3 ar2 ar1 ar0 arn3 arn2 arn1 arn0 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+ wl_en pre_n wde wde_n rde vdd 0 lessflip_ctrl

* the four strike streams: the unit shape exp(-tl/tf) - exp(-tl/tr), tl the time since the
* onset of group k = floor(u/tg) of stream m (u = time - e0 - m x ta), zero before the first
* and after the last group (k = 20)
bsh0 sh0 0 v = (time > {e0+0*ta} && time < {e0+0*ta+21*tg}) ? exp(-(time-{e0+0*ta}-floor((time-{e0+0*ta})/{tg})*{tg})/{tf}) - exp(-(time-{e0+0*ta}-floor((time-{e0+0*ta})/{tg})*{tg})/{tr}) : 0
bsh2 sh2 0 v = (time > {e0+2*ta} && time < {e0+2*ta+21*tg}) ? exp(-(time-{e0+2*ta}-floor((time-{e0+2*ta})/{tg})*{tg})/{tf}) - exp(-(time-{e0+2*ta}-floor((time-{e0+2*ta})/{tg})*{tg})/{tr}) : 0
bsh4 sh4 0 v = (time > {e0+4*ta} && time < {e0+4*ta+21*tg}) ? exp(-(time-{e0+4*ta}-floor((time-{e0+4*ta})/{tg})*{tg})/{tf}) - exp(-(time-{e0+4*ta}-floor((time-{e0+4*ta})/{tg})*{tg})/{tr}) : 0
bsh6 sh6 0 v = (time > {e0+6*ta} && time < {e0+6*ta+21*tg}) ? exp(-(time-{e0+6*ta}-floor((time-{e0+6*ta})/{tg})*{tg})/{tf}) - exp(-(time-{e0+6*ta}-floor((time-{e0+6*ta})/{tg})*{tg})/{tr}) : 0
* breakpoints at the onsets of each stream, so each step starts small on the pulse's 10 ps rise
vbrk0 brk0 0 pulse(0 1 {e0} 1p 1p 1n {tg})
rbrk0 brk0 0 1meg
vbrk2 brk2 0 pulse(0 1 {e0+2*ta} 1p 1p 1n {tg})
rbrk2 brk2 0 1meg
vbrk4 brk4 0 pulse(0 1 {e0+4*ta} 1p 1p 1n {tg})
rbrk4 brk4 0 1meg
vbrk6 brk6 0 pulse(0 1 {e0+6*ta} 1p 1p 1n {tg})
rbrk6 brk6 0 1meg
* the collected current, Q/(tf-tr) times the shape, on node nd only. X1, X3 (high in a 1) are
* pulled down in the read of 1 (stream 0) and the write of 1 (6), pushed up in the write of 0
* (2) and the read of 0 (4); X2, X4 the other way.
bdn1 xrp.xc.xc5.x1 0 i = {(nd == 1)*qc/(tf-tr)} * (v(sh0) + v(sh6))
bup1 vdd xrp.xc.xc5.x1 i = {(nd == 1)*qc/(tf-tr)} * (v(sh2) + v(sh4))
bdn2 xrp.xc.xc5.x2 0 i = {(nd == 2)*qc/(tf-tr)} * (v(sh2) + v(sh4))
bup2 vdd xrp.xc.xc5.x2 i = {(nd == 2)*qc/(tf-tr)} * (v(sh0) + v(sh6))
bdn3 xrp.xc.xc5.x3 0 i = {(nd == 3)*qc/(tf-tr)} * (v(sh0) + v(sh6))
bup3 vdd xrp.xc.xc5.x3 i = {(nd == 3)*qc/(tf-tr)} * (v(sh2) + v(sh4))
bdn4 xrp.xc.xc5.x4 0 i = {(nd == 4)*qc/(tf-tr)} * (v(sh2) + v(sh4))
bup4 vdd xrp.xc.xc5.x4 i = {(nd == 4)*qc/(tf-tr)} * (v(sh0) + v(sh6))

* stored data: word 5 holds 1 (ffff, X1 = X3 high), the words below it alternate 0, 1, ...
* from word 0 and those above it likewise (even words 0, odd words 1); the rest of word 5
* alternates
.ic v(xrp.xc.xc0.x1)=0 v(xrp.xc.xc0.x3)=0 v(xrp.xc.xc0.x2)={vdd} v(xrp.xc.xc0.x4)={vdd}
.ic v(xrp.xc.xc1.x1)={vdd} v(xrp.xc.xc1.x3)={vdd} v(xrp.xc.xc1.x2)=0 v(xrp.xc.xc1.x4)=0
.ic v(xrp.xc.xc2.x1)=0 v(xrp.xc.xc2.x3)=0 v(xrp.xc.xc2.x2)={vdd} v(xrp.xc.xc2.x4)={vdd}
.ic v(xrp.xc.xc3.x1)={vdd} v(xrp.xc.xc3.x3)={vdd} v(xrp.xc.xc3.x2)=0 v(xrp.xc.xc3.x4)=0
.ic v(xrp.xc.xc4.x1)=0 v(xrp.xc.xc4.x3)=0 v(xrp.xc.xc4.x2)={vdd} v(xrp.xc.xc4.x4)={vdd}
.ic v(xrp.xc.xc5.x1)={vdd} v(xrp.xc.xc5.x3)={vdd} v(xrp.xc.xc5.x2)=0 v(xrp.xc.xc5.x4)=0
.ic v(xrp.xc.xc6.x1)=0 v(xrp.xc.xc6.x3)=0 v(xrp.xc.xc6.x2)={vdd} v(xrp.xc.xc6.x4)={vdd}
.ic v(xrp.xc.xc7.x1)={vdd} v(xrp.xc.xc7.x3)={vdd} v(xrp.xc.xc7.x2)=0 v(xrp.xc.xc7.x4)=0
.ic v(xrp.xc.xc8.x1)=0 v(xrp.xc.xc8.x3)=0 v(xrp.xc.xc8.x2)={vdd} v(xrp.xc.xc8.x4)={vdd}
.ic v(xrp.xc.xc9.x1)={vdd} v(xrp.xc.xc9.x3)={vdd} v(xrp.xc.xc9.x2)=0 v(xrp.xc.xc9.x4)=0
.ic v(xrp.xc.xc10.x1)=0 v(xrp.xc.xc10.x3)=0 v(xrp.xc.xc10.x2)={vdd} v(xrp.xc.xc10.x4)={vdd}
.ic v(xrp.xc.xc11.x1)={vdd} v(xrp.xc.xc11.x3)={vdd} v(xrp.xc.xc11.x2)=0 v(xrp.xc.xc11.x4)=0
.ic v(xrp.xc.xc12.x1)=0 v(xrp.xc.xc12.x3)=0 v(xrp.xc.xc12.x2)={vdd} v(xrp.xc.xc12.x4)={vdd}
.ic v(xrp.xc.xc13.x1)={vdd} v(xrp.xc.xc13.x3)={vdd} v(xrp.xc.xc13.x2)=0 v(xrp.xc.xc13.x4)=0
.ic v(xrp.xc.xc14.x1)=0 v(xrp.xc.xc14.x3)=0 v(xrp.xc.xc14.x2)={vdd} v(xrp.xc.xc14.x4)={vdd}
.ic v(xrp.xc.xc15.x1)={vdd} v(xrp.xc.xc15.x3)={vdd} v(xrp.xc.xc15.x2)=0 v(xrp.xc.xc15.x4)=0
.ic v(xr5.xc0.x1)={vdd} v(xr5.xc0.x3)={vdd} v(xr5.xc0.x2)=0 v(xr5.xc0.x4)=0
.ic v(xr5.xc1.x1)=0 v(xr5.xc1.x3)=0 v(xr5.xc1.x2)={vdd} v(xr5.xc1.x4)={vdd}
.ic v(xr5.xc2.x1)={vdd} v(xr5.xc2.x3)={vdd} v(xr5.xc2.x2)=0 v(xr5.xc2.x4)=0
.ic v(xr5.xc3.x1)=0 v(xr5.xc3.x3)=0 v(xr5.xc3.x2)={vdd} v(xr5.xc3.x4)={vdd}
.ic v(xr5.xc4.x1)={vdd} v(xr5.xc4.x3)={vdd} v(xr5.xc4.x2)=0 v(xr5.xc4.x4)=0
.ic v(xr5.xc5.x1)=0 v(xr5.xc5.x3)=0 v(xr5.xc5.x2)={vdd} v(xr5.xc5.x4)={vdd}
.ic v(xr5.xc6.x1)={vdd} v(xr5.xc6.x3)={vdd} v(xr5.xc6.x2)=0 v(xr5.xc6.x4)=0
.ic v(xr5.xc7.x1)=0 v(xr5.xc7.x3)=0 v(xr5.xc7.x2)={vdd} v(xr5.xc7.x4)={vdd}
.ic v(xr5.xc8.x1)={vdd} v(xr5.xc8.x3)={vdd} v(xr5.xc8.x2)=0 v(xr5.xc8.x4)=0
.ic v(xr5.xc9.x1)=0 v(xr5.xc9.x3)=0 v(xr5.xc9.x2)={vdd} v(xr5.xc9.x4)={vdd}
.ic v(xr5.xc10.x1)={vdd} v(xr5.xc10.x3)={vdd} v(xr5.xc10.x2)=0 v(xr5.xc10.x4)=0
.ic v(xr5.xc11.x1)=0 v(xr5.xc11.x3)=0 v(xr5.xc11.x2)={vdd} v(xr5.xc11.x4)={vdd}
.ic v(xr5.xc12.x1)={vdd} v(xr5.xc12.x3)={vdd} v(xr5.xc12.x2)=0 v(xr5.xc12.x4)=0
.ic v(xr5.xc13.x1)=0 v(xr5.xc13.x3)=0 v(xr5.xc13.x2)={vdd} v(xr5.xc13.x4)={vdd}
.ic v(xr5.xc14.x1)={vdd} v(xr5.xc14.x3)={vdd} v(xr5.xc14.x2)=0 v(xr5.xc14.x4)=0

.save v(vdd) v(sae) v(bl) v(blb) v(q) v(wl5) v(pre_n)
.save v(xrp.xc.xc0.x1) v(xrp.xc.xc0.x2) v(xrp.xc.xc0.x3) v(xrp.xc.xc0.x4) v(xrp.xc.xc1.x1) v(xrp.xc.xc1.x2) v(xrp.xc.xc1.x3) v(xrp.xc.xc1.x4) v(xrp.xc.xc2.x1) v(xrp.xc.xc2.x2) v(xrp.xc.xc2.x3) v(xrp.xc.xc2.x4) v(xrp.xc.xc3.x1) v(xrp.xc.xc3.x2) v(xrp.xc.xc3.x3) v(xrp.xc.xc3.x4) v(xrp.xc.xc4.x1) v(xrp.xc.xc4.x2) v(xrp.xc.xc4.x3) v(xrp.xc.xc4.x4) v(xrp.xc.xc5.x1) v(xrp.xc.xc5.x2) v(xrp.xc.xc5.x3) v(xrp.xc.xc5.x4) v(xrp.xc.xc6.x1) v(xrp.xc.xc6.x2) v(xrp.xc.xc6.x3) v(xrp.xc.xc6.x4) v(xrp.xc.xc7.x1) v(xrp.xc.xc7.x2) v(xrp.xc.xc7.x3) v(xrp.xc.xc7.x4) v(xrp.xc.xc8.x1) v(xrp.xc.xc8.x2) v(xrp.xc.xc8.x3) v(xrp.xc.xc8.x4) v(xrp.xc.xc9.x1) v(xrp.xc.xc9.x2) v(xrp.xc.xc9.x3) v(xrp.xc.xc9.x4) v(xrp.xc.xc10.x1) v(xrp.xc.xc10.x2) v(xrp.xc.xc10.x3) v(xrp.xc.xc10.x4) v(xrp.xc.xc11.x1) v(xrp.xc.xc11.x2) v(xrp.xc.xc11.x3) v(xrp.xc.xc11.x4) v(xrp.xc.xc12.x1) v(xrp.xc.xc12.x2) v(xrp.xc.xc12.x3) v(xrp.xc.xc12.x4) v(xrp.xc.xc13.x1) v(xrp.xc.xc13.x2) v(xrp.xc.xc13.x3) v(xrp.xc.xc13.x4) v(xrp.xc.xc14.x1) v(xrp.xc.xc14.x2) v(xrp.xc.xc14.x3) v(xrp.xc.xc14.x4) v(xrp.xc.xc15.x1) v(xrp.xc.xc15.x2) v(xrp.xc.xc15.x3) v(xrp.xc.xc15.x4)

* trapezoidal with KLU and device bypass, as strike_busy. The step is at most 0.5 ns (the tran
* step), and short at each onset (breakpoints, then the error control).
.option method=trap klu bypass=1
.control
set num_threads=1
* ngspice starts a new plot with each transient, so the tallies live in shell variables
set rwin = 0
set wwin = 0
set rfirst = 99
set rlast = -1
set wfirst = 99
set wlast = -1
set others = 0
foreach n 1 2 3 4
  alterparam nd = $n
  reset
  tran 0.5n 3385n
  let half = v(vdd)[0]/2
  if $n eq 1
    * the wordline and SAE of the first read (access 0, E0 = 25 ns) and the first write (access 1)
    * from E0 of the first access: SAE may cross VDD/2 as the sequencer comes out of reset
    meas tran twr when v(wl5)=$&half td=25n rise=1
    meas tran twf when v(wl5)=$&half td=25n fall=1
    meas tran tsr when v(sae)=$&half td=25n rise=1
    meas tran tsf when v(sae)=$&half td=25n fall=1
    meas tran twwr when v(wl5)=$&half td=45n rise=1
    meas tran twwf when v(wl5)=$&half td=45n fall=1
    let wl_rise_ns = (twr - 25e-9)*1e9
    let wl_fall_ns = (twf - 25e-9)*1e9
    let sae_rise_ns = (tsr - 25e-9)*1e9
    let sae_fall_ns = (tsf - 25e-9)*1e9
    let wlw_rise_ns = (twwr - 45e-9)*1e9
    let wlw_fall_ns = (twwf - 45e-9)*1e9
    print wl_rise_ns wl_fall_ns sae_rise_ns sae_fall_ns wlw_rise_ns wlw_fall_ns
  end
  * failing onsets of this node, each access kind and data state
  set cr1 = 0
  set cw0 = 0
  set cr0 = 0
  set cw1 = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let on = 0.25*$k
    foreach m 0 2 4 6
      * data read or written: 1 at positions 0 and 6, 0 at 2 and 4
      let d = ($m eq 0) or ($m eq 6)
      let te = 25e-9 + (8*$k + $m)*20e-9
      let tw = te + 19e-9
      meas tran s1 find v(xrp.xc.xc5.x1) at=$&tw
      meas tran s2 find v(xrp.xc.xc5.x2) at=$&tw
      meas tran s3 find v(xrp.xc.xc5.x3) at=$&tw
      meas tran s4 find v(xrp.xc.xc5.x4) at=$&tw
      let ww = ((s1 gt half) ne d) or ((s3 gt half) ne d) or ((s2 gt half) eq d) or ((s4 gt half) eq d)
      let qw = 0
      if ($m eq 0) or ($m eq 4)
        let tq = te + 10e-9
        meas tran vq find v(q) at=$&tq
        let qw = (vq gt half) ne d
      end
      let f = qw or ww
      if ($m eq 0) or ($m eq 4)
        echo "strike_access case node=X$n kind=read data=$&d onset_ns=$&on q_wrong=$&qw word_wrong=$&ww"
        if f
          if $&on lt $rfirst
            set rfirst = $&on
          end
          if $&on gt $rlast
            set rlast = $&on
          end
        end
      else
        echo "strike_access case node=X$n kind=write data=$&d onset_ns=$&on q_wrong=0 word_wrong=$&ww"
        if f
          if $&on lt $wfirst
            set wfirst = $&on
          end
          if $&on gt $wlast
            set wlast = $&on
          end
        end
      end
      if f
        if $m eq 0
          let c = $cr1 + 1
          set cr1 = $&c
        end
        if $m eq 2
          let c = $cw0 + 1
          set cw0 = $&c
        end
        if $m eq 4
          let c = $cr0 + 1
          set cr0 = $&c
        end
        if $m eq 6
          let c = $cw1 + 1
          set cw1 = $&c
        end
      end
    end
  end
  echo "strike_access node=X$n: failing onsets: read of 1 $cr1, read of 0 $cr0, write of 0 $cw0, write of 1 $cw1"
  foreach c $cr1 $cr0
    if $c gt $rwin
      set rwin = $c
    end
  end
  foreach c $cw0 $cw1
    if $c gt $wwin
      set wwin = $c
    end
  end
  * every other word of the column at the end (3385 ns): even words 0, odd words 1
  let e = length(time) - 1
  let bad = ((v(xrp.xc.xc0.x1)[e] gt half) ne 0) or ((v(xrp.xc.xc0.x3)[e] gt half) ne 0) or ((v(xrp.xc.xc0.x2)[e] gt half) eq 0) or ((v(xrp.xc.xc0.x4)[e] gt half) eq 0)
  if bad
    echo "strike_access node=X$n: word 0 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc1.x1)[e] gt half) ne 1) or ((v(xrp.xc.xc1.x3)[e] gt half) ne 1) or ((v(xrp.xc.xc1.x2)[e] gt half) eq 1) or ((v(xrp.xc.xc1.x4)[e] gt half) eq 1)
  if bad
    echo "strike_access node=X$n: word 1 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc2.x1)[e] gt half) ne 0) or ((v(xrp.xc.xc2.x3)[e] gt half) ne 0) or ((v(xrp.xc.xc2.x2)[e] gt half) eq 0) or ((v(xrp.xc.xc2.x4)[e] gt half) eq 0)
  if bad
    echo "strike_access node=X$n: word 2 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc3.x1)[e] gt half) ne 1) or ((v(xrp.xc.xc3.x3)[e] gt half) ne 1) or ((v(xrp.xc.xc3.x2)[e] gt half) eq 1) or ((v(xrp.xc.xc3.x4)[e] gt half) eq 1)
  if bad
    echo "strike_access node=X$n: word 3 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc4.x1)[e] gt half) ne 0) or ((v(xrp.xc.xc4.x3)[e] gt half) ne 0) or ((v(xrp.xc.xc4.x2)[e] gt half) eq 0) or ((v(xrp.xc.xc4.x4)[e] gt half) eq 0)
  if bad
    echo "strike_access node=X$n: word 4 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc6.x1)[e] gt half) ne 0) or ((v(xrp.xc.xc6.x3)[e] gt half) ne 0) or ((v(xrp.xc.xc6.x2)[e] gt half) eq 0) or ((v(xrp.xc.xc6.x4)[e] gt half) eq 0)
  if bad
    echo "strike_access node=X$n: word 6 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc7.x1)[e] gt half) ne 1) or ((v(xrp.xc.xc7.x3)[e] gt half) ne 1) or ((v(xrp.xc.xc7.x2)[e] gt half) eq 1) or ((v(xrp.xc.xc7.x4)[e] gt half) eq 1)
  if bad
    echo "strike_access node=X$n: word 7 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc8.x1)[e] gt half) ne 0) or ((v(xrp.xc.xc8.x3)[e] gt half) ne 0) or ((v(xrp.xc.xc8.x2)[e] gt half) eq 0) or ((v(xrp.xc.xc8.x4)[e] gt half) eq 0)
  if bad
    echo "strike_access node=X$n: word 8 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc9.x1)[e] gt half) ne 1) or ((v(xrp.xc.xc9.x3)[e] gt half) ne 1) or ((v(xrp.xc.xc9.x2)[e] gt half) eq 1) or ((v(xrp.xc.xc9.x4)[e] gt half) eq 1)
  if bad
    echo "strike_access node=X$n: word 9 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc10.x1)[e] gt half) ne 0) or ((v(xrp.xc.xc10.x3)[e] gt half) ne 0) or ((v(xrp.xc.xc10.x2)[e] gt half) eq 0) or ((v(xrp.xc.xc10.x4)[e] gt half) eq 0)
  if bad
    echo "strike_access node=X$n: word 10 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc11.x1)[e] gt half) ne 1) or ((v(xrp.xc.xc11.x3)[e] gt half) ne 1) or ((v(xrp.xc.xc11.x2)[e] gt half) eq 1) or ((v(xrp.xc.xc11.x4)[e] gt half) eq 1)
  if bad
    echo "strike_access node=X$n: word 11 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc12.x1)[e] gt half) ne 0) or ((v(xrp.xc.xc12.x3)[e] gt half) ne 0) or ((v(xrp.xc.xc12.x2)[e] gt half) eq 0) or ((v(xrp.xc.xc12.x4)[e] gt half) eq 0)
  if bad
    echo "strike_access node=X$n: word 12 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc13.x1)[e] gt half) ne 1) or ((v(xrp.xc.xc13.x3)[e] gt half) ne 1) or ((v(xrp.xc.xc13.x2)[e] gt half) eq 1) or ((v(xrp.xc.xc13.x4)[e] gt half) eq 1)
  if bad
    echo "strike_access node=X$n: word 13 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc14.x1)[e] gt half) ne 0) or ((v(xrp.xc.xc14.x3)[e] gt half) ne 0) or ((v(xrp.xc.xc14.x2)[e] gt half) eq 0) or ((v(xrp.xc.xc14.x4)[e] gt half) eq 0)
  if bad
    echo "strike_access node=X$n: word 14 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
  let bad = ((v(xrp.xc.xc15.x1)[e] gt half) ne 1) or ((v(xrp.xc.xc15.x3)[e] gt half) ne 1) or ((v(xrp.xc.xc15.x2)[e] gt half) eq 1) or ((v(xrp.xc.xc15.x4)[e] gt half) eq 1)
  if bad
    echo "strike_access node=X$n: word 15 holds the wrong data at the end"
    let o = $others + 1
    set others = $&o
  end
end
let read_window_ns = 0.25*$rwin
let write_window_ns = 0.25*$wwin
let other_flips = $others
print read_window_ns write_window_ns other_flips
if $rlast ge 0
  let read_first_ns = $rfirst
  let read_last_ns = $rlast
  print read_first_ns read_last_ns
end
if $wlast ge 0
  let write_first_ns = $wfirst
  let write_last_ns = $wlast
  print write_first_ns write_last_ns
end
.endc
.end
