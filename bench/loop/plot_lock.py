# =============================================================================
# plot_lock.py      Lock transient plot from a loop_phase run folder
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
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop_phase run.")
    parser.add_argument("run", help="run folder holding loop_words.txt and loop_codes.txt")
    parser.add_argument("--out", default="doc/plots/lock_typical.png")
    parser.add_argument("--title", default="Whole transistor loop, typical corner, phase step")
    arguments = parser.parse_args()

    run = pathlib.Path(arguments.run)
    index, time_ns, word, _, gear = read_columns(run / "loop_words.txt", 5)
    code_time_ns, fine, coarse = read_columns(run / "loop_codes.txt", 3)

    figure, (word_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 5.5))

    # TDC word
    word_axis.step(time_ns, word, where="post", color="tab:blue")
    word_axis.axhspan(-1, 1, color="tab:green", alpha=0.15, label="|w| <= 1")
    acquisition = [t for t, g in zip(time_ns, gear) if g > 0]
    if acquisition:
        word_axis.axvspan(time_ns[0], time_ns[len(acquisition)], color="tab:orange", alpha=0.12,
                          label="acquisition gear")
    window_start_ns = time_ns[-32]
    word_axis.axvline(window_start_ns, color="gray", linestyle="--", linewidth=0.8)
    word_axis.text(window_start_ns, max(word) + 0.5, " last 32 words", color="gray", fontsize=8)
    word_axis.set_ylabel("TDC word w (half steps)")
    word_axis.set_ylim(min(min(word), -3) - 1, max(max(word), 3) + 2)
    word_axis.grid(True, linewidth=0.3)
    word_axis.legend(loc="upper right", fontsize=8)

    # fine code
    code_axis.step(code_time_ns, fine, where="post", color="tab:orange")
    code_axis.set_ylabel("DCO fine code")
    code_axis.set_xlabel("time (ns)")
    code_axis.grid(True, linewidth=0.3)
    if len(set(coarse)) == 1:
        code_axis.set_title(f"coarse code {int(coarse[0])} throughout", fontsize=8, loc="right")

    figure.suptitle(arguments.title, fontsize=10)
    figure.tight_layout()
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
