#!/usr/bin/env python3
"""Charge spreading for the strike benches of lessflip_sram.

A strike deposits a total charge over 0.5 um squares within a chosen radius of the strike
point, and each drain junction collects the charge of the squares it covers. The rule
(design review, DR-8):

  * The squares lie on a 0.5 um grid aligned with the strike point: the strike point is the
    centre of one square, and the others are centred 0.5 um apart from it in x and y.
  * A square is struck if its centre is within the radius (distance <= radius). Its edges
    may reach up to 0.25 um (0.35 um at a corner) beyond the radius, so a drain just outside
    the radius can still collect; a drain beyond the struck squares collects nothing.
  * The total charge is shared equally among the struck squares.
  * A struck square gives all its charge to the drains it overlaps (overlap of positive area),
    shared among them in proportion to their overlap areas: a square half covered by one drain
    gives that drain its whole share. A square that overlaps no drain loses its share (the
    charge falls on a region with no junction listed: well, tap, field). The deposited total
    and the collected total are therefore reported apart, and differ by the lost shares.

Sharing by overlap among the drains that a square touches, rather than by the fraction of
the square each covers, gives the drains the most charge the rule allows; it errs towards
an upset, which is the side a hardness figure must err on.

The charge accounting, and what it leaves out:

  * The tool's rule ("tool"): a square over no drain loses its share. The drawn drains are
    small against the 0.5 um squares, so most shares are lost: over the drawn tile's centre
    cell at 200 fC and 1 um, the drains collect a median 7.7 % of the deposited charge. The
    published 65 nm DICE's simulation counts charge the same way (charge generated where
    there is no junction recombines; "A Radiation Hardened Static RAM for High-Energy Physics
    Experiments", section V.B).
  * The bound ("nearest"): a square over no drain gives its whole share to the drain
    nearest its centre (split equally between drains equally near). Nothing is lost, and
    every drain collects at least what the tool's rule gives it; the truth, with the charge
    drifting and diffusing to junctions, lies between the two.
  * Only the storage nodes' drains collect. Wells, well and substrate taps, the guard rings
    and the access devices' bitline-side junctions are not modelled as collectors: they
    would take charge that the bound gives to a storage drain (an n-well or an n+ ring
    collects electrons to VDD, a p+ tap holes to VSS), so leaving them out errs towards an
    upset too. Nor is the collection's time spread by distance: every drain gets the same
    double-exponential pulse in the benches.

The input is a JSON file of drain junctions, written by the layout script:

    {"tile_um": [x0, y0, x1, y1],
     "cells": {"xc11": [x0, y0, x1, y1], ...},
     "drains": [{"cell": "xc11", "node": "x1", "type": "n", "device": "MN1",
                 "rect_um": [x0, y0, x1, y1]}, ...]}

An n-type drain (n+ in the p substrate) collects electrons: its current flows out of the
node to VSS, and can pull a high node down. A p-type drain (p+ in the n-well) collects holes:
its current flows into the node from VDD, and can pull a low node up. Both collect whatever
the node's state. The charge is summed per (cell, node, type), in fC.

The spread bench (benches/spread.py) takes the grid over the tile's centre cell
(`grid_positions` with that cell's box), gives each (cell, node, type) the charge of
`spread` as a double-exponential current, and counts a position that `classify` calls
single as not upset on the strength of the single-node strike rows; it reports the share
collected there (`collected_pct`, the median over the positions). It also strikes midway
between the two members of each critical pair (`pair_midpoint`) at larger radii, with both
accountings, and finds the lowest upsetting charge on a ladder of charges (`charge_ladder`,
`LadderSearch`: a bisection on the rung's index, counted in trials).

CLI:
    spread.py at LAYOUT.json --x X --y Y --radius R --charge FC [--accounting nearest]
        prints `CELL NODE TYPE fC` a line, then deposited_fc and collected_fc
    spread.py grid LAYOUT.json --radius R --charge FC
        prints each grid position with its class (single or multi) and the nodes it reaches
A missing or garbled input is an error (exit 2), never a zero.
"""

import argparse
import json
import math
import statistics
import sys

