# =============================================================================
# bandwidth.py      Bandwidth and phase margin from a modulated REF
# =============================================================================

import numpy as np

from model import dco, loop, measure, noise

# Tones from 0.25 to 30 MHz, below the 60 MHz Nyquist rate of the updates.
# A modulation of 0.1 step (1.3 ps) is near the dither that the limit cycle
# and the device noise give in lock, so it probes the loop as it runs there.
SWEEP_HZ = tuple(float(f) for f in np.geomspace(0.25e6, 30e6, 22))
AMPLITUDE_LSB = 0.1
SETTLE_CYCLES = 2048
MEASURE_CYCLES = 1 << 14


def sweep(figures, kp, ki, amplitude_lsb, quantised=True, seed=None,
          frequencies_hz=SWEEP_HZ, measure_cycles=MEASURE_CYCLES, lock_gains=None):
    """Closed and open loop at each modulation tone, in lock. Each tone is
    snapped to a whole number of periods over the measured cycles. The loop
    runs in the lock gear with lock_gains, (kp_lock, ki_lock), and otherwise
    in the tracking gear."""
    rate = figures["fref_hz"]
    cycles = SETTLE_CYCLES + measure_cycles
    amplitude_s = amplitude_lsb * figures["step_s"]
    sequences = None
    if seed is not None:
        sequences = noise.loop_noise(figures, seed, cycles, noise.source_names(figures))
    integrator = dco.locked_fine(figures)
    index = np.arange(cycles)
    tones, closed, open_loop = [], [], []
    for target in frequencies_hz:
        bins = max(1, round(target * measure_cycles / rate))
        frequency = bins * rate / measure_cycles
        reference = amplitude_s * np.sin(2.0 * np.pi * frequency / rate * index)
        run = loop.run(figures, cycles, kp, ki, round(integrator), figures["locked_coarse"],
                       figures["zero_offset_s"] + 0.5 * figures["step_s"],
                       policy=loop.gear_policy(lock_gains), quantised=quantised,
                       integrator_fine=integrator, noise=sequences, ref_modulation_s=reference,
                       **loop.lock_arguments(lock_gains))
        if lock_gains is not None:
            loop.check_lock_gear(run)
        window = slice(SETTLE_CYCLES, cycles)
        edge = run["edge_s"][window]
        h, g = measure.transfers(reference[window], edge, edge - reference[window], frequency, rate)
        tones.append(frequency)
        closed.append(h)
        open_loop.append(g)
    return np.array(tones), np.array(closed), np.array(open_loop)


def loop_figures(figures, kp, ki, amplitude_lsb, quantised=True, seed=None, lock_gains=None):
    tones, closed, open_loop = sweep(figures, kp, ki, amplitude_lsb, quantised, seed,
                                     lock_gains=lock_gains)
    crossover_hz, margin_deg = measure.crossover(tones, open_loop)
    return {
        "bandwidth_hz": measure.minus_3db(tones, closed),
        "crossover_hz": crossover_hz,
        "phase_margin_deg": margin_deg,
        "peaking_db": float(20.0 * np.log10(np.max(np.abs(closed)))),
    }
