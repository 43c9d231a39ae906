"""Write doc/testmode_conditions.md from the runs of make testmode-conditions.

doc/testmode_conditions.md is a generated file, committed beside this script.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nisla import bench  # noqa: E402
from nisla.errors import InputError  # noqa: E402
from nisla.signoff_run import bench_folders, read_figures, read_netlists, read_parameter, require  # noqa: E402

SCRIPT = "testmode_conditions"
RUN = ROOT / "build" / "testmode_conditions"
OUTPUT = ROOT / "doc" / "testmode_conditions.md"
FIGURES = ("tone_ghz", "implied_gain_0nh_db", "implied_gain_1nh_db", "s21_10g_db", "s21_tone_db",
           "gain_error_db", "output_delta_0nh_mv", "output_delta_1nh_mv", "reference_delta_0nh_mv",
           "reference_delta_1nh_mv")
PROCESSES = {"tt": "tt", "slow": "ss", "fast": "ff"}
FOLDER = re.compile(r"(tt|slow|fast)((?:_(?:temp|tone_hz|tone_dbm)_-?[\d.e+]+)*)")
SETTING = re.compile(r"_(temp|tone_hz|tone_dbm)_(-?[\d.e+]+)")
TYPICAL_COLUMNS = ("Temperature (C)", "Tone (GHz)", "Tone (dBm)", "Implied gain (dB)", "S21 at 10 GHz (dB)",
                   "S21 at the tone (dB)", "Error (dB)", "Smallest difference (mV)", "lna_core")
PROCESS_COLUMNS = ("Process", "VCC (V)", "Temperature (C)", "Tone (GHz)", "Implied gain (dB)", "S21 at 10 GHz (dB)",
                   "S21 at the tone (dB)", "Error (dB)", "Output difference (mV)", "Reference difference (mV)",
                   "lna_core")
TEMPERATURE = re.compile(r"\.temp\s+(-?[\d.]+)\s*$", re.IGNORECASE | re.MULTILINE)


def condition(folder):
    """Corner, temperature in C and tone power in dBm of a run folder.

    The corner's own temperature holds where the folder sets none, and -10 dBm where
    it sets no tone power. The tone's frequency is read from the run itself.
    """
    match = FOLDER.fullmatch(folder.name)
    if not match:
        raise InputError(f"{folder}: not a tt, slow or fast run folder with temp, tone_hz or tone_dbm")
    settings = dict(SETTING.findall(match.group(2)))
    temp = float(settings["temp"]) if "temp" in settings else None
    power = float(settings.get("tone_dbm", -10.0))
    return match.group(1), temp, power


def deck_temperature(deck):
    """The .temp of a run's deck."""
    if not deck.is_file():
        raise InputError(f"{deck}: no such deck")
    found = TEMPERATURE.findall(deck.read_text())
    if len(found) != 1:
        raise InputError(f"{deck}: {len(found)} .temp lines, not one")
    return float(found[0])


def rows(sweep):
    """One table row for each run of a sweep."""
    found = []
    for folder in bench_folders(RUN / sweep, "testmode"):
        bench.progress(SCRIPT, f"reading {folder}")
        corner, temp, power = condition(folder)
        deck = folder / "run.sp"
        if temp is None:
            temp = deck_temperature(deck)
        elif deck_temperature(deck) != temp:
            raise InputError(f"{deck}: .temp differs from the folder's {temp:g} C")
        vdd = read_parameter(deck, "vdd")
        figures = require(read_figures(folder / "post.log"), FIGURES, folder / "post.log")
        netlist = read_netlists(folder / "cells.spice").get("lna_core")
        if netlist is None:
            raise InputError(f"{folder}/cells.spice: no lna_core")
        found.append((PROCESSES[corner], vdd, temp, power, figures, netlist))
    return sorted(found, key=lambda item: (list(PROCESSES.values()).index(item[0]), item[2], item[3],
                                           item[4]["tone_ghz"]))


def worse_needle(figures):
    """The implied gain of the needle that errs more against S21 at 10 GHz."""
    return max((figures["implied_gain_0nh_db"], figures["implied_gain_1nh_db"]),
               key=lambda gain: abs(gain - figures["s21_10g_db"]))


def line(process, vdd, temp, power, figures, netlist):
    """A row of the tt table, with the smaller difference of both detectors and needles."""
    implied = worse_needle(figures)
    smallest = min(figures[name] for name in FIGURES if name.endswith("_mv"))
    return (f"| {temp:g} | {figures['tone_ghz']:.2f} | {power:g} | {implied:.3f} | {figures['s21_10g_db']:.2f} | "
            f"{figures['s21_tone_db']:.2f} | {implied - figures['s21_10g_db']:+.3f} | {smallest:.2f} | {netlist} |")


def process_line(process, vdd, temp, power, figures, netlist):
    """A row of the ss and ff table, with each detector's smaller difference of both needles."""
    implied = worse_needle(figures)
    output = min(figures["output_delta_0nh_mv"], figures["output_delta_1nh_mv"])
    reference = min(figures["reference_delta_0nh_mv"], figures["reference_delta_1nh_mv"])
    return (f"| {process} | {vdd:.1f} | {temp:g} | {figures['tone_ghz']:.2f} | {implied:.3f} | "
            f"{figures['s21_10g_db']:.2f} | {figures['s21_tone_db']:.2f} | {implied - figures['s21_10g_db']:+.3f} | "
            f"{output:.2f} | {reference:.2f} | {netlist} |")


def header(columns):
    return ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]


def main():
    found = [row for sweep in ("temperature", "frequency", "power") for row in rows(sweep)]
    typical = [row for row in found if row[0] == "tt"]
    others = [row for row in found if row[0] != "tt"]
    if not typical or not others:
        raise InputError(f"{RUN}: needs runs on tt and on ss or ff")
    text = ["# Test mode away from 27 C and 10 GHz", "",
            "Generated by doc/testmode_conditions.py from the runs of `make testmode-conditions`, "
            "which runs the testmode bench with no mismatch sample: on tt at 2.0 V, ss at 1.9 V and ff at "
            "2.1 V at -40, 27 and 85 C with a 10 GHz tone of -10 dBm, on the same three at 27 C with tones "
            "of 9.9 and 10.1 GHz, the edges of the tone's tolerance, and on tt at 27 C and 10 GHz with tones "
            "of -12 and -8 dBm. Each implied gain is the worse of the 0 nH and 1 nH needles, read with the "
            "design constants of 27 C and 10 GHz, and its error is against S21 at 10 GHz, the figure that "
            "the test mode confirms. The smallest difference is the smaller of both detectors' at both "
            "needles. The runs on tt at 2.0 V:", "",
            *header(TYPICAL_COLUMNS)]
    text += [line(*row) for row in typical]
    text += ["", "## On ss and ff", "",
             "The runs on ss at 1.9 V and ff at 2.1 V, each with a -10 dBm tone, with each detector's "
             "smaller difference of the two needles:", "",
             *header(PROCESS_COLUMNS)]
    text += [process_line(*row) for row in others]
    OUTPUT.write_text("\n".join(text) + "\n")
    bench.progress(SCRIPT, f"wrote {OUTPUT}")


if __name__ == "__main__":
    sys.exit(bench.run(SCRIPT, main))
