"""Compression fit tests."""

import numpy as np
import pytest
from scipy.optimize import brentq

from test_waveform import jittered_time

from nisla import p1db, power, waveform
from nisla.errors import InputError, MeasurementError

F0 = 10e9


def test_power_of_one_volt():
    # Check 1 V EMF behind 50 ohm (2.5 mW available) and 1 V across 50 ohm (10 mW)
    assert power.available_power_dbm(1.0) == pytest.approx(3.9794001, abs=1e-6)
    assert power.load_power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


def tanh_p1db_dbm(gain, saturation):
    """Known input P1dB of a tanh compressor fed from 50 ohm into 50 ohm.

    The input node sees half the EMF. With u = gain*x/saturation, the
    fundamental of tanh(u sin) over u falls by 1 dB at one value of u,
    found once from a fine FFT.
    """
    phase = np.arange(8192) * 2 * np.pi / 8192

    def ratio_db(u):
        fundamental = 2 * np.abs(np.fft.rfft(np.tanh(u * np.sin(phase)))[1]) / len(phase)
        return 20 * np.log10(fundamental / u)

    u = brentq(lambda value: ratio_db(value) + 1.0, 0.1, 3.0, xtol=1e-12)
    emf = 2 * u * saturation / gain
    return 10 * np.log10(emf ** 2 / (8 * 50) / 1e-3)


def stepped_tanh(levels_dbm, gain, saturation, step, rng):
    """Stepped-drive transient of the tanh compressor, each level ramped in at its step start."""
    time = jittered_time(len(levels_dbm) * step, rng)
    emf_levels = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(levels_dbm) / 10))
    knots = np.arange(len(levels_dbm)) * step
    ramp = 0.02 * step
    envelope = np.interp(time, np.ravel(np.column_stack([knots, knots + ramp])),
                         np.ravel(np.column_stack([np.r_[emf_levels[0], emf_levels[:-1]],
                                                   emf_levels])))
    source = envelope * np.sin(2 * np.pi * F0 * time)
    output = saturation * np.tanh(gain * (source / 2) / saturation)
    return time, source, output


def fit_stepped(time, source, output, step, settle):
    source_wave, output_wave = waveform.Waveform(time, source), waveform.Waveform(time, output)
    windows = p1db.step_windows(time[-1], step, settle)
    input_dbm, gain_db = p1db.step_gains(source_wave, output_wave, F0, windows)
    return p1db.input_p1db(input_dbm, gain_db)


@pytest.mark.parametrize("gain, saturation", [(10.0, 1.0), (5.0, 0.4)])
def test_tanh_compressor(gain, saturation):
    known = tanh_p1db_dbm(gain, saturation)
    levels = np.arange(round(known) - 18, round(known) + 8, 1.0)
    time, source, output = stepped_tanh(levels, gain, saturation, 1e-9, np.random.default_rng(3))

    fitted = fit_stepped(time, source, output, 1e-9, 0.5e-9)
    print(f"tanh gain {gain}, saturation {saturation} V: known {known:.4f} dBm, "
          f"fitted {fitted:.4f} dBm")
    assert fitted == pytest.approx(known, abs=0.05)


def test_interpolates_between_steps():
    input_dbm = [-24, -22, -20, -18, -16, -14, -12, -10, -8]
    gain_db = [20.0, 20.0, 20.0, 19.95, 19.85, 19.6, 19.4, 18.6, 17.5]
    assert p1db.input_p1db(input_dbm, gain_db) == pytest.approx(-11.0, abs=1e-9)


def test_small_signal_gain_is_extrapolated():
    # Lower the gain by 0.1 dB per mW of input, so it is 20 dB at zero drive
    input_dbm = np.array([-20.0, -19.0])
    gain_db = 20.0 - 0.1 * 10 ** (input_dbm / 10)
    assert p1db.small_signal_gain_db(input_dbm, gain_db) == pytest.approx(20.0, abs=1e-12)


def test_no_compression_fails():
    with pytest.raises(MeasurementError, match="never 1.0 dB"):
        p1db.input_p1db([-30, -25, -20, -15], [20.0, 20.0, 19.8, 19.5])


def test_uneven_low_steps_fail():
    with pytest.raises(MeasurementError, match="starts too close to compression"):
        p1db.input_p1db([-12, -10, -8, -6], [19.5, 19.3, 18.5, 17.0])


def test_falling_drive_fails():
    with pytest.raises(MeasurementError, match="does not rise"):
        p1db.input_p1db([-30, -25, -27, -15], [20.0, 20.0, 19.0, 17.0])


def test_step_windows():
    windows = p1db.step_windows(3e-9, 1e-9, 0.4e-9)
    assert np.array(windows) == pytest.approx(np.array([[0.4, 1.0], [1.4, 2.0], [2.4, 3.0]]) * 1e-9)

    with pytest.raises(MeasurementError, match="truncated run"):
        p1db.step_windows(2.5e-9, 1e-9, 0.4e-9)
    with pytest.raises(MeasurementError, match="shorter than the step"):
        p1db.step_windows(3e-9, 1e-9, 1e-9)


