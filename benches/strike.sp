lessflip strike: charge on each storage node of a DICE cell in a column, both data states
* A column slice: the struck cell (xdut) and 15 other cells on the same bitlines, wordlines
* low through their drivers' resistance, bitlines held high by a precharge cell (PRE_N low).
* A double-exponential current, I(t) = Q/(tf-tr)*(exp(-(t-t0)/tf) - exp(-(t-t0)/tr)) from t0,
* hits one storage node: out of a node that sits high (its n+ drain collects, to VSS), into a
* node that sits low (its p+ drain collects, from VDD). Four nodes, two data states: eight
* runs at 500 fC, and eight more at 1 pC (reported only).
* Judged at t0 + 10 ns: upsets counts the runs in which any of the four nodes is on the wrong
* side of vdd/2 (the word changed, or has not come back); settle_pct is the worst distance of
* a node from its rail, % of the supply. settle5_pct is the same at t0 + 5 ns. recovery_ns
* is the worst time from the strike's onset until all four nodes are back, and stay, within
* 10 % of the supply of their rails (0 if none left that band; 10 if they were still out at
* t0 + 10 ns).

.param rsrc = 100
.param dat = 1
.param qc = 500f
.param t0 = 1n
.param tr = 10p
.param tf = 200p
* strike selectors: adnK pulls node XK towards VSS, aupK pushes it towards VDD (0 or 1)
.param adn1 = 0 adn2 = 0 adn3 = 0 adn4 = 0
.param aup1 = 0 aup2 = 0 aup3 = 0 aup4 = 0

vdd vdd 0 {vdd}
vss vss 0 0

* wordlines held low by their drivers; precharge on
rwl  wl    vss {rsrc}
rwlo wloff vss {rsrc}
vpre presrc 0 0
rpre presrc pre_n {rsrc}
xpre pre_n bl blb vdd precharge

xdut bl blb wl vdd vss dice_cell
* 15 other cells of the column, alternating data, as the bitlines' load
xl1 bl blb wloff vdd vss dice_cell
xl2 bl blb wloff vdd vss dice_cell
xl3 bl blb wloff vdd vss dice_cell
xl4 bl blb wloff vdd vss dice_cell
xl5 bl blb wloff vdd vss dice_cell
xl6 bl blb wloff vdd vss dice_cell
xl7 bl blb wloff vdd vss dice_cell
xl8 bl blb wloff vdd vss dice_cell
xl9 bl blb wloff vdd vss dice_cell
xl10 bl blb wloff vdd vss dice_cell
xl11 bl blb wloff vdd vss dice_cell
xl12 bl blb wloff vdd vss dice_cell
xl13 bl blb wloff vdd vss dice_cell
xl14 bl blb wloff vdd vss dice_cell
xl15 bl blb wloff vdd vss dice_cell

* the collected current, Q/(tf-tr)*(exp(-(t-t0)/tf) - exp(-(t-t0)/tr)) from t0 (area Q)
bdn1 xdut.x1 vss i = {adn1*qc/(tf-tr)} * (time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)
bdn2 xdut.x2 vss i = {adn2*qc/(tf-tr)} * (time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)
bdn3 xdut.x3 vss i = {adn3*qc/(tf-tr)} * (time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)
bdn4 xdut.x4 vss i = {adn4*qc/(tf-tr)} * (time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)
bup1 vdd xdut.x1 i = {aup1*qc/(tf-tr)} * (time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)
bup2 vdd xdut.x2 i = {aup2*qc/(tf-tr)} * (time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)
bup3 vdd xdut.x3 i = {aup3*qc/(tf-tr)} * (time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)
bup4 vdd xdut.x4 i = {aup4*qc/(tf-tr)} * (time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)
* a breakpoint at t0, so the step starts small on the pulse's 10 ps rise
vbrk brk 0 pwl(0 0 {t0} 0 {t0+1p} 1)
rbrk brk 0 1meg

* dat = 1: X1 = X3 high, X2 = X4 low
.ic v(xdut.x1)={dat*vdd} v(xdut.x3)={dat*vdd} v(xdut.x2)={(1-dat)*vdd} v(xdut.x4)={(1-dat)*vdd}
.ic v(xl1.x1)={vdd} v(xl1.x3)={vdd} v(xl1.x2)=0 v(xl1.x4)=0
.ic v(xl2.x1)=0 v(xl2.x3)=0 v(xl2.x2)={vdd} v(xl2.x4)={vdd}
.ic v(xl3.x1)={vdd} v(xl3.x3)={vdd} v(xl3.x2)=0 v(xl3.x4)=0
.ic v(xl4.x1)=0 v(xl4.x3)=0 v(xl4.x2)={vdd} v(xl4.x4)={vdd}
.ic v(xl5.x1)={vdd} v(xl5.x3)={vdd} v(xl5.x2)=0 v(xl5.x4)=0
.ic v(xl6.x1)=0 v(xl6.x3)=0 v(xl6.x2)={vdd} v(xl6.x4)={vdd}
.ic v(xl7.x1)={vdd} v(xl7.x3)={vdd} v(xl7.x2)=0 v(xl7.x4)=0
.ic v(xl8.x1)=0 v(xl8.x3)=0 v(xl8.x2)={vdd} v(xl8.x4)={vdd}
.ic v(xl9.x1)={vdd} v(xl9.x3)={vdd} v(xl9.x2)=0 v(xl9.x4)=0
.ic v(xl10.x1)=0 v(xl10.x3)=0 v(xl10.x2)={vdd} v(xl10.x4)={vdd}
.ic v(xl11.x1)={vdd} v(xl11.x3)={vdd} v(xl11.x2)=0 v(xl11.x4)=0
.ic v(xl12.x1)=0 v(xl12.x3)=0 v(xl12.x2)={vdd} v(xl12.x4)={vdd}
.ic v(xl13.x1)={vdd} v(xl13.x3)={vdd} v(xl13.x2)=0 v(xl13.x4)=0
.ic v(xl14.x1)=0 v(xl14.x3)=0 v(xl14.x2)={vdd} v(xl14.x4)={vdd}
.ic v(xl15.x1)={vdd} v(xl15.x3)={vdd} v(xl15.x2)=0 v(xl15.x4)=0

