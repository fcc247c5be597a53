strike_busy: 500 fC on each node of an idle cell while another word of its column is read or written
* The read path of lessflip_sram with one of its sixteen columns (benches/bitline.sp has three): the
* sequencer as the kit's cells (build/ctrl/lessflip_ctrl.spice), the decoder, and the column as
* transistors. The clock and inputs come from benches/strike_busy.seq through kit buffers (45 %
* high time): reset, a read of word 15, then for each node of word 5 in turn four reads of
* word 15 and a write of word 0 (21 accesses, 20 ns each, from E0 = 25 ns). Cells start from
* .ic; the sequencer from its reset (which holds precharge on and every wordline low).
*
* Data, in a run of state dat: word 15 (read) and word 5 (struck) hold dat, word 0 (written)
* starts at 0, the other thirteen hold not dat. The struck cell holds the data of the word
* read, so that its high nodes sit on the read's high bitline: a high node driven below ground
* turns its access device on (gate at 0 V) and drains that floating bitline. The other idle
* cells hold the opposite data, so that they leak the high bitline too, as in bitline.
*
* The strike is that of benches/strike.sp: I(t) = Q/(tf-tr)*(exp(-(t-t0)/tf) - exp(-(t-t0)/tr))
* from t0, 500 fC, out of a node that sits high through its n+ drain (to VSS), into a node that
* sits low through its p+ drain (from VDD), driven whatever the node's voltage. Each node of
* word 5 is struck five times: in its four reads at o1 to o4 after E0, and in its write at w1
* after E0. Onsets are 20 ns apart, so a struck node has come back before the next strike (the
* strike bench settles within 10 ns).
*
* The onsets are placed at each corner from its own read: a first, short transient (reset and
* the read of access 0, no strike, 47 ns) measures the read's wordline (WL15) rise through
* VDD/2, twl, and SAE's (the replica's) rise through VDD/2, tsae, both after that access's E0
* (25 ns). The wordline rises from E0 + 1.26 ns (ff) to E0 + 2.69 ns (ss), so onsets fixed at
* one corner miss the interval from the wordline's rise to SAE at another. Then:
*   o1 = (twl - 0.45 ns)/2   early, halfway from E0 to o2, with precharge still on (PRE_N
*                             rises at E0 + 0.69 ns at ff to E0 + 1.53 ns at ss)
*   o2 = twl - 0.45 ns        just before the wordline's rise: the struck node is still far
*                             below ground as the wordline rises
*   o3 = (twl + tsae)/2       between the wordline's rise and SAE, the interval for which the
*                             replica's sense enable is sized
*   o4 = tsae + 0.45 ns       after SAE, with the wordline still high
*   w1 = twl - 0.45 ns        in the write, just before its wordline (WL0) rises
* The offsets are in the strike's own time scale (tf = 200 ps), the same at every corner; the
* write's wordline rises 0.01 to 0.06 ns before the read's (the run prints both). The run stops, with
* no figures, if a measure of the reference fails or the onsets are not in that order before
* the wordline falls (0 < o1 < o2 < twl < o3 < tsae < o4 < its fall); each struck read prints its
* own wordline and SAE rise beside its onset. Two runs, one a state: 8 node
* and state cases, 32 struck reads, 8 struck writes.
*
* Judged in each run:
*   each read: Q at E0 + 10 ns against dat (a bit read wrong);
*   word 0 after each write, 1 ns before the next E0 (a write lost);
*   every word at the end, 24 ns after the last strike: a word is flipped if any of its four
*   nodes is on the wrong side of VDD/2.
* Figures, over both runs:
*   errors       bits read wrong + writes lost + stored words flipped (a strike that flips the
*                word read makes every later read of its run wrong, and each is counted)
*   droop_mv     worst fall of the read's high bitline at SAE (VDD/2) in a struck read,
*                against the unstruck reference read (the first) of the same run
*   dv_min_mv    lowest differential at SAE (high bitline less low) of a struck read
*   excursion_v  worst excursion of a node of word 5 beyond its rails (above VDD or below 0)
*   undershoot_v the same below ground alone: how far a high node was driven under its
*                access device's gate (at 0 V), which turns the device on
*   wl_rise_ns, sae_rise_ns   twl and tsae of the reference read
*   o1_ns ... o4_ns, w1_ns    the onsets used, after E0
*
* The other fifteen columns are not simulated; their load stays on the lines they share
* (spice/read_path.spice, read_path_column and word_rest15):
* fifteen cells on each of the two wordlines used (bitlines held at VDD), and on the control
* lines their gates as capacitance, as in bitline (1.7 fF per um of gate width):
*   PRE_N  4.3 fF a column x 15 = 64 fF    WDE    5.1 fF x 15 = 77 fF
*   WDE_N  6.8 fF x 15 = 102 fF            SAE    8.9 fF x 15 = 134 fF
.include "../build/ctrl/lessflip_ctrl.spice"
.include "../spice/wire_loads.spice"
.include "../spice/decoder.spice"
.include "../spice/column.spice"
.include "../spice/read_path.spice"

