#!/usr/bin/env python3
"""Compare subcircuits in SPICE netlists against a reference.

    spice_compare.py REFERENCE NETLIST [NETLIST ...]

For every .subckt found in the NETLIST files, the subckt of the same name in
REFERENCE must have the same port order and the same MOS devices: instance
name, terminal nets (D G S B), model, and W, L, nf, mult, ad, as, pd, ps.
Extra parameters (nrd, nrs, sa, sb, sd, m) are ignored.  Exit 1 on mismatch.
"""
import re
import sys

PARAMS = ('W', 'L', 'nf', 'mult', 'ad', 'as', 'pd', 'ps')


def logical_lines(path):
    """Yield lines with '+' continuations joined and comments removed."""
    buf = None
    for raw in open(path):
        line = raw.split(';')[0].rstrip()
        if not line.strip() or line.lstrip().startswith('*'):
            continue
        if line.startswith('+'):
            buf = (buf or '') + ' ' + line[1:]
            continue
        if buf is not None:
            yield buf
        buf = line
    if buf is not None:
        yield buf


def parse(path):
    """Return {subckt: (ports, {instance: (nets, model, params)})}."""
    cells, cur = {}, None
    for line in logical_lines(path):
        # quoted expressions (nrd='0.29 / W') become one token
        tok = re.sub(r"'[^']*'", lambda m: m.group(0).replace(' ', ''),
                     line).split()
        key = tok[0].lower()
        if key == '.subckt':
            cur = tok[1]
            cells[cur] = (tok[2:], {})
        elif key == '.ends':
            cur = None
        elif cur is not None and tok[0][0] in 'xXmM':
            words = [t for t in tok[1:] if '=' not in t]
            par = dict(t.split('=', 1) for t in tok[1:] if '=' in t)
            nets, model = words[:-1], words[-1]
            cells[cur][1][tok[0]] = (nets, model, par)
    return cells


def num(v):
    try:
        return float(v)
    except ValueError:
        return v


def compare(ref, got, name):
    errors = []
    rports, rdevs = ref
    gports, gdevs = got
    if rports != gports:
        errors.append('%s: ports %s, expected %s' % (name, gports, rports))
    for inst in sorted(set(rdevs) | set(gdevs)):
        if inst not in gdevs:
            errors.append('%s: %s missing' % (name, inst))
            continue
        if inst not in rdevs:
            errors.append('%s: %s not in reference' % (name, inst))
            continue
        rn, rm, rp = rdevs[inst]
        gn, gm, gp = gdevs[inst]
        if rn != gn:
            errors.append('%s: %s nets %s, expected %s' % (name, inst, gn, rn))
        if rm != gm:
            errors.append('%s: %s model %s, expected %s' % (name, inst, gm, rm))
        for p in PARAMS:
            if num(rp.get(p, '?')) != num(gp.get(p, '?')):
                errors.append('%s: %s %s=%s, expected %s'
                              % (name, inst, p, gp.get(p), rp.get(p)))
    return errors


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    ref = parse(argv[1])
    errors = []
    for path in argv[2:]:
        for name, cell in parse(path).items():
            if name not in ref:
                errors.append('%s: no reference subckt %s' % (path, name))
                continue
            errs = compare(ref[name], cell, name)
            errors += errs
            print('%-14s %-5s %d devices, ports: %s'
                  % (name, 'FAIL' if errs else 'ok', len(cell[1]),
                     ' '.join(cell[0])))
    for e in errors:
        print(e)
    return 1 if errors else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
