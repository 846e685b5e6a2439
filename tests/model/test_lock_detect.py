# =============================================================================
# test_lock_detect.py      Lock and loss-of-lock flags against word sequences
# =============================================================================

import unittest

import support  # noqa: F401
from model import lock_detect


def feed(detector, words, mask=False):
    for word in words:
        detector.clock(word, mask=mask)
    return detector


def unit_words(count):
    return [1 if index % 2 else -1 for index in range(count)]


def unit_block(count, total):
    return unit_words(count - abs(total)) + [1 if total > 0 else -1] * abs(total)


class Lock(unittest.TestCase):
    def test_count_of_64(self):
        detector = feed(lock_detect.LockDetector(), unit_words(63))
        self.assertFalse(detector.lock)
        self.assertEqual(detector.count, 63)
        detector.clock(-1)
        self.assertTrue(detector.lock)
        self.assertFalse(detector.lol)

    def test_larger_word_restarts_count(self):
        detector = feed(lock_detect.LockDetector(), unit_words(40) + [3] + unit_words(63))
        self.assertFalse(detector.lock)
        self.assertEqual(detector.count, 63)
        detector.clock(1)
        self.assertTrue(detector.lock)
        detector = feed(lock_detect.LockDetector(), unit_words(63) + [-3])
        self.assertEqual(detector.count, 0)
        self.assertFalse(detector.lock)

    def test_one_sided_block_restarts(self):
        for sign in (1, -1):
            detector = feed(lock_detect.LockDetector(), [sign] * 64)
            self.assertFalse(detector.lock)
            self.assertEqual((detector.count, detector.sum), (0, 0))
            feed(detector, unit_words(63))
            self.assertFalse(detector.lock)
            detector.clock(1)
            self.assertTrue(detector.lock)

    def test_sum_bound(self):
        for sign in (1, -1):
            detector = feed(lock_detect.LockDetector(), unit_block(64, 16 * sign))
            self.assertTrue(detector.lock)
            detector = feed(lock_detect.LockDetector(), unit_block(64, 18 * sign))
            self.assertFalse(detector.lock)
            feed(detector, unit_block(63, 15 * sign))
            self.assertFalse(detector.lock)
            detector.clock(sign)
            self.assertTrue(detector.lock)

    def test_sum_cleared(self):
        detector = feed(lock_detect.LockDetector(), [1] * 40 + [3])
        self.assertEqual((detector.count, detector.sum), (0, 0))
        feed(detector, unit_block(64, 16))
        self.assertTrue(detector.lock)

        detector = feed(lock_detect.LockDetector(), [1] * 40)
        detector.clock(1, mask=True)
        self.assertEqual(detector.sum, 0)
        feed(detector, unit_block(64, -16))
        self.assertTrue(detector.lock)

        detector = feed(lock_detect.LockDetector(), [1] * 39)
        detector.clock(1, fine=0)
        detector.clock(1)
        self.assertTrue(detector.lol)
        self.assertEqual(detector.sum, 0)
        feed(detector, unit_block(64, 16))
        self.assertTrue(detector.lock)

        detector = feed(lock_detect.LockDetector(), [-1] * 40)
        detector.load()
        self.assertEqual(detector.sum, 0)
        feed(detector, unit_block(64, -16))
        self.assertTrue(detector.lock)

    def test_lock_holds_over_single_words(self):
        detector = feed(lock_detect.LockDetector(), unit_words(64))
        feed(detector, [3, -5, 15, 1, -15, 7])
        self.assertTrue(detector.lock)
        self.assertFalse(detector.lol)


