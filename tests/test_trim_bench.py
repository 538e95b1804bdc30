# ==============================================================================
# test_trim_bench.py    Trim command bench and counter on known answers
# ==============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from decks import ROOT, figures, run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_trim(folder, netlist=None, header=None, seed=""):
    """Exit code, figures and error text of bench/trim.py on the stand-in."""
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(header or CASES / "standin_header.spice"),
                       SIGNOFF_NETLIST=str(netlist or CASES / "standin_receiver.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_SEED=seed)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "trim.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=600)
    return done.returncode, figures(done.stdout), done.stderr


def standin_leak_dbm():
    """Port power of 10 uA at 915 MHz into RFIN, 200 ohm, through the L-match."""
    omega = 2*math.pi*915e6
    series = 4.35 + 1/(1j*omega*2.0e-12) + 50
    admittance = 1/200 + 1/(5.17 + 1j*omega*18e-9) + 1/series
    port = 10e-6/admittance*50/series
    return 10*math.log10(abs(port)**2/(2*50)/1e-3)


class TrimBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not installed")
        cls.folder = tempfile.TemporaryDirectory()
        cls.code, cls.nominal, cls.error = run_trim(pathlib.Path(cls.folder.name) / "nominal")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_search_finds_the_known_code(self):
        self.assertEqual(self.code, 0, self.error)
        self.assertEqual(self.nominal["trim_code"], 15)
        self.assertAlmostEqual(self.nominal["test_freq_mhz"], 915.0, delta=0.2)
        self.assertLess(self.nominal["freq_error_pct"], 0.03)

    def test_counter_reads_the_gate(self):
        self.assertAlmostEqual(self.nominal["gate_freq_mhz"], 915.0, delta=0.2)
        self.assertAlmostEqual(self.nominal["count"], 915, delta=1)
        self.assertLessEqual(self.nominal["count_error"], 1)

    def test_startup_is_the_known_ramp(self):
        self.assertAlmostEqual(self.nominal["startup_ns"], 180, delta=5)

    def test_leakage_is_the_known_port_power(self):
        self.assertAlmostEqual(self.nominal["leak_dbm"], standin_leak_dbm(), delta=0.3)

    def test_mismatch_sample_leaves_out_the_counted_run(self):
        code, sample, _ = run_trim(pathlib.Path(self.folder.name) / "sample", seed="1")
        self.assertEqual(code, 0)
        self.assertEqual(sample["trim_code"], 15)
        self.assertNotIn("count_error", sample)
        self.assertNotIn("startup_ns", sample)

    def test_silent_tank_fails_the_bench(self):
        silent = pathlib.Path(self.folder.name) / "silent.spice"
        text = (CASES / "standin_receiver.spice").read_text()
        silent.write_text(re.sub(r"(?m)^\.param standin_tank\s*=\s*1", ".param standin_tank = 0", text))
        code, figures, _ = run_trim(pathlib.Path(self.folder.name) / "silent", netlist=silent)
        self.assertEqual(figures.get("freq_error_pct"), 99)
        self.assertEqual(figures.get("count_error"), 99)
        self.assertEqual(figures.get("startup_ns"), 9999)

    def test_search_off_the_top_fails_only_the_frequency(self):
        high = pathlib.Path(self.folder.name) / "high.spice"
        text = (CASES / "standin_receiver.spice").read_text()
        high.write_text(re.sub(r"(?m)^\.param standin_base\s*=.*$", ".param standin_base = 1100e6", text))
        code, figures, _ = run_trim(pathlib.Path(self.folder.name) / "high", netlist=high)
        self.assertEqual(code, 0)
        self.assertEqual(figures["trim_code"], 31)
        self.assertEqual(figures["freq_error_pct"], 99)
        self.assertAlmostEqual(figures["count"], 1007, delta=1)
        self.assertLessEqual(figures["count_error"], 1)

    def test_missing_header_fails_the_bench(self):
        code, _, _ = run_trim(pathlib.Path(self.folder.name) / "missing",
                           header=pathlib.Path(self.folder.name) / "nothing.spice")
        self.assertNotEqual(code, 0)


class Counter(unittest.TestCase):

    def count(self, frequency):
        text = (CASES / "counter_alone.sp").read_text()
        text = text.replace(".param fdiv = 457.5e6", f".param fdiv = {frequency}")
        found = run_deck(text, timeout=300)
        if "count" not in found:
            raise RuntimeError("no count from the counter deck")
        return found

    def test_counter_at_915_mhz(self):
        figures = self.count(457.5e6)
        self.assertEqual(figures["count"], 915)
        self.assertAlmostEqual(figures["done_us"], 2.82, delta=0.01)

    def test_counter_at_100_mhz(self):
        self.assertEqual(self.count(50e6)["count"], 100)


if __name__ == "__main__":
    unittest.main()
