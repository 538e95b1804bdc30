# ==============================================================================
# test_bits.py    Reception log reader against known logs
# ==============================================================================

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import bits  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class ReadBits(unittest.TestCase):

    def test_known_log(self):
        rows = bits.read_bits((CASES / "reception_known.log").read_text())
        self.assertEqual("".join(str(row[1]) for row in rows), "111110000011")
        self.assertEqual("".join(str(row[2]) for row in rows), "111110000111")
        self.assertAlmostEqual(rows[0][3], 21.5)

    def test_second_run_is_separate(self):
        rows = bits.read_bits((CASES / "reception_known.log").read_text(), run=1)
        self.assertEqual("".join(str(row[2]) for row in rows), "000001111100")

    def test_missing_period_fails(self):
        text = (CASES / "reception_known.log").read_text().replace("period 7 run 0", "period 70 run 0")
        with self.assertRaises(ValueError):
            bits.read_bits(text)

    def test_garbled_bit_fails(self):
        text = (CASES / "reception_known.log").read_text().replace("period 3 run 0 sent 1", "period 3 run 0 sent 2")
        with self.assertRaises(ValueError):
            bits.read_bits(text)

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            bits.read_bits("ngspice stopped\n")


if __name__ == "__main__":
    unittest.main()
