"""Tests of tools/spread.py: charge spread over 0.5 um squares within a radius."""

import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import spread  # noqa: E402

CASES = os.path.join(HERE, "cases")


def layout(drains, tile=(-5.0, -5.0, 5.0, 5.0)):
    """A checked layout of one cell, xc11, covering the tile, from (node, type, rect) tuples."""
    return spread.parse_layout({
        "tile_um": list(tile),
        "cells": {"xc11": list(tile)},
        "drains": [{"cell": "xc11", "node": node, "type": t, "device": f"M{i}", "rect_um": list(rect)}
                   for i, (node, t, rect) in enumerate(drains)],
    })


class Squares(unittest.TestCase):
    def test_radius_zero_strikes_the_centre_square_alone(self):
        self.assertEqual(spread.struck_squares(1.0, 2.0, 0.0), [(1.0, 2.0)])

    def test_centres_on_the_radius_count(self):
        # radius 0.5: the centre and its four neighbours; the diagonals are 0.71 um away
        self.assertEqual(len(spread.struck_squares(0.0, 0.0, 0.5)), 5)
        # radius 1.0: 1 + 4 + 4 (0.71 um) + 4 (1.0 um) = 13; 1.12 um is out
        self.assertEqual(len(spread.struck_squares(0.0, 0.0, 1.0)), 13)

    def test_negative_radius_fails(self):
        with self.assertRaises(spread.SpreadError):
            spread.struck_squares(0.0, 0.0, -0.1)


class Spread(unittest.TestCase):
    def test_drains_that_cover_every_struck_square_collect_the_total(self):
        # radius 1 um at the origin: squares reach to 1.25 um; two drains split the area
        lay = layout([("x1", "n", (-2.0, -2.0, 0.1, 2.0)), ("x2", "p", (0.1, -2.0, 2.0, 2.0))])
        result = spread.spread(lay, 0.0, 0.0, 1.0, 200.0)
        self.assertEqual(result["squares"], 13)
        self.assertAlmostEqual(sum(result["charges"].values()), 200.0, places=9)
        self.assertAlmostEqual(result["collected_fc"], 200.0, places=9)
        self.assertAlmostEqual(result["deposited_fc"], 200.0, places=9)

    def test_a_drain_outside_the_radius_receives_nothing(self):
        # radius 1 um: the struck squares end at 1.25 um; a drain from 1.6 um gets nothing
        lay = layout([("x1", "n", (-0.3, -0.3, 0.3, 0.3)), ("x3", "n", (1.6, -0.5, 2.5, 0.5))])
        result = spread.spread(lay, 0.0, 0.0, 1.0, 200.0)
        self.assertEqual(result["charges"][("xc11", "x3", "n")], 0.0)
        self.assertGreater(result["charges"][("xc11", "x1", "n")], 0.0)

    def test_a_drain_past_the_radius_but_under_a_struck_square_collects(self):
        # DR-8's reach: the square centred 1 um away covers 1.0 to 1.25 um
        lay = layout([("x3", "n", (1.1, -0.1, 1.5, 0.1))])
        result = spread.spread(lay, 0.0, 0.0, 1.0, 130.0)
        self.assertAlmostEqual(result["charges"][("xc11", "x3", "n")], 10.0, places=9)

    def known_two_drains(self, order):
        # radius 0.5: five squares of 20 fC out of 100. Drain A covers the centre square and
        # the left half of the right square (x 0.25..0.5); drain B a quarter of the right
        # square (x 0.5..0.75, y -0.25..0). The right square splits 2:1 by overlap area.
        a = ("x1", "n", (-0.25, -0.25, 0.5, 0.25))
        b = ("x2", "p", (0.5, -0.25, 0.75, 0.0))
        drains = [a, b] if order == "ab" else [b, a]
        return spread.spread(layout(drains), 0.0, 0.0, 0.5, 100.0)

    def test_known_answer_two_drains_unequal_share_both_orders(self):
        for order in ("ab", "ba"):
            with self.subTest(order=order):
                result = self.known_two_drains(order)
                self.assertAlmostEqual(result["charges"][("xc11", "x1", "n")], 20.0 + 20.0 * 2 / 3, places=9)
                self.assertAlmostEqual(result["charges"][("xc11", "x2", "p")], 20.0 / 3, places=9)
                # three squares fall on no drain: 60 fC deposited there is lost
                self.assertAlmostEqual(result["collected_fc"], 40.0, places=9)
                self.assertAlmostEqual(result["deposited_fc"], 100.0, places=9)

    def test_two_drains_of_one_node_add(self):
        lay = layout([("x1", "n", (-0.25, -0.25, 0.0, 0.25)), ("x1", "n", (0.0, -0.25, 0.25, 0.0))])
        result = spread.spread(lay, 0.0, 0.0, 0.0, 30.0)
        self.assertEqual(list(result["charges"]), [("xc11", "x1", "n")])
        self.assertAlmostEqual(result["charges"][("xc11", "x1", "n")], 30.0, places=9)

    def test_the_example_cell_at_a_drain_pair(self):
        # tests/cases/spread_cell.json, 1 um radius centred between MN4 and MN1
        lay = spread.load_layout(os.path.join(CASES, "spread_cell.json"))
        result = spread.spread(lay, 1.6, 0.95, 1.0, 200.0)
        reached = {key for key, q in result["charges"].items() if q > 0}
        self.assertEqual(reached, {("xc11", "x4", "n"), ("xc11", "x1", "n")})
        self.assertLessEqual(result["collected_fc"], 200.0)
        self.assertAlmostEqual(sum(result["charges"].values()), result["collected_fc"], places=9)


