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
single as not upset on the strength of the single-node strike rows.

CLI:
    spread.py at LAYOUT.json --x X --y Y --radius R --charge FC
        prints `CELL NODE TYPE fC` a line, then deposited_fc and collected_fc
    spread.py grid LAYOUT.json --radius R --charge FC
        prints each grid position with its class (single or multi) and the nodes it reaches
A missing or garbled input is an error (exit 2), never a zero.
"""

import argparse
import json
import math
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


def spread(layout, x, y, radius, total_fc):
    """The charge collected at a strike: {"charges": {(cell, node, type): fC} for every
    (cell, node, type) of the layout (0 where nothing is collected), "deposited_fc",
    "collected_fc", "squares" (the number struck)}."""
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
            continue  # no junction under this square: its share is lost
        for area, d in areas:
            if area > 0:
                charges[(d["cell"], d["node"], d["type"])] += share * area / covered
        collected += share
    return {"charges": charges, "deposited_fc": total_fc, "collected_fc": collected,
            "squares": len(squares)}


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
    two = sub.add_parser("grid", help="every position of the 0.5 um grid across the tile, classified")
    two.add_argument("layout")
    for p in (one, two):
        p.add_argument("--radius", type=float, required=True, help="um")
        p.add_argument("--charge", type=float, required=True, help="total charge, fC")
    args = parser.parse_args(argv)
    try:
        layout = load_layout(args.layout)
        if args.command == "at":
            result = spread(layout, args.x, args.y, args.radius, args.charge)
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
