#!/usr/bin/env python3
"""Access sequences for the whole-macro benches of lessflip_sram.

One sequence file (benches/*.seq) says what the bench does, one line an operation:

    period_ns 5          clock period
    high_pct 50          clock high time, % of the period
    reset 2              RST_N low for 2 cycles, then one idle cycle
    write 0 a5c3         an access: 4 cycles
    read 0
    write_cut 4 1234     RST_N falls 1 ns after E0, inside the wordline pulse, for 2 cycles
    read_cut 2
    idle 1               cycles with CS low

`stim` writes the SPICE stimulus that the deck includes: a PWL source for each input with
100 ps edges, each driven into its pin through a kit buffer (a real source impedance).
CS is held high across back-to-back accesses, and A, D and WE change at F0 of each access to
the next access's values, so that an access that starts at E1, E2 or E3 would be seen. After
an access cut by reset, CS falls at F0 and rises half a period before the next access.

`check` reads the waveforms that the deck wrote (ngspice wrdata, one time column, vector
names on the first line) and prints, as `name = number`:
  errors            bits read that differ from the last word written (words cut by reset
                    are unknown until written again; reads cut by reset are not judged)
  order_violations  intervals in which an unselected wordline is above 10 % of VDD, a
                    wordline is above 10 % while PRE_N is low or after WDE fell in a write,
                    or a Q crosses VDD/2 during a write or between E0 and SAE of a read
  wl_pulse_ns       the shortest pulse of an addressed wordline above VDD/2, over the
                    accesses not cut by reset (the pulse that writes and builds dv)
  access_ns         worst, over reads that change Q from its value at E0, of the last Q
                    crossing of VDD/2 after SAE less the CLK crossing at E0 (with --access);
                    a run with a bit read wrong has no access time (an error, exit 2)
  en_margin_ns      where the waveforms hold the enable window of a sense amplifier
                    (vectors named ...xsa.en, or ...xsa_en inside an extracted cell;
                    required with --access): the least, over the reads and those
                    amplifiers, of SAE's fall through VDD/2 less the window's (EN's) first
                    fall after SAE rose; negative when the window is still open
                    as SAE falls. The window lets the latch drive Q and must close while the
                    latch still holds its decision.
With --words it also prints each word read, each order violation, and each access's own
wl_pulse_ns, access_ns (the reads that change Q) and en_margin_ns (each amplifier), the values
that the figures above take their worst over.
Any missing, short or garbled input is an error (exit 2), never a zero.
"""

import argparse
import os
import sys

EDGE_NS = 0.1          # input edges at the PWL sources
FIRST_EDGE_CYCLES = 2  # CLK's first rising edge, in periods from 0
CUT_DELAY_NS = 1.0     # RST_N falls this long after E0 in a cut access
SAMPLE_CYCLES = 2      # Q is judged this many cycles after E0 of a read


class BenchError(Exception):
    pass


class Op:
    def __init__(self, kind, cycles, addr=None, data=None):
        self.kind, self.cycles, self.addr, self.data = kind, cycles, addr, data
        self.edge = None  # index of its first rising edge (E0 for an access)

    @property
    def access(self):
        return self.kind in ("write", "read", "write_cut", "read_cut")

    @property
    def writes(self):
        return self.kind in ("write", "write_cut")


