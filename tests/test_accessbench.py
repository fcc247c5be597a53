"""Known answers for tools/accessbench.py: sequences, stimulus and the waveform check."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import accessbench as ab  # noqa: E402

HERE = os.path.dirname(__file__)
SEQ = """period_ns 5
high_pct 50
reset 1
write 3 0005
read 3
read 3
"""
VDD = 1.8
NS = 1e-9


def synth(period, ops, q_word_at=None, extra=None):
    """Waveforms of an ideal macro for a sequence: one sample each 50 ps.

    q_word_at(t) gives the word on Q; extra(name, t, value) may change any sample."""
    stop = ab.end_ns(period, ops)
    time = [i * 0.05 * NS for i in range(int(stop / 0.05) + 1)]
    names = ["time", "v(clk)", "v(xdut.pre_n)", "v(xdut.wde)", "v(xdut.sae)"] + [f"v(q{b})" for b in range(16)] + [f"v(xdut.wl{r})" for r in range(16)]
    names += ["v(xdut.xarr.xcol0.xsa.en)", "v(xdut.xarr.xcol15.xsa.en)"]
    waves = {name.replace("v(", "").replace(")", ""): [] for name in names}
    spans = [(op.edge * period, op) for op in ops if op.access]
    for t in time:
        tn = t / NS
        waves["time"].append(t)
        waves["clk"].append(VDD if tn >= period and tn % period < period / 2 else 0.0)
        active = [(start, op) for start, op in spans if start <= tn < start + 4 * period]
        start, op = active[0] if active else (None, None)
        phase = None if start is None else tn - start
        waves["xdut.pre_n"].append(VDD if phase is not None and phase < period else 0.0)
        waves["xdut.wde"].append(VDD if op is not None and op.writes and phase < period else 0.0)
        waves["xdut.sae"].append(VDD if op is not None and not op.writes and period / 2 <= phase < period else 0.0)
        word = q_word_at(tn) if q_word_at else 0
        for b in range(16):
            waves[f"q{b}"].append(VDD if word >> b & 1 else 0.0)
        for r in range(16):
            on = op is not None and op.addr == r and 0.5 <= phase < period / 2
            waves[f"xdut.wl{r}"].append(VDD if on else 0.0)
        # the sense amplifiers' enable window: from 0.3 ns after SAE rises to 1.5 ns after it
        window = op is not None and not op.writes and period / 2 + 0.3 <= phase < period / 2 + 1.5
        for name in ("xdut.xarr.xcol0.xsa.en", "xdut.xarr.xcol15.xsa.en"):
            waves[name].append(VDD if window else 0.0)
        if extra:
            for name in waves:
                if name != "time":
                    waves[name][-1] = extra(name, tn, waves[name][-1])
    return waves


class Sequence(unittest.TestCase):
    def test_edges_and_cycles(self):
        period, high, ops = ab.parse_seq(SEQ)
        self.assertEqual((period, high), (5.0, 50.0))
        self.assertEqual([op.edge for op in ops], [2, 4, 8, 12])  # reset takes 1 + 1 idle cycle
        self.assertEqual(ops[1].data, 5)

    def test_garbled_line_fails(self):
        with self.assertRaises(ab.BenchError):
            ab.parse_seq(SEQ + "wirte 1 0001\n")
        with self.assertRaises(ab.BenchError):
            ab.parse_seq(SEQ + "write 16 0001\n")
        with self.assertRaises(ab.BenchError):
            ab.parse_seq("period_ns 5\nwrite 1 0001\n")

    def test_cs_held_and_inputs_change_at_f0(self):
        period, high, ops = ab.parse_seq(SEQ)
        text = ab.stimulus(period, high, ops)
        cs = next(line for line in text.split("\n") if line.startswith("vs_cs "))
        # CS rises half a period before the write's E0 (20 ns) and falls at F0 of the last read (62.5 ns).
        self.assertIn("17.500000n 0 17.600000n {vdd}", cs)
        self.assertIn("62.500000n {vdd} 62.600000n 0", cs)
        we = next(line for line in text.split("\n") if line.startswith("vs_we "))
        # WE falls at F0 of the write (22.5 ns), the next access's value, with CS still high.
        self.assertIn("22.500000n {vdd} 22.600000n 0", we)

    def test_cs_low_after_an_access_cut_by_reset(self):
        # write_cut at E0 = 20 ns, then a read at E0 = 40 ns: CS falls at F0 of the cut write
        # (22.5 ns) and rises again at 37.5 ns, so the idle edges at 30 and 35 ns see CS low.
        period, high, ops = ab.parse_seq("period_ns 5\nhigh_pct 50\nreset 1\nwrite_cut 3 0005\nread 3\n")
        text = ab.stimulus(period, high, ops)
        cs = next(line for line in text.split("\n") if line.startswith("vs_cs "))
        self.assertIn("22.500000n {vdd} 22.600000n 0 37.500000n 0 37.600000n {vdd}", cs)
        rst = next(line for line in text.split("\n") if line.startswith("vs_rst_n "))
        self.assertIn("21.000000n {vdd} 21.100000n 0 31.000000n 0 31.100000n {vdd}", rst)


class Check(unittest.TestCase):
    def setUp(self):
        self.period, _, self.ops = ab.parse_seq(SEQ)
        # Q takes the word 5 at 3.0 ns after the first read's E0 (40 ns).
        self.q = lambda tn: 5 if tn >= 43.0 else 0

    def judge(self, waves, access=False):
        return ab.check(self.period, 50, self.ops, waves, VDD, access)

    def test_clean_run(self):
        found = self.judge(synth(self.period, self.ops, self.q))
        self.assertEqual((found["errors"], found["order_violations"], found["reads"]), (0, 0, 2))

    def test_one_wrong_bit_is_one_error(self):
        found = self.judge(synth(self.period, self.ops, lambda tn: 4 if tn >= 43.0 else 0))
        self.assertEqual(found["errors"], 2)  # bit 0 missing in both reads

    def test_unselected_wordline_is_a_violation(self):
        bump = lambda name, tn, v: VDD / 2 if name == "xdut.wl7" and 21.0 <= tn < 21.2 else v
        self.assertEqual(self.judge(synth(self.period, self.ops, self.q, bump))["order_violations"], 1)

    def test_wordline_with_precharge_on_is_a_violation(self):
        late = lambda name, tn, v: VDD if name == "xdut.wl3" and 25.0 <= tn < 25.5 else v
        self.assertEqual(self.judge(synth(self.period, self.ops, self.q, late))["order_violations"], 1)

    def test_q_moving_before_sae_is_a_violation(self):
        early = lambda tn: 5 if tn >= 41.0 else 0  # before SAE at 42.5 ns
        self.assertEqual(self.judge(synth(self.period, self.ops, early))["order_violations"], 2)  # bits 0 and 2

    def test_access_time_known_answer(self):
        found = self.judge(synth(self.period, self.ops, self.q), access=True)
        self.assertAlmostEqual(found["access_ns"], 3.0, delta=0.06)

    def test_access_time_takes_the_latest_bit(self):
        late_bit = lambda tn: (1 if tn >= 43.0 else 0) | (4 if tn >= 44.0 else 0)
        found = self.judge(synth(self.period, self.ops, late_bit), access=True)
        self.assertAlmostEqual(found["access_ns"], 4.0, delta=0.06)

    def test_no_access_time_when_a_bit_is_wrong(self):
        with self.assertRaises(ab.BenchError):
            self.judge(synth(self.period, self.ops, lambda tn: 4 if tn >= 43.0 else 0), access=True)

    def test_enable_margin_known_answer(self):
        # SAE falls at E1 (5.0 ns after E0), the window closes at 4.0 ns: 1.0 ns.
        found = self.judge(synth(self.period, self.ops, self.q), access=True)
        self.assertAlmostEqual(found["en_margin_ns"], 1.0, delta=0.06)

    def test_enable_margin_takes_the_latest_window_in_both_orders(self):
        # One sense amplifier, then the other, closes 1.4 ns late, 0.4 ns after SAE fell.
        for late in ("xdut.xarr.xcol0.xsa.en", "xdut.xarr.xcol15.xsa.en"):
            slow = lambda name, tn, v, late=late: VDD if name == late and 44.0 <= tn < 45.4 else v
            found = self.judge(synth(self.period, self.ops, self.q, slow), access=True)
            self.assertAlmostEqual(found["en_margin_ns"], -0.4, delta=0.06, msg=late)

    def test_enable_margin_reads_an_extracted_amplifier(self):
        # The drawn amplifier's window, named as the core's flat extraction names it (xsa_en),
        # closes 1.4 ns late, 0.4 ns after SAE fell; the schematic ones close in time (1.0 ns).
        waves = synth(self.period, self.ops, self.q)
        late = [VDD if 44.0 <= t / NS < 45.4 else v for t, v in zip(waves["time"], waves["xdut.xarr.xcol0.xsa.en"])]
        waves["xdut.xarr.xcore.xsa_en"] = late
        found = self.judge(waves, access=True)
        self.assertAlmostEqual(found["en_margin_ns"], -0.4, delta=0.06)

    def test_no_enable_window_fails(self):
        waves = synth(self.period, self.ops, self.q)
        del waves["xdut.xarr.xcol0.xsa.en"], waves["xdut.xarr.xcol15.xsa.en"]
        with self.assertRaises(ab.BenchError):
            self.judge(waves, access=True)

    def test_wordline_pulse_known_answer(self):
        # The ideal macro opens the addressed wordline from 0.5 ns to F0 (2.5 ns): 2.0 ns.
        found = self.judge(synth(self.period, self.ops, self.q))
        self.assertAlmostEqual(found["wl_pulse_ns"], 2.0, delta=0.06)

    def test_wordline_pulse_takes_the_shortest_in_both_orders(self):
        # The read at 40 ns, then the read at 60 ns, has its wordline cut to 1.0 ns.
        for e0 in (40.0, 60.0):
            short = lambda name, tn, v, e0=e0: 0.0 if name == "xdut.wl3" and e0 + 1.5 <= tn < e0 + 5 else v
            found = self.judge(synth(self.period, self.ops, self.q, short))
            self.assertAlmostEqual(found["wl_pulse_ns"], 1.0, delta=0.06, msg=f"cut at {e0} ns")

    def test_each_access_is_printed_with_its_own_figures(self):
        # Two words written, then read: Q takes 5 at 3.0 ns after the read at 60 ns and a at
        # 4.0 ns after the read at 80 ns, whose wordline is cut to 1.0 ns. Each access's line
        # has its own value, and the figures are the worst of them.
        period, _, ops = ab.parse_seq("period_ns 5\nhigh_pct 50\nreset 1\nwrite 3 0005\n"
                                      "write 4 000a\nread 3\nread 4\n")
        q = lambda tn: 0xa if tn >= 84.0 else 5 if tn >= 63.0 else 0
        short = lambda name, tn, v: 0.0 if name == "xdut.wl4" and 81.5 <= tn < 85 else v
        lines = []
        found = ab.check(period, 50, ops, synth(period, ops, q, short), VDD, True, lines.append)
        value = lambda head: [float(l.split(": ")[1].split()[0]) for l in lines if l.startswith(head)]
        self.assertEqual(len(value("wl_pulse ")), 4)
        for got, want in zip(value("wl_pulse "), (2.0, 2.0, 2.0, 1.0)):
            self.assertAlmostEqual(got, want, delta=0.06)
        self.assertEqual(len(value("access read ")), 2)
        self.assertAlmostEqual(value("access read word  3 at ")[0], 3.0, delta=0.06)
        self.assertAlmostEqual(value("access read word  4 at ")[0], 4.0, delta=0.06)
        self.assertEqual(len(value("en_margin read ")), 4)  # two reads, two amplifiers
        self.assertAlmostEqual(found["access_ns"], max(value("access read ")), places=9)
        self.assertAlmostEqual(found["wl_pulse_ns"], min(value("wl_pulse ")), places=9)

    def test_short_run_fails(self):
        waves = synth(self.period, self.ops, self.q)
        cut = len(waves["time"]) // 2
        with self.assertRaises(ab.BenchError):
            self.judge({name: values[:cut] for name, values in waves.items()})

    def test_missing_vector_fails(self):
        waves = synth(self.period, self.ops, self.q)
        del waves["xdut.wl5"]
        with self.assertRaises(ab.BenchError):
            self.judge(waves)


class Files(unittest.TestCase):
    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            seq = os.path.join(folder, "a.seq")
            with open(seq, "w") as handle:
                handle.write(SEQ)
            self.assertEqual(ab.main(["check", seq, os.path.join(folder, "none.txt"), "--vdd", "1.8"]), 2)
            waves = os.path.join(folder, "w.txt")
            with open(waves, "w") as handle:
                handle.write("time v(clk)\n" + "0 0\n" * 5 + "1e-9 x\n" * 10)
            self.assertEqual(ab.main(["check", seq, waves, "--vdd", "1.8"]), 2)

    def test_round_trip_through_a_file(self):
        period, _, ops = ab.parse_seq(SEQ)
        waves = synth(period, ops, lambda tn: 5 if tn >= 43.0 else 0)
        with tempfile.TemporaryDirectory() as folder:
            seq, path = os.path.join(folder, "a.seq"), os.path.join(folder, "w.txt")
            with open(seq, "w") as handle:
                handle.write(SEQ)
            names = list(waves)
            with open(path, "w") as handle:
                handle.write(" ".join(n if n == "time" else f"v({n})" for n in names) + "\n")
                for i in range(len(waves["time"])):
                    handle.write(" ".join(f"{waves[n][i]:.6e}" for n in names) + "\n")
            self.assertEqual(ab.main(["check", seq, path, "--vdd", "1.8"]), 0)


if __name__ == "__main__":
    unittest.main()


class ReadTimes(unittest.TestCase):
    """read_times: E0, SAE and the last Q crossing, the bit that made it, in both orders."""

    def waves(self, cross):
        time = [i * 0.01 * NS for i in range(2001)]   # 0 to 20 ns, 10 ps a sample

        def step(at):
            return [VDD * min(max((t - at) / (0.1 * NS) + 0.5, 0.0), 1.0) for t in time]
        q = [[0.0] * len(time) for _ in range(16)]
        for bit, at in cross.items():
            q[bit] = step(at * NS)
        return time, step(10 * NS), step(12.5 * NS), q

    def test_known_both_orders(self):
        time, clk, sae, q = self.waves({0: 13.0, 5: 13.4})
        e0, rise, last, bit = ab.read_times(time, clk, sae, q, VDD / 2, 10 * NS, 30 * NS, 5 * NS)
        self.assertAlmostEqual(e0 / NS, 10.0, places=6)
        self.assertAlmostEqual(rise / NS, 12.5, places=6)
        self.assertAlmostEqual(last / NS, 13.4, places=6)
        self.assertEqual(bit, 5)
        time, clk, sae, q = self.waves({0: 13.4, 5: 13.0})
        self.assertEqual(ab.read_times(time, clk, sae, q, VDD / 2, 10 * NS, 30 * NS, 5 * NS)[3], 0)

    def test_before_sae_and_none(self):
        # a Q crossing before SAE is not the access; with none after it, last is None
        time, clk, sae, q = self.waves({3: 11.0})
        self.assertEqual(ab.read_times(time, clk, sae, q, VDD / 2, 10 * NS, 30 * NS, 5 * NS)[2:], (None, None))

    def test_no_sae(self):
        time, clk, sae, q = self.waves({0: 13.0})
        with self.assertRaises(ab.BenchError):
            ab.read_times(time, clk, [0.0] * len(time), q, VDD / 2, 10 * NS, 30 * NS, 5 * NS)
