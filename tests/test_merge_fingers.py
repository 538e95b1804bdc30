# ==============================================================================
# test_merge_fingers.py    Finger merging against a netlist of known answer
# ==============================================================================

import pathlib
import subprocess
import sys
import tempfile
import unittest

TOOLS = pathlib.Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import merge_fingers  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "merge_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (words[1:words.index(next(w for w in words if "=" in w))], params)
    return found


class MergeFingers(unittest.TestCase):

    def setUp(self):
        self.text = CASE.read_text()

    def test_parallel_fingers_merge(self):
        merged, read, written, dropped = merge_fingers.merge(self.text)
        nodes, params = devices(merged)["X0"]
        self.assertEqual(nodes, ["D", "G", "S", "B", "sg13_lv_nmos"])
        self.assertEqual(params["w"], "4u")
        self.assertEqual(params["ng"], "3")
        self.assertEqual(params["l"], "0.13u")
        self.assertEqual(params["pre_layout"], "0")

    def test_swapped_finger_adds_to_its_own_side(self):
        merged, _, _, _ = merge_fingers.merge(self.text)
        _, params = devices(merged)["X0"]
        self.assertEqual(params["ad"], "4p")
        self.assertEqual(params["as"], "1.25p")
        self.assertEqual(params["pd"], "8u")
        self.assertEqual(params["ps"], "3u")

    def test_swapped_finger_first(self):
        lines = self.text.splitlines()
        first = next(n for n, line in enumerate(lines) if line.startswith("X0"))
        lines[first], lines[first + 1] = lines[first + 1], lines[first]
        merged, _, _, _ = merge_fingers.merge("\n".join(lines))
        nodes, params = devices(merged)["X1"]
        self.assertEqual(nodes[:3], ["S", "G", "D"])
        self.assertEqual(params["as"], "4p")
        self.assertEqual(params["ad"], "1.25p")

    def test_unequal_lengths_kept_apart(self):
        merged, read, written, dropped = merge_fingers.merge(self.text)
        found = devices(merged)
        self.assertEqual(found["X3"][1]["l"], "0.5u")
        self.assertEqual(found["X3"][1]["w"], "1u")
        self.assertEqual((read, written, dropped), (5, 2, 1))

    def test_capacitors_kept(self):
        merged, _, _, _ = merge_fingers.merge(self.text)
        self.assertIn("X5 D S cap_cmim l=5u w=5u", merged)
        self.assertIn("Cw0 D S 1.5e-15", merged)
        self.assertNotIn("X4 ", merged)

    def test_multiplier_form(self):
        merged, read, written, dropped = merge_fingers.merge(self.text, multiplier=True)
        found = devices(merged)
        self.assertEqual((read, written, dropped), (5, 3, 1))
        self.assertEqual((found["X0"][1]["w"], found["X0"][1]["m"], found["X0"][1]["ng"]), ("1u", "2", "1"))
        self.assertEqual(found["X0"][1]["ad"], "1.5p")
        self.assertEqual(found["X0"][1]["as"], "0.375p")
        self.assertEqual((found["X2"][1]["w"], found["X2"][1]["m"]), ("2u", "1"))

    def test_garbled_line_fails(self):
        for bad in ("X9 D G S B sg13_lv_nmos w=1u l=0.13u as=0.5p ad=1p ps=1u pd=zero",
                    "X9 D G S sg13_lv_nmos w=1u l=0.13u as=0.5p ad=1p ps=1u pd=2u",
                    "X9 D G",
                    "Cw9 D 1e-15",
                    "M9 D G S B nmos"):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                merge_fingers.merge(self.text.replace(".ends cell", bad + "\n.ends cell"))

    def test_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(TOOLS / "merge_fingers.py"),
                                   str(pathlib.Path(folder) / "none.spice"), str(pathlib.Path(folder) / "out.spice")],
                                  capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
