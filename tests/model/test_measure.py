# =============================================================================
# test_measure.py      Measurements against signals with known answers
# =============================================================================

import math
import unittest

import numpy as np

import support
from model import bandwidth, measure, noise, spurs

FREF = 240e6
F0 = 32 * FREF


class Transfers(unittest.TestCase):
    def test_crossover_of_a_known_loop(self):
        # G = (fc / jf)(1 + fz / jf) exp(-j 2 pi f tau): |G| = 1 where
        # f^2 = (fc^2 + sqrt(fc^4 + 4 fc^2 fz^2)) / 2, margin 90 - atan(fz / f) - 360 f tau
        fc, fz, tau = 1.333e6, 0.347e6, 14.8e-9
        f = np.geomspace(0.2e6, 20e6, 40)
        open_loop = (fc / (1j * f)) * (1 + fz / (1j * f)) * np.exp(-2j * np.pi * f * tau)
        crossing = math.sqrt((fc ** 2 + math.sqrt(fc ** 4 + 4 * fc ** 2 * fz ** 2)) / 2)
        margin = 90 - math.degrees(math.atan(fz / crossing)) - 360 * crossing * tau
        measured, measured_margin = measure.crossover(f, open_loop)
        self.assertAlmostEqual(measured / crossing, 1.0, delta=0.005)
        self.assertAlmostEqual(measured_margin, margin, delta=0.3)
        self.assertAlmostEqual(crossing, 1.375e6, delta=2e3)
        self.assertAlmostEqual(margin, 68.5, delta=0.2)

    def test_minus_3db(self):
        f = np.geomspace(0.1e6, 30e6, 50)
        self.assertAlmostEqual(measure.minus_3db(f, 1 / (1 + 1j * f / 2e6)) / 2e6, 1.0, delta=0.005)
        with self.assertRaises(measure.MeasureError):
            measure.minus_3db(f, np.ones(f.size))

    def test_tone_and_sign(self):
        n = np.arange(4096)
        frequency = 64 * FREF / 4096
        reference = 2.0 * np.sin(2 * np.pi * frequency / FREF * n)
        output = 0.5 * np.sin(2 * np.pi * frequency / FREF * n - 0.3)
        h, g = measure.transfers(reference, output, output - reference, frequency, FREF)
        self.assertAlmostEqual(abs(h), 0.25, places=6)
        self.assertAlmostEqual(np.angle(h), -0.3, places=6)
        # X = G R / (1 + G), so -X / E = G
        self.assertAlmostEqual(abs(h - g / (1 + g)), 0.0, places=9)

    def test_linear_loop_against_hand_figures(self):
        # Kp Kdco = 420 kHz a step and word: f_c = Kp Kdco / (pi Delta f_dco)
        # = 1.333 MHz with kp alone. The latency from the pair's centre to the
        # centre of the code's two-cycle hold is 3.5 REF cycles plus the code
        # delay, 14.83 ns, so the margin is 90 - 360 f_c tau = 82.9 deg.
        block = support.ideal(kdco_hz=251.1e3, step_s=13.08e-12, code_delay_s=0.25e-9)
        hand_crossing = 420e3 / (math.pi * 13.08e-12 * F0)
        tau = 3.5 / FREF + 0.25e-9
        tones, closed, open_loop = bandwidth.sweep(block, 428, 0, 0.1, quantised=False,
                                                   frequencies_hz=np.geomspace(0.3e6, 8e6, 16))
        crossing, margin = measure.crossover(tones, open_loop)
        self.assertAlmostEqual(crossing / hand_crossing, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, 90 - 360 * hand_crossing * tau, delta=0.5)
        # with ki the zero is at ki / kp x 64 x 120 MHz / 2 pi = 0.347 MHz
        tones, closed, open_loop = bandwidth.sweep(block, 428, 498, 0.1, quantised=False,
                                                   frequencies_hz=np.geomspace(0.3e6, 8e6, 16))
        crossing, margin = measure.crossover(tones, open_loop)
        self.assertAlmostEqual(crossing / 1.375e6, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(0.347 / 1.375)) - 360 * 1.375e6 * tau,
                               delta=0.5)


    def test_linear_lock_gear(self):
        # kp_lock 107 is a quarter of 428: fc = 1.333 MHz / 4 = 0.3327 MHz and
        # a margin of 90 - 360 fc tau = 88.2 deg. ki_lock 31 puts the zero at
        # 31 / 107 / 64 x 120 MHz / 2 pi = 0.0865 MHz, so |G| = 1 at
        # f^2 = (fc^2 + sqrt(fc^4 + 4 fc^2 fz^2)) / 2, f = 0.3431 MHz, and the
        # margin is 90 - atan(fz / f) - 360 f tau = 74.0 deg.
        block = support.ideal(kdco_hz=251.1e3, step_s=13.08e-12, code_delay_s=0.25e-9)
        fc = 107 / 428 * 420e3 / (math.pi * 13.08e-12 * F0)
        tau = 3.5 / FREF + 0.25e-9
        targets = np.geomspace(0.2e6, 0.6e6, 6)
        tones, _, open_loop = bandwidth.sweep(block, 428, 498, 0.1, quantised=False,
                                              frequencies_hz=targets, lock_gains=(107, 0))
        crossing, margin = measure.crossover(tones, open_loop)
        self.assertAlmostEqual(crossing / fc, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, 90 - 360 * fc * tau, delta=0.5)
        fz = 31 / 107 / 64 * 120e6 / (2 * math.pi)
        hand = math.sqrt((fc ** 2 + math.sqrt(fc ** 4 + 4 * fc ** 2 * fz ** 2)) / 2)
        tones, _, open_loop = bandwidth.sweep(block, 428, 498, 0.1, quantised=False,
                                              frequencies_hz=targets, lock_gains=(107, 31))
        crossing, margin = measure.crossover(tones, open_loop)
        self.assertAlmostEqual(crossing / hand, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(fz / hand)) - 360 * hand * tau, delta=0.5)


