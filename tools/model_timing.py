#!/usr/bin/env python3
"""Delays of the read path for the timed model of lessflip_sram, and the model's access time.

benches/model.py simulates two blocks at a corner and hands their waveforms (ngspice wrdata,
read by tools/accessbench.py read_waves) to the functions here:

  sequencer_delays  the sequencer with its loads (block A), over the reads of its sequence:
                    t_e0_sae_ns E0 (CLK rising at the pin, VDD/2) to SAE rising through
                                VDD/2 at the sense amplifiers, worst: the sequencer, the
                                decoder, the replica bitline and the SAE driver
                    t_high_ns   E0 to F0 (CLK falling) at the pin, worst
                    and the times block B drives its inputs at (E0 to PRE_N, WL_EN and the
                    address rails rising; F0 to WL_EN falling; E1 to PRE_N falling)
  column_delays     the drawn column read (block B), reads that move Q up and down:
                    t_sae_dec_ns SAE through VDD/2 to the latch decision (latch nodes VDD/2
                                 apart; 0 where the bitlines split them that far before SAE)
                    t_sae_en_ns  SAE through VDD/2 to the Q window's enable (EN) through VDD/2
                    t_q_rise_ns, t_q_fall_ns
                                 the later of decision and enable to Q through VDD/2
The model (model/lessflip_sram_model.sv) takes those five delays as parameters; its read
access is t_e0_sae + max(t_sae_dec, t_sae_en) + t_q (rise or fall).

  model_stimulus    the Icarus stimulus of a sequence file, the same edges as
                    tools/accessbench.py stim puts on the pins, with the clock's rising and
                    falling edges moved by the pin delays that block A measured
  model_access      the access of the model's run: over the reads that change a known Q, the
                    last Q change after E0, less E0 (as tools/accessbench.py check --access
                    defines it on transistors); worst
  error_pct         100 * |model - transistors| / transistors

Every function raises TimingError on a missing, short or garbled input, or an edge that is
not there; a run never gets a zero for a delay it could not measure.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import accessbench as ab  # noqa: E402


class TimingError(Exception):
    pass


def _wave(waves, name):
    if name not in waves:
        raise TimingError(f"the waveforms have no vector {name}")
    return waves[name]


def _first(time, wave, level, start, stop, direction):
    """First crossing of level in direction (+1 up, -1 down) within [start, stop]."""
    for t, d in ab.crossings(time, wave, level, start, stop):
        if d == direction:
            return t
    raise TimingError(f"no {'rising' if direction > 0 else 'falling'} crossing of "
                      f"{level:.3f} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def _edges(time, clk, vdd):
    """Rising and falling crossings of VDD/2 of the clock at the pin."""
    rises = [t for t, d in ab.crossings(time, clk, vdd / 2, time[0], time[-1]) if d > 0]
    falls = [t for t, d in ab.crossings(time, clk, vdd / 2, time[0], time[-1]) if d < 0]
    return rises, falls


def read_e0s(period_ns, ops, rises):
    """E0 of each read: the rising clock edge number op.edge (edge k near k periods)."""
    found = []
    for op in ops:
        if op.kind != "read":
            continue
        near = [t for t in rises if abs(t * 1e9 - op.edge * period_ns) < period_ns / 4]
        if len(near) != 1:
            raise TimingError(f"no clock edge at E0 of the read of word {op.addr} "
                              f"({op.edge * period_ns:g} ns)")
        found.append(near[0])
    if not found:
        raise TimingError("the sequence has no read")
    return found


def sequencer_delays(waves, vdd, period_ns, ops):
    """Block A's figures (ns), each the worst over the reads of the sequence."""
    time = _wave(waves, "time")
    clk, sae = _wave(waves, "clk"), _wave(waves, "sae")
    rises, falls = _edges(time, clk, vdd)
    period = period_ns * 1e-9
    half = vdd / 2
    out = {k: [] for k in ("t_high_ns", "t_e0_sae_ns", "e0_pre_ns", "e0_wlen_ns",
                           "f0_wlen_ns", "e0_ar_ns", "e1_pre_ns")}
    for e0 in read_e0s(period_ns, ops, rises):
        f0 = _first(time, clk, half, e0, e0 + period, -1)
        e1 = _first(time, clk, half, f0, e0 + 1.5 * period, +1)
        s = _first(time, sae, half, e0, e1, +1)
        out["t_high_ns"].append(f0 - e0)
        out["t_e0_sae_ns"].append(s - e0)
        out["e0_pre_ns"].append(_first(time, _wave(waves, "pre_n"), half, e0, f0, +1) - e0)
        out["e0_wlen_ns"].append(_first(time, _wave(waves, "wl_en"), half, e0, f0, +1) - e0)
        out["f0_wlen_ns"].append(_first(time, _wave(waves, "wl_en"), half, f0, e1, -1) - f0)
        rail = [_first(time, _wave(waves, name), half, e0, f0, +1) - e0
                for name in ("ar0", "arn0")
                if ab.crossings(time, _wave(waves, name), half, e0, f0)]
        if len(rail) != 1:
            raise TimingError(f"{len(rail)} of the rails ar0, arn0 rise after E0 at {e0 * 1e9:.3f} ns")
        out["e0_ar_ns"].append(rail[0])
        out["e1_pre_ns"].append(_first(time, _wave(waves, "pre_n"), half, e1, e1 + period, -1) - e1)
    return {k: 1e9 * max(v) for k, v in out.items()}


