# =============================================================================
# plot_tuning.py      DCO tuning curves from the sweep's log
# =============================================================================

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_points(path):
    points = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "tuning":
            coarse, fine, f_ghz = int(float(fields[1])), int(float(fields[2])), float(fields[3])
            points.setdefault(fine, []).append((coarse, f_ghz))
    if len(points) < 2:
        raise ValueError(f"{path}: fewer than two fine codes in the sweep")
    return points


def main():
    parser = argparse.ArgumentParser(description="Plot DCO tuning curves from dco_sweep.sp output.")
    parser.add_argument("log")
    parser.add_argument("--out", default="doc/plots/dco_tuning_typical.png")
    arguments = parser.parse_args()

    points = read_points(arguments.log)
    figure, axis = plt.subplots(figsize=(6.5, 4.2))
    for fine in sorted(points):
        coarse, f_ghz = zip(*sorted(points[fine]))
        axis.plot(coarse, f_ghz, marker="o", label=f"fine code {fine}")

    # locked band of the specification
    axis.axhspan(7.552, 7.808, color="tab:green", alpha=0.15, label="locked band")
    axis.axhline(7.49, color="gray", linestyle="--", linewidth=0.8)
    axis.axhline(7.87, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("coarse code")
    axis.set_ylabel("DCO frequency (GHz)")
    axis.set_title("DCO tuning, typical corner, schematic", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
