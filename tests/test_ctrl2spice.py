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

    # --- extracted wiring (--spef) and port order (--port-order) -------------------

    def caps(self):
        return [l for l in self.lines() if l.startswith("Cw")]

    def test_spef_known_capacitors(self):
        # two_cells.spef: CK 1.25 fF, IN[0] 0.4 fF (escaped in the name map), mux_y 3.1 fF of
        # which 1.0 fF couples to CK (taken to ground), Q[1] 0.075 fF; units pF.
        r = run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells",
                "--spef", os.path.join(CASES, "two_cells.spef"))
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(self.caps(), ["Cw1 CK VSS 1.25f", "Cw2 IN_0 VSS 0.4f",
                                       "Cw3 Q_1 VSS 0.075f", "Cw4 mux_y VSS 3.1f"])
        lines = self.lines()
        self.assertLess(lines.index("Cw1 CK VSS 1.25f"), lines.index(".ends two_cells"))
        self.assertIn("4 nets, 4.825 fF in all", "\n".join(lines))
        # the cells themselves are as without --spef
        with open(os.path.join(CASES, "two_cells.spice")) as f:
            want = [l for l in f.read().splitlines() if l.startswith(("X", ".subckt"))]
        self.assertEqual([l for l in lines if l.startswith(("X", ".subckt"))], want)

    def test_spef_unit_femtofarad(self):
        with open(os.path.join(CASES, "two_cells.spef")) as f:
            text = f.read().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
        spef = os.path.join(self.tmp.name, "ff.spef")
        with open(spef, "w") as f:
            f.write(text)
        r = run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells", "--spef", spef)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(self.caps()[0], "Cw1 CK VSS 0.00125f")

    def spef_fails(self, old, new, words):
        with open(os.path.join(CASES, "two_cells.spef")) as f:
            text = f.read()
        self.assertIn(old, text)
        spef = os.path.join(self.tmp.name, "bad.spef")
        with open(spef, "w") as f:
            f.write(text.replace(old, new))
        self.fails(run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells",
                       "--spef", spef), words)

    def test_spef_unknown_net(self):
        self.spef_fails("*3 mux_y", "*3 mux_z", "SPEF net mux_z is not a net")

    def test_spef_no_unit(self):
        self.spef_fails("*C_UNIT 1 PF", "", "*D_NET before *C_UNIT")

    def test_spef_garbled_dnet(self):
        self.spef_fails("*D_NET *2 0.0004", "*D_NET *2 0.0004x", "garbled *D_NET")

    def test_spef_unmapped_index(self):
        self.spef_fails("*D_NET *4 0.000075", "*D_NET *9 0.000075", "not in the name map")

    def test_spef_missing(self):
        self.fails(run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells",
                       "--spef", os.path.join(self.tmp.name, "none.spef")), "SPEF not found")

    def test_spef_without_nets(self):
        spef = os.path.join(self.tmp.name, "empty.spef")
        with open(spef, "w") as f:
            f.write("*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n")
        self.fails(run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells",
                       "--spef", spef), "no *D_NET")

    def test_port_order_from_reference(self):
        # The netlist's ports reordered, as a layout tool writes them; the reference keeps the
        # original order, and so does the subcircuit.
        data = copy.deepcopy(self.case)
        ports = data["modules"]["two_cells"]["ports"]
        data["modules"]["two_cells"]["ports"] = {k: ports[k] for k in ("Q", "IN", "CK", "SEL")}
        routed = self.write_case(data)
        r = run(routed, self.out, "--top", "two_cells", "--port-order", os.path.join(CASES, "two_cells.json"))
        self.assertEqual(r.returncode, 0, r.stderr)
        sub = [l for l in self.lines() if l.startswith(".subckt")]
        self.assertEqual(sub, [".subckt two_cells CK SEL IN_1 IN_0 Q_1 Q_0 VDD VSS"])
        r = run(routed, self.out, "--top", "two_cells")
        self.assertEqual([l for l in self.lines() if l.startswith(".subckt")],
                         [".subckt two_cells Q_1 Q_0 IN_1 IN_0 CK SEL VDD VSS"])

    def test_port_order_mismatch(self):
        data = copy.deepcopy(self.case)
        data["modules"]["two_cells"]["ports"]["IN"]["bits"] = [4]      # a width that differs
        self.fails(run(self.write_case(data), self.out, "--top", "two_cells",
                       "--port-order", os.path.join(CASES, "two_cells.json")), "not those of the port-order")

    def test_bus_brackets_for_lvs(self):
        # --bus-brackets: port bus bits as the layout's pin labels (IN[1]); the cells, the inner
        # nets and single-bit ports as without it, and no capacitor (the LVS netlist).
        r = run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells", "--bus-brackets")
        self.assertEqual(r.returncode, 0, r.stderr)
        lines = self.lines()
        self.assertEqual([l for l in lines if l.startswith(".subckt")],
                         [".subckt two_cells CK SEL IN[1] IN[0] Q[1] Q[0] VDD VSS"])
        inst = {l.split()[0]: l.split() for l in lines if l.startswith("X")}
        self.assertEqual(inst["Xu_mux"][1:-1], ["IN[0]", "IN[1]", "SEL", "VSS", "VSS", "VDD", "VDD", "mux_y"])
        self.assertEqual(inst["Xdfxbp_1"][1:-1], ["CK", "mux_y", "VSS", "VSS", "VDD", "VDD", "Q[0]", "Q[1]"])
        self.assertFalse([l for l in lines if l[:1] in "CcRrVvIi"], "no ideal element")
        with open(os.path.join(CASES, "two_cells.spice")) as f:
            plain = f.read().splitlines()
        self.assertEqual(len(lines), len(plain))
        # with --spef too, each capacitor sits on the bracketed port node
        r = run(os.path.join(CASES, "two_cells.json"), self.out, "--top", "two_cells", "--bus-brackets",
                "--spef", os.path.join(CASES, "two_cells.spef"))
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("Cw2 IN[0] VSS 0.4f", self.caps())

    def test_digit_names_get_a_letter(self):
        self.assertEqual(ctrl2spice.spice_name("_00_"), "n00")
        self.assertEqual(ctrl2spice.spice_name("\\a_f[3]"), "a_f_3")


if __name__ == "__main__":
    unittest.main()
