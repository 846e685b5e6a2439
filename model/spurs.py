# =============================================================================
# spurs.py      REF and REF/2 spurs at the DCO
# =============================================================================

import math

from model import loop, measure


def supply_impedance_ohm(frequency_hz, inductance_h, resistance_ohm, capacitance_f):
    """On-chip supply node: the on-chip capacitance against the package's R + L."""
    omega = 2.0 * math.pi * frequency_hz
    package = complex(resistance_ohm, omega * inductance_h)
    chip = 1.0 / complex(0.0, omega * capacitance_f)
    return abs(package * chip / (package + chip))


def supply_spur_dbc(figures, current_a, offset_hz):
    """Spur from a supply current line through the supply network and the
    DCO's supply pushing."""
    ripple_v = current_a * supply_impedance_ohm(
        offset_hz, figures["supply_inductance_h"], figures["supply_resistance_ohm"],
        figures["supply_capacitance_f"])
    return measure.fm_spur_dbc(abs(figures["pushing_hz_per_v"]) * ripple_v, offset_hz)


def run_spur_dbc(run, offset_hz):
    """Spur from the DCO's own frequency over a run in lock (codes, steps).

    The window starts at the first update and holds a multiple of four
    cycles, so that it cuts no code's two-cycle hold."""
    first = loop.PAIR_EDGES
    count = (len(run["f_after_hz"]) - first) // 4 * 4
    deviation = measure.frequency_line_hz(run["f_after_hz"][first:first + count], run["period_s"],
                                          run["code_delay_s"], offset_hz)
    return measure.fm_spur_dbc(deviation, offset_hz)


def worst_sum_dbc(*spurs_dbc):
    """Lines at one offset added in amplitude, as if in phase."""
    amplitude = sum(10.0 ** (spur / 20.0) for spur in spurs_dbc if spur != -math.inf)
    return 20.0 * math.log10(amplitude) if amplitude > 0 else -math.inf
