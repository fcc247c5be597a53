"""The configurations beside signoff/lessflip.toml run at the specification's corners: every
[[corner]] they write out is the locked limits file's corner of that name, key for key, and
signoff/strike_busy.toml (the project's row strike_busy_errors) has all five."""

import os
import sys
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sweeps  # noqa: E402

SIGNOFF = os.path.join(ROOT, "signoff")


def corners(path):
    with open(path, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f).get("corner", [])}


def differences(locked, own):
    """Lines naming each corner of own that is not locked's corner of the same name."""
    out = []
    for name, corner in own.items():
        if name not in locked:
            out.append(f"{name}: not a corner of the specification")
        elif corner != locked[name]:
            out.append(f"{name}: {corner} against the specification's {locked[name]}")
    return out


class Corners(unittest.TestCase):
    def setUp(self):
        self.locked = corners(os.path.join(SIGNOFF, "lessflip.limits.toml"))
        self.assertEqual(sorted(self.locked), ["ff", "fs", "sf", "ss", "tt"])

    def test_configurations(self):
        for name in sorted(os.listdir(SIGNOFF)):
            if not name.endswith(".toml") or name in ("lessflip.toml", "lessflip.limits.toml", "lessflip.cells.toml"):
                continue
            own = corners(os.path.join(SIGNOFF, name))
            self.assertEqual(differences(self.locked, own), [], name)

    def test_strike_busy_has_all_five(self):
        self.assertEqual(sorted(corners(os.path.join(SIGNOFF, "strike_busy.toml"))), sorted(self.locked))

    def test_a_changed_corner_is_found(self):
        own = {k: dict(v) for k, v in self.locked.items()}
        own["ss"]["vdd"] = 1.8
        own["xx"] = dict(own["tt"], name="xx")
        found = differences(self.locked, own)
        self.assertEqual(len(found), 2, found)
        self.assertTrue(found[0].startswith("ss:") or found[1].startswith("ss:"))


class SweepConfigs(unittest.TestCase):
    def test_each_swept_bench_is_in_its_configuration(self):
        for bench in sweeps.BLOCK_BENCHES:
            path = os.path.join(ROOT, sweeps.config_of(bench))
            with open(path, "rb") as f:
                names = [b["name"] for b in tomllib.load(f).get("bench", [])]
            self.assertIn(bench, names, path)


if __name__ == "__main__":
    unittest.main()
