#!/usr/bin/env python3
"""The sequencer's stand-in in a slice bench of lessflip_sram (strike_busy).

The slice bench strike_busy judges the read path, not the sequencer: it places its strikes
from its own run's wordline and SAE. It drives the read path from the routed sequencer's own
output buffers (spice/sequencer_standin.spice: the same kit cells, on the same loads), whose
inputs are PWL sources placed where the routed sequencer's flops and gates put those inputs
at tt. The inputs are the nets of the routed
netlist (build/ctrl/lessflip_ctrl.spice) that feed its output buffers:

    pre_q   PRE_N's buffer   rises at E0, falls at E1
    wl_r    WL_EN's buffer   rises at E0, falls at F0 (the clock's fall)
    rde_q   RDE's buffer     rises at E0, falls at E1, in a read
    wde_q   WDE's buffer     rises at E0, falls at E1, in a write
    wde_qn  WDE_N's buffer   falls at E0, rises at E1, in a write
    a_t_i   AR[i]'s buffer   rises at E0, falls at E1, where address bit i is 1
    a_f_i   AR_N[i]'s buffer the same where bit i is 0
    d_q_i   DR[i]'s buffer   takes D[i] at E0 of each access (a read keeps the D of the
                             last write, as tools/accessbench.py stim holds the pins)

as rtl/lessflip_ctrl.sv has them. Every net starts at its reset level (0, wde_qn 1): the
stand-in starts from the state that reset leaves.

  table  measures, on a routed run's waveforms, each net's delay from its launching edge
         (the clock's PWL midpoint: E0 at the op's edge, F0 a high time later, E1 a period
         later) to its crossing of VDD/2, and its 20-80 % transition time; writes the mean of
         each (net, direction) over the run's edges
  stim   writes the PWL sources of a sequence from such a table: each step centred on its
         delay after its edge, linear over its 20-80 % time / 0.6
  compare  the crossings of VDD/2 of named vectors in two runs, in order, after a start: the
         worst difference (ps); a vector with another number of crossings is an error

Any missing, short or garbled input is an error (exit 2), never a zero.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import accessbench as ab  # noqa: E402

CONTROL = ["pre_q", "wl_r", "rde_q", "wde_q", "wde_qn"] + \
          [f"a_t_{i}" for i in range(4)] + [f"a_f_{i}" for i in range(4)]
START = {"wde_qn": 1}        # reset levels that are not 0


class StandinError(Exception):
    pass


def parse_bits(text):
    try:
        bits = sorted({int(b) for b in text.split(",")})
    except ValueError:
        raise StandinError(f"data bits {text!r}: not numbers with commas") from None
    if not bits or not all(0 <= b < 16 for b in bits):
        raise StandinError(f"data bits {text!r}: each must be 0 to 15")
    return bits


def events(period, high, ops, bits):
    """[(net, direction, edge, t_edge_ns)] in time order: each step of each buffer input,
    with the clock edge that launches it (E0, F0 or E1) and that edge's PWL midpoint."""
    found = []
    data = {b: 0 for b in bits}
    for op in ops:
        if op.kind in ("reset", "idle"):
            continue
        if op.kind not in ("read", "write"):
            raise StandinError(f"the stand-in has no {op.kind} (reset within an access)")
        e0 = op.edge * period
        at = {"E0": e0, "F0": e0 + period * high / 100, "E1": e0 + period}
        nets = ["pre_q", "wl_r", "wde_q" if op.writes else "rde_q"]
        nets += [f"a_t_{i}" if op.addr >> i & 1 else f"a_f_{i}" for i in range(4)]
        steps = [(net, d) for net in nets for d in (+1, -1)]
        if op.writes:
            steps += [("wde_qn", -1), ("wde_qn", +1)]
            for b in bits:
                new = op.data >> b & 1
                if new != data[b]:
                    steps.append((f"d_q_{b}", +1 if new else -1))
                    data[b] = new
        for net, d in steps:
            edge = launch(net, d)
            found.append((net, d, edge, at[edge]))
    found.sort(key=lambda ev: (ev[3], ev[0]))
    return found


def _cross(time, wave, level, start, stop, direction):
    for t, d in ab.crossings(time, wave, level, start, stop):
        if d == direction:
            return t
    raise StandinError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.3f} V "
                       f"from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")


