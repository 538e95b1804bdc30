# ==============================================================================
# test_spicerun.py    Fatal messages of an ngspice log
# ==============================================================================

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from spicerun import faults  # noqa: E402

PAUSED = "1 : condition met: stop  when time = 1.12e-06\ndoAnalyses: {}\n"


class Faults(unittest.TestCase):

    def test_requested_pauses_are_no_fault(self):
        log = PAUSED.format("Too many iterations without convergence")
        log += PAUSED.format("pause requested")
        self.assertEqual(faults(log), [])

    def test_non_convergence_without_a_pause_is_a_fault(self):
        log = "doAnalyses: Too many iterations without convergence\n"
        self.assertEqual(faults(log), ["doAnalyses:"])

    def test_timestep_fault_after_a_pause_is_a_fault(self):
        log = PAUSED.format("pause requested")
        log += "doAnalyses: TRAN:  Timestep too small; time = 2e-08\n"
        self.assertEqual(faults(log), ["Timestep too small", "doAnalyses:"])


if __name__ == "__main__":
    unittest.main()
