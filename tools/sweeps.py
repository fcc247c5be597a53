#!/usr/bin/env python3
"""Records of the runs kept outside CI: the crossings of the specification's ranges, and the
watched corners of the design review (DR-7).

    sweeps.py crossings OUT.md [-j CORES]
    sweeps.py watched OUT.md [-j CORES]

Each run is `signoff sim signoff/lessflip.toml BENCH --corner C [--at ...] [--samples N]`, in a
folder of its own under build/sweeps/. The record takes, from what signoff printed and left:
the rows' worst figures and status (spec/table.md), the bench's own figures from its summary
line (`BENCH CORNER ...: name=value, ...`), and, for the watched corners, every sample's value
of the row (spec/values.csv) against the watched target. A run that fails, prints no summary
or leaves no table is recorded as such and makes the command exit 1, after the record is
written: failures are kept, never dropped.

crossings: each block's shortest bench once (nominal, or with the row's samples where a
sample costs seconds), at the crossings of process, supply and temperature that the ranges
allow beyond the five sign-off corners' own pairings.
watched: write_margin and bitline with 30 samples at sf and ss, 1.62 V, -40 C; targets: write
margin at least 300 mV, bitline differential at least 200 mV, worst sample.
"""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys

CONFIG = "signoff/lessflip.toml"
OUT_ROOT = "build/sweeps"

# (name, corner, [--at settings]): the corner brings process, supply and temperature; --at
# moves supply or temperature to the other end of its range.
CROSSINGS = [
    ("ss 1.62 V -40 C", "ss", []),
    ("ff 1.62 V 85 C", "ff", ["vdd=1.62"]),
    ("ff 1.98 V -40 C", "ff", ["temp=-40"]),
    ("sf 1.62 V -40 C", "sf", []),
    ("sf 1.62 V 85 C", "sf", ["temp=85"]),
    ("fs 1.98 V -40 C", "fs", ["temp=-40"]),
    ("fs 1.98 V 85 C", "fs", []),
]

# bench: (blocks it is the shortest bench of, samples at a crossing (None: nominal), figures)
BLOCK_BENCHES = {
    "write_margin": ("dice_cell (write)", 30, ["margin_mv"]),
    "strike": ("dice_cell (hold, strike)", None, ["upsets", "settle_pct", "recovery_ns"]),
    "sa_offset": ("sense_amp (drawn, through its column)", None, ["offset_mv"]),
    "bitline": ("sequencer, predec2to4, row_driver, precharge, column read",
                None, ["dv_mv", "read_errors", "tsae_ns"]),
    "strike_busy": ("write_driver, column write and read under a strike",
                    None, ["errors", "droop_mv", "excursion_v"]),
}

WATCHED = [("sf", "write_margin", "write_margin", 300.0), ("ss", "write_margin", "write_margin", 300.0),
           ("sf", "bitline", "bitline_dv", 200.0), ("ss", "bitline", "bitline_dv", 200.0)]

SUMMARY = re.compile(r"^(\S+) (\S+)[^:]*: (.*)$")


class SweepError(Exception):
    pass


def parse_summary(text, bench):
    """{figure: value string} of the summary line that signoff sim prints for a bench."""
    for line in text.splitlines():
        found = SUMMARY.match(line.strip())
        if found and found.group(1) == bench:
            figures = {}
            for item in found.group(3).split(", "):
                name, sep, value = item.partition("=")
                if not sep or not name or not value:
                    raise SweepError(f"cannot read {item!r} in the summary of {bench}")
                figures[name.strip()] = value.strip()
            return figures
    raise SweepError(f"no summary line of {bench}")


def parse_table(path):
    """[(row text, worst, unit, where, status)] of signoff's spec/table.md."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip().startswith("|")]
    except OSError as error:
        raise SweepError(f"no table: {error}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise SweepError(f"{path}: not a signoff table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise SweepError(f"{path}: cannot read {line!r}")
        rows.append((cells[0], cells[2], cells[3], cells[4], cells[7]))
    return rows


def sample_values(path, row):
    """Every value of a row in signoff's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            found = [float(rec["value"]) for rec in csv.DictReader(handle) if rec.get("row") == row]
    except (OSError, KeyError, ValueError) as error:
        raise SweepError(f"{path}: cannot read the values of {row}: {error}") from None
    if not found:
        raise SweepError(f"{path}: no value of {row}")
    return found


def below(values, target):
    """(worst = least value, how many are below target) of a row that has a lower bound."""
    if not values:
        raise SweepError("no values")
    return min(values), sum(1 for v in values if v < target)


