"""Tests of the drawn core's own measurements: edge-to-edge distance, the DR-8 spacing table
and the drain junctions read back from the drawn DICE cell."""
import io
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import draw_core as dc  # noqa: E402


class RectDist(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(dc.rect_dist([0, 0, 1, 1], [2, 0, 3, 1]), 1.0)
        self.assertAlmostEqual(dc.rect_dist([0, 0, 1, 1], [4, 5, 5, 6]), 5.0)   # 3-4-5 diagonal
        self.assertAlmostEqual(dc.rect_dist([0, 0, 2, 2], [1, 1, 3, 3]), 0.0)   # overlap
        self.assertAlmostEqual(dc.rect_dist([0, 0, 1, 1], [0, 3.5, 1, 4]), 2.5)

    def test_both_orders(self):
        a, b = [0, 0, 0.84, 0.5], [3.6, 1.0, 4.02, 1.3]
        self.assertAlmostEqual(dc.rect_dist(a, b), dc.rect_dist(b, a))


def table(drains):
    out = io.StringIO()
    with redirect_stdout(out):
        ok = dc.spacing_table(drains)
    return ok, out.getvalue()


class Spacing(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.drains = dc.dice_drains(dc.draw_dice())

    def test_drains_read_back(self):
        # twelve pieces: MN, MA and MP of each node, on the columns the cell is drawn with
        self.assertEqual(len(self.drains), 12)
        node, kind, r = self.drains["MN1"]
        self.assertEqual((node, kind), ("x1", "n"))
        self.assertAlmostEqual(r[2] - r[0], 0.84)               # the pull-down's width
        self.assertAlmostEqual((r[0] + r[2]) / 2, dc.CX[1])      # N1 in column 1
        self.assertAlmostEqual((self.drains["MP1"][2][0] + self.drains["MP1"][2][2]) / 2, dc.CX[0])
        self.assertEqual(self.drains["MP3"][1], "p")

    def test_drawn_cell_passes(self):
        ok, text = table(self.drains)
        self.assertTrue(ok, text)
        self.assertIn("X1n/X3n", text)
        self.assertEqual(text.count("pass"), 10)

    def test_close_pair_fails(self):
        near = dict(self.drains)
        node, kind, r = near["MN3"]
        x1 = near["MN1"][2]
        near["MN3"] = (node, kind, [x1[2] + 2.0, r[1], x1[2] + 2.84, r[3]])   # 2.0 from X1n
        ok, text = table(near)
        self.assertFalse(ok)
        self.assertIn("FAIL", text)


class Netlists(unittest.TestCase):
    def test_missing_netlist_fails(self):
        with self.assertRaises(OSError):
            dc.read_devices("no_such_cell")

    def test_garbled_width_fails(self):
        tmp = Path(self.id().replace(".", "_") + ".spice")
        old = dc.NETS
        try:
            dc.NETS = Path(".")
            tmp.write_text(".subckt x a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=\n.ends\n")
            with self.assertRaises(ValueError):
                dc.read_devices(tmp.stem)
            tmp.write_text(".subckt x a b\n.ends\n")
            with self.assertRaises(ValueError):
                dc.read_devices(tmp.stem)
        finally:
            dc.NETS = old
            tmp.unlink()


if __name__ == "__main__":
    unittest.main()