.param dat = 1
.param qc = 500f
.param tr = 10p
.param tf = 200p
* onsets after E0: four in a read, one in a write; set by the control block from the reference
* read at the corner (see above) before the struck runs, which use nothing else
.param o1 = 0 o2 = 0 o3 = 0 o4 = 0
.param w1 = 0
* E0 of access a is e0 + a*ta (benches/strike_busy.seq: reset 2, then an access every 20 ns)
.param e0 = 25n ta = 20n
* strike selectors: adnK pulls node XK of word 5 towards VSS, aupK pushes it towards VDD
.param adn1 = 0 adn2 = 0 adn3 = 0 adn4 = 0
.param aup1 = 0 aup2 = 0 aup3 = 0 aup4 = 0

vdd vdd 0 {vdd}
* the input drivers have a supply of their own
vdrv vdrv 0 {vdd}

* The read path first, then what drives it: the kit's devices take their mismatch draws in
* the order of the netlist, so the read path's draws do not hang on what drives it.
xrp ar0 ar1 ar2 ar3 arn0 arn1 arn2 arn3 wl_en pre_n rde wde wde_n dr0 sae q bl blb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 read_path_column
* fifteen cells on each wordline used (15 read, 0 written), as the rest of the word
xr15 wl15 vdd 0 word_rest15
xr0 wl0 vdd 0 word_rest15
.include "../build/benches/strike_busy.stim.spice"
xctrl clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ar3 ar2 ar1 ar0 arn3 arn2 arn1 arn0 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+ wl_en pre_n wde wde_n rde vdd 0 lessflip_ctrl