class Classify(unittest.TestCase):
    def test_one_node_of_a_cell_is_single_two_are_multi(self):
        one = {("xc11", "x1", "n"): 150.0, ("xc11", "x1", "p"): 20.0, ("xc11", "x3", "n"): 0.0}
        two = {("xc11", "x1", "n"): 150.0, ("xc11", "x3", "n"): 20.0}
        self.assertEqual(spread.classify(one), "single")
        self.assertEqual(spread.classify(two), "multi")
        # the same two nodes given in the other order
        self.assertEqual(spread.classify(dict(reversed(list(two.items())))), "multi")

    def test_one_node_in_each_of_two_cells_is_single(self):
        self.assertEqual(spread.classify({("xc11", "x1", "n"): 90.0, ("xc12", "x3", "n"): 90.0}), "single")

    def test_more_than_the_single_node_rows_charge_is_multi(self):
        self.assertEqual(spread.classify({("xc11", "x2", "p"): 600.0}), "multi")

    def test_bitline_drains_do_not_count_as_storage_nodes(self):
        self.assertEqual(spread.classify({("xc11", "x1", "n"): 90.0, ("xc11", "bl", "n"): 90.0}), "single")

    def test_grid_covers_the_tile(self):
        lay = spread.load_layout(os.path.join(CASES, "spread_cell.json"))
        positions = spread.grid_positions(lay)
        self.assertEqual(len(positions), 13 * 11)
        self.assertEqual(positions[0], (0.0, 0.0))
        self.assertEqual(positions[-1], (6.0, 5.0))

    def test_grid_over_a_box_stays_inside_it(self):
        lay = spread.load_layout(os.path.join(CASES, "spread_cell.json"))
        positions = spread.grid_positions(lay, (1.0, 2.0, 3.2, 3.0))
        self.assertEqual(len(positions), 5 * 3)
        self.assertEqual((positions[0], positions[-1]), ((1.0, 2.0), (3.0, 3.0)))


class BadInput(unittest.TestCase):
    def run_cli(self, *argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = spread.main(list(argv))
        return code, out.getvalue(), err.getvalue()

    def test_missing_file_fails(self):
        code, _, err = self.run_cli("at", os.path.join(CASES, "no_such_layout.json"),
                                    "--x", "0", "--y", "0", "--radius", "1", "--charge", "200")
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", err)

    def test_garbled_file_fails(self):
        code, out, err = self.run_cli("at", os.path.join(CASES, "spread_garbled.json"),
                                      "--x", "0", "--y", "0", "--radius", "1", "--charge", "200")
        self.assertNotEqual(code, 0)
        self.assertIn("not JSON", err)
        self.assertEqual(out, "")

    def test_bad_fields_fail_with_a_message(self):
        good = {"tile_um": [0, 0, 2, 2], "cells": {"xc11": [0, 0, 2, 2]},
                "drains": [{"cell": "xc11", "node": "x1", "type": "n", "device": "MN1", "rect_um": [0, 0, 1, 1]}]}
        spread.parse_layout(good)
        bad = [
            ("no drains", {k: v for k, v in good.items() if k != "drains"}),
            ("type", {**good, "drains": [{**good["drains"][0], "type": "q"}]}),
            ("cell", {**good, "drains": [{**good["drains"][0], "cell": "xc99"}]}),
            ("rect order", {**good, "drains": [{**good["drains"][0], "rect_um": [1, 0, 0, 1]}]}),
            ("rect length", {**good, "drains": [{**good["drains"][0], "rect_um": [0, 0, 1]}]}),
            ("rect text", {**good, "drains": [{**good["drains"][0], "rect_um": [0, 0, "1", 1]}]}),
            ("no node", {**good, "drains": [{k: v for k, v in good["drains"][0].items() if k != "node"}]}),
            ("tile", {**good, "tile_um": "all"}),
            ("not an object", [good]),
        ]
        for what, data in bad:
            with self.subTest(what=what):
                with self.assertRaises(spread.SpreadError) as caught:
                    spread.parse_layout(data)
                self.assertTrue(str(caught.exception))

    def test_negative_charge_fails(self):
        lay = layout([("x1", "n", (-0.3, -0.3, 0.3, 0.3))])
        with self.assertRaises(spread.SpreadError):
            spread.spread(lay, 0.0, 0.0, 1.0, -5.0)

    def test_cli_prints_both_totals(self):
        code, out, _ = self.run_cli("at", os.path.join(CASES, "spread_cell.json"),
                                    "--x", "1.6", "--y", "0.95", "--radius", "1", "--charge", "200")
        self.assertEqual(code, 0)
        self.assertIn("deposited_fc = 200.0000", out)
        self.assertIn("collected_fc = ", out)


if __name__ == "__main__":
    unittest.main()