class Jitter(unittest.TestCase):
    def test_white_time_error(self):
        # white, 1 ps rms at 240 MHz: 2 sigma^2 / fs flat, so 10 kHz to 100 MHz
        # holds sqrt((1e8 - 1e4) / 1.2e8) of it, 0.9128 ps
        rng = np.random.default_rng(3)
        sequence = 1e-12 * rng.standard_normal(1 << 18)
        self.assertAlmostEqual(measure.integrated_jitter_s(sequence, FREF) / 0.9128e-12, 1.0, delta=0.02)

    def test_known_phase_noise(self):
        # L = -100 dBc/Hz at 1 MHz in 1/f^2: 2 int L df from 1 to 100 MHz is
        # 2e2 (1e-6 - 1e-8) = 1.98e-4 rad^2, so 0.01407 rad, 0.2916 ps at 7.68 GHz
        f = np.geomspace(1e5, 1.2e8, 4000)
        ssb = -100 + 20 * np.log10(1e6 / f)
        self.assertAlmostEqual(measure.jitter_from_phase_noise_s(f, ssb, F0, 1e6, 1e8) / 0.2916e-12, 1.0,
                               delta=0.005)
        sequence = noise.dco_phase_noise_s(noise.generator(1, "test"), 1 << 18, FREF, F0, -100.0, 0.0)
        self.assertAlmostEqual(measure.integrated_jitter_s(sequence, FREF, 1e6, 1e8) / 0.2916e-12, 1.0,
                               delta=0.03)
        # a 1 MHz flicker corner adds 2e2 x 1e6 x (1e-12 - 1e-16) / 2 = 1e-4 rad^2: 0.3578 ps
        sequence = noise.dco_phase_noise_s(noise.generator(1, "test"), 1 << 18, FREF, F0, -100.0, 1e6)
        self.assertAlmostEqual(measure.integrated_jitter_s(sequence, FREF, 1e6, 1e8) / 0.3578e-12, 1.0,
                               delta=0.03)

    def test_band_outside_spectrum(self):
        with self.assertRaises(measure.MeasureError):
            measure.integrated_jitter_s(np.zeros(1 << 12), FREF, segment=1 << 12)
        with self.assertRaises(measure.MeasureError):
            measure.integrated_jitter_s(np.full(1 << 16, np.nan), FREF)


