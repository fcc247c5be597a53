#!/usr/bin/env python3
"""Records of the runs kept outside CI: the crossings of the specification's ranges, and the
watched corners of the design review (RM-1, RM-5, DR-7).

    sweeps.py crossings OUT.md [-j CORES]
    sweeps.py watched-run NAME          one run of the watched record (make watched, three at a time)
    sweeps.py watched OUT.md            the watched record, from the runs' folders

Each run is `signoff sim CONFIG BENCH --corner C [--at ...] [--samples N]`, in a folder of its
own under build/sweeps/. The record takes, from what signoff printed and left: the rows' worst
figures and status (spec/table.md), the bench's own figures from its summary line
(`BENCH CORNER ...: name=value, ...`), and, for the watched corners, every sample's value of the
row (spec/values.csv) against the watched target, or, for the read-disturb bench (no row), every
sample's figures from its run log. A run that fails, prints no summary or leaves no table is
recorded as such and makes the command exit 1, after the record is written: failures are kept,
never dropped.

crossings: each block's shortest bench once (nominal, or with the row's samples where a
sample costs seconds), at the crossings of process, supply and temperature that the ranges
allow beyond the five sign-off corners' own pairings.
watched: write_margin and bitline with 30 samples at fs and at ss, both 1.62 V, -40 C (fs: the
weak NMOS access devices against the strong PMOS pull-ups, the hardest write and the replica's
least swing); targets: write margin at least 300 mV, bitline differential at least 200 mV, worst
sample. And read_disturb with 30 samples at sf, 1.98 V, 85 C (the strong access devices against
the weak pull-ups): the highest excursion of a cell's two low nodes on one bitline in a read of
its word, beside the voltage at which those two nodes flip the cell, and the margin between them.
"""

import argparse
import concurrent.futures
import csv
import glob
import json
import os
import re
import subprocess
import sys
import tomllib

import records

CONFIG = "signoff/lessflip.toml"
# a bench whose row sits in a configuration of its own
BENCH_CONFIG = {"strike_busy": "signoff/strike_busy.toml"}


def config_of(bench):
    return BENCH_CONFIG.get(bench, CONFIG)

RECORDS = "benches/records.toml"
LIMITS = "signoff/lessflip.limits.toml"
OUT_ROOT = "build/sweeps"

