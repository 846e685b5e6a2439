# =============================================================================
# agreement.py      Model against transistor words on one step
# =============================================================================

import argparse
import sys

from model import measure


def _relative(first, second):
    largest = max(abs(first), abs(second))
    return 0.0 if largest == 0 else abs(first - second) / largest


def agreement(transistor_words, model_words):
    """Largest relative difference of the signed and the absolute sum of w
    over the transient, the words before the later of the two settling words.

    Both sums run over many words, so a one-code difference in a single word
    moves them little, while a gain, latency or damping error moves them in
    proportion. The locked tail of w = +-1 is left out, because its pattern is
    the limit cycle's and not the step response."""
    transistor = measure.check_words(transistor_words)
    model = measure.check_words(model_words)
    if len(transistor) != len(model):
        raise measure.MeasureError(
            f"{len(transistor)} transistor words against {len(model)} model words")
    settle_transistor = measure.settle_word(transistor)
    settle_model = measure.settle_word(model)
    window = max(settle_transistor, settle_model)
    if window == 0:
        raise measure.MeasureError("both runs start inside +-1 LSB, so there is no step to compare")

    signed = _relative(sum(transistor[:window]), sum(model[:window]))
    magnitude = _relative(sum(abs(w) for w in transistor[:window]), sum(abs(w) for w in model[:window]))
    return {
        "agree_pct": 100.0 * max(signed, magnitude),
        "agree_sum_pct": 100.0 * signed,
        "agree_abs_sum_pct": 100.0 * magnitude,
        "agree_window_words": window,
        "settle_words_transistor": settle_transistor,
        "settle_words_model": settle_model,
        "peak_word_transistor": max(abs(w) for w in transistor),
        "peak_word_model": max(abs(w) for w in model),
    }


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def read_words(path):
    """Words from a file of one word a line, or of `word INDEX W FINE COARSE`
    lines as model.step prints them; other `name = number` lines are skipped."""
    words = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#") or "=" in fields:
                continue
            if fields[0] == "word":
                if len(fields) != 5:
                    raise measure.MeasureError(f"{path}:{number}: expected word INDEX W FINE COARSE")
                fields = [fields[2]]
            if len(fields) != 1:
                raise measure.MeasureError(f"{path}:{number}: {line.strip()!r} is not a word")
            try:
                words.append(int(fields[0]))
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: {fields[0]!r} is not an integer word")
    return words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agreement",
                                     description="Agreement of model and transistor words on one step.")
    parser.add_argument("transistor", help="words of the transistor run")
    parser.add_argument("model", help="words of the model run")
    arguments = parser.parse_args(argv)
    try:
        result = agreement(read_words(arguments.transistor), read_words(arguments.model))
    except (OSError, measure.MeasureError) as error:
        print(f"model.agreement: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
