# =============================================================================
# test_loop.py      Latency, repeatability and the noise-free limit cycle
# =============================================================================

import unittest

import numpy as np

import support
from model import loop, noise, relock

STEP = 13.0e-12
FREF = 240e6


def kdco_for(lag_steps_per_cycle):
    """Fine gain whose one code moves the lag by the given steps a REF cycle."""
    return lag_steps_per_cycle * STEP * 32 * FREF * FREF


class Latency(unittest.TestCase):
    def test_word_to_code(self):
        # One REF edge 1 step early at word 6 gives a word of +2 (linear
        # word) in the pair (6, 7). The update at edge 9 takes that pair, its
        # code is applied a code delay after edge 9 and moves the lag from
        # word 10 on: conversion 10 + 6 of the loop bench, read at 12 + 6 and
        # 12 + 7, update at 13 + 6.
        block = support.ideal()
        reference = np.zeros(20)
        reference[6] = -STEP
        run = loop.run(block, 20, 512, 0, 128, 27, 0.0, quantised=False, ref_modulation_s=reference)
        words = run["words"]
        self.assertTrue(np.all(words[:6] == 0) and words[6] == 2 and np.all(words[7:10] == 0))
        self.assertTrue(np.all(run["fine"][:10] == 128))
        self.assertTrue(np.all(run["fine"][10:12] == 126))
        self.assertTrue(np.all(run["edge_s"][:10] == 0.0))
        self.assertLess(run["edge_s"][10], 0.0)

    def test_first_update(self):
        # DIV 4.5 steps late: words 0 to 3 read +9 and the update at edge 3
        # takes words 0 and 1, so codes change from word 4
        block = support.ideal()
        run = loop.run(block, 8, 428, 498, 128, 27, 4.5 * STEP, policy=loop.AcquireSchedule(264))
        self.assertEqual(list(run["words"][:4]), [9, 9, 9, 9])
        self.assertEqual(list(run["fine"][:5]), [128, 128, 128, 128, 83])

    def test_coarse_step_word(self):
        # word 5 is the second of the pair that the update at edge 7 takes,
        # word 4 the first of the same pair, so coarse moves from word 8 for
        # both; word 6 waits for the update at edge 9
        block = support.ideal()
        for word, moved in ((5, 8), (4, 8), (6, 10)):
            run = loop.run(block, 12, 428, 498, 128, 27, 0.0, coarse_steps=((word, 1),))
            self.assertEqual(list(run["coarse"]), [27] * moved + [28] * (12 - moved), word)


class Repeatability(unittest.TestCase):
    def test_noise_off_and_seeded(self):
        block = support.typical()
        first = loop.run(block, 3000, 428, 498, 126, 27, 2.0 * block["step_s"])
        second = loop.run(block, 3000, 428, 498, 126, 27, 2.0 * block["step_s"])
        self.assertTrue(np.array_equal(first["edge_s"], second["edge_s"]))
        names = noise.source_names(block)
        self.assertEqual(names, ["dco_pair", "tdc", "divider", "ref_buffer", "replica"])
        runs = [loop.run(block, 3000, 428, 498, 126, 27, 2.0 * block["step_s"],
                         noise=noise.loop_noise(block, seed, 3000, names)) for seed in (5, 5, 6)]
        self.assertTrue(np.array_equal(runs[0]["edge_s"], runs[1]["edge_s"]))
        self.assertFalse(np.array_equal(runs[0]["edge_s"], runs[2]["edge_s"]))
        with self.assertRaises(ValueError):
            noise.loop_noise(block, 1, 100, ["dco_tail"])


