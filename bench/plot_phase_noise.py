#!/usr/bin/env python3
"""Phase noise by source at N = 10 from the model bench's phase_noise_n10.json, drawn to doc/phase_noise.png."""

import argparse
import json
import math
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spectrum", help="phase_noise_n10.json from a model bench run")
    parser.add_argument("--out", default=str(ROOT / "doc/phase_noise.png"))
    parser.add_argument("--run", default="", help="words naming the run, added to the title")
    arguments = parser.parse_args()
    data = json.loads(Path(arguments.spectrum).read_text())

    f = data["f_hz"]
    figure, axis = plt.subplots(figsize=(6.4, 5.4), dpi=110)
    total = [0.0] * len(f)
    for name, levels in data["sources"].items():
        axis.semilogx(f, levels, label=f"{name} ({data['parts_ps'][name]:.2f} ps)")
        total = [t + 10 ** (level / 10) for t, level in zip(total, levels)]
    axis.semilogx(f, [10 * math.log10(value) for value in total], "k", linewidth=1.5,
                  label=f"sum ({data['random_ps']:.2f} ps rms, 10 kHz to 50 MHz)")
    # the frequency loop's toggle between fine codes is a pattern, not a spectrum
    axis.plot([], [], " ", label=f"dither {data['parts_ps']['dither']:.2f} ps rms "
                                 f"({data['dither_pp_ps']:.1f} ps peak-to-peak), not drawn")
    axis.plot([], [], " ", label=f"estimate with dither and skip pattern {data['optimal_ps']:.2f} ps rms")
    axis.axvspan(10e3, 50e6, color="0.93", zorder=0)
    axis.set_xlim(1e3, 5e7)
    axis.set_ylim(-170, -80)
    axis.set_xlabel("offset from 1.0 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    run = f"{data['run']}, {arguments.run}" if arguments.run else data["run"]
    axis.set_title("Model estimate of phase noise by source, N = 10\n" + "\n".join(textwrap.wrap(run, 90)), fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.15), ncol=2)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