PITCH_UM = 0.5          # side of a square, and the grid step
SINGLE_NODE_FC = 500.0  # the charge the single-node strike rows hold a node against
STORAGE_NODES = ("x1", "x2", "x3", "x4")


class SpreadError(Exception):
    pass


def _rect(value, what):
    """A rectangle [x0, y0, x1, y1] in um, x0 < x1 and y0 < y1."""
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise SpreadError(f"{what}: a rectangle is four numbers [x0, y0, x1, y1], not {value!r}")
    x0, y0, x1, y1 = (float(v) for v in value)
    if not all(math.isfinite(v) for v in (x0, y0, x1, y1)) or not (x0 < x1 and y0 < y1):
        raise SpreadError(f"{what}: a rectangle needs x0 < x1 and y0 < y1, not {value!r}")
    return (x0, y0, x1, y1)


def parse_layout(data):
    """The layout, checked: {"tile": rect, "cells": {name: rect}, "drains": [dict]}."""
    if not isinstance(data, dict):
        raise SpreadError("the layout is a JSON object with tile_um, cells and drains")
    for key in ("tile_um", "cells", "drains"):
        if key not in data:
            raise SpreadError(f"the layout has no {key}")
    tile = _rect(data["tile_um"], "tile_um")
    if not isinstance(data["cells"], dict) or not data["cells"]:
        raise SpreadError("cells is an object of cell name to rectangle, and not empty")
    cells = {name: _rect(rect, f"cell {name}") for name, rect in data["cells"].items()}
    if not isinstance(data["drains"], list) or not data["drains"]:
        raise SpreadError("drains is a list of drain junctions, and not empty")
    drains = []
    for number, drain in enumerate(data["drains"]):
        where = f"drain {number}"
        if not isinstance(drain, dict):
            raise SpreadError(f"{where}: a drain is an object")
        for key in ("cell", "node", "type", "device", "rect_um"):
            if key not in drain:
                raise SpreadError(f"{where}: no {key}")
        if drain["cell"] not in cells:
            raise SpreadError(f"{where}: cell {drain['cell']!r} is not in cells")
        if drain["type"] not in ("n", "p"):
            raise SpreadError(f"{where}: type is 'n' or 'p', not {drain['type']!r}")
        if not isinstance(drain["node"], str) or not drain["node"]:
            raise SpreadError(f"{where}: node is a name")
        drains.append({"cell": drain["cell"], "node": drain["node"].lower(), "type": drain["type"],
                       "device": str(drain["device"]), "rect": _rect(drain["rect_um"], where)})
    return {"tile": tile, "cells": cells, "drains": drains}