class Spurs(unittest.TestCase):
    def test_sinusoidal_frequency(self):
        # 100 kHz peak at 10 MHz, held a REF cycle: sinc(pi 10 / 240) = 0.99715
        # of it in the line, spur 20 log10(1e5 / 2e7) = -46.02 dBc
        cycles = 2400
        offset = 10e6
        start = np.arange(cycles) / FREF
        middle = start + 0.5 / FREF
        f_after = F0 + 1e5 * np.sin(2 * np.pi * offset * middle)
        line = measure.frequency_line_hz(f_after, 1 / FREF, 0.0, offset)
        self.assertAlmostEqual(line / 0.99715e5, 1.0, delta=1e-4)
        self.assertAlmostEqual(measure.fm_spur_dbc(1e5, offset), -46.02, delta=0.01)

    def test_toggling_code(self):
        # a code toggling every update is a square wave at REF/4 (4/pi of its
        # peak in the line) and nothing at REF/2, because each code holds two cycles
        a = 125e3
        f_after = F0 + a * np.array([1, 1, -1, -1] * 300, dtype=float)
        self.assertAlmostEqual(measure.frequency_line_hz(f_after, 1 / FREF, 0.25e-9, FREF / 4) / (4 * a / math.pi),
                               1.0, delta=1e-6)
        self.assertLess(measure.frequency_line_hz(f_after, 1 / FREF, 0.25e-9, FREF / 2), 1e-6 * a)
        with self.assertRaises(measure.MeasureError):
            measure.frequency_line_hz(f_after[:-1], 1 / FREF, 0.0, FREF / 4)

    def test_supply_spur(self):
        # 240 MHz: j wL = 1.508j, 1 / jwC = -3.316j, |Z| = |(0.5 + 1.508j)(-3.316j)| / |0.5 - 1.808j| = 2.810
        # 1 mA gives 2.810 mV, 50 MHz/V gives 140.5 kHz, 20 log10(140.5e3 / 480e6) = -70.67 dBc
        block = support.typical()
        self.assertAlmostEqual(spurs.supply_impedance_ohm(240e6, 1e-9, 0.5, 200e-12), 2.810, delta=0.002)
        self.assertAlmostEqual(spurs.supply_spur_dbc(block, 1e-3, 240e6), -70.67, delta=0.02)
        self.assertAlmostEqual(spurs.worst_sum_dbc(-40.0, -40.0), -40.0 + 20 * math.log10(2), places=9)


class Picks(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([(3, "a"), (7, "b")]), (7, "b"))
        self.assertEqual(measure.worst([(7, "b"), (3, "a")]), (7, "b"))
        with self.assertRaises(measure.MeasureError):
            measure.worst([])
        with self.assertRaises(measure.MeasureError):
            measure.worst([(3, "a"), (math.nan, "b")])

    def test_settle_word(self):
        self.assertEqual(measure.settle_word([9, 7, 3, 1, -1, 1]), 3)
        self.assertEqual(measure.settle_word([1, -1, 3, 1]), 3)
        self.assertEqual(measure.settle_word([3, 3]), 2)
        self.assertEqual(measure.settle_word([-1, 1]), 0)
        for words in ([2, 1], [17], []):
            with self.assertRaises(measure.MeasureError):
                measure.settle_word(words)


if __name__ == "__main__":
    unittest.main()
