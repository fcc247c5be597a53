"""Tests of tools/spread.py: charge spread over 0.5 um squares within a radius."""

import importlib.util
import io
import math
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import spread  # noqa: E402

CASES = os.path.join(HERE, "cases")


def load_bench():
    """benches/spread.py as a module (its name is the tool's, so it is loaded by path)."""
    spec = importlib.util.spec_from_file_location("spread_bench", os.path.join(HERE, "..", "benches", "spread.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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


class NearestAccounting(unittest.TestCase):
    # radius 0.5 at the origin: five squares of 20 fC out of 100. Drain A lies under the centre
    # square alone; drain B starts 0.3 um right of the right square's centre, nearer it than A
    # (0.4 um); the left, upper and lower squares are nearest A.
    A = ("x1", "n", (-0.1, -0.1, 0.1, 0.1))
    B = ("x3", "n", (0.8, -0.1, 1.0, 0.1))

    def test_known_answer_both_orders(self):
        for drains in ([self.A, self.B], [self.B, self.A]):
            with self.subTest(first=drains[0][0]):
                lay = layout(drains)
                near = spread.spread(lay, 0.0, 0.0, 0.5, 100.0, "nearest")
                self.assertAlmostEqual(near["charges"][("xc11", "x1", "n")], 80.0, places=9)
                self.assertAlmostEqual(near["charges"][("xc11", "x3", "n")], 20.0, places=9)
                tool = spread.spread(lay, 0.0, 0.0, 0.5, 100.0, "tool")
                self.assertAlmostEqual(tool["charges"][("xc11", "x1", "n")], 20.0, places=9)
                self.assertEqual(tool["charges"][("xc11", "x3", "n")], 0.0)
                self.assertAlmostEqual(tool["lost_fc"], 80.0, places=9)

    def test_nearest_sums_to_the_total(self):
        lay = spread.load_layout(os.path.join(CASES, "spread_cell.json"))
        for x, y, radius in ((3.0, 2.5, 1.0), (0.2, 0.2, 2.0), (5.9, 4.9, 1.5)):
            with self.subTest(x=x, y=y, radius=radius):
                result = spread.spread(lay, x, y, radius, 300.0, "nearest")
                self.assertAlmostEqual(sum(result["charges"].values()), 300.0, places=9)
                self.assertAlmostEqual(result["collected_fc"], 300.0, places=9)
                self.assertAlmostEqual(result["lost_fc"], 0.0, places=9)

    def test_nearest_bounds_the_tool_rule_drain_by_drain(self):
        lay = spread.load_layout(os.path.join(CASES, "spread_cell.json"))
        for x, y in spread.grid_positions(lay):
            tool = spread.spread(lay, x, y, 1.0, 200.0, "tool")["charges"]
            near = spread.spread(lay, x, y, 1.0, 200.0, "nearest")["charges"]
            for key, q in tool.items():
                self.assertGreaterEqual(near[key], q - 1e-9)

    def test_a_tie_splits_the_share(self):
        lay = layout([("x1", "n", (0.5, -0.1, 0.7, 0.1)), ("x2", "p", (-0.7, -0.1, -0.5, 0.1))])
        result = spread.spread(lay, 0.0, 0.0, 0.0, 30.0, "nearest")
        self.assertAlmostEqual(result["charges"][("xc11", "x1", "n")], 15.0, places=9)
        self.assertAlmostEqual(result["charges"][("xc11", "x2", "p")], 15.0, places=9)

    def test_an_unknown_accounting_fails(self):
        with self.assertRaises(spread.SpreadError):
            spread.spread(layout([self.A]), 0.0, 0.0, 0.5, 100.0, "fair")


class CollectedShare(unittest.TestCase):
    def strikes(self, *pairs):
        return [{"deposited_fc": d, "collected_fc": c} for d, c in pairs]

    def test_median_of_unequal_shares_in_both_orders(self):
        # 10 %, 20 %, 90 %: the median is 20 %, not their mean (40 %) nor the share of the
        # charges summed (150 of 500, 30 %)
        strikes = self.strikes((200.0, 20.0), (200.0, 40.0), (100.0, 90.0))
        self.assertAlmostEqual(spread.collected_pct(strikes), 20.0, places=9)
        self.assertAlmostEqual(spread.collected_pct(strikes[::-1]), 20.0, places=9)

    def test_median_of_an_even_count(self):
        self.assertAlmostEqual(spread.collected_pct(self.strikes((100.0, 10.0), (100.0, 30.0))), 20.0, places=9)

    def test_from_a_strike_with_lost_squares(self):
        # the two-drain case of Spread: 40 of 100 fC collected
        result = Spread().known_two_drains("ab")
        self.assertAlmostEqual(spread.collected_pct([result]), 40.0, places=9)

    def test_missing_or_garbled_input_fails(self):
        bad = [[], [{"deposited_fc": 200.0}], self.strikes((0.0, 0.0)), self.strikes((100.0, 120.0)),
               self.strikes((100.0, -1.0)), [{"deposited_fc": "lots", "collected_fc": 1.0}], [None]]
        for strikes in bad:
            with self.subTest(strikes=strikes):
                with self.assertRaises(spread.SpreadError):
                    spread.collected_pct(strikes)


class PairMidpoint(unittest.TestCase):
    def test_side_by_side_both_orders(self):
        # gap 2 um in x; the y ranges overlap from 0.5 to 1.0, so the midpoint is at y 0.75
        lay = layout([("x1", "n", (0.0, 0.0, 1.0, 1.0)), ("x3", "n", (3.0, 0.5, 4.0, 2.0))])
        for first, second in ((("x1", "n"), ("x3", "n")), (("x3", "n"), ("x1", "n"))):
            with self.subTest(first=first):
                x, y, gap = spread.pair_midpoint(lay, "xc11", first, second)
                self.assertAlmostEqual(x, 2.0, places=9)
                self.assertAlmostEqual(y, 0.75, places=9)
                self.assertAlmostEqual(gap, 2.0, places=9)

    def test_diagonal(self):
        # corners (1, 1) and (4, 5): 5 um apart, the midpoint at (2.5, 3)
        lay = layout([("x2", "p", (0.0, 0.0, 1.0, 1.0)), ("x3", "n", (4.0, 5.0, 5.0, 6.0))])
        x, y, gap = spread.pair_midpoint(lay, "xc11", ("x2", "p"), ("x3", "n"))
        self.assertEqual((round(x, 9), round(y, 9), round(gap, 9)), (2.5, 3.0, 5.0))

    def test_the_nearest_junctions_of_a_member_count(self):
        # X1n has two junctions; the one 1 um from X3n sets the midpoint, in either order
        near, far, other = (("x1", "n", (10.0, 0.0, 11.0, 1.0)), ("x1", "n", (0.0, 0.0, 1.0, 1.0)),
                            ("x3", "n", (12.0, 0.0, 13.0, 1.0)))
        for drains in ([far, near, other], [near, far, other]):
            with self.subTest(order=drains[0][2]):
                x, y, gap = spread.pair_midpoint(layout(drains, (-1.0, -1.0, 14.0, 2.0)), "xc11", ("x1", "n"), ("x3", "n"))
                self.assertEqual((round(x, 9), round(y, 9), round(gap, 9)), (11.5, 0.5, 1.0))

    def test_the_example_cell(self):
        # MN1 ends at x 2.74, MN3 starts at 4.7, both from y 0.7 to 1.2
        lay = spread.load_layout(os.path.join(CASES, "spread_cell.json"))
        x, y, gap = spread.pair_midpoint(lay, "xc11", ("x1", "n"), ("x3", "n"))
        self.assertEqual((round(x, 9), round(y, 9), round(gap, 9)), (3.72, 0.95, 1.96))

    def test_a_missing_member_fails(self):
        lay = layout([("x1", "n", (0.0, 0.0, 1.0, 1.0))])
        for cell, second in (("xc11", ("x3", "n")), ("xc11", ("x1", "p")), ("xc99", ("x1", "n"))):
            with self.subTest(cell=cell, second=second):
                with self.assertRaises(spread.SpreadError):
                    spread.pair_midpoint(lay, cell, ("x1", "n"), second)


class Ladder(unittest.TestCase):
    def test_quarter_octaves_down_from_the_top(self):
        ladder = spread.charge_ladder(12800.0, 4, 37)
        self.assertEqual(len(ladder), 37)
        self.assertEqual(ladder[-1], 12800.0)
        self.assertAlmostEqual(ladder[0], 25.0, places=9)
        for a, b in zip(ladder, ladder[1:]):
            self.assertAlmostEqual(b / a, 2 ** 0.25, places=12)

    def test_bad_ladders_fail(self):
        for args in ((12800.0, 4, 0), (12800.0, 0, 5), (-1.0, 4, 5), (math.nan, 4, 5), (100.0, 2.5, 5)):
            with self.subTest(args=args):
                with self.assertRaises(spread.SpreadError):
                    spread.charge_ladder(*args)


class Search(unittest.TestCase):
    LADDER = [100.0 * 2 ** k for k in range(8)]   # 100 fC to 12.8 pC

    @staticmethod
    def thresholds(values):
        """A synthetic upset: case i upsets at a charge of values[i] or more (None: never)."""
        return lambda case, q: values[case] is not None and q >= values[case]

    def test_the_lowest_rung_at_or_over_the_threshold(self):
        # 300 fC lies between the rungs 200 and 400: 400, not 200 or 800
        result = spread.lowest_upset(self.LADDER, [0], self.thresholds([300.0]))
        self.assertEqual((result["upset"], result["charge_fc"], result["case"]), (True, 400.0, 0))
        self.assertFalse(result["at_bottom"])
        # a threshold on a rung is that rung
        self.assertEqual(spread.lowest_upset(self.LADDER, [0], self.thresholds([1600.0]))["charge_fc"], 1600.0)

    def test_the_lowest_of_unequal_cases_in_both_orders(self):
        for values, lowest in (([700.0, 300.0], 1), ([300.0, 700.0], 0)):
            with self.subTest(values=values):
                result = spread.lowest_upset(self.LADDER, [0, 1], self.thresholds(values))
                self.assertEqual((result["charge_fc"], result["case"]), (400.0, lowest))

    def test_a_later_lower_case_is_bisected(self):
        # the first case sets 6400, the third goes lower, to 200; the second never upsets
        result = spread.lowest_upset(self.LADDER, [0, 1, 2], self.thresholds([5000.0, None, 150.0]))
        self.assertEqual((result["charge_fc"], result["case"]), (200.0, 2))

    def test_none_up_to_the_top_rung(self):
        tried = []

        def never(case, q):
            tried.append(q)
            return False
        result = spread.lowest_upset(self.LADDER, [0, 1, 2], never)
        self.assertEqual((result["upset"], result["charge_fc"], result["case"]), (False, 12800.0, None))
        self.assertIn(12800.0, tried)        # "none up to" is a charge that was simulated
        self.assertEqual(result["trials"], len(tried))

    def test_an_upset_at_the_bottom_rung_is_flagged(self):
        result = spread.lowest_upset(self.LADDER, [0], self.thresholds([10.0]))
        self.assertEqual((result["charge_fc"], result["at_bottom"]), (100.0, True))

    def test_trials_are_counted_not_timed(self):
        # one case: ceil(log2(8 + 1)) = 4 trials at most; each further case one more trial
        # unless it goes lower
        for threshold in (None, 50.0, 150.0, 1000.0, 12800.0, 20000.0):
            with self.subTest(threshold=threshold):
                result = spread.lowest_upset(self.LADDER, [0], self.thresholds([threshold]))
                self.assertLessEqual(result["trials"], 4)
        result = spread.lowest_upset(self.LADDER, [0, 1, 2, 3], self.thresholds([1000.0, 3000.0, 5000.0, None]))
        self.assertLessEqual(result["trials"], 4 + 3)

    def test_misuse_fails(self):
        for ladder, cases in (([], [0]), ([200.0, 100.0], [0]), ([100.0, 100.0], [0]), ([0.0, 1.0], [0]),
                              ([100.0, "200"], [0]), ([100.0, 200.0], [])):
            with self.subTest(ladder=ladder, cases=cases):
                with self.assertRaises(spread.SpreadError):
                    spread.LadderSearch(ladder, cases)
        search = spread.LadderSearch(self.LADDER, [0])
        with self.assertRaises(spread.SpreadError):
            search.result()                      # not over
        search.next_trial()
        with self.assertRaises(spread.SpreadError):
            search.record(1)                     # not a bool
        search.record(True)
        while search.next_trial() is not None:
            search.record(False)
        with self.assertRaises(spread.SpreadError):
            search.record(False)                 # nothing pending


class Bench(unittest.TestCase):
    """The spread bench's own helpers (benches/spread.py)."""

    def setUp(self):
        self.bench = load_bench()

    def test_strike_points_at_the_critical_pairs(self):
        lay = spread.load_layout(os.path.join(CASES, "spread_cell.json"))
        cases = self.bench.search_cases(lay, 1.5, "tool")
        self.assertEqual([(name, state) for name, state, _, _, _ in cases],
                         [("x1n/x3n", 1), ("x2p/x4p", 1), ("x2p/x3n", 1), ("x4p/x1n", 1),
                          ("x2n/x4n", 0), ("x1p/x3p", 0), ("x1p/x2n", 0), ("x3p/x4n", 0)])
        name, state, (x, y), unit, reached = cases[0]
        self.assertEqual((round(x, 9), round(y, 9)), (3.72, 0.95))
        # 1 fC deposited: what the drains collect is at most that
        for case in cases:
            self.assertLessEqual(sum(case[3].values()), 1.0 + 1e-9)
        near = self.bench.search_cases(lay, 1.5, "nearest")
        for case in near:
            self.assertAlmostEqual(sum(case[3].values()), 1.0, places=9)

    def test_parse_reads_every_run_and_fails_on_an_error(self):
        text = "RESULT p1 1 0\nRESULT p1 0 2\n"
        self.assertEqual(self.bench.parse(text, [("p1", 1), ("p1", 0)]), {("p1", 1): False, ("p1", 0): True})
        bad = [(text, [("p1", 1), ("p2", 1)]),                       # a run that reported nothing
               ("RESULT p1 1\n", [("p1", 1)]),                      # garbled
               ("RESULT p1 1 many\n", [("p1", 1)]),
               ('Error: RHS "v(vdd)[0]/2" invalid\n' + text, [("p1", 1)])]   # the judge failed
        for output, tags in bad:
            with self.subTest(output=output):
                with self.assertRaises(self.bench.BenchError):
                    self.bench.parse(output, tags)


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
