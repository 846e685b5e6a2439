# =============================================================================
# relock.py      Wake from standby and the relock sweep
# =============================================================================

from model import dco, loop, measure, pi_filter

# Wake sequence in REF edges from the STANDBY release at edge 0. The logic
# has no wake yet, so every register stage of the intended sequence is
# counted here.
STANDBY_SYNC_EDGES = 2      # two-flop synchroniser, DCO enabled at its output
DCO_START_EDGES = 8         # amplitude detector reports, worst case
AMPLITUDE_SYNC_EDGES = 2    # amp_ok through its own synchroniser
RELEASE_EDGES = 1           # registered div_rst_n
RETRY_EDGES = 1             # divider held one cycle before the second release

WAKE_KP_SCALE = 3
WAKE_EXIT_WORDS = 4
WAKE_EXIT_LIMIT = 3
SETTLE_KP_SCALE = 2
SETTLE_KI_SCALE = 4
SETTLE_UPDATES = 32
LOCK_WORDS = 4
RUN_CYCLES = 400

START_PHASES_PS = tuple(range(-260, 261, 10))
FREQUENCY_ERRORS_HZ = (-1e6, 0.0, 1e6)


class WakeGear(loop.Tracking):
    """Kp x3 (or x4) with the integrator frozen until |w| <= 3 for 4 words as
    the logic reads them, then the settling gear (2 kp, 4 ki) for 32 updates,
    then tracking, and the lock gear after LOCK. The wake window holds the
    lock detector's mask, so its count starts with the first word of the
    settling gear, and the settling gear takes precedence over the lock gear
    as the acquisition gear does in the logic."""

    def __init__(self, kp_scale=WAKE_KP_SCALE):
        super().__init__()
        self.kp_scale = kp_scale
        self.run_length = 0
        self.active = True
        self.settle_start = None

    def settling(self, update_index):
        if self.active:
            return False
        if self.settle_start is None:
            self.settle_start = update_index
        return update_index - self.settle_start < SETTLE_UPDATES

    def scales(self, update_index):
        if self.active:
            return self.kp_scale, 1, True
        if self.settling(update_index):
            return SETTLE_KP_SCALE, SETTLE_KI_SCALE, False
        return 1, 1, False

    def lock_gear(self, update_index):
        return self.detector.lock and not self.active and not self.settling(update_index)

    def observe(self, word, fine=None):
        self.detector.clock(word, fine, mask=self.active)
        self.run_length = self.run_length + 1 if abs(word) <= WAKE_EXIT_LIMIT else 0
        if self.run_length >= WAKE_EXIT_WORDS:
            self.active = False


def first_conversion_edge():
    """REF edge of the first conversion after the divider's release."""
    release = STANDBY_SYNC_EDGES + DCO_START_EDGES + AMPLITUDE_SYNC_EDGES + RELEASE_EDGES
    return release + 1


def wake(figures, kp, ki, start_phase_s, frequency_error_hz, cycles=RUN_CYCLES,
         kp_scale=WAKE_KP_SCALE, kp_lock=pi_filter.KP_LOCK_RESET, ki_lock=pi_filter.KI_LOCK_RESET):
    """One wake. Returns the REF edge, counted from the STANDBY release, at
    which the logic takes the first of the words that stay in +-1 LSB (None
    when the run ends first), the words of the kept release, and whether the
    divider was released twice."""
    integrator = dco.locked_fine(figures)
    fine = round(integrator)
    coarse = figures["locked_coarse"]
    f_dco = dco.frequency_hz(figures, coarse, fine) + frequency_error_hz
    period = 1.0 / figures["fref_hz"]
    drift_s = figures["ratio"] / f_dco - period

    # first release at the stored preset
    edge = first_conversion_edge()
    lag = figures["zero_offset_s"] + start_phase_s
    first = loop.run(figures, 1, kp, ki, fine, coarse, lag, integrator_fine=integrator,
                     frequency_offset_hz=frequency_error_hz)["words"][0]

    # A saturated first word, read two edges later, resets the divider and
    # releases it with the next preset, one DCO period against the error.
    retried = abs(first) == 15
    if retried:
        retry_edge = edge + loop.READ_EDGES + RETRY_EDGES + 1
        lag += (retry_edge - edge) * drift_s - (1 if first > 0 else -1) / f_dco
        edge = retry_edge

    run = loop.run(figures, cycles, kp, ki, fine, coarse, lag, policy=WakeGear(kp_scale),
                   integrator_fine=integrator, frequency_offset_hz=frequency_error_hz,
                   kp_lock=kp_lock, ki_lock=ki_lock)
    words = [int(w) for w in run["words"]]
    settle = measure.settle_word(words)
    if settle > cycles - LOCK_WORDS:
        return None, words, retried
    return edge + settle + loop.READ_EDGES, words, retried


def relock_sweep(figures, kp, ki, phases_ps=START_PHASES_PS, errors_hz=FREQUENCY_ERRORS_HZ,
                 kp_scale=WAKE_KP_SCALE, kp_lock=pi_filter.KP_LOCK_RESET,
                 ki_lock=pi_filter.KI_LOCK_RESET):
    """Relock count of every start case, and the cases that never relocked."""
    cases, unlocked = [], []
    for error in errors_hz:
        for phase in phases_ps:
            count, _, _ = wake(figures, kp, ki, phase * 1e-12, error, kp_scale=kp_scale,
                               kp_lock=kp_lock, ki_lock=ki_lock)
            case = (phase, error)
            if count is None:
                unlocked.append(case)
            else:
                cases.append((count, case))
    return cases, unlocked
