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


if __name__ == "__main__":
    unittest.main()
