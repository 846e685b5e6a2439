# =============================================================================
# test_agreement_faults.py      Agreement figure against known model faults
# =============================================================================

import pathlib
import subprocess
import sys
import tempfile
import unittest

import support
from model import agreement, figures, loop, step

# loop_phase's schedule, and the frequency-step bench's gear of 39 updates
# at selects 3 and 3
PHASE_ACQUIRE = 264
FREQUENCY_ACQUIRE = 39 + 128 * 3 + 512 * 3
ROW_PCT = 20.0
SELF_PCT = 5.0


def loop_run(block, first_word, fine, acquire, words, gain=1, latency=0):
    """The step run from a first word and codes, with a gain or latency fault."""
    kp, ki = figures.calibrated_gains(block["kdco_hz"])
    kp_lock, ki_lock = figures.calibrated_lock_gains(block["kdco_hz"])
    start = step.first_word_lag_steps(block, first_word) * block["step_s"]
    result = loop.run(block, words, round(kp * gain), round(ki * gain), fine, block["locked_coarse"],
                      start, policy=loop.AcquireSchedule(acquire), kp_lock=kp_lock, ki_lock=ki_lock,
                      added_latency_edges=latency)
    return {name: [int(value) for value in result[name]] for name in ("words", "fine", "coarse")}


class Faults(unittest.TestCase):
    def setUp(self):
        self.block = support.typical()
        locked = self.block["locked_fine"]
        # phase steps from the first words of loop_phase, and fine-code steps
        # of 15 codes either way from lock, the phase inside the +1 word
        self.cases = [(f"phase +{word}", word, locked, PHASE_ACQUIRE, 50) for word in (5, 7, 9)]
        self.cases += [(f"fine {step:+d}", 1, locked + step, FREQUENCY_ACQUIRE, 110) for step in (15, -15)]

    def figure(self, case, **fault):
        _, word, fine, acquire, words = case
        reference = loop_run(self.block, word, fine, acquire, words)
        return agreement.agreement(reference, loop_run(self.block, word, fine, acquire, words, **fault))

    def test_gain_factor_two(self):
        for case in self.cases:
            for gain in (2, 0.5):
                with self.subTest(case=case[0], gain=gain):
                    self.assertGreater(self.figure(case, gain=gain)["agree_pct"], ROW_PCT)

    def test_one_edge_of_latency(self):
        for case in self.cases:
            with self.subTest(case=case[0]):
                self.assertGreater(self.figure(case, latency=1)["agree_pct"], ROW_PCT)

    def test_same_model(self):
        for case in self.cases:
            with self.subTest(case=case[0]):
                self.assertLess(self.figure(case)["agree_pct"], SELF_PCT)

    def test_first_word_and_codes(self):
        for case in self.cases:
            _, word, fine, acquire, words = case
            result = loop_run(self.block, word, fine, acquire, words)
            self.assertEqual((result["words"][0], result["fine"][0]), (word, fine))
            self.assertGreater(agreement.agreement(result, result)["agree_excursion_codes"], 10)

    def test_same_model_through_bench_records(self):
        # the bench's row k holds the codes of edge k + 1, taken here from a
        # run one word longer
        _, word, fine, acquire, words = self.cases[0]
        longer = loop_run(self.block, word, fine, acquire, words + 1)
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        folder = pathlib.Path(temporary.name)
        (folder / "loop_words.txt").write_text(
            "".join(f"{k} {4.1667 * k:.3f} {w} 0 1\n" for k, w in enumerate(longer["words"][:words])))
        (folder / "loop_codes.txt").write_text(
            "".join(f"{4.1667 * k:.3f} {longer['fine'][k + 1]} {longer['coarse'][k + 1]}\n" for k in range(words)))
        (folder / "model_step.txt").write_text(
            step_output(["--first-word", str(word), "--words", str(words), "--acquire", str(acquire),
                         "--fine-preset", str(fine), "--coarse-preset", str(self.block["locked_coarse"])]))
        result = subprocess.run([sys.executable, "-m", "model.agreement", str(folder / "loop_words.txt"),
                                 str(folder / "loop_codes.txt"), str(folder / "model_step.txt")],
                                cwd=support.ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("agree_pct = 0", result.stdout.splitlines())

    def test_step_command_start(self):
        # the middle of the +5 bin: 2 and 3.045 steps from q7, plus the 1.7 ps offset
        self.assertAlmostEqual(step.first_word_lag_steps(self.block, 5), 2.5225 + 1.7 / 13.08, places=9)
        for word in (4, 15, -15, True):
            with self.assertRaises(ValueError):
                step.first_word_lag_steps(self.block, word)
        common = ["--words", "20", "--acquire", str(PHASE_ACQUIRE), "--fine-preset", "69", "--coarse-preset", "27"]
        self.assertEqual(step_output(["--first-word", "5"] + common).splitlines()[0], "word 0 5 69 27")
        self.assertEqual(step_output(["--first-word", "-3"] + common).splitlines()[0], "word 0 -3 69 27")
        with self.assertRaises(AssertionError):
            step_output(["--first-word", "5", "--start-lag-steps", "2.5"] + common)


def step_output(arguments):
    result = subprocess.run([sys.executable, "-m", "model.step", str(support.TYPICAL)] + arguments,
                            cwd=support.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


if __name__ == "__main__":
    unittest.main()
