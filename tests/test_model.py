"""Two-stage model fit tests."""

import numpy as np
import pytest

from nisla import model, power, text, waveform
from nisla.errors import InputError, MeasurementError

# Input amplitudes of the stage 1 fixture's steps
STEPS = np.array([0.01, 0.015, 0.02, 0.03, 0.04, 0.06, 0.08, 0.1, 0.15, 0.2, 0.25, 0.3])
# B2 amplitudes of the stage 2 fixture's steps
SECOND_STEPS = np.array([0.02, 0.04, 0.06, 0.1, 0.15, 0.2, 0.25, 0.32, 0.38, 0.45, 0.55])


def synthetic_steps(stage, steps=STEPS):
    """Fundamental output of a known stage at each step, from a fine FFT of its curve."""
    gain = 10.0 ** (stage.gain_db / 20.0)
    return steps * gain * model.describing_gain(steps, stage.c3, stage.cn, stage.order,
                                                points=8192)


def test_one_db_point_where_asked():
    # Check the fifth-order term against the closed form of the fundamental
    for c3 in (-3.9, -0.5, 0.8):
        c5 = model.compression_term(c3, -4.0)
        amplitude = model.amplitude_of(-4.0)
        assert model.describing_gain(amplitude, c3, c5, points=8192)[0] == \
            pytest.approx(model.ONE_DB_DOWN, abs=1e-6)
        closed = 1 + 0.75 * c3 * amplitude ** 2 + 0.625 * c5 * amplitude ** 4
        assert closed == pytest.approx(model.ONE_DB_DOWN, abs=1e-9)


def test_one_db_point_of_a_higher_order():
    # x^7 puts the 1 dB point where asked, and the curve stops rising once
    c3, order = -0.15, 7
    cn = model.compression_term(c3, 2.2, order)
    amplitude = model.amplitude_of(2.2)
    closed = 1 + 0.75 * c3 * amplitude ** 2 + 35 / 64 * cn * amplitude ** 6
    assert closed == pytest.approx(model.ONE_DB_DOWN, abs=1e-9)
    turning = model.turning_point(c3, cn, order)
    slope = 1 + 3 * c3 * turning ** 2 + order * cn * turning ** (order - 1)
    assert slope == pytest.approx(0.0, abs=1e-9)
    x = np.linspace(0, 2 * turning, 401)
    assert np.all(np.diff(model.transfer(x, c3, cn, order)) >= -1e-12)

    # The hold just before P1dB moves the 1 dB point by a little
    gain_db = 20 * np.log10(model.describing_gain(amplitude, c3, cn, order, points=8192)[0])
    assert gain_db == pytest.approx(-1.0, abs=0.02)

    # The seventh order keeps the low-drive gain flatter than the fifth
    fifth = model.compression_term(c3, 2.2)
    low = model.amplitude_of(-5.0)
    assert abs(1 - model.describing_gain(low, c3, cn, order)[0]) < \
        abs(1 - model.describing_gain(low, c3, fifth)[0])


def test_curve_held_past_its_turning_point():
    c3, c5 = -3.9, model.compression_term(-3.9, -4.0)
    turning = model.turning_point(c3, c5)
    x = np.linspace(0, 2 * turning, 401)
    curve = model.transfer(x, c3, c5)
    assert np.all(np.diff(curve) >= -1e-12)
    assert curve[-1] == pytest.approx(model.transfer(turning, c3, c5))
    assert model.transfer(-x, c3, c5) == pytest.approx(-curve)


@pytest.mark.parametrize("known", [
    model.Stage(gain_db=7.2, nf_db=1.6, ip1db_dbm=-4.4, c3=-3.9),
    model.Stage(gain_db=7.2, nf_db=1.6, ip1db_dbm=-4.4, c3=-1.95),
    model.Stage(gain_db=10.1, nf_db=2.3, ip1db_dbm=-4.0, c3=0.9),
])
def test_fit_returns_a_known_stage(known):
    # Tight enough to tell c3 from twice c3 or from -c3
    print(f"known stage {known}")
    fitted = model.fit_stage(STEPS, synthetic_steps(known), known.gain_db, known.nf_db)
    print(f"fitted stage {fitted}")
    assert fitted.ip1db_dbm == pytest.approx(known.ip1db_dbm, abs=0.2)
    assert fitted.c3 == pytest.approx(known.c3, rel=0.05)
    assert fitted.iip3_dbm == pytest.approx(known.iip3_dbm, abs=0.25)


def test_fit_on_a_stage_of_other_scale():
    steps = SECOND_STEPS
    known = model.Stage(gain_db=10.1, nf_db=2.3, ip1db_dbm=2.2, c3=-0.25)
    fitted = model.fit_stage(steps, synthetic_steps(known, steps), known.gain_db, known.nf_db)
    assert fitted.ip1db_dbm == pytest.approx(known.ip1db_dbm, abs=0.2)
    assert fitted.c3 == pytest.approx(known.c3, rel=0.1)


