# =============================================================================
# jitter.py      Integrated jitter of long seeded runs in lock
# =============================================================================

import math

from model import dco, loop, measure, noise

CYCLES = 1 << 18
SEGMENT = 1 << 16
BAND_HZ = (1e4, 1e8)


def lock_run(figures, kp, ki, seed, sources, cycles=CYCLES):
    """A run in lock with the named noise sources on and every quantiser in."""
    sequences = noise.loop_noise(figures, seed, cycles, sources) if sources else None
    integrator = dco.locked_fine(figures)
    return loop.run(figures, cycles, kp, ki, round(integrator), figures["locked_coarse"],
                    figures["zero_offset_s"] + 0.5 * figures["step_s"],
                    integrator_fine=integrator, noise=sequences)


def output_jitter_s(figures, run):
    """rms of the DCO's edge time error from 10 kHz to 100 MHz."""
    return measure.integrated_jitter_s(run["edge_s"], figures["fref_hz"], *BAND_HZ, segment=SEGMENT)


def jitter_by_source(figures, kp, ki, seed, cycles=CYCLES):
    """Jitter with every source, each source alone and none, in seconds, and
    the run with every source."""
    names = noise.source_names(figures)
    every = lock_run(figures, kp, ki, seed, names, cycles)
    results = {"all": output_jitter_s(figures, every)}
    for name in names:
        results[name] = output_jitter_s(figures, lock_run(figures, kp, ki, seed, [name], cycles))
    results["quantisation"] = output_jitter_s(figures, lock_run(figures, kp, ki, seed, [], cycles))
    for name, value in results.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"jitter of {name} is not finite")
    return results, every
