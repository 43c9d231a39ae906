"""S-parameter figures of the sp bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nisla import bench, sparams, touchstone  # noqa: E402

SCRIPT = "sp_post"


def main():
    # Read the network
    path = bench.run_folder() / "sp.s2p"
    bench.progress(SCRIPT, f"reading {path}")
    frequency, s = touchstone.read_s2p(path, amplifier_band_hz=sparams.BAND_HZ)
    bench.progress(SCRIPT, f"{len(frequency)} points from {frequency[0] / 1e9:g} "
                           f"to {frequency[-1] / 1e9:g} GHz")

    # Print the figures
    for name, value in sparams.figures(frequency, s).items():
        bench.figure(name, value)


if __name__ == "__main__":
    sys.exit(bench.run(SCRIPT, main))
