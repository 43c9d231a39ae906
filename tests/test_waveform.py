"""Waveform and table reader tests."""

import numpy as np
import pytest

from nisla import waveform
from nisla.errors import InputError, MeasurementError

F0 = 10e9
PERIOD = 1 / F0


def jittered_time(stop, rng, mean_step=PERIOD / 40):
    """Sample times with uneven steps, as a simulator writes them."""
    steps = rng.uniform(0.5, 1.5, int(2 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_fundamental_of_known_sine():
    rng = np.random.default_rng(1)
    time = jittered_time(1e-9, rng)
    value = 0.3 * np.sin(2 * np.pi * F0 * time + 0.7) + 0.05 * np.sin(4 * np.pi * F0 * time) + 0.1

    # Leave the window at 3.7 periods, of which the last 3 are used
    amplitude = waveform.Waveform(time, value).fundamental(F0, 0.23e-9, 0.6e-9)
    print(f"fundamental {amplitude:.7f} V")
    assert amplitude == pytest.approx(0.3, rel=1e-5)


def test_fundamental_takes_its_window():
    rng = np.random.default_rng(2)
    time = jittered_time(2e-9, rng)
    envelope = np.interp(time, [0, 1.0e-9, 1.05e-9, 2e-9], [0.1, 0.1, 0.2, 0.2])
    wave = waveform.Waveform(time, envelope * np.sin(2 * np.pi * F0 * time))

    assert wave.fundamental(F0, 0.2e-9, 1.0e-9) == pytest.approx(0.1, rel=1e-5)
    assert wave.fundamental(F0, 1.2e-9, 2.0e-9) == pytest.approx(0.2, rel=1e-5)


def test_coarse_sampling_fails():
    time = np.arange(0, 1e-9 + 1e-15, PERIOD / 10)
    wave = waveform.Waveform(time, np.sin(2 * np.pi * F0 * time))
    with pytest.raises(MeasurementError, match="coarser"):
        wave.fundamental(F0, 0.5e-9, 1e-9)


def test_window_outside_data_fails():
    time = np.linspace(0, 1e-9, 1001)
    wave = waveform.Waveform(time, np.sin(2 * np.pi * F0 * time))
    with pytest.raises(MeasurementError, match="outside the data"):
        wave.fundamental(F0, 0.5e-9, 1.5e-9)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        wave.fundamental(F0, 0.5e-9, 0.55e-9)


@pytest.mark.parametrize("first, second", [(1.7, 1.9), (1.9, 1.7)])
def test_peak_either_order(first, second):
    time = np.linspace(0, 1e-9, 201)
    peaks = []
    for height in (first, second):
        value = 1.2 + (height - 1.2) * np.sin(2 * np.pi * F0 * time)
        value[10] = 2.9
        peaks.append(waveform.Waveform(time, value).peak(0.1e-9, 1e-9))
    assert max(peaks) == pytest.approx(1.9, abs=1e-9)


def test_reads_wrdata(cases):
    table = waveform.read_wrdata(cases / "p1db_known.dat")
    assert list(table) == ["time", "v(src)", "v(rfout)", "vcb_q3", "vcb_q4"]
    assert len(table["time"]) == 361
    assert table["time"][-1] == pytest.approx(1.8e-9, rel=1e-12)
    assert table["vcb_q3"][0] == pytest.approx(1.2, abs=1e-12)


def rewrite(tmp_path, cases, change):
    text = (cases / "p1db_known.dat").read_text()
    path = tmp_path / "p1db.dat"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-20], "no line end"),
    (lambda text: text.replace("1.2000000000e+00", "1.2000000000e+0O", 1), "not a number"),
    (lambda text: text.replace("vcb_q4", "", 1), "the header names 4"),
    (lambda text: text.split("\n", 1)[1], "no header"),
    (lambda text: text.replace("vcb_q4", "vcb_q3", 1), "repeated vector name"),
    (lambda text: "", "empty"),
    (lambda text: text.split("\n", 1)[0] + "\n", "too few"),
])
def test_bad_wrdata_fails(tmp_path, cases, change, message):
    with pytest.raises(InputError, match=message):
        waveform.read_wrdata(rewrite(tmp_path, cases, change))


def test_time_running_back_fails(tmp_path, cases):
    lines = (cases / "p1db_known.dat").read_text().splitlines(keepends=True)
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "p1db.dat"
    path.write_text("".join(lines))
    with pytest.raises(InputError, match=r"p1db\.dat:7: time does not increase"):
        waveform.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(InputError, match="no such wrdata file"):
        waveform.read_wrdata(tmp_path / "p1db.dat")


# An exponential step of 1 V with a 100 ns time constant enters a 20 uV band after
# ln(1 V / 20 uV) = 10.82 time constants.
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_known_exponential(sign):
    time = np.linspace(0.0, 3e-6, 30001)
    value = 0.5 + sign * np.where(time < 10e-9, 0.0, -np.expm1(-(time - 10e-9) / 100e-9))
    settle = waveform.settle_time(time, value, 10e-9, 20e-6)
    print(f"settles {settle * 1e9:.2f} ns after the edge")
    expected = 100e-9 * np.log(1.0 / 20e-6) - 100e-9 * np.exp(-2990e-9 / 100e-9) / 20e-6
    assert settle == pytest.approx(expected, abs=0.2e-9)


def test_settle_time_already_settled():
    time = np.linspace(0.0, 1e-6, 11)
    assert waveform.settle_time(time, np.full(11, 0.3), 0.0, 1e-6) == 0.0


def test_settle_time_unsettled_fails():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="never settles"):
        waveform.settle_time(time, np.sin(2 * np.pi * 5e6 * time), 0.0, 1e-3, "the reading")


def test_settle_time_needs_a_band():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="must be positive"):
        waveform.settle_time(time, time, 0.0, 0.0)