* the strike times: node XK is struck in accesses 5K-4 to 5K-1 (reads) at o1 to o4 after
* their E0, and in access 5K (a write) at w1 after its E0
.param t11 = {e0+1*ta+o1} t12 = {e0+2*ta+o2} t13 = {e0+3*ta+o3} t14 = {e0+4*ta+o4} t15 = {e0+5*ta+w1}
.param t21 = {e0+6*ta+o1} t22 = {e0+7*ta+o2} t23 = {e0+8*ta+o3} t24 = {e0+9*ta+o4} t25 = {e0+10*ta+w1}
.param t31 = {e0+11*ta+o1} t32 = {e0+12*ta+o2} t33 = {e0+13*ta+o3} t34 = {e0+14*ta+o4} t35 = {e0+15*ta+w1}
.param t41 = {e0+16*ta+o1} t42 = {e0+17*ta+o2} t43 = {e0+18*ta+o3} t44 = {e0+19*ta+o4} t45 = {e0+20*ta+w1}
* the unit strike shape of node XK: exp(-(t-t0)/tf) - exp(-(t-t0)/tr) from each of its t0
* (each t0 a parameter of its own: a brace expression is pasted into a B source as text)
bsh1 sh1 0 v = (time > {t11} ? exp(-(time-{t11})/{tf}) - exp(-(time-{t11})/{tr}) : 0)
+ + (time > {t12} ? exp(-(time-{t12})/{tf}) - exp(-(time-{t12})/{tr}) : 0)
+ + (time > {t13} ? exp(-(time-{t13})/{tf}) - exp(-(time-{t13})/{tr}) : 0)
+ + (time > {t14} ? exp(-(time-{t14})/{tf}) - exp(-(time-{t14})/{tr}) : 0)
+ + (time > {t15} ? exp(-(time-{t15})/{tf}) - exp(-(time-{t15})/{tr}) : 0)
bsh2 sh2 0 v = (time > {t21} ? exp(-(time-{t21})/{tf}) - exp(-(time-{t21})/{tr}) : 0)
+ + (time > {t22} ? exp(-(time-{t22})/{tf}) - exp(-(time-{t22})/{tr}) : 0)
+ + (time > {t23} ? exp(-(time-{t23})/{tf}) - exp(-(time-{t23})/{tr}) : 0)
+ + (time > {t24} ? exp(-(time-{t24})/{tf}) - exp(-(time-{t24})/{tr}) : 0)
+ + (time > {t25} ? exp(-(time-{t25})/{tf}) - exp(-(time-{t25})/{tr}) : 0)
bsh3 sh3 0 v = (time > {t31} ? exp(-(time-{t31})/{tf}) - exp(-(time-{t31})/{tr}) : 0)
+ + (time > {t32} ? exp(-(time-{t32})/{tf}) - exp(-(time-{t32})/{tr}) : 0)
+ + (time > {t33} ? exp(-(time-{t33})/{tf}) - exp(-(time-{t33})/{tr}) : 0)
+ + (time > {t34} ? exp(-(time-{t34})/{tf}) - exp(-(time-{t34})/{tr}) : 0)
+ + (time > {t35} ? exp(-(time-{t35})/{tf}) - exp(-(time-{t35})/{tr}) : 0)
bsh4 sh4 0 v = (time > {t41} ? exp(-(time-{t41})/{tf}) - exp(-(time-{t41})/{tr}) : 0)
+ + (time > {t42} ? exp(-(time-{t42})/{tf}) - exp(-(time-{t42})/{tr}) : 0)
+ + (time > {t43} ? exp(-(time-{t43})/{tf}) - exp(-(time-{t43})/{tr}) : 0)
+ + (time > {t44} ? exp(-(time-{t44})/{tf}) - exp(-(time-{t44})/{tr}) : 0)
+ + (time > {t45} ? exp(-(time-{t45})/{tf}) - exp(-(time-{t45})/{tr}) : 0)
* the collected current, Q/(tf-tr) times the shape (area Q at each onset)
bdn1 xrp.xc.xc5.x1 0 i = {adn1*qc/(tf-tr)} * v(sh1)
bdn2 xrp.xc.xc5.x2 0 i = {adn2*qc/(tf-tr)} * v(sh2)
bdn3 xrp.xc.xc5.x3 0 i = {adn3*qc/(tf-tr)} * v(sh3)
bdn4 xrp.xc.xc5.x4 0 i = {adn4*qc/(tf-tr)} * v(sh4)
bup1 vdd xrp.xc.xc5.x1 i = {aup1*qc/(tf-tr)} * v(sh1)
bup2 vdd xrp.xc.xc5.x2 i = {aup2*qc/(tf-tr)} * v(sh2)
bup3 vdd xrp.xc.xc5.x3 i = {aup3*qc/(tf-tr)} * v(sh3)
bup4 vdd xrp.xc.xc5.x4 i = {aup4*qc/(tf-tr)} * v(sh4)
* breakpoints at the onsets, so each step starts small on the pulse's 10 ps rise
vbrk brk 0 pwl(0 0 {t11} 0 {t11+1p} 1
+ {t12} 1 {t12+1p} 0
+ {t13} 0 {t13+1p} 1
+ {t14} 1 {t14+1p} 0
+ {t15} 0 {t15+1p} 1
+ {t21} 1 {t21+1p} 0
+ {t22} 0 {t22+1p} 1
+ {t23} 1 {t23+1p} 0
+ {t24} 0 {t24+1p} 1
+ {t25} 1 {t25+1p} 0
+ {t31} 0 {t31+1p} 1
+ {t32} 1 {t32+1p} 0
+ {t33} 0 {t33+1p} 1
+ {t34} 1 {t34+1p} 0
+ {t35} 0 {t35+1p} 1
+ {t41} 1 {t41+1p} 0
+ {t42} 0 {t42+1p} 1
+ {t43} 1 {t43+1p} 0
+ {t44} 0 {t44+1p} 1
+ {t45} 1 {t45+1p} 0)
rbrk brk 0 1meg

