# =============================================================================
# test_relock.py      Wake sequence and relock count
# =============================================================================

import unittest

import support
from model import relock


class Wake(unittest.TestCase):
    def test_sequence_edges(self):
        # synchroniser 2, DCO start 8, amp_ok synchroniser 2, registered
        # release 1: released at edge 13, first conversion at 14
        self.assertEqual(relock.first_conversion_edge(), 14)

    def test_aligned_wake(self):
        # DIV on q7's threshold and no frequency error: every word in +-1, so
        # the first word, converted at edge 14, is read at edge 16
        block = support.typical()
        count, words, retried = relock.wake(block, 428, 498, 0.0, 0.0)
        self.assertEqual(count, 16)
        self.assertFalse(retried)
        self.assertLessEqual(max(abs(w) for w in words), 1)

    def test_saturated_first_word(self):
        # 150 ps late saturates; the second release is one DCO period
        # (130.2 ps) earlier, converted at edge 18, 19.8 ps late: w = +3
        block = support.typical()
        count, words, retried = relock.wake(block, 428, 498, 150e-12, 0.0)
        self.assertTrue(retried)
        self.assertEqual(words[0], 3)
        self.assertGreaterEqual(count, 20)
        count, words, retried = relock.wake(block, 428, 498, -150e-12, 0.0)
        self.assertTrue(retried)
        self.assertEqual(words[0], -3)

    def test_unfinished_wake(self):
        block = support.typical()
        count, _, _ = relock.wake(block, 428, 498, 90e-12, 1e6, cycles=8)
        self.assertIsNone(count)
        cases, unlocked = relock.relock_sweep(block, 428, 498, phases_ps=(0, 90), errors_hz=(0.0,))
        self.assertEqual([case for _, case in cases], [(0, 0.0), (90, 0.0)])
        self.assertEqual(unlocked, [])


if __name__ == "__main__":
    unittest.main()
