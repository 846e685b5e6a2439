# =============================================================================
# test_rtl_latency.py      Model's pipeline against the logic in Icarus
# =============================================================================

import pathlib
import subprocess
import tempfile
import unittest

import support
from model import lock_detect, loop, step

FIRST_CONVERSION = 10


def logic_codes(words, coarse_edge=0, coarse_code=0, fine_edge=0, fine_code=0):
    """Fine and coarse code after each REF edge, from the logic in Icarus."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "words.hex").write_text("".join(f"{(1 << ((w + 15) // 2)) - 1:04x}\n" for w in words))
        build = subprocess.run(
            ["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), "-s", "tb_model_latency"]
            + sorted(str(path) for path in (support.ROOT / "rtl").glob("*.sv"))
            + [str(pathlib.Path(__file__).with_name("tb_model_latency.sv"))],
            capture_output=True, text=True)
        if build.returncode != 0:
            raise RuntimeError(build.stderr)
        run = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+words={folder / 'words.hex'}",
                              f"+conversions={len(words)}", f"+coarse_edge={coarse_edge}",
                              f"+coarse_code={coarse_code}", f"+fine_edge={fine_edge}",
                              f"+fine_code={fine_code}"],
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(run.stderr)
    codes = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "edge":
            codes[int(fields[1])] = (int(fields[3]), int(fields[5]))
    return codes


class Latency(unittest.TestCase):
    def compare(self, result, codes):
        for index in range(1, len(result["fine"])):
            edge = FIRST_CONVERSION + index - 1
            self.assertEqual(codes[edge], (result["fine"][index], result["coarse"][index]), f"word {index}")

    def test_codes_follow_the_logic(self):
        # The model's words of a 4.5-step start drive the logic open loop, one
        # held thermometer a conversion; the logic's codes after each edge
        # must be the model's codes at the next conversion.
        result = step.step_response(support.typical(), 4.5, 50, 264, 428, 498, 126, 27)
        self.compare(result, logic_codes([9] * FIRST_CONVERSION + result["words"] + [-1] * 4))

    def test_coarse_write(self):
        # The loop bench writes the coarse code on the edge after word K's
        # conversion; the logic applies it at the next update.
        for word in (15, 16):
            result = step.step_response(support.typical(), 0.3, 50, 264, 428, 498, 126, 27,
                                        coarse_step_word=word)
            codes = logic_codes([-1] * FIRST_CONVERSION + result["words"] + [-1] * 4,
                                FIRST_CONVERSION + word + 1, 28)
            self.compare(result, codes)

    def test_fine_write(self):
        # A fine write after word K's conversion moves the integrator at the
        # next update, for a word of either place in its pair, either way.
        for word, delta in ((1, 15), (2, 15), (15, -17)):
            result = step.step_response(support.typical(), 0.5, 50, 264, 428, 498, 126, 27,
                                        fine_step_word=word, fine_step=delta)
            self.assertGreater(max(abs(fine - 126) for fine in result["fine"]), 8)
            codes = logic_codes([1] * FIRST_CONVERSION + result["words"] + [-1] * 4,
                                fine_edge=FIRST_CONVERSION + word + 1, fine_code=delta & 0xFF)
            self.compare(result, codes)

    def test_lock_gear(self):
        # From 0.3 step late every word is +-1 and the first 64 sum to +2, so
        # the 64th sets LOCK and the lock gear, at the logic's reset gains 107
        # and 31, takes over from the next update. The codes must follow the
        # logic on both sides.
        result = step.step_response(support.typical(), 0.3, 120, 264, 428, 498, 126, 27)
        self.assertEqual((result["summary"]["kp_lock"], result["summary"]["ki_lock"]), (107, 31))
        self.assertTrue(all(abs(word) == 1 for word in result["words"][:64]))
        self.assertLessEqual(abs(sum(result["words"][:64])), lock_detect.LOCK_SUM_MAX)
        codes = logic_codes([-1] * FIRST_CONVERSION + result["words"] + [-1] * 4)
        self.compare(result, codes)
        # held in tracking, the model's codes part from these after LOCK
        block = support.typical()
        tracking = loop.run(block, 120, 428, 498, 126, 27, 0.3 * block["step_s"],
                            policy=loop.AcquireSchedule(264, masked=True))
        self.assertEqual(result["fine"][:68], list(tracking["fine"][:68]))
        self.assertNotEqual(result["fine"][68:], list(tracking["fine"][68:]))


if __name__ == "__main__":
    unittest.main()
