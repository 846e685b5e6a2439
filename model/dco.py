# =============================================================================
# dco.py      DCO frequency against the bank codes
# =============================================================================

import bisect


def _interpolate(points, fine):
    """Piecewise linear in fine through (fine, Hz) points, end segments extended."""
    fines = [code for code, _ in points]
    index = bisect.bisect_right(fines, fine) - 1
    index = min(max(index, 0), len(points) - 2)
    (fine_a, f_a), (fine_b, f_b) = points[index], points[index + 1]
    return f_a + (f_b - f_a) * (fine - fine_a) / (fine_b - fine_a)


def _coarse_offsets(figures):
    """Shift of each single-point coarse code against the locked code's curve."""
    points = figures["dco_points"]
    locked = figures["locked_coarse"]
    curve = points[locked]
    offsets = {locked: 0.0}
    for coarse, entries in points.items():
        if coarse != locked and len(entries) == 1:
            fine, f_hz = entries[0]
            offsets[coarse] = f_hz - _interpolate(curve, fine)
    return offsets


def coarse_step_hz(figures):
    """Mean frequency step of one coarse code about the locked code (negative: a
    higher code is slower)."""
    offsets = _coarse_offsets(figures)
    locked = figures["locked_coarse"]
    low, high = locked - 1, locked + 1
    curves = figures["dco_points"]

    def shift(coarse):
        if coarse in offsets:
            return offsets[coarse]
        return _interpolate(curves[coarse], figures["locked_fine"]) - _interpolate(
            curves[locked], figures["locked_fine"])

    if low in curves and high in curves:
        return (shift(high) - shift(low)) / 2.0
    if high in curves:
        return shift(high)
    return -shift(low)


def frequency_hz(figures, coarse, fine):
    """DCO frequency at a coarse code and a (possibly fractional) fine code."""
    points = figures["dco_points"]
    if coarse in points and len(points[coarse]) >= 2:
        return _interpolate(points[coarse], fine)
    locked = figures["locked_coarse"]
    offsets = _coarse_offsets(figures)
    if coarse in offsets:
        offset = offsets[coarse]
    else:
        # Beyond the measured codes the shift grows by the mean coarse step.
        known = min(offsets, key=lambda code: abs(code - coarse))
        offset = offsets[known] + (coarse - known) * coarse_step_hz(figures)
    return _interpolate(points[locked], fine) + offset


def tuning_table(figures):
    """Frequency at every integer fine code, one list a coarse code, filled on use."""
    table = {}

    def lookup(coarse):
        if coarse not in table:
            table[coarse] = [frequency_hz(figures, coarse, fine) for fine in range(256)]
        return table[coarse]

    return lookup


def kdco_hz_per_lsb(figures, coarse, fine):
    """Local fine gain, Hz a code, positive when a higher code is slower."""
    low, high = max(fine - 1, 0), min(fine + 1, 255)
    return (frequency_hz(figures, coarse, low) - frequency_hz(figures, coarse, high)) / (high - low)


def locked_fine(figures, coarse=None, f_hz=None):
    """Fractional fine code at which the DCO runs at ratio x fref."""
    coarse = figures["locked_coarse"] if coarse is None else coarse
    target = figures["f0_hz"] if f_hz is None else f_hz
    low, high = 0.0, 255.0
    f_low, f_high = frequency_hz(figures, coarse, low), frequency_hz(figures, coarse, high)
    if not (min(f_low, f_high) <= target <= max(f_low, f_high)):
        raise ValueError(
            f"{target / 1e9:.6f} GHz is outside the fine range of coarse {coarse} "
            f"({f_high / 1e9:.6f} to {f_low / 1e9:.6f} GHz)")
    for _ in range(60):
        middle = (low + high) / 2.0
        if (frequency_hz(figures, coarse, middle) - target) * (f_low - target) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0