# (name, corner, [--at settings]): the corner brings process (and res, cap); --at sets supply
# and temperature, both of them at every point, since a row's own `at` (write_margin and
# bitline_dv run at 1.62 V) would otherwise stand in for the corner's supply. The names are the
# process, supply and temperature that each run is made at. On the corners of
# signoff/lessflip.limits.toml (fs at 1.62 V, -40 C; sf at 1.98 V, 85 C; ss at 1.62 V, -40 C;
# ff at 1.98 V, 85 C): ss and ff at the pairings they had, fs and sf each at the three pairs
# beyond its own corner's.
CROSSINGS = [
    ("ss 1.62 V -40 C", "ss", ["vdd=1.62", "temp=-40"]),
    ("ff 1.62 V 85 C", "ff", ["vdd=1.62", "temp=85"]),
    ("ff 1.98 V -40 C", "ff", ["vdd=1.98", "temp=-40"]),
    ("fs 1.62 V 85 C", "fs", ["vdd=1.62", "temp=85"]),
    ("fs 1.98 V -40 C", "fs", ["vdd=1.98", "temp=-40"]),
    ("fs 1.98 V 85 C", "fs", ["vdd=1.98", "temp=85"]),
    ("sf 1.98 V -40 C", "sf", ["vdd=1.98", "temp=-40"]),
    ("sf 1.62 V 85 C", "sf", ["vdd=1.62", "temp=85"]),
    ("sf 1.62 V -40 C", "sf", ["vdd=1.62", "temp=-40"]),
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

SAMPLES = 30

# The watched runs: name (its folder under build/sweeps/), configuration, bench, corner, cores
# (signoff sim -j), and what the record takes of it: ("row", ROW, target in mV: a lower bound on
# every sample) or ("disturb",): the read-disturb figures of each sample's log. make watched runs
# the one-core runs three at a time, then read_disturb alone on three cores: three ngspice runs
# at a time throughout.
WATCHED = [
    ("watched_write_margin_fs", CONFIG, "write_margin", "fs", 1, ("row", "write_margin", 300.0)),
    ("watched_write_margin_ss", CONFIG, "write_margin", "ss", 1, ("row", "write_margin", 300.0)),
    ("watched_bitline_fs", CONFIG, "bitline", "fs", 1, ("row", "bitline_dv", 200.0)),
    ("watched_bitline_ss", CONFIG, "bitline", "ss", 1, ("row", "bitline_dv", 200.0)),
    ("watched_read_disturb_sf", RECORDS, "read_disturb", "sf", 3, ("disturb",)),
]

# What benches/read_disturb.sp prints for each sample, and how its margin is checked.
DISTURB_FIGURES = ["excursion_v", "vflip_v", "margin_mv", "flipped", "read_errors", "at_rest"]
MARGIN_TOLERANCE_MV = 0.01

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


def margin_mv(vflip_v, excursion_v):
    """The read-disturb margin: flip voltage less the highest low-node excursion, in mV (negative
    when the read drove its own cell's low nodes past the voltage that flips it)."""
    return 1000.0 * (vflip_v - excursion_v)


def parse_disturb(text, where="the log"):
    """{figure: value} of one read_disturb run log: every figure of DISTURB_FIGURES, flipped,
    read_errors and at_rest each 0 or 1, at_rest 1 (the flip voltage was swept with the column
    at rest), and the printed margin equal to the one computed here from the two voltages."""
    found = records.figures(text)
    missing = [n for n in DISTURB_FIGURES if n not in found]
    if missing:
        raise SweepError(f"{where} prints no {', '.join(missing)}")
    figs = {n: found[n] for n in DISTURB_FIGURES}
    for flag in ("flipped", "read_errors", "at_rest"):
        if figs[flag] not in (0.0, 1.0):
            raise SweepError(f"{where}: {flag} = {figs[flag]:g}, not 0 or 1")
    if figs["at_rest"] != 1.0:
        raise SweepError(f"{where}: the flip voltage was not swept with the column at rest (at_rest = 0)")
    for name in ("excursion_v", "vflip_v"):
        if not 0.0 <= figs[name] <= 5.0:
            raise SweepError(f"{where}: {name} = {figs[name]:g} V is not a node voltage")
    margin = margin_mv(figs["vflip_v"], figs["excursion_v"])
    if abs(margin - figs["margin_mv"]) > MARGIN_TOLERANCE_MV:
        raise SweepError(f"{where}: margin_mv = {figs['margin_mv']:g}, but the flip voltage less "
                         f"the excursion is {margin:g} mV")
    figs["margin_mv"] = margin
    return figs


SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


def disturb_samples(folder, bench, samples):
    """[(sample, figures)] of a read_disturb run folder (signoff sim --out), samples 1 to
    samples each exactly once, each from its run.log."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*"))):
        match = SAMPLE_FOLDER.search(os.path.basename(path))
        if not os.path.isdir(path) or not match:
            continue
        found[int(match.group(1))] = path
    if sorted(found) != list(range(1, samples + 1)):
        raise SweepError(f"{folder}: samples {sorted(found) or 'none'} of {bench}, not 1 to {samples}")
    result = []
    for number in range(1, samples + 1):
        log = os.path.join(found[number], "run.log")
        try:
            with open(log) as handle:
                text = handle.read()
        except OSError as error:
            raise SweepError(f"cannot read {log}: {error}") from None
        result.append((number, parse_disturb(text, log)))
    return result


def disturb_worst(samples):
    """The worst of the read-disturb samples: (sample of the least margin, its figures),
    the highest excursion, the lowest flip voltage, and how many flipped their cell or read
    wrong."""
    if not samples:
        raise SweepError("no samples")
    worst = min(samples, key=lambda item: item[1]["margin_mv"])
    return {"worst_sample": worst[0], "worst": worst[1],
            "max_excursion_v": max(f["excursion_v"] for _, f in samples),
            "min_vflip_v": min(f["vflip_v"] for _, f in samples),
            "flipped": sum(1 for _, f in samples if f["flipped"] == 1.0 or f["margin_mv"] < 0),
            "read_errors": sum(1 for _, f in samples if f["read_errors"] == 1.0)}


def corner_definitions(path=LIMITS):
    """'tt 1.8 V 27 C; ss 1.62 V -40 C; ...' of the corners in the limits file."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        return "; ".join(f"{c['name']} {c['vdd']:g} V {c['temp']:g} C" for c in corners)
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read the corners of {path}: {error}") from None


def run(bench, corner, at, samples, folder, cores=1):
    """Run one bench; (ok, text printed)."""
    command = ["signoff", "sim", config_of(bench), bench, "--corner", corner, "--out", folder, "-j", str(cores)]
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
             f"Runs made on the corners of {LIMITS} as they stood then: {corner_definitions()}.",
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
        command = f"signoff sim {config_of(bench)} {bench} --corner {corner}" + "".join(f" --at {a}" for a in at) + \
            f" --samples {0 if samples is None else samples}"
        lines.append(f"| {bench} ({blocks}) | {name} | {samples or 'nominal'} | {'; '.join(shown) or '-'} | "
                     f"{'; '.join(rows) or '-'} | `{command}` |")
    write(out, lines)
    return failed


def watched_job(name):
    for job in WATCHED:
        if job[0] == name:
            return job
    raise SweepError(f"no watched run {name}; they are {', '.join(j[0] for j in WATCHED)}")


def watched_command(name):
    _, config, bench, corner, cores, _ = watched_job(name)
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(SAMPLES),
            "--out", os.path.join(OUT_ROOT, name), "-j", str(cores)]