* stored data: word 15 (read) and word 5 (struck) hold dat, word 0 (written) 0, the others
* not dat (X1 = X3 high is 1)
.ic v(xrp.xc.xc0.x1)=0 v(xrp.xc.xc0.x3)=0 v(xrp.xc.xc0.x2)={vdd} v(xrp.xc.xc0.x4)={vdd}
.ic v(xrp.xc.xc1.x1)={(1-dat)*vdd} v(xrp.xc.xc1.x3)={(1-dat)*vdd} v(xrp.xc.xc1.x2)={dat*vdd} v(xrp.xc.xc1.x4)={dat*vdd}
.ic v(xrp.xc.xc2.x1)={(1-dat)*vdd} v(xrp.xc.xc2.x3)={(1-dat)*vdd} v(xrp.xc.xc2.x2)={dat*vdd} v(xrp.xc.xc2.x4)={dat*vdd}
.ic v(xrp.xc.xc3.x1)={(1-dat)*vdd} v(xrp.xc.xc3.x3)={(1-dat)*vdd} v(xrp.xc.xc3.x2)={dat*vdd} v(xrp.xc.xc3.x4)={dat*vdd}
.ic v(xrp.xc.xc4.x1)={(1-dat)*vdd} v(xrp.xc.xc4.x3)={(1-dat)*vdd} v(xrp.xc.xc4.x2)={dat*vdd} v(xrp.xc.xc4.x4)={dat*vdd}
.ic v(xrp.xc.xc5.x1)={dat*vdd} v(xrp.xc.xc5.x3)={dat*vdd} v(xrp.xc.xc5.x2)={(1-dat)*vdd} v(xrp.xc.xc5.x4)={(1-dat)*vdd}
.ic v(xrp.xc.xc6.x1)={(1-dat)*vdd} v(xrp.xc.xc6.x3)={(1-dat)*vdd} v(xrp.xc.xc6.x2)={dat*vdd} v(xrp.xc.xc6.x4)={dat*vdd}
.ic v(xrp.xc.xc7.x1)={(1-dat)*vdd} v(xrp.xc.xc7.x3)={(1-dat)*vdd} v(xrp.xc.xc7.x2)={dat*vdd} v(xrp.xc.xc7.x4)={dat*vdd}
.ic v(xrp.xc.xc8.x1)={(1-dat)*vdd} v(xrp.xc.xc8.x3)={(1-dat)*vdd} v(xrp.xc.xc8.x2)={dat*vdd} v(xrp.xc.xc8.x4)={dat*vdd}
.ic v(xrp.xc.xc9.x1)={(1-dat)*vdd} v(xrp.xc.xc9.x3)={(1-dat)*vdd} v(xrp.xc.xc9.x2)={dat*vdd} v(xrp.xc.xc9.x4)={dat*vdd}
.ic v(xrp.xc.xc10.x1)={(1-dat)*vdd} v(xrp.xc.xc10.x3)={(1-dat)*vdd} v(xrp.xc.xc10.x2)={dat*vdd} v(xrp.xc.xc10.x4)={dat*vdd}
.ic v(xrp.xc.xc11.x1)={(1-dat)*vdd} v(xrp.xc.xc11.x3)={(1-dat)*vdd} v(xrp.xc.xc11.x2)={dat*vdd} v(xrp.xc.xc11.x4)={dat*vdd}
.ic v(xrp.xc.xc12.x1)={(1-dat)*vdd} v(xrp.xc.xc12.x3)={(1-dat)*vdd} v(xrp.xc.xc12.x2)={dat*vdd} v(xrp.xc.xc12.x4)={dat*vdd}
.ic v(xrp.xc.xc13.x1)={(1-dat)*vdd} v(xrp.xc.xc13.x3)={(1-dat)*vdd} v(xrp.xc.xc13.x2)={dat*vdd} v(xrp.xc.xc13.x4)={dat*vdd}
.ic v(xrp.xc.xc14.x1)={(1-dat)*vdd} v(xrp.xc.xc14.x3)={(1-dat)*vdd} v(xrp.xc.xc14.x2)={dat*vdd} v(xrp.xc.xc14.x4)={dat*vdd}
.ic v(xrp.xc.xc15.x1)={dat*vdd} v(xrp.xc.xc15.x3)={dat*vdd} v(xrp.xc.xc15.x2)={(1-dat)*vdd} v(xrp.xc.xc15.x4)={(1-dat)*vdd}
* the cells of the other columns on the two wordlines used, alternating data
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
.ic v(xr15.xc13.x1)=0 v(xr15.xc13.x3)=0 v(xr15.xc13.x2)={vdd} v(xr15.xc13.x4)={vdd}
.ic v(xr15.xc14.x1)={vdd} v(xr15.xc14.x3)={vdd} v(xr15.xc14.x2)=0 v(xr15.xc14.x4)=0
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
.ic v(xr0.xc13.x1)=0 v(xr0.xc13.x3)=0 v(xr0.xc13.x2)={vdd} v(xr0.xc13.x4)={vdd}
.ic v(xr0.xc14.x1)={vdd} v(xr0.xc14.x3)={vdd} v(xr0.xc14.x2)=0 v(xr0.xc14.x4)=0

