# =============================================================================
# loop.py      Cycle-by-cycle loop, one step a REF edge
# =============================================================================

import numpy as np

from model import dco, lock_detect, pi_filter, tdc

# Cycle k of a run is the REF edge of word k's conversion. The logic takes
# word k at edge k + 2 (second rank on the TDC's word clock after edge k + 1,
# then the REF-clocked pair register), so the update at edge k uses words
# k - 3 and k - 2 and its code reaches the DCO a code delay after edge k.
READ_EDGES = 2
PAIR_EDGES = 3


def update_edge(word):
    """Edge of the update whose pair holds the word."""
    return word + PAIR_EDGES if word % 2 == 0 else word + PAIR_EDGES - 1


# -----------------------------------------------------------------------------
# Gear policies
# -----------------------------------------------------------------------------

# The lock detector counts the word that the logic reads at edge k and
# reports LOCK after that edge. The update at edge k has already taken its
# gear by then, so the first update in the lock gear is the next one, at
# edge k + 1 or k + 2, as the filter's lock input is the detector's register.

class Tracking:
    """Tracking gear, and the lock gear from the first update after LOCK.
    With masked set the detector's mask is held, so the loop stays in the
    tracking gear."""

    def __init__(self, masked=False, locked=False):
        self.detector = lock_detect.LockDetector(locked)
        self.masked = masked

    def scales(self, update_index):
        return 1, 1, False

    def lock_gear(self, update_index):
        return self.detector.lock

    def observe(self, word, fine=None):
        self.detector.clock(word, fine, mask=self.masked)


class AcquireSchedule(Tracking):
    """Fixed gear of the acquire word, counted in updates, ahead of the lock
    gear."""

    def __init__(self, acquire, masked=False):
        super().__init__(masked)
        pi_filter.acquire_fields(acquire)
        self.acquire = acquire

    def scales(self, update_index):
        kp_scale, ki_scale = pi_filter.gear_scales(self.acquire, update_index)
        return kp_scale, ki_scale, False

    def lock_gear(self, update_index):
        return pi_filter.lock_gear(self.acquire, update_index, self.detector.lock)


class InLock(Tracking):
    """A run that starts in lock: the lock gear from the first update, as the
    logic holds it after LOCK until a loss of lock."""

    def __init__(self):
        super().__init__(locked=True)


def gear_policy(lock_gains):
    """A run that starts in lock: in the lock gear when lock_gains holds
    (kp_lock, ki_lock), otherwise in the tracking gear with the detector
    masked."""
    return InLock() if lock_gains is not None else Tracking(masked=True)


def lock_arguments(lock_gains):
    if lock_gains is None:
        return {}
    kp_lock, ki_lock = lock_gains
    return {"kp_lock": kp_lock, "ki_lock": ki_lock}


