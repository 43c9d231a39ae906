"""Input compression of the stepped-drive p1db bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nisla import bench, p1db, waveform  # noqa: E402
from nisla.errors import InputError, MeasurementError  # noqa: E402

SCRIPT = "p1db_post"


def parse_arguments():
    parser = argparse.ArgumentParser(description="Input P1dB from a stepped-drive transient.")
    parser.add_argument("--f0", type=float, required=True, help="drive frequency in Hz")
    parser.add_argument("--settle-share", type=float, required=True,
                        help="share of each step left out at its start")
    return parser.parse_args()


def main(arguments):
    # Measure each step over its settled window
    folder = bench.run_folder()
    path = folder / "p1db.dat"
    bench.progress(SCRIPT, f"reading {path}")
    sweep = p1db.read_sweep(path, folder / "p1db_steps.txt", arguments.f0, arguments.settle_share)
    time = sweep.table["time"]
    junctions = {name: waveform.Waveform(time, values)
                 for name, values in sweep.table.items() if name.startswith("vcb_")}
    if not junctions:
        raise InputError(f"{path}: no vcb_* vector among {', '.join(sweep.table)}")
    bench.progress(SCRIPT, f"{len(sweep.windows)} steps at {arguments.f0 / 1e9:g} GHz, "
                           f"{len(junctions)} vcb vectors")
    for (start, stop), available, gain in zip(sweep.windows, sweep.input_dbm, sweep.gain_db):
        bench.progress(SCRIPT, f"  {start * 1e9:8.3f} to {stop * 1e9:8.3f} ns  in {available:8.3f} dBm  "
                               f"gain {gain:7.3f} dB")

    # Fit the compression
    ip1db = p1db.input_p1db(sweep.input_dbm, sweep.gain_db)

    # Take the collector-base peak in the first step driven at or above P1dB
    at_or_above = np.nonzero(sweep.input_dbm >= ip1db)[0]
    if len(at_or_above) == 0:
        raise MeasurementError(f"no step is driven at or above P1dB of {ip1db:.3f} dBm")
    start, stop = sweep.windows[at_or_above[0]]
    peaks = {name: waveform.peak(start, stop) for name, waveform in junctions.items()}
    worst = max(peaks, key=peaks.get)
    bench.progress(SCRIPT, f"largest collector-base peak from {start * 1e9:g} to "
                           f"{stop * 1e9:g} ns is {worst}")

    # Print the figures
    bench.figure("ip1db_dbm", ip1db)
    bench.figure("vcb_peak_v", peaks[worst])


if __name__ == "__main__":
    options = parse_arguments()
    sys.exit(bench.run(SCRIPT, lambda: main(options)))