def measure(waves, vdd, period, high, ops, bits, prefix=""):
    """{(net, direction): [(delay_ns, slew_ns)]} of a run's waveforms."""
    time = waves.get("time")
    if not time:
        raise StandinError("the waveforms have no time")
    out = {}
    for net, direction, edge, t_edge in events(period, high, ops, bits):
        name = prefix + net
        if name not in waves:
            raise StandinError(f"the waveforms have no vector {name}")
        wave = waves[name]
        start, stop = t_edge * 1e-9, (t_edge + period) * 1e-9
        try:
            mid = _cross(time, wave, vdd / 2, start, stop, direction)
            lo = _cross(time, wave, 0.2 * vdd, start, stop, direction)
            hi = _cross(time, wave, 0.8 * vdd, start, stop, direction)
        except StandinError as error:
            raise StandinError(f"{net} after {edge} at {t_edge:g} ns: {error}") from None
        slew = hi - lo if direction > 0 else lo - hi
        if slew <= 0:
            raise StandinError(f"{net} after {edge} at {t_edge:g} ns: its 20-80 % time is {slew * 1e9:.4f} ns")
        out.setdefault((net, direction), []).append((mid * 1e9 - t_edge, slew * 1e9))
    return out


def launch(net, direction):
    """The edge that launches a step of net: E0 for a rise and E1 for a fall, but E0 both ways
    for the data (d_q), F0 for WL_EN's fall, and the other way round for WDE_N."""
    if net.startswith("d_q_"):
        return "E0"
    if net == "wl_r" and direction < 0:
        return "F0"
    if net == "wde_qn":
        return "E0" if direction < 0 else "E1"
    return "E0" if direction > 0 else "E1"


def table_text(measured, source):
    lines = [f"# The routed sequencer's buffer inputs, made by tools/standin.py (table_text) from {source};",
             "# do not edit. Columns: net, direction (rise/fall), launching edge, delay from the edge's",
             "# PWL midpoint to VDD/2 (ns, mean over the run's edges), 20-80 % time (ns, mean), edges,",
             "# spread of the delay over them (ps)."]
    for (net, direction), values in sorted(measured.items()):
        delays = [d for d, _ in values]
        slews = [s for _, s in values]
        lines.append(f"{net:8s} {'rise' if direction > 0 else 'fall'} {launch(net, direction)} "
                     f"{sum(delays) / len(delays):.4f} {sum(slews) / len(slews):.4f} "
                     f"{len(values)} {1000 * (max(delays) - min(delays)):.1f}")
    return "\n".join(lines) + "\n"


def parse_table(text):
    """{(net, direction): (delay_ns, slew_ns)} of a table's text."""
    table = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].split()
        if not line:
            continue
        try:
            net, word, edge, delay, slew = line[0], line[1], line[2], float(line[3]), float(line[4])
            if word not in ("rise", "fall") or len(line) != 7:
                raise ValueError
            direction = 1 if word == "rise" else -1
            if edge != launch(net, direction) or not 0 < delay < 5 or not 0 < slew < 2:
                raise ValueError
        except (ValueError, IndexError):
            raise StandinError(f"table line {number}: cannot read {raw.strip()!r}") from None
        if (net, direction) in table:
            raise StandinError(f"table line {number}: {net} {word} a second time")
        table[(net, direction)] = (delay, slew)
    if not table:
        raise StandinError("the table is empty")
    return table


PROBE_EDGES_NS = (1.0, 4.0)   # the probe's clock edges (PWL midpoints); D rises between
PROBE_D_NS = 2.5


def probe_delay(waves, vdd):
    """(delay_ns, slew_ns) of the probe's Q (vector pq) rising after its second clock edge."""
    time = waves.get("time")
    if not time or "pq" not in waves:
        raise StandinError("the waveforms have no probe output pq")
    start, stop = PROBE_EDGES_NS[1] * 1e-9, (PROBE_EDGES_NS[1] + 3) * 1e-9
    mid = _cross(time, waves["pq"], vdd / 2, start, stop, +1)
    slew = _cross(time, waves["pq"], 0.8 * vdd, start, stop, +1) - _cross(time, waves["pq"], 0.2 * vdd, start, stop, +1)
    return mid * 1e9 - PROBE_EDGES_NS[1], slew * 1e9


def _at(edge_ns, offset_ns):
    """A PWL time: the edge's midpoint plus an offset that scales with the launch factor kl."""
    return f"{{{edge_ns:.4f}e-9+kl*{offset_ns:.4f}e-9}}"