def check_lock_gear(run):
    """A figure of the lock gear needs every update of its run in that gear."""
    outside = np.flatnonzero(~run["lock_gear"][PAIR_EDGES::2])
    if outside.size:
        raise ValueError(f"{outside.size} updates of a run in lock left the lock gear, "
                         f"the first at REF edge {PAIR_EDGES + 2 * int(outside[0])}")


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(figures, cycles, kp, ki, preset_fine, preset_coarse, start_lag_s,
        policy=None, quantised=True, integrator_fine=None, noise=None,
        ref_modulation_s=None, coarse_steps=(), frequency_offset_hz=0.0,
        kp_lock=pi_filter.KP_LOCK_RESET, ki_lock=pi_filter.KI_LOCK_RESET, fine_writes=(),
        added_latency_edges=0):
    """Runs the loop for `cycles` conversions from word 0.

    start_lag_s is the lag at the TDC of word 0 with the codes preset.
    integrator_fine starts the integrator at a fractional fine code (in lock).
    noise holds per-conversion sequences in seconds: dco (edge time), tdc,
    divider, ref_buffer, and replica (relative step error). coarse_steps
    lists (word, delta): the coarse code moves by delta at the update that
    takes that word, as a coarse write after the word's conversion does.
    fine_writes lists (word, delta): the integrator and the fine code move
    by delta at the update that takes that word, as a fine write of delta in
    tracking does.
    kp_lock and ki_lock are the lock gear's, the registers' reset values
    unless given. The run returns, besides the sequences, at each edge
    whether its update ran in the lock gear and the detector's lock after
    it. added_latency_edges delays every update and the lock detector by
    whole REF edges. It is a fault for the agreement's tests, which no bench
    sets."""
    policy = policy or Tracking()
    fref = figures["fref_hz"]
    period = 1.0 / fref
    ratio = figures["ratio"]
    delay = figures["code_delay_s"]
    step = figures["step_s"]
    zero = figures["zero_offset_s"]
    divider_delay = figures["divider_delay_s"]

    if quantised:
        loop_filter = pi_filter.PiFilter(kp, ki, preset_fine, preset_coarse, kp_lock, ki_lock)
        quantiser = tdc.Quantiser(figures["split_lsb"])
        table = dco.tuning_table(figures)

        def frequency(coarse, fine):
            return table(coarse)[fine] + frequency_offset_hz

        def to_word(position):
            return quantiser.word(position)
    else:
        loop_filter = pi_filter.LinearFilter(kp, ki, preset_fine, preset_coarse, kp_lock, ki_lock)

        def frequency(coarse, fine):
            return dco.frequency_hz(figures, coarse, fine) + frequency_offset_hz

        to_word = tdc.linear_word

    if integrator_fine is not None:
        if quantised:
            loop_filter.integrator = int(round(integrator_fine * (1 << pi_filter.FRAC_BITS)))
            loop_filter.fine = (loop_filter.integrator + pi_filter.ROUND_HALF) >> pi_filter.FRAC_BITS
        else:
            loop_filter.integrator = float(integrator_fine)
            loop_filter.fine = float(integrator_fine)

    def sequence(name):
        if noise is None or name not in noise:
            return [0.0] * cycles
        values = noise[name]
        if len(values) < cycles:
            raise ValueError(f"noise sequence {name} holds {len(values)} of {cycles} values")
        return [float(v) for v in values[:cycles]]

    # The DCO's excess phase is counted from word 0, because a slow source
    # can start a seeded run many steps from start_lag_s and out of lock.
    dco_noise = sequence("dco")
    dco_noise = [value - dco_noise[0] for value in dco_noise]
    measurement_noise = [a + b - c for a, b, c in zip(sequence("tdc"), sequence("divider"),
                                                          sequence("ref_buffer"))]
    step_noise = sequence("replica")
    reference = [0.0] * cycles if ref_modulation_s is None else [float(v) for v in ref_modulation_s[:cycles]]
    if len(reference) < cycles:
        raise ValueError("the REF modulation is shorter than the run")
    pending_coarse = {update_edge(word): delta for word, delta in coarse_steps}
    pending_fine = {update_edge(word): delta for word, delta in fine_writes}

    coarse = preset_coarse
    fine = loop_filter.fine
    f_before = frequency(coarse, fine)
    # Cycles still to go to the DIV edge of word 0, from the start lag.
    ahead = -(start_lag_s - divider_delay) * f_before

    words = [0] * cycles
    lags = [0.0] * cycles
    edges = [0.0] * cycles
    fines = [0] * cycles
    coarses = [0] * cycles
    f_after = [0.0] * cycles
    lock_updates = [False] * cycles
    locked = [False] * cycles
    update_index = 0
    pair_edges = PAIR_EDGES + added_latency_edges
    read_edges = READ_EDGES + added_latency_edges
    if added_latency_edges and (coarse_steps or fine_writes):
        raise ValueError("an added latency would miss the code writes, which keep their edges")

    for k in range(cycles):
        # codes applied at edge k
        fines[k], coarses[k] = fine, coarse
        updated = None
        if k >= pair_edges and (k - pair_edges) % 2 == 0:
            kp_scale, ki_scale, freeze = policy.scales(update_index)
            lock_updates[k] = policy.lock_gear(update_index)
            pair = words[k - pair_edges] + words[k - pair_edges + 1]
            if k in pending_fine:
                delta = pending_fine[k]
                if not -128 <= delta <= 127:
                    raise ValueError(f"fine step {delta} does not fit the register's 8 signed bits")
                loop_filter.integrator += delta << pi_filter.FRAC_BITS if quantised else float(delta)
            fine = loop_filter.update(pair, kp_scale, ki_scale, freeze, lock_updates[k])
            updated = fine
            update_index += 1
        if k >= read_edges:
            policy.observe(words[k - read_edges], updated)
        locked[k] = policy.detector.lock
        if k in pending_coarse:
            coarse = min(max(coarse + pending_coarse[k], 0), 63)
            loop_filter.coarse = coarse
        f_new = frequency(coarse, fine)
        f_after[k] = f_new

        # DIV edge against the ideal REF edge
        togo = -ahead
        if togo >= 0.0 and togo > f_before * delay:
            edge = delay + (togo - f_before * delay) / f_new
        else:
            edge = togo / f_before
        edge += dco_noise[k]
        edges[k] = edge

        # conversion
        lag = edge + divider_delay - reference[k] + measurement_noise[k]
        lags[k] = lag
        words[k] = to_word((lag - zero) / (step * (1.0 + step_noise[k])))

        ahead += f_before * delay + f_new * (period - delay) - ratio
        f_before = f_new

    return {
        "words": np.array(words),
        "lag_s": np.array(lags),
        "edge_s": np.array(edges),
        "fine": np.array(fines),
        "coarse": np.array(coarses),
        "f_after_hz": np.array(f_after),
        "lock_gear": np.array(lock_updates),
        "lock": np.array(locked),
        "period_s": period,
        "code_delay_s": delay,
    }
