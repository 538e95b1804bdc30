# ==============================================================================
# test_measuring_benches.py    Select, residue and quench decks on a stand-in
# ==============================================================================

import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from decks import ROOT, run_deck  # noqa: E402

RECEIVER = "tests/cases/standin_receiver.spice"
FRONTEND = "tests/cases/standin_frontend.spice"
DETECTION = "tests/cases/standin_detection.spice"
QUENCH = "tests/cases/standin_quench.spice"
BOLTZMANN = 1.380649e-23


def run_bench(bench, settings="", standin=RECEIVER, failing=False):
    """Figures of a bench deck with a stand-in in place of the receiver, or
    those printed before ngspice stopped where the run is meant to fail."""
    title, body = (ROOT / "bench" / bench).read_text().split("\n", 1)
    return run_deck(f"{title}\n.param vdd = 1.2\n.include {standin}\n{settings}\n{body}",
                    failing=failing)


class Select(unittest.TestCase):

    def test_rejection_is_the_worse_side(self):
        figures = run_bench("select.sp")
        self.assertAlmostEqual(figures["rejection_low_db"], 12.04, delta=0.1)
        self.assertAlmostEqual(figures["rejection_high_db"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["rejection_db"], 12.04, delta=0.1)

    def test_rejection_is_the_worse_side_when_swapped(self):
        figures = run_bench("select.sp", ".param standin_low = 0.1\n.param standin_high = 0.25")
        self.assertAlmostEqual(figures["rejection_low_db"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["rejection_db"], 12.04, delta=0.1)

    def test_receive_offset_is_the_known_shift(self):
        figures = run_bench("select.sp")
        self.assertAlmostEqual(figures["test_to_receive_pct"], 0.2, delta=0.02)
        self.assertAlmostEqual(figures["on_channel_mv"], 10.0, delta=0.1)

    def test_silent_tank_fails(self):
        figures = run_bench("select.sp", ".param standin_tank = 0")
        self.assertEqual(figures["rejection_db"], -99)


class Residue(unittest.TestCase):

    def test_residue_is_the_known_level(self):
        figures = run_bench("residue.sp")
        # -50 dBm is 25 dB over the stand-in's 10 mV point, to the power 0.9
        level = 10*10**(0.9*25/20)
        self.assertAlmostEqual(figures["build_mv"], level, delta=0.01*level)
        self.assertAlmostEqual(figures["tank_uv"], level, delta=0.03*level)

    def test_silent_tank_fails(self):
        figures = run_bench("residue.sp", ".param standin_tank = 0")
        self.assertGreater(figures["tank_uv"], 20)


class Quench(unittest.TestCase):
    """The quench bench on the front-end stand-ins with a stand-in quench whose
    net conductance is a triangle: 1 mS at rest, falling at 20 kS/s for 90 ns
    from the QCLK edge and rising again, so t1 = 50 ns, the turnaround is at
    90 ns, t2 = 130 ns and A- = G' (40 ns)^2 = 32 pF."""

    @staticmethod
    def settings(extra=""):
        capacitance = 6.0e-12 + 0.02e-12
        frequency = 1/(2*math.pi*math.sqrt(5e-9*capacitance))
        loss = 8.69e-6*standin_crossing_ua(frequency, routing=0.13)
        return f".include {QUENCH}\n.param standin_loss = {loss:.6g}\n{extra}"

    @classmethod
    def setUpClass(cls):
        cls.figures = run_bench("quench.sp", cls.settings(), standin=FRONTEND)

    def test_crossings(self):
        self.assertAlmostEqual(self.figures["t1_ns"], 50, delta=3)
        self.assertAlmostEqual(self.figures["t2_ns"], 130, delta=3)

    def test_slope_and_area(self):
        self.assertAlmostEqual(self.figures["g_slope_ks"], 20, delta=1.5)
        self.assertAlmostEqual(self.figures["area_pf"], 32, delta=2)

    def test_rest_conductance(self):
        self.assertAlmostEqual(self.figures["g_rest_ms"], 1.0, delta=0.05)

    def test_tail_equal_in_both_periods(self):
        self.assertAlmostEqual(self.figures["iq_change_pct"], 0, delta=0.01)

    def test_window_lengths(self):
        self.assertAlmostEqual(self.figures["base_len_ns"], 25, delta=1)
        self.assertAlmostEqual(self.figures["peak_len_ns"], 25, delta=1)

    def test_window_that_never_regenerates_fails(self):
        figures = run_bench("quench.sp", self.settings(".param standin_slope = 0"),
                            standin=FRONTEND, failing=True)
        self.assertEqual(figures["t1_ns"], -1)
        self.assertEqual(figures["area_pf"], -1)


class NoiseChecks:
    """Crossing current and noise figure of a noise deck against the stand-in's
    resistors, and a failing figure with the tank out of band. A subclass sets
    the frequency figure, the crossing tolerance and how the deck runs."""

    frequency_figure = ""
    crossing_delta = 0.0

    @classmethod
    def run_noise(cls, settings="", failing=False):
        raise NotImplementedError

    @classmethod
    def setUpClass(cls):
        cls.figures = cls.run_noise()

    def test_crossing_is_the_known_tail(self):
        frequency = 1e6*self.figures[self.frequency_figure]
        expected = standin_crossing_ua(frequency, routing=0.13)
        self.assertAlmostEqual(self.figures["crossing_iq_ua"] / expected, 1,
                               delta=self.crossing_delta)

    def test_noise_figure_is_the_known_one(self):
        frequency = 1e6*self.figures[self.frequency_figure]
        expected = standin_noise_figure_db(frequency, routing=0.13)
        self.assertAlmostEqual(self.figures["nf_db"], expected, delta=0.05)

    def test_tank_out_of_band_fails(self):
        figures = self.run_noise(".param standin_tank_pf = 1", failing=True)
        self.assertEqual(figures["nf_db"], 99)


class NoisePort(NoiseChecks, unittest.TestCase):
    """The noise script of the receive benches, on the real top cell with
    stand-in blocks, whose routing resistors are noiseless."""

    frequency_figure = "noise_f0_mhz"
    crossing_delta = 0.02

    @classmethod
    def run_noise(cls, settings="", failing=False):
        return run_deck(NOISE_PORT.format(settings=settings), failing=failing)


NOISE_PORT = f"""noise script on stand-ins
.param vdd = 1.2
.include {FRONTEND}
.include {DETECTION}
{{settings}}
.include bench/receiver.spice
.include bench/noise_port.spice
.end
"""


def standin_noise_figure_db(frequency, routing=0.0):
    """Noise figure of the front-end stand-in from its resistors at 27 C, with
    noiseless routing resistance a side between the coil and the tank."""
    omega = 2*math.pi*frequency
    four_kt = 4*BOLTZMANN*300.15
    series = 50 + 1/(1j*omega*2.0e-12) + 4.35
    shunt = 5.17 + 1j*omega*18e-9

    def parallel(*impedances):
        return 1/sum(1/impedance for impedance in impedances)

    gain = parallel(shunt, 200)/(parallel(shunt, 200) + series)
    referred = four_kt*4.35
    referred += four_kt*5.17*abs(parallel(series, 200)/(parallel(series, 200) + shunt)/gain)**2
    referred += four_kt/200*abs(parallel(series, shunt, 200)/gain)**2
    coil = four_kt*0.72/abs(0.72 + routing + 1j*omega*2.5e-9)**2
    referred += coil/(2*20e-3**2*abs(gain)**2)
    return 10*math.log10(1 + referred/(4*BOLTZMANN*290*50))


def standin_crossing_ua(frequency, routing=0.0):
    """Tail current at which 8.69 S/A cancels the coil's and routing's loss."""
    omega = 2*math.pi*frequency
    coil = (1/(2*(0.72 + routing + 1j*omega*2.5e-9))).real
    return 1e6*coil/8.69


class Noise(NoiseChecks, unittest.TestCase):

    frequency_figure = "crossing_f0_mhz"
    crossing_delta = 0.01

    @classmethod
    def run_noise(cls, settings="", failing=False):
        return run_bench("noise.sp", standin=FRONTEND, failing=failing, settings=settings)

    def test_out_of_band_frequency_fails(self):
        figures = self.run_noise(".param standin_tank_pf = 1", failing=True)
        self.assertEqual(figures["crossing_f0_mhz"], -1e-6)


if __name__ == "__main__":
    unittest.main()
