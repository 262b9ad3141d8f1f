"""Lock transient plot from a whole-loop run's loop_trace.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(trace_path, png_path, title):
    with open(trace_path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{trace_path} holds no cycles")
    cycles = [int(row["cycle"]) for row in rows]
    errors = [(int(row["cycle"]), float(row["error_ps"])) for row in rows if row["error_ps"]]
    position = [int(row["dcdl_coarse"]) * 48 + int(row["dcdl_fine"]) for row in rows]
    fine = [int(row["dco_fine"]) for row in rows]

    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    axes[0].plot([c for c, _ in errors], [e for _, e in errors], ".-", markersize=3)
    axes[0].axhline(0, color="gray", linewidth=0.5)
    axes[0].set_ylabel("refd - optimal (ps)")
    axes[1].step(cycles, position, where="post")
    axes[1].set_ylabel("DCDL code\n(coarse x 48 + fine)")
    axes[2].step(cycles, fine, where="post")
    axes[2].set_ylabel("DCO fine code")
    axes[2].set_xlabel("reference cycle")
    # where the all-transistor run takes over from the settling run
    runs = [row.get("run", "") for row in rows]
    for index in range(1, len(runs)):
        if runs[index] != runs[index - 1]:
            for axis in axes:
                axis.axvline(cycles[index], color="gray", linestyle="--", linewidth=0.8)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_loop.py TRACE.csv OUT.png TITLE")
    main(*sys.argv[1:])