def parse_seq(text):
    """(period_ns, high_pct, [Op]) of a sequence file's text."""
    period, high, ops = None, None, []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.split("#")[0].split()
        if not line:
            continue
        word, args = line[0], line[1:]
        try:
            if word == "period_ns" and len(args) == 1:
                period = float(args[0])
            elif word == "high_pct" and len(args) == 1:
                high = float(args[0])
            elif word in ("reset", "idle") and len(args) == 1 and int(args[0]) > 0:
                ops.append(Op(word, int(args[0]) + (1 if word == "reset" else 0)))
            elif word in ("write", "write_cut") and len(args) == 2:
                ops.append(Op(word, 4, int(args[0]), int(args[1], 16)))
            elif word in ("read", "read_cut") and len(args) == 1:
                ops.append(Op(word, 4, int(args[0])))
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"line {number}: cannot read {raw.strip()!r}") from None
        if ops and ops[-1].addr is not None and not 0 <= ops[-1].addr < 16 or ops and ops[-1].data is not None and not 0 <= ops[-1].data < 1 << 16:
            raise BenchError(f"line {number}: address or data out of range: {raw.strip()!r}")
    if period is None or high is None or not ops:
        raise BenchError("a sequence needs period_ns, high_pct and at least one operation")
    if not 0 < period or not 40 <= high <= 60:
        raise BenchError("period_ns must be positive and high_pct within 40 to 60")
    if ops[0].kind != "reset":
        raise BenchError("a sequence starts with reset")
    edge = FIRST_EDGE_CYCLES
    for op in ops:
        op.edge, edge = edge, edge + op.cycles
    return period, high, ops


def end_ns(period, ops):
    return (ops[-1].edge + ops[-1].cycles + 1) * period


class Pwl:
    """A piecewise-linear level that steps with EDGE_NS edges."""

    def __init__(self, level):
        self.points, self.level = [(0.0, level)], level

    def set(self, t, level):
        if level != self.level:
            last = self.points[-1][0]
            if t < last + EDGE_NS:
                raise BenchError(f"two steps of one input closer than {EDGE_NS} ns at {t} ns")
            self.points += [(t, self.level), (t + EDGE_NS, level)]
            self.level = level

    def spice(self):
        return " ".join(f"{t:.6f}n {'{vdd}' if v else '0'}" for t, v in self.points)


def pin_levels(period, high, ops):
    """[(pin, Pwl)] of a sequence: the level of each input pin over time."""
    half, on = period / 2, period * high / 100
    stop = end_ns(period, ops)
    clk = Pwl(0)
    edge = 1
    while edge * period < stop:
        clk.set(edge * period - EDGE_NS / 2, 1)
        clk.set(edge * period + on - EDGE_NS / 2, 0)
        edge += 1
    rst, cs, we = Pwl(0), Pwl(0), Pwl(0)
    addr = [Pwl(0) for _ in range(4)]
    data = [Pwl(0) for _ in range(16)]

    def present(op, t):
        """Put op's inputs on the pins from time t."""
        we.set(t, 1 if op.writes else 0)
        for bit in range(4):
            addr[bit].set(t, op.addr >> bit & 1)
        for bit in range(16):
            data[bit].set(t, (op.data or 0) >> bit & 1 if op.writes else data[bit].level)

    accesses = [op for op in ops if op.access]
    for index, op in enumerate(ops):
        t0 = op.edge * period
        if op.kind == "reset":
            rst.set(max(t0 - half, 0.0), 0)
            rst.set((op.edge + op.cycles - 1) * period - half, 1)
            continue
        if not op.access:
            continue
        if cs.level == 0:
            present(op, t0 - half)
            cs.set(t0 - half, 1)
        following = ops[index + 1] if index + 1 < len(ops) else None
        # After an access cut by reset the sequencer is idle as soon as RST_N rises, and
        # would take a held CS as the next E0 early: CS falls at F0 and rises again half a
        # period before the next access, as after a last access.
        if following is not None and following.access and not op.kind.endswith("_cut"):
            present(following, t0 + half)  # changes across E1-E3, with CS still high
        else:
            cs.set(t0 + half, 0)
        if op.kind.endswith("_cut"):
            rst.set(t0 + CUT_DELAY_NS, 0)
            rst.set(t0 + CUT_DELAY_NS + 2 * period, 1)
    del accesses
    pins = [("clk", clk), ("rst_n", rst), ("cs", cs), ("we", we)]
    pins += [(f"a{bit}", addr[bit]) for bit in range(4)] + [(f"d{bit}", data[bit]) for bit in range(16)]
    return pins


