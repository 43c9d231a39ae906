"""Settling, power, junction voltages and bias currents after power-up."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nisla import bench, text, waveform  # noqa: E402
from nisla.errors import InputError, MeasurementError  # noqa: E402

SCRIPT = "startup_post"

STAGES = ("stage1", "stage2")
SETTLE_BAND = 0.02

# Floors under the operating point's stage currents, in mA
# Each is half the smallest current of its stage at any corner of the
# specification (8.44 and 16.56 mA at slow, through the load inductors).
# An operating point below its floor comes from a bias core near zero
# current, so the stage is then measured against the floor and misses.
FLOOR_MA = {"stage1": 4.2, "stage2": 8.2}

# Diode-connected HBTs, left out of the smallest Vce
# Each holds its collector at its own base, or one compensation drop above
# it, so its Vce is a Vbe and says nothing of headroom. Every other vce_*
# vector counts.
DIODES = ("qref1", "qref2", "qa", "qdet_bias", "qreference_bias")


def parse_arguments():
    parser = argparse.ArgumentParser(description="Figures of the startup bench.")
    parser.add_argument("--fast-ramp-ns", type=float, required=True)
    parser.add_argument("--slow-ramp-ns", type=float, required=True)
    return parser.parse_args()


def environment_number(name):
    value = os.environ.get(name, "")
    try:
        return float(value)
    except ValueError:
        raise InputError(f"{name} is not set to a number (got {value!r})") from None


def settle_time(time, current, ramp_end):
    """Time after ramp_end from which the current stays within the band."""
    final = current[-1]
    if final == 0:
        raise MeasurementError("final supply current is zero")
    return waveform.settle_time(time, current, ramp_end, SETTLE_BAND * abs(final), "supply current")


def device(name):
    """The HBT of a vce_<device>_<copy> vector."""
    return name[len("vce_"):].rsplit("_", 1)[0]


def smallest_vce(vce, path):
    """The vector of the smallest Vce among the HBTs that are not diode-connected."""
    headroom = {name: value for name, value in vce.items() if device(name) not in DIODES}
    if not headroom:
        raise InputError(f"{path}: no vce_* vector of an HBT that is not diode-connected")
    return min(headroom, key=headroom.get)


def bias_error_pct(current_ma, design_ma, floor_ma):
    """Distance of a stage current from its operating point, or from the floor above it."""
    reference = max(design_ma, floor_ma)
    return abs(current_ma - reference) / reference * 100.0


def main(arguments):
    vdd = environment_number("SIGNOFF_VDD")
    vddl = environment_number("SIGNOFF_VDDL")
    folder = bench.run_folder()

    # Read the operating point
    op_path = folder / "startup_op.txt"
    bench.progress(SCRIPT, f"reading {op_path}")
    design = text.read_printed(op_path)

    # Read the waveforms
    path = folder / "startup.dat"
    bench.progress(SCRIPT, f"reading {path}")
    table = waveform.read_wrdata(path)
    time = waveform.column(table, "time", path)
    ramps = {"1": arguments.fast_ramp_ns * 1e-9, "2": arguments.slow_ramp_ns * 1e-9}
    supplies = {"1": ("i(vcc_f)", "i(vddl_f)"), "2": ("i(vcc_s)", "i(vddl_s)")}

    # Settling after each ramp
    settle = []
    for copy, ramp_end in ramps.items():
        current = waveform.column(table, supplies[copy][0], path)
        if time[-1] <= ramp_end:
            raise InputError(f"{path}: run ends at {time[-1]:.3g} s, before the ramp ends")
        settle.append(settle_time(time, current, ramp_end))
        bench.progress(SCRIPT, f"copy {copy}: settles {settle[-1] * 1e9:.1f} ns after its ramp")

    # Power of the fast-ramp copy, at the end
    power = -(waveform.column(table, "i(vcc_f)", path)[-1] * vdd
              + waveform.column(table, "i(vddl_f)", path)[-1] * vddl)

    # Junction voltages, both copies
    vce = {name: values[-1] for name, values in table.items() if name.startswith("vce_")}
    if not vce:
        raise InputError(f"{path}: no vce_* vector")
    worst_vce = max(vce, key=vce.get)
    bench.progress(SCRIPT, f"largest Vce {vce[worst_vce]:.3f} V at {worst_vce}")
    least_vce = smallest_vce(vce, path)
    bench.progress(SCRIPT, f"smallest Vce {vce[least_vce]:.3f} V at {least_vce}, diode-connected HBTs left out")

    # Stage currents at the end of the run against the operating point
    errors = {}
    for copy in ramps:
        for stage in STAGES:
            name = f"{stage}_{copy}"
            design_ma = waveform.column(design, name, op_path) * 1e3
            current_ma = waveform.column(table, name, path)[-1] * 1e3
            if design_ma < FLOOR_MA[stage]:
                bench.progress(SCRIPT, f"{name}: operating point {design_ma:.3g} mA is below the "
                                       f"{FLOOR_MA[stage]:g} mA floor, so the bias core sits near zero")
            errors[name] = bias_error_pct(current_ma, design_ma, FLOOR_MA[stage])
            bench.progress(SCRIPT, f"copy {copy} {stage}: {current_ma:.3f} mA against "
                                   f"{design_ma:.3f} mA, {errors[name]:.3f} %")
    worst_bias = max(errors, key=errors.get)
    bench.progress(SCRIPT, f"largest bias error at {worst_bias}")

    # Print the figures
    # The two copies draw their mismatch apart, so the largest stage current
    # of a sample is the larger of the two.
    bench.figure("settle_ns", max(settle) * 1e9)
    bench.figure("power_mw", power * 1e3)
    bench.figure("vce_max_v", vce[worst_vce])
    bench.figure("vce_min_v", vce[least_vce])
    bench.figure("stage1_ma", table["stage1_1"][-1] * 1e3)
    bench.figure("stage2_ma", table["stage2_1"][-1] * 1e3)
    for stage in STAGES:
        bench.figure(f"{stage}_max_ma", max(table[f"{stage}_{copy}"][-1] for copy in ramps) * 1e3)
    bench.figure("stage1_op_ma", design["stage1_1"] * 1e3)
    bench.figure("stage2_op_ma", design["stage2_1"] * 1e3)
    bench.figure("bias_error_pct", errors[worst_bias])


if __name__ == "__main__":
    sys.exit(bench.run(SCRIPT, lambda: main(parse_arguments())))