def test_fit_refuses_bad_steps():
    known = model.Stage(gain_db=7.2, nf_db=1.6, ip1db_dbm=-4.4, c3=-3.9)
    outputs = synthetic_steps(known)

    # A lost value
    garbled = outputs.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        model.fit_stage(STEPS, garbled, 7.2, 1.6)

    # Steps that differ in count
    with pytest.raises(MeasurementError):
        model.fit_stage(STEPS[:-1], outputs, 7.2, 1.6)

    # A sweep that never compresses
    with pytest.raises(MeasurementError):
        model.fit_stage(STEPS[:4], outputs[:4], 7.2, 1.6)

    # No output at all
    with pytest.raises(MeasurementError):
        model.fit_stage(STEPS, np.zeros_like(outputs), 7.2, 1.6)


@pytest.mark.parametrize("c3", [-4.0, -0.17, 0.6])
def test_third_order_of_a_known_cubic(c3):
    # Fundamental of x + c3 x^3 is A (1 + 3/4 c3 A^2), held below its turning point
    steps = STEPS if abs(c3) > 1 else SECOND_STEPS
    outputs = 2.3 * steps * (1.0 + 0.75 * c3 * steps ** 2)
    found = model.third_order(steps, outputs)
    assert np.sign(found) == np.sign(c3)
    assert found == pytest.approx(c3, rel=0.01)


def clipped(x, c3, limit):
    """A weak cubic that clips hard at limit, as an output stage does."""
    return np.clip(x + c3 * x ** 3, -limit, limit)


def test_hard_compressor_keeps_its_sign():
    # A fit through the steps up to the first past P1dB finds an expanding c3
    # here, because the clipping bends the gain more than a fifth order can.
    c3, limit = -0.17, 0.34
    phase = 2 * np.pi * np.arange(8192) / 8192
    gains = np.array([2 * np.mean(clipped(a * np.sin(phase), c3, limit) * np.sin(phase)) / a
                      for a in SECOND_STEPS])
    outputs = 3.2 * SECOND_STEPS * gains
    fitted = model.fit_stage(SECOND_STEPS, outputs, 10.1, 2.3)
    past = int(np.nonzero(power.load_power_dbm(SECOND_STEPS) >= fitted.ip1db_dbm)[0][0])
    squares = SECOND_STEPS[:past + 1] ** 2
    through = np.polyfit(squares, gains[:past + 1], 2)
    assert through[1] / through[2] / 0.75 > 0.0
    assert fitted.c3 < 0.0
    assert fitted.c3 == pytest.approx(c3, rel=0.05)


def test_third_order_refuses_bad_steps():
    outputs = 2.3 * STEPS * (1.0 - 3.0 * STEPS ** 2)

    # A lost or garbled value
    garbled = outputs.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasurementError):
        model.third_order(STEPS, garbled)
    garbled[2] = -garbled[3]
    with pytest.raises(MeasurementError):
        model.third_order(STEPS, garbled)

    # Missing steps, or steps out of order
    with pytest.raises(MeasurementError):
        model.third_order(STEPS[1:], outputs)
    with pytest.raises(MeasurementError):
        model.third_order(STEPS[::-1], outputs[::-1])

    # A drive that starts where the gain already falls fast
    with pytest.raises(MeasurementError):
        model.third_order(STEPS[6:], outputs[6:])


def stage_tones(c3, q3, amplitude=0.03, gain=2.0, delay=13e-12):
    """Input and output of a stage with known third-order terms, driven by two tones."""
    time = np.arange(0, 22e-9 + 0.25e-12, 0.5e-12)

    def drive(at):
        return amplitude * (np.cos(2 * np.pi * 9.95e9 * at) + np.cos(2 * np.pi * 10.05e9 * at))

    # The cube's derivative over 2 pi f0 is its quadrature at f0
    late = time - delay
    step = 1e-15
    slope = (drive(late + step) ** 3 - drive(late - step) ** 3) / (2 * step)
    output = gain * (drive(late) + c3 * drive(late) ** 3 + q3 / (2 * np.pi * 10e9) * slope)
    return waveform.Waveform(time, drive(time)), waveform.Waveform(time, output)


@pytest.mark.parametrize("c3, q3", [(-4.0, 0.0), (0.3, 0.0), (-5.0, 1.7), (-0.08, -0.73)])
def test_tone_terms_of_a_known_stage(c3, q3):
    # The tones themselves compress by 9/4 c3 A^2, under 1 % here
    drive, output = stage_tones(c3, q3)
    found = model.tone_terms(drive, output, 9.95e9, 10.05e9, 2e-9, 22e-9)
    size = np.hypot(c3, q3)
    assert found[0] == pytest.approx(c3, abs=0.02 * size)
    assert found[1] == pytest.approx(q3, abs=0.02 * size)

    # Halving the drive of an EMF input gives the same terms
    half = waveform.Waveform(drive.time, 2.0 * drive.value)
    assert model.tone_terms(half, output, 9.95e9, 10.05e9, 2e-9, 22e-9, 0.5) == \
        pytest.approx(found, abs=1e-9)


