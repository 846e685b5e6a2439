# =============================================================================
# test_pi_filter.py      Filter arithmetic against hand-worked updates
# =============================================================================

import unittest

import support
from model import pi_filter


class HandUpdates(unittest.TestCase):
    def test_acquisition_update(self):
        # kp 428 x 3 and ki 498, pair +18 from code 126:
        # integrator 126 x 32768 - 498 x 18 = 4119804
        # fine sum 4119804 - 428 x 3 x 18 x 64 + 16384 = 2657020, code 81
        loop_filter = pi_filter.PiFilter(428, 498, 126, 27)
        self.assertEqual(loop_filter.update(18, 3, 1), 81)
        self.assertEqual(loop_filter.integrator, 4119804)
        self.assertEqual(loop_filter.coarse, 27)

    def test_gear_change(self):
        # acquire 641: one update at 2 kp and 4 ki, then tracking
        # 1: integrator 4194304 - 3200 = 4191104, sum 4191104 - 51200 + 16384, code 126
        # 2: integrator 4191104 - 800 = 4190304, sum 4190304 - 25600 + 16384, code 127
        loop_filter = pi_filter.PiFilter(100, 200, 128, 32)
        codes = []
        for index in range(2):
            kp_scale, ki_scale = pi_filter.gear_scales(641, index)
            codes.append(loop_filter.update(4, kp_scale, ki_scale))
        self.assertEqual(codes, [126, 127])
        self.assertEqual(loop_filter.integrator, 4190304)

    def test_clamps(self):
        # pair +30 from code 2 with both gains 1023: integrator 65536 - 30690,
        # fine sum below zero, so code 0; pair -30 restores 65536, code 62
        loop_filter = pi_filter.PiFilter(1023, 1023, 2, 0)
        self.assertEqual(loop_filter.update(30), 0)
        self.assertEqual(loop_filter.integrator, 34846)
        self.assertEqual(loop_filter.update(-30), 62)
        # the integrator stops at 0 and at 255 x 32768
        loop_filter = pi_filter.PiFilter(0, 1000, 0, 0)
        loop_filter.update(10)
        self.assertEqual(loop_filter.integrator, 0)
        loop_filter = pi_filter.PiFilter(1023, 1023, 255, 63)
        self.assertEqual(loop_filter.update(-30), 255)
        self.assertEqual(loop_filter.integrator, 255 << 15)

    def test_freeze(self):
        loop_filter = pi_filter.PiFilter(428, 498, 126, 27)
        self.assertEqual(loop_filter.update(18, 3, 1, freeze=True), 81)
        self.assertEqual(loop_filter.integrator, 126 << 15)

    def test_acquire_word(self):
        self.assertEqual(pi_filter.acquire_fields(264), (8, 2, 0))
        self.assertEqual(pi_filter.acquire_fields(1288), (8, 2, 2))
        self.assertEqual([pi_filter.gear_scales(264, n) for n in (0, 7, 8)], [(3, 1), (3, 1), (1, 1)])
        self.assertEqual(pi_filter.gear_scales(2047, 126), (4, 16))
        # a count of zero leaves the gear off whatever the selects
        self.assertEqual(pi_filter.gear_scales(256 + 1024, 0), (1, 1))
        for word in (-1, 2048, 3.0, True):
            with self.assertRaises(ValueError):
                pi_filter.acquire_fields(word)
        with self.assertRaises(ValueError):
            pi_filter.PiFilter(1024, 0, 128, 32)