.save v(vdd) v(sae) v(bl) v(blb) v(q) v(wl15) v(wl0) v(pre_n) v(brk)
.save v(xrp.xc.xc0.x1) v(xrp.xc.xc0.x2) v(xrp.xc.xc0.x3) v(xrp.xc.xc0.x4) v(xrp.xc.xc1.x1) v(xrp.xc.xc1.x2) v(xrp.xc.xc1.x3) v(xrp.xc.xc1.x4) v(xrp.xc.xc2.x1) v(xrp.xc.xc2.x2) v(xrp.xc.xc2.x3) v(xrp.xc.xc2.x4) v(xrp.xc.xc3.x1) v(xrp.xc.xc3.x2) v(xrp.xc.xc3.x3) v(xrp.xc.xc3.x4) v(xrp.xc.xc4.x1) v(xrp.xc.xc4.x2) v(xrp.xc.xc4.x3) v(xrp.xc.xc4.x4) v(xrp.xc.xc5.x1) v(xrp.xc.xc5.x2) v(xrp.xc.xc5.x3) v(xrp.xc.xc5.x4) v(xrp.xc.xc6.x1) v(xrp.xc.xc6.x2) v(xrp.xc.xc6.x3) v(xrp.xc.xc6.x4) v(xrp.xc.xc7.x1) v(xrp.xc.xc7.x2) v(xrp.xc.xc7.x3) v(xrp.xc.xc7.x4) v(xrp.xc.xc8.x1) v(xrp.xc.xc8.x2) v(xrp.xc.xc8.x3) v(xrp.xc.xc8.x4) v(xrp.xc.xc9.x1) v(xrp.xc.xc9.x2) v(xrp.xc.xc9.x3) v(xrp.xc.xc9.x4) v(xrp.xc.xc10.x1) v(xrp.xc.xc10.x2) v(xrp.xc.xc10.x3) v(xrp.xc.xc10.x4) v(xrp.xc.xc11.x1) v(xrp.xc.xc11.x2) v(xrp.xc.xc11.x3) v(xrp.xc.xc11.x4) v(xrp.xc.xc12.x1) v(xrp.xc.xc12.x2) v(xrp.xc.xc12.x3) v(xrp.xc.xc12.x4) v(xrp.xc.xc13.x1) v(xrp.xc.xc13.x2) v(xrp.xc.xc13.x3) v(xrp.xc.xc13.x4) v(xrp.xc.xc14.x1) v(xrp.xc.xc14.x2) v(xrp.xc.xc14.x3) v(xrp.xc.xc14.x4) v(xrp.xc.xc15.x1) v(xrp.xc.xc15.x2) v(xrp.xc.xc15.x3) v(xrp.xc.xc15.x4)

