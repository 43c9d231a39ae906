"""Plot S21, S11 and S22 at every corner from a signoff run's sp benches.

Writes doc/sparams.png, a generated file committed beside this script.
Run after `signoff run signoff/nisla_front.toml`.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nisla import sparams, touchstone  # noqa: E402

RUN = ROOT / "build/signoff/nisla_front/spec/sp"
CORNERS = ("tt", "slow", "slow_hot", "fast")


def main():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        path = RUN / corner / "sp.s2p"
        print(f"plot_sparams: reading {path}", file=sys.stderr)
        frequency, s = touchstone.read_s2p(path, amplifier_band_hz=sparams.BAND_HZ)
        band = (frequency >= 6e9) & (frequency <= 14e9)
        ghz = frequency[band] / 1e9
        axes[0].plot(ghz, 20 * np.log10(abs(s[band, 1, 0])), label=corner)
        axes[1].plot(ghz, 20 * np.log10(abs(s[band, 0, 0])), label=corner)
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
