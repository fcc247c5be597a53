#!/usr/bin/env python3
"""Yosys JSON netlist of kit cells -> one SPICE subcircuit.

    ctrl2spice.py NETLIST.json OUT.spice [--top lessflip_ctrl] [--kit KIT.spice]
                  [--port-order REF.json] [--spef WIRES.spef] [--bus-brackets]

The subcircuit ports are the module ports in declaration order, each bus most
significant bit first (bus bit x[i] becomes x_i), then VDD and VSS; with
--port-order, in the order of the same module's ports in REF.json (a netlist
written by a tool that reorders ports keeps the subcircuit's, which decks
instantiate by position; the names, directions and widths must agree). Every cell
becomes `Xname net net ... sky130_fd_sc_hd__CELL`, its pins put BY NAME into the
order of the kit's own .subckt line; VPWR and VPB go to VDD, VGND and VNB to VSS.
Constant bits are tied by one sky130_fd_sc_hd__conb_1, never by a source. The
kit's SPICE file is read for the pin orders only and is not included: the deck
that uses the subcircuit supplies the kit cells.

Exit status 1 with a message on standard error for a missing or garbled netlist,
an unknown cell, a pin the kit cell does not have, a kit pin left open, or a net
shape SPICE cannot express; nothing is written then.

--bus-brackets names a port's bus bit x[3] instead of x_3: the name of the
routed layout's pin label, which LVS pairs with the subcircuit's port (a
netlist for LVS, with no --spef; ngspice decks keep the default names).
Inner nets keep their SPICE-safe names.

--spef adds the extracted wiring: for each net of the SPEF file (OpenRCX's, of
the routed layout that NETLIST.json was read from) one capacitor from that net
to VSS, of the net's total capacitance (*D_NET), its coupling capacitance
included and taken to ground; wire resistance is left out. A SPEF net that is
not a net of the netlist, a missing unit or a garbled *D_NET line is an error.
"""

import argparse
import json
import os
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_PIN = {"1": "HI", "0": "LO"}
KIT_REL = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    """A netlist or kit problem; the message is for the user."""


def read_kit(path):
    """Port order of every .subckt in the kit SPICE file: {cell: [pins]}."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read kit SPICE {path}: {e.strerror}")
    text = re.sub(r"\n\+", " ", text)           # join continuation lines
    kit = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            kit[words[1]] = [w for w in words[2:] if "=" not in w]
    if not kit:
        raise NetlistError(f"no .subckt found in kit SPICE {path}")
    return kit


def read_netlist(path):
    try:
        with open(path, encoding="utf-8") as f:
            data = json.load(f)
    except FileNotFoundError:
        raise NetlistError(f"netlist not found: {path}")
    except OSError as e:
        raise NetlistError(f"cannot read netlist {path}: {e.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise NetlistError(f"netlist {path} is not valid JSON: {e}")
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise NetlistError(f"netlist {path} has no 'modules' object (not a Yosys JSON netlist)")
    return data


def pick_top(data, top):
    mods = data["modules"]
    if top is None:
        tops = [n for n, m in mods.items()
                if isinstance(m, dict) and str(m.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError("cannot tell the top module; give --top")
        top = tops[0]
    mod = mods.get(top)
    if not isinstance(mod, dict):
        raise NetlistError(f"module {top} not in the netlist")
    for key in ("ports", "cells"):
        if not isinstance(mod.get(key, {}), dict):
            raise NetlistError(f"module {top}: '{key}' is not an object")
    return top, mod


def spice_name(name):
    """A Yosys name made safe for SPICE: x[3] -> x_3, g.u[1].a -> g_u_1_a; a name that would
    start with a digit (a layout tool's _12_) gets an n in front, so that no node reads as a
    number (00 as ground)."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")
    if name[:1].isdigit():
        name = "n" + name
    return name or "n"


def bit_list(obj, what):
    bits = obj.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{what}: no 'bits' list")
    for b in bits:
        if not (isinstance(b, int) and not isinstance(b, bool)) and b not in ("0", "1", "x", "z"):
            raise NetlistError(f"{what}: bad bit {b!r}")
    return bits


