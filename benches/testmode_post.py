"""Test-mode gain against S21."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nisla import bench, detector, sparams, touchstone, waveform  # noqa: E402
from nisla.constants import DESIGN  # noqa: E402
from nisla.errors import InputError  # noqa: E402
from nisla.text import number_row  # noqa: E402

SCRIPT = "testmode_post"


def parse_arguments():
    parser = argparse.ArgumentParser(description="Gain implied by the detector against S21.")
    parser.add_argument("--tone-dbm", type=float,
                        help="tone power available from the tester, in dBm "
                             "(default: the value that the deck wrote to tone_dbm.txt)")
    parser.add_argument("--off-ns", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window with the tone off")
    parser.add_argument("--on-ns", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window with the tone on")
    return parser.parse_args()


def read_tone(path):
    if not path.is_file():
        raise InputError(f"{path} is missing, so the tone power is unknown")
    words = path.read_text().split()
    if len(words) != 1:
        raise InputError(f"{path}: expected one number, got {' '.join(words)!r}")
    return number_row(path, 1, words, words[0])[0]


def main(arguments):
    # Read the tone power and S21 at 10 GHz
    folder = bench.run_folder()
    tone_dbm = arguments.tone_dbm
    if tone_dbm is None:
        tone_dbm = read_tone(folder / "tone_dbm.txt")
    bench.progress(SCRIPT, f"tone {tone_dbm:g} dBm")
    s2p = folder / "testmode.s2p"
    bench.progress(SCRIPT, f"reading {s2p}")
    frequency, s = touchstone.read_s2p(s2p, amplifier_band_hz=sparams.BAND_HZ)
    s21_db = sparams.s21_db_at(frequency, s, 10e9)

    # Read the detector outputs
    data = folder / "testmode.dat"
    bench.progress(SCRIPT, f"reading {data}")
    table = waveform.read_wrdata(data)
    time = waveform.column(table, "time", data)
    difference = (waveform.column(table, "v(det_p)", data)
                  - waveform.column(table, "v(det_n)", data))
    reading = waveform.Waveform(time, difference)

    # Difference the two windows to remove the offset and the replica's mismatch
    off = reading.mean(arguments.off_ns[0] * 1e-9, arguments.off_ns[1] * 1e-9)
    on = reading.mean(arguments.on_ns[0] * 1e-9, arguments.on_ns[1] * 1e-9)
    bench.progress(SCRIPT, f"DET_P - DET_N is {off * 1e3:.4f} mV with the tone off "
                           f"and {on * 1e3:.4f} mV with it on")
    gain = detector.implied_gain_db(on - off, tone_dbm, DESIGN)

    # Print the figures
    bench.figure("delta_mv", (on - off) * 1e3)
    bench.figure("implied_gain_db", gain)
    bench.figure("s21_10g_db", s21_db)
    bench.figure("gain_error_db", abs(gain - s21_db))


if __name__ == "__main__":
    options = parse_arguments()
    sys.exit(bench.run(SCRIPT, lambda: main(options)))