def column_delays(waves, vdd, windows):
    """Block B's figures (ns). windows: [(start_s, stop_s, direction)] of reads in which Q
    moves up (+1) or down (-1); each must hold one SAE rise and Q's move."""
    time = _wave(waves, "time")
    sae, sat, sac = _wave(waves, "sae"), _wave(waves, "sat"), _wave(waves, "sac")
    en, q = _wave(waves, "en"), _wave(waves, "q")
    split = [a - b for a, b in zip(sat, sac)]
    half = vdd / 2
    dec, ena, qd = [], [], {+1: [], -1: []}
    for start, stop, direction in windows:
        s = _first(time, sae, half, start, stop, +1)
        # decision: the latch nodes VDD/2 apart, either way (the bit read sets the sign), with
        # SAE up; nodes that the bitlines already split that far through the open isolation
        # have decided when SAE rises (the decision delay is then 0)
        if abs(ab.value_at(time, split, s)) >= half:
            d = s
        else:
            ups = [t for t, _ in ab.crossings(time, split, half, s, stop)]
            downs = [t for t, _ in ab.crossings(time, split, -half, s, stop)]
            if not ups + downs:
                raise TimingError(f"the latch does not decide after SAE at {s * 1e9:.3f} ns")
            d = min(ups + downs)
        e = _first(time, en, half, s, stop, +1)
        later = max(d, e)
        t_q = _first(time, q, half, s, stop, direction)
        if t_q < later:
            raise TimingError(f"Q moves at {t_q * 1e9:.3f} ns, before its decision and window "
                              f"({later * 1e9:.3f} ns)")
        dec.append(d - s)
        ena.append(e - s)
        qd[direction].append(t_q - later)
    if not qd[+1] or not qd[-1]:
        raise TimingError("block B needs a read in which Q rises and one in which it falls")
    return {"t_sae_dec_ns": 1e9 * max(dec), "t_sae_en_ns": 1e9 * max(ena),
            "t_q_rise_ns": 1e9 * max(qd[+1]), "t_q_fall_ns": 1e9 * max(qd[-1])}


def pin_delays(waves, vdd, period_ns, high_pct, ops):
    """The clock's delay from the PWL midpoint to the pin, rising and falling (ns): the
    stimulus's edges sit at k periods (rising) and k periods + the high time (falling)."""
    time = _wave(waves, "time")
    rises, falls = _edges(time, _wave(waves, "clk"), vdd)
    reads = [op for op in ops if op.kind == "read"]
    rise, fall = [], []
    for op, t in zip(reads, read_e0s(period_ns, ops, rises)):
        f = min([x for x in falls if x > t], default=None)
        if f is None:
            raise TimingError("no falling clock edge after a read's E0")
        rise.append(t * 1e9 - op.edge * period_ns)
        fall.append(f * 1e9 - (op.edge * period_ns + period_ns * high_pct / 100))
    return sum(rise) / len(rise), sum(fall) / len(fall)