def test_step_gains_of_known_levels():
    # Step a 0.2 V EMF (-10 dBm available) to 0.02 V (-30 dBm), with 1 V (10 dBm) and then
    # 0.2 V (-3.98 dBm) across the load, inverted
    rng = np.random.default_rng(4)
    time = jittered_time(2e-9, rng)
    first = time < 1e-9
    tone = np.sin(2 * np.pi * F0 * time)
    source = waveform.Waveform(time, np.where(first, 0.2, 0.02) * tone)
    output = waveform.Waveform(time, np.where(first, 1.0, 0.2) * -tone)

    windows = p1db.step_windows(time[-1], 1e-9, 0.2e-9)
    input_dbm, gain_db = p1db.step_gains(source, output, F0, windows)
    print(f"steps at {input_dbm} dBm, gains {gain_db} dB")
    assert input_dbm == pytest.approx([-10.0, -30.0], abs=1e-4)
    assert gain_db == pytest.approx([20.0, 26.0206], abs=1e-4)


def test_read_sweep_of_known_case(cases):
    # The p1db case of the post script tests, P1dB -11 dBm from steps of 0.2 ns
    sweep = p1db.read_sweep(cases / "p1db_known.dat", cases / "p1db_steps_known.txt", F0, 0.5)
    assert len(sweep.windows) == len(sweep.input_dbm) == len(sweep.gain_db) == 9
    assert sweep.input_dbm[0] == pytest.approx(-24.0, abs=0.01)
    assert sweep.gain_db[0] == pytest.approx(20.0, abs=0.01)
    assert p1db.input_p1db(sweep.input_dbm, sweep.gain_db) == pytest.approx(-11.0, abs=0.01)


@pytest.mark.parametrize("change, error, message", [
    (lambda text: text.replace("v(rfout)", "v(out)"), InputError, r"no vector 'v\(rfout\)'"),
    (lambda text: text[:len(text) // 2], InputError, "truncated"),
    (lambda text: text.replace("e-01", "e-O1", 1), InputError, "not a number"),
])
def test_read_sweep_bad_input_fails(cases, tmp_path, change, error, message):
    path = tmp_path / "p1db.dat"
    path.write_text(change((cases / "p1db_known.dat").read_text()))
    with pytest.raises(error, match=message):
        p1db.read_sweep(path, cases / "p1db_steps_known.txt", F0, 0.5)


def test_read_sweep_without_file_fails(cases, tmp_path):
    with pytest.raises(InputError, match="no such wrdata file"):
        p1db.read_sweep(tmp_path / "p1db.dat", cases / "p1db_steps_known.txt", F0, 0.5)
    with pytest.raises(InputError, match="no such print file"):
        p1db.read_sweep(cases / "p1db_known.dat", tmp_path / "p1db_steps.txt", F0, 0.5)


def test_schedule_windows_of_unequal_steps():
    windows = p1db.schedule_windows(40e-9, np.array([5, 10, 25]) * 1e-9, 0.6)
    assert np.array(windows) == pytest.approx(np.array([[3, 5], [11, 15], [30, 40]]) * 1e-9)

    with pytest.raises(MeasurementError, match="truncated run"):
        p1db.schedule_windows(35e-9, np.array([5, 10, 25]) * 1e-9, 0.6)
    with pytest.raises(MeasurementError, match="settling share"):
        p1db.schedule_windows(40e-9, np.array([5, 10, 25]) * 1e-9, 1.0)


def test_read_schedule(tmp_path):
    path = tmp_path / "p1db_steps.txt"
    path.write_text("step_2_ns = 10\nstep_1_ns = 5\nstep_3_ns = 25\n")
    assert p1db.read_schedule(path) == pytest.approx(np.array([5, 10, 25]) * 1e-9)

    path.write_text("step_1_ns = 5\nstep_3_ns = 25\n")
    with pytest.raises(InputError, match="expected the lines step_1_ns, step_2_ns"):
        p1db.read_schedule(path)
    path.write_text("step_1_ns = 0\n")
    with pytest.raises(InputError, match="not positive"):
        p1db.read_schedule(path)


def test_unsteady_window_fails():
    # Step the EMF from 0.1 to 0.2 V at 1 ns, read with windows that straddle the step
    time = np.linspace(0.0, 2e-9, 4001)
    source = waveform.Waveform(time, np.where(time < 1e-9, 0.1, 0.2) * np.sin(2 * np.pi * F0 * time))
    p1db.check_steady(source, F0, [(0.5e-9, 1e-9), (1.5e-9, 2e-9)])
    with pytest.raises(MeasurementError, match="steps do not match the drive"):
        p1db.check_steady(source, F0, [(0.5e-9, 1.2e-9)])
