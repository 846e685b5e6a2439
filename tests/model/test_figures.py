# =============================================================================
# test_figures.py      Block figure reader and gain calibration
# =============================================================================

import json
import subprocess
import sys
import tempfile
import unittest

import support
from model import dco, figures


def bad(tree):
    with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
        handle.write(json.dumps(tree) if not isinstance(tree, str) else tree)
    return handle.name


class TypicalCase(unittest.TestCase):
    def test_fine_gain_and_gains(self):
        block = support.typical()
        self.assertAlmostEqual(block["kdco_hz"], 251.1e3, delta=1.0)
        # 420 kHz / (2 x 251.1 kHz) = 0.83632 codes: x 512 = 428.2, / 55 x 32768 = 498.3
        self.assertEqual(figures.calibrated_gains(block["kdco_hz"]), (428, 498))

    def test_coarse_codes(self):
        block = support.typical()
        self.assertAlmostEqual(dco.coarse_step_hz(block), -19e6, delta=1.0)
        # coarse 26 at code 100 lies one step above coarse 27's curve
        self.assertAlmostEqual(dco.frequency_hz(block, 26, 100) - dco.frequency_hz(block, 27, 100), 19e6, delta=1.0)
        # coarse 30 has no point: three steps of 19 MHz below code 27
        self.assertAlmostEqual(dco.frequency_hz(block, 30, 126) - dco.frequency_hz(block, 27, 126), -57e6, delta=1.0)
        # 50 kHz above 7.68 GHz at 126 and 251.1 kHz a code, so lock at 126.199
        self.assertAlmostEqual(dco.locked_fine(block), 126 + 50e3 / 251.1e3, places=3)

    def test_optional_defaults(self):
        block = support.typical()
        self.assertEqual(block["code_delay_s"], 0.25e-9)
        self.assertEqual(block["supply_inductance_h"], 1e-9)


class BadInput(unittest.TestCase):
    def assertFails(self, tree, text):
        with self.assertRaises(figures.FiguresError) as caught:
            figures.read_figures(bad(tree))
        self.assertIn(text, str(caught.exception))

    def test_missing_key(self):
        tree = support.typical_tree()
        del tree["tdc"]["step_s"]
        self.assertFails(tree, "missing key tdc.step_s")
        tree = support.typical_tree()
        del tree["supply"]
        self.assertFails(tree, "missing key supply")
        tree = support.typical_tree()
        del tree["dco"]["noise_sources"][0]["flicker_corner_hz"]
        self.assertFails(tree, "flicker_corner_hz")

    def test_garbled_value(self):
        tree = support.typical_tree()
        tree["tdc"]["zero_offset_s"] = "1.7p"
        self.assertFails(tree, "tdc.zero_offset_s")
        tree = support.typical_tree()
        tree["ratio"] = True
        self.assertFails(tree, "ratio")
        tree = support.typical_tree()
        tree["dco"]["f_hz"][2] = [27, 126]
        self.assertFails(tree, "dco.f_hz[2]")
        self.assertFails('{"corner": "typ", ', "not JSON")

    def test_non_finite_value(self):
        text = support.TYPICAL.read_text().replace('"jitter_s": 0.2e-12', '"jitter_s": NaN')
        self.assertFails(text, "tdc.jitter_s")
        text = support.TYPICAL.read_text().replace('"fref_hz": 240e6', '"fref_hz": Infinity')
        self.assertFails(text, "fref_hz")

    def test_dco_points(self):
        tree = support.typical_tree()
        tree["dco"]["f_hz"] = [p for p in tree["dco"]["f_hz"] if p[0] != 28]
        self.assertFails(tree, "neighbouring coarse code 28")
        tree = support.typical_tree()
        tree["dco"]["f_hz"] = [p for p in tree["dco"]["f_hz"] if p[0] != 27 or p[1] in (0, 255)]
        self.assertFails(tree, "fewer than three fine codes")
        tree = support.typical_tree()
        for point in tree["dco"]["f_hz"]:
            if point[0] == 27:
                point[2] = 7.68e9 + (point[1] - 126) * 250e3
        self.assertFails(tree, "rises with the fine code")

    def test_commands_exit_nonzero(self):
        tree = support.typical_tree()
        del tree["divider"]["delay_s"]
        path = bad(tree)
        for command in (["-m", "model", path],
                        ["-m", "model.step", path, "--start-lag-steps", "4.5", "--words", "50",
                         "--acquire", "264"]):
            result = subprocess.run([sys.executable] + command, cwd=support.ROOT,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("divider.delay_s", result.stderr)
            self.assertEqual(result.stdout.strip(), "")


class Calibration(unittest.TestCase):
    def test_gain_fields(self):
        # 0.5 x 251.1 kHz doubles both codes; 400 kHz gives 0.525 codes; at
        # 100 kHz kp needs 1075 and leaves its 10 bits
        self.assertEqual(figures.calibrated_gains(125.55e3), (856, 997))
        self.assertEqual(figures.calibrated_gains(400e3), (269, 313))
        with self.assertRaises(figures.FiguresError):
            figures.calibrated_gains(100e3)

    def test_lock_gains(self):
        # 420 kHz / (2 x 251.1 kHz) = 0.83632 codes: x 512 / 4 = 107.05 and
        # / 16 / 55 x 32768 = 31.14, so 107 and 31, the registers' reset values
        self.assertEqual(figures.calibrated_lock_gains(251.1e3), (107, 31))
        # 1.67264 codes: 214.1 and 62.28; 0.525 codes: 67.2 and 19.55
        self.assertEqual(figures.calibrated_lock_gains(125.55e3), (214, 62))
        self.assertEqual(figures.calibrated_lock_gains(400e3), (67, 20))
        # 20 MHz a code leaves ki_lock at 0.39, rounded to 0; 10 kHz needs
        # kp_lock 2688
        for kdco in (20e6, 10e3):
            with self.assertRaises(figures.FiguresError):
                figures.calibrated_lock_gains(kdco)


if __name__ == "__main__":
    unittest.main()