class LossOfLock(unittest.TestCase):
    def locked(self):
        return feed(lock_detect.LockDetector(), unit_words(64))

    def test_eight_saturated_in_sixteen(self):
        # seven saturated words at 0, 2 .. 12 and an eighth at 15 share one
        # window of 16 words
        detector = feed(self.locked(), [15, 1] * 7 + [1])
        self.assertTrue(detector.lock)
        detector.clock(-15)
        self.assertFalse(detector.lock)
        self.assertTrue(detector.lol)
        self.assertEqual(detector.count, 0)
        self.assertEqual(sum(detector.window), 0)

    def test_seven_saturated_in_sixteen(self):
        # the eighth at 16: word 0 has left the window, so only seven remain
        detector = feed(self.locked(), [15, 1] * 7 + [1, 1, -15])
        self.assertTrue(detector.lock)
        self.assertFalse(detector.lol)
        self.assertEqual(sum(detector.window), 7)

    def test_saturated_words_unlocked(self):
        # loss of lock also fires before lock and clears the count
        detector = feed(lock_detect.LockDetector(), unit_words(30) + [15] * 7)
        self.assertFalse(detector.lol)
        detector.clock(-15)
        self.assertTrue(detector.lol)
        self.assertEqual(detector.count, 0)

    def test_fine_rail(self):
        # The code of an update is checked at the next edge, with its word.
        for rail in (0, 255):
            detector = self.locked()
            detector.clock(1, fine=rail)
            self.assertTrue(detector.lock)
            detector.clock(1)
            self.assertFalse(detector.lock)
            self.assertTrue(detector.lol)
            self.assertEqual(detector.count, 0)
        for inside in (1, 254):
            detector = self.locked()
            detector.clock(1, fine=inside)
            detector.clock(1)
            self.assertTrue(detector.lock)
            self.assertFalse(detector.lol)

    def test_sticky_flag_and_relock(self):
        detector = self.locked()
        detector.clock(1, fine=0)
        feed(detector, [1])
        self.assertFalse(detector.lock)
        # the word of the losing edge is dropped, so 64 more are needed
        feed(detector, unit_words(63))
        self.assertFalse(detector.lock)
        detector.clock(1)
        self.assertTrue(detector.lock)
        self.assertTrue(detector.lol)


class MaskAndLoad(unittest.TestCase):
    def test_mask_holds_count_and_window(self):
        detector = feed(lock_detect.LockDetector(), unit_words(100), mask=True)
        self.assertFalse(detector.lock)
        self.assertEqual(detector.count, 0)
        feed(detector, unit_words(63))
        self.assertFalse(detector.lock)
        detector.clock(1)
        self.assertTrue(detector.lock)

    def test_mask_stops_loss_of_lock(self):
        detector = feed(lock_detect.LockDetector(), unit_words(64))
        feed(detector, [15] * 16, mask=True)
        detector.clock(1, fine=255, mask=True)
        detector.clock(1, mask=True)
        self.assertTrue(detector.lock)
        self.assertFalse(detector.lol)
        self.assertEqual(sum(detector.window), 0)
        # the window restarts empty after the mask
        feed(detector, [15] * 7)
        self.assertTrue(detector.lock)

    def test_update_under_mask_not_checked(self):
        detector = feed(lock_detect.LockDetector(), unit_words(64))
        detector.clock(1, fine=0, mask=True)
        detector.clock(1)
        self.assertTrue(detector.lock)
        self.assertFalse(detector.lol)

    def test_load(self):
        detector = feed(lock_detect.LockDetector(), unit_words(64) + [15] * 8)
        self.assertTrue(detector.lol)
        feed(detector, unit_words(64))
        detector.clock(1, fine=255)
        detector.load()
        self.assertEqual((detector.lock, detector.lol, detector.count, sum(detector.window)),
                         (False, False, 0, 0))
        # the rail check of the update before the load is dropped
        detector.clock(1)
        self.assertFalse(detector.lol)
        self.assertEqual(detector.count, 1)

    def test_locked_start(self):
        detector = lock_detect.LockDetector(locked=True)
        self.assertTrue(detector.lock)
        feed(detector, [15] * 8)
        self.assertFalse(detector.lock)
        self.assertTrue(detector.lol)


if __name__ == "__main__":
    unittest.main()
