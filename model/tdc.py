# =============================================================================
# tdc.py      Vernier TDC thresholds and the RTL's word decode
# =============================================================================

import bisect

BITS = 15
MIDDLE = 7


def thresholds_lsb(split_lsb):
    """Lag of each arbiter's tie in steps from the q7 transition. Even bits sit
    split_lsb above the line through the odd ones, as the tdc bench fits it."""
    return [(k - MIDDLE) + (split_lsb if k % 2 == 0 else 0.0) for k in range(BITS)]


def thermometer(lag_s, step_s, zero_offset_s, split_lsb):
    """Held bits q0 to q14: bit k is 1 when DIV lags REF past its threshold."""
    position = (lag_s - zero_offset_s) / step_s
    return [1 if position > threshold else 0 for threshold in thresholds_lsb(split_lsb)]


def bubble_corrected(bits):
    """Three-input majority against the neighbours, ones below q0, zeros above q14."""
    padded = [1] + list(bits) + [0]
    return [1 if padded[k] + padded[k + 1] + padded[k + 2] >= 2 else 0 for k in range(BITS)]


def word(bits):
    """Mid-rise odd word w = 2 ones - 15 of the corrected thermometer."""
    return 2 * sum(bubble_corrected(bits)) - 15


def word_of_lag(lag_s, step_s, zero_offset_s, split_lsb):
    return word(thermometer(lag_s, step_s, zero_offset_s, split_lsb))


class Quantiser:
    """Fast word of a lag. With the split inside one step the thresholds rise
    with k, every thermometer is clean and the ones are a count below the lag;
    otherwise every bit goes through the RTL's correction."""

    def __init__(self, split_lsb):
        self.split_lsb = split_lsb
        self.levels = thresholds_lsb(split_lsb)
        self.monotone = all(a < b for a, b in zip(self.levels, self.levels[1:]))
        self.sorted_levels = sorted(self.levels)

    def word(self, position_lsb):
        """Word at a lag given in steps from the q7 transition."""
        if self.monotone:
            return 2 * bisect.bisect_left(self.sorted_levels, position_lsb) - 15
        bits = [1 if position_lsb > level else 0 for level in self.levels]
        return word(bits)


def linear_word(position_lsb):
    """Word of the loop with the quantiser removed: the mean of the mid-rise
    word over a uniform lag, without saturation."""
    return 2.0 * position_lsb