def bit_indices(obj, n):
    """Bus indices of the bits, in list order (Yosys lists the LSB first)."""
    off = obj.get("offset", 0)
    if obj.get("upto", 0):
        return [off + n - 1 - k for k in range(n)]
    return [off + k for k in range(n)]


C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def read_spef(path):
    """[(net name, farads)] of every *D_NET of a SPEF file, names unescaped."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            lines = f.read().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"SPEF not found: {path}")
    except OSError as e:
        raise NetlistError(f"cannot read SPEF {path}: {e.strerror}")
    unit, names, nets, in_map = None, {}, [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in C_UNITS:
                raise NetlistError(f"SPEF {path} line {number}: cannot read the unit {line.strip()!r}")
            try:
                unit = float(words[1]) * C_UNITS[words[2].upper()]
            except ValueError:
                raise NetlistError(f"SPEF {path} line {number}: cannot read the unit {line.strip()!r}")
        elif key == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", key):
            if len(words) != 2:
                raise NetlistError(f"SPEF {path} line {number}: bad name map entry {line.strip()!r}")
            names[key] = words[1]
        elif key == "*D_NET":
            in_map = False
            if unit is None:
                raise NetlistError(f"SPEF {path}: *D_NET before *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"SPEF {path} line {number}: garbled *D_NET line {line.strip()!r}")
            name = names.get(words[1], words[1])
            if name.startswith("*"):
                raise NetlistError(f"SPEF {path} line {number}: {words[1]} is not in the name map")
            try:
                cap = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"SPEF {path} line {number}: garbled *D_NET line {line.strip()!r}")
            if not cap >= 0:
                raise NetlistError(f"SPEF {path} line {number}: negative capacitance {line.strip()!r}")
            nets.append((re.sub(r"\\(.)", r"\1", name), cap))
        elif key.startswith("*") and key not in ("*CONN", "*CAP", "*RES", "*END", "*I", "*P"):
            in_map = False
    if not nets:
        raise NetlistError(f"SPEF {path} has no *D_NET (not a SPEF file, or an empty one)")
    return nets


def port_signature(mod, top):
    """[(name, direction, width)] of a module's ports, in order."""
    sig = []
    for pname, p in mod.get("ports", {}).items():
        if not isinstance(p, dict):
            raise NetlistError(f"port {pname}: not an object")
        sig.append((pname, p.get("direction"), len(bit_list(p, f"port {pname}"))))
    if not sig:
        raise NetlistError(f"module {top} has no ports")
    return sig