def stimulus(period, high, ops, table, bits):
    """SPICE lines: a PWL source from 0 to node q_NET for each buffer input, each step at its
    edge plus kl times its table delay (kl = 1 unless the deck alters it), the probe's clock
    and D (q_probe_ck, q_probe_d), and probe_tt, the probe's delay at tt (s; 0 where the table
    has none), for the deck's control block."""
    nets = CONTROL + [f"d_q_{b}" for b in bits]
    steps = {net: [] for net in nets}
    for net, direction, edge, t_edge in events(period, high, ops, bits):
        if (net, direction) not in table:
            raise StandinError(f"the table has no {net} {'rise' if direction > 0 else 'fall'}")
        delay, slew = table[(net, direction)]
        steps[net].append((t_edge, delay, slew / 0.6, direction))
    stop = ab.end_ns(period, ops)
    lines = [f"* the sequencer stand-in's sources, {len([op for op in ops if op.access])} accesses, "
             f"{stop:g} ns, made by tools/standin.py stim",
             ".param kl=1"]
    for net in nets:
        level = START.get(net, 0)
        points, last = ["0 " + ("{vdd}" if level else "0")], 0.0
        for t_edge, delay, width, direction in steps[net]:
            if (direction > 0) == bool(level):
                raise StandinError(f"{net} steps {'up' if direction > 0 else 'down'} from {level} at {t_edge + delay:.4f} ns")
            # the next step must start after this one ends, at kl = 1 and with room for kl up to 2
            if t_edge + 2 * (delay - width / 2) <= last:
                raise StandinError(f"{net}: steps overlap at {t_edge + delay:.4f} ns")
            last = t_edge + 2 * (delay + width / 2)
            old, level = level, 1 - level
            points += [f"{_at(t_edge, delay - width / 2)} {'{vdd}' if old else '0'}",
                       f"{_at(t_edge, delay + width / 2)} {'{vdd}' if level else '0'}"]
        lines.append(f"vq_{net} q_{net} 0 pwl({' '.join(points)})")
    a, b = PROBE_EDGES_NS
    e = ab.EDGE_NS / 2
    lines.append(f"vq_probe_ck q_probe_ck 0 pwl(0 0 {a - e:.2f}n 0 {a + e:.2f}n {{vdd}} {a + 1 - e:.2f}n {{vdd}} "
                 f"{a + 1 + e:.2f}n 0 {b - e:.2f}n 0 {b + e:.2f}n {{vdd}})")
    lines.append(f"vq_probe_d q_probe_d 0 pwl(0 0 {PROBE_D_NS - e:.2f}n 0 {PROBE_D_NS + e:.2f}n {{vdd}})")
    probe = table.get(("probe", 1), (0.0, 0.0))[0]
    lines.append(f".csparam probe_tt={probe:.4f}e-9")
    lines.append(f".param tstop={stop:g}n")
    return "\n".join(lines) + "\n"


def compare(waves_a, waves_b, names, vdd, start=0.0):
    """{name: worst |difference| (ps)} of the VDD/2 crossings of each vector after start (s),
    in order."""
    out = {}
    for name in names:
        got = []
        for waves in (waves_a, waves_b):
            if name not in waves or "time" not in waves:
                raise StandinError(f"a run has no vector {name}")
            time = waves["time"]
            got.append(ab.crossings(time, waves[name], vdd / 2, max(start, time[0]), time[-1]))
        if len(got[0]) != len(got[1]) or not got[0]:
            raise StandinError(f"{name} crosses VDD/2 {len(got[0])} times in one run and {len(got[1])} in the other")
        if any(da != db for (_, da), (_, db) in zip(*got)):
            raise StandinError(f"{name} crosses VDD/2 in another order in the two runs")
        out[name] = max(abs(ta - tb) for (ta, _), (tb, _) in zip(*got)) * 1e12
    return out


def read_seq(path):
    try:
        with open(path) as f:
            return ab.parse_seq(f.read())
    except OSError as error:
        raise StandinError(f"cannot read the sequence: {error}") from None


def read_table(path):
    try:
        with open(path) as f:
            return parse_table(f.read())
    except OSError as error:
        raise StandinError(f"cannot read the table: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="cmd", required=True)
    one = sub.add_parser("table", help="measure a routed run's buffer inputs")
    one.add_argument("seq")
    one.add_argument("waves")
    one.add_argument("out")
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--bits", default="0")
    one.add_argument("--prefix", default="xctrl.")
    two = sub.add_parser("stim", help="write the stand-in's sources of a sequence")
    two.add_argument("seq")
    two.add_argument("table")
    two.add_argument("out")
    two.add_argument("--bits", default="0")
    args = parser.parse_args(argv)
    try:
        period, high, ops = read_seq(args.seq)
        bits = parse_bits(args.bits)
        if args.cmd == "table":
            waves = ab.read_waves(args.waves)
            measured = measure(waves, args.vdd, period, high, ops, bits, args.prefix)
            missing = [n for n in CONTROL + [f"d_q_{b}" for b in bits]
                       if not any(k[0] == n for k in measured)]
            if missing:
                raise StandinError(f"the sequence never steps {', '.join(missing)}")
            text = table_text(measured, f"{os.path.basename(args.seq)} on the routed sequencer")
        else:
            text = stimulus(period, high, ops, read_table(args.table), bits)
        with open(args.out, "w") as f:
            f.write(text)
    except (StandinError, ab.BenchError, OSError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
