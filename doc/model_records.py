"""Model records: power sweep and two-tone spectrum at each fitted corner."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nisla import bench, deck, model, p1db, power, waveform  # noqa: E402
from nisla.errors import InputError  # noqa: E402

SCRIPT = "model_records"
OSDI = ROOT / "build" / "model" / "nisla_front.osdi"
OUTPUT = ROOT / "doc" / "model_records.md"
F0 = 10e9
SWEEP_DBM = np.arange(-30.0, 6.5, 1.0)
SWEEP_STEP = 0.5e-9
SWEEP_SETTLE = 0.2e-9
TONE_LOW = 9.95e9
TONE_HIGH = 10.05e9
TONE_DBM = -15.0
PRODUCTS = {"2f1-f2": 2 * TONE_LOW - TONE_HIGH, "2f2-f1": 2 * TONE_HIGH - TONE_LOW,
            "3f1-2f2": 3 * TONE_LOW - 2 * TONE_HIGH, "3f2-2f1": 3 * TONE_HIGH - 2 * TONE_LOW}

DECK = """* Two-stage model records
.include {card}
vin src drive dc 0
rsrc src rfin 50 noisy=0
n1 rfin rfout nisla_front_fitted
rload rfout 0 50 noisy=0
{drive}
.control
save v(drive) v(rfout)
tran 1p {stop} 0 1p
linearize
set wr_singlescale
set wr_vecnames
wrdata {data} v(drive) v(rfout)
.endc
.end
"""


def fitted_run(corner):
    folder = ROOT / "build" / "model" / corner / "spec" / "model" / corner
    for name in ("model_card.sp", "model_fit.json"):
        if not (folder / name).is_file():
            raise InputError(f"{folder / name}: missing; run make model CORNER={corner}")
    return folder


def simulate(folder, name, drive, stop, card):
    """Run the compiled model with one drive and return its waveforms."""
    (folder / ".spiceinit").write_text(deck.spiceinit([OSDI]))
    data = f"{name}.dat"
    (folder / f"{name}.sp").write_text(DECK.format(card=Path(card).resolve(), drive=drive,
                                                   stop=stop, data=data))
    deck.run(f"{name}.sp", folder)
    table = waveform.read_wrdata(folder / data)
    time = waveform.column(table, "time", folder / data)
    return (waveform.Waveform(time, waveform.column(table, "v(drive)", folder / data)),
            waveform.Waveform(time, waveform.column(table, "v(rfout)", folder / data)))


def sweep(folder, card):
    """Gain at each available input power, one short step a level."""
    emf = 2.0 * model.amplitude_of(SWEEP_DBM)
    points = []
    for index, value in enumerate(emf):
        start = index * SWEEP_STEP
        points.append(f"{start + (1e-12 if index else 0):.6g} {value:.6g} "
                      f"{start + SWEEP_STEP:.6g} {value:.6g}")
    drive = ("venv env 0 pwl(" + " ".join(points) + ")\n"
             f"bdrive drive 0 v=v(env)*sin(2*3.14159265358979*{F0:g}*time)")
    source, output = simulate(folder, "sweep", drive, f"{len(emf) * SWEEP_STEP:.6g}", card)
    windows = p1db.step_windows(len(emf) * SWEEP_STEP, SWEEP_STEP, SWEEP_SETTLE)
    input_dbm, gain_db = p1db.step_gains(source, output, F0, windows)
    return [(float(available), float(available + gain), float(gain))
            for available, gain in zip(input_dbm, gain_db)]


def two_tone(folder, card):
    """Output power of both tones and their third- and fifth-order products."""
    emf = 2.0 * float(model.amplitude_of(TONE_DBM))
    drive = (f"bdrive drive 0 v={emf:.6g}*(sin(2*3.14159265358979*{TONE_LOW:g}*time) + "
             f"sin(2*3.14159265358979*{TONE_HIGH:g}*time))")
    _, output = simulate(folder, "twotone_record", drive, "20n", card)
    lines = {"f1": TONE_LOW, "f2": TONE_HIGH, **PRODUCTS}
    return {name: (frequency, float(power.load_power_dbm(output.fundamental(frequency, 0.0, 20e-9))))
            for name, frequency in lines.items()}


def corner_text(corner, command):
    folder = fitted_run(corner)
    fit = json.loads((folder / "model_fit.json").read_text())
    card = folder / "model_card.sp"
    bench.progress(SCRIPT, f"{corner}: sweeping the model fitted in {folder}")
    rows = sweep(folder, card)
    gains = [row[2] for row in rows]
    ip1db = p1db.input_p1db([row[0] for row in rows], gains)
    spectrum = two_tone(folder, card)

    lines = [f"## {corner}", ""]
    lines.append("| Stage | Gain (dB) | NF (dB) | Input P1dB (dBm) | c3 (1/V^2) | q3 (1/V^2) "
                 "| IIP3 (dBm) |")
    lines.append("|---|---|---|---|---|---|---|")
    for label in ("stage1", "stage2"):
        stage = model.Stage(**fit[label])
        lines.append(f"| {label[-1]} | {stage.gain_db:.2f} | {stage.nf_db:.2f} | "
                     f"{stage.ip1db_dbm:.2f} | {stage.c3:.4g} | {stage.q3:.4g} | "
                     f"{stage.iip3_dbm:.2f} |")
    lines.append("")
    lines.append(f"The model's S21 at 10 GHz is {fit['model_s21_db']:.2f} dB against "
                 f"{fit['whole_s21_db']:.2f} dB on the transistors, and the sweep below puts "
                 f"its input P1dB at {ip1db:.2f} dBm. With two tones of "
                 f"{fit['tone_dbm']:.1f} dBm at {TONE_LOW / 1e9:g} and {TONE_HIGH / 1e9:g} GHz, "
                 f"the model's IIP3 is {fit['iip3_dbm']:.2f} dBm against "
                 f"{fit['twotone_iip3_dbm']:.2f} dBm from the same tones through the transistor "
                 f"front end with the extracted lna_core (benches/model_twotone.sp), "
                 f"{fit['iip3_error_db']:.2f} dB apart.")
    lines.append("")
    lines.append("| Input (dBm) | Output (dBm) | Gain (dB) |")
    lines.append("|---|---|---|")
    for available, delivered, gain in rows:
        lines.append(f"| {available:.1f} | {delivered:.2f} | {gain:.2f} |")
    lines.append("")
    lines.append(f"Two tones at {TONE_LOW / 1e9:g} and {TONE_HIGH / 1e9:g} GHz, "
                 f"{TONE_DBM:g} dBm available each:")
    lines.append("")
    lines.append("| Line | Frequency (GHz) | Output (dBm) |")
    lines.append("|---|---|---|")
    for name, (frequency, level) in spectrum.items():
        lines.append(f"| {name} | {frequency / 1e9:.2f} | {level:.2f} |")
    lines.append("")
    return "\n".join(lines), rows, ip1db


def main():
    corners = sys.argv[1:]
    if not corners:
        raise InputError("name at least one corner")
    if not OSDI.is_file():
        raise InputError(f"{OSDI}: the model is not compiled (make model-build)")
    command = "make model-records"
    sections = []
    for corner in corners:
        section, _, _ = corner_text(corner, command)
        sections.append(section)
    header = [
        "# Model records",
        "",
        f"Written by doc/model_records.py through `{command}`, which first fits the model at "
        f"each corner with `make model CORNER=name` (the model bench on the extracted lna_core "
        f"and the schematic test_inject and power_detector). Every figure on this page is from "
        f"the model, except the transistor S21 and two-tone IIP3 quoted beside the model's.",
        "",
        f"The model is memoryless, so the sweep holds each input level for "
        f"{SWEEP_STEP * 1e9:g} ns at 10 GHz and reads the last {(SWEEP_STEP - SWEEP_SETTLE) * 1e9:g} ns. "
        f"Beyond each stage's turning point the model holds its output, so levels far past "
        f"P1dB show the model's limit rather than the circuit's.",
        "",
    ]
    OUTPUT.write_text("\n".join(header + sections))
    bench.progress(SCRIPT, f"wrote {OUTPUT}")


if __name__ == "__main__":
    sys.exit(bench.run(SCRIPT, main))
