"""Known answers for tools/strike_access.py: the case lines it reads and the window it picks."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import strike_access as sa  # noqa: E402

TIMES = ("wl_rise_ns = 1.02\nwl_fall_ns = 3.20\nsae_rise_ns = 2.80\nsae_fall_ns = 5.60\n"
         "wlw_rise_ns = 1.05\nwlw_fall_ns = 3.22\n")


def log(fails, order=None):
    """A run log of the whole grid; fails: {(node, kind, data, onset): (q_wrong, word_wrong)}."""
    lines = []
    nodes = order or sa.NODES
    for node in nodes:
        for onset in sa.ONSETS:
            for kind, data in (("read", 1), ("write", 0), ("read", 0), ("write", 1)):
                qw, ww = fails.get((node, kind, data, onset), (0, 0))
                lines.append(f"strike_access case node={node} kind={kind} data={data} "
                             f"onset_ns={onset:g} q_wrong={qw} word_wrong={ww}")
    return "\n".join(lines) + "\n" + TIMES


class Window(unittest.TestCase):
    def test_known_answer(self):
        fails = {("X2", "read", 0, 1.25): (1, 1), ("X2", "read", 0, 1.5): (0, 1),
                 ("X2", "read", 0, 1.75): (1, 0), ("X1", "read", 1, 3.0): (0, 1),
                 ("X3", "write", 1, 2.0): (0, 1)}
        cases, times = sa.parse_log(log(fails))
        self.assertEqual(times["sae_rise_ns"], 2.80)
        self.assertEqual(sa.window(cases, "read"), (0.75, ("X2", 0), 1.25, 3.0))
        self.assertEqual(sa.window(cases, "write"), (0.25, ("X3", 1), 2.0, 2.0))

    def test_no_failure(self):
        cases, _ = sa.parse_log(log({}))
        self.assertEqual(sa.window(cases, "read"), (0.0, ("X1", 0), None, None))

    def test_worst_in_either_order(self):
        a = {("X1", "write", 0, 1.0): (0, 1), ("X4", "write", 1, 1.0): (0, 1),
             ("X4", "write", 1, 1.25): (0, 1)}
        b = {("X1", "write", 0, 1.0): (0, 1), ("X1", "write", 0, 1.25): (0, 1),
             ("X4", "write", 1, 1.0): (0, 1)}
        for fails, worst in ((a, ("X4", 1)), (b, ("X1", 0))):
            for order in (sa.NODES, list(reversed(sa.NODES))):
                cases, _ = sa.parse_log(log(fails, order))
                self.assertEqual(sa.window(cases, "write")[:2], (0.5, worst))

    def test_mark(self):
        times = sa.parse_log(log({}))[1]
        self.assertEqual(sa.mark(0.5, times, "read"), "before WL")
        self.assertEqual(sa.mark(3.0, times, "read"), "WL high, SAE high")
        self.assertEqual(sa.mark(3.5, times, "write"), "after WL")


class Garbled(unittest.TestCase):
    def test_missing_case_fails(self):
        text = log({}).replace("strike_access case node=X3 kind=write data=1 onset_ns=5 q_wrong=0 word_wrong=0\n", "")
        with self.assertRaises(sa.RecordError):
            sa.parse_log(text)

    def test_garbled_case_fails(self):
        for bad in ("strike_access case node=X1 kind=read data=1 onset_ns=0.3 q_wrong=0 word_wrong=0",
                    "strike_access case node=X1 kind=read data=1 onset_ns=zero q_wrong=0 word_wrong=0",
                    "strike_access case node=X1 kind=read data=1 onset_ns=0 q_wrong=2 word_wrong=0",
                    "strike_access case node=X1 kind=read data=1 onset_ns=0 q_wrong=0 word_wrong=0"):
            with self.assertRaises(sa.RecordError):
                sa.parse_log(log({}) + bad + "\n")

    def test_missing_time_fails(self):
        with self.assertRaises(sa.RecordError):
            sa.parse_log(log({}).replace("sae_rise_ns = 2.80\n", ""))
        with self.assertRaises(sa.RecordError):
            sa.parse_log(log({}).replace("sae_rise_ns = 2.80", "sae_rise_ns = nan-ish"))
        with self.assertRaises(sa.RecordError):
            sa.parse_log(log({}).replace("sae_fall_ns = 5.60", "sae_fall_ns = -19.0"))


if __name__ == "__main__":
    unittest.main()
