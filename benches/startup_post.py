"""Settling, power, junction voltages and bias currents after power-up."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nisla import bench, waveform  # noqa: E402
from nisla.errors import InputError, MeasurementError  # noqa: E402

SCRIPT = "startup_post"

# Stage collector currents in mA that the design sets at each corner, from
# the bias core's operating point. A core stuck near zero current misses them.
DESIGN_MA = {
    "tt": (12.12, 23.64),
    "slow": (8.46, 16.65),
    "slow_hot": (12.71, 23.79),
    "fast": (10.46, 20.79),
}
TOLERANCE_PCT = 5.0
SETTLE_BAND = 0.02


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
    outside = np.nonzero(np.abs(current - final) > SETTLE_BAND * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = time[outside[-1] + 1] if outside[-1] + 1 < len(time) else time[-1]
    if last >= time[-1]:
        raise MeasurementError("supply current never settles within 2 % before the run ends")
    return max(0.0, last - ramp_end)


def main(arguments):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in DESIGN_MA:
        raise InputError(f"SIGNOFF_CORNER {corner!r} has no design currents; known: {', '.join(DESIGN_MA)}")
    vdd = environment_number("SIGNOFF_VDD")
    vddl = environment_number("SIGNOFF_VDDL")

    # Read the waveforms
    path = bench.run_folder() / "startup.dat"
    bench.progress(SCRIPT, f"reading {path}")
    table = waveform.read_wrdata(path)
    time = waveform.column(table, "time", path)
    ramps = {"1": arguments.fast_ramp_ns * 1e-9, "2": arguments.slow_ramp_ns * 1e-9}
    supplies = {"1": ("i(vcc_f)", "i(vddl_f)"), "2": ("i(vcc_s)", "i(vddl_s)")}

    # Settling after each ramp
    settle = []
    for copy, ramp_end in ramps.items():
        if time[-1] <= ramp_end:
            raise InputError(f"{path}: run ends at {time[-1]:.3g} s, before the ramp ends")
        settle.append(settle_time(time, waveform.column(table, supplies[copy][0], path), ramp_end))
        bench.progress(SCRIPT, f"copy {copy}: settles {settle[-1] * 1e9:.1f} ns after its ramp")

    # Power of the fast-ramp copy, at the end
    power = -(table["i(vcc_f)"][-1] * vdd + table["i(vddl_f)"][-1] * vddl)

    # Junction voltages and stage currents, both copies
    vce = {name: values[-1] for name, values in table.items() if name.startswith("vce_")}
    if not vce:
        raise InputError(f"{path}: no vce_* vector")
    worst_name = max(vce, key=vce.get)
    bench.progress(SCRIPT, f"largest Vce {vce[worst_name]:.3f} V at {worst_name}")
    errors = []
    for copy in ramps:
        for stage, design in zip(("stage1", "stage2"), DESIGN_MA[corner]):
            current = waveform.column(table, f"{stage}_{copy}", path)[-1] * 1e3
            errors.append(abs(current - design) / design * 100)
            bench.progress(SCRIPT, f"copy {copy} {stage}: {current:.2f} mA against {design:.2f} mA")

    bench.figure("settle_ns", max(settle) * 1e9)
    bench.figure("power_mw", power * 1e3)
    bench.figure("vce_max_v", vce[worst_name])
    bench.figure("stage1_ma", table["stage1_1"][-1] * 1e3)
    bench.figure("stage2_ma", table["stage2_1"][-1] * 1e3)
    bench.figure("bias_error_pct", max(errors))


if __name__ == "__main__":
    sys.exit(bench.run(SCRIPT, lambda: main(parse_arguments())))
