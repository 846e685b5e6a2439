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


class LogicBenchAnswers(unittest.TestCase):
    """The logic bench's own known answers of pi_filter.sv, line by line."""

    def test_case_file(self):
        gear = (0, 3, 3)
        loop_filter = None
        checked = 0
        for number, line in enumerate((support.CASES / "pi_filter_steps.txt").read_text().splitlines(), 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            values = [int(field) for field in fields[1:]]
            if fields[0] == "load":
                loop_filter = pi_filter.PiFilter(values[2], values[3], values[0], values[1])
            elif fields[0] == "gear":
                gear = tuple(values)
            else:
                pair = values[0] + values[1] if fields[0] == "pair" else values[0]
                kp_scale, ki_scale = (gear[1] + 1, pi_filter.KI_SCALES[gear[2]]) if gear[0] else (1, 1)
                self.assertEqual(loop_filter.update(pair, kp_scale, ki_scale), values[-1], f"line {number}")
                checked += 1
        self.assertGreater(checked, 100)


if __name__ == "__main__":
    unittest.main()
