"""Tests of the LEF writer (layout/write_lef.py) on small layouts written here."""
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import write_lef as wl  # noqa: E402


def block(path, labels, origin=(0, 0)):
    """A 10 x 5 um cell: a met3 pin stub on the left edge, a met4 strap, an inner met1 wire."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("blk")
    ox, oy = origin
    box = lambda l, x0, y0, x1, y1: c.shapes(ly.layer(*l)).insert(db.Box(x0 + ox, y0 + oy, x1 + ox, y1 + oy))
    box((70, 20), 0, 1000, 500, 1300)          # A on met3
    box((71, 20), 4000, 0, 5600, 5000)         # VDD strap on met4, full height
    box((68, 20), 2000, 2000, 10000, 2300)     # an inner met1 wire to the right edge
    box((68, 20), 0, 0, 10, 5000)              # the outline's corner in met1
    for name, layer, x, y in labels:
        c.shapes(ly.layer(*layer)).insert(db.Text(name, db.Trans(x + ox, y + oy)))
    ly.write(str(path))


class WriteLef(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.gds = Path(self.dir.name) / "blk.gds"
        self.lef = Path(self.dir.name) / "blk.lef"

    def tearDown(self):
        self.dir.cleanup()

    def test_known_block(self):
        block(self.gds, [("A", (70, 5), 100, 1150), ("VDD", (71, 5), 4800, 2500)])
        wl.write_lef(str(self.gds), "blk", str(self.lef), ["A", "VDD"])
        text = self.lef.read_text()
        self.assertIn("SIZE 10.000 BY 5.000 ;", text)
        self.assertIn("DATABASE MICRONS 1000 ;", text)
        pin_a = text.split("PIN A")[1].split("END A")[0]
        self.assertIn("LAYER met3 ;", pin_a)
        self.assertIn("RECT 0.000 1.000 0.500 1.300 ;", pin_a)
        self.assertIn("DIRECTION INPUT ;", pin_a)
        vdd = text.split("PIN VDD")[1].split("END VDD")[0]
        self.assertIn("USE POWER ;", vdd)
        self.assertIn("RECT 4.000 0.000 5.600 5.000 ;", vdd)
        obs = text.split("  OBS")[1]
        for layer in ("met1", "met3", "met4"):
            self.assertIn(f"LAYER {layer} ;", obs)
        self.assertNotIn("LAYER met2 ;", obs)        # nothing drawn there
        # met3's obstruction is the outline less the pin: its area is 50 - 0.15 um2
        met3 = obs.split("LAYER met3 ;")[1].split("LAYER")[0]
        area = 0.0
        for line in met3.splitlines():
            w = line.split()
            if w and w[0] == "RECT":
                x0, y0, x1, y1 = map(float, w[1:5])
                area += (x1 - x0) * (y1 - y0)
        self.assertAlmostEqual(area, 50.0 - 0.15, places=6)

    def a_wire(self, box, label):
        """A 10 x 5 um cell (met1 at two corners) with one met3 wire, labelled A."""
        ly = db.Layout()
        ly.dbu = 0.001
        c = ly.create_cell("blk")
        c.shapes(ly.layer(70, 20)).insert(db.Box(*box))
        for b in ((0, 0, 10, 10), (9990, 4990, 10000, 5000)):
            c.shapes(ly.layer(68, 20)).insert(db.Box(*b))
        c.shapes(ly.layer(70, 5)).insert(db.Text("A", db.Trans(*label)))
        ly.write(str(self.gds))

    def test_signal_pin_clipped_to_the_edge(self):
        # A's met3 runs 3 um in from the left edge: its pin is the 1 um at the edge
        self.a_wire((0, 1000, 3000, 1300), (2500, 1150))
        wl.write_lef(str(self.gds), "blk", str(self.lef), ["A"])
        pin_a = self.lef.read_text().split("PIN A")[1].split("END A")[0]
        self.assertIn("RECT 0.000 1.000 1.000 1.300 ;", pin_a)

    def test_inner_signal_fails(self):
        # a labelled signal whose metal never reaches the outline is no pin
        self.a_wire((3000, 1000, 5000, 1300), (4000, 1150))
        with self.assertRaisesRegex(ValueError, "no met3 within"):
            wl.write_lef(str(self.gds), "blk", str(self.lef), ["A"])

    def test_output_direction(self):
        block(self.gds, [("A", (70, 5), 100, 1150), ("VDD", (71, 5), 4800, 2500)])
        wl.write_lef(str(self.gds), "blk", str(self.lef), ["A", "VDD"], outputs=["A"])
        self.assertIn("DIRECTION OUTPUT ;", self.lef.read_text().split("PIN A")[1].split("END A")[0])

    def test_missing_label_fails(self):
        block(self.gds, [("A", (70, 5), 100, 1150)])
        with self.assertRaisesRegex(ValueError, "no label.*VDD"):
            wl.write_lef(str(self.gds), "blk", str(self.lef), ["A", "VDD"])

    def test_label_on_no_metal_fails(self):
        block(self.gds, [("A", (70, 5), 3000, 4000), ("VDD", (71, 5), 4800, 2500)])
        with self.assertRaisesRegex(ValueError, "on no met3"):
            wl.write_lef(str(self.gds), "blk", str(self.lef), ["A", "VDD"])

    def test_origin_elsewhere_fails(self):
        block(self.gds, [("A", (70, 5), 100, 1150), ("VDD", (71, 5), 4800, 2500)], origin=(1000, 0))
        with self.assertRaisesRegex(ValueError, "not the origin"):
            wl.write_lef(str(self.gds), "blk", str(self.lef), ["A", "VDD"])

    def test_missing_gds_fails(self):
        with self.assertRaises(Exception):
            wl.write_lef(str(self.gds), "blk", str(self.lef), ["A"])


if __name__ == "__main__":
    unittest.main()
