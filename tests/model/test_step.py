# =============================================================================
# test_step.py      Step command against the loop bench's start
# =============================================================================

import subprocess
import sys
import unittest

import support
from model import step


class StepResponse(unittest.TestCase):
    def test_phase_step(self):
        # 4.5 steps of 13.08 ps less the 1.7 ps offset is 4.37 steps: 12 ones, w = 9.
        # The pair (9, 9) at 3 kp moves the code from 126 to 81 at word 4.
        block = support.typical()
        result = step.step_response(block, 4.5, 50, 264, 428, 498, 126, 27)
        self.assertEqual(result["words"][:4], [9, 9, 9, 9])
        self.assertEqual(result["fine"][:5], [126, 126, 126, 126, 81])
        summary = result["summary"]
        self.assertEqual(summary["first_word"], 9)
        self.assertEqual(summary["start_error_lsb"], 5.0)
        self.assertEqual(summary["error_lsb"], 1.0)
        self.assertLess(summary["settle_words"], 18)
        # calibrated gains and presets are the defaults
        self.assertEqual(step.step_response(block, 4.5, 50, 264)["words"], result["words"])

    def test_coarse_step(self):
        block = support.typical()
        result = step.step_response(block, 0.3, 20, 264, coarse_step_word=5)
        self.assertEqual(result["coarse"], [27] * 8 + [28] * 12)
        result = step.step_response(block, 0.3, 20, 264, coarse_step_word=5, coarse_step=-1)
        self.assertEqual(result["coarse"][8], 26)
        # a slower DCO makes DIV lag: the words rise after the step
        self.assertGreater(step.step_response(block, 0.3, 20, 264, coarse_step_word=5)["words"][10], 1)
        with self.assertRaises(ValueError):
            step.step_response(block, 0.3, 20, 264, coarse_step_word=20)

    def test_fine_step(self):
        # The write of 15 after word 1 moves the integrator at the update of
        # words 0 and 1, whose pair (1, 1) at 3 kp and 16 ki takes 5.5 codes
        # off: 135.
        block = support.typical()
        result = step.step_response(block, 0.5, 70, 1811, 428, 498, 126, 27, fine_step_word=1, fine_step=15)
        self.assertEqual(result["fine"][:5], [126, 126, 126, 126, 135])
        self.assertEqual(result["coarse"], [27] * 70)
        # a slower DCO makes DIV lag, and the gear settles it before the window
        summary = result["summary"]
        self.assertEqual(summary["peak_word"], 3)
        self.assertLess(summary["settle_words"], 26)
        self.assertEqual(summary["error_lsb"], 1.0)
        # the same update without the write lands 15 codes lower
        self.assertEqual(step.step_response(block, 0.5, 70, 1811)["fine"][4], 120)
        with self.assertRaises(ValueError):
            step.step_response(block, 0.5, 20, 1811, fine_step_word=20)
        with self.assertRaises(ValueError):
            step.step_response(block, 0.5, 20, 1811, fine_step_word=1, fine_step=130)

    def test_fine_step_command(self):
        command = [sys.executable, "-m", "model.step", str(support.TYPICAL), "--start-lag-steps", "0.5",
                   "--words", "70", "--acquire", "1811", "--kp", "428", "--ki", "498",
                   "--fine-preset", "126", "--coarse-preset", "27", "--fine-step-word", "1", "--fine-step", "15"]
        result = subprocess.run(command, cwd=support.ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("word 4 1 135 27", result.stdout.splitlines())

    def test_command(self):
        command = [sys.executable, "-m", "model.step", str(support.TYPICAL), "--start-lag-steps", "4.5",
                   "--words", "50", "--acquire", "264", "--kp", "428", "--ki", "498",
                   "--fine-preset", "126", "--coarse-preset", "27"]
        result = subprocess.run(command, cwd=support.ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0], "word 0 9 126 27")
        self.assertEqual(sum(line.startswith("word ") for line in lines), 50)
        self.assertIn("first_word = 9", lines)
        self.assertTrue(any(line.startswith("model_wall_s = ") for line in lines))
        bad = subprocess.run(command[:-1] + ["64"], cwd=support.ROOT, capture_output=True, text=True)
        self.assertNotEqual(bad.returncode, 0)


if __name__ == "__main__":
    unittest.main()