def _events(pwl):
    """(time ns, level) of each step of an accessbench Pwl, at the middle of its edge."""
    pts = pwl.points
    return [(pts[i][0] + ab.EDGE_NS / 2, pts[i + 1][1])
            for i in range(1, len(pts) - 1, 2)]


def model_stimulus(period_ns, high_pct, ops, clk_rise_ns, clk_fall_ns):
    """SystemVerilog statements (one initial block a pin) that drive CLK, RST_N, CS, WE, A
    and D as tools/accessbench.py stim drives the transistors' pins; the clock's edges move
    by the pin delays measured on transistors. Returns (text, stop_ns)."""
    pins = ab.pin_levels(period_ns, high_pct, ops)
    lines = []
    for name, pwl in pins:
        if name == "clk":
            ev = []
            for t, level in _events(pwl):
                ev.append((t + (clk_rise_ns if level else clk_fall_ns), level))
        else:
            ev = _events(pwl)
        target = {"clk": "CLK", "rst_n": "RST_N", "cs": "CS", "we": "WE"}.get(name)
        if target is None:
            target = f"{'A' if name[0] == 'a' else 'D'}[{name[1:]}]"
        body, now = [], 0.0
        for t, level in ev:
            if t < now:
                raise TimingError(f"pin {name}: events out of order at {t} ns")
            body.append(f"#{t - now:.4f} {target} = 1'b{level};")
            now = t
        lines.append(f"initial begin {' '.join(body)} end" if body else f"// {target} stays 0")
    return "\n".join(lines) + "\n", ab.end_ns(period_ns, ops)


def parse_model_log(text):
    """The model run's log: lines 'e0 T', 'q T HEX' (T in ns). Returns (rises, [(t, q)])."""
    rises, qs = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("e0", "q"):
            continue
        try:
            if words[0] == "e0" and len(words) == 2:
                rises.append(float(words[1]))
            elif words[0] == "q" and len(words) == 3:
                value = words[2].lower()
                if not all(c in "0123456789abcdefxz" for c in value) or len(value) != 4:
                    raise ValueError
                qs.append((float(words[1]), value))
            else:
                raise ValueError
        except ValueError:
            raise TimingError(f"model log line {number} is garbled: {line!r}") from None
    if not rises:
        raise TimingError("the model log has no clock edge")
    if not qs:
        raise TimingError("the model log has no Q change")
    return rises, qs


def model_access(period_ns, ops, rises_ns, qs):
    """Worst access (ns) of the model's reads that change a known Q."""
    worst = None
    for op in ops:
        if op.kind != "read":
            continue
        near = [t for t in rises_ns if abs(t - op.edge * period_ns) < period_ns / 4]
        if len(near) != 1:
            raise TimingError(f"no clock edge at E0 of the model's read of word {op.addr}")
        e0 = near[0]
        before = [v for t, v in qs if t <= e0]
        if not before or any(c in "xz" for c in before[-1]):
            continue                  # Q unknown at E0: the first read after power-up
        moves = [(t, v) for t, v in qs if e0 < t < e0 + op.cycles * period_ns]
        if not moves or moves[-1][1] == before[-1]:
            continue
        if any(c in "xz" for c in moves[-1][1]):
            raise TimingError(f"the model's Q is unknown after the read of word {op.addr}")
        access = moves[-1][0] - e0
        worst = access if worst is None else max(worst, access)
    if worst is None:
        raise TimingError("no read of the model changed a known Q")
    return worst


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not model_ns > 0:
        raise TimingError(f"access times must be positive: model {model_ns}, transistors {transistor_ns}")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns
