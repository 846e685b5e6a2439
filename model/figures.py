# =============================================================================
# figures.py      Block figures of one corner, read and checked
# =============================================================================

import json
import math
import re

from model import dco


class FiguresError(ValueError):
    pass


SOURCES = ("schematic", "extracted")

# Optional keys and their defaults. The code delay is the logic's clock-to-Q
# (200 ps, sg13g2_dfrbp_1 at typ) and the bank drivers' edge. The supply
# network is an assumed package of 1 nH and 0.5 ohm with 200 pF on chip.
DEFAULTS = {
    ("dco", "code_delay_s"): 0.25e-9,
    ("supply", "inductance_h"): 1e-9,
    ("supply", "resistance_ohm"): 0.5,
    ("supply", "capacitance_f"): 200e-12,
}


# -----------------------------------------------------------------------------
# Value checks
# -----------------------------------------------------------------------------

def _get(tree, path):
    node = tree
    for depth, key in enumerate(path):
        if not isinstance(node, dict):
            raise FiguresError(f"{'.'.join(path[:depth])} is not an object")
        if key not in node:
            raise FiguresError(f"missing key {'.'.join(path[:depth + 1])}")
        node = node[key]
    return node


def _number(value, name, low=None, high=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FiguresError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise FiguresError(f"{name}: {value!r} is not finite")
    if positive and value <= 0:
        raise FiguresError(f"{name}: {value!r} must be above zero")
    if low is not None and value < low:
        raise FiguresError(f"{name}: {value!r} is below {low}")
    if high is not None and value > high:
        raise FiguresError(f"{name}: {value!r} is above {high}")
    return float(value)


def _integer(value, name, low, high):
    if isinstance(value, bool):
        raise FiguresError(f"{name}: {value!r} is not an integer")
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if not isinstance(value, int):
        raise FiguresError(f"{name}: {value!r} is not an integer")
    if value < low or value > high:
        raise FiguresError(f"{name}: {value} is outside {low} to {high}")
    return value


def _number_at(tree, path, **limits):
    return _number(_get(tree, path), ".".join(path), **limits)


def _optional(tree, path, **limits):
    try:
        value = _get(tree, path)
    except FiguresError as error:
        if str(error).startswith("missing key"):
            return DEFAULTS[path]
        raise
    return _number(value, ".".join(path), **limits)


# -----------------------------------------------------------------------------
# DCO points
# -----------------------------------------------------------------------------

def _dco_points(raw):
    if not isinstance(raw, list) or not raw:
        raise FiguresError("dco.f_hz: expected a list of [coarse, fine, Hz] points")
    points = {}
    for index, point in enumerate(raw):
        name = f"dco.f_hz[{index}]"
        if not isinstance(point, list) or len(point) != 3:
            raise FiguresError(f"{name}: {point!r} is not a [coarse, fine, Hz] point")
        coarse = _integer(point[0], name + "[0]", 0, 63)
        fine = _integer(point[1], name + "[1]", 0, 255)
        f_hz = _number(point[2], name + "[2]", positive=True)
        if fine in points.setdefault(coarse, {}):
            raise FiguresError(f"{name}: coarse {coarse}, fine {fine} is given twice")
        points[coarse][fine] = f_hz
    return {coarse: sorted(curve.items()) for coarse, curve in points.items()}


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def read_figures(path):
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except OSError as error:
        raise FiguresError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path}: not JSON ({error})")
    return check_figures(tree)


