# =============================================================================
# test_tdc.py      TDC word of known lags, as tdc_decode.sv decodes it
# =============================================================================

import unittest

import support  # noqa: F401
from model import tdc

STEP = 13.0e-12
ZERO = 1.7e-12


def word(lag_steps, split=0.0):
    return tdc.word_of_lag(ZERO + lag_steps * STEP, STEP, ZERO, split)


class Word(unittest.TestCase):
    def test_mid_rise_both_signs(self):
        # DIV lagging is positive; zero lag lies on q7's threshold
        self.assertEqual(word(0.5), 1)
        self.assertEqual(word(-0.5), -1)
        self.assertEqual(word(1.5), 3)
        self.assertEqual(word(-1.5), -3)
        # 3.2 steps late: q0 to q10 set, 11 ones; early: q0 to q3, 4 ones
        self.assertEqual(word(3.2), 7)
        self.assertEqual(word(-3.2), -7)
        self.assertEqual(word(7.4), 15)
        self.assertEqual(word(-7.4), -15)
        self.assertEqual(word(20.0), 15)
        self.assertEqual(word(-20.0), -15)

    def test_zero_offset(self):
        # 1 ps of lag lies below q7's threshold at +1.7 ps
        self.assertEqual(tdc.word_of_lag(1.0e-12, STEP, ZERO, 0.0), -1)
        self.assertEqual(tdc.word_of_lag(2.0e-12, STEP, ZERO, 0.0), 1)

    def test_even_odd_split(self):
        # even thresholds 0.3 step late: q6 at -0.7, q8 at +1.3 steps
        self.assertEqual(word(-0.8, 0.3), -3)
        self.assertEqual(word(-0.6, 0.3), -1)
        self.assertEqual(word(1.2, 0.3), 1)
        self.assertEqual(word(1.4, 0.3), 3)
        self.assertEqual(word(-0.8, -0.3), -1)
        self.assertEqual(word(1.2, -0.3), 3)

    def test_bubble_correction(self):
        bits = [1, 1, 1, 0, 1] + [0] * 10
        self.assertEqual(tdc.bubble_corrected(bits), [1, 1, 1, 1, 0] + [0] * 10)
        self.assertEqual(tdc.word(bits), -7)
        bits = [0] + [1] * 14
        self.assertEqual(tdc.word(bits), 15)
        bits = [0] * 14 + [1]
        self.assertEqual(tdc.word(bits), -15)

    def test_fast_path_matches_bits(self):
        for split in (0.0, 0.045, -0.23, 0.8):
            quantiser = tdc.Quantiser(split)
            for tenth in range(-100, 101):
                position = tenth / 10.0 + 0.013
                self.assertEqual(quantiser.word(position), tdc.word_of_lag(
                    ZERO + position * STEP, STEP, ZERO, split), (split, position))
        self.assertFalse(tdc.Quantiser(1.2).monotone)
        self.assertEqual(tdc.Quantiser(1.2).word(0.5), tdc.word_of_lag(ZERO + 0.5 * STEP, STEP, ZERO, 1.2))


if __name__ == "__main__":
    unittest.main()