def run(bench, corner, at, samples, folder, cores=1):
    """Run one bench; (ok, text printed)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder, "-j", str(cores)]
    for setting in at:
        command += ["--at", setting]
    # nominal devices: --samples 0 (without it, a row with samples would run all of them)
    command += ["--samples", str(0 if samples is None else samples)]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode == 0, done.stdout + done.stderr


def slug(*words):
    return re.sub(r"[^a-z0-9]+", "_", " ".join(words).lower()).strip("_")


def crossings(out, cores):
    jobs = []
    for bench, (blocks, samples, names) in BLOCK_BENCHES.items():
        for name, corner, at in CROSSINGS:
            jobs.append((bench, blocks, samples, names, name, corner, at, os.path.join(OUT_ROOT, slug(bench, name))))
    with concurrent.futures.ThreadPoolExecutor(cores) as pool:
        results = list(pool.map(lambda j: run(j[0], j[5], j[6], j[2], j[7]), jobs))
    lines = ["<!-- Generated by `make crossings` (tools/sweeps.py crossings); do not edit. -->",
             "# Crossings of the specification's ranges",
             "",
             "Each block's shortest bench, once, at the crossings of process, supply and temperature",
             "that the ranges allow beyond the sign-off corners' own pairings, run by `make crossings`",
             "outside CI. strike, sa_offset and bitline simulate the drawn core as its extraction",
             "(signoff's status words read \"on the schematic\" while any block in the run is one);",
             "write_margin and strike_busy are the schematic; the sequencer is the kit's cells",
             "extracted from their layouts. Nominal devices unless samples are named.",
             "The macro holds no resistor or capacitor of the kit, only estimated wire loads, so the",
             "corners' res and cap settings bear on nothing here; where passives would meet",
             "transistors (none in this design) they would be crossed too.",
             "",
             "| Bench (blocks) | Crossing | Samples | Figures | Rows (worst, status) | Run |",
             "|---|---|---|---|---|---|"]
    failed = 0
    for (bench, blocks, samples, names, name, corner, at, folder), (ok, text) in zip(jobs, results):
        shown, rows = [], []
        try:
            figures = parse_summary(text, bench)
            shown = [f"{n} = {figures[n]}" for n in names if n in figures]
            missing = [n for n in names if n not in figures]
            if missing:
                raise SweepError(f"no figure {', '.join(missing)}")
            rows = [f"{worst} {unit} ({status})" for _, worst, unit, _, status in
                    parse_table(os.path.join(folder, "spec", "table.md"))]
            if not ok:
                raise SweepError("signoff sim exited non-zero")
        except SweepError as error:
            failed += 1
            shown.append(f"FAILED: {error}")
        command = f"signoff sim {CONFIG} {bench} --corner {corner}" + "".join(f" --at {a}" for a in at) + \
            f" --samples {0 if samples is None else samples}"
        lines.append(f"| {bench} ({blocks}) | {name} | {samples or 'nominal'} | {'; '.join(shown) or '-'} | "
                     f"{'; '.join(rows) or '-'} | `{command}` |")
    write(out, lines)
    return failed


def watched(out, cores):
    jobs = [(corner, bench, row, target, os.path.join(OUT_ROOT, slug("watched", bench, corner)))
            for corner, bench, row, target in WATCHED]
    with concurrent.futures.ThreadPoolExecutor(cores) as pool:
        # each job runs its 30 samples on two cores
        results = list(pool.map(lambda j: run(j[1], j[0], [], 30, j[4], 2), jobs))
    lines = ["<!-- Generated by `make watched` (tools/sweeps.py watched); do not edit. -->",
             "# Watched corners (design review DR-7)",
             "",
             "Write margin and bitline differential at sf and ss, 1.62 V, -40 C, 30 mismatch samples",
             "each (signoff's fixed seeds), run by `make watched` outside CI: write_margin on the cell's",
             "schematic, bitline with the drawn core as its extraction (signoff's status words read",
             "\"on the schematic\" while any block in the run is one). The",
             "targets are the plan's watched figures, not rows: a sample under its target is counted",
             "and kept here, never dropped. The rows' own limits (200 mV and 100 mV) stand at tt.",
             "",
             "| Figure | Corner | Target | Worst sample | Samples under target | Row status there | Run |",
             "|---|---|---|---|---|---|---|"]
    failed = 0
    for (corner, bench, row, target, folder), (ok, text) in zip(jobs, results):
        try:
            if not ok:
                raise SweepError("signoff sim exited non-zero")
            values = sample_values(os.path.join(folder, "spec", "values.csv"), row)
            worst, under = below(values, target)
            status = "; ".join(s for *_, s in parse_table(os.path.join(folder, "spec", "table.md")))
            cells = f"{worst:.1f} mV | {under} of {len(values)} | {status}"
        except SweepError as error:
            failed += 1
            cells = f"FAILED: {error} | - | -"
        lines.append(f"| {row} | {corner} | at least {target:g} mV | {cells} | "
                     f"`signoff sim {CONFIG} {bench} --corner {corner} --samples 30` |")
    write(out, lines)
    return failed


def write(out, lines):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["crossings", "watched"])
    parser.add_argument("out")
    parser.add_argument("-j", type=int, default=3, help="runs at a time (one core each)")
    args = parser.parse_args(argv)
    failed = crossings(args.out, args.j) if args.what == "crossings" else watched(args.out, args.j)
    if failed:
        print(f"sweeps: {failed} runs failed; they are in {args.out}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
