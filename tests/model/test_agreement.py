# =============================================================================
# test_agreement.py      Agreement figure on hand-worked word sequences
# =============================================================================

import tempfile
import unittest

import support  # noqa: F401
from model import agreement, measure


class Figure(unittest.TestCase):
    def test_hand_cases(self):
        # settling words 4 and 5, so words 0 to 4: sums 23 and 29, 6 / 29
        transistor = [7, 7, 5, 3, 1, 1, -1, 1, -1, 1]
        model = [9, 9, 5, 3, 3, 1, -1, 1, -1, 1]
        result = agreement.agreement(transistor, model)
        self.assertEqual(result["agree_window_words"], 5)
        self.assertAlmostEqual(result["agree_pct"], 100 * 6 / 29, places=9)
        # signed sums 7 and 11 over 3 words, absolute sums both 13
        result = agreement.agreement([7, 3, -3, -1, 1], [7, 5, -1, 1, -1])
        self.assertAlmostEqual(result["agree_sum_pct"], 100 * 4 / 11, places=9)
        self.assertEqual(result["agree_abs_sum_pct"], 0.0)
        self.assertAlmostEqual(result["agree_pct"], 100 * 4 / 11, places=9)
        # signed sums both 0, absolute sums 16 and 20
        result = agreement.agreement([5, -5, 3, -3, 1], [7, -7, 3, -3, 1])
        self.assertEqual(result["agree_sum_pct"], 0.0)
        self.assertAlmostEqual(result["agree_pct"], 20.0, places=9)

    def test_both_orders(self):
        for first, second in (([7, 7, 5, 3, 1, 1], [9, 9, 5, 3, 3, 1]),
                              ([7, 3, -3, -1, 1], [7, 5, -1, 1, -1])):
            self.assertEqual(agreement.agreement(first, second)["agree_pct"],
                             agreement.agreement(second, first)["agree_pct"])
        self.assertEqual(agreement.agreement([9, 5, 1, -1], [9, 5, 1, -1])["agree_pct"], 0.0)

    def test_bad_sequences(self):
        for first, second in (([7, 5, 1], [7, 5]), ([7, 4, 1], [7, 5, 1]), ([1, -1, 1], [-1, 1, -1]),
                              ([17, 1], [7, 1]), ([], [])):
            with self.assertRaises(measure.MeasureError):
                agreement.agreement(first, second)

    def test_word_files(self):
        with tempfile.NamedTemporaryFile("w", delete=False) as handle:
            handle.write("# words\n7\n5\n1\n")
        self.assertEqual(agreement.read_words(handle.name), [7, 5, 1])
        with tempfile.NamedTemporaryFile("w", delete=False) as handle:
            handle.write("word 0 9 126 27\nword 1 3 81 27\nsettle_words = 1\n")
        self.assertEqual(agreement.read_words(handle.name), [9, 3])
        with tempfile.NamedTemporaryFile("w", delete=False) as handle:
            handle.write("7\nseven\n")
        with self.assertRaises(measure.MeasureError):
            agreement.read_words(handle.name)


if __name__ == "__main__":
    unittest.main()
