"""Tests of tools/ctrl2spice.py (unittest; also collected by pytest).

    python3 -m pytest tests/test_ctrl2spice.py
    python3 -m unittest tests/test_ctrl2spice.py

The pin orders come from the kit's SPICE file under $PDK_ROOT; without it the
tests that need it are skipped.
"""

import copy
import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TOOL = os.path.join(ROOT, "tools", "ctrl2spice.py")
CASES = os.path.join(HERE, "cases")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

sys.path.insert(0, os.path.join(ROOT, "tools"))
import ctrl2spice  # noqa: E402


def run(netlist, out, *extra):
    return subprocess.run([sys.executable, TOOL, netlist, out, "--kit", KIT, *extra],
                          capture_output=True, text=True)


@unittest.skipUnless(os.path.isfile(KIT), "kit SPICE not found under $PDK_ROOT")
class Ctrl2Spice(unittest.TestCase):

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.out = os.path.join(self.tmp.name, "out.spice")
        with open(os.path.join(CASES, "two_cells.json")) as f:
            self.case = json.load(f)

    def tearDown(self):
        self.tmp.cleanup()

    def write_case(self, data):
        path = os.path.join(self.tmp.name, "case.json")
        with open(path, "w") as f:
            json.dump(data, f)
        return path

    def lines(self):
        with open(self.out) as f:
            return f.read().splitlines()

    def fails(self, result, words):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("ctrl2spice: error:", result.stderr)
        self.assertIn(words, result.stderr)
        self.assertFalse(os.path.exists(self.out), "no output may be left on failure")

    # --- known netlist -----------------------------------------------------------

    def test_known_netlist_exact_lines(self):
        r = run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells")
        self.assertEqual(r.returncode, 0, r.stderr)
        with open(os.path.join(CASES, "two_cells.spice")) as f:
            want = f.read().splitlines()
        self.assertEqual(self.lines(), want)

    def test_top_from_attribute(self):
        r = subprocess.run([sys.executable, TOOL, os.path.join(CASES, "two_cells.json"), self.out,
                            "--kit", KIT, "--top", "two_cells"], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        text = ctrl2spice.convert(self.case, ctrl2spice.read_kit(KIT), None)
        self.assertEqual(text.splitlines(), self.lines())

    def test_pin_order_by_name(self):
        # dfxbp_1: the JSON lists Q_N, D, Q, CLK; the kit subckt is
        # CLK D VGND VNB VPB VPWR Q Q_N. mux2_1: JSON X, S, A1, A0 against
        # A0 A1 S VGND VNB VPB VPWR X.
        run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells")
        kit = ctrl2spice.read_kit(KIT)
        self.assertEqual(kit["sky130_fd_sc_hd__dfxbp_1"],
                         ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"])
        self.assertEqual(kit["sky130_fd_sc_hd__mux2_1"],
                         ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"])
        inst = {l.split()[0]: l.split() for l in self.lines() if l.startswith("X")}
        ff = dict(zip(kit["sky130_fd_sc_hd__dfxbp_1"], inst["Xdfxbp_1"][1:-1]))
        self.assertEqual(ff, {"CLK": "CK", "D": "mux_y", "VGND": "VSS", "VNB": "VSS",
                              "VPB": "VDD", "VPWR": "VDD", "Q": "Q_0", "Q_N": "Q_1"})
        self.assertEqual(inst["Xdfxbp_1"][-1], "sky130_fd_sc_hd__dfxbp_1")
        mux = dict(zip(kit["sky130_fd_sc_hd__mux2_1"], inst["Xu_mux"][1:-1]))
        self.assertEqual(mux, {"A0": "IN_0", "A1": "IN_1", "S": "SEL", "VGND": "VSS",
                               "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD", "X": "mux_y"})

    def test_constants_from_tie_cell(self):
        run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells")
        text = "\n".join(self.lines())
        self.assertEqual(text.count("sky130_fd_sc_hd__conb_1"), 1)
        self.assertNotRegex(text, r"(?m)^[VvIi]")          # no ideal sources
        self.assertNotIn(".include", text.lower())          # kit cells come from the deck
        self.assertNotIn(".lib", text.lower())

    # --- failures ----------------------------------------------------------------

    def test_missing_file(self):
        self.fails(run(os.path.join(self.tmp.name, "nothing.json"), self.out), "not found")

    def test_garbled_json(self):
        self.fails(run(os.path.join(CASES, "garbled.json"), self.out), "not valid JSON")

    def test_not_a_yosys_netlist(self):
        self.fails(run(self.write_case({"cells": []}), self.out), "no 'modules'")

    def test_unknown_cell(self):
        data = copy.deepcopy(self.case)
        data["modules"]["two_cells"]["cells"]["u_mux"]["type"] = "sky130_fd_sc_hd__mux7_1"
        self.fails(run(self.write_case(data), self.out, "--top", "two_cells"), "unknown cell")

    def test_pin_not_in_kit(self):
        data = copy.deepcopy(self.case)
        data["modules"]["two_cells"]["cells"]["u_mux"]["connections"]["B"] = [4]
        self.fails(run(self.write_case(data), self.out, "--top", "two_cells"), "pin B is not a pin")

    def test_kit_pin_unconnected(self):
        data = copy.deepcopy(self.case)
        del data["modules"]["two_cells"]["cells"]["u_mux"]["connections"]["S"]
        self.fails(run(self.write_case(data), self.out, "--top", "two_cells"), "kit pin S left unconnected")

    def test_undriven_bit(self):
        data = copy.deepcopy(self.case)
        data["modules"]["two_cells"]["cells"]["u_mux"]["connections"]["S"] = ["x"]
        self.fails(run(self.write_case(data), self.out, "--top", "two_cells"), "undriven")

    def test_missing_top(self):
        self.fails(run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "nope"), "not in the netlist")


if __name__ == "__main__":
    unittest.main()
