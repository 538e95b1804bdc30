# ==============================================================================
# test_rx75_bench.py    rx75 command bench at a corner and in a sample
# ==============================================================================

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from decks import ROOT, figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_rx75(folder, seed=""):
    """Exit code, figures and error text of bench/rx75.py on the stand-in."""
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(CASES / "standin_header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "standin_receiver.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_SEED=seed)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "rx75.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=900)
    return done.returncode, figures(done.stdout), done.stderr


class Rx75Bench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        base = pathlib.Path(cls.folder.name)
        cls.corner = run_rx75(base / "corner")
        cls.sample = run_rx75(base / "sample", seed="2")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_corner_runs_every_part(self):
        code, found, error = self.corner
        self.assertEqual(code, 0, error)
        self.assertEqual(found["errors"], 0)
        self.assertEqual(found["ripple_errors"], 0)
        self.assertAlmostEqual(found["ripple_shift_db"], 0.828, delta=0.02)
        self.assertAlmostEqual(found["compression_db"], 2.0, delta=0.05)
        self.assertEqual(found["test_exit_errors"], 0)

    def test_sample_leaves_out_the_unjudged_runs(self):
        code, found, error = self.sample
        self.assertEqual(code, 0, error)
        self.assertEqual(found["errors"], 0)
        self.assertEqual(found["gain_code"], 20)
        for name in ("ripple_errors", "ripple_shift_db", "compression_db"):
            self.assertNotIn(name, found)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_SEED="",
                               SIGNOFF_HEADER=str(CASES / "standin_header.spice"))
            environment.pop("SIGNOFF_NETLIST", None)
            done = subprocess.run([sys.executable, str(ROOT / "bench" / "rx75.py")],
                                  cwd=ROOT, env=environment, capture_output=True,
                                  text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_NETLIST", done.stderr)


if __name__ == "__main__":
    unittest.main()