def test_tone_terms_refuse_bad_tones():
    drive, output = stage_tones(-4.0, 1.0)

    # Tones past the third-order range
    strong_drive, strong_output = stage_tones(-4.0, 1.0, amplitude=0.2)
    with pytest.raises(MeasurementError):
        model.tone_terms(strong_drive, strong_output, 9.95e9, 10.05e9, 2e-9, 22e-9)

    # No drive, an output that lost a tone, or a window past the data
    silent = waveform.Waveform(drive.time, np.zeros_like(drive.value))
    with pytest.raises(MeasurementError):
        model.tone_terms(silent, output, 9.95e9, 10.05e9, 2e-9, 22e-9)
    lost = output.value - 2.0 * 0.03 * np.cos(2 * np.pi * 10.05e9 * (output.time - 13e-12))
    with pytest.raises(MeasurementError):
        model.tone_terms(drive, waveform.Waveform(drive.time, lost), 9.95e9, 10.05e9,
                         2e-9, 22e-9)
    with pytest.raises(MeasurementError):
        model.tone_terms(drive, output, 9.95e9, 10.05e9, 2e-9, 30e-9)

    # Samples too sparse for a spline through the tones
    sparse = waveform.Waveform(output.time[::20], output.value[::20])
    with pytest.raises(MeasurementError):
        model.tone_terms(drive, sparse, 9.95e9, 10.05e9, 2e-9, 22e-9)


def test_intercept_of_both_terms():
    # Only the size of c3 + j q3 sets the intercept
    stage = model.Stage(gain_db=7.2, nf_db=1.6, ip1db_dbm=-4.4, c3=-3.0, q3=4.0)
    assert stage.iip3_dbm == pytest.approx(model.Stage(7.2, 1.6, -4.4, -5.0).iip3_dbm, abs=1e-9)


def test_second_stage_noise_by_friis():
    first = model.Stage(gain_db=7.2, nf_db=1.5, ip1db_dbm=-4.4, c3=-3.9)
    total = 10 * np.log10(10 ** 0.15 + (10 ** 0.6 - 1) / 10 ** 0.72)
    assert model.second_stage_nf_db(total, first) == pytest.approx(6.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        model.second_stage_nf_db(1.4, first)


def test_two_tone_intercept_of_a_known_cubic():
    # y = x + c3 x^3 has its input intercept at sqrt(4 / (3 |c3|))
    c3 = -2.0
    known = float(power.load_power_dbm(np.sqrt(4 / (3 * abs(c3)))))
    tone_dbm = -25.0
    amplitude = model.amplitude_of(tone_dbm)
    time = np.arange(0, 20e-9 + 0.5e-12, 1e-12)
    x = amplitude * (np.sin(2 * np.pi * 9.95e9 * time) + np.sin(2 * np.pi * 10.05e9 * time))
    output = waveform.Waveform(time, 3.0 * (x + c3 * x ** 3))
    found = model.two_tone_iip3_dbm(output, 9.95e9, 10.05e9, tone_dbm, 0.0, 20e-9)
    assert found == pytest.approx(known, abs=0.1)

    # Tones 4 dB under the intercept are past the third-order range
    strong = model.amplitude_of(known - 4.0)
    x = strong * (np.sin(2 * np.pi * 9.95e9 * time) + np.sin(2 * np.pi * 10.05e9 * time))
    overdriven = waveform.Waveform(time, 3.0 * (x + c3 * x ** 3))
    with pytest.raises(MeasurementError):
        model.two_tone_iip3_dbm(overdriven, 9.95e9, 10.05e9, known - 4.0, 0.0, 20e-9)


def test_echoed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nwhole_s21_db = 17.31\nNo. of Data Rows : 1\nwhole_nf_db = 1.98\n")
    assert text.read_echoed(log, ["whole_s21_db", "whole_nf_db"]) == \
        {"whole_s21_db": 17.31, "whole_nf_db": 1.98}

    # A missing, garbled or repeated figure fails
    with pytest.raises(InputError):
        text.read_echoed(log, ["whole_s21_db", "stage1_nf_db"])
    log.write_text("whole_s21_db = nan\n")
    with pytest.raises(InputError):
        text.read_echoed(log, ["whole_s21_db"])
    log.write_text("whole_s21_db = 1\nwhole_s21_db = 2\n")
    with pytest.raises(InputError):
        text.read_echoed(log, ["whole_s21_db"])
