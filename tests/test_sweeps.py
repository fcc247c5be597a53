"""Known answers for tools/sweeps.py: what it reads of signoff's summary, table and values."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sweeps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LINE = "strike ss: upsets=0, settle_pct=2.7e-07, recovery_ns=1.25"


class Summary(unittest.TestCase):
    def test_known_line(self):
        found = sweeps.parse_summary("noise\n" + LINE + "\nrow strike_upsets, met\n", "strike")
        self.assertEqual(found, {"upsets": "0", "settle_pct": "2.7e-07", "recovery_ns": "1.25"})

    def test_line_with_settings_and_ranges(self):
        line = "bitline ff temp=-40.0 vdd=1.62 mismatch: dv_mv=1634..1637.7(sigma 0.993), read_errors=0"
        found = sweeps.parse_summary(line, "bitline")
        self.assertEqual(found["dv_mv"], "1634..1637.7(sigma 0.993)")

    def test_other_bench_or_garbled_fails(self):
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_summary(LINE, "bitline")
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_summary("strike ss: upsets=0, settle_pct", "strike")
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_summary("", "strike")


class Files(unittest.TestCase):
    def test_table_known_answer(self):
        rows = sweeps.parse_table(os.path.join(CASES, "sweeps_table.md"))
        self.assertEqual(rows, [("Bitline differential at sense enable", "1634", "mV", "sf sample 5",
                                 "met on the schematic")])

    def test_values_and_worst_in_both_orders(self):
        path = os.path.join(CASES, "sweeps_values.csv")
        values = sweeps.sample_values(path, "write_margin")
        self.assertEqual(values, [512.5, 288.0, 350.0])
        self.assertEqual(sweeps.below(values, 300.0), (288.0, 1))
        self.assertEqual(sweeps.below(values[::-1], 300.0), (288.0, 1))
        self.assertEqual(sweeps.below(values, 600.0), (288.0, 3))

    def test_missing_and_garbled_files_fail(self):
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_table(os.path.join(CASES, "none.md"))
        with self.assertRaises(sweeps.SweepError):
            sweeps.sample_values(os.path.join(CASES, "sweeps_values.csv"), "bitline_dv")
        with tempfile.TemporaryDirectory() as folder:
            bad = os.path.join(folder, "table.md")
            with open(bad, "w") as handle:
                handle.write("| Row | Limit |\n|---|---|\n| a | b |\n")
            with self.assertRaises(sweeps.SweepError):
                sweeps.parse_table(bad)
            garbled = os.path.join(folder, "values.csv")
            with open(garbled, "w") as handle:
                handle.write("row,where,value\nwrite_margin,sf,abc\n")
            with self.assertRaises(sweeps.SweepError):
                sweeps.sample_values(garbled, "write_margin")


DISTURB = os.path.join(CASES, "sweeps_disturb")
LOG1 = os.path.join(DISTURB, "spec", "read_disturb", "sf_sample_1", "run.log")


def disturb_log(excursion, vflip, margin, flipped=0, read_errors=0, at_rest=1, drop=None):
    figs = {"excursion_v": excursion, "vflip_v": vflip, "margin_mv": margin, "flipped": flipped,
            "read_errors": read_errors, "at_rest": at_rest}
    return "".join(f"{n} = {v:.10e}\n" for n, v in figs.items() if n != drop)


class Disturb(unittest.TestCase):
    def test_margin_known_answer_and_sign(self):
        self.assertAlmostEqual(sweeps.margin_mv(0.705, 0.147), 558.0, places=6)
        self.assertAlmostEqual(sweeps.margin_mv(0.147, 0.705), -558.0, places=6)

    def test_log_known_answer(self):
        with open(LOG1) as handle:
            figs = sweeps.parse_disturb(handle.read())
        # the last figure of a name wins: the deck's printed excursion, not the meas of X4
        self.assertAlmostEqual(figs["excursion_v"], 0.1472803, places=7)
        self.assertAlmostEqual(figs["vflip_v"], 0.7049724, places=7)
        self.assertAlmostEqual(figs["margin_mv"], 557.6921, places=3)
        self.assertEqual((figs["flipped"], figs["read_errors"], figs["at_rest"]), (0.0, 0.0, 1.0))

    def test_printed_margin_must_agree(self):
        # a margin of twice, or of the other sign, is refused
        for margin in (2 * 558.0, -558.0):
            with self.assertRaises(sweeps.SweepError):
                sweeps.parse_disturb(disturb_log(0.147, 0.705, margin))
        self.assertAlmostEqual(sweeps.parse_disturb(disturb_log(0.147, 0.705, 558.0))["margin_mv"], 558.0)

    def test_missing_or_garbled_log_fails(self):
        for drop in sweeps.DISTURB_FIGURES:
            with self.assertRaises(sweeps.SweepError):
                sweeps.parse_disturb(disturb_log(0.147, 0.705, 558.0, drop=drop))
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_disturb(disturb_log(0.147, 0.705, 558.0).replace("vflip_v = 7", "vflip_v = x7"))
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_disturb(disturb_log(0.147, 0.705, 558.0, flipped=0.5))
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_disturb(disturb_log(0.147, 0.705, 558.0, at_rest=0))
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_disturb(disturb_log(-0.2, 0.705, 905.0))
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_disturb("")

    def test_worst_in_both_orders(self):
        a = sweeps.parse_disturb(disturb_log(0.147, 0.705, 558.0))
        b = sweeps.parse_disturb(disturb_log(0.250, 0.680, 430.0))
        c = sweeps.parse_disturb(disturb_log(0.120, 0.600, 480.0))
        for order in ([(1, a), (2, b), (3, c)], [(3, c), (2, b), (1, a)]):
            worst = sweeps.disturb_worst(order)
            self.assertEqual(worst["worst_sample"], 2)
            self.assertAlmostEqual(worst["worst"]["margin_mv"], 430.0)
            self.assertAlmostEqual(worst["max_excursion_v"], 0.250)
            self.assertAlmostEqual(worst["min_vflip_v"], 0.600)
            self.assertEqual((worst["flipped"], worst["read_errors"]), (0, 0))

    def test_flips_counted(self):
        ok = sweeps.parse_disturb(disturb_log(0.147, 0.705, 558.0))
        flip = sweeps.parse_disturb(disturb_log(0.900, 0.700, -200.0, flipped=1, read_errors=1))
        for order in ([(1, ok), (2, flip)], [(2, flip), (1, ok)]):
            worst = sweeps.disturb_worst(order)
            self.assertEqual((worst["worst_sample"], worst["flipped"], worst["read_errors"]), (2, 1, 1))
        with self.assertRaises(sweeps.SweepError):
            sweeps.disturb_worst([])

    def test_samples_of_a_folder(self):
        samples = sweeps.disturb_samples(DISTURB, "read_disturb", 2)
        self.assertEqual([n for n, _ in samples], [1, 2])
        self.assertAlmostEqual(samples[1][1]["excursion_v"], 0.25)
        self.assertEqual(sweeps.disturb_worst(samples)["worst_sample"], 2)
        # a sample missing (three asked, two run) or no folder at all fails
        with self.assertRaises(sweeps.SweepError):
            sweeps.disturb_samples(DISTURB, "read_disturb", 3)
        with self.assertRaises(sweeps.SweepError):
            sweeps.disturb_samples(os.path.join(CASES, "none"), "read_disturb", 2)
        with tempfile.TemporaryDirectory() as folder:
            run = os.path.join(folder, "spec", "read_disturb", "sf_sample_1")
            os.makedirs(run)
            with self.assertRaises(sweeps.SweepError):
                sweeps.disturb_samples(folder, "read_disturb", 1)
            with open(os.path.join(run, "run.log"), "w") as handle:
                handle.write("Error: measure vflip1_v failed\n")
            with self.assertRaises(sweeps.SweepError):
                sweeps.disturb_samples(folder, "read_disturb", 1)


class Corners(unittest.TestCase):
    def test_crossing_names_match_their_runs(self):
        # each name states the process, supply and temperature its run is made at
        corners = {"tt": (1.8, 27), "ss": (1.62, -40), "ff": (1.98, 85), "sf": (1.98, 85), "fs": (1.62, -40)}
        for name, corner, at in sweeps.CROSSINGS:
            vdd, temp = corners[corner]
            # both set at every point: a row's own supply must not stand in for the corner's
            self.assertEqual(sorted(a.split("=")[0] for a in at), ["temp", "vdd"])
            for setting in at:
                key, value = setting.split("=")
                if key == "vdd":
                    vdd = float(value)
                else:
                    temp = float(value)
            self.assertEqual(name, f"{corner} {vdd:g} V {temp:g} C")
            if corner in ("sf", "fs"):
                self.assertNotEqual((vdd, temp), corners[corner])

    def test_corner_definitions(self):
        self.assertEqual(sweeps.corner_definitions(os.path.join(os.path.dirname(__file__), "..",
                                                                "signoff", "lessflip.limits.toml")),
                         "tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf 1.98 V 85 C; fs 1.62 V -40 C")
        with self.assertRaises(sweeps.SweepError):
            sweeps.corner_definitions(os.path.join(CASES, "none.toml"))
        with self.assertRaises(sweeps.SweepError):
            sweeps.corner_definitions(os.path.join(CASES, "sweeps_values.csv"))


class WatchedRuns(unittest.TestCase):
    def test_commands(self):
        self.assertEqual(" ".join(sweeps.watched_command("watched_bitline_fs")),
                         "signoff sim signoff/lessflip.toml bitline --corner fs --samples 30 "
                         "--out build/sweeps/watched_bitline_fs -j 1")
        self.assertEqual(" ".join(sweeps.watched_command("watched_read_disturb_sf")),
                         "signoff sim benches/records.toml read_disturb --corner sf --samples 30 "
                         "--out build/sweeps/watched_read_disturb_sf -j 3")
        with self.assertRaises(sweeps.SweepError):
            sweeps.watched_command("watched_bitline_sf")

    def test_corners_and_targets(self):
        found = {(bench, corner): what for _, _, bench, corner, _, what in sweeps.WATCHED}
        self.assertEqual(found[("write_margin", "fs")], ("row", "write_margin", 300.0))
        self.assertEqual(found[("write_margin", "ss")], ("row", "write_margin", 300.0))
        self.assertEqual(found[("bitline", "fs")], ("row", "bitline_dv", 200.0))
        self.assertEqual(found[("bitline", "ss")], ("row", "bitline_dv", 200.0))
        self.assertEqual(found[("read_disturb", "sf")], ("disturb",))
        self.assertEqual(len(found), 5)


if __name__ == "__main__":
    unittest.main()