def watched_run(name):
    """One watched run, timed (tools/records.py: build/sweeps/NAME.json)."""
    return records.timed(os.path.join(OUT_ROOT, name + ".json"), watched_command(name))


def run_time(name):
    """'W wall, C CPU' of a watched run, and its exit status checked."""
    try:
        wall, cpu, command = records.timing(os.path.join(OUT_ROOT, name + ".json"))
    except records.RecordError as error:
        raise SweepError(str(error)) from None
    if command != " ".join(watched_command(name)):
        raise SweepError(f"{name}.json is of another command: {command}")
    return f"{records.minutes(wall)} wall, {records.minutes(cpu)} CPU"


def watched(out):
    rows, disturb, failed = [], [], 0
    for name, config, bench, corner, _, what in WATCHED:
        folder = os.path.join(OUT_ROOT, name)
        command = f"`signoff sim {config} {bench} --corner {corner} --samples {SAMPLES}`"
        try:
            times, timing_error = run_time(name), None
        except SweepError as error:
            times, timing_error = "-", error
        if what[0] == "row":
            row, target = what[1], what[2]
            try:
                if timing_error:
                    raise timing_error
                values = sample_values(os.path.join(folder, "spec", "values.csv"), row)
                if len(values) != SAMPLES:
                    raise SweepError(f"{len(values)} values of {row}, not {SAMPLES}")
                worst, under = below(values, target)
                status = "; ".join(s for *_, s in parse_table(os.path.join(folder, "spec", "table.md")))
                cells = f"{worst:.1f} mV | {under} of {len(values)} | {status}"
            except SweepError as error:
                failed += 1
                cells = f"FAILED: {error} | - | -"
            rows.append(f"| {row} | {corner} | at least {target:g} mV | {cells} | {command} | {times} |")
            continue
        try:
            if timing_error:
                raise timing_error
            samples = disturb_samples(folder, bench, SAMPLES)
            worst = disturb_worst(samples)
            w = worst["worst"]
            disturb += [f"At {corner}, {SAMPLES} samples ({command}, {times}): worst margin "
                        f"{w['margin_mv']:.1f} mV at sample {worst['worst_sample']} (excursion "
                        f"{w['excursion_v']:.4f} V, flip voltage {w['vflip_v']:.4f} V); highest "
                        f"excursion {worst['max_excursion_v']:.4f} V, lowest flip voltage "
                        f"{worst['min_vflip_v']:.4f} V; {worst['flipped']} of {SAMPLES} samples "
                        f"flipped their cell, {worst['read_errors']} read it wrong.",
                        "",
                        "| Sample | Excursion of X2, X4 | Flip voltage | Margin | Flipped | Read wrong |",
                        "|---|---|---|---|---|---|"]
            disturb += [f"| {n} | {f['excursion_v']:.4f} V | {f['vflip_v']:.4f} V | {f['margin_mv']:.1f} mV | "
                        f"{'yes' if f['flipped'] == 1.0 else 'no'} | {'yes' if f['read_errors'] == 1.0 else 'no'} |"
                        for n, f in samples]
        except SweepError as error:
            failed += 1
            disturb.append(f"At {corner} ({command}): FAILED: {error}")
    lines = ["<!-- Generated by `make watched` (tools/sweeps.py watched); do not edit. -->",
             "# Watched corners (design review RM-1, RM-5, DR-7)",
             "",
             f"Write margin and bitline differential at fs and ss, both 1.62 V, -40 C, {SAMPLES} mismatch",
             "samples each (signoff's fixed seeds), run by `make watched` outside CI. In this kit's models",
             "fs is the weak NMOS with the strong PMOS: the weak access devices against the strong",
             "pull-ups, the hardest write and the replica's least swing. write_margin is one cell, its",
             "schematic; bitline is the sequencer (the kit's cells, their layouts extracted), the decoder",
             "with the sense enable timer, and columns 13 to 15 with the drawn core in place as its",
             "extraction (signoff's status words read \"on the schematic\" while any block in the run is",
             "one). The targets are the plan's watched figures, not rows: a sample under its target is",
             "counted and kept here, never dropped. The rows' own limits (200 mV and 100 mV) and their",
             "30 samples run at tt in the whole run.",
             "",
             "| Figure | Corner | Target | Worst sample | Samples under target | Row status there | Run | Time |",
             "|---|---|---|---|---|---|---|---|"]
    lines += rows
    lines += ["",
              "## Read disturb at sf, 1.98 V, 85 C",
              "",
              "The strong NMOS access devices against the weak PMOS pull-ups. benches/read_disturb.sp,",
              "a record bench of benches/records.toml: the macro's read path with one column, all",
              "schematic (the routed sequencer as the kit's cells, the decoder's row driver, the",
              "column's precharge, write driver and sense amplifier); one read of word 0 holding 1,",
              "the first after reset, so BLB starts at the full supply. Excursion: the highest",
              "voltage of X2 or X4 (the cell's two low nodes, both on BLB) during the read. Flip",
              "voltage: the lower of the voltages, forced on X2 and X4 together with the column at",
              "rest, at which X1 and X3 fall through VDD/2 (a 400 ns ramp, which reads about 1.5 mV",
              "above a dc sweep); both from the same run, so from one draw of mismatch. Margin: flip",
              "voltage less excursion (negative: the read flips its cell). No target is set for it.",
              ""]
    lines += disturb
    write(out, lines)
    return failed


def write(out, lines):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["crossings", "watched", "watched-run"])
    parser.add_argument("out", help="the record (crossings, watched) or the run's name (watched-run)")
    parser.add_argument("-j", type=int, default=3, help="crossings: runs at a time (one core each)")
    args = parser.parse_args(argv)
    try:
        if args.what == "watched-run":
            return 1 if watched_run(watched_job(args.out)[0]) else 0
        failed = crossings(args.out, args.j) if args.what == "crossings" else watched(args.out)
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"sweeps: {failed} runs failed; they are in {args.out}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
