"""Plot S21 and S11 at every corner from a signoff run's sp benches.

Writes doc/sparams.png, a generated file committed beside this script.
Run after `signoff run signoff/nisla_front.toml`.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

RUN = ROOT / "build/signoff/nisla_front"
CORNERS = ("tt", "slow", "slow_hot", "fast")


def main():
    networks = datasheet.read_networks(RUN, CORNERS)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    datasheet.plot_parameter(axes[0], networks, 1, 0, 6, 14)
    datasheet.plot_parameter(axes[1], networks, 0, 0, 6, 14)
    axes[0].axhline(15, color="k", lw=0.8, ls="--")
    axes[1].axhline(-8, color="k", lw=0.8, ls="--")
    for axis, title in zip(axes, ("S21 (dB)", "S11 (dB)")):
        axis.axvspan(9, 11, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title + ", extracted core")
        axis.grid(True, lw=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/sparams.png")
    print("plot_sparams: wrote doc/sparams.png", file=sys.stderr)


if __name__ == "__main__":
    main()
