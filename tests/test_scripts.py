"""Bench post script tests."""

import pytest
from test_detector import independent_gain_db

from nisla.constants import DESIGN

P1DB_ARGUMENTS = ("--f0", "10e9", "--step-ns", "0.2", "--settle-ns", "0.1")
TESTMODE_ARGUMENTS = ("--off-ns", "4", "8", "--on-ns", "14", "18")
TESTMODE_FILES = {"testmode.s2p": "testmode_known.s2p", "testmode_0nh.dat": "testmode_0nh_known.dat",
                  "testmode_1nh.dat": "testmode_1nh_known.dat"}


def test_sp_post_known_figures(run_folder, post_script):
    status, figures, _ = post_script("sp_post.py", run_folder({"sp.s2p": "sp_known.s2p"}))
    assert status == 0
    assert figures == pytest.approx({
        "s21_min_db": 15.5, "s11_max_db": -8.5, "k_min": 1.025, "mu_min": 1.25,
        "s21_9g_db": 16.0, "s21_10g_db": 16.65, "s21_11g_db": 15.5}, abs=1e-5)


@pytest.mark.parametrize("case, message", [
    ("amplifier_swapped.s2p", "ports look swapped"),
    ("amplifier_truncated.s2p", "truncated"),
    ("amplifier_garbled.s2p", "not a number"),
    ("amplifier_header_only.s2p", "no data rows"),
    ("amplifier.s2p", "does not cover 0.1 to 40 GHz"),
])
def test_sp_post_bad_input_fails(run_folder, post_script, case, message):
    status, figures, errors = post_script("sp_post.py", run_folder({"sp.s2p": case}))
    assert status != 0 and not figures
    assert message in errors


def test_sp_post_without_file_fails(tmp_path, post_script):
    status, figures, errors = post_script("sp_post.py", tmp_path)
    assert status != 0 and not figures
    assert "no such Touchstone file" in errors


def test_sp_post_without_run_folder_fails(post_script):
    status, figures, errors = post_script("sp_post.py", None)
    assert status != 0 and not figures
    assert "SIGNOFF_DIR is not set" in errors


# The p1db case steps the drive from -24 to -8 dBm in 2 dB steps of 0.2 ns. Gain is 20 dB at
# the lowest steps and falls to 19.4 dB at -12 dBm and 18.6 dB at -10 dBm, so P1dB is -11 dBm.
# In the -10 dBm step vcb_q4 peaks at 1.9 V, after a 2.8 V spike on vcb_q3 in the settling time,
# and vcb_q4 reaches 2.5 V in the step after.
def test_p1db_post_known_figures(run_folder, post_script):
    folder = run_folder({"p1db.dat": "p1db_known.dat"})
    status, figures, _ = post_script("p1db_post.py", folder, *P1DB_ARGUMENTS)
    assert status == 0
    assert figures["ip1db_dbm"] == pytest.approx(-11.0, abs=0.01)
    assert figures["vcb_peak_v"] == pytest.approx(1.9, abs=1e-9)


def test_p1db_post_peak_in_either_column(run_folder, post_script):
    folder = run_folder({"p1db.dat": "p1db_known.dat"})
    path = folder / "p1db.dat"
    header, rest = path.read_text().split("\n", 1)
    header = header.replace("vcb_q3", "vcb_swap").replace("vcb_q4", "vcb_q3").replace("vcb_swap", "vcb_q4")
    path.write_text(header + "\n" + rest)

    status, figures, _ = post_script("p1db_post.py", folder, *P1DB_ARGUMENTS)
    assert status == 0
    assert figures["vcb_peak_v"] == pytest.approx(1.9, abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-30], "truncated"),
    (lambda text: text.replace("-1.", "-l.", 1), "not a number"),
    (lambda text: "", "empty"),
    (lambda text: text.replace("vcb_q3", "ib_q3").replace("vcb_q4", "ib_q4"), "no vcb_* vector"),
    (lambda text: text.replace("v(src)", "v(in)"), "no vector 'v(src)'"),
])
def test_p1db_post_bad_input_fails(run_folder, post_script, change, message):
    folder = run_folder({"p1db.dat": "p1db_known.dat"})
    path = folder / "p1db.dat"
    path.write_text(change(path.read_text()))

    status, figures, errors = post_script("p1db_post.py", folder, *P1DB_ARGUMENTS)
    assert status != 0 and not figures
    assert message in errors


def test_p1db_post_wrong_step_fails(run_folder, post_script):
    folder = run_folder({"p1db.dat": "p1db_known.dat"})
    status, figures, errors = post_script("p1db_post.py", folder, "--f0", "10e9",
                                          "--step-ns", "0.25", "--settle-ns", "0.1")
    assert status != 0 and not figures
    assert "not at the end of a 0.25 ns step" in errors


def test_p1db_post_without_file_fails(tmp_path, post_script):
    status, figures, errors = post_script("p1db_post.py", tmp_path, *P1DB_ARGUMENTS)
    assert status != 0 and not figures
    assert "no such wrdata file" in errors


