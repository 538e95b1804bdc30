# ==============================================================================
# test_devices.py    Flattened device count on a known netlist
# ==============================================================================

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from devices import count, subcircuits  # noqa: E402

CASE = ROOT / "tests" / "cases" / "devices_nested.spice"


class Devices(unittest.TestCase):

    def test_nested_count(self):
        self.assertEqual(count(subcircuits([CASE]), "outer"), (5, 1))

    def test_leaf_count(self):
        self.assertEqual(count(subcircuits([CASE]), "inner"), (2, 0))

    def test_missing_block_fails(self):
        with self.assertRaises(KeyError):
            count(subcircuits([CASE]), "quench")


if __name__ == "__main__":
    unittest.main()