class LockGearPolicies(unittest.TestCase):
    # From 0.3 step late every word of the ideal loop is +-1. Word 63 is
    # read at edge 65, where LOCK is set after that edge's update, so the
    # first update in the lock gear is at edge 67.
    def start(self, cycles, policy=None, reference=None):
        return loop.run(support.ideal(), cycles, 428, 498, 128, 27, 0.3 * STEP, policy=policy,
                        ref_modulation_s=reference)

    def first_lock_update(self, run):
        return int(np.flatnonzero(run["lock_gear"])[0])

    def test_tracking(self):
        run = self.start(120)
        self.assertTrue(np.all(np.abs(run["words"][:64]) == 1))
        self.assertFalse(run["lock"][64])
        self.assertTrue(run["lock"][65])
        self.assertEqual(self.first_lock_update(run), 67)
        self.assertTrue(np.all(run["lock_gear"][67::2]))

    def test_count_restarts(self):
        # REF 2.2 steps early at word 20 gives w = +5, so the count starts
        # again at word 21 and word 84, read at edge 86, sets LOCK
        reference = np.zeros(140)
        reference[20] = -2.2 * STEP
        run = self.start(140, reference=reference)
        self.assertEqual(run["words"][20], 5)
        self.assertEqual(self.first_lock_update(run), 87)

    def test_acquisition_first(self):
        # acquire 100: 100 updates in the acquisition gear at kp and ki, so
        # update 100 at edge 203 is the first in the lock gear
        run = self.start(220, policy=loop.AcquireSchedule(100))
        self.assertTrue(run["lock"][65])
        self.assertEqual(self.first_lock_update(run), 203)

    def test_wake_window_masks(self):
        # the wake gear ends after word 3, so the count starts at word 4 and
        # word 67, read at edge 69, sets LOCK
        run = self.start(120, policy=relock.WakeGear())
        self.assertEqual(self.first_lock_update(run), 71)

    def test_in_lock_and_masked(self):
        # The first pair of +2 moves the code by 214 / 512 in the lock gear,
        # to 127 without the rounding half, and by 1.67 in tracking, to 126.
        run = self.start(20, policy=loop.InLock())
        self.assertTrue(run["lock_gear"][3::2].all() and run["lock"].all())
        self.assertEqual(list(run["fine"][3:6]), [128, 127, 127])
        loop.check_lock_gear(run)
        run = self.start(200, policy=loop.Tracking(masked=True))
        self.assertFalse(run["lock_gear"].any() or run["lock"].any())
        self.assertEqual(list(run["fine"][3:6]), [128, 126, 126])
        with self.assertRaises(ValueError):
            loop.check_lock_gear(run)

    def test_loss_of_lock_in_lock_run(self):
        # REF 20 steps early from word 10 saturates every word, so the
        # eighth, read at edge 19, ends the lock gear from the update at 21
        reference = np.zeros(40)
        reference[10:] = -20 * STEP
        run = self.start(40, policy=loop.InLock(), reference=reference)
        self.assertTrue(run["lock"][18])
        self.assertFalse(run["lock"][19])
        self.assertTrue(run["lock_gear"][19])
        self.assertFalse(run["lock_gear"][21])
        with self.assertRaisesRegex(ValueError, "REF edge 21"):
            loop.check_lock_gear(run)


class LimitCycle(unittest.TestCase):
    def test_noise_free_limit_cycle(self):
        # Hand result: kp 512 and ki 0 make the fine code 128 minus the pair
        # sum, so while w = +-1 the lag moves 2g steps a cycle for a pair of
        # equal words. With the pair applied 3 edges after its first word
        # (code delay 0), a square pattern of H equal words closes only for
        # 6 < H < 8: H = 7, a period of 14 words, three pairs of each sign and
        # one mixed pair each half. The lag then spans 6 cycles at 2g each
        # way, 12 g peak to peak, its centre within 2 g of the threshold.
        # The detector's mask holds the loop in the tracking gear.
        g = 0.1
        block = support.ideal(kdco_hz=kdco_for(g), step_s=STEP)
        for start in (0.05, 0.37, -0.6, 3.3):
            run = loop.run(block, 700, 512, 0, 128, 27, start * STEP, policy=loop.Tracking(masked=True))
            words = list(run["words"][-140:])
            self.assertEqual(set(words), {-1, 1})
            self.assertEqual(words[14:], words[:-14], start)
            self.assertNotEqual(words[7:], words[:-7])
            self.assertEqual(words[:14].count(1), 7)
            lag = run["lag_s"][-140:] / STEP
            self.assertAlmostEqual(lag.max() - lag.min(), 12 * g, delta=0.01 * 12 * g)
            self.assertLess(abs(lag.max() + lag.min()) / 2.0, 2 * g)


if __name__ == "__main__":
    unittest.main()
