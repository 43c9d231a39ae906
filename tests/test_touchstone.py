"""Touchstone reader tests."""

import numpy as np
import pytest
import skrf

from nisla.errors import InputError
from nisla.touchstone import read_network, read_s2p

BAND = (9e9, 11e9)


def test_reads_ngspice_file(cases):
    frequency, s = read_s2p(cases / "amplifier.s2p", amplifier_band_hz=BAND)
    print(f"read {len(frequency)} points")

    assert frequency == pytest.approx([9e9, 9.5e9, 10e9, 10.5e9, 11e9], rel=1e-12)
    assert s.shape == (5, 2, 2)
    assert s[0, 0, 0] == pytest.approx(9.722837e-02 - 9.250451e-02j, abs=1e-12)
    assert s[0, 1, 0] == pytest.approx(3.418392e+00 + 2.735497e-01j, abs=1e-12)
    assert s[0, 0, 1] == pytest.approx(6.823138e-03 + 5.460073e-04j, abs=1e-12)
    assert s[0, 1, 1] == pytest.approx(1.867107e-01 + 1.193215e-01j, abs=1e-12)
    assert s[4, 1, 0] == pytest.approx(3.116135e+00 - 4.548090e-01j, abs=1e-12)


def test_agrees_with_scikit_rf(cases):
    frequency, s = read_s2p(cases / "amplifier.s2p")
    network = skrf.Network(str(cases / "amplifier.s2p"))

    assert np.allclose(frequency, network.f, rtol=1e-12)
    assert np.allclose(s, network.s, atol=1e-12)


def test_swapped_ports_fail(cases):
    with pytest.raises(InputError, match="ports look swapped"):
        read_s2p(cases / "amplifier_swapped.s2p", amplifier_band_hz=BAND)


def test_swapped_ports_read_without_band(cases):
    _, s = read_s2p(cases / "amplifier_swapped.s2p")
    assert abs(s[0, 1, 0]) < abs(s[0, 0, 1])


def test_truncated_last_row_fails(cases):
    with pytest.raises(InputError, match=r"amplifier_truncated\.s2p:10: .*truncated"):
        read_s2p(cases / "amplifier_truncated.s2p")


def test_cut_inside_last_value_fails(cases):
    with pytest.raises(InputError, match=r"amplifier_cut_last_value\.s2p:10: .*truncated"):
        read_s2p(cases / "amplifier_cut_last_value.s2p")


def test_short_row_fails(cases):
    with pytest.raises(InputError, match=r"amplifier_short_row\.s2p:7: 8 values"):
        read_s2p(cases / "amplifier_short_row.s2p")


def test_garbled_value_fails(cases):
    with pytest.raises(InputError, match=r"amplifier_garbled\.s2p:7: not a number"):
        read_s2p(cases / "amplifier_garbled.s2p")


def test_file_without_data_fails(cases):
    with pytest.raises(InputError, match="no data rows"):
        read_s2p(cases / "amplifier_header_only.s2p")


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="no such Touchstone file"):
        read_s2p(tmp_path / "absent.s2p")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    with pytest.raises(InputError, match="empty"):
        read_s2p(path)


def test_missing_option_line_fails(tmp_path, cases):
    lines = (cases / "amplifier.s2p").read_text().splitlines(keepends=True)
    path = tmp_path / "no_options.s2p"
    path.write_text("".join(line for line in lines if not line.startswith("#")))
    with pytest.raises(InputError, match="data before the option line"):
        read_s2p(path)


def test_other_reference_fails(tmp_path, cases):
    path = tmp_path / "reference.s2p"
    path.write_text((cases / "amplifier.s2p").read_text().replace("R 50", "R 75"))
    with pytest.raises(InputError, match="reference is 75 ohm"):
        read_s2p(path)


def test_band_without_points_fails(cases):
    with pytest.raises(InputError, match="no point between"):
        read_s2p(cases / "amplifier.s2p", amplifier_band_hz=(20e9, 30e9))


def test_magnitude_and_decibel_formats(tmp_path, cases):
    frequency, s = read_s2p(cases / "amplifier.s2p")
    order = [(0, 0), (1, 0), (0, 1), (1, 1)]

    # Write the same network in GHz with magnitude-angle and dB-angle pairs
    for data_format, magnitude in (("MA", np.abs), ("DB", lambda x: 20 * np.log10(np.abs(x)))):
        rows = [f"# GHz S {data_format} R 50\n"]
        for index, hertz in enumerate(frequency):
            pairs = [f"{magnitude(s[index, i, j]):.12e} {np.degrees(np.angle(s[index, i, j])):.12e}"
                     for i, j in order]
            rows.append(f"{hertz / 1e9:.12e} " + " ".join(pairs) + "\n")
        path = tmp_path / f"amplifier_{data_format}.s2p"
        path.write_text("".join(rows))

        again_frequency, again = read_s2p(path, amplifier_band_hz=BAND)
        print(f"{data_format} format reads back")
        assert np.allclose(again_frequency, frequency, rtol=1e-12)
        assert np.allclose(again, s, atol=1e-10)


def test_noise_block_is_read(cases):
    frequency, s = read_s2p(cases / "amplifier_noise.s2p", amplifier_band_hz=BAND)
    plain_frequency, plain = read_s2p(cases / "amplifier.s2p")
    assert np.array_equal(frequency, plain_frequency)
    assert np.array_equal(s, plain)

    # Keep the noise block in the network
    network = read_network(cases / "amplifier_noise.s2p")
    assert network.noisy
    assert network.f_noise.f == pytest.approx([9e9, 10e9, 11e9], rel=1e-12)


def noise_case(tmp_path, cases, change):
    lines = (cases / "amplifier_noise.s2p").read_text().splitlines(keepends=True)
    lines[-3:] = change(lines[-3:])
    path = tmp_path / "noise.s2p"
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda rows: [rows[0].replace("9.000000e+09", "1.100000e+10", 1)] + rows[1:],
     r"noise\.s2p:12: noise block starts at the last S frequency"),
    (lambda rows: [rows[0], " ".join(rows[1].split()[:4]) + "\n", rows[2]],
     r"noise\.s2p:13: 4 values in a noise row"),
    (lambda rows: [rows[1], rows[0], rows[2]], r"noise\.s2p:13: noise frequency does not increase"),
    (lambda rows: rows[:2] + [rows[2][:-20]], r"noise\.s2p:14: .*truncated"),
])
def test_bad_noise_block_fails(tmp_path, cases, change, message):
    with pytest.raises(InputError, match=message):
        read_s2p(noise_case(tmp_path, cases, change))


def test_frequency_falling_in_s_rows_fails(tmp_path, cases):
    lines = (cases / "amplifier.s2p").read_text().splitlines(keepends=True)
    lines[6], lines[7] = lines[7], lines[6]
    path = tmp_path / "falling.s2p"
    path.write_text("".join(lines))
    with pytest.raises(InputError, match=r"falling\.s2p:8: frequency does not increase"):
        read_s2p(path)


def test_option_line_that_scikit_rf_refuses_fails(tmp_path, cases):
    path = tmp_path / "order.s2p"
    path.write_text((cases / "amplifier.s2p").read_text().replace("# Hz S RI R 50", "# S RI Hz R 50"))
    with pytest.raises(InputError, match="scikit-rf cannot read it"):
        read_s2p(path)


def test_other_name_fails(tmp_path, cases):
    path = tmp_path / "amplifier.txt"
    path.write_text((cases / "amplifier.s2p").read_text())
    with pytest.raises(InputError, match="must end in .s2p"):
        read_s2p(path)