.save v(vdd) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.x4)

.control
set num_threads=1
* ngspice starts a new plot with each transient, so the tallies live in shell variables
set t10 = 11n
set t5 = 6n
foreach qv 500f 1p
  set ups = 0
  set s10 = 0
  set s5 = 0
  set rw = 0
  foreach dv 0 1
    foreach nd 1 2 3 4
      alterparam qc = $qv
      alterparam dat = $dv
      alterparam adn1 = 0
      alterparam adn2 = 0
      alterparam adn3 = 0
      alterparam adn4 = 0
      alterparam aup1 = 0
      alterparam aup2 = 0
      alterparam aup3 = 0
      alterparam aup4 = 0
      * X1, X3 sit at dat; X2, X4 at its inverse
      let odd = $nd - 2*floor($nd/2)
      if odd eq $dv
        alterparam adn$nd = 1
      else
        alterparam aup$nd = 1
      end
      reset
      tran 5p $t10 0 5p
      let vddc = v(vdd)[0]
      let h = vddc/2
      meas tran a1 find v(xdut.x1) at=$t10
      meas tran a2 find v(xdut.x2) at=$t10
      meas tran a3 find v(xdut.x3) at=$t10
      meas tran a4 find v(xdut.x4) at=$t10
      meas tran b1 find v(xdut.x1) at=$t5
      meas tran b2 find v(xdut.x2) at=$t5
      meas tran b3 find v(xdut.x3) at=$t5
      meas tran b4 find v(xdut.x4) at=$t5
      * rails: high nodes at the supply, low nodes at 0
      let r13 = $dv*vddc
      let r24 = (1-$dv)*vddc
      if $dv eq 1
        let bad = (a1 lt h) or (a3 lt h) or (a2 gt h) or (a4 gt h)
      else
        let bad = (a1 gt h) or (a3 gt h) or (a2 lt h) or (a4 lt h)
      end
      * worst node distance from its rail, % of the supply (max(a,b) = (a+b+|a-b|)/2)
      let d1 = abs(a1 - r13)
      let d2 = abs(a2 - r24)
      let d3 = abs(a3 - r13)
      let d4 = abs(a4 - r24)
      let m12 = (d1 + d2 + abs(d1 - d2))/2
      let m34 = (d3 + d4 + abs(d3 - d4))/2
      let e10 = 100/vddc*(m12 + m34 + abs(m12 - m34))/2
      let d1 = abs(b1 - r13)
      let d2 = abs(b2 - r24)
      let d3 = abs(b3 - r13)
      let d4 = abs(b4 - r24)
      let m12 = (d1 + d2 + abs(d1 - d2))/2
      let m34 = (d3 + d4 + abs(d3 - d4))/2
      let e5 = 100/vddc*(m12 + m34 + abs(m12 - m34))/2
      * how far the struck node was thrown: proof that the charge landed
      meas tran pkmax max v(xdut.x$nd) from=1n to=$t10
      meas tran pkmin min v(xdut.x$nd) from=1n to=$t10
      let swing = pkmax - pkmin
      * recovery: the last time any node is out of its 10 % band, less the onset (t0 = 1 ns)
      let band = 0.1*vddc
      let out = (abs(v(xdut.x1) - r13) gt band) + (abs(v(xdut.x2) - r24) gt band) + (abs(v(xdut.x3) - r13) gt band) + (abs(v(xdut.x4) - r24) gt band)
      let tout = time * (out gt 0)
      let late = (vecmax(tout) - 1e-9)*1e9
      let rec = (late + abs(late))/2
      if rec gt $rw
        set rw = $&rec
      end
      let u = $ups + bad
      set ups = $&u
      if e10 gt $s10
        set s10 = $&e10
      end
      if e5 gt $s5
        set s5 = $&e5
      end
      echo "strike q=$qv data=$dv node=X$nd: swing $&swing V, upset $&bad, off-rail $&e10 % at 10 ns, $&e5 % at 5 ns, back within 10 % after $&rec ns"
    end
  end
  set ups_$qv = $ups
  set s10_$qv = $s10
  set s5_$qv = $s5
  set rw_$qv = $rw
end
let upsets = $ups_500f
let settle_pct = $s10_500f
let settle5_pct = $s5_500f
let recovery_ns = $rw_500f
let upsets_1pc = $ups_1p
let settle_1pc_pct = $s10_1p
let recovery_1pc_ns = $rw_1p
print upsets settle_pct settle5_pct recovery_ns upsets_1pc settle_1pc_pct recovery_1pc_ns
.endc
.end
