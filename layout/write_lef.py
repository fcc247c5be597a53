#!/usr/bin/env python3
"""Write the LEF abstract of a drawn block from its GDS.

    $PYTHON_EXE layout/write_lef.py GDS CELL OUT.lef PORT...

Each port is a label in the top cell on a metal's label layer (li1 to met4): its pin is the
merged piece of that metal, in the flattened layout, that holds the label point, and for a
signal only its part within EDGE um of the outline (where a router reaches it; the rest of the
net's wire lies under the obstruction); a port with no label, a label on no metal or a signal
pin with no metal at the outline stops the script. Every other shape of li1 to met4 lies
under an obstruction: the block's outline on that layer less the pins (a router reaches a pin
from the outline's side only). VDD and VSS are USE POWER and GROUND; a port named in --out is
an output, the rest inputs. The outline is the top cell's bounding box, whose lower-left
corner must be the origin. Units: the kit's 1000 database units a micron.
"""
import argparse
import sys

import klayout.db as db

METALS = [("li1", (67, 20), (67, 5)), ("met1", (68, 20), (68, 5)), ("met2", (69, 20), (69, 5)),
          ("met3", (70, 20), (70, 5)), ("met4", (71, 20), (71, 5)), ("met5", (72, 20), (72, 5))]


def um(v):
    return f"{v / 1000:.3f}"


EDGE = 1.0      # um: a signal pin's part at the outline


def read_pins(ly, top, ports):
    """{port: (layer name, [polygons])} from the top cell's labels; raises on a port missing
    or a label on no metal."""
    found = {}
    for name, draw, text in METALS:
        li = ly.find_layer(*text)
        if li is None:
            continue
        merged = None
        for s in top.shapes(li).each():
            if not s.is_text() or s.text_string not in ports:
                continue
            if merged is None:
                di = ly.find_layer(*draw)
                merged = db.Region(top.begin_shapes_rec(di)).merged() if di is not None else db.Region()
            p = db.Point(s.text_pos.x, s.text_pos.y)
            hit = [q for q in merged.each() if q.inside(p) or q.to_simple_polygon().inside(p)]
            if not hit:
                raise ValueError(f"label {s.text_string} on {name} at ({um(p.x)}, {um(p.y)}) is on no {name}")
            found.setdefault(s.text_string, (name, []))
            if found[s.text_string][0] != name:
                raise ValueError(f"port {s.text_string} labelled on {found[s.text_string][0]} and {name}")
            found[s.text_string][1].extend(hit)
    missing = [p for p in ports if p not in found]
    if missing:
        raise ValueError(f"ports with no label in {top.name}: {' '.join(missing)}")
    return found


def polygon_lines(poly, indent):
    pts = list(poly.each_point_hull())
    if poly.is_box():
        b = poly.bbox()
        return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"]
    return [f"{indent}POLYGON " + " ".join(f"{um(q.x)} {um(q.y)}" for q in pts) + " ;"]


def write_lef(gds, cell, out, ports, outputs=()):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds} holds no cell {cell}")
    if ly.dbu != 0.001:
        raise ValueError(f"{gds}: database unit {ly.dbu} um, not the kit's 0.001")
    bb = top.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise ValueError(f"{cell}: lower-left corner at ({um(bb.left)}, {um(bb.bottom)}), not the origin")
    pins = read_pins(ly, top, ports)
    band = db.Region(bb) - db.Region(bb.enlarged(-int(EDGE * 1000), -int(EDGE * 1000)))
    for p, (layer, polys) in pins.items():
        if p in ("VDD", "VSS"):
            continue
        clipped = list((db.Region(polys) & band).merged().each())
        if not clipped:
            raise ValueError(f"signal pin {p} has no {layer} within {EDGE} um of the outline")
        pins[p] = (layer, clipped)
    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
         "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
         f"MACRO {cell}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
         f"  SIZE {um(bb.width())} BY {um(bb.height())} ;", "  SYMMETRY X Y ;"]
    for p in ports:
        layer, polys = pins[p]
        if p in ("VDD", "VSS"):
            kind = ["    DIRECTION INOUT ;", f"    USE {'POWER' if p == 'VDD' else 'GROUND'} ;"]
        else:
            kind = [f"    DIRECTION {'OUTPUT' if p in outputs else 'INPUT'} ;", "    USE SIGNAL ;"]
        L += [f"  PIN {p}"] + kind + ["    PORT", f"      LAYER {layer} ;"]
        for q in sorted(polys, key=lambda q: (q.bbox().left, q.bbox().bottom)):
            L += polygon_lines(q, "        ")
        L += ["    END", f"  END {p}"]
    L.append("  OBS")
    outline = db.Region(bb)
    for name, draw, _ in METALS:
        di = ly.find_layer(*draw)
        if di is None or db.Region(top.begin_shapes_rec(di)).is_empty():
            continue
        pin_reg = db.Region()
        for layer, polys in pins.values():
            if layer == name:
                for q in polys:
                    pin_reg.insert(q)
        obs = (outline - pin_reg).merged()
        L.append(f"    LAYER {name} ;")
        for q in obs.decompose_trapezoids_to_region().each() if obs.count() > 0 else []:
            L += polygon_lines(q, "      ")
    L += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    with open(out, "w") as f:
        f.write("\n".join(L))
    return pins


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("ports", nargs="+")
    ap.add_argument("--out", dest="outputs", default="", help="output ports, space-separated")
    a = ap.parse_args(argv)
    try:
        pins = write_lef(a.gds, a.cell, a.out, a.ports, a.outputs.split())
    except ValueError as e:
        print(f"write_lef: {e}", file=sys.stderr)
        return 1
    print(f"wrote {a.out}: {len(pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
