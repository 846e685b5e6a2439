# =============================================================================
# jitter.py      Integrated jitter of long seeded runs in lock
# =============================================================================

import math

from model import dco, loop, measure, noise

CYCLES = 1 << 18
SEGMENT = 1 << 16
BAND_HZ = (1e4, 1e8)


def lock_run(figures, kp, ki, seed, sources, cycles=CYCLES, lock_gains=None):
    """A run in lock with the named noise sources on and every quantiser in,
    in the lock gear with lock_gains (kp_lock, ki_lock) and otherwise in the
    tracking gear."""
    sequences = noise.loop_noise(figures, seed, cycles, sources) if sources else None
    integrator = dco.locked_fine(figures)
    run = loop.run(figures, cycles, kp, ki, round(integrator), figures["locked_coarse"],
                   figures["zero_offset_s"] + 0.5 * figures["step_s"],
                   policy=loop.gear_policy(lock_gains), integrator_fine=integrator,
                   noise=sequences, **loop.lock_arguments(lock_gains))
    if lock_gains is not None:
        loop.check_lock_gear(run)
    return run


def output_jitter_s(figures, run):
    """rms of the DCO's edge time error from 10 kHz to 100 MHz."""
    return measure.integrated_jitter_s(run["edge_s"], figures["fref_hz"], *BAND_HZ, segment=SEGMENT)


def jitter_by_source(figures, kp, ki, seed, cycles=CYCLES, lock_gains=None):
    """Jitter with every source, each source alone and none, in seconds, and
    the run with every source."""
    names = noise.source_names(figures)

    def run_with(sources):
        return lock_run(figures, kp, ki, seed, sources, cycles, lock_gains)

    every = run_with(names)
    results = {"all": output_jitter_s(figures, every)}
    for name in names:
        results[name] = output_jitter_s(figures, run_with([name]))
    results["quantisation"] = output_jitter_s(figures, run_with([]))
    for name, value in results.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"jitter of {name} is not finite")
    return results, every
