# =============================================================================
# agreement.py      Model against transistor codes on one step
# =============================================================================

import argparse
import sys

from model import measure


def agreement(transistor, model):
    """Largest difference of the fine-code trajectories over the settling,
    relative to the transistor trajectory's excursion there.

    Each run is a dict of equal-length "words" and "fine" (and optionally
    "coarse") lists, the codes being those that the DCO holds at each word's
    conversion. The span runs from word 0 to the later of the two settling
    words. Both runs must start from the same word and codes, and a span
    whose fine code never moves cannot be judged."""
    words_transistor = measure.check_words(transistor["words"])
    words_model = measure.check_words(model["words"])
    count = len(words_transistor)
    for name, run in (("transistor", transistor), ("model", model)):
        for key in ("words", "fine", "coarse"):
            if key in run and len(run[key]) != count:
                raise measure.MeasureError(f"{len(run[key])} {name} {key} against {count} transistor words")
    if words_transistor[0] != words_model[0] or transistor["fine"][0] != model["fine"][0]:
        raise measure.MeasureError(
            f"the model starts from word {words_model[0]} at fine {model['fine'][0]}, "
            f"the transistors from word {words_transistor[0]} at fine {transistor['fine'][0]}")

    settle_transistor = measure.settle_word(words_transistor)
    settle_model = measure.settle_word(words_model)
    span = min(max(settle_transistor, settle_model) + 1, count)
    if "coarse" in transistor and "coarse" in model:
        for index in range(span):
            if transistor["coarse"][index] != model["coarse"][index]:
                raise measure.MeasureError(
                    f"coarse codes {transistor['coarse'][index]} and {model['coarse'][index]} "
                    f"at word {index}, so the fine codes do not compare")

    fine_transistor = [int(code) for code in transistor["fine"][:span]]
    fine_model = [int(code) for code in model["fine"][:span]]
    excursion = max(fine_transistor) - min(fine_transistor)
    if excursion == 0:
        raise measure.MeasureError(f"the transistors' fine code holds {fine_transistor[0]} over "
                                   f"words 0 to {span - 1}, so there is no step to compare")
    differences = [abs(a - b) for a, b in zip(fine_transistor, fine_model)]
    largest = max(differences)
    return {
        "agree_pct": 100.0 * largest / excursion,
        "agree_difference_codes": largest,
        "agree_excursion_codes": excursion,
        "agree_window_words": span,
        "agree_worst_word": differences.index(largest),
        "settle_words_transistor": settle_transistor,
        "settle_words_model": settle_model,
        "peak_word_transistor": max(abs(w) for w in words_transistor),
        "peak_word_model": max(abs(w) for w in words_model),
    }


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def _integers(path, number, fields):
    try:
        return [int(field) for field in fields]
    except ValueError:
        raise measure.MeasureError(f"{path}:{number}: {' '.join(fields)!r} holds a value that is not an integer")


def _rows(path):
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                yield number, fields


def read_step(path):
    """Words and codes of the step command's output, `word INDEX W FINE
    COARSE` lines. The `name = number` figures are skipped."""
    run = {"words": [], "fine": [], "coarse": []}
    for number, fields in _rows(path):
        if "=" in fields:
            continue
        if fields[0] != "word" or len(fields) != 5:
            raise measure.MeasureError(f"{path}:{number}: expected word INDEX W FINE COARSE")
        index, word, fine, coarse = _integers(path, number, fields[1:])
        if index != len(run["words"]):
            raise measure.MeasureError(f"{path}:{number}: word {index} comes where word {len(run['words'])} belongs")
        run["words"].append(word)
        run["fine"].append(fine)
        run["coarse"].append(coarse)
    if not run["words"]:
        raise measure.MeasureError(f"{path} holds no words")
    return run


def read_bench(words_path, codes_path):
    """Words and codes of a loop bench's records, `INDEX TIME_NS W BUBBLE
    GEAR` and `TIME_NS FINE COARSE` rows, in the codes' convention of the
    model.

    The bench reads word k's codes at REF edge k + 1, before that edge's
    update reaches the bank, so its row k holds the model's codes of edge
    k + 1. The codes of edge 0 are those of row 0, because the first update
    comes at edge 3. The last row falls after the last word."""
    words, times = [], []
    for number, fields in _rows(words_path):
        if len(fields) != 5:
            raise measure.MeasureError(f"{words_path}:{number}: expected INDEX TIME_NS W BUBBLE GEAR")
        index, word = _integers(words_path, number, [fields[0], fields[2]])
        if index != len(words):
            raise measure.MeasureError(f"{words_path}:{number}: word {index} comes where word {len(words)} belongs")
        words.append(word)
        times.append(fields[1])
    fine, coarse = [], []
    for number, fields in _rows(codes_path):
        if len(fields) != 3:
            raise measure.MeasureError(f"{codes_path}:{number}: expected TIME_NS FINE COARSE")
        row = len(fine)
        if row >= len(times) or fields[0] != times[row]:
            raise measure.MeasureError(f"{codes_path}:{number}: codes at {fields[0]} ns belong to no word")
        codes = _integers(codes_path, number, fields[1:])
        fine.append(codes[0])
        coarse.append(codes[1])
    if not words or len(fine) != len(words):
        raise measure.MeasureError(f"{len(words)} words in {words_path} against {len(fine)} codes in {codes_path}")
    return {"words": words, "fine": fine[:1] + fine[:-1], "coarse": coarse[:1] + coarse[:-1]}


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agreement",
                                     description="Agreement of model and transistor codes on one step.")
    parser.add_argument("words", help="the loop bench's loop_words.txt")
    parser.add_argument("codes", help="the loop bench's loop_codes.txt")
    parser.add_argument("model", help="the step command's output")
    arguments = parser.parse_args(argv)
    try:
        result = agreement(read_bench(arguments.words, arguments.codes), read_step(arguments.model))
    except (OSError, measure.MeasureError) as error:
        print(f"model.agreement: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
