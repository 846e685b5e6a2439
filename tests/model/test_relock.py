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


class Gears(unittest.TestCase):
    def test_wake_then_settling_then_tracking(self):
        # frozen 3 kp until four words within +-3, then 2 kp and 4 ki for
        # exactly 32 updates, then tracking
        gear = relock.WakeGear()
        self.assertEqual(gear.scales(0), (3, 1, True))
        for word in (15, 5, 3, -3, 1):
            gear.observe(word)
        self.assertEqual(gear.scales(1), (3, 1, True))
        gear.observe(-1)
        for update in range(2, 34):
            self.assertEqual(gear.scales(update), (2, 4, False), update)
        self.assertEqual(gear.scales(34), (1, 1, False))
        self.assertEqual(gear.scales(35), (1, 1, False))

    def test_settling_gear_before_lock_gear(self):
        # a detector that reports LOCK leaves the settling gear in place
        gear = relock.WakeGear()
        for word in (1, -1, 1, -1):
            gear.observe(word)
        gear.scales(0)
        gear.detector.lock = True
        self.assertFalse(gear.lock_gear(0))
        self.assertFalse(gear.lock_gear(31))
        self.assertTrue(gear.lock_gear(32))

    def test_sweep_within_the_row(self):
        # with 1 MHz off and a start 260 ps late, about 20 steps, the
        # settling gear takes up the error well inside 64 cycles
        block = support.typical()
        count, words, _ = relock.wake(block, 428, 498, 260e-12, -1e6)
        self.assertIsNotNone(count)
        self.assertLessEqual(count, 64)
        self.assertGreaterEqual(count, 20)


if __name__ == "__main__":
    unittest.main()
