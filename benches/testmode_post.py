"""Test-mode gain from the detector ratio, against S21."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nisla import bench, detector, sparams, text, touchstone, waveform  # noqa: E402
from nisla.constants import DESIGN  # noqa: E402

SCRIPT = "testmode_post"
NEEDLES = ("0nh", "1nh")
DETECTORS = {"output": ("v(det_p)", "v(det_n)"), "reference": ("v(ref_p)", "v(ref_n)")}


def parse_arguments():
    parser = argparse.ArgumentParser(description="Gain implied by the detector ratio against S21.")
    parser.add_argument("--off-ns", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window with the tone off")
    parser.add_argument("--on-ns", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window with the tone on")
    return parser.parse_args()


def rises(path, off_ns, on_ns):
    """Each detector's difference, tone on less tone off, in volts."""
    bench.progress(SCRIPT, f"reading {path}")
    table = waveform.read_wrdata(path)
    time = waveform.column(table, "time", path)
    result = {}
    for name, (positive, negative) in DETECTORS.items():
        reading = waveform.Waveform(time, waveform.column(table, positive, path)
                                    - waveform.column(table, negative, path))

        # Difference the two windows to remove the offset and the replica's mismatch
        off = reading.mean(off_ns[0] * 1e-9, off_ns[1] * 1e-9)
        on = reading.mean(on_ns[0] * 1e-9, on_ns[1] * 1e-9)
        bench.progress(SCRIPT, f"{path.name}: {name} reads {off * 1e3:.4f} mV with the tone off "
                               f"and {on * 1e3:.4f} mV with it on")
        result[name] = on - off
    return result


def main(arguments):
    # Read S21 at 10 GHz
    folder = bench.run_folder()
    s2p = folder / "testmode.s2p"
    bench.progress(SCRIPT, f"reading {s2p}")
    frequency, s = touchstone.read_s2p(s2p, amplifier_band_hz=sparams.BAND_HZ)
    s21_db = sparams.s21_db_at(frequency, s, 10e9)

    # Read the tone's frequency, which may stand off 10 GHz
    tone_hz = text.read_printed(folder / "testmode_tone.txt")["tone_hz"]
    s21_tone_db = sparams.s21_db_at(frequency, s, tone_hz)

    # Read both detectors for each needle
    figures = {}
    errors = []
    for needle in NEEDLES:
        rise = rises(folder / f"testmode_{needle}.dat", arguments.off_ns, arguments.on_ns)
        gain = detector.implied_gain_db(rise["output"], rise["reference"], DESIGN)
        figures[f"output_delta_{needle}_mv"] = rise["output"] * 1e3
        figures[f"reference_delta_{needle}_mv"] = rise["reference"] * 1e3
        figures[f"implied_gain_{needle}_db"] = gain
        errors.append(abs(gain - s21_db))

    # Print the figures
    for name, value in figures.items():
        bench.figure(name, value)
    bench.figure("s21_10g_db", s21_db)
    bench.figure("tone_ghz", tone_hz / 1e9)
    bench.figure("s21_tone_db", s21_tone_db)
    bench.figure("gain_error_db", max(errors))
    bench.figure("delta_min_mv", min(value for name, value in figures.items()
                                     if name.endswith("_mv")))


if __name__ == "__main__":
    options = parse_arguments()
    sys.exit(bench.run(SCRIPT, lambda: main(options)))
