# =============================================================================
# noise.py      Seeded noise sequences, one a source
# =============================================================================

import zlib

import numpy as np


def generator(seed, source):
    """Own stream of a source, so that adding a source leaves the others alone."""
    return np.random.default_rng([int(seed), zlib.crc32(source.encode())])


def phase_noise_psd_rad2(frequency_hz, l_1mhz_dbc, flicker_corner_hz):
    """One-sided phase PSD S_phi = 2 L(f) of a 1/f^2 source with its 1/f^3 corner."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    ssb = 10.0 ** (l_1mhz_dbc / 10.0) * (1e6 / frequency_hz) ** 2 * (1.0 + flicker_corner_hz / frequency_hz)
    return 2.0 * ssb


def shaped_sequence(rng, count, rate_hz, psd):
    """Real sequence whose one-sided PSD is psd(f) at the bins of count samples.

    Each bin gets a complex Gaussian of variance S(f) count rate / 2, so that a
    periodogram 2 |X|^2 / (count rate) returns S on average. The sequence is
    periodic over its length and carries nothing below rate / count."""
    bins = np.fft.rfftfreq(count, d=1.0 / rate_hz)
    spectrum = np.zeros(bins.size, dtype=complex)
    level = np.zeros(bins.size)
    level[1:] = psd(bins[1:])
    if count % 2 == 0:
        level[-1] = 0.0
    scale = np.sqrt(level * count * rate_hz / 4.0)
    spectrum = scale * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    return np.fft.irfft(spectrum, n=count)


def dco_phase_noise_s(rng, count, rate_hz, f_dco_hz, l_1mhz_dbc, flicker_corner_hz):
    """Free-running excess phase of one DCO source at each REF edge, as time."""
    radians = shaped_sequence(
        rng, count, rate_hz,
        lambda f: phase_noise_psd_rad2(f, l_1mhz_dbc, flicker_corner_hz))
    return radians / (2.0 * np.pi * f_dco_hz)


def white(rng, count, sigma):
    """White Gaussian sequence of rms sigma, one value a conversion."""
    return sigma * rng.standard_normal(count)


# -----------------------------------------------------------------------------
# Loop noise
# -----------------------------------------------------------------------------

def source_names(figures):
    """Every noise source of the loop, DCO sources first."""
    return [f"dco_{entry['name']}" for entry in figures["noise_sources"]] + [
        "tdc", "divider", "ref_buffer", "replica"]


def loop_noise(figures, seed, cycles, enabled):
    """Per-conversion sequences for the loop run from the enabled sources."""
    unknown = set(enabled) - set(source_names(figures))
    if unknown:
        raise ValueError(f"unknown noise sources: {', '.join(sorted(unknown))}")
    rate = figures["fref_hz"]
    sequences = {"dco": np.zeros(cycles)}
    for entry in figures["noise_sources"]:
        name = f"dco_{entry['name']}"
        if name in enabled:
            sequences["dco"] += dco_phase_noise_s(
                generator(seed, name), cycles, rate, figures["f0_hz"],
                entry["l_1mhz_dbc"], entry["flicker_corner_hz"])
    for name, key in (("tdc", "tdc_jitter_s"), ("divider", "divider_jitter_s"),
                      ("ref_buffer", "ref_buffer_jitter_s"), ("replica", "replica_step_noise_rel")):
        if name in enabled:
            sequences[name] = white(generator(seed, name), cycles, figures[key])
    return sequences
