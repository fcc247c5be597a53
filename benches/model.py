#!/usr/bin/env python3
"""model: the timed SystemVerilog model of lessflip_sram against the transistors, read access.

A command bench of signoff. At each corner it simulates, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (cells: the leaves, the drawn core as its extraction, the kit's cells as their
layouts extracted):

  block A  the sequencer (build/ctrl/lessflip_ctrl.spice, kit cells) with the decoder and its
           sense enable timer (the replica bitline that fires SAE) and, on the control lines,
           the next stage of all sixteen columns (precharge, write driver and sense amplifier
           on bitlines of the column's capacitance, with the cells of the two words read, and
           each column's own wiring of its control lines, the drawn column's) and the lines'
           wire loads; reset and two reads at the clock of benches/read.seq (55 % high time),
           its inputs through kit buffers. It gives the clock's delays to the pin, its high
           time there (E0 to F0) and E0 to SAE.
  block B  the drawn column in its array: columns 13 to 15 as spice/array_core.spice has them
           (the drawn core and the schematic cells below it), thirteen more cells on each
           wordline read, and on SAE, PRE_N, WDE and WDE_N the other thirteen columns'
           periphery. The decoder's inputs and PRE_N come from kit buffers (buf_2 for the
           address rails and RDE, buf_8 as in the sequencer for WL_EN and PRE_N) at the times
           block A measured (RDE at PRE_N's: it only gates SAE, and is up long before the
           replica fires), and the decoder's own timer fires SAE; words 0 and 15 hold
           opposite data (.ic) and are read in turn, so
           Q rises in one read and falls in the next. It gives SAE to the latch decision, SAE
           to the opening of the Q window (EN), and from the later of the two to Q at 10 fF.

then runs the model (model/lessflip_sram_model.sv, with the sequencer's RTL and the kit's
functional cell models) in Icarus with those delays on benches/read.seq's stimulus, the clock's
edges moved by the pin delays of block A; and simulates the transistor read: the whole macro
with the drawn core in place (spice/lessflip_sram_core.spice, benches/macro_tb.spice), as the
read bench does, judged by tools/accessbench.py check --access.

Printed (ns unless named): t_high_ns, t_e0_sae_ns, t_sae_dec_ns, t_sae_en_ns, t_q_rise_ns,
t_q_fall_ns (the model's parameters), model_access_ns (model), access_ns (transistors) and
access_err_pct, 100 |model - transistors| / transistors (the row model_access_error).
Any failed simulation, missing file or unparsed result exits 1.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import accessbench as ab  # noqa: E402
import model_timing as mt  # noqa: E402

SEQ = os.path.join(ROOT, "benches", "read.seq")
KITV = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                    "sky130_fd_sc_hd", "verilog")
NGSPICE_OPTIONS = ".option method=trap klu reltol=1e-3 bypass=1"
# threads of blocks A and B, as the whole-macro runs (benches/macro_io.spice)
THREADS = 4


class BenchError(Exception):
    pass


def inc(path):
    return f'.include "{path}"'


def header():
    return [inc(os.environ["SIGNOFF_HEADER"]), inc(os.environ["SIGNOFF_NETLIST"])]


CTRL_PINS = ("clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 "
             "ar3 ar2 ar1 ar0 arn3 arn2 arn1 arn0 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 "
             "dr5 dr4 dr3 dr2 dr1 dr0 wl_en pre_n wde wde_n rde vdd 0 lessflip_ctrl")
WLS = " ".join(f"wl{i}" for i in range(16))
ADDR_WIRES = ["car0 ar0 0 8f", "carn0 arn0 0 8f", "car1 ar1 0 8f", "carn1 arn1 0 8f",
              "car2 ar2 0 8f", "carn2 arn2 0 8f", "car3 ar3 0 8f", "carn3 arn3 0 8f",
              "cwlen wl_en 0 10f", "crde rde 0 20f"]


def periphery(tag, dr):
    """One column's periphery on bitlines of the column's capacitance (no cells): the next
    stage that the control lines drive, with the column's own wiring of its control lines and
    output (spice/wire_loads.spice, the drawn column's)."""
    return [f"xpre_{tag} pre_n bl_{tag} blb_{tag} vdd precharge",
            f"xwd_{tag} {dr} wde wde_n bl_{tag} blb_{tag} vdd 0 write_driver",
            f"xsa_{tag} bl_{tag} blb_{tag} sae q_{tag} vdd 0 sense_amp",
            f"cbl_{tag} bl_{tag} 0 {{16*cbl_cell}}", f"cblb_{tag} blb_{tag} 0 {{16*cblb_cell}}",
            f"cq_{tag} q_{tag} 0 10f",
            f"xcw_{tag} pre_n wde wde_n {dr} sae q_{tag} 0 column_wires"]


def block_a_sequence(period, high):
    """Block A's own sequence: reset, then reads of words 0 and 15 at the read's clock."""
    return f"period_ns {period:g}\nhigh_pct {high:g}\nreset 2\nread 0\nread 15\n"


def block_a(stim):
    lines = ["model block A: the sequencer, the decoder and its sense enable timer with their loads, clock to SAE"] + header()
    lines += [inc(f"{ROOT}/build/ctrl/lessflip_ctrl.spice"), inc(f"{ROOT}/spice/wire_loads.spice"),
              inc(f"{ROOT}/spice/decoder.spice"), inc(stim),
              "vdd vdd 0 {vdd}", "* the input drivers have a supply of their own", "vdrv vdrv 0 {vdd}",
              f"xctrl {CTRL_PINS}",
              f"xdec ar0 ar1 ar2 ar3 arn0 arn1 arn2 arn3 wl_en pre_n rde {WLS} sae vdd 0 decoder",
              f"xwires {WLS} pre_n wde wde_n sae 0 array_wires"] + ADDR_WIRES
    lines += ["* every column's periphery, with the cells of the two words read (words 0 and 15,",
              "* opposite data), so that each sense amplifier resolves a real differential"]
    for col in range(16):
        lines += periphery(f"c{col}", f"dr{col}")
        lines += [f"xw0_c{col} bl_c{col} blb_c{col} wl0 vdd 0 dice_cell",
                  f"xw15_c{col} bl_c{col} blb_c{col} wl15 vdd 0 dice_cell",
                  f".ic v(xw0_c{col}.x1)=0 v(xw0_c{col}.x3)=0 v(xw0_c{col}.x2)={{vdd}} v(xw0_c{col}.x4)={{vdd}}",
                  f".ic v(xw15_c{col}.x1)={{vdd}} v(xw15_c{col}.x3)={{vdd}} v(xw15_c{col}.x2)=0 v(xw15_c{col}.x4)=0"]
    lines += [NGSPICE_OPTIONS, ".tran 0.5n {tstop}", ".control", f"set num_threads={THREADS}",
              "save v(clk) v(sae) v(pre_n) v(wl_en) v(ar0) v(arn0)", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata block_a.txt v(clk) v(sae) v(pre_n) v(wl_en) v(ar0) v(arn0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Block B's reads: E0 of read k at (1 + 4k) periods; word 0 (opposite data) first, then 15,
# then 0: Q rises in the second read and falls in the third.
B_READS = [0, 15, 0]
B_FIRST_EDGE = 1


def pwl(points):
    """PWL text of [(t_ns, level 0/1)] steps with 0.1 ns edges, from 0 at t = 0."""
    out, level = ["0 0"], 0
    for t, new in points:
        if new != level:
            out += [f"{t - 0.05:.4f}n {'{vdd}' if level else '0'}",
                    f"{t + 0.05:.4f}n {'{vdd}' if new else '0'}"]
            level = new
    return "pwl(" + " ".join(out) + ")"


def core_sep():
    """How the core's inner nets are named: xc21_x1 in its extraction, xc21.x1 in its schematic."""
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        text = f.read()
    start = text.lower().find(".subckt core ")
    if start < 0:
        raise BenchError("no subcircuit core in the netlist")
    body = text[start:text.lower().find(".ends", start)]
    if "xc21_x1" in body:
        return "_"
    if "\nxc21 " in body:
        return "."
    raise BenchError("cannot find the core's cell xc21 in its netlist")


def block_b(a, period, sep):
    """The column deck; a: block A's delays (ns); sep: the core's name separator."""
    high = a["t_high_ns"]
    steps = {k: [] for k in ("wlen", "pre", "rde", "ar0", "arn0", "ar1", "arn1", "ar2", "arn2",
                             "ar3", "arn3")}
    for k, word in enumerate(B_READS):
        e0 = (B_FIRST_EDGE + 4 * k) * period
        f0, e1 = e0 + high, e0 + period
        steps["wlen"] += [(e0 + a["e0_wlen_ns"], 1), (f0 + a["f0_wlen_ns"], 0)]
        steps["pre"] += [(e0 + a["e0_pre_ns"], 1), (e1 + a["e1_pre_ns"], 0)]
        steps["rde"] += [(e0 + a["e0_pre_ns"], 1), (e1 + a["e1_pre_ns"], 0)]
        for bit in range(4):
            rail = f"ar{bit}" if word >> bit & 1 else f"arn{bit}"
            steps[rail] += [(e0 + a["e0_ar_ns"], 1), (e1 + a["e1_pre_ns"], 0)]
    stop = (B_FIRST_EDGE + 4 * len(B_READS)) * period
    lines = ["model block B: the drawn column read, SAE to Q"] + header()
    lines += [inc(f"{ROOT}/spice/wire_loads.spice"), inc(f"{ROOT}/spice/decoder.spice"),
              inc(f"{ROOT}/spice/column.spice"),
              "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}",
              "* the decoder's inputs, PRE_N and RDE from kit buffers, at block A's times"]
    for name, pts in steps.items():
        node = {"wlen": "wl_en", "pre": "pre_n"}.get(name, name)
        cell = "sky130_fd_sc_hd__buf_8" if name in ("wlen", "pre") else "sky130_fd_sc_hd__buf_2"
        lines += [f"vs_{name} s_{name} 0 {pwl(pts)}", f"xs_{name} s_{name} 0 0 vdrv vdrv {node} {cell}"]
    lines += ["* write drivers off, data 0, through kit buffers",
              "vs_low s_low 0 0", "vs_high s_high 0 {vdd}",
              "xs_wde s_low 0 0 vdrv vdrv wde sky130_fd_sc_hd__buf_8",
              "xs_wden s_high 0 0 vdrv vdrv wde_n sky130_fd_sc_hd__buf_8",
              "xs_dr s_low 0 0 vdrv vdrv dr sky130_fd_sc_hd__buf_2",
              f"xdec ar0 ar1 ar2 ar3 arn0 arn1 arn2 arn3 wl_en pre_n rde {WLS} sae vdd 0 decoder",
              f"xwires {WLS} pre_n wde wde_n sae 0 array_wires"] + ADDR_WIRES
    lines += ["* columns 13 (load), 14 (the drawn one) and 15 (load), as in spice/array_core.spice",
              "xcc bl_c blb_c wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 pre_n wde wde_n dr sae q_c vdd 0 column_edge",
              "xca bl_a blb_a wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 vdd 0 column_lower",
              "xcb bl_b blb_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 pre_n wde wde_n dr sae q_b vdd 0 column_edge",
              "xcore bl_c blb_c bl_a blb_a bl_b blb_b wl13 wl14 wl15 pre_n wde wde_n dr sae q vdd 0 core",
              "cq q 0 10f", "cqb q_b 0 10f", "cqc q_c 0 10f",
              "* the rest of the two words read: thirteen cells each, bitlines at VDD"]
    for word in (0, 15):
        lines += [f"xr{word}_{i} vdd vdd wl{word} vdd 0 dice_cell" for i in range(13)]
    lines += ["* the other thirteen columns' periphery on the control lines"]
    for col in range(13):
        lines += periphery(f"p{col}", "dr")
    # stored data: column 14 word 15 = 1 and word 0 = 0 (X1 = X3 high is 1); the other
    # cells of the column 0, so word 15 reads against their leakage
    c = f"xcore.xc21{sep}"
    lines.append(f".ic v({c}x1)={{vdd}} v({c}x3)={{vdd}} v({c}x2)=0 v({c}x4)=0")
    for cell in (f"xcore.xc01{sep}", f"xcore.xc11{sep}") + tuple(f"xca.xc{i}." for i in range(13)):
        lines.append(f".ic v({cell}x1)=0 v({cell}x3)=0 v({cell}x2)={{vdd}} v({cell}x4)={{vdd}}")
    probes = f"v(sae) v(xcore.xsa{sep}sat) v(xcore.xsa{sep}sac) v(xcore.xsa{sep}en) v(q)"
    lines += [NGSPICE_OPTIONS, f".tran 0.5n {stop:g}n", ".control", f"set num_threads={THREADS}",
              f"save {probes}", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata block_b.txt {probes}", ".endc", ".end"]
    windows = []
    for k in (1, 2):
        e0 = (B_FIRST_EDGE + 4 * k) * period * 1e-9
        windows.append((e0, e0 + 4 * period * 1e-9, +1 if B_READS[k] == 15 else -1))
    return "\n".join(lines) + "\n", windows


def transistor_read(stim):
    lines = ["model: the transistor read, whole macro with the drawn core"] + header()
    lines += [".control",
              "set sa_en = ( v(xdut.xarr.xcore.xsa_en) v(xdut.xarr.xcol0.xsa.en) v(xdut.xarr.xcol15.xsa.en) )",
              ".endc",
              inc(f"{ROOT}/spice/lessflip_sram_core.spice"), inc(stim),
              inc(f"{ROOT}/benches/macro_tb.spice"), ".tran 0.5n {tstop}", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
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


def model_deck(delays, stim_text, stop_ns):
    params = ", ".join(f".{p}({delays[k]:.4f})" for p, k in
                       (("T_E0_SAE", "t_e0_sae_ns"), ("T_SAE_DEC", "t_sae_dec_ns"),
                        ("T_SAE_EN", "t_sae_en_ns"), ("T_Q_RISE", "t_q_rise_ns"),
                        ("T_Q_FALL", "t_q_fall_ns")))
    return f"""`timescale 1ns/1ps
// The model's read run, written by benches/model.py: the stimulus of benches/read.seq.
module model_read_tb;
  reg CLK = 1'b0, RST_N = 1'b0, CS = 1'b0, WE = 1'b0;
  reg [3:0] A = 4'h0;
  reg [15:0] D = 16'h0000;
  wire [15:0] Q;
  lessflip_sram_model #({params}) dut (.CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .Q(Q));
{stim_text}
  always @(posedge CLK) $display("e0 %0.4f", $realtime);
  always @(Q) $display("q %0.4f %h", $realtime, Q);
  initial begin #{stop_ns:g}; $display("end"); $finish; end
endmodule
"""


def run_model(folder, delays, period, high, ops, rise, fall):
    stim_text, stop = mt.model_stimulus(period, high, ops, rise, fall)
    tb = os.path.join(folder, "model_read_tb.sv")
    with open(tb, "w") as f:
        f.write(model_deck(delays, stim_text, stop))
    sim = os.path.join(folder, "model_read")
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", sim, tb,
           os.path.join(ROOT, "model", "lessflip_sram_model.sv"),
           os.path.join(ROOT, "rtl", "lessflip_ctrl.sv"),
           os.path.join(KITV, "primitives.v"), os.path.join(KITV, "sky130_fd_sc_hd.v")]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", sim], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model_read.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0 or "\nend" not in "\n" + done.stdout:
        raise BenchError(f"the model's run failed (exit {done.returncode})")
    rises, qs = mt.parse_model_log(done.stdout)
    return mt.model_access(period, ops, rises, qs)


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(var):
            raise BenchError(f"{var} is not set (run through signoff)")
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    stim = os.path.join(ROOT, "build", "benches", "read.stim.spice")
    if not os.path.exists(stim):
        raise BenchError(f"{stim} is missing (make benches)")
    with open(SEQ) as f:
        period, high, ops = ab.parse_seq(f.read())

    a_period, a_high, a_ops = ab.parse_seq(block_a_sequence(period, high))
    a_stim = os.path.join(folder, "block_a.stim.spice")
    with open(a_stim, "w") as f:
        f.write(ab.stimulus(a_period, a_high, a_ops))
    ngspice(folder, "block_a.sp", block_a(a_stim))
    waves_a = ab.read_waves(os.path.join(folder, "block_a.txt"))
    a = mt.sequencer_delays(waves_a, vdd, a_period, a_ops)
    rise, fall = mt.pin_delays(waves_a, vdd, a_period, a_high, a_ops)

    sep = core_sep()
    deck, windows = block_b(a, period, sep)
    ngspice(folder, "block_b.sp", deck)
    waves_b = ab.read_waves(os.path.join(folder, "block_b.txt"))
    names = {"time": "time", "sae": "sae", "q": "q", f"xcore.xsa{sep}sat": "sat",
             f"xcore.xsa{sep}sac": "sac", f"xcore.xsa{sep}en": "en"}
    waves_b = {names.get(k, k): v for k, v in waves_b.items()}
    b = mt.column_delays(waves_b, vdd, windows)

    delays = dict(a, **b)
    print("block delays: " + ", ".join(f"{k} {v:.4f}" for k, v in delays.items()), file=sys.stderr)
    model_ns = run_model(folder, delays, period, high, ops, rise, fall)

    ngspice(folder, "read.sp", transistor_read(stim))
    figures = ab.check(period, high, ops, ab.read_waves(os.path.join(folder, "waves.txt")), vdd,
                       want_access=True)
    if figures.get("errors") != 0:
        raise BenchError(f"the transistor read has {figures.get('errors')} bits read wrong")
    access = figures["access_ns"]

    for key in ("t_high_ns", "t_e0_sae_ns", "t_sae_dec_ns", "t_sae_en_ns", "t_q_rise_ns", "t_q_fall_ns"):
        print(f"{key} = {delays[key]:.4f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"access_ns = {access:.4f}")
    print(f"access_err_pct = {mt.error_pct(model_ns, access):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, mt.TimingError, ab.BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