def load_layout(path):
    """The checked layout of a JSON file."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise SpreadError(f"cannot read the layout: {error}") from None
    except ValueError as error:
        raise SpreadError(f"{path}: not JSON: {error}") from None
    return parse_layout(data)


def struck_squares(x, y, radius):
    """Centres of the 0.5 um squares struck at (x, y): centre within radius, on a grid
    aligned with the strike point."""
    if not (math.isfinite(x) and math.isfinite(y)):
        raise SpreadError("the strike point is two finite numbers")
    if not (math.isfinite(radius) and radius >= 0):
        raise SpreadError(f"the radius is a number of um, not negative, not {radius!r}")
    reach = int(math.floor(radius / PITCH_UM + 1e-9))
    squares = []
    for i in range(-reach, reach + 1):
        for j in range(-reach, reach + 1):
            # compared in grid steps, so that a centre exactly on the radius counts
            if (i * i + j * j) * PITCH_UM * PITCH_UM <= radius * radius * (1 + 1e-9):
                squares.append((x + i * PITCH_UM, y + j * PITCH_UM))
    return squares


def _overlap(a, b):
    """Area of the intersection of two rectangles, um2."""
    w = min(a[2], b[2]) - max(a[0], b[0])
    h = min(a[3], b[3]) - max(a[1], b[1])
    return w * h if w > 0 and h > 0 else 0.0


ACCOUNTINGS = ("tool", "nearest")


def _distance(point, rect):
    """Distance from a point to a rectangle, um (0 inside or on its edge)."""
    dx = max(rect[0] - point[0], 0.0, point[0] - rect[2])
    dy = max(rect[1] - point[1], 0.0, point[1] - rect[3])
    return math.hypot(dx, dy)


def spread(layout, x, y, radius, total_fc, accounting="tool"):
    """The charge collected at a strike: {"charges": {(cell, node, type): fC} for every
    (cell, node, type) of the layout (0 where nothing is collected), "deposited_fc",
    "collected_fc", "lost_fc", "squares" (the number struck)}.

    accounting "tool" is the rule above: a square over no drain loses its share.
    accounting "nearest" is the bound: a square over no drain gives its whole share to the
    drain nearest its centre (split equally between drains equally near), so nothing is lost
    and no drain collects less than under the tool's rule."""
    if accounting not in ACCOUNTINGS:
        raise SpreadError(f"the accounting is one of {', '.join(ACCOUNTINGS)}, not {accounting!r}")
    if not (math.isfinite(total_fc) and total_fc >= 0):
        raise SpreadError(f"the charge is a number of fC, not negative, not {total_fc!r}")
    charges = {(d["cell"], d["node"], d["type"]): 0.0 for d in layout["drains"]}
    squares = struck_squares(x, y, radius)
    share = total_fc / len(squares)
    half = PITCH_UM / 2
    collected = 0.0
    for cx, cy in squares:
        square = (cx - half, cy - half, cx + half, cy + half)
        areas = [(_overlap(square, d["rect"]), d) for d in layout["drains"]]
        covered = sum(area for area, _ in areas)
        if covered == 0:
            if accounting == "tool":
                continue  # no junction under this square: its share is lost
            gaps = [(_distance((cx, cy), d["rect"]), d) for d in layout["drains"]]
            near = min(gap for gap, _ in gaps)
            nearest = [d for gap, d in gaps if gap <= near + 1e-9]
            for d in nearest:
                charges[(d["cell"], d["node"], d["type"])] += share / len(nearest)
        else:
            for area, d in areas:
                if area > 0:
                    charges[(d["cell"], d["node"], d["type"])] += share * area / covered
        collected += share
    return {"charges": charges, "deposited_fc": total_fc, "collected_fc": collected,
            "lost_fc": total_fc - collected, "squares": len(squares)}


def collected_pct(results):
    """The median, over strikes (results of `spread`), of the share of the deposited charge
    that the drains collect, %."""
    shares = []
    for result in results:
        try:
            deposited, collected = float(result["deposited_fc"]), float(result["collected_fc"])
        except (KeyError, TypeError, ValueError):
            raise SpreadError(f"a strike's result has no deposited and collected charge: {result!r}") from None
        if not (math.isfinite(deposited) and deposited > 0 and 0 <= collected <= deposited * (1 + 1e-9)):
            raise SpreadError(f"a strike deposits a positive charge and collects at most that, "
                              f"not {collected!r} of {deposited!r}")
        shares.append(100.0 * collected / deposited)
    if not shares:
        raise SpreadError("no strikes to take the collected share of")
    return statistics.median(shares)


def _closest(a, b):
    """The closest points of two rectangles, one on each: on each axis the two ends of the
    gap, or, where the rectangles overlap on that axis, the overlap's centre on both."""
    pa, pb = [], []
    for lo_a, hi_a, lo_b, hi_b in ((a[0], a[2], b[0], b[2]), (a[1], a[3], b[1], b[3])):
        if hi_a < lo_b:
            pa.append(hi_a)
            pb.append(lo_b)
        elif hi_b < lo_a:
            pa.append(lo_a)
            pb.append(hi_b)
        else:
            mid = (max(lo_a, lo_b) + min(hi_a, hi_b)) / 2
            pa.append(mid)
            pb.append(mid)
    return tuple(pa), tuple(pb)


