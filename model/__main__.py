# =============================================================================
# __main__.py      Loop figures of one corner from its block figures
# =============================================================================

import argparse
import sys
import time

from model import bandwidth, dco, figures, jitter, measure, noise, relock, spurs

# Run-path spurs below this are printed at it, because the exact integral of
# a code held for two REF periods is zero at REF and REF/2 and only rounding
# is left.
SPUR_FLOOR_DBC = -200.0


def emit(name, value, digits=5):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}g}")


def run(path, seed):
    started = time.time()
    block = figures.read_figures(path)
    kp, ki = figures.calibrated_gains(block["kdco_hz"])
    lock_gains = figures.calibrated_lock_gains(block["kdco_hz"])
    print(f"# {path}: corner {block['corner']}, block figures from the {block['source']} netlists",
          file=sys.stderr)

    # inputs as the model takes them
    emit("kdco_khz", block["kdco_hz"] / 1e3)
    emit("kp", kp)
    emit("ki", ki)
    emit("kp_lock", lock_gains[0])
    emit("ki_lock", lock_gains[1])
    emit("coarse_step_mhz", dco.coarse_step_hz(block) / 1e6)
    emit("locked_fine_code", dco.locked_fine(block))
    emit("tail_pushing_mhz_per_ma", block["tail_pushing_hz_per_a"] / 1e9)

    # bandwidth and phase margin in the lock gear
    stage = time.time()
    quantised = bandwidth.loop_figures(block, kp, ki, bandwidth.AMPLITUDE_LSB, seed=seed,
                                       lock_gains=lock_gains)
    large = bandwidth.loop_figures(block, kp, ki, 1.0, seed=seed, lock_gains=lock_gains)
    linear = bandwidth.loop_figures(block, kp, ki, bandwidth.AMPLITUDE_LSB, quantised=False,
                                    lock_gains=lock_gains)
    tracking = bandwidth.loop_figures(block, kp, ki, bandwidth.AMPLITUDE_LSB, seed=seed)
    emit("modulation_lsb", bandwidth.AMPLITUDE_LSB)
    emit("bandwidth_mhz", quantised["bandwidth_hz"] / 1e6)
    emit("crossover_mhz", quantised["crossover_hz"] / 1e6)
    emit("phase_margin_deg", quantised["phase_margin_deg"])
    emit("peaking_db", quantised["peaking_db"])
    emit("bandwidth_1lsb_mhz", large["bandwidth_hz"] / 1e6)
    emit("phase_margin_1lsb_deg", large["phase_margin_deg"])
    emit("bandwidth_linear_mhz", linear["bandwidth_hz"] / 1e6)
    emit("crossover_linear_mhz", linear["crossover_hz"] / 1e6)
    emit("phase_margin_linear_deg", linear["phase_margin_deg"])
    emit("bandwidth_tracking_mhz", tracking["bandwidth_hz"] / 1e6)
    emit("phase_margin_tracking_deg", tracking["phase_margin_deg"])
    emit("bandwidth_wall_s", time.time() - stage, 3)

    # jitter by source
    stage = time.time()
    results, every = jitter.jitter_by_source(block, kp, ki, seed, lock_gains=lock_gains)
    emit("jitter_ps", results["all"] * 1e12, 4)
    for name in noise.source_names(block):
        emit(f"jitter_{name}_ps", results[name] * 1e12, 4)
    emit("jitter_quantisation_ps", results["quantisation"] * 1e12, 4)
    emit("jitter_wall_s", time.time() - stage, 3)

    # spurs
    fref = block["fref_hz"]
    ref_supply = spurs.supply_spur_dbc(block, block["ref_current_a"], fref)
    half_supply = spurs.supply_spur_dbc(block, block["half_ref_current_a"], fref / 2.0)
    ref_run = max(spurs.run_spur_dbc(every, fref), SPUR_FLOOR_DBC)
    half_run = max(spurs.run_spur_dbc(every, fref / 2.0), SPUR_FLOOR_DBC)
    quarter_run = max(spurs.run_spur_dbc(every, fref / 4.0), SPUR_FLOOR_DBC)
    emit("ref_spur_dbc", spurs.worst_sum_dbc(ref_supply, ref_run), 4)
    emit("ref_spur_supply_dbc", ref_supply, 4)
    emit("ref_spur_run_dbc", ref_run, 4)
    emit("half_ref_spur_dbc", spurs.worst_sum_dbc(half_supply, half_run), 4)
    emit("half_ref_spur_supply_dbc", half_supply, 4)
    emit("half_ref_spur_run_dbc", half_run, 4)
    emit("quarter_ref_spur_run_dbc", quarter_run, 4)

    # relock from standby
    stage = time.time()
    for label, scale in (("", relock.WAKE_KP_SCALE), ("_kp4", 4)):
        cases, unlocked = relock.relock_sweep(block, kp, ki, kp_scale=scale, kp_lock=lock_gains[0],
                                              ki_lock=lock_gains[1])
        if unlocked:
            print(f"# relock{label}: {len(unlocked)} cases had not relocked after "
                  f"{relock.RUN_CYCLES} cycles, first {unlocked[0]}; the count is a lower bound",
                  file=sys.stderr)
            count, (phase, error) = relock.RUN_CYCLES, unlocked[0]
        else:
            count, (phase, error) = measure.worst(cases)
        emit(f"relock{label}_cycles", count)
        if not label:
            emit("relock_phase_ps", phase)
            emit("relock_error_mhz", error / 1e6)
            in_frequency = [case for case in cases if case[1][1] == 0.0]
            emit("relock_zero_error_cycles", measure.worst(in_frequency)[0])
    emit("relock_wall_s", time.time() - stage, 3)

    emit("model_wall_s", time.time() - started, 3)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Loop figures of one corner from its block figures.")
    parser.add_argument("figures", help="JSON file of the block figures of one corner")
    parser.add_argument("--seed", type=int, default=1, help="seed of every noise sequence")
    arguments = parser.parse_args(argv)
    try:
        run(arguments.figures, arguments.seed)
    except (figures.FiguresError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