* trapezoidal with KLU, as bitline: the differential here is hundreds of mV. The step is
* at most 0.5 ns (the tran step), and short at each onset (breakpoints, then the error control).
.option method=trap klu bypass=1
.control
* four threads, as the whole-macro runs (benches/macro_io.spice)
set num_threads=4
* The reference: reset and the read of access 0, with no strike (every selector at 0), at this
* corner. Each measure's name is first set to -1, which a failed measure leaves there.
tran 0.5n 47n
let half = v(vdd)[0]/2
let ref_wl = -1
let ref_sae = -1
let ref_wlf = -1
meas tran ref_wl when v(wl15)=$&half rise=1 from=25n
meas tran ref_sae when v(sae)=$&half rise=1 from=25n
meas tran ref_wlf when v(wl15)=$&half fall=1 from=25n
let twl = ref_wl - 25n
let tsae = ref_sae - 25n
let twlf = ref_wlf - 25n
let on1 = (twl - 0.45n)/2
let on2 = twl - 0.45n
let on3 = (twl + tsae)/2
let on4 = tsae + 0.45n
let onw = twl - 0.45n
let wl_rise_ns = 1e9*twl
let sae_rise_ns = 1e9*tsae
let wl_fall_ns = 1e9*twlf
let o1_ns = 1e9*on1
let o2_ns = 1e9*on2
let o3_ns = 1e9*on3
let o4_ns = 1e9*on4
let w1_ns = 1e9*onw
echo "strike_busy reference read: wordline (WL15) rises through VDD/2 at E0 + $&wl_rise_ns ns, SAE at E0 + $&sae_rise_ns ns, the wordline falls at E0 + $&wl_fall_ns ns"
let placed = (ref_wl gt 25n) and (ref_sae gt 25n) and (ref_wlf gt ref_wl) and (on1 gt 0) and (on2 gt on1) and (twl gt on2) and (on3 gt twl) and (tsae gt on3) and (on4 gt tsae) and (twlf gt on4)
if placed eq 0
  echo "Error: strike_busy: the reference read gives no onsets in order (a measure failed, or 0 < o1 < o2 < wordline rise < o3 < SAE < o4 < wordline fall does not hold)"
  quit 1
