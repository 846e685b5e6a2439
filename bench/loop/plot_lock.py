# =============================================================================
# plot_lock.py      Lock transient plot from a loop run folder
# =============================================================================

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_columns(path, count):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != count:
            raise ValueError(f"{path}: expected {count} fields, got: {line}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no rows")
    return list(zip(*rows))


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop run.")
    parser.add_argument("run", help="run folder holding loop_words.txt and loop_codes.txt")
    parser.add_argument("--out", default="doc/plots/lock_typical.png")
    parser.add_argument("--title", default="Whole transistor loop, typical corner, phase step")
    parser.add_argument("--label", default="transistors", help="legend of the run's own words")
    parser.add_argument("--model", help="model_words.txt of the model under the same schedule "
                                        "(default: the run folder's own, where there is one)")
    arguments = parser.parse_args()

    run = pathlib.Path(arguments.run)
    index, time_ns, word, _, gear = read_columns(run / "loop_words.txt", 5)
    code_time_ns, fine, coarse = read_columns(run / "loop_codes.txt", 3)

    model_path = pathlib.Path(arguments.model) if arguments.model else run / "model_words.txt"
    model = None
    if arguments.model or model_path.exists():
        model = read_columns(model_path, 4)
        if len(model[0]) != len(index):
            raise ValueError(f"{model_path}: {len(model[0])} model words against {len(index)} run words")

    figure, (word_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 5.5))

    # TDC word
    word_axis.step(time_ns, word, where="post", color="tab:blue", label=arguments.label)
    if model is not None:
        word_axis.step(time_ns, model[1], where="post", color="black", linestyle=":",
                       linewidth=1.2, label="model")
    word_axis.axhspan(-1, 1, color="tab:green", alpha=0.15, label="|w| <= 1")
    acquisition = [t for t, g in zip(time_ns, gear) if g > 0]
    if acquisition:
        end_ns = time_ns[len(acquisition)] if len(acquisition) < len(time_ns) else time_ns[-1]
        word_axis.axvspan(time_ns[0], end_ns, color="tab:orange", alpha=0.12,
                          label="acquisition gear")
    window_start_ns = time_ns[-32]
    low = min(min(word), -3) - 1
    high = max(max(word), 3) + 2
    if model is not None:
        low = min(low, min(model[1]) - 1)
        high = max(high, max(model[1]) + 2)
    word_axis.axvline(window_start_ns, color="gray", linestyle="--", linewidth=0.8)
    word_axis.text(window_start_ns, low + 0.4, " last 32 words", color="gray", fontsize=8)
    word_axis.set_ylabel("TDC word w (half steps)")
    word_axis.set_ylim(low, high)
    word_axis.grid(True, linewidth=0.3)
    word_axis.legend(loc="best", fontsize=8)

    # bank codes
    code_axis.step(code_time_ns, fine, where="post", color="tab:orange", label=f"fine, {arguments.label}")
    if model is not None:
        # The model's code of word k is the one in place at its conversion,
        # a REF period before the REF rise at which the run samples its codes.
        period_ns = time_ns[1] - time_ns[0]
        conversion_ns = [t - period_ns for t in time_ns]
        code_axis.step(conversion_ns, model[2], where="post", color="black", linestyle=":",
                       linewidth=1.2, label="fine, model")
    code_axis.set_ylabel("DCO fine code")
    code_axis.set_xlabel("time (ns)")
    code_axis.grid(True, linewidth=0.3)
    if len(set(coarse)) == 1:
        code_axis.set_title(f"coarse code {int(coarse[0])} throughout", fontsize=8, loc="right")
    else:
        coarse_axis = code_axis.twinx()
        coarse_axis.step(code_time_ns, coarse, where="post", color="tab:purple", linewidth=0.9)
        coarse_axis.set_ylabel("coarse code", color="tab:purple")
        coarse_axis.set_ylim(min(coarse) - 2, max(coarse) + 2)
    if model is not None:
        code_axis.legend(loc="best", fontsize=8)

    figure.suptitle(arguments.title, fontsize=10)
    figure.tight_layout()
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
