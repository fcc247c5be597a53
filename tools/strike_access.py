#!/usr/bin/env python3
"""The exposed window of an accessed word under a strike (design review DR-5): runs and record.

    strike_access.py run CORNER            signoff sim of benches/records.toml strike_access
    strike_access.py record OUT.md CORNER...

`run` runs the bench at one corner into build/strike_access/CORNER/ and writes
build/strike_access/CORNER.json: the exit status and the CPU seconds of the run (signoff and
ngspice, from the children's resource usage).

`record` reads, for each corner, the case lines that the deck printed in its run log,

    strike_access case node=X1 kind=read data=1 onset_ns=1.25 q_wrong=0 word_wrong=1

and its wordline and SAE times (`wl_rise_ns = ...`), and writes the record: per corner the
exposed window of each access kind (failing onsets x 0.25 ns, worst node and data state), the
earliest and latest failing onset over every node and state, and a table of failing onsets
against the wordline pulse and SAE. A corner whose run failed, or whose log is short or
garbled, is recorded as such and makes the command exit 1, after the record is written.
"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time

CONFIG = "benches/records.toml"
BENCH = "strike_access"
OUT_ROOT = "build/strike_access"
STEP_NS = 0.25
ONSETS = [round(k * STEP_NS, 2) for k in range(21)]
NODES = ["X1", "X2", "X3", "X4"]
KINDS = ["read", "write"]
TIMES = ["wl_rise_ns", "wl_fall_ns", "sae_rise_ns", "sae_fall_ns", "wlw_rise_ns", "wlw_fall_ns"]

CASE = re.compile(r"^strike_access case node=(X[1-4]) kind=(read|write) data=([01]) "
                  r"onset_ns=(\S+) q_wrong=([01]) word_wrong=([01])\s*$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def parse_log(text):
    """({(node, kind, data, onset): (q_wrong, word_wrong)}, {time name: ns}) of a run log.
    Every case of the grid must be there exactly once."""
    cases, times = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("strike_access case"):
            found = CASE.match(line)
            if not found:
                raise RecordError(f"cannot read case line {line!r}")
            node, kind, data, onset, qw, ww = found.groups()
            try:
                onset = round(float(onset), 2)
            except ValueError:
                raise RecordError(f"cannot read onset in {line!r}")
            if onset not in ONSETS:
                raise RecordError(f"onset {onset} ns is off the grid")
            key = (node, kind, int(data), onset)
            if key in cases:
                raise RecordError(f"case {key} printed twice")
            cases[key] = (int(qw), int(ww))
            continue
        found = FIGURE.match(line)
        if found and found.group(1) in TIMES:
            try:
                times[found.group(1)] = float(found.group(2))
            except ValueError:
                raise RecordError(f"cannot read {line!r}")
    want = {(n, k, d, o) for n in NODES for k in KINDS for d in (0, 1) for o in ONSETS}
    missing = want - set(cases)
    if missing:
        raise RecordError(f"{len(missing)} of {len(want)} cases missing, first {sorted(missing)[0]}")
    for name in TIMES:
        if name not in times:
            raise RecordError(f"no {name} in the log")
    # each after E0 of its access and within it, each pulse rising before it falls
    for rise, fall in (("wl_rise_ns", "wl_fall_ns"), ("sae_rise_ns", "sae_fall_ns"),
                       ("wlw_rise_ns", "wlw_fall_ns")):
        if not 0 < times[rise] < times[fall] < 20:
            raise RecordError(f"{rise} {times[rise]} and {fall} {times[fall]} are not a pulse after E0")
    return cases, times


def failing(cases, kind):
    """{(node, data): sorted failing onsets} of one access kind."""
    out = {}
    for (node, k, data, onset), (qw, ww) in cases.items():
        if k == kind:
            out.setdefault((node, data), [])
            if qw or ww:
                out[(node, data)].append(onset)
    return {key: sorted(v) for key, v in out.items()}


def window(cases, kind):
    """(window in ns, worst (node, data), earliest failing onset, latest): the window is the
    count of failing onsets x 0.25 ns of the worst node and data state (the first in node,
    data order among equals); earliest and latest over every node and state (None if none)."""
    fails = failing(cases, kind)
    if not fails:
        raise RecordError(f"no {kind} cases")
    worst = None
    for key in sorted(fails):
        if worst is None or len(fails[key]) > len(fails[worst]):
            worst = key
    every = [o for v in fails.values() for o in v]
    first = min(every) if every else None
    last = max(every) if every else None
    return len(fails[worst]) * STEP_NS, worst, first, last


def mark(onset, times, kind):
    """Where an onset falls against the wordline pulse and SAE of its access kind."""
    rise, fall = (times["wl_rise_ns"], times["wl_fall_ns"]) if kind == "read" else \
        (times["wlw_rise_ns"], times["wlw_fall_ns"])
    words = []
    if onset < rise:
        words.append("before WL")
    elif onset <= fall:
        words.append("WL high")
    else:
        words.append("after WL")
    if kind == "read":
        if times["sae_rise_ns"] <= onset <= times["sae_fall_ns"]:
            words.append("SAE high")
    return ", ".join(words)


def run(corner):
    os.makedirs(OUT_ROOT, exist_ok=True)
    folder = os.path.join(OUT_ROOT, corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", folder]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    result = {"corner": corner, "rc": done.returncode, "cpu_s": round(cpu, 1),
              "wall_s": round(time.time() - start, 1), "printed": done.stdout[-4000:],
              "command": " ".join(command)}
    with open(os.path.join(OUT_ROOT, corner + ".json"), "w") as f:
        json.dump(result, f, indent=1)
    print(done.stdout, end="")
    return done.returncode


def corner_section(corner, cases, times, cpu):
    lines = []
    lines.append(f"### {corner}")
    lines.append("")
    lines.append(f"Run: `signoff sim {CONFIG} {BENCH} --corner {corner}`, {cpu / 60:.1f} CPU minutes. "
                 f"Read: WL5 above VDD/2 from E0 + {times['wl_rise_ns']:.2f} to "
                 f"E0 + {times['wl_fall_ns']:.2f} ns, SAE from E0 + {times['sae_rise_ns']:.2f} to "
                 f"E0 + {times['sae_fall_ns']:.2f} ns. Write: WL5 from E0 + "
                 f"{times['wlw_rise_ns']:.2f} to E0 + {times['wlw_fall_ns']:.2f} ns.")
    lines.append("")
    lines.append("| Onset after E0 (ns) | against WL and SAE | read of 1 | read of 0 | write of 0 | write of 1 |")
    lines.append("|---|---|---|---|---|---|")
    cols = [("read", 1), ("read", 0), ("write", 0), ("write", 1)]
    for onset in ONSETS:
        cells = []
        for kind, data in cols:
            hit = []
            for node in NODES:
                qw, ww = cases[(node, kind, data, onset)]
                if qw or ww:
                    why = "+".join(w for w, f in (("Q", qw), ("word", ww)) if f)
                    hit.append(f"{node} ({why})")
            cells.append(", ".join(hit) if hit else ".")
        where = mark(onset, times, "read") + " / " + mark(onset, times, "write")
        lines.append(f"| {onset:.2f} | {where} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def record(out, corners):
    head = ["<!-- made by `make strike-access` (tools/strike_access.py record); do not edit -->",
            "# Strike on the accessed word: the exposed window (design review DR-5)",
            "",
            "500 fC (the strike bench's double exponential, 10 ps and 200 ps) on each storage node",
            "X1..X4 of word 5 while word 5 itself is read or written, onsets from E0 to E1 on a",
            "0.25 ns grid, both data states of each access kind (a read of 1 and of 0; a write of 0",
            "over 1 and of 1 over 0, the strike working against the data written). Each struck",
            "access is followed by an unstruck write that re-establishes the word. A case fails if",
            "Q of the read comes out wrong, the word flips (read) or is lost (write); every other",
            "word is checked at the end of each transient. The window of an access kind is the",
            "count of failing onsets x 0.25 ns of the worst node and data state; earliest and",
            "latest are over every node and state. Schematic, sequencer as the kit's cells, one",
            "column (benches/strike_access.sp). A record: it gates nothing.",
            "",
            "| Corner | read window (ns) | worst | read onsets failing | write window (ns) | worst | write onsets failing | other words flipped | CPU (min) |",
            "|---|---|---|---|---|---|---|---|---|"]
    body, bad = [], []
    for corner in corners:
        log = os.path.join(OUT_ROOT, corner, "spec", BENCH, corner, "run.log")
        meta = os.path.join(OUT_ROOT, corner + ".json")
        try:
            with open(meta) as f:
                info = json.load(f)
            with open(log) as f:
                text = f.read()
            cases, times = parse_log(text)
            if info.get("rc") != 0:
                raise RecordError(f"signoff sim exited {info.get('rc')}")
        except (OSError, ValueError, RecordError) as e:
            bad.append(corner)
            head.append(f"| {corner} | run failed: {e} | | | | | | | |")
            continue
        row = [corner]
        for kind in KINDS:
            win, worst, first, last = window(cases, kind)
            span = "none" if first is None else f"{first:.2f} to {last:.2f} ns"
            row += [f"{win:.2f}", f"{worst[0]}, data {worst[1]}" if win else "-", span]
        flips = sum(1 for line in text.splitlines() if "holds the wrong data at the end" in line)
        row += [str(flips), f"{info['cpu_s'] / 60:.1f}"]
        head.append("| " + " | ".join(row) + " |")
        body += corner_section(corner, cases, times, info["cpu_s"])
    lines = head + ["", "## Failing onsets, by corner",
                    "",
                    "A cell names the nodes whose strike at that onset failed, and how (Q: the read",
                    "came out wrong; word: the word flipped or the write was lost); a dot, none.",
                    ""] + body
    with open(out, "w") as f:
        f.write("\n".join(lines).rstrip("\n") + "\n")
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="what", required=True)
    p = sub.add_parser("run")
    p.add_argument("corner")
    p = sub.add_parser("record")
    p.add_argument("out")
    p.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    if args.what == "run":
        return 1 if run(args.corner) else 0
    bad = record(args.out, args.corners)
    if bad:
        print(f"strike_access: no record for {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