def stimulus(period, high, ops):
    """The SPICE lines that drive the macro's inputs from a sequence."""
    stop = end_ns(period, ops)
    lines = [f"* stimulus of {len([op for op in ops if op.access])} accesses, {stop:g} ns, made by tools/accessbench.py stim"]
    for name, wave in pin_levels(period, high, ops):
        lines.append(f"vs_{name} s_{name} 0 pwl({wave.spice()})")
        # Each pin is driven by a kit buffer, so that it sees a real source impedance and edge.
        buffer = "sky130_fd_sc_hd__clkbuf_4" if name == "clk" else "sky130_fd_sc_hd__buf_2"
        lines.append(f"xs_{name} s_{name} 0 0 vdrv vdrv {name} {buffer}")
    lines.append(f".param tstop={stop:g}n")
    return "\n".join(lines) + "\n"


def read_waves(path):
    """{name: [values]} of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read the waveforms: {error}") from None
    if not header or header[0] != "time" or len(rows) < 10:
        raise BenchError(f"{path}: no waveforms (a header starting with 'time' and samples)")
    names = [name.lower().replace("v(", "").replace(")", "") for name in header]
    waves = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise BenchError(f"{path}: line {number} has {len(row)} columns, not {len(names)}")
        try:
            for name, value in zip(names, row):
                waves[name].append(float(value))
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numbers") from None
    return waves


def find(waves, short):
    """The wave whose name ends with short (xdut.wl3 for wl3)."""
    found = [name for name in waves if name == short or name.endswith("." + short)]
    if len(found) != 1:
        raise BenchError(f"the waveforms have {len(found)} vectors named {short}")
    return waves[found[0]]


def value_at(time, wave, t):
    """Linear interpolation of wave at t."""
    lo, hi = 0, len(time) - 1
    if not time[0] <= t <= time[-1]:
        raise BenchError(f"{t * 1e9:.3f} ns is outside the waveforms ({time[-1] * 1e9:.3f} ns long)")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if time[mid] <= t else (lo, mid)
    span = time[hi] - time[lo]
    return wave[lo] if span == 0 else wave[lo] + (wave[hi] - wave[lo]) * (t - time[lo]) / span


def crossings(time, wave, level, start, stop):
    """Times at which wave crosses level between start and stop, with the direction (+1 up)."""
    found = []
    for i in range(1, len(time)):
        if time[i] <= start or time[i - 1] >= stop:
            continue
        a, b = wave[i - 1] - level, wave[i] - level
        if (a < 0) != (b < 0):
            t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
            if start <= t <= stop:
                found.append((t, 1 if b >= 0 else -1))
    return found


def intervals(time, flags):
    """How many separate runs of true (or not None) samples the flags hold."""
    return len(starts(time, flags))


def starts(time, flags):
    """(time, flag) at the start of each run of true (or not None) samples."""
    found, inside = [], False
    for t, flag in zip(time, flags):
        if flag and not inside:
            found.append((t, flag))
        inside = bool(flag)
    return found


def read_times(time, clk, sae, q, mid, start, stop, period_s):
    """(E0, SAE, last, bit) of the read from start to stop (seconds): CLK's rising crossing of
    mid within a quarter period of start (E0), SAE's first rise through mid after start, the
    last crossing of mid by any Q wave between that rise and stop, and the index of the Q that
    made it (last and bit are None if no Q crossed). The access time is last less E0."""
    rises = [t for t, way in crossings(time, sae, mid, start, stop) if way > 0]
    edges = [t for t, way in crossings(time, clk, mid, start - 0.25 * period_s, start + 0.25 * period_s) if way > 0]
    if not rises or not edges:
        raise BenchError(f"the read at {start * 1e9:g} ns has no SAE rise or no CLK edge")
    ends = [(t, b) for b, wave in enumerate(q) for t, _ in crossings(time, wave, mid, rises[0], stop)]
    if not ends:
        return edges[0], rises[0], None, None
    last, bit = max(ends)
    return edges[0], rises[0], last, bit


def check(period, high, ops, waves, vdd, want_access=False, show=None, marks=None):
    """{figure: value} of a run's waveforms against its sequence. With want_access and a list
    as marks, each timed read's times from read_times are appended to it (for the plots)."""
    time = waves.get("time")
    if time is None:
        raise BenchError("the waveforms have no time")
    ns = 1e-9
    if time[-1] < (ops[-1].edge + ops[-1].cycles) * period * ns:
        raise BenchError(f"the run stops at {time[-1] / ns:.2f} ns, before the sequence ends")
    wl = [find(waves, f"wl{r}") for r in range(16)]
    q = [find(waves, f"q{b}") for b in range(16)]
    pre_n, wde, sae, clk = (find(waves, name) for name in ("pre_n", "wde", "sae", "clk"))
    lo, mid = 0.1 * vdd, 0.5 * vdd

    # The access that owns each sample: from its E0 to the next op's first edge.
    owner = [None] * len(time)
    spans = [(op.edge * period * ns, (op.edge + op.cycles) * period * ns, op) for op in ops if op.access]
    j = 0
    for i, t in enumerate(time):
        while j < len(spans) and t >= spans[j][1]:
            j += 1
        if j < len(spans) and spans[j][0] <= t < spans[j][1]:
            owner[i] = spans[j][2]

    violations = 0
    wde_fall = {}
    for start, stop, op in spans:
        if op.writes:
            falls = [t for t, way in crossings(time, wde, mid, start, stop) if way < 0]
            wde_fall[id(op)] = falls[0] if falls else stop
    for r in range(16):
        # why[i]: what is wrong with wordline r at sample i, or None
        why = [None] * len(time)
        for i, t in enumerate(time):
            if wl[r][i] <= lo:
                continue
            op = owner[i]
            if op is None or op.addr != r:
                why[i] = "unselected wordline high"
            elif pre_n[i] < mid:
                why[i] = "wordline high while precharge is on"
            elif op.writes and t > wde_fall[id(op)]:
                why[i] = "wordline high after WDE fell"
        # A wordline of an access cut by reset may fall late; an unselected one is still wrong.
        violations += intervals(time, why)
        if show:
            for t, reason in starts(time, why):
                show(f"order: WL{r} at {t / ns:.3f} ns: {reason}")
    for start, stop, op in spans:
        if op.kind.endswith("_cut"):
            continue
        if op.writes:
            window = (start, stop)
        else:
            rises = [t for t, way in crossings(time, sae, mid, start, stop) if way > 0]
            window = (start, rises[0] if rises else stop)
        for b, wave in enumerate(q):
            found = crossings(time, wave, mid, *window)
            violations += len(found)
            if show:
                for t, _ in found:
                    show(f"order: Q{b} crosses VDD/2 at {t / ns:.3f} ns, during the "
                         + ("write" if op.writes else "read before SAE") + f" at {start / ns:g} ns")

    # The shortest wordline pulse of the accesses that ran to their end: the addressed
    # wordline's first rise through VDD/2 after E0 to its next fall (0 if it never rose).
    shortest = None
    for start, stop, op in spans:
        if op.kind.endswith("_cut"):
            continue
        edges = crossings(time, wl[op.addr], mid, start, stop)
        rises = [t for t, way in edges if way > 0]
        falls = [t for t, way in edges if way < 0 and rises and t > rises[0]]
        width = 0.0 if not rises else ((falls[0] if falls else stop) - rises[0]) / ns
        shortest = width if shortest is None else min(shortest, width)
        if show:
            show(f"wl_pulse {op.kind} word {op.addr:2d} at {start / ns:6.1f} ns: {width:.4f} ns")

    memory = [None] * 16
    errors, reads, worst = 0, 0, None
    for start, stop, op in spans:
        if op.kind == "write":
            memory[op.addr] = op.data
        elif op.kind == "write_cut":
            memory[op.addr] = None
        elif op.kind == "read":
            word = 0
            for bit in range(16):
                word |= (value_at(time, q[bit], start + SAMPLE_CYCLES * period * ns) > mid) << bit
            if show:
                wrote = "unknown" if memory[op.addr] is None else f"{memory[op.addr]:04x}"
                show(f"read word {op.addr:2d} at {start / ns:6.1f} ns: {word:04x} (last written: {wrote})")
            if memory[op.addr] is not None:
                reads += 1
                errors += bin(word ^ memory[op.addr]).count("1")
            before = 0
            for bit in range(16):
                before |= (value_at(time, q[bit], start) > mid) << bit
            if want_access and word != before:
                edge, rise, last, bit = read_times(time, clk, sae, q, mid, start, stop, period * ns)
                if last is not None:
                    late = (last - edge) / ns
                    worst = late if worst is None else max(worst, late)
                    if show:
                        show(f"access read word {op.addr:2d} at {start / ns:6.1f} ns: {late:.4f} ns (Q{bit} last)")
                    if marks is not None:
                        marks.append({"op": op, "e0": edge, "sae": rise, "last": last, "bit": bit})
    margin = None
    # a schematic amplifier is ...xsa.en; one inside an extracted cell is flattened to ...xsa_en
    enables = [(name, waves[name]) for name in waves if name == "en" or name.endswith(("xsa.en", "xsa_en"))]
    if want_access and not enables:
        raise BenchError("the waveforms hold no sense amplifier enable window (...xsa.en or ...xsa_en)")
    if enables:
        for start, stop, op in spans:
            if op.kind != "read":
                continue
            edges = crossings(time, sae, mid, start, stop)
            rises = [t for t, way in edges if way > 0]
            falls = [t for t, way in edges if way < 0 and rises and t > rises[0]]
            if not rises or not falls:
                raise BenchError(f"the read at {start / ns:g} ns has no SAE pulse")
            for name, en in enables:
                closes = [t for t, way in crossings(time, en, mid, rises[0], stop) if way < 0]
                if not closes:
                    raise BenchError(f"the enable window of the read at {start / ns:g} ns never closes")
                late = (falls[0] - closes[0]) / ns
                margin = late if margin is None else min(margin, late)
                if show:
                    show(f"en_margin read word {op.addr:2d} at {start / ns:6.1f} ns: {late:.4f} ns ({name})")
    if reads == 0:
        raise BenchError("the sequence reads no known word")
    figures = {"errors": errors, "order_violations": violations, "reads": reads,
               "wl_pulse_ns": shortest}
    if want_access:
        if errors:
            raise BenchError(f"{errors} bits read wrong, so no access time")
        if worst is None:
            raise BenchError("no read changed Q, so no access time")
        figures["access_ns"] = worst
    if margin is not None:
        figures["en_margin_ns"] = margin
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("stim", help="write the stimulus of a sequence")
    one.add_argument("seq")
    one.add_argument("out")
    two = sub.add_parser("check", help="judge a run's waveforms against its sequence")
    two.add_argument("seq")
    two.add_argument("waves")
    two.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    two.add_argument("--access", action="store_true", help="print access_ns too")
    two.add_argument("--words", action="store_true",
                     help="print each word read, each order violation, and each access's wl_pulse_ns,"
                          " access_ns and en_margin_ns (the figures' worst is over these)")
    args = parser.parse_args(argv)
    try:
        with open(args.seq) as handle:
            period, high, ops = parse_seq(handle.read())
        if args.command == "stim":
            text = stimulus(period, high, ops)
            os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
            with open(args.out, "w") as handle:
                handle.write(text)
            return 0
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise BenchError("no supply: give --vdd or set SIGNOFF_VDD")
        for name, value in check(period, high, ops, read_waves(args.waves), vdd, args.access,
                                 print if args.words else None).items():
            print(f"{name} = {value:.6g}")
        return 0
    except (OSError, BenchError) as error:
        print(f"accessbench: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
