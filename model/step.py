# =============================================================================
# step.py      Phase and frequency step under the loop bench's schedule
# =============================================================================

import argparse
import sys
import time

from model import figures, loop, measure, noise, tdc

WINDOW_WORDS = 32


def first_word_lag_steps(block, word):
    """Start lag in steps that puts the TDC in the middle of the word's bin,
    so that a run starts from another run's first word."""
    if isinstance(word, bool) or not isinstance(word, int) or word % 2 == 0 or abs(word) >= 15:
        raise ValueError(f"first word {word!r} is not an odd word inside the TDC's range")
    quantiser = tdc.Quantiser(block["split_lsb"])
    ones = (word + 15) // 2
    middle = (quantiser.sorted_levels[ones - 1] + quantiser.sorted_levels[ones]) / 2.0
    if quantiser.word(middle) != word:
        raise ValueError(f"the middle of word {word}'s bin reads {quantiser.word(middle)}")
    return middle + block["zero_offset_s"] / block["step_s"]


def step_response(block, start_lag_steps, words, acquire, kp=None, ki=None, fine_preset=None,
                  coarse_preset=None, coarse_step_word=None, coarse_step=1, seed=None,
                  kp_lock=None, ki_lock=None, fine_step_word=None, fine_step=0):
    """Words and codes of the loop from a preset start, as the transistor run.

    DIV lags REF by start_lag_steps TDC steps at word 0 with the codes preset,
    the acquire word sets the gear of the first updates, and with
    coarse_step_word the coarse code moves by coarse_step a code delay after
    the edge at which the logic takes that word. With fine_step_word the
    integrator and the fine code move by fine_step at that update, as the
    logic's fine write of the offset after the word's conversion does.
    The lock gear follows the schedule once the lock detector reports LOCK.
    Noise only with a seed."""
    if isinstance(words, bool) or not isinstance(words, int) or words < 1:
        raise ValueError(f"word count {words!r} is not a positive integer")
    calibrated = figures.calibrated_gains(block["kdco_hz"])
    kp = calibrated[0] if kp is None else kp
    ki = calibrated[1] if ki is None else ki
    calibrated_lock = figures.calibrated_lock_gains(block["kdco_hz"])
    kp_lock = calibrated_lock[0] if kp_lock is None else kp_lock
    ki_lock = calibrated_lock[1] if ki_lock is None else ki_lock
    fine_preset = block["locked_fine"] if fine_preset is None else fine_preset
    coarse_preset = block["locked_coarse"] if coarse_preset is None else coarse_preset
    steps = ()
    if coarse_step_word is not None:
        if not 0 <= coarse_step_word < words:
            raise ValueError(f"coarse step word {coarse_step_word} is outside the {words} words")
        steps = ((coarse_step_word, coarse_step),)
    fine_writes = ()
    if fine_step_word is not None:
        if not 0 <= fine_step_word < words:
            raise ValueError(f"fine step word {fine_step_word} is outside the {words} words")
        fine_writes = ((fine_step_word, fine_step),)
    sequences = None
    if seed is not None:
        sequences = noise.loop_noise(block, seed, words, noise.source_names(block))

    run = loop.run(block, words, kp, ki, fine_preset, coarse_preset,
                   start_lag_steps * block["step_s"], policy=loop.AcquireSchedule(acquire),
                   noise=sequences, coarse_steps=steps, kp_lock=kp_lock, ki_lock=ki_lock,
                   fine_writes=fine_writes)
    word_list = [int(w) for w in run["words"]]
    window = word_list[-WINDOW_WORDS:]
    summary = {
        "words": len(word_list),
        "first_word": word_list[0],
        "start_error_lsb": measure.error_lsb(word_list[0]),
        "peak_word": max(abs(w) for w in word_list),
        "settle_words": measure.settle_word(word_list),
        "error_lsb": measure.error_lsb(max(abs(w) for w in window)),
        "word_sum": sum(word_list),
        "fine_min": int(run["fine"].min()),
        "fine_max": int(run["fine"].max()),
        "kp": kp,
        "ki": ki,
        "kp_lock": kp_lock,
        "ki_lock": ki_lock,
    }
    return {
        "words": word_list,
        "fine": [int(c) for c in run["fine"]],
        "coarse": [int(c) for c in run["coarse"]],
        "summary": summary,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.step",
                                     description="Model words of a loop bench's phase or frequency step.")
    parser.add_argument("figures", help="JSON file of the block figures of one corner")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--start-lag-steps", type=float)
    start.add_argument("--first-word", type=int)
    parser.add_argument("--words", type=int, required=True)
    parser.add_argument("--acquire", type=int, required=True)
    parser.add_argument("--kp", type=int)
    parser.add_argument("--ki", type=int)
    parser.add_argument("--kp-lock", type=int)
    parser.add_argument("--ki-lock", type=int)
    parser.add_argument("--fine-preset", type=int)
    parser.add_argument("--coarse-preset", type=int)
    parser.add_argument("--coarse-step-word", type=int)
    parser.add_argument("--coarse-step", type=int, default=1)
    parser.add_argument("--fine-step-word", type=int)
    parser.add_argument("--fine-step", type=int, default=0)
    parser.add_argument("--seed", type=int)
    arguments = parser.parse_args(argv)

    started = time.time()
    try:
        block = figures.read_figures(arguments.figures)
        if arguments.first_word is not None:
            arguments.start_lag_steps = first_word_lag_steps(block, arguments.first_word)
        result = step_response(block, arguments.start_lag_steps, arguments.words, arguments.acquire,
                               arguments.kp, arguments.ki, arguments.fine_preset, arguments.coarse_preset,
                               arguments.coarse_step_word, arguments.coarse_step, arguments.seed,
                               arguments.kp_lock, arguments.ki_lock,
                               arguments.fine_step_word, arguments.fine_step)
    except (figures.FiguresError, measure.MeasureError, ValueError) as error:
        print(f"model.step: {error}", file=sys.stderr)
        return 1

    for index, (word, fine, coarse) in enumerate(zip(result["words"], result["fine"], result["coarse"])):
        print(f"word {index} {word} {fine} {coarse}")
    for name, value in result["summary"].items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"model_wall_s = {time.time() - started:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