def check_figures(tree):
    if not isinstance(tree, dict):
        raise FiguresError("the figures are not a JSON object")
    figures = {}

    corner = _get(tree, ("corner",))
    if not isinstance(corner, str) or not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise FiguresError(f"corner: {corner!r} is not a corner name")
    source = _get(tree, ("source",))
    if source not in SOURCES:
        raise FiguresError(f"source: {source!r} is not one of {', '.join(SOURCES)}")
    figures["corner"] = corner
    figures["source"] = source

    figures["fref_hz"] = _number_at(tree, ("fref_hz",), positive=True)
    figures["ratio"] = _integer(_get(tree, ("ratio",)), "ratio", 1, 1024)

    # DCO
    points = _dco_points(_get(tree, ("dco", "f_hz")))
    locked_coarse = _integer(_get(tree, ("dco", "locked_coarse")), "dco.locked_coarse", 0, 63)
    locked_fine = _integer(_get(tree, ("dco", "locked_fine")), "dco.locked_fine", 0, 255)
    if len(points.get(locked_coarse, [])) < 3:
        raise FiguresError(f"dco.f_hz: fewer than three fine codes at the locked coarse code {locked_coarse}")
    for neighbour in (locked_coarse - 1, locked_coarse + 1):
        if 0 <= neighbour <= 63 and neighbour not in points:
            raise FiguresError(f"dco.f_hz: no point at the neighbouring coarse code {neighbour}")
    figures["dco_points"] = points
    figures["locked_coarse"] = locked_coarse
    figures["locked_fine"] = locked_fine

    sources = _get(tree, ("dco", "noise_sources"))
    if not isinstance(sources, list):
        raise FiguresError("dco.noise_sources: expected a list")
    figures["noise_sources"] = []
    for index, entry in enumerate(sources):
        name = f"dco.noise_sources[{index}]"
        if not isinstance(entry, dict):
            raise FiguresError(f"{name}: not an object")
        label = entry.get("name")
        if label is None:
            raise FiguresError(f"missing key {name}.name")
        if not isinstance(label, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", label):
            raise FiguresError(f"{name}.name: {label!r} is not a lower-case name")
        for key in ("l_1mhz_dbc", "flicker_corner_hz"):
            if key not in entry:
                raise FiguresError(f"missing key {name}.{key}")
        figures["noise_sources"].append({
            "name": label,
            "l_1mhz_dbc": _number(entry["l_1mhz_dbc"], f"{name}.l_1mhz_dbc", high=-20.0),
            "flicker_corner_hz": _number(entry["flicker_corner_hz"], f"{name}.flicker_corner_hz", low=0.0),
        })
    labels = [entry["name"] for entry in figures["noise_sources"]]
    if len(set(labels)) != len(labels):
        raise FiguresError("dco.noise_sources: a name is given twice")

    figures["pushing_hz_per_v"] = _number_at(tree, ("dco", "pushing_hz_per_v"))
    figures["tail_pushing_hz_per_a"] = _number_at(tree, ("dco", "tail_pushing_hz_per_a"))
    figures["code_delay_s"] = _optional(tree, ("dco", "code_delay_s"), low=0.0, high=1e-9)

    # TDC, divider, reference buffer, replica
    figures["step_s"] = _number_at(tree, ("tdc", "step_s"), low=1e-13, high=1e-10)
    figures["split_lsb"] = _number_at(tree, ("tdc", "even_odd_split_lsb"), low=-0.99, high=0.99)
    figures["zero_offset_s"] = _number_at(tree, ("tdc", "zero_offset_s"), low=-50e-12, high=50e-12)
    figures["tdc_jitter_s"] = _number_at(tree, ("tdc", "jitter_s"), low=0.0, high=50e-12)
    figures["divider_jitter_s"] = _number_at(tree, ("divider", "jitter_s"), low=0.0, high=50e-12)
    figures["divider_delay_s"] = _number_at(tree, ("divider", "delay_s"), low=0.0, high=2e-9)
    figures["ref_buffer_jitter_s"] = _number_at(tree, ("ref_buffer", "jitter_s"), low=0.0, high=50e-12)
    figures["replica_step_noise_rel"] = _number_at(tree, ("replica", "step_noise_rel"), low=0.0, high=0.1)

    # supply
    figures["ref_current_a"] = _number_at(tree, ("supply", "ref_current_a"), low=0.0)
    figures["half_ref_current_a"] = _number_at(tree, ("supply", "half_ref_current_a"), low=0.0)
    figures["supply_inductance_h"] = _optional(tree, ("supply", "inductance_h"), positive=True)
    figures["supply_resistance_ohm"] = _optional(tree, ("supply", "resistance_ohm"), low=0.0)
    figures["supply_capacitance_f"] = _optional(tree, ("supply", "capacitance_f"), positive=True)

    # derived
    figures["f0_hz"] = figures["ratio"] * figures["fref_hz"]
    figures["kdco_hz"] = dco.kdco_hz_per_lsb(figures, locked_coarse, locked_fine)
    if figures["kdco_hz"] <= 0:
        raise FiguresError(
            f"dco.f_hz: the frequency rises with the fine code at coarse {locked_coarse} "
            f"({figures['kdco_hz']:.4g} Hz a code), the loop would be unstable")
    return figures


# -----------------------------------------------------------------------------
# Gain calibration
# -----------------------------------------------------------------------------

def calibrated_gains(kdco_hz_per_lsb):
    """kp and ki codes as the gain calibration sets them."""
    kp_codes = 420e3 / (2.0 * kdco_hz_per_lsb)
    kp = math.floor(kp_codes * 512 + 0.5)
    ki = math.floor(kp_codes / 55.0 * 32768 + 0.5)
    if not (1 <= kp <= 1023 and 1 <= ki <= 1023):
        raise FiguresError(
            f"gains kp {kp}, ki {ki} do not fit 10 bits for {kdco_hz_per_lsb / 1e3:.1f} kHz a code")
    return kp, ki


def calibrated_lock_gains(kdco_hz_per_lsb):
    """kp_lock and ki_lock codes as the gain calibration sets them: a quarter
    of kp and a sixteenth of ki, each rounded from the unrounded code."""
    kp_codes = 420e3 / (2.0 * kdco_hz_per_lsb)
    kp_lock = math.floor(kp_codes * 512 / 4.0 + 0.5)
    ki_lock = math.floor(kp_codes / 16.0 / 55.0 * 32768 + 0.5)
    if not (1 <= kp_lock <= 1023 and 1 <= ki_lock <= 1023):
        raise FiguresError(
            f"lock gains kp_lock {kp_lock}, ki_lock {ki_lock} do not fit 10 bits "
            f"for {kdco_hz_per_lsb / 1e3:.1f} kHz a code")
    return kp_lock, ki_lock
