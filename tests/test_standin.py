"""Tests of tools/standin.py: the sequencer stand-in's events, table, sources and comparison."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import accessbench as ab  # noqa: E402
import standin as si  # noqa: E402

VDD = 1.8
SEQ = "period_ns 5\nhigh_pct 45\nreset 2\nread 5\nwrite 10 0001\nread 0\nwrite 0 0000\n"


def ramp_wave(time_ns, steps, start=0):
    """A 0/VDD wave over time_ns with linear steps [(centre_ns, width_ns)], alternating."""
    out = []
    for t in time_ns:
        level = start
        v = start
        for centre, width in steps:
            a, b = centre - width / 2, centre + width / 2
            new = 1 - level
            if t >= b:
                v = new
            elif t > a:
                v = level + (new - level) * (t - a) / width
                break
            else:
                break
            level = new
        out.append(v * VDD)
    return out


def waves_for(period, high, ops, bits, delays, slew=0.12):
    """Waveforms in which every buffer input steps at its event's edge + delays[(net, dir)]."""
    time_ns = [i * 0.005 for i in range(int(110 / 0.005) + 1)]
    per_net = {}
    for net, d, _, t in si.events(period, high, ops, bits):
        per_net.setdefault(net, []).append((t + delays[(net, d)], slew / 0.6))
    waves = {"time": [t * 1e-9 for t in time_ns]}
    for net in si.CONTROL + [f"d_q_{b}" for b in bits]:
        waves["xctrl." + net] = ramp_wave(time_ns, per_net.get(net, []), si.START.get(net, 0))
    return waves


def all_delays(bits, rise=0.3, fall=0.4):
    return {(n, d): (rise if d > 0 else fall) for n in si.CONTROL + [f"d_q_{b}" for b in bits] for d in (1, -1)}


class Events(unittest.TestCase):
    def test_read_and_write(self):
        period, high, ops = ab.parse_seq(SEQ)
        ev = si.events(period, high, ops, [0])
        # read 5 (0101) at E0 = 25 ns: the true rails of bits 0 and 2, the complement of 1 and 3
        at25 = {(n, d, e) for n, d, e, t in ev if t == 25.0}
        self.assertIn(("a_t_0", 1, "E0"), at25)
        self.assertIn(("a_f_1", 1, "E0"), at25)
        self.assertIn(("rde_q", 1, "E0"), at25)
        self.assertNotIn(("a_t_1", 1, "E0"), at25)
        self.assertNotIn(("wde_q", 1, "E0"), at25)
        # the wordline enable falls at F0, 45 % of the period after E0, not at E1
        self.assertIn(("wl_r", -1, "F0", 27.25), ev)
        self.assertIn(("pre_q", -1, "E1", 30.0), ev)
        # the write of 0001 at 45 ns: WDE up at E0, WDE_N down at E0 and up at E1, DR[0] up
        self.assertIn(("wde_q", 1, "E0", 45.0), ev)
        self.assertIn(("wde_qn", -1, "E0", 45.0), ev)
        self.assertIn(("wde_qn", 1, "E1", 50.0), ev)
        self.assertIn(("d_q_0", 1, "E0", 45.0), ev)
        # the read after it keeps D; the write of 0000 at 85 ns takes DR[0] down
        self.assertEqual([(d, t) for n, d, _, t in ev if n == "d_q_0"], [(1, 45.0), (-1, 85.0)])

    def test_cut_access_refused(self):
        period, high, ops = ab.parse_seq("period_ns 5\nhigh_pct 45\nreset 2\nread_cut 3\n")
        with self.assertRaises(si.StandinError):
            si.events(period, high, ops, [0])