def pair_midpoint(layout, cell, first, second):
    """(x, y, gap_um): the point midway between the closest points of two members of a
    critical pair in one cell, each member (node, type) being all the junctions of that node
    and type, and the edge-to-edge gap between them. A member with no junction is an error."""
    members = []
    for node, kind in (first, second):
        rects = [d["rect"] for d in layout["drains"]
                 if (d["cell"], d["node"], d["type"]) == (cell, node, kind)]
        if not rects:
            raise SpreadError(f"cell {cell!r} has no {kind}-type junction on node {node!r}")
        members.append(rects)
    best = None
    for a in members[0]:
        for b in members[1]:
            pa, pb = _closest(a, b)
            gap = math.hypot(pb[0] - pa[0], pb[1] - pa[1])
            candidate = (gap, (pa[0] + pb[0]) / 2, (pa[1] + pb[1]) / 2)
            if best is None or candidate < best:
                best = candidate
    gap, x, y = best
    return (x, y, gap)


def charge_ladder(top_fc, per_octave, rungs):
    """The search's charges, fC, ascending: `rungs` steps of a factor 2**(1/per_octave),
    the last equal to top_fc."""
    if not (isinstance(rungs, int) and rungs >= 1 and isinstance(per_octave, int) and per_octave >= 1):
        raise SpreadError("a ladder has at least one rung and a whole number of steps an octave")
    if not (math.isfinite(top_fc) and top_fc > 0):
        raise SpreadError(f"the ladder's top is a positive charge, not {top_fc!r}")
    return [top_fc * 2.0 ** ((k - rungs + 1) / per_octave) for k in range(rungs)]


