"""Tests of tools/model_timing.py: the read path's delays for the timed model, and its access."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import accessbench as ab  # noqa: E402
import model_timing as mt  # noqa: E402

VDD = 1.8
NS = 1e-9
STEP = 0.01   # ns between samples


def square(times, edges, start_level=0):
    """A 0/VDD wave that steps at each time in edges (ns), with 20 ps ramps."""
    out, level, k = [], start_level, 0
    for t in times:
        while k < len(edges) and t * 1e9 >= edges[k] + 0.01:
            level, k = 1 - level, k + 1
        if k < len(edges) and abs(t * 1e9 - edges[k]) < 0.01:
            frac = (t * 1e9 - edges[k] + 0.01) / 0.02
            v = level + (1 - 2 * level) * frac
        else:
            v = level
        out.append(v * VDD)
    return out


def grid(stop_ns):
    return [i * STEP * NS for i in range(int(stop_ns / STEP) + 1)]


SEQ = "period_ns 5\nhigh_pct 55\nreset 2\nread 0\nread 15\n"


def block_a_waves(sae_delays=(0.8, 0.9)):
    """Reads at E0 = 20 and 40 ns (reset of 3 cycles from edge 2)."""
    period, high, ops = ab.parse_seq(SEQ)
    e0s = [op.edge * period for op in ops if op.kind == "read"]
    assert e0s == [25.0, 45.0], e0s
    time = grid(70)
    clk_edges = []
    for k in range(1, 14):
        clk_edges += [k * 5 + 0.25, k * 5 + 0.25 + 2.8]     # pin delay 0.25, high 2.8 ns
    waves = {"time": time, "clk": square(time, clk_edges)}
    sae, pre, wlen, ar0, arn0 = [], [], [], [], []
    for (e0, d) in zip(e0s, sae_delays):
        e0 += 0.25
        f0 = e0 + 2.8
        sae += [f0 + d, e0 + 5.0 + 0.3]
        pre += [e0 + 0.5, e0 + 5.0 + 0.4]
        wlen += [e0 + 0.3, f0 + 0.2]
    ar0 = [25.25 + 0.6, 30.25 + 0.6]          # word 0 then 15: arn0 then ar0
    arn0 = [45.25 + 0.6, 50.25 + 0.6]
    waves.update(sae=square(time, sae), pre_n=square(time, pre), wl_en=square(time, wlen),
                 ar0=square(time, arn0), arn0=square(time, ar0))
    return waves, period, high, ops


class SequencerDelays(unittest.TestCase):
    def test_known_answer(self):
        waves, period, high, ops = block_a_waves()
        d = mt.sequencer_delays(waves, VDD, period, ops)
        self.assertAlmostEqual(d["t_high_ns"], 2.8, places=2)
        self.assertAlmostEqual(d["t_e0_sae_ns"], 3.7, places=2)   # F0 at 2.8, SAE 0.9 after it
        self.assertAlmostEqual(d["e0_pre_ns"], 0.5, places=2)
        self.assertAlmostEqual(d["e0_wlen_ns"], 0.3, places=2)
        self.assertAlmostEqual(d["f0_wlen_ns"], 0.2, places=2)
        self.assertAlmostEqual(d["e0_ar_ns"], 0.6, places=2)
        self.assertAlmostEqual(d["e1_pre_ns"], 0.4, places=2)

    def test_worst_in_both_orders(self):
        for order in ((0.8, 0.9), (0.9, 0.8)):
            waves, period, high, ops = block_a_waves(order)
            self.assertAlmostEqual(mt.sequencer_delays(waves, VDD, period, ops)["t_e0_sae_ns"], 3.7, places=2)

    def test_sae_before_f0(self):
        # the replica may fire SAE while CLK is still high: 0.5 and 0.3 ns before F0
        waves, period, high, ops = block_a_waves((-0.5, -0.3))
        self.assertAlmostEqual(mt.sequencer_delays(waves, VDD, period, ops)["t_e0_sae_ns"], 2.5, places=2)

    def test_inverted_sae_fails(self):
        waves, period, high, ops = block_a_waves()
        waves["sae"] = [VDD - v for v in waves["sae"]]
        with self.assertRaises(mt.TimingError):
            mt.sequencer_delays(waves, VDD, period, ops)

    def test_missing_vector_fails(self):
        waves, period, high, ops = block_a_waves()
        del waves["wl_en"]
        with self.assertRaises(mt.TimingError):
            mt.sequencer_delays(waves, VDD, period, ops)

    def test_pin_delays(self):
        waves, period, high, ops = block_a_waves()
        rise, fall = mt.pin_delays(waves, VDD, period, high, ops)
        self.assertAlmostEqual(rise, 0.25, places=2)
        self.assertAlmostEqual(fall, 0.25 + 2.8 - 2.75, places=2)


def column_waves(first=(0.2, 0.5, 0.3), second=(0.3, 0.4, 0.25)):
    """Two reads: SAE at 10 and 30 ns; Q rises in the first, falls in the second.
    Each tuple: (SAE to decision, SAE to EN, later of the two to Q)."""
    time = grid(40)
    sae_edges = [10.0, 14.0, 30.0, 34.0]
    en_edges = [10 + first[1], 11.5, 30 + second[1], 31.5]
    q_edges = [10 + max(first[:2]) + first[2], 30 + max(second[:2]) + second[2]]
    sat, sac = [], []
    for t in time:
        ns = t * 1e9
        # the split grows linearly from SAE to reach VDD at twice the decision time
        def grow(start, dec, sign):
            if ns < start:
                return 0.0
            return sign * min(VDD, VDD / 2 * (ns - start) / dec)
        s = grow(10, first[0], +1) if ns < 20 else grow(30, second[0], -1)
        sat.append(VDD / 2 + s / 2)
        sac.append(VDD / 2 - s / 2)
    return {"time": time, "sae": square(time, sae_edges), "en": square(time, en_edges),
            "q": square(time, q_edges), "sat": sat, "sac": sac}


WINDOWS = [(5 * NS, 20 * NS, +1), (25 * NS, 40 * NS, -1)]


class ColumnDelays(unittest.TestCase):
    def test_known_answer(self):
        d = mt.column_delays(column_waves(), VDD, WINDOWS)
        self.assertAlmostEqual(d["t_sae_dec_ns"], 0.3, places=1)
        self.assertAlmostEqual(d["t_sae_en_ns"], 0.5, places=2)
        self.assertAlmostEqual(d["t_q_rise_ns"], 0.3, places=1)
        self.assertAlmostEqual(d["t_q_fall_ns"], 0.25, places=1)

    def test_worst_in_both_orders(self):
        a = mt.column_delays(column_waves((0.2, 0.5, 0.3), (0.3, 0.4, 0.25)), VDD, WINDOWS)
        b = mt.column_delays(column_waves((0.3, 0.4, 0.3), (0.2, 0.5, 0.25)), VDD, WINDOWS)
        for key in ("t_sae_dec_ns", "t_sae_en_ns"):
            self.assertAlmostEqual(a[key], b[key], places=1)
        self.assertGreater(a["t_sae_en_ns"], 0.45)

    def test_swapped_direction_fails(self):
        with self.assertRaises(mt.TimingError):
            mt.column_delays(column_waves(), VDD, [(5 * NS, 20 * NS, -1), (25 * NS, 40 * NS, +1)])

    def test_split_before_sae_is_decided_at_sae(self):
        waves = column_waves()
        time = waves["time"]
        # the bitlines split the latch nodes by 0.8 VDD from 8 and 28 ns, before SAE (10, 30 ns)
        early = [8 * NS <= t < 20 * NS or 28 * NS <= t for t in time]
        waves["sat"] = [VDD * (0.9 if e else 0.5) for e in early]
        waves["sac"] = [VDD * (0.1 if e else 0.5) for e in early]
        d = mt.column_delays(waves, VDD, WINDOWS)
        self.assertAlmostEqual(d["t_sae_dec_ns"], 0.0, places=3)
        self.assertAlmostEqual(d["t_sae_en_ns"], 0.5, places=2)

    def test_no_decision_fails(self):
        waves = column_waves()
        waves["sat"] = [VDD / 2] * len(waves["time"])
        waves["sac"] = [VDD / 2] * len(waves["time"])
        with self.assertRaises(mt.TimingError):
            mt.column_delays(waves, VDD, WINDOWS)


class ModelAccess(unittest.TestCase):
    LOG = "\n".join(["e0 5.25", "e0 10.25", "e0 15.25", "e0 20.25", "e0 25.25", "e0 30.25",
                     "e0 35.25", "e0 40.25", "e0 45.25", "e0 50.25",
                     "q 0.0000 xxxx", "q 29.61 0000", "q 49.80 ffff"])

    def test_known_answer_skips_unknown(self):
        period, high, ops = ab.parse_seq(SEQ)
        rises, qs = mt.parse_model_log(self.LOG)
        # the first read leaves an unknown Q and is not judged; the second: 49.80 - 45.25
        self.assertAlmostEqual(mt.model_access(period, ops, rises, qs), 4.55, places=3)

    def test_no_change_fails(self):
        period, high, ops = ab.parse_seq(SEQ)
        rises, qs = mt.parse_model_log(self.LOG.replace("q 49.80 ffff", "q 49.80 0000"))
        with self.assertRaises(mt.TimingError):
            mt.model_access(period, ops, rises, qs)

    def test_garbled_fails(self):
        for bad in (self.LOG.replace("q 49.80 ffff", "q 49.80 fff"),
                    self.LOG.replace("e0 45.25", "e0 forty"), "nothing here"):
            with self.assertRaises(mt.TimingError):
                mt.parse_model_log(bad)


class Stimulus(unittest.TestCase):
    def test_clock_moves_by_pin_delays(self):
        period, high, ops = ab.parse_seq(SEQ)
        text, stop = mt.model_stimulus(period, high, ops, 0.25, 0.3)
        clk = next(l for l in text.splitlines() if "CLK" in l)
        self.assertTrue(clk.startswith("initial begin #5.2500 CLK = 1'b1; #2.8000 CLK = 1'b0; #2.2000 CLK = 1'b1;"), clk[:80])
        self.assertEqual(stop, ab.end_ns(period, ops))


class ErrorPct(unittest.TestCase):
    def test_known_and_both_signs(self):
        self.assertAlmostEqual(mt.error_pct(4.4, 4.0), 10.0)
        self.assertAlmostEqual(mt.error_pct(3.6, 4.0), 10.0)

    def test_nonpositive_fails(self):
        with self.assertRaises(mt.TimingError):
            mt.error_pct(4.0, 0.0)


if __name__ == "__main__":
    unittest.main()
