# ==============================================================================
# test_bench_scripts.py    Search and reception scripts on a stand-in
# ==============================================================================

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from decks import ROOT, run_deck  # noqa: E402

DECK = ROOT / "tests" / "cases" / "standin_rx.sp"


def run_standin(settings="", compression=False):
    """Figures printed by the stand-in deck, with extra control lines first."""
    text = DECK.read_text().replace("set tstep = 50p", "set tstep = 50p\n" + settings, 1)
    if compression:
        text = text.replace("let rx_compression = 0", "let rx_compression = 1")
    return run_deck(text)


class Scripts(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_standin()

    def test_trim_search_finds_the_known_code(self):
        self.assertEqual(self.nominal["trim_code"], 15)
        self.assertAlmostEqual(self.nominal["test_freq_mhz"], 915.0, delta=0.2)

    def test_gain_search_finds_the_known_code(self):
        self.assertEqual(self.nominal["gain_code"], 20)
        self.assertEqual(self.nominal["search_ok"], 1)
        self.assertEqual(self.nominal["test_exit_errors"], 0)

    def test_matching_bits_count_no_error(self):
        self.assertEqual(self.nominal["errors"], 0)
        self.assertEqual(self.nominal["ripple_errors"], 0)

    def test_ripple_shift_is_the_known_ratio(self):
        self.assertAlmostEqual(self.nominal["ripple_shift_db"], 0.828, delta=0.02)

    def test_inverted_bits_fail_the_recovery_check(self):
        # inverted DOUT stays high after the carrier-off period, so the
        # recovery check fails and every figure with it
        swapped = run_standin("alterparam standin_swap = 1")
        self.assertEqual(swapped["recovery_ok"], 0)
        self.assertEqual(swapped["test_exit_errors"], 1)
        self.assertEqual(swapped["errors"], 99)
        self.assertEqual(swapped["ripple_errors"], 99)

    def test_failed_recovery_raises_the_code(self):
        # the trials end on 20 before 5 us, and from then on the tone needs
        # code 21, so the recovery check at 20 fails and 21 passes
        raised = run_standin("alterparam standin_late = 5u")
        self.assertEqual(raised["gain_code"], 21)
        self.assertEqual(raised["gain_raised"], 1)
        self.assertEqual(raised["recovery_ok"], 1)

    def test_recovery_fails_after_two_raises(self):
        raised = run_standin("alterparam standin_late = 5u\nalterparam standin_rise = 3")
        self.assertEqual(raised["gain_code"], 22)
        self.assertEqual(raised["gain_raised"], 2)
        self.assertEqual(raised["recovery_ok"], 0)
        self.assertEqual(raised["errors"], 99)

    def test_noise_figure_is_printed(self):
        self.assertAlmostEqual(self.nominal["nf_db"], 3.78, delta=0.05)
        self.assertEqual(self.nominal["recovery_ok"], 1)

    def test_compression_is_the_known_ratio(self):
        figures = run_standin(compression=True)
        self.assertAlmostEqual(figures["envelope_mv"], 10.0, delta=0.1)
        self.assertAlmostEqual(figures["compression_db"], 2.0, delta=0.05)

    def test_silent_tank_fails_every_figure(self):
        silent = run_standin("alterparam standin_tank = 0")
        self.assertEqual(silent["search_ok"], 0)
        self.assertEqual(silent["errors"], 99)
        self.assertEqual(silent["ripple_shift_db"], 99)
        self.assertEqual(silent["supply_ma"], 99)


if __name__ == "__main__":
    unittest.main()
