#!/usr/bin/env python3
"""spread: 200 fC spread over a 1 um radius at positions across the drawn tile's centre cell.

A command bench of signoff (cell: the core, simulated as its extraction, and the precharge of
the outer columns). Positions lie on a 0.5 um grid over the centre cell of the tile, xc11,
corners and edges included. At each position tools/spread.py shares the charge among the
drain junctions of the whole tile (build/layout/drains.json, written by layout/draw_core.py):
each (cell, node, type) gets a double-exponential current as in benches/strike.sp (10 ps
rise, 200 ps fall, area its charge), an n-type one out of the node to VSS, a p-type one from
VDD into the node. The tile holds one data state in every cell (both are run); the cells
hold (wordlines low, precharge on, write driver off, sense enable low).

A position whose charge reaches drains of at most one storage node of each cell, none over
500 fC, is counted as not upset on the strength of the single-node rows (strike_upsets: 500
fC on each node, both states, no upset) and is not simulated; every other position is
simulated in both states. A position is upset if, in either state, any node of any cell is
on the wrong side of VDD/2 10 ns after the strike (the strike rows' rule).

Printed figures:
  upset_pct        share of the positions upset, % (the stretch row spread_upsets)
  positions        positions on the grid over the centre cell
  counted_single   positions counted as not upset without a simulation (single-node reach)
  simulated        positions simulated (in both states)
  min_upset_fc     the lowest total charge, on a ladder of factors of 2 from 200 fC to
                   12.8 pC, that upsets any of the two positions most exposed to a critical
                   pair of DR-8 in each state (the most charge on the lesser of a pair, then
                   on the pair together), in that state;
                   reported, not gated. Printed only if a step of the ladder upsets; else
                   no_upset_up_to_fc = 12800.
The judge is checked: the pure pair X1n + X3n (state 1) and X2n + X4n (state 0), 200 fC on
each member, must upset. A judge that sees no upset there, any failed simulation, ngspice
error, missing input or unparsed result exits 1.

It also writes positions.csv into $SIGNOFF_DIR, one line a position (its class, charge and
upsets), for the datasheet's spread map; the figures do not depend on it.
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
# The judge's own check: the pure critical pair of each state, 200 fC on each member, must
# upset (the pure pair X1n + X3n upsets between 20 and 30 fC a node at tt), or the bench sees
# nothing and exits 1.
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
    """The ngspice deck: the tile holding, a current for each (cell, node, type), and one
    transient for each run (tag, state, charges)."""
    keys = sorted({(d["cell"], d["node"], d["type"]) for d in layout["drains"]})
    cells = sorted(layout["cells"])
    sep = "_" if flat_names(os.environ["SIGNOFF_NETLIST"]) else "."
    lines = ["spread: charge spread over the drawn tile",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             ".param rsrc = 100",
             ".param dat = 1",
             f".param t0 = {T0_NS}n",
             ".param tr = 10p",
             ".param tf = 200p",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             "* wordlines held low by their drivers; precharge on; write driver off; SAE low",
             "rwl0 wl0 vss {rsrc}", "rwl1 wl1 vss {rsrc}", "rwl2 wl2 vss {rsrc}",
             "vpre presrc 0 0", "rpre presrc pre_n {rsrc}",
             "rwde wde vss {rsrc}", "rwden wde_n vdd {rsrc}", "rdr dr vss {rsrc}", "rsae sae vss {rsrc}",
             "xcore bl0 blb0 bl1 blb1 bl2 blb2 wl0 wl1 wl2 pre_n wde wde_n dr sae q vdd vss core",
             "cq q 0 10f",
             "* the outer columns' precharge",
             "xpre0 pre_n bl0 blb0 vdd precharge",
             "xpre2 pre_n bl2 blb2 vdd precharge",
             "* a breakpoint at t0, so the step starts small on the pulse's 10 ps rise",
             "vbrk brk 0 pwl(0 0 {t0} 0 {t0+1p} 1)", "rbrk brk 0 1meg"]
    pulse = "(time > {t0} ? exp(-(time-{t0})/{tf}) - exp(-(time-{t0})/{tr}) : 0)"
    for cell, node, kind in keys:
        name = f"q_{cell}_{node}_{kind}"
        lines.append(f".param {name} = 0")
        if kind == "n":
            lines.append(f"b{name} xcore.{cell}{sep}{node} vss i = {{{name}/(tf-tr)}} * {pulse}")
        else:
            lines.append(f"b{name} vdd xcore.{cell}{sep}{node} i = {{{name}/(tf-tr)}} * {pulse}")
    for cell in cells:
        lines.append(f".ic v(xcore.{cell}{sep}x1)={{dat*vdd}} v(xcore.{cell}{sep}x3)={{dat*vdd}} "
                     f"v(xcore.{cell}{sep}x2)={{(1-dat)*vdd}} v(xcore.{cell}{sep}x4)={{(1-dat)*vdd}}")
    # v(vdd) is saved too: the judge's VDD/2 is taken from it
    lines.append(".save v(vdd) " + " ".join(f"v(xcore.{cell}{sep}{node})" for cell in cells for node in NODES))
    lines += [".control", "set num_threads=1"]
    live = set()
    for tag, state, charges in runs:
        now = {f"q_{c}_{n}_{t}": q for (c, n, t), q in charges.items() if q > 0}
        for name in sorted(live - set(now)):
            lines.append(f"alterparam {name} = 0")
        for name, q in sorted(now.items()):
            lines.append(f"alterparam {name} = {q * 1e-15:.6e}")
        live = set(now)
        lines += [f"alterparam dat = {state}", "reset", f"tran 20p {JUDGE_NS}n 0 100p",
                  "let h = v(vdd)[0]/2", "let bad = 0"]
        for cell in cells:
            for node in NODES:
                high = (node in ("x1", "x3")) == (state == 1)
                lines.append(f"meas tran m find v(xcore.{cell}{sep}{node}) at={JUDGE_NS}n")
                lines.append(f"let bad = bad + (m {'lt' if high else 'gt'} h)")
        lines.append(f"echo \"RESULT {tag} {state} $&bad\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            raise BenchError(f"${var} is not set: run this through signoff")
    layout = sp.load_layout(LAYOUT)
    grid = sp.grid_positions(layout, layout["cells"][CENTRE])
    classes, runs, tags = [], [], []
    for i, (x, y) in enumerate(grid):
        charges = sp.spread(layout, x, y, RADIUS_UM, CHARGE_FC)["charges"]
        kind = sp.classify(charges)
        classes.append((kind, charges))
        if kind != "single":
            for state in (1, 0):
                runs.append((f"p{i}", state, charges))
                tags.append((f"p{i}", state))
    # the ladder: the most exposed positions in each state, the charge scaled up step by step
    ladder = []
    for state in (1, 0):
        ranked = sorted(range(len(grid)), key=lambda i: exposure(classes[i][1], state), reverse=True)[:SEARCH_POSITIONS]
        for i in ranked:
            for k, total in enumerate(LADDER_FC):
                scaled = {key: q * total / CHARGE_FC for key, q in classes[i][1].items()}
                runs.append((f"l{i}_{k}", state, scaled))
                tags.append((f"l{i}_{k}", state))
                ladder.append((f"l{i}_{k}", state, total))
    # the judge's check: the pure critical pairs X1n + X3n (state 1) and X2n + X4n (state 0)
    for state in (1, 0):
        (na, ta), (nb, tb) = CRITICAL[state][0]
        runs.append((f"control{state}", state, {(CENTRE, na, ta): CONTROL_FC, (CENTRE, nb, tb): CONTROL_FC}))
        tags.append((f"control{state}", state))
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(os.path.join(folder, "spread.sp"), "w") as handle:
        handle.write(deck(layout, runs))
    done = subprocess.run(["ngspice", "-b", "spread.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "spread.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode}; see {folder}/spread.log")
    upsets = parse(done.stdout + "\n" + done.stderr, tags)
    blind = [state for state in (1, 0) if not upsets[(f"control{state}", state)]]
    if blind:
        raise BenchError(f"the pure critical pair of state {blind[0]}, {CONTROL_FC:g} fC on each, "
                         "did not upset: the judge sees nothing")
    write_positions(os.path.join(folder, "positions.csv"), grid, classes, upsets)
    upset_positions = sum(1 for i in range(len(grid))
                          if upsets.get((f"p{i}", 1)) or upsets.get((f"p{i}", 0)))
    simulated = sum(1 for kind, _ in classes if kind != "single")
    print(f"upset_pct = {100.0 * upset_positions / len(grid):.4g}")
    print(f"positions = {len(grid)}")
    print(f"counted_single = {len(grid) - simulated}")
    print(f"simulated = {simulated}")
    lowest = [total for tag, state, total in ladder if upsets[(tag, state)]]
    if lowest:
        print(f"min_upset_fc = {min(lowest):.4g}")
    else:
        print(f"no_upset_up_to_fc = {LADDER_FC[-1]:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, sp.SpreadError, BenchError) as error:
        print(f"spread: error: {error}", file=sys.stderr)
        sys.exit(1)
