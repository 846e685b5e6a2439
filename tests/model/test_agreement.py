# =============================================================================
# test_agreement.py      Agreement figure on hand-worked code sequences
# =============================================================================

import pathlib
import subprocess
import sys
import tempfile
import unittest

import support
from model import agreement, measure


def run(words, fine, coarse=None):
    result = {"words": words, "fine": fine}
    if coarse is not None:
        result["coarse"] = coarse
    return result


class Figure(unittest.TestCase):
    def test_hand_cases(self):
        # settling words 4 and 5, span words 0 to 5: excursion 126 - 96 = 30,
        # largest difference 9 at word 3
        transistor = run([7, 7, 5, 3, 1, 1, -1, 1], [126, 126, 100, 96, 110, 118, 120, 121])
        model = run([7, 7, 5, 3, 3, 1, -1, 1], [126, 126, 105, 105, 112, 122, 140, 140])
        result = agreement.agreement(transistor, model)
        self.assertEqual(result["agree_window_words"], 6)
        self.assertEqual(result["agree_difference_codes"], 9)
        self.assertEqual(result["agree_excursion_codes"], 30)
        self.assertEqual(result["agree_worst_word"], 3)
        self.assertAlmostEqual(result["agree_pct"], 30.0, places=9)
        # the locked tail after the span is left out
        self.assertEqual(result["settle_words_transistor"], 4)
        self.assertEqual(result["settle_words_model"], 5)

    def test_excursion_is_the_transistors(self):
        transistor = run([5, 3, 1, 1], [126, 116, 110, 112])
        model = run([5, 3, 1, 1], [126, 106, 104, 110])
        self.assertAlmostEqual(agreement.agreement(transistor, model)["agree_pct"], 100 * 10 / 16, places=9)
        self.assertAlmostEqual(agreement.agreement(model, transistor)["agree_pct"], 100 * 10 / 22, places=9)

    def test_same_run(self):
        same = run([9, 5, 1, -1], [126, 90, 100, 101])
        self.assertEqual(agreement.agreement(same, same)["agree_pct"], 0.0)

    def test_cannot_judge(self):
        steady = run([5, 3, 1, 1], [126, 126, 126, 126])
        cases = (
            (steady, steady),
            (run([7, 5, 1], [126, 100, 110]), run([7, 5], [126, 100])),
            (run([7, 5, 1], [126, 100, 110]), run([7, 5, 1], [126, 100])),
            (run([7, 4, 1], [126, 100, 110]), run([7, 5, 1], [126, 100, 110])),
            (run([7, 5, 1], [126, 100, 110]), run([9, 5, 1], [126, 100, 110])),
            (run([7, 5, 1], [126, 100, 110]), run([7, 5, 1], [125, 100, 110])),
            (run([7, 5, 1], [126, 100, 110], [27, 27, 27]), run([7, 5, 1], [126, 100, 110], [27, 28, 28])),
            (run([], []), run([], [])),
        )
        for transistor, model in cases:
            with self.assertRaises(measure.MeasureError):
                agreement.agreement(transistor, model)


class Records(unittest.TestCase):
    def write(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(text)
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_bench_codes_move_back_one_edge(self):
        # row k holds the codes of edge k + 1, so the first update, at edge 3,
        # shows in row 3 of the bench's records and at word 4 of the model's
        words = self.write("# index  time_ns  word  bubble  gear\n"
                           "    0     29.918    5  0  1\n    1     34.085    7  0  1\n"
                           "    2     38.252    7  0  1\n    3     42.418    9  0  1\n"
                           "    4     46.585    7  0  1\n")
        codes = self.write("# time_ns  fine  coarse\n"
                           "   29.918   69  27\n   34.085   69  27\n   38.252   69  27\n"
                           "   42.418   39  27\n   46.585   39  27\n")
        result = agreement.read_bench(words, codes)
        self.assertEqual(result["words"], [5, 7, 7, 9, 7])
        self.assertEqual(result["fine"], [69, 69, 69, 69, 39])
        self.assertEqual(result["coarse"], [27] * 5)

    def test_bench_records_that_do_not_pair(self):
        words = self.write("0 29.918 5 0 1\n1 34.085 7 0 1\n")
        for codes in ("29.918 69 27\n", "29.918 69 27\n34.100 69 27\n", "29.918 69 27\n34.085 6x 27\n"):
            with self.assertRaises(measure.MeasureError):
                agreement.read_bench(words, self.write(codes))

    def test_step_output(self):
        path = self.write("word 0 9 126 27\nword 1 3 81 27\nsettle_words = 1\n")
        self.assertEqual(agreement.read_step(path), {"words": [9, 3], "fine": [126, 81], "coarse": [27, 27]})
        for text in ("word 0 9 126\n", "word 1 9 126 27\n", "word 0 nine 126 27\n", "settle_words = 1\n"):
            with self.assertRaises(measure.MeasureError):
                agreement.read_step(self.write(text))

    def test_command(self):
        words = self.write("".join(f"{k} {4 * k:.3f} {w} 0 1\n" for k, w in enumerate([5, 5, 3, 3, 1, 1])))
        codes = self.write("".join(f"{4 * k:.3f} {c} 27\n" for k, c in enumerate([69, 69, 69, 50, 50, 60])))
        model = self.write("".join(f"word {k} {w} {c} 27\n"
                                   for k, (w, c) in enumerate(zip([5, 5, 3, 3, 1, 1], [69, 69, 69, 69, 55, 55]))))
        command = [sys.executable, "-m", "model.agreement", words, codes, model]
        result = subprocess.run(command, cwd=support.ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("agree_pct = 26.32", result.stdout.splitlines())
        self.assertIn("agree_difference_codes = 5", result.stdout.splitlines())
        flat = self.write("".join(f"{4 * k:.3f} 69 27\n" for k in range(6)))
        result = subprocess.run(command[:4] + [flat, model], cwd=support.ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("agree_pct", result.stdout)


if __name__ == "__main__":
    unittest.main()