class LadderSearch:
    """The lowest charge on a ladder that upsets any of several cases (strike points, each
    in its data state), taken to rise with the charge in each case.

    The first case is bisected on the rung's index between "below the ladder" and "above the
    top rung" (counted as upset): ceil(log2(rungs + 1)) trials, the top rung among them where
    nothing lower upsets. Each later case is tried once, at the highest rung known not to
    upset the best case so far, and bisected below it only if it upsets there; so the lowest
    rung that upsets any case is found exactly, at the ladder's resolution.

    next_trial() gives (case, rung) to simulate, or None when the search is over; record()
    takes its outcome. result() is {"upset": bool, "charge_fc": the lowest rung that upsets
    (or the top rung if none did), "case": the case that set it (None if none), "trials",
    "at_bottom": whether the lowest rung upsets (the ladder then bounds the figure from above
    only)}."""

    def __init__(self, ladder, cases):
        ladder = list(ladder)
        if not ladder or any(isinstance(q, bool) or not (isinstance(q, (int, float)) and math.isfinite(q) and q > 0)
                             for q in ladder):
            raise SpreadError("a ladder is a list of positive charges")
        if any(b <= a for a, b in zip(ladder, ladder[1:])):
            raise SpreadError("a ladder's charges rise")
        cases = list(cases)
        if not cases:
            raise SpreadError("a search needs at least one case")
        self.ladder, self.cases = ladder, cases
        top = len(ladder)
        # (lo, hi, case): rung hi upsets the case (top: above the ladder, nothing seen),
        # rung lo does not (-1: below the ladder)
        self.best = (top - 1, top, None)
        self.index = 0                          # the case being probed
        self.lo, self.hi = -1, top              # the first case is bisected at once
        self.pending = None
        self.trials = []

    def next_trial(self):
        if self.pending is not None:
            return self.pending
        while self.index < len(self.cases):
            case = self.cases[self.index]
            if self.lo is not None:              # bisecting the current case
                if self.hi - self.lo > 1:
                    self.pending = (case, (self.lo + self.hi) // 2)
                    return self.pending
                if self.hi < len(self.ladder):
                    self.best = (self.lo, self.hi, case)
                self.lo = self.hi = None
                self.index += 1
                continue
            if self.best[0] < 0:                 # the best upsets at the lowest rung already
                self.index += 1
                continue
            self.pending = (case, self.best[0])
            return self.pending
        return None

    def record(self, upset):
        if self.pending is None:
            raise SpreadError("a trial's outcome recorded with no trial pending")
        if not isinstance(upset, bool):
            raise SpreadError(f"a trial's outcome is True or False, not {upset!r}")
        case, rung = self.pending
        self.pending = None
        self.trials.append((case, rung, self.ladder[rung], upset))
        if self.lo is not None:
            if upset:
                self.hi = rung
            else:
                self.lo = rung
        elif upset:
            self.lo, self.hi = -1, rung          # bisect below the rung that upset
        else:
            self.index += 1                      # this case does not beat the best

    def done(self):
        return self.next_trial() is None

    def result(self):
        if not self.done():
            raise SpreadError("the search is not over")
        lo, hi, case = self.best
        if case is None:
            return {"upset": False, "charge_fc": self.ladder[-1], "case": None,
                    "trials": len(self.trials), "at_bottom": False}
        return {"upset": True, "charge_fc": self.ladder[hi], "case": case,
                "trials": len(self.trials), "at_bottom": hi == 0}


def lowest_upset(ladder, cases, upsets):
    """LadderSearch run to its end with upsets(case, charge_fc) -> bool; its result."""
    search = LadderSearch(ladder, cases)
    while True:
        trial = search.next_trial()
        if trial is None:
            return search.result()
        case, rung = trial
        search.record(bool(upsets(case, ladder[rung])))


def classify(charges, storage=STORAGE_NODES, single_fc=SINGLE_NODE_FC):
    """'single' if every cell has charge on at most one storage node and no node more than
    the single-node rows' charge (the position is covered by those rows), else 'multi'."""
    reached = {}
    for (cell, node, _), q in charges.items():
        if q > 0 and node in storage:
            reached.setdefault(cell, {}).setdefault(node, 0.0)
            reached[cell][node] += q
    for nodes in reached.values():
        if len(nodes) > 1 or any(q > single_fc for q in nodes.values()):
            return "multi"
    return "single"


def grid_positions(layout, box=None):
    """Strike points on the 0.5 um grid across a box (default: the tile), from its lower left
    corner, its edges included."""
    x0, y0, x1, y1 = layout["tile"] if box is None else box
    nx = int(math.floor((x1 - x0) / PITCH_UM + 1e-9))
    ny = int(math.floor((y1 - y0) / PITCH_UM + 1e-9))
    return [(x0 + i * PITCH_UM, y0 + j * PITCH_UM) for j in range(ny + 1) for i in range(nx + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("at", help="the charge of every drain at one strike point")
    one.add_argument("layout")
    one.add_argument("--x", type=float, required=True, help="strike point, um")
    one.add_argument("--y", type=float, required=True, help="strike point, um")
    one.add_argument("--accounting", choices=ACCOUNTINGS, default="tool",
                     help="tool: a square over no drain is lost; nearest: it goes to the nearest drain")
    two = sub.add_parser("grid", help="every position of the 0.5 um grid across the tile, classified")
    two.add_argument("layout")
    for p in (one, two):
        p.add_argument("--radius", type=float, required=True, help="um")
        p.add_argument("--charge", type=float, required=True, help="total charge, fC")
    args = parser.parse_args(argv)
    try:
        layout = load_layout(args.layout)
        if args.command == "at":
            result = spread(layout, args.x, args.y, args.radius, args.charge, args.accounting)
            for (cell, node, t), q in sorted(result["charges"].items()):
                print(f"{cell} {node} {t} {q:.4f}")
            print(f"deposited_fc = {result['deposited_fc']:.4f}")
            print(f"collected_fc = {result['collected_fc']:.4f}")
            if result["collected_fc"] < result["deposited_fc"]:
                print(f"note: {result['deposited_fc'] - result['collected_fc']:.4f} fC fell on squares with no drain and is lost")
            return 0
        multi = 0
        positions = grid_positions(layout)
        for x, y in positions:
            result = spread(layout, x, y, args.radius, args.charge)
            kind = classify(result["charges"])
            multi += kind == "multi"
            nodes = sorted({f"{c}.{n}{t}" for (c, n, t), q in result["charges"].items() if q > 0})
            print(f"{x:.2f} {y:.2f} {kind} {' '.join(nodes) or '-'}")
        print(f"positions = {len(positions)}")
        print(f"multi_node_positions = {multi}")
        return 0
    except SpreadError as error:
        print(f"spread: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
