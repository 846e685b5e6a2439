# =============================================================================
# support.py      Paths and block figures for the model's tests
# =============================================================================

import copy
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import figures  # noqa: E402

TYPICAL = CASES / "model_figures_typ.json"


def typical_tree():
    return json.loads(TYPICAL.read_text())


def typical():
    return figures.read_figures(TYPICAL)


def ideal_tree(kdco_hz=251.1e3, step_s=13.0e-12, code_delay_s=0.0):
    """A quiet corner with a straight fine curve through 7.68 GHz at code 128,
    no split, no offset and no noise."""
    tree = copy.deepcopy(typical_tree())
    f0 = 32 * 240e6
    tree["dco"]["f_hz"] = [
        [27, 0, f0 + 128 * kdco_hz],
        [27, 128, f0],
        [27, 255, f0 - 127 * kdco_hz],
        [26, 128, f0 + 19e6],
        [28, 128, f0 - 19e6],
    ]
    tree["dco"]["locked_fine"] = 128
    tree["dco"]["code_delay_s"] = code_delay_s
    tree["tdc"].update({"step_s": step_s, "even_odd_split_lsb": 0.0, "zero_offset_s": 0.0, "jitter_s": 0.0})
    tree["divider"] = {"jitter_s": 0.0, "delay_s": 0.0}
    tree["ref_buffer"] = {"jitter_s": 0.0}
    tree["replica"] = {"step_noise_rel": 0.0}
    return tree


def ideal(**arguments):
    return figures.check_figures(ideal_tree(**arguments))
