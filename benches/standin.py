#!/usr/bin/env python3
"""standin: the sequencer's stand-in against the routed sequencer, on one column's read path.

A command bench of signoff. The slice benches (bitline, strike_busy) drive their read path
from spice/sequencer_standin.spice: the routed sequencer's output buffers, whose inputs are
PWL sources placed from spice/sequencer_standin_timing.txt (tools/standin.py). This bench
simulates benches/standin.seq (reset, reads and writes each way) twice on the read path of
strike_busy (spice/read_path.spice, read_path_column, with the rest of the two words used):

  routed   driven by the routed sequencer (build/ctrl/lessflip_ctrl.spice, kit cells) from
           kit buffers on its pins
  standin  driven by the stand-in, its sources from the committed table

and prints, in ps:
  table_dev_ps   the worst difference between the routed run's buffer-input delays and the
                 table's (the table is the routed sequencer's at tt: a change of the sequencer
                 that leaves the table behind shows here; the table's probe line is the
                 stand-in's own and is not compared)
  output_dev_ps  the worst difference of a VDD/2 crossing between the two runs from the
                 second access on, over the sequencer's outputs (PRE_N, WL_EN, RDE, WDE,
                 WDE_N, AR, AR_N, DR[0]) and what the read path makes of them (the two
                 wordlines, SAE, Q)
  sae_dev_ps     the same over SAE alone
It also writes the run's own table (sequencer_standin_timing.txt in its folder): the routed
run's buffer-input delays and the delay of the stand-in's probe (spice/sequencer_standin.spice),
by which a deck at another corner scales the table's delays.
At a corner other than tt the stand-in keeps tt's launch, and the figures show how far that
moves the read path's edges. Any failed simulation, missing file or unparsed result exits 1.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import accessbench as ab  # noqa: E402
import standin as si  # noqa: E402

SEQ = os.path.join(ROOT, "benches", "standin.seq")
TABLE = os.path.join(ROOT, "spice", "sequencer_standin_timing.txt")
OPTIONS = ".option method=trap klu bypass=1"
OUTPUTS = ["pre_n", "wl_en", "rde", "wde", "wde_n", "ar0", "ar1", "ar2", "ar3",
           "arn0", "arn1", "arn2", "arn3", "dr0", "wl15", "wl0", "sae", "q"]
CTRL_PINS = ("clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 "
             "ar3 ar2 ar1 ar0 arn3 arn2 arn1 arn0 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 "
             "dr5 dr4 dr3 dr2 dr1 dr0 wl_en pre_n wde wde_n rde vdd 0 lessflip_ctrl")
WLS = " ".join(f"wl{i}" for i in range(16))


class BenchError(Exception):
    pass


def inc(path):
    return f'.include "{path}"'


def deck(title, driver, stim, saved):
    lines = [title, inc(os.environ["SIGNOFF_HEADER"]), inc(os.environ["SIGNOFF_NETLIST"])]
    lines += [inc(f"{ROOT}/build/ctrl/lessflip_ctrl.spice"), inc(f"{ROOT}/spice/sequencer_standin.spice"),
              inc(f"{ROOT}/spice/wire_loads.spice"), inc(f"{ROOT}/spice/decoder.spice"),
              inc(f"{ROOT}/spice/column.spice"), inc(f"{ROOT}/spice/read_path.spice"),
              "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}",
              "* the read path first, then what drives it (mismatch draws in netlist order)",
              f"xrp ar0 ar1 ar2 ar3 arn0 arn1 arn2 arn3 wl_en pre_n rde wde wde_n dr0 sae q bl blb {WLS} vdd 0 read_path_column",
              "xr15 wl15 vdd 0 word_rest15", "xr0 wl0 vdd 0 word_rest15", inc(stim)] + driver
    # word 15 holds 1, word 0 holds 0, the others alternate
    for w in range(16):
        one = w == 15 or (w not in (0, 15) and w % 2)
        hi, lo = ("{vdd}", "0") if one else ("0", "{vdd}")
        lines.append(f".ic v(xrp.xc.xc{w}.x1)={hi} v(xrp.xc.xc{w}.x3)={hi} "
                     f"v(xrp.xc.xc{w}.x2)={lo} v(xrp.xc.xc{w}.x4)={lo}")
    vectors = " ".join(f"v({n})" for n in saved)
    lines += [OPTIONS, ".tran 0.5n {tstop}", ".control", "set num_threads=1", f"save {vectors}", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(text)
    with open(path + ".log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(path + ".log") as log:
        text = log.read()
    if done.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        bad = [l for l in text.splitlines() if "error" in l.lower()][:3]
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {bad}")
    return ab.read_waves(os.path.join(folder, "waves.txt"))


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(var):
            raise BenchError(f"{var} is not set (run through signoff)")
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    period, high, ops = si.read_seq(SEQ)

    routed_dir, standin_dir = os.path.join(folder, "routed"), os.path.join(folder, "standin")
    os.makedirs(routed_dir, exist_ok=True)
    os.makedirs(standin_dir, exist_ok=True)
    pins = os.path.join(routed_dir, "pins.spice")
    with open(pins, "w") as f:
        f.write(ab.stimulus(period, high, ops))
    inputs = [f"xctrl.{n}" for n in si.CONTROL + ["d_q_0"]]
    routed = ngspice(routed_dir, "routed.sp",
                     deck("standin: the read path driven by the routed sequencer",
                          [f"xctrl {CTRL_PINS}"], pins, OUTPUTS + inputs))

    measured = si.measure(routed, vdd, period, high, ops, [0], "xctrl.")
    table = si.read_table(TABLE)

    sources = os.path.join(standin_dir, "sources.spice")
    with open(sources, "w") as f:
        f.write(si.stimulus(period, high, ops, table, [0]))
    ports = " ".join(f"q_{n}" for n in si.CONTROL)
    driver = [f"xsq {ports} ar0 ar1 ar2 ar3 arn0 arn1 arn2 arn3 wl_en pre_n wde wde_n rde vdd 0 sequencer_standin",
              "xsq_dr0 q_d_q_0 dr0 vdd 0 sequencer_standin_dr cw=0.72f"]
    standin = ngspice(standin_dir, "standin.sp",
                      deck("standin: the read path driven by the sequencer's stand-in", driver, sources, OUTPUTS))

    # the probe alone, as a deck that scales by it measures it (a transient of 6 ns at most 20 ps
    # a step: at this bench's 0.5 ns the probe's delay reads 35 ps long at tt)
    probe_dir = os.path.join(folder, "probe")
    probe = ngspice(probe_dir, "probe.sp", "\n".join([
        "standin: the stand-in's probe alone", inc(os.environ["SIGNOFF_HEADER"]),
        inc(os.environ["SIGNOFF_NETLIST"]), inc(f"{ROOT}/spice/sequencer_standin.spice"), inc(sources),
        "vdd vdd 0 {vdd}", "xprobe q_probe_ck q_probe_d pq vdd 0 sequencer_standin_probe", OPTIONS,
        ".control", "set num_threads=1", "save v(pq)", "tran 0.02n 6n", "set wr_singlescale",
        "set wr_vecnames", "wrdata waves.txt v(pq)", ".endc", ".end"]) + "\n")

    # this run's table, the routed run's buffer inputs and the probe's delay, written whole
    # before any comparison (the committed table is this file of a run at tt)
    measured[("probe", 1)] = [si.probe_delay(probe, vdd)]
    with open(os.path.join(folder, "sequencer_standin_timing.txt"), "w") as f:
        f.write(si.table_text(measured, "benches/standin.py, benches/standin.seq on the routed "
                                        "sequencer, and the stand-in's probe"))

    table_dev = 0.0
    for key, values in measured.items():
        if key[0] == "probe":
            continue
        if key not in table:
            raise BenchError(f"the table has no {key[0]} {'rise' if key[1] > 0 else 'fall'}")
        for delay, _ in values:
            table_dev = max(table_dev, abs(delay - table[key][0]) * 1000)
    # from the second access's E0: the routed sequencer's first access follows its reset from
    # an unknown state, and Q's state before the first read is the operating point's
    second = [op for op in ops if op.access][1].edge * period * 1e-9
    devs = si.compare(routed, standin, OUTPUTS, vdd, second)
    for name in OUTPUTS:
        print(f"{name}: {devs[name]:.1f} ps", file=sys.stderr)
    print(f"table_dev_ps = {table_dev:.2f}")
    print(f"output_dev_ps = {max(devs.values()):.2f}")
    print(f"sae_dev_ps = {devs['sae']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, si.StandinError, ab.BenchError, OSError) as error:
        print(f"standin: {error}", file=sys.stderr)
        sys.exit(1)