end
echo "strike_busy onset o1: E0 + $&o1_ns ns (early, halfway from E0 to o2)"
echo "strike_busy onset o2: E0 + $&o2_ns ns (0.45 ns before the wordline rises)"
echo "strike_busy onset o3: E0 + $&o3_ns ns (halfway from the wordline's rise to SAE)"
echo "strike_busy onset o4: E0 + $&o4_ns ns (0.45 ns after SAE)"
echo "strike_busy onset w1: E0 + $&w1_ns ns (0.45 ns before the wordline rises, in the write)"
alterparam o1 = $&on1
alterparam o2 = $&on2
alterparam o3 = $&on3
alterparam o4 = $&on4
alterparam w1 = $&onw
* the figures of the reference, kept in shell variables past the plots of the struck runs
set fwl = $&wl_rise_ns
set fsae = $&sae_rise_ns
set fo1 = $&o1_ns
set fo2 = $&o2_ns
set fo3 = $&o3_ns
set fo4 = $&o4_ns
set fw1 = $&w1_ns
* ngspice starts a new plot with each transient, so the tallies live in shell variables
set errs = 0
set droop = 0
set dvmin = 1e9
set exc = 0
set und = 0
foreach dv 0 1
  alterparam dat = $dv
  * X1, X3 sit at dat and are pulled down if high; X2, X4 sit at its inverse
  let ndv = 1 - $dv
  alterparam adn1 = $dv
  alterparam aup1 = $&ndv
  alterparam adn3 = $dv
  alterparam aup3 = $&ndv
  alterparam adn2 = $&ndv
  alterparam aup2 = $dv
  alterparam adn4 = $&ndv
  alterparam aup4 = $dv
  reset
  tran 0.5n 450n
  let vddc = v(vdd)[0]
  let half = vddc/2
  let ndv = 1 - $dv
  let bad = 0
  * the reads of word 15, in order: access 0 (the reference), and 5K-4 to 5K-1 for node XK
  set r = 0
  foreach a 0 1 2 3 4 6 7 8 9 11 12 13 14 16 17 18 19
    let rr = $r + 1
    set r = $&rr
    meas tran ts when v(sae)=$&half rise=$r
    meas tran twr when v(wl15)=$&half rise=$r
    let e0a = 25e-9 + 20e-9*$a
    let tw_ns = 1e9*(twr - e0a)
    let ts_ns = 1e9*(ts - e0a)
    meas tran vbl find v(bl) at=$&ts
    meas tran vblb find v(blb) at=$&ts
    let hi = $dv*vbl + (1 - $dv)*vblb
    let lo = $dv*vblb + (1 - $dv)*vbl
    let dvm = 1000*(hi - lo)
    let tq = 25e-9 + 20e-9*$a + 10e-9
    meas tran vq find v(q) at=$&tq
    let wrong = (vq gt half) ne $dv
    let bad = bad + wrong
    if $a eq 0
      let ref = hi
      echo "strike_busy data=$dv read (reference): dv $&dvm mV at SAE, Q wrong $&wrong"
    else
      let nd = floor(($a + 4)/5)
      let on = $a - 5*(nd - 1)
      let dr = 1000*(ref - hi)
      * the strike as placed: brk steps at each onset, in order (access a's is its a-th step)
      meas tran tsr when v(brk)=0.5 cross=$a
      let tsr_ns = 1e9*(tsr - e0a)
      echo "strike_busy data=$dv node=X$&nd onset o$&on at E0 + $&tsr_ns ns (wordline at E0 + $&tw_ns ns, SAE at E0 + $&ts_ns ns): dv $&dvm mV at SAE, droop $&dr mV, Q wrong $&wrong"
      if dr gt $droop
        set droop = $&dr
      end
      if dvm lt $dvmin
        set dvmin = $&dvm
      end
    end
  end
  * word 0 after the writes of accesses 5, 10 and 15 (1, 0, 1), 1 ns before the next E0
  set k = 0
  foreach a 5 10 15
    let kk = $k + 1
    set k = $&kk
    meas tran tww when v(wl0)=$&half rise=$k
    meas tran tsw when v(brk)=0.5 cross=$a
    let tww_ns = 1e9*(tww - 25e-9 - 20e-9*$a)
    let tsw_ns = 1e9*(tsw - 25e-9 - 20e-9*$a)
    echo "strike_busy data=$dv write of access $a: onset w1 at E0 + $&tsw_ns ns, its wordline (WL0) rises at E0 + $&tww_ns ns"
    let tw = 25e-9 + 20e-9*($a + 1) - 1e-9
    let want = $a ne 10
    meas tran s1 find v(xrp.xc.xc0.x1) at=$&tw
    meas tran s2 find v(xrp.xc.xc0.x2) at=$&tw
    meas tran s3 find v(xrp.xc.xc0.x3) at=$&tw
    meas tran s4 find v(xrp.xc.xc0.x4) at=$&tw
    let lost = ((s1 gt half) ne want) or ((s3 gt half) ne want) or ((s2 gt half) eq want) or ((s4 gt half) eq want)
    let bad = bad + lost
    echo "strike_busy data=$dv write of access $a: lost $&lost"
  end
  * every word at the end (the last point, 450 ns): 15 and 5 hold dat, 0 holds 0 (written last),
  * the others not dat; a word is wrong if any node is on the wrong side of VDD/2
  let n = length(time) - 1
  let flip = ((v(xrp.xc.xc0.x1)[n] gt half) ne 0) or ((v(xrp.xc.xc0.x3)[n] gt half) ne 0) or ((v(xrp.xc.xc0.x2)[n] gt half) eq 0) or ((v(xrp.xc.xc0.x4)[n] gt half) eq 0)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 0 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc1.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc1.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc1.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc1.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 1 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc2.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc2.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc2.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc2.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 2 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc3.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc3.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc3.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc3.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 3 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc4.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc4.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc4.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc4.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 4 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc5.x1)[n] gt half) ne $dv) or ((v(xrp.xc.xc5.x3)[n] gt half) ne $dv) or ((v(xrp.xc.xc5.x2)[n] gt half) eq $dv) or ((v(xrp.xc.xc5.x4)[n] gt half) eq $dv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 5 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc6.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc6.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc6.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc6.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 6 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc7.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc7.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc7.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc7.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 7 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc8.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc8.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc8.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc8.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 8 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc9.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc9.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc9.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc9.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 9 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc10.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc10.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc10.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc10.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 10 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc11.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc11.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc11.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc11.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 11 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc12.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc12.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc12.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc12.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 12 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc13.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc13.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc13.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc13.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 13 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc14.x1)[n] gt half) ne ndv) or ((v(xrp.xc.xc14.x3)[n] gt half) ne ndv) or ((v(xrp.xc.xc14.x2)[n] gt half) eq ndv) or ((v(xrp.xc.xc14.x4)[n] gt half) eq ndv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 14 holds the wrong data at the end"
  end
  let flip = ((v(xrp.xc.xc15.x1)[n] gt half) ne $dv) or ((v(xrp.xc.xc15.x3)[n] gt half) ne $dv) or ((v(xrp.xc.xc15.x2)[n] gt half) eq $dv) or ((v(xrp.xc.xc15.x4)[n] gt half) eq $dv)
  let bad = bad + flip
  if flip
    echo "strike_busy data=$dv: word 15 holds the wrong data at the end"
  end
  * how far each node of word 5 was thrown beyond its rails
  foreach nd 1 2 3 4
    meas tran pkmax max v(xrp.xc.xc5.x$nd)
    meas tran pkmin min v(xrp.xc.xc5.x$nd)
    let ex = pkmax - vddc
    if (-pkmin) gt ex
      let ex = -pkmin
    end
    echo "strike_busy data=$dv node=X$nd: highest $&pkmax V, lowest $&pkmin V"
    if ex gt $exc
      set exc = $&ex
    end
    if (-pkmin) gt $und
      let un = -pkmin
      set und = $&un
    end
  end
  let e = $errs + bad
  set errs = $&e
  echo "strike_busy data=$dv: errors $&bad"
end
let errors = $errs
let droop_mv = $droop
let dv_min_mv = $dvmin
let excursion_v = $exc
let undershoot_v = $und
let wl_rise_ns = $fwl
let sae_rise_ns = $fsae
let o1_ns = $fo1
let o2_ns = $fo2
let o3_ns = $fo3
let o4_ns = $fo4
let w1_ns = $fw1
print errors droop_mv dv_min_mv excursion_v undershoot_v wl_rise_ns sae_rise_ns o1_ns o2_ns o3_ns o4_ns w1_ns
.endc
.end