class Table(unittest.TestCase):
    def setUp(self):
        self.period, self.high, self.ops = ab.parse_seq(SEQ)
        self.delays = all_delays([0])
        self.delays[("wl_r", 1)] = 0.55
        self.delays[("wl_r", -1)] = 0.25
        self.waves = waves_for(self.period, self.high, self.ops, [0], self.delays)

    def test_measure_known_answer(self):
        got = si.measure(self.waves, VDD, self.period, self.high, self.ops, [0], "xctrl.")
        for key, values in got.items():
            for delay, slew in values:
                self.assertAlmostEqual(delay, self.delays[key], delta=0.003, msg=key)
                self.assertAlmostEqual(slew, 0.12, delta=0.005, msg=key)

    def test_round_trip_and_sources(self):
        got = si.measure(self.waves, VDD, self.period, self.high, self.ops, [0], "xctrl.")
        table = si.parse_table(si.table_text(got, "a test"))
        self.assertAlmostEqual(table[("wl_r", 1)][0], 0.55, delta=0.003)
        self.assertAlmostEqual(table[("wl_r", -1)][0], 0.25, delta=0.003)
        text = si.stimulus(self.period, self.high, self.ops, table, [0])
        line = [l for l in text.splitlines() if l.startswith("vq_wl_r ")][0]
        points = line[line.index("(") + 1:-1].split()

        def at(word, kl):
            """A PWL time of the stimulus (ns) at launch factor kl."""
            edge, offset = word.strip("{}").split("+kl*")
            return (float(edge) + kl * float(offset)) * 1e9

        # the first rise is centred at E0 + 0.55 = 25.55 ns, 0.2 ns wide (0.12 / 0.6)
        self.assertAlmostEqual(at(points[2], 1), 25.45, delta=0.003)
        self.assertAlmostEqual(at(points[4], 1), 25.65, delta=0.003)
        self.assertEqual(points[3], "0")
        self.assertEqual(points[5], "{vdd}")
        # at kl = 1.5 the delay and the width scale, the edge does not: centre 25.825 ns
        self.assertAlmostEqual((at(points[2], 1.5) + at(points[4], 1.5)) / 2, 25.825, delta=0.003)
        self.assertAlmostEqual(at(points[4], 1.5) - at(points[2], 1.5), 0.3, delta=0.003)
        # WDE_N starts high; no probe line in this table: probe_tt 0
        wden = [l for l in text.splitlines() if l.startswith("vq_wde_qn ")][0]
        self.assertIn("pwl(0 {vdd}", wden)
        self.assertIn(".csparam probe_tt=0.0000e-9", text)
        self.assertIn(".param kl=1", text)

    def test_probe(self):
        time_ns = [i * 0.005 for i in range(2001)]
        waves = {"time": [t * 1e-9 for t in time_ns], "pq": ramp_wave(time_ns, [(4.8, 0.2)])}
        delay, slew = si.probe_delay(waves, VDD)
        self.assertAlmostEqual(delay, 0.8, delta=0.003)
        self.assertAlmostEqual(slew, 0.12, delta=0.005)
        # a Q that rose at the first edge and stays high has no rise after the second: an error
        waves["pq"] = ramp_wave(time_ns, [(1.5, 0.2)])
        with self.assertRaises(si.StandinError):
            si.probe_delay(waves, VDD)
        with self.assertRaises(si.StandinError):
            si.probe_delay({"time": waves["time"]}, VDD)

    def test_missing_vector_fails(self):
        del self.waves["xctrl.pre_q"]
        with self.assertRaises(si.StandinError):
            si.measure(self.waves, VDD, self.period, self.high, self.ops, [0], "xctrl.")

    def test_missing_edge_fails(self):
        self.waves["xctrl.rde_q"] = [0.0] * len(self.waves["time"])
        with self.assertRaises(si.StandinError):
            si.measure(self.waves, VDD, self.period, self.high, self.ops, [0], "xctrl.")

    def test_garbled_table_fails(self):
        for bad in ("pre_q rise E0 0.3\n", "pre_q rise E1 0.3 0.1 4 1.0\n", "pre_q up E0 0.3 0.1 4 1.0\n",
                    "pre_q rise E0 x 0.1 4 1.0\n", "pre_q rise E0 0.3 0.1 4 1.0\npre_q rise E0 0.3 0.1 4 1.0\n", ""):
            with self.assertRaises(si.StandinError, msg=bad):
                si.parse_table(bad)

    def test_table_short_of_an_entry_fails(self):
        got = si.measure(self.waves, VDD, self.period, self.high, self.ops, [0], "xctrl.")
        table = si.parse_table(si.table_text(got, "a test"))
        del table[("d_q_0", -1)]
        with self.assertRaises(si.StandinError):
            si.stimulus(self.period, self.high, self.ops, table, [0])


class Compare(unittest.TestCase):
    def test_both_orders(self):
        time_ns = [i * 0.005 for i in range(4001)]
        a = {"time": [t * 1e-9 for t in time_ns], "x": ramp_wave(time_ns, [(5.0, 0.1), (10.0, 0.1)])}
        b = {"time": a["time"], "x": ramp_wave(time_ns, [(5.02, 0.1), (9.95, 0.1)])}
        self.assertAlmostEqual(si.compare(a, b, ["x"], VDD)["x"], 50.0, delta=1.0)
        self.assertAlmostEqual(si.compare(b, a, ["x"], VDD)["x"], 50.0, delta=1.0)

    def test_start(self):
        time_ns = [i * 0.005 for i in range(4001)]
        a = {"time": [t * 1e-9 for t in time_ns], "x": ramp_wave(time_ns, [(5.0, 0.1), (10.0, 0.1)])}
        b = {"time": a["time"], "x": ramp_wave(time_ns, [(10.03, 0.1)], start=1)}
        with self.assertRaises(si.StandinError):
            si.compare(a, b, ["x"], VDD)
        self.assertAlmostEqual(si.compare(a, b, ["x"], VDD, 7e-9)["x"], 30.0, delta=1.0)

    def test_other_count_fails(self):
        time_ns = [i * 0.005 for i in range(4001)]
        a = {"time": [t * 1e-9 for t in time_ns], "x": ramp_wave(time_ns, [(5.0, 0.1), (10.0, 0.1)])}
        b = {"time": a["time"], "x": ramp_wave(time_ns, [(5.0, 0.1)])}
        with self.assertRaises(si.StandinError):
            si.compare(a, b, ["x"], VDD)
        with self.assertRaises(si.StandinError):
            si.compare(a, {"time": a["time"]}, ["x"], VDD)


class Command(unittest.TestCase):
    def test_missing_table_exit_2(self):
        with tempfile.TemporaryDirectory() as d:
            seq = os.path.join(d, "s.seq")
            with open(seq, "w") as f:
                f.write(SEQ)
            self.assertEqual(si.main(["stim", seq, os.path.join(d, "none.txt"), os.path.join(d, "o")]), 2)


if __name__ == "__main__":
    unittest.main()
