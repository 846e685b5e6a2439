# =============================================================================
# measure.py      Loop figures from run sequences
# =============================================================================

import math

import numpy as np
from scipy import signal


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Tones and transfers
# -----------------------------------------------------------------------------

def tone(sequence, frequency_hz, rate_hz):
    """Complex amplitude (peak) of the line at frequency_hz, Hann window."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.size < 16 or not np.all(np.isfinite(sequence)):
        raise MeasureError("a tone needs at least 16 finite samples")
    index = np.arange(sequence.size)
    window = np.hanning(sequence.size)
    carrier = np.exp(-2j * np.pi * frequency_hz / rate_hz * index)
    return 2.0 * np.sum(window * (sequence - sequence.mean()) * carrier) / np.sum(window)


def transfers(reference, output, error, frequency_hz, rate_hz):
    """Closed loop H = X / R and open loop G = -X / E at one modulation tone,
    with the error E = X - R as the TDC sees it."""
    r = tone(reference, frequency_hz, rate_hz)
    x = tone(output, frequency_hz, rate_hz)
    e = tone(error, frequency_hz, rate_hz)
    if abs(r) == 0 or abs(e) == 0:
        raise MeasureError(f"no modulation at {frequency_hz:.4g} Hz")
    return x / r, -x / e


def _log_crossing(frequencies, values, level):
    """First frequency where values fall through level, log-log interpolation."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("sweep frequencies must rise")
    for i in range(len(values) - 1):
        if values[i] >= level > values[i + 1]:
            fraction = (math.log(level) - math.log(values[i])) / (
                math.log(values[i + 1]) - math.log(values[i]))
            return i, fraction, math.exp(
                math.log(frequencies[i]) + fraction * (math.log(frequencies[i + 1]) - math.log(frequencies[i])))
    raise MeasureError(f"the sweep from {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz never falls through {level:.4g}")


def crossover(frequencies, open_loop):
    """Crossover frequency and phase margin in degrees from a swept open loop."""
    open_loop = np.asarray(open_loop, dtype=complex)
    i, fraction, frequency = _log_crossing(frequencies, np.abs(open_loop), 1.0)
    phase = np.degrees(np.unwrap(np.angle(open_loop)))
    # The phase of a stable loop near crossover lies between -90 and -270 deg.
    phase -= 360.0 * round((phase[i] + 180.0) / 360.0)
    at_crossover = phase[i] + fraction * (phase[i + 1] - phase[i])
    return frequency, 180.0 + at_crossover


def minus_3db(frequencies, closed_loop):
    """Closed-loop -3 dB frequency: the first fall through 1/sqrt(2)."""
    _, _, frequency = _log_crossing(frequencies, np.abs(np.asarray(closed_loop)), 1.0 / math.sqrt(2.0))
    return frequency


# -----------------------------------------------------------------------------
# Jitter
# -----------------------------------------------------------------------------

