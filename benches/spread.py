#!/usr/bin/env python3
"""spread: 200 fC spread over a 1 um radius at positions across the drawn tile's centre cell,
and the lowest charge that upsets a word when a strike reaches both members of a critical pair.

A command bench of signoff (cell: the core, simulated as its extraction; the precharge of the
outer columns and the loading cells as schematic). The middle column and the centre row are
at full load as in benches/strike.sp: the column's 13 other cells and their bitline wire
(column_lower), the row's 13 other cells on wl1 and its wire; those cells hold a fixed
checkerboard. Positions lie on a 0.5 um grid over the centre cell of the tile, xc11, corners
and edges included. At each position tools/spread.py shares the charge among the drain
junctions of the whole tile (build/layout/drains.json, written by layout/draw_core.py):
each (cell, node, type) gets a double-exponential current as in benches/strike.sp (10 ps
rise, 200 ps fall, area its charge), an n-type one out of the node to VSS, a p-type one from
VDD into the node. The tile holds one data state in every cell (both are run); the cells
hold (wordlines low, precharge on, write driver off, sense enable low).

Charge accounting (tools/spread.py): the tool's rule loses the share of a square over no
drain; the bound gives it to the drain nearest the square. Only the storage nodes' drains
collect: wells, taps, guard rings and the access devices' bitline-side junctions are not
modelled as collectors. The locked row uses the tool's rule.

A position whose charge reaches drains of at most one storage node of each cell, none over
500 fC, is counted as not upset on the strength of the single-node rows (strike_upsets: 500
fC on each node, both states, no upset) and is not simulated; every other position is
simulated in both states. A position is upset if, in either state, any node of any cell is
on the wrong side of VDD/2 10 ns after the strike (the strike rows' rule). At 1 um the
struck squares reach 1.35 um from the point and the critical pairs are at least 2.76 um
apart, so no position reaches both members of one: the row tests what else a spread strike
reaches (two nodes that are not a critical pair, neighbouring cells).

The searches strike midway between the two members of each critical pair of DR-8 (CRITICAL
below; the midpoint of the closest points of their junctions in xc11), in the state for
which the pair is critical, at 1.5 and 2.0 um, under each accounting. The charge steps on a
ladder of quarter octaves (a factor 1.19, the figures' resolution) from 25 fC to 12.8 pC;
at each radius and accounting the first pair is bisected on the rung's index (6 trials),
each other pair tried once at the highest rung that did not upset the best so far and
bisected only if it upsets there, so the lowest rung that upsets any pair is found. The
searches run side by side, one ngspice process a round. Upsets are taken to rise with the
charge at a strike point.

The judge is checked: the pure pair X1n + X3n (state 1) and X2n + X4n (state 0), 200 fC on
each member, must upset, or the bench exits 1.

Printed figures:
  upset_pct        share of the positions upset, % (the stretch row spread_upsets)
  positions        positions on the grid over the centre cell
  counted_single   positions counted as not upset without a simulation (single-node reach)
  simulated        positions simulated (in both states)
  collected_pct    the share of the deposited charge that the drains collect at those
                   positions under the tool's rule, the median over the positions, %
  min_upset_fc     the lowest rung of a ladder of factors of 2 from 200 fC to 12.8 pC that
                   upsets any of the two positions most exposed to a critical pair in each
                   state (the most charge on the lesser of a pair, then on the pair
                   together), 1 um radius, in that state; or no_upset_up_to_fc = 12800. At
                   1 um no position reaches both members of a pair, so this is one node's
                   charge (with what reaches other, non-critical nodes)
  min_upset_fc_r15, min_upset_fc_r20
                   the lowest total charge, fC, that upsets the word at a critical pair's
                   midpoint, 1.5 and 2.0 um, the tool's rule; or no_upset_up_to_fc_r15
                   (_r20) = 12800 where no rung upsets
  min_upset_fc_r15_nearest, min_upset_fc_r20_nearest
                   the same with the bound's accounting (or no_upset_up_to_fc_..._nearest)
  pairs_reached_r15, pairs_reached_r20 (and _nearest)
                   of the 8 pairs, how many have charge on both members at their midpoint
The search figures are reported, not gated. An upset at the ladder's lowest rung, any
failed simulation, ngspice error, missing input or unparsed result exits 1.

It also writes positions.csv into $SIGNOFF_DIR, one line a position (its class, charge and
upsets), for the datasheet's spread map, and search.csv, one line a search trial; the
figures do not depend on them.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import spread as sp  # noqa: E402

LAYOUT = os.path.join(ROOT, "build", "layout", "drains.json")
CHARGE_FC, RADIUS_UM = 200.0, 1.0
CENTRE = "xc11"
T0_NS, JUDGE_NS = 1.0, 11.0
LADDER_FC = [200.0 * 2 ** k for k in range(7)]   # 200 fC to 12.8 pC
SEARCH_POSITIONS = 2
# The searches at the critical pairs: radii that reach past both members of the pairs 2.76 and
# 3.18 um apart (and of all pairs at 2.0 um), and a ladder of charges in quarter octaves (a
# factor 1.19, the figures' resolution) from 25 fC to 12.8 pC: 37 rungs, so a bisection takes
# at most 6 trials. The pure pair X1n + X3n upsets between 20 and 30 fC a node (tt); 25 fC in
# all puts at most 12.5 fC on each member, so no strike point should upset at the bottom rung
# (the bench exits 1 if one does).
SEARCH_RADII_UM = (1.5, 2.0)
SEARCH_LADDER_FC = sp.charge_ladder(12800.0, 4, 37)
ROUNDS_MAX = 200
# The judge's own check: the pure critical pair of each state, 200 fC on each member, must
# upset (about seven times what it takes), or the bench sees nothing and exits 1.
CONTROL_FC = 200.0
NODES = ("x1", "x2", "x3", "x4")
# Pairs of junction hits that together push both homologous nodes of one state over (DR-8):
# state 1 holds X1 = X3 high and X2 = X4 low; state 0 the inverse.
CRITICAL = {1: [(("x1", "n"), ("x3", "n")), (("x2", "p"), ("x4", "p")),
                (("x2", "p"), ("x3", "n")), (("x4", "p"), ("x1", "n"))],
            0: [(("x2", "n"), ("x4", "n")), (("x1", "p"), ("x3", "p")),
                (("x1", "p"), ("x2", "n")), (("x3", "p"), ("x4", "n"))]}


class BenchError(Exception):
    pass


def exposure(charges, state):
    """(lesser, sum): the largest, over cells and the state's critical pairs, of the lesser
    charge of a pair, and then of the pair's sum; a position reaching no critical pair ranks
    by how much of a pair it reaches."""
    cells = {cell for cell, _, _ in charges}
    best = (0.0, 0.0)
    for cell in cells:
        for (na, ta), (nb, tb) in CRITICAL[state]:
            a, b = charges.get((cell, na, ta), 0.0), charges.get((cell, nb, tb), 0.0)
            best = max(best, (min(a, b), a + b))
    return best


def flat_names(netlist):
    """Whether the core in the netlist is flat (its extraction: xc11/x1 is the net xc11_x1)
    or hierarchical (its schematic, spice/core.spice: instance xc11, node x1)."""
    with open(netlist) as handle:
        text = handle.read().lower()
    start = text.find(".subckt core ")
    if start < 0:
        raise BenchError(f"no subcircuit core in {netlist}")
    body = text[start:text.find(".ends", start)]
    if "xc11_x1" in body:
        return True
    if "\nxc11 " in body:
        return False
    raise BenchError("cannot find the centre cell's node x1 in the core's netlist")


def deck(layout, runs):
    """The ngspice deck: the tile holding, with the middle column and the centre row at full
    load as in benches/strike.sp, a current for each (cell, node, type), and one transient for
    each run (tag, state, charges)."""
    keys = sorted({(d["cell"], d["node"], d["type"]) for d in layout["drains"]})
    cells = sorted(layout["cells"])
    sep = "_" if flat_names(os.environ["SIGNOFF_NETLIST"]) else "."
    first = runs[0][1] if runs else 1
    lines = ["spread: charge spread over the drawn tile",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.path.join(ROOT, 'spice', 'wire_loads.spice')}",
             f".include {os.path.join(ROOT, 'spice', 'column.spice')}",
             ".param rsrc = 100",
             f".param dat = {first}",
             f".param t0 = {T0_NS}n",
             ".param tr = 10p",
             ".param tf = 200p",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             "* wordlines held low by their drivers; precharge on; write driver off; SAE low",
             "rwl0 wl0 vss {rsrc}", "rwl1 wl1 vss {rsrc}", "rwl2 wl2 vss {rsrc}", "rwlo wloff vss {rsrc}",
             "vpre presrc 0 0", "rpre presrc pre_n {rsrc}",
             "rwde wde vss {rsrc}", "rwden wde_n vdd {rsrc}", "rdr dr vss {rsrc}", "rsae sae vss {rsrc}",
             "xcore bl0 blb0 bl1 blb1 bl2 blb2 wl0 wl1 wl2 pre_n wde wde_n dr sae q vdd vss core",
             "cq q 0 10f",
             "* the middle column at full load: its 13 other cells and their wire (as benches/strike.sp)",
             "xlow bl1 blb1 " + " ".join(["wloff"] * 13) + " vdd vss column_lower",
             "* the outer columns' precharge (their other cells are left out: they only load those lines)",
             "xpre0 pre_n bl0 blb0 vdd precharge",
             "xpre2 pre_n bl2 blb2 vdd precharge",
             "* the centre row at full load: 13 more cells on wl1 (bitlines precharged) and its wire"]
    lines += [f"xr1_{k} vdd vdd wl1 vdd vss dice_cell" for k in range(13)]
    lines += ["cwl1 wl1 vss {13*cwl_cell}",
              "* a breakpoint at t0, so the step starts small on the pulse's 10 ps rise",
              "vbrk brk 0 pwl(0 0 {t0} 0 {t0+1p} 1)", "rbrk brk 0 1meg"]
    # each current's charge, in fC, is the voltage of its own control source, so that a run
    # sets it with alter; alterparam would need a reset, which expands the netlist anew
    pulse = "(time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)"
    for cell, node, kind in keys:
        name = f"q_{cell}_{node}_{kind}"
        lines.append(f"v{name} c{name} 0 dc 0")
        if kind == "n":
            lines.append(f"b{name} xcore.{cell}{sep}{node} vss i = v(c{name}) * {{1f/(tf-tr)}} * {pulse}")
        else:
            lines.append(f"b{name} vdd xcore.{cell}{sep}{node} i = v(c{name}) * {{1f/(tf-tr)}} * {pulse}")
    for cell in cells:
        lines.append(f".ic v(xcore.{cell}{sep}x1)={{dat*vdd}} v(xcore.{cell}{sep}x3)={{dat*vdd}} "
                     f"v(xcore.{cell}{sep}x2)={{(1-dat)*vdd}} v(xcore.{cell}{sep}x4)={{(1-dat)*vdd}}")
    # the loading cells hold a fixed checkerboard, as in benches/strike.sp
    for name, high in ([(f"xlow.xc{k}", k % 2 == 0) for k in range(13)]
                       + [(f"xr1_{k}", k % 2 == 1) for k in range(13)]):
        one, zero = ("{vdd}", "0") if high else ("0", "{vdd}")
        lines.append(f".ic v({name}.x1)={one} v({name}.x3)={one} v({name}.x2)={zero} v({name}.x4)={zero}")
    # v(vdd) is saved too: the judge's VDD/2 is taken from it
    lines.append(".save v(vdd) " + " ".join(f"v(xcore.{cell}{sep}{node})" for cell in cells for node in NODES))
    lines += [".control", "set num_threads=1"]
    # the runs of one state together: a reset (for the state's .ic) only where it changes
    live, held = {}, first
    for tag, state, charges in sorted(runs, key=lambda run: run[1] != first):
        if state != held:
            lines += [f"alterparam dat = {state}", "reset"]
            live, held = {}, state
        now = {f"q_{c}_{n}_{t}": q for (c, n, t), q in charges.items() if q > 0}
        for name in sorted(set(live) - set(now)):
            lines.append(f"alter v{name} dc = 0")
        for name, q in sorted(now.items()):
            if live.get(name) != q:
                lines.append(f"alter v{name} dc = {q:.6e}")
        live = now
        lines += [f"tran 20p {JUDGE_NS}n 0 100p", "let h = v(vdd)[0]/2", "let bad = 0"]
        for cell in cells:
            for node in NODES:
                high = (node in ("x1", "x3")) == (state == 1)
                lines.append(f"meas tran m find v(xcore.{cell}{sep}{node}) at={JUDGE_NS}n")
                lines.append(f"let bad = bad + (m {'lt' if high else 'gt'} h)")
        lines.append(f"echo \"RESULT {tag} {state} $&bad\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_cases(layout, radius, accounting):
    """The strike points of the searches at one radius: one a critical pair of DR-8, midway
    between its members in the centre cell, in the state for which it is critical, with the
    charge each (cell, node, type) collects of 1 fC deposited. [(name, state, (x, y), {key:
    fC}, reached)], where reached says whether both members collect."""
    cases = []
    for state in (1, 0):
        for first, second in CRITICAL[state]:
            x, y, _ = sp.pair_midpoint(layout, CENTRE, first, second)
            charges = sp.spread(layout, x, y, radius, 1.0, accounting)["charges"]
            reached = all(charges[(CENTRE,) + member] > 0 for member in (first, second))
            name = f"{first[0]}{first[1]}/{second[0]}{second[1]}"
            cases.append((name, state, (x, y), charges, reached))
    return cases


def run_round(folder, layout, runs, number):
    """One ngspice process over the runs [(tag, state, charges)]; {(tag, state): upset}. The
    deck is round<number>.sp in the folder, its output appended to spread.log."""
    name = f"round{number}.sp"
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(deck(layout, runs))
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "spread.log"), "a") as handle:
        handle.write(f"=== {name}\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {name}; see {folder}/spread.log")
    return parse(done.stdout + "\n" + done.stderr, [(tag, state) for tag, state, _ in runs])


def parse(text, tags):
    """{(tag, state): upset} from the RESULT lines; every run must report once."""
    found = {}
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise BenchError(f"ngspice: {line.strip()}")
        words = line.split()
        if words[:1] == ["RESULT"]:
            if len(words) != 4:
                raise BenchError(f"cannot read {line!r}")
            try:
                found[(words[1], int(words[2]))] = float(words[3]) > 0
            except ValueError:
                raise BenchError(f"cannot read {line!r}") from None
    missing = [key for key in tags if key not in found]
    if missing:
        raise BenchError(f"{len(missing)} runs reported nothing, the first {missing[0]}")
    return found


def write_positions(path, grid, classes, upsets):
    """The per-position record, for the datasheet's spread map (tools/plots/spread_plot.py):
    one line a position, its class, the charge collected, the most charge on one storage node
    of one cell, and its upset in each state (1 or 0; '-' where it was not simulated)."""
    with open(path, "w") as handle:
        handle.write("x_um,y_um,class,collected_fc,max_node_fc,upset_state1,upset_state0\n")
        for i, ((x, y), (kind, charges)) in enumerate(zip(grid, classes)):
            per_node = {}
            for (cell, node, _), q in charges.items():
                if node in NODES:
                    per_node[(cell, node)] = per_node.get((cell, node), 0.0) + q
            marks = ["-" if kind == "single" else str(int(upsets[(f"p{i}", state)])) for state in (1, 0)]
            handle.write(f"{x:.3f},{y:.3f},{kind},{sum(charges.values()):.3f},"
                         f"{max(per_node.values(), default=0.0):.3f},{marks[0]},{marks[1]}\n")


def write_trials(path, trials):
    """The searches' trials, one a line: radius, accounting, the pair struck, its state, the
    strike point, the total charge and whether it upset."""
    with open(path, "w") as handle:
        handle.write("radius_um,accounting,pair,state,x_um,y_um,charge_fc,upset\n")
        for (radius, accounting), (name, state, (x, y), _, _), total, upset in trials:
            handle.write(f"{radius},{accounting},{name},{state},{x:.3f},{y:.3f},{total:.4g},{int(upset)}\n")


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            raise BenchError(f"${var} is not set: run this through signoff")
    layout = sp.load_layout(LAYOUT)
    grid = sp.grid_positions(layout, layout["cells"][CENTRE])
    classes, runs, results = [], [], []
    for i, (x, y) in enumerate(grid):
        results.append(sp.spread(layout, x, y, RADIUS_UM, CHARGE_FC))
        charges = results[-1]["charges"]
        kind = sp.classify(charges)
        classes.append((kind, charges))
        if kind != "single":
            for state in (1, 0):
                runs.append((f"p{i}", state, charges))
    collected = sp.collected_pct(results)
    # the ladder: the most exposed positions in each state, the charge scaled up rung by rung
    # (a search on the rungs, as at the critical pairs; one node's charge at 1 um)
    exposed = []
    for state in (1, 0):
        ranked = sorted(range(len(grid)), key=lambda i: exposure(classes[i][1], state), reverse=True)[:SEARCH_POSITIONS]
        exposed += [(f"p{i}", state, (grid[i][0], grid[i][1]),
                     {key: q / CHARGE_FC for key, q in classes[i][1].items()}, None) for i in ranked]
    # the judge's check: the pure critical pairs X1n + X3n (state 1) and X2n + X4n (state 0)
    for state in (1, 0):
        (na, ta), (nb, tb) = CRITICAL[state][0]
        runs.append((f"control{state}", state, {(CENTRE, na, ta): CONTROL_FC, (CENTRE, nb, tb): CONTROL_FC}))
    # the searches at the critical pairs, one for each radius and accounting, run side by
    # side: each round is one ngspice process with the next trial of every search not over
    searches = {(RADIUS_UM, "tool"): (exposed, sp.LadderSearch(LADDER_FC, range(len(exposed))))}
    for radius in SEARCH_RADII_UM:
        for accounting in sp.ACCOUNTINGS:
            cases = search_cases(layout, radius, accounting)
            searches[(radius, accounting)] = (cases, sp.LadderSearch(SEARCH_LADDER_FC, range(len(cases))))
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    open(os.path.join(folder, "spread.log"), "w").close()
    trials = []
    upsets = None
    for number in range(ROUNDS_MAX):
        batch, pending = (list(runs) if number == 0 else []), []
        for key, (cases, search) in searches.items():
            trial = search.next_trial()
            if trial is not None:
                case, rung = trial
                _, state, _, unit, _ = cases[case]
                total = search.ladder[rung]
                tag = f"s{key[0] * 10:.0f}{key[1][0]}_{number}"
                batch.append((tag, state, {k: q * total for k, q in unit.items()}))
                pending.append((key, tag, state, case, total))
        if not batch:
            break
        found = run_round(folder, layout, batch, number)
        if number == 0:
            upsets = found
            blind = [state for state in (1, 0) if not found[(f"control{state}", state)]]
            if blind:
                raise BenchError(f"the pure critical pair of state {blind[0]}, {CONTROL_FC:g} fC on each, "
                                 "did not upset: the judge sees nothing")
        for key, tag, state, case, total in pending:
            searches[key][1].record(found[(tag, state)])
            trials.append((key, searches[key][0][case], total, found[(tag, state)]))
    else:
        raise BenchError(f"the searches were not over after {ROUNDS_MAX} rounds")
    write_positions(os.path.join(folder, "positions.csv"), grid, classes, upsets)
    write_trials(os.path.join(folder, "search.csv"), trials)
    upset_positions = sum(1 for i in range(len(grid))
                          if upsets.get((f"p{i}", 1)) or upsets.get((f"p{i}", 0)))
    simulated = sum(1 for kind, _ in classes if kind != "single")
    print(f"upset_pct = {100.0 * upset_positions / len(grid):.4g}")
    print(f"positions = {len(grid)}")
    print(f"counted_single = {len(grid) - simulated}")
    print(f"simulated = {simulated}")
    print(f"collected_pct = {collected:.4g}")
    for (radius, accounting), (cases, search) in searches.items():
        result = search.result()
        if radius == RADIUS_UM:
            suffix = ""
        else:
            suffix = f"_r{radius * 10:.0f}" + ("_nearest" if accounting == "nearest" else "")
            if result["at_bottom"]:
                raise BenchError(f"the search at {radius} um ({accounting}) upsets at the ladder's lowest "
                                 f"rung, {search.ladder[0]:.4g} fC: the ladder must start lower")
        if result["upset"]:
            print(f"min_upset_fc{suffix} = {result['charge_fc']:.4g}")
        else:
            print(f"no_upset_up_to_fc{suffix} = {result['charge_fc']:.4g}")
        if suffix:
            print(f"pairs_reached{suffix} = {sum(1 for case in cases if case[4])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, sp.SpreadError, BenchError) as error:
        print(f"spread: error: {error}", file=sys.stderr)
        sys.exit(1)