def convert(data, kit, top=None, port_order=None, wires=None, wires_from=None, bus_brackets=False):
    """SPICE text of the top module. port_order: a Yosys netlist whose module of the same name
    sets the port order; wires: [(net name, farads)] from read_spef (wires_from names it);
    bus_brackets: a port's bus bit is named x[i] (the layout's pin label), not x_i."""
    top, mod = pick_top(data, top)
    ports = mod.get("ports", {})
    cells = mod.get("cells", {})
    if not ports:
        raise NetlistError(f"module {top} has no ports")
    if port_order is not None:
        _, ref = pick_top(port_order, top)
        have, want = port_signature(mod, top), port_signature(ref, top)
        if sorted(have) != sorted(want):
            raise NetlistError(f"module {top}: its ports ({' '.join(f'{n}:{d}:{w}' for n, d, w in sorted(have))}) "
                               f"are not those of the port-order netlist "
                               f"({' '.join(f'{n}:{d}:{w}' for n, d, w in sorted(want))})")
        ports = {name: ports[name] for name, _, _ in want}

    net = {}            # bit id -> net name
    used = {"VDD", "VSS"}
    order = []          # subckt ports, in order
    const_ports = []    # (port net, "0"/"1"): output ports driven by a constant

    def claim(name):
        base, k = name, 1
        while name in used:
            k += 1
            name = f"{base}_{k}"
        used.add(name)
        return name

    # Ports: declaration order, bus MSB first.
    for pname, p in ports.items():
        if not isinstance(p, dict):
            raise NetlistError(f"port {pname}: not an object")
        bits = bit_list(p, f"port {pname}")
        direction = p.get("direction")
        if direction not in ("input", "output", "inout"):
            raise NetlistError(f"port {pname}: bad direction {direction!r}")
        idx = bit_indices(p, len(bits))
        entries = []
        for b, i in zip(bits, idx):
            if len(bits) == 1 and "offset" not in p:
                n = spice_name(pname)
            else:
                n = f"{spice_name(pname)}[{i}]" if bus_brackets else f"{spice_name(pname)}_{i}"
            if n in ("VDD", "VSS"):
                raise NetlistError(f"port {pname} clashes with the supply names VDD/VSS")
            if n in used:
                raise NetlistError(f"port name {n} appears twice")
            used.add(n)
            if isinstance(b, int):
                if b in net:
                    raise NetlistError(f"ports {net[b]} and {n} are the same net; "
                                       "SPICE cannot join two subckt ports without a device")
                net[b] = n
            elif b in ("0", "1") and direction == "output":
                const_ports.append((n, b))
            else:
                raise NetlistError(f"port {pname}: bit {b!r} cannot be a port of the subcircuit")
            entries.append((i, n))
        entries.sort(key=lambda e: -e[0])
        order.extend(n for _, n in entries)

    # Internal nets: the public Yosys name where there is one.
    for nname, nn in sorted(mod.get("netnames", {}).items(),
                            key=lambda kv: (kv[1].get("hide_name", 0) if isinstance(kv[1], dict) else 1, kv[0])):
        if not isinstance(nn, dict) or nn.get("hide_name", 0):
            continue
        bits = nn.get("bits", [])
        if not isinstance(bits, list):
            continue
        idx = bit_indices(nn, len(bits))
        for b, i in zip(bits, idx):
            if isinstance(b, int) and b not in net:
                base = spice_name(nname)
                net[b] = claim(base if len(bits) == 1 and "offset" not in nn else f"{base}_{i}")

    consts = set(b for _, b in const_ports)
    lines = []
    inst_used = set()

    def inst_name(cname, c):
        if c.get("hide_name", 0):
            base = "X" + spice_name(c["type"].replace("sky130_fd_sc_hd__", ""))
        else:
            base = "X" + spice_name(cname)
        name, k = base, 1
        while name.upper() in inst_used:
            k += 1
            name = f"{base}_{k}"
        inst_used.add(name.upper())
        return name

    body = []
    for cname, c in cells.items():
        if not isinstance(c, dict):
            raise NetlistError(f"cell {cname}: not an object")
        ctype = c.get("type")
        if not isinstance(ctype, str):
            raise NetlistError(f"cell {cname}: no type")
        if ctype not in kit:
            raise NetlistError(f"cell {cname}: unknown cell {ctype} (not a subckt of the kit)")
        conns = c.get("connections")
        if not isinstance(conns, dict):
            raise NetlistError(f"cell {cname} ({ctype}): no connections")
        kit_pins = kit[ctype]
        for pin in conns:
            if pin not in kit_pins:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is not a pin of the kit subckt "
                                   f"({' '.join(kit_pins)})")
        nodes = []
        for pin in kit_pins:
            if pin in POWER:       # supply pins by name, whatever the netlist says
                nodes.append(POWER[pin])
                continue
            if pin not in conns:
                raise NetlistError(f"cell {cname} ({ctype}): kit pin {pin} left unconnected")
            bits = conns[pin]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} needs exactly one bit, got {bits!r}")
            b = bits[0]
            if isinstance(b, int) and not isinstance(b, bool):
                if b not in net:
                    net[b] = claim(f"n{b}")
                nodes.append(net[b])
            elif b in ("0", "1"):
                consts.add(b)
                nodes.append(f"__tie{b}")
            else:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is undriven ({b!r})")
        body.append((inst_name(cname, c), nodes, ctype))

    # One tie cell for every constant, on the kit's own subckt pins.
    tie = {}
    if consts:
        if TIE_CELL not in kit:
            raise NetlistError(f"constants need the tie cell {TIE_CELL}, not in the kit")
        tie["1"] = claim("tie_hi")
        tie["0"] = claim("tie_lo")
        # Output ports driven by a constant take the tie node name directly when
        # there is one such port per value; otherwise they would short two ports.
        for value in ("0", "1"):
            names = [n for n, v in const_ports if v == value]
            if len(names) > 1:
                raise NetlistError(f"ports {' '.join(names)} are all tied to {value}; "
                                   "SPICE cannot join two subckt ports without a device")
            if names:
                tie[value] = names[0]
        nodes = []
        for pin in kit[TIE_CELL]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin == TIE_PIN["1"]:
                nodes.append(tie["1"])
            elif pin == TIE_PIN["0"]:
                nodes.append(tie["0"])
            else:
                raise NetlistError(f"tie cell {TIE_CELL}: unexpected pin {pin}")
        body.insert(0, (inst_name("tie", {"type": TIE_CELL, "hide_name": 1}), nodes, TIE_CELL))

    # Extracted wiring: each SPEF net's total capacitance on its node, to VSS.
    caps = []
    if wires is not None:
        raw = {}            # net name as the layout tool writes it (x[3] for a bus bit) -> node
        for group in (ports, mod.get("netnames", {})):
            for nname, nn in group.items():
                if not isinstance(nn, dict) or not isinstance(nn.get("bits"), list):
                    continue
                name = nname.lstrip("\\")
                bits = nn["bits"]
                for b, i in zip(bits, bit_indices(nn, len(bits))):
                    if isinstance(b, int) and not isinstance(b, bool) and b in net:
                        raw.setdefault(name if len(bits) == 1 and "offset" not in nn else f"{name}[{i}]", net[b])
        on_node = {}
        for name, cap in wires:
            if name not in raw:
                raise NetlistError(f"SPEF net {name} is not a net of module {top}")
            node = raw[name]
            on_node[node] = on_node.get(node, 0.0) + cap
        for k, (node, cap) in enumerate(sorted(on_node.items()), 1):
            caps.append(f"Cw{k} {node} VSS {cap * 1e15:.5g}f")

    lines.append(f"* {top}: generated by tools/ctrl2spice.py from a Yosys netlist; do not edit.")
    lines.append("* Kit cells sky130_fd_sc_hd__* are supplied by the deck (not included here).")
    lines.append(f"* {len(body)} cells.")
    if wires is not None:
        total = sum(c for _, c in wires)
        lines.append(f"* Wiring from {wires_from or 'SPEF'}: {len(caps)} nets, {total * 1e15:.4g} fF in all; "
                     "each net's total capacitance (coupling taken to ground) as one capacitor to VSS, "
                     "no wire resistance.")
    lines.append(f".subckt {top} " + " ".join(order + ["VDD", "VSS"]))
    for name, nodes, ctype in body:
        nodes = [tie[n[-1]] if n.startswith("__tie") else n for n in nodes]
        lines.append(f"{name} " + " ".join(nodes) + f" {ctype}")
    lines.extend(caps)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def default_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set; give --kit")
    return os.path.join(root, KIT_REL)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    ap.add_argument("output", help="SPICE file to write")
    ap.add_argument("--top", default="lessflip_ctrl", help="module to convert (default lessflip_ctrl)")
    ap.add_argument("--kit", help="kit SPICE file for the pin orders (default from PDK_ROOT)")
    ap.add_argument("--port-order", metavar="REF.json",
                    help="Yosys netlist whose module of the same name sets the subcircuit's port order")
    ap.add_argument("--spef", metavar="WIRES.spef",
                    help="extracted wiring: each net's total capacitance as a capacitor to VSS")
    ap.add_argument("--bus-brackets", action="store_true",
                    help="name a port's bus bit x[3], as the layout's pin label (for LVS), not x_3")
    args = ap.parse_args(argv)
    try:
        kit = read_kit(args.kit or default_kit())
        order = read_netlist(args.port_order) if args.port_order else None
        wires = read_spef(args.spef) if args.spef else None
        text = convert(read_netlist(args.netlist), kit, args.top, order, wires,
                       os.path.basename(args.spef) if args.spef else None, args.bus_brackets)
        out_dir = os.path.dirname(args.output)
        if out_dir:
            os.makedirs(out_dir, exist_ok=True)
        tmp = args.output + ".tmp"
        with open(tmp, "w", encoding="utf-8") as f:
            f.write(text)
        os.replace(tmp, args.output)
    except NetlistError as e:
        print(f"ctrl2spice: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
