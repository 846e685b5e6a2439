# =============================================================================
# pi_filter.py      Fixed-point PI filter and gear schedule of the logic
# =============================================================================

FRAC_BITS = 15
KP_FRAC_BITS = 9
INTEGRATOR_MAX = 255 << FRAC_BITS
ROUND_HALF = 1 << (FRAC_BITS - 1)
RESIDUE_MASK = (1 << FRAC_BITS) - 1
KI_SCALES = (1, 4, 9, 16)

# register reset values of the lock gear
KP_LOCK_RESET = 107
KI_LOCK_RESET = 31


# -----------------------------------------------------------------------------
# Gear
# -----------------------------------------------------------------------------

def acquire_fields(acquire):
    """Count of geared updates, kp select and ki select of the acquire word
    (updates + 128 kp_gear + 512 ki_gear)."""
    if isinstance(acquire, bool) or not isinstance(acquire, int) or not 0 <= acquire < 2048:
        raise ValueError(f"acquire word {acquire!r} is not an 11-bit code")
    return acquire & 0x7F, (acquire >> 7) & 0x3, (acquire >> 9) & 0x3


def gear_scales(acquire, update_index):
    """kp and ki scales of update n (from 0) under the acquire word. The
    sequencer counts updates, never the error, so the gear holds for exactly
    the first `updates` updates."""
    updates, kp_gear, ki_gear = acquire_fields(acquire)
    if update_index < updates:
        return kp_gear + 1, KI_SCALES[ki_gear]
    return 1, 1


def lock_gear(acquire, update_index, lock):
    """Whether update n runs in the lock gear. The acquisition gear takes
    precedence, so lock counts only once the geared updates are done."""
    updates, _, _ = acquire_fields(acquire)
    return bool(lock) and update_index >= updates


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------

def check_gain(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 1023:
        raise ValueError(f"{name} {value!r} is not a 10-bit code")
    return value


class PiFilter:
    """pi_filter.sv: integrator in fine LSB with 15 fractional bits, kp with 9
    and ki with 15 fractional bits per unit of the pair sum, both paths
    subtracting, clamps at 0 and 255."""

    def __init__(self, kp, ki, preset_fine, preset_coarse,
                 kp_lock=KP_LOCK_RESET, ki_lock=KI_LOCK_RESET):
        self.kp = check_gain(kp, "kp")
        self.ki = check_gain(ki, "ki")
        self.set_lock_gains(kp_lock, ki_lock)
        self.load(preset_fine, preset_coarse)

    def set_lock_gains(self, kp_lock, ki_lock):
        self.kp_lock = check_gain(kp_lock, "kp_lock")
        self.ki_lock = check_gain(ki_lock, "ki_lock")

    def load(self, preset_fine, preset_coarse):
        if not 0 <= preset_fine <= 255 or not 0 <= preset_coarse <= 63:
            raise ValueError(f"presets fine {preset_fine}, coarse {preset_coarse} are out of range")
        self.integrator = preset_fine << FRAC_BITS
        self.residue = 0
        self.fine = preset_fine
        self.coarse = preset_coarse

    def update(self, pair_sum, kp_scale=1, ki_scale=1, freeze=False, lock=False):
        """One update; freeze holds the integrator, as the wake gear does, and
        lock selects the lock gear, which the caller gives only outside the
        acquisition gear."""
        if not -32 <= pair_sum <= 31:
            raise ValueError(f"pair sum {pair_sum} does not fit 6 bits")
        if lock and (kp_scale != 1 or ki_scale != 1 or freeze):
            raise ValueError("the lock gear takes no kp or ki scale and no freeze")
        kp, ki = (self.kp_lock, self.ki_lock) if lock else (self.kp, self.ki)
        proportional = kp * kp_scale * pair_sum
        integral_step = 0 if freeze else ki * ki_scale * pair_sum
        integrator = min(max(self.integrator - integral_step, 0), INTEGRATOR_MAX)

        # The lock gear carries the fraction of the code in place of the
        # rounding half, because its proportional step is mostly below one
        # code and would be rounded away.
        offset = self.residue if lock else ROUND_HALF
        fine_sum = integrator - (proportional << (FRAC_BITS - KP_FRAC_BITS)) + offset
        self.integrator = integrator
        self.residue = 0
        if fine_sum < 0:
            self.fine = 0
        elif fine_sum > INTEGRATOR_MAX:
            self.fine = 255
        else:
            self.fine = fine_sum >> FRAC_BITS
            if lock:
                self.residue = fine_sum & RESIDUE_MASK
        return self.fine


class LinearFilter:
    """The same PI law with real numbers and no clamp or rounding."""

    def __init__(self, kp, ki, preset_fine, preset_coarse,
                 kp_lock=KP_LOCK_RESET, ki_lock=KI_LOCK_RESET):
        self.kp = kp / float(1 << KP_FRAC_BITS)
        self.ki = ki / float(1 << FRAC_BITS)
        self.kp_lock = kp_lock / float(1 << KP_FRAC_BITS)
        self.ki_lock = ki_lock / float(1 << FRAC_BITS)
        self.integrator = float(preset_fine)
        self.fine = float(preset_fine)
        self.coarse = preset_coarse

    def update(self, pair_sum, kp_scale=1, ki_scale=1, freeze=False, lock=False):
        kp, ki = (self.kp_lock, self.ki_lock) if lock else (self.kp, self.ki)
        if not freeze:
            self.integrator -= ki * ki_scale * pair_sum
        self.fine = self.integrator - kp * kp_scale * pair_sum
        return self.fine