class LockGear(unittest.TestCase):
    def test_fraction_carried(self):
        # kp_lock 100 and ki_lock 40, pair +2 from code 128:
        # 1: integrator 4194304 - 80 = 4194224, sum 4194224 - 12800 + 0
        #    = 4181424 = 127 x 32768 + 19888, code 127
        # 2: integrator 4194144, sum 4194144 - 12800 + 19888 = 4201232
        #    = 128 x 32768 + 6928, code 128
        # 3: integrator 4194064, sum 4194064 - 12800 + 6928 = 4188192, code 127
        # The tracking gear with the same gains rounds the step away: code 128.
        loop_filter = pi_filter.PiFilter(428, 498, 128, 32, 100, 40)
        steps = [(loop_filter.update(2, lock=True), loop_filter.integrator, loop_filter.residue)
                 for _ in range(3)]
        self.assertEqual(steps, [(127, 4194224, 19888), (128, 4194144, 6928), (127, 4194064, 26656)])
        tracking = pi_filter.PiFilter(100, 40, 128, 32)
        self.assertEqual([tracking.update(2) for _ in range(3)], [128, 128, 128])
        # pair -2: sums 4207184, 4220144 and 4233184, residues 12880 and
        # 25840 before the third reaches 129 x 32768 + 6112
        loop_filter = pi_filter.PiFilter(428, 498, 128, 32, 100, 40)
        self.assertEqual([loop_filter.update(-2, lock=True) for _ in range(3)], [128, 128, 129])
        self.assertEqual(loop_filter.residue, 6112)

    def test_rails_clear_residue(self):
        # code 1, kp_lock 64, ki_lock 0: pair +1 gives 32768 - 4096 = 28672,
        # code 0 with a residue; pair +30 clamps; pair -1 then gives 36864,
        # code 1 (a kept 28672 would give 2)
        loop_filter = pi_filter.PiFilter(428, 498, 1, 0, 64, 0)
        self.assertEqual((loop_filter.update(1, lock=True), loop_filter.residue), (0, 28672))
        self.assertEqual((loop_filter.update(30, lock=True), loop_filter.residue), (0, 0))
        self.assertEqual(loop_filter.update(-1, lock=True), 1)
        # code 254: pair -1 gives 254 x 32768 + 4096; pair -8 gives 8359936,
        # above 255 x 32768, so 255; pair +1 then gives 8318976, code 253
        # (a kept 4096 would give 254)
        loop_filter = pi_filter.PiFilter(428, 498, 254, 0, 64, 0)
        self.assertEqual((loop_filter.update(-1, lock=True), loop_filter.residue), (254, 4096))
        self.assertEqual((loop_filter.update(-8, lock=True), loop_filter.residue), (255, 0))
        self.assertEqual(loop_filter.update(1, lock=True), 253)

    def test_other_gears_clear_residue(self):
        loop_filter = pi_filter.PiFilter(100, 40, 128, 32, 100, 40)
        loop_filter.update(2, lock=True)
        self.assertEqual(loop_filter.residue, 19888)
        loop_filter.update(0)
        self.assertEqual(loop_filter.residue, 0)
        loop_filter.update(2, lock=True)
        loop_filter.load(128, 32)
        self.assertEqual((loop_filter.residue, loop_filter.integrator, loop_filter.fine), (0, 128 << 15, 128))

    def test_precedence(self):
        # acquire 264 holds the acquisition gear for 8 updates whatever lock says
        self.assertEqual([pi_filter.lock_gear(264, n, True) for n in (0, 7, 8)], [False, False, True])
        self.assertFalse(pi_filter.lock_gear(264, 8, False))
        self.assertTrue(pi_filter.lock_gear(0, 0, True))
        loop_filter = pi_filter.PiFilter(428, 498, 128, 32)
        with self.assertRaises(ValueError):
            loop_filter.update(2, 3, 1, lock=True)
        with self.assertRaises(ValueError):
            loop_filter.update(2, freeze=True, lock=True)

    def test_gain_checks(self):
        loop_filter = pi_filter.PiFilter(428, 498, 128, 32)
        self.assertEqual((loop_filter.kp_lock, loop_filter.ki_lock), (107, 31))
        for gains in ((1024, 31), (107, -1), (True, 31), (107, 31.0)):
            with self.assertRaises(ValueError):
                pi_filter.PiFilter(428, 498, 128, 32, *gains)

    def test_linear_gear(self):
        # kp_lock 107 and ki_lock 31 in real numbers, pair +2 from 128
        linear = pi_filter.LinearFilter(428, 498, 128, 32, 107, 31)
        self.assertAlmostEqual(linear.update(2, lock=True), 128 - 62 / 32768 - 214 / 512, places=12)
        self.assertAlmostEqual(linear.integrator, 128 - 62 / 32768, places=12)
        self.assertAlmostEqual(linear.update(0), 128 - 62 / 32768, places=12)


def replay(text):
    """Runs a case file through the filter. Returns the count of updates and
    of those in the lock gear; a line that does not parse raises ValueError."""
    gear = (0, 3, 3)
    lock = (0, 1023, 1023)
    loop_filter = None
    checked = 0
    lock_checked = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        counts = {"load": 4, "gear": 3, "lock": 3, "pair": 3, "sum": 2}
        if fields[0] not in counts or len(fields) != counts[fields[0]] + 1:
            raise ValueError(f"line {number}: {line.strip()!r} does not parse")
        values = [int(field) for field in fields[1:]]
        if fields[0] == "load":
            loop_filter = pi_filter.PiFilter(values[2], values[3], values[0], values[1], *lock[1:])
        elif fields[0] == "gear":
            gear = tuple(values)
        elif fields[0] == "lock":
            if values[0] not in (0, 1):
                raise ValueError(f"line {number}: lock {values[0]} is neither 0 nor 1")
            lock = tuple(values)
            if loop_filter is not None:
                loop_filter.set_lock_gains(*lock[1:])
        else:
            pair = values[0] + values[1] if fields[0] == "pair" else values[0]
            kp_scale, ki_scale = (gear[1] + 1, pi_filter.KI_SCALES[gear[2]]) if gear[0] else (1, 1)
            in_lock = bool(lock[0]) and not gear[0]
            code = loop_filter.update(pair, kp_scale, ki_scale, lock=in_lock)
            if code != values[-1]:
                raise AssertionError(f"line {number}: code {code}, the file gives {values[-1]}")
            checked += 1
            lock_checked += in_lock
    return checked, lock_checked


class LogicBenchAnswers(unittest.TestCase):
    """The logic bench's own known answers of pi_filter.sv, line by line."""

    def test_case_file(self):
        checked, lock_checked = replay((support.CASES / "pi_filter_steps.txt").read_text())
        self.assertGreater(checked, 100)
        self.assertGreater(lock_checked, 30)

    def test_garbled_lines(self):
        start = "load 128 32 256 512\n"
        for line in ("lock 2 107 31", "lock 1 107", "lock 1 1024 31", "lock 1 x 31",
                     "lock 1 107 31 0", "gain 1 107 31"):
            with self.assertRaises(ValueError, msg=line):
                replay(start + line + "\npair 1 1 127\n")
        with self.assertRaises(AssertionError):
            replay(start + "lock 1 64 0\npair 1 1 128\n")
        self.assertEqual(replay(start + "lock 1 64 0\npair 1 1 127\n"), (1, 1))


if __name__ == "__main__":
    unittest.main()
