"""Settling of both detector readings after TEST_EN rises."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nisla import bench, waveform  # noqa: E402

SCRIPT = "mode_change_post"
READINGS = {"output": ("v(det_p)", "v(det_n)"), "reference": ("v(ref_p)", "v(ref_n)")}


def parse_arguments():
    parser = argparse.ArgumentParser(description="Time for both detector readings to settle after TEST_EN rises.")
    parser.add_argument("--edge-ns", type=float, required=True, help="time at which TEST_EN starts to rise")
    parser.add_argument("--band-uv", type=float, required=True,
                        help="settled once the reading stays this close to its final value")
    return parser.parse_args()


def main(arguments):
    # Read both differences
    path = bench.run_folder() / "mode_change.dat"
    bench.progress(SCRIPT, f"reading {path}")
    table = waveform.read_wrdata(path)
    time = waveform.column(table, "time", path)

    # Settle each to the band
    settle = {}
    for name, (positive, negative) in READINGS.items():
        reading = waveform.column(table, positive, path) - waveform.column(table, negative, path)
        settle[name] = waveform.settle_time(time, reading, arguments.edge_ns * 1e-9,
                                            arguments.band_uv * 1e-6, f"the {name} reading")
        bench.progress(SCRIPT, f"{name} reading settles {settle[name] * 1e9:.1f} ns after the edge, "
                               f"at {reading[-1] * 1e3:.3f} mV")

    bench.figure("output_settle_ns", settle["output"] * 1e9)
    bench.figure("reference_settle_ns", settle["reference"] * 1e9)
    bench.figure("settle_ns", max(settle.values()) * 1e9)


if __name__ == "__main__":
    options = parse_arguments()
    sys.exit(bench.run(SCRIPT, lambda: main(options)))