# The testmode cases read each detector with the tone off (4 to 8 ns) and on (14 to 18 ns),
# under 1 mV of ripple at 1 GHz and a 50 mV switching spike between the windows. With 0 nH the
# output detector rises 10 mV (5 to 15) and the reference 12 mV (-3 to 9); with 1 nH they rise
# 20 mV (4 to 24) and 25 mV (-2 to 23). S21 is 16.5 dB at 10 GHz.
def test_testmode_post_known_figures(run_folder, post_script):
    status, figures, _ = post_script("testmode_post.py", run_folder(TESTMODE_FILES), *TESTMODE_ARGUMENTS)
    assert status == 0

    # Expect the gains read through the law by the series in the detector tests
    gain_0nh = independent_gain_db(10e-3, 12e-3, DESIGN)
    gain_1nh = independent_gain_db(20e-3, 25e-3, DESIGN)
    print(f"0 nH implies {gain_0nh:.4f} dB and 1 nH {gain_1nh:.4f} dB")

    assert figures["output_delta_0nh_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["reference_delta_0nh_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["output_delta_1nh_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["reference_delta_1nh_mv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["implied_gain_0nh_db"] == pytest.approx(gain_0nh, abs=1e-4)
    assert figures["implied_gain_1nh_db"] == pytest.approx(gain_1nh, abs=1e-4)
    assert figures["s21_10g_db"] == pytest.approx(16.5, abs=1e-5)
    assert figures["gain_error_db"] == pytest.approx(
        max(abs(gain_0nh - 16.5), abs(gain_1nh - 16.5)), abs=1e-4)
    assert figures["delta_min_mv"] == pytest.approx(10.0, abs=1e-6)


def test_testmode_post_detectors_swapped(run_folder, post_script):
    # Swap the output and reference columns; the implied gain turns over about the constant
    folder = run_folder(TESTMODE_FILES)
    for needle in ("0nh", "1nh"):
        path = folder / f"testmode_{needle}.dat"
        header, rest = path.read_text().split("\n", 1)
        header = (header.replace("v(det_", "v(swap_").replace("v(ref_", "v(det_")
                  .replace("v(swap_", "v(ref_"))
        path.write_text(header + "\n" + rest)

    status, figures, _ = post_script("testmode_post.py", folder, *TESTMODE_ARGUMENTS)
    assert status == 0
    assert figures["output_delta_0nh_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["implied_gain_0nh_db"] == pytest.approx(independent_gain_db(12e-3, 10e-3, DESIGN), abs=1e-4)
    assert figures["implied_gain_0nh_db"] + independent_gain_db(10e-3, 12e-3, DESIGN) == pytest.approx(
        -2 * DESIGN.ratio_db, abs=1e-4)


def test_testmode_post_swapped_windows_fail(run_folder, post_script):
    status, figures, errors = post_script("testmode_post.py", run_folder(TESTMODE_FILES),
                                          "--off-ns", "14", "18", "--on-ns", "4", "8")
    assert status != 0 and not figures
    assert "not positive" in errors


@pytest.mark.parametrize("change, message", [
    ({"testmode.s2p": None}, "no such Touchstone file"),
    ({"testmode_0nh.dat": None}, "no such wrdata file"),
    ({"testmode_1nh.dat": None}, "no such wrdata file"),
    ({"testmode.s2p": "amplifier_truncated.s2p"}, "truncated"),
    ({"testmode.s2p": "amplifier_swapped.s2p"}, "ports look swapped"),
    ({"testmode_0nh.dat": "p1db_known.dat"}, "no vector 'v(det_p)'"),
])
def test_testmode_post_bad_input_fails(run_folder, post_script, change, message):
    files = dict(TESTMODE_FILES)
    files.update(change)
    files = {name: case for name, case in files.items() if case is not None}
    status, figures, errors = post_script("testmode_post.py", run_folder(files), *TESTMODE_ARGUMENTS)
    assert status != 0 and not figures
    assert message in errors


def test_testmode_post_without_reference_fails(run_folder, post_script):
    folder = run_folder(TESTMODE_FILES)
    path = folder / "testmode_1nh.dat"
    path.write_text(path.read_text().replace("v(ref_p)", "v(other)", 1))

    status, figures, errors = post_script("testmode_post.py", folder, *TESTMODE_ARGUMENTS)
    assert status != 0 and not figures
    assert "no vector 'v(ref_p)'" in errors


@pytest.mark.parametrize("change, message", [
    (lambda line: line[:20] + "\n", "testmode_0nh.dat:41: 2 values, the header names 5"),
    (lambda line: "nan".join(line.rsplit(line.split()[-1], 1)), "testmode_0nh.dat:41: value is not finite"),
])
def test_testmode_post_garbled_data_fails(run_folder, post_script, change, message):
    folder = run_folder(TESTMODE_FILES)
    path = folder / "testmode_0nh.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = change(lines[40])
    path.write_text("".join(lines))

    status, figures, errors = post_script("testmode_post.py", folder, *TESTMODE_ARGUMENTS)
    assert status != 0 and not figures
    assert message in errors


def test_testmode_post_window_outside_data_fails(run_folder, post_script):
    status, figures, errors = post_script("testmode_post.py", run_folder(TESTMODE_FILES),
                                          "--off-ns", "4", "8", "--on-ns", "14", "28")
    assert status != 0 and not figures
    assert "outside the data" in errors
