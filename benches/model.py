"""Two-stage model bench: each stage alone, the fit, and the model against the whole."""

import json
import os
import shutil
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nisla import bench, deck, model, p1db, power, text, waveform  # noqa: E402
from nisla.errors import InputError  # noqa: E402

SCRIPT = "model"
CELLS = ("lna_core", "test_inject", "power_detector")
OSDI = ROOT / "build" / "model" / "nisla_front.osdi"
F0 = 10e9
STEP = 2.5e-9
SETTLE = 1.0e-9
TONE_LOW = 9.95e9
TONE_HIGH = 10.05e9
TONE_WINDOW = 20e-9

# Order of each stage's compression term
# Stage 2 keeps its gain flat up to near P1dB and then clips at its output,
# a bend that a fifth order only follows by adding its own products at low drive.
ORDERS = (5, 7)


def environment_file(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_file():
        raise InputError(f"{name} does not name a file: '{value}'")
    return Path(value)


def simulate(name, folder, includes):
    """Assemble one fixture deck in the run folder, run it and return its log."""
    path = folder / f"{name}.sp"
    path.write_text(deck.assemble(ROOT / "benches" / f"{name}.sp", includes))
    bench.progress(SCRIPT, f"running {name}")
    return deck.run(path.name, folder)


def stepped(path, input_name, output_name, input_scale):
    """Fundamental amplitudes of each settled step of a stepped-drive file."""
    table = waveform.read_wrdata(path)
    time = waveform.column(table, "time", path)
    drive = waveform.Waveform(time, waveform.column(table, input_name, path))
    response = waveform.Waveform(time, waveform.column(table, output_name, path))
    inputs = []
    outputs = []
    for start, stop in p1db.step_windows(time[-1], STEP, SETTLE):
        inputs.append(drive.fundamental(F0, start, stop) * input_scale)
        outputs.append(response.fundamental(F0, start, stop))
    return inputs, outputs


def two_tone(path):
    """IIP3 from a two-tone file, and each tone's available power from its source EMF."""
    table = waveform.read_wrdata(path)
    time = waveform.column(table, "time", path)
    source = waveform.Waveform(time, waveform.column(table, "v(src)", path))
    output = waveform.Waveform(time, waveform.column(table, "v(rfout)", path))
    stop = time[-1]
    start = stop - TONE_WINDOW
    tone_dbm = np.mean([power.available_power_dbm(source.fundamental(frequency, start, stop))
                        for frequency in (TONE_LOW, TONE_HIGH)])
    iip3 = model.two_tone_iip3_dbm(output, TONE_LOW, TONE_HIGH, float(tone_dbm), start, stop)
    return iip3, float(tone_dbm)


def stage_terms(path, input_name, output_name, input_scale):
    """Third-order terms (c3, q3) of one stage from its two-tone file."""
    table = waveform.read_wrdata(path)
    time = waveform.column(table, "time", path)
    drive = waveform.Waveform(time, waveform.column(table, input_name, path))
    response = waveform.Waveform(time, waveform.column(table, output_name, path))
    return model.tone_terms(drive, response, TONE_LOW, TONE_HIGH, time[-1] - TONE_WINDOW,
                            time[-1], input_scale)


def card(first, second):
    """The .model line of the fitted two-stage model."""
    values = {
        "gain1_db": first.gain_db, "nf1_db": first.nf_db,
        "ip1db1_dbm": first.ip1db_dbm, "c31": first.c3, "q31": first.q3,
        "order1": first.order,
        "gain2_db": second.gain_db, "nf2_db": second.nf_db,
        "ip1db2_dbm": second.ip1db_dbm, "c32": second.c3, "q32": second.q3,
        "order2": second.order, "f0": F0,
    }
    words = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return f"* fitted by benches/model.py\n.model nisla_front_fitted nisla_front_model {words}\n"


def main():
    folder = bench.run_folder()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not OSDI.is_file():
        raise InputError(f"{OSDI}: the model is not compiled (make model-build)")

    # Prepare the run folder
    (folder / ".spiceinit").write_text(deck.spiceinit(deck.kit_osdi() + [OSDI]))
    top = folder / "nisla_front_top.sp"
    top.write_text(deck.top_without_cells(ROOT / "cells" / "nisla_front.sp", CELLS))
    includes = [header, netlist, top]

    # Simulate the whole front end, each stage alone and two tones through the whole
    whole = text.read_echoed(simulate("model_whole", folder, includes),
                             ["whole_s21_db", "whole_nf_db"])
    first_log = text.read_echoed(simulate("model_stage1", folder, includes),
                                 ["stage1_transfer", "stage1_nf_db"])
    second_log = text.read_echoed(simulate("model_stage2", folder, includes),
                                  ["stage2_gain"])
    simulate("model_stage1_twotone", folder, includes)
    simulate("model_stage2_twotone", folder, includes)
    simulate("model_twotone", folder, includes)
    whole_iip3, whole_tone_dbm = two_tone(folder / "twotone_whole.dat")

    # Fit stage 1 from the EMF, whose half is the matched input amplitude
    inputs, outputs = stepped(folder / "stage1.dat", "v(src)", "v(x1.xrx.b2)", 0.5)
    first = model.fit_stage(inputs, outputs,
                            gain_db=20.0 * np.log10(2.0 * first_log["stage1_transfer"]),
                            nf_db=first_log["stage1_nf_db"])

    # Fit stage 2 from B2
    inputs, outputs = stepped(folder / "stage2.dat", "v(x1.xrx.b2)", "v(rfout)", 1.0)
    second = model.fit_stage(inputs, outputs,
                             gain_db=20.0 * np.log10(second_log["stage2_gain"]),
                             nf_db=0.0)
    second = replace(second, nf_db=model.second_stage_nf_db(whole["whole_nf_db"], first))

    # Take both third-order terms from each stage's two-tone
    # The single-tone steps see only the in-phase part at a constant envelope,
    # so their c3 is only printed beside it.
    steps_c3 = {"stage1": first.c3, "stage2": second.c3}
    c3, q3 = stage_terms(folder / "stage1_twotone.dat", "v(src)", "v(x1.xrx.b2)", 0.5)
    first = replace(first, c3=c3, q3=q3, order=ORDERS[0])
    c3, q3 = stage_terms(folder / "stage2_twotone.dat", "v(x1.xrx.b2)", "v(rfout)", 1.0)
    second = replace(second, c3=c3, q3=q3, order=ORDERS[1])
    for label, stage in (("stage 1", first), ("stage 2", second)):
        bench.progress(SCRIPT, f"{label}: gain {stage.gain_db:.3f} dB, NF {stage.nf_db:.3f} dB, "
                               f"P1dB {stage.ip1db_dbm:.2f} dBm, c3 {stage.c3:.4g} /V^2, "
                               f"q3 {stage.q3:.4g} /V^2, IIP3 {stage.iip3_dbm:.2f} dBm")

    # Run the compiled model
    (folder / "model_card.sp").write_text(card(first, second))
    shutil.copy(ROOT / "benches" / "model_va.sp", folder / "model_va.sp")
    bench.progress(SCRIPT, "running model_va")
    fitted = text.read_echoed(deck.run("model_va.sp", folder), ["model_s21_db", "model_nf_db"])
    iip3, tone_dbm = two_tone(folder / "twotone.dat")

    # Keep the fit beside the run
    error = abs(fitted["model_s21_db"] - whole["whole_s21_db"])
    iip3_error = abs(iip3 - whole_iip3)
    record = {"corner": corner, "stage1": asdict(first), "stage2": asdict(second),
              "stage1_c3_steps": steps_c3["stage1"], "stage2_c3_steps": steps_c3["stage2"],
              "whole_s21_db": whole["whole_s21_db"], "model_s21_db": fitted["model_s21_db"],
              "whole_nf_db": whole["whole_nf_db"], "model_nf_db": fitted["model_nf_db"],
              "s21_error_db": error, "tone_dbm": tone_dbm, "iip3_dbm": iip3,
              "twotone_tone_dbm": whole_tone_dbm, "twotone_iip3_dbm": whole_iip3,
              "iip3_error_db": iip3_error}
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1) + "\n")

    # Print the figures
    bench.figure("s21_error_db", error)
    bench.figure("iip3_dbm", iip3)
    bench.figure("twotone_iip3_dbm", whole_iip3)
    bench.figure("iip3_error_db", iip3_error)
    bench.figure("whole_s21_db", whole["whole_s21_db"])
    bench.figure("model_s21_db", fitted["model_s21_db"])
    bench.figure("whole_nf_db", whole["whole_nf_db"])
    bench.figure("model_nf_db", fitted["model_nf_db"])
    for label, stage in (("stage1", first), ("stage2", second)):
        bench.figure(f"{label}_gain_db", stage.gain_db)
        bench.figure(f"{label}_nf_db", stage.nf_db)
        bench.figure(f"{label}_ip1db_dbm", stage.ip1db_dbm)
        bench.figure(f"{label}_iip3_dbm", stage.iip3_dbm)
        bench.figure(f"{label}_c3", stage.c3)
        bench.figure(f"{label}_q3", stage.q3)
        bench.figure(f"{label}_c3_steps", steps_c3[label])


if __name__ == "__main__":
    sys.exit(bench.run(SCRIPT, main))