def time_error_psd(sequence_s, rate_hz, segment):
    """One-sided PSD (s^2/Hz) of a time error sampled at rate_hz, Welch with Hann
    segments and half overlap."""
    sequence_s = np.asarray(sequence_s, dtype=float)
    if not np.all(np.isfinite(sequence_s)):
        raise MeasureError("the time error holds a non-finite value")
    if sequence_s.size < segment:
        raise MeasureError(f"{sequence_s.size} samples are fewer than one segment of {segment}")
    return signal.welch(sequence_s, fs=rate_hz, window="hann", nperseg=segment,
                        noverlap=segment // 2, detrend="linear", scaling="density")


def band_power(frequency_hz, psd, low_hz, high_hz):
    """Integral of a PSD from low_hz to high_hz, trapezoids, ends interpolated."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if low_hz < frequency_hz[1] or high_hz > frequency_hz[-1]:
        raise MeasureError(
            f"the band {low_hz:.4g} to {high_hz:.4g} Hz is outside the spectrum's "
            f"{frequency_hz[1]:.4g} to {frequency_hz[-1]:.4g} Hz")
    inside = (frequency_hz > low_hz) & (frequency_hz < high_hz)
    grid = np.concatenate(([low_hz], frequency_hz[inside], [high_hz]))
    values = np.interp(grid, frequency_hz, psd)
    return float(np.sum((values[1:] + values[:-1]) / 2.0 * np.diff(grid)))


def integrated_jitter_s(sequence_s, rate_hz, low_hz=1e4, high_hz=1e8, segment=1 << 16):
    """rms jitter of a time error from low_hz to high_hz."""
    frequency_hz, psd = time_error_psd(sequence_s, rate_hz, segment)
    return math.sqrt(band_power(frequency_hz, psd, low_hz, high_hz))


def jitter_from_phase_noise_s(frequency_hz, ssb_dbc, f_carrier_hz, low_hz, high_hz):
    """sigma_t = sqrt(2 int L df) / (2 pi f) of a tabulated L(f) in dBc/Hz."""
    power = band_power(frequency_hz, 10.0 ** (np.asarray(ssb_dbc) / 10.0), low_hz, high_hz)
    return math.sqrt(2.0 * power) / (2.0 * math.pi * f_carrier_hz)


# -----------------------------------------------------------------------------
# Spurs
# -----------------------------------------------------------------------------

def fm_spur_dbc(deviation_hz, offset_hz):
    """Narrowband FM sideband of a peak frequency deviation at an offset."""
    if offset_hz <= 0:
        raise MeasureError("a spur needs an offset above zero")
    if deviation_hz <= 0:
        return -math.inf
    return 20.0 * math.log10(deviation_hz / (2.0 * offset_hz))


def frequency_line_hz(f_after_hz, period_s, delay_s, offset_hz):
    """Peak amplitude of the line at offset_hz in the DCO's frequency over a run.

    The code of cycle k holds f_after[k] from a code delay after edge k to a
    code delay after edge k + 1. The integral is exact on those pieces, over
    a whole number of the offset's periods, about the mean frequency."""
    f_after_hz = np.asarray(f_after_hz, dtype=float)
    cycles = f_after_hz.size
    periods = cycles * period_s * offset_hz
    if cycles < 4 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{cycles} cycles are not a whole number of periods at {offset_hz:.6g} Hz")
    if not np.all(np.isfinite(f_after_hz)):
        raise MeasureError("the frequency holds a non-finite value")
    omega = 2.0 * math.pi * offset_hz
    start = np.arange(cycles) * period_s + delay_s
    deviation = f_after_hz - f_after_hz.mean()
    pieces = deviation * (np.exp(-1j * omega * start) - np.exp(-1j * omega * (start + period_s))) / (1j * omega)
    return float(2.0 * abs(np.sum(pieces)) / (cycles * period_s))


# -----------------------------------------------------------------------------
# Words
# -----------------------------------------------------------------------------

def check_words(words):
    words = list(words)
    for word in words:
        if isinstance(word, bool) or int(word) != word or not -15 <= word <= 15 or word % 2 == 0:
            raise MeasureError(f"{word!r} is not an odd TDC word in -15 to 15")
    if not words:
        raise MeasureError("no words")
    return [int(word) for word in words]


def settle_word(words):
    """Index of the first word of the closing run with |w| <= 1; the word
    count when the run never settles."""
    words = check_words(words)
    settle = len(words)
    for index in range(len(words) - 1, -1, -1):
        if abs(words[index]) > 1:
            break
        settle = index
    return settle


def error_lsb(word):
    return (abs(word) + 1) / 2.0


def worst(cases):
    """The largest figure of (figure, case) pairs, with its case."""
    cases = list(cases)
    if not cases:
        raise MeasureError("no cases to pick a worst from")
    for figure, case in cases:
        if not math.isfinite(figure):
            raise MeasureError(f"case {case} has no finite figure")
    return max(cases, key=lambda pair: pair[0])
