"""Bench post script tests."""

import numpy as np
import pytest
from test_detector import independent_gain_db

from nisla.constants import DESIGN

P1DB_ARGUMENTS = ("--f0", "10e9", "--settle-share", "0.5")
P1DB_FILES = {"p1db.dat": "p1db_known.dat", "p1db_steps.txt": "p1db_steps_known.txt"}
MODE_CHANGE_ARGUMENTS = ("--edge-ns", "10", "--band-uv", "20")
TESTMODE_ARGUMENTS = ("--off-ns", "4", "8", "--on-ns", "14", "18")
TESTMODE_FILES = {"testmode.s2p": "testmode_known.s2p", "testmode_0nh.dat": "testmode_0nh_known.dat",
                  "testmode_1nh.dat": "testmode_1nh_known.dat", "testmode_tone.txt": "testmode_tone_10g.txt"}


def test_sp_post_known_figures(run_folder, post_script):
    status, figures, _ = post_script("sp_post.py", run_folder({"sp.s2p": "sp_known.s2p"}))
    assert status == 0
    assert figures == pytest.approx({
        "s21_min_db": 15.5, "s11_max_db": -8.5, "k_min": 1.025, "mu_min": 1.25,
        "s21_9g_db": 16.0, "s21_10g_db": 16.65, "s21_11g_db": 15.5}, abs=1e-5)


def test_sp_post_reads_past_a_noise_block(run_folder, post_script, cases):
    folder = run_folder({"sp.s2p": "sp_known.s2p"})
    noise = (cases / "amplifier_noise.s2p").read_text().splitlines(keepends=True)[-4:]
    with open(folder / "sp.s2p", "a") as file:
        file.writelines(noise)

    status, figures, _ = post_script("sp_post.py", folder)
    assert status == 0
    assert figures["s21_min_db"] == pytest.approx(15.5, abs=1e-5)
    assert figures["k_min"] == pytest.approx(1.025, abs=1e-5)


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
    folder = run_folder(P1DB_FILES)
    status, figures, _ = post_script("p1db_post.py", folder, *P1DB_ARGUMENTS)
    assert status == 0
    assert figures["ip1db_dbm"] == pytest.approx(-11.0, abs=0.01)
    assert figures["vcb_peak_v"] == pytest.approx(1.9, abs=1e-9)


def test_p1db_post_peak_in_either_column(run_folder, post_script):
    folder = run_folder(P1DB_FILES)
    path = folder / "p1db.dat"
    header, rest = path.read_text().split("\n", 1)
    header = header.replace("vcb_q3", "vcb_swap").replace("vcb_q4", "vcb_q3").replace("vcb_swap", "vcb_q4")
    path.write_text(header + "\n" + rest)

    status, figures, _ = post_script("p1db_post.py", folder, *P1DB_ARGUMENTS)
    assert status == 0
    assert figures["vcb_peak_v"] == pytest.approx(1.9, abs=1e-9)


@pytest.mark.parametrize("name, change, message", [
    ("p1db.dat", lambda text: text[:-30], "truncated"),
    ("p1db.dat", lambda text: text.replace("-1.", "-l.", 1), "not a number"),
    ("p1db.dat", lambda text: "", "empty"),
    ("p1db.dat", lambda text: text.replace("vcb_q3", "ib_q3").replace("vcb_q4", "ib_q4"), "no vcb_* vector"),
    ("p1db.dat", lambda text: text.replace("v(src)", "v(in)"), "no vector 'v(src)'"),
    ("p1db_steps.txt", lambda text: text.replace("0.2", "0.25"), "not at the end of the 9 steps of 2.25 ns"),
    ("p1db_steps.txt", lambda text: text.replace("step_2_ns = 0.2", "step_2_ns = 0.3").replace(
        "step_3_ns = 0.2", "step_3_ns = 0.1"), "steps do not match the drive"),
    ("p1db_steps.txt", lambda text: text.replace("step_9_ns", "step_10_ns"), "expected the lines"),
    ("p1db_steps.txt", lambda text: text.replace("step_1_ns = 0.2", "step_1_ns = -0.2"), "not positive"),
])
def test_p1db_post_bad_input_fails(run_folder, post_script, name, change, message):
    folder = run_folder(P1DB_FILES)
    path = folder / name
    path.write_text(change(path.read_text()))

    status, figures, errors = post_script("p1db_post.py", folder, *P1DB_ARGUMENTS)
    assert status != 0 and not figures
    assert message in errors


def test_p1db_post_without_schedule_fails(run_folder, post_script):
    folder = run_folder({"p1db.dat": "p1db_known.dat"})
    status, figures, errors = post_script("p1db_post.py", folder, *P1DB_ARGUMENTS)
    assert status != 0 and not figures
    assert "no such print file" in errors


def test_p1db_post_without_file_fails(run_folder, post_script):
    folder = run_folder({"p1db_steps.txt": "p1db_steps_known.txt"})
    status, figures, errors = post_script("p1db_post.py", folder, *P1DB_ARGUMENTS)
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
    assert figures["tone_ghz"] == pytest.approx(10.0, abs=1e-9)
    assert figures["s21_tone_db"] == pytest.approx(16.5, abs=1e-5)


def test_testmode_post_tone_off_10ghz(run_folder, post_script):
    # A 9.9 GHz tone reads S21 there, 16.44 dB between the file's 9.5 and 10.5 GHz points,
    # while the error stays against S21 at 10 GHz
    files = dict(TESTMODE_FILES, **{"testmode_tone.txt": "testmode_tone_9g9.txt"})
    status, figures, _ = post_script("testmode_post.py", run_folder(files), *TESTMODE_ARGUMENTS)
    assert status == 0
    assert figures["tone_ghz"] == pytest.approx(9.9, abs=1e-9)
    assert figures["s21_tone_db"] == pytest.approx(16.44, abs=1e-3)
    assert figures["s21_10g_db"] == pytest.approx(16.5, abs=1e-5)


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
    ({"testmode_tone.txt": None}, "no such print file"),
    ({"testmode_tone.txt": "testmode_0nh_known.dat"}, "not a 'name = value' line"),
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


def scale_rise(path, positive, negative, factor):
    """Scale one detector's reading about its tone-off mean (4 to 8 ns), so its rise scales by factor."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    time = table[:, names.index("time")]
    reading = table[:, names.index(positive)] - table[:, names.index(negative)]
    off = reading[(time >= 4e-9) & (time <= 8e-9)].mean()
    table[:, names.index(positive)] = table[:, names.index(negative)] + off + (reading - off) * factor
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table) + "\n")


# The 1 nH case's output rises 20 mV and its reference 25 mV, so these factors take one
# detector just outside or just inside the law's range of 5 to 150 mV.
@pytest.mark.parametrize("columns, factor, message", [
    (("v(det_p)", "v(det_n)"), 0.24, "output detector rise of 4.8 mV is below 5 mV: raise the tone"),
    (("v(ref_p)", "v(ref_n)"), 0.19, "reference detector rise of 4.75 mV is below 5 mV: raise the tone"),
    (("v(det_p)", "v(det_n)"), 7.6, "output detector rise of 152 mV is above 150 mV"),
    (("v(ref_p)", "v(ref_n)"), 6.08, "reference detector rise of 152 mV is above 150 mV"),
])
def test_testmode_post_reading_outside_the_law_fails(run_folder, post_script, columns, factor, message):
    folder = run_folder(TESTMODE_FILES)
    scale_rise(folder / "testmode_1nh.dat", *columns, factor)

    status, figures, errors = post_script("testmode_post.py", folder, *TESTMODE_ARGUMENTS)
    assert status != 0 and not figures
    assert message in errors
    assert ("raise the tone" if factor < 1 else "lower the tone") in errors


@pytest.mark.parametrize("columns, factor, rise_mv", [
    (("v(det_p)", "v(det_n)"), 0.26, 5.2), (("v(ref_p)", "v(ref_n)"), 0.21, 5.25),
    (("v(det_p)", "v(det_n)"), 7.4, 148.0), (("v(ref_p)", "v(ref_n)"), 5.92, 148.0),
])
def test_testmode_post_reading_inside_the_law_passes(run_folder, post_script, columns, factor, rise_mv):
    folder = run_folder(TESTMODE_FILES)
    scale_rise(folder / "testmode_1nh.dat", *columns, factor)

    status, figures, _ = post_script("testmode_post.py", folder, *TESTMODE_ARGUMENTS)
    assert status == 0
    name = "output" if columns[0] == "v(det_p)" else "reference"
    assert figures[f"{name}_delta_1nh_mv"] == pytest.approx(rise_mv, abs=1e-6)


# The startup case runs to 1.1 us after a 10 ns ramp on copy 1 and a 1000 ns ramp on copy 2.
# Copy 1's supply current holds -50 mA until 30 ns and then -39 mA, so it settles 20 ns after its
# ramp, and copy 2's rises with its ramp to -39 mA and settles at its end. VDDL draws 0.1 mA, so
# the power at 2.0 and 1.2 V is 78.12 mW. The operating point gives 12 and 24 mA, which the run
# ends 1 % above and 1 % below on copy 1 and 1.5 % below and 2.5 % above on copy 2. The largest
# final Vce is 1.38 V on vce_q4_1, after a 1.6 V spike on vce_q2_1 at 12 ns. The smallest of an
# HBT that is not diode-connected is 0.41 V on vce_qb_1 (0.45 V on vce_qb_2), below which the
# diode-connected vce_qa_1 holds 0.25 V.
STARTUP_ARGUMENTS = ("--fast-ramp-ns", "10", "--slow-ramp-ns", "1000")
STARTUP_SUPPLIES = {"SIGNOFF_VDD": "2.0", "SIGNOFF_VDDL": "1.2"}
STARTUP_FILES = {"startup.dat": "startup_known.dat", "startup_op.txt": "startup_op_known.txt"}


def run_startup(post_script, folder, settings=STARTUP_SUPPLIES):
    return post_script("startup_post.py", folder, *STARTUP_ARGUMENTS, settings=settings)


def edit_op(folder, name, value):
    path = folder / "startup_op.txt"
    lines = [f"{name} = {value:.10e}\n" if line.split()[0] == name else line
             for line in path.read_text().splitlines(keepends=True)]
    path.write_text("".join(lines))


def edit_column(folder, name, change):
    """Rewrite one column of the startup table through change(time, values)."""
    path = folder / "startup.dat"
    header, *rows = path.read_text().splitlines()
    index = header.split().index(name)
    table = [row.split() for row in rows]
    time = [float(row[0]) for row in table]
    values = change(time, [float(row[index]) for row in table])
    for row, value in zip(table, values):
        row[index] = f"{value:.10e}"
    path.write_text(header + "\n" + "".join(" ".join(row) + "\n" for row in table))


def test_startup_post_known_figures(run_folder, post_script):
    status, figures, _ = run_startup(post_script, run_folder(STARTUP_FILES))
    assert status == 0
    assert figures == pytest.approx({
        "settle_ns": 20.0, "power_mw": 78.12, "vce_max_v": 1.38, "vce_min_v": 0.41, "stage1_ma": 12.12,
        "stage2_ma": 23.76, "stage1_max_ma": 12.12, "stage2_max_ma": 24.6, "stage1_op_ma": 12.0, "stage2_op_ma": 24.0, "bias_error_pct": 2.5},
        abs=1e-6)


def test_startup_post_picks_the_worst_stage_in_either_copy(run_folder, post_script):
    # Move the worst to copy 1's stage 1, 12.12 mA against 11.6 mA
    folder = run_folder(STARTUP_FILES)
    edit_op(folder, "stage1_1", 11.6e-3)
    status, figures, _ = run_startup(post_script, folder)
    assert status == 0
    assert figures["bias_error_pct"] == pytest.approx(0.52 / 11.6 * 100, rel=1e-5)


def test_startup_post_largest_stage_current_of_either_copy(run_folder, post_script):
    # Raise copy 2's stage 1 to 13 mA and lower its stage 2 to 20 mA at the end
    folder = run_folder(STARTUP_FILES)
    edit_column(folder, "stage1_2", lambda time, values: values[:-1] + [13e-3])
    edit_column(folder, "stage2_2", lambda time, values: values[:-1] + [20e-3])
    status, figures, _ = run_startup(post_script, folder)
    assert status == 0
    assert figures["stage1_max_ma"] == pytest.approx(13.0, abs=1e-9)
    assert figures["stage2_max_ma"] == pytest.approx(23.76, abs=1e-9)


def test_startup_post_picks_the_later_settling_copy(run_folder, post_script):
    # Hold copy 2 at -45 mA until 1050 ns, 50 ns after its ramp and later than copy 1
    folder = run_folder(STARTUP_FILES)
    edit_column(folder, "i(vcc_s)", lambda time, values: [
        -45e-3 if 1000e-9 - 1e-15 < t < 1050e-9 - 1e-15 else value for t, value in zip(time, values)])
    status, figures, _ = run_startup(post_script, folder)
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(50.0, abs=1e-6)


def test_startup_post_vce_in_either_column(run_folder, post_script):
    folder = run_folder(STARTUP_FILES)
    path = folder / "startup.dat"
    header, rest = path.read_text().split("\n", 1)
    header = header.replace("vce_q4_1", "vce_swap").replace("vce_q2_2", "vce_q4_1").replace("vce_swap", "vce_q2_2")
    path.write_text(header + "\n" + rest)

    status, figures, _ = run_startup(post_script, folder)
    assert status == 0
    assert figures["vce_max_v"] == pytest.approx(1.38, abs=1e-9)


@pytest.mark.parametrize("final, expected", [
    ({"vce_qb_1": 0.45, "vce_qb_2": 0.41}, 0.41),
    ({"vce_qb_1": 0.41, "vce_qb_2": 0.45}, 0.41),
    ({"vce_q2_2": 0.2}, 0.2),
    ({"vce_qa_1": 0.5, "vce_qb_1": 0.6, "vce_qb_2": 0.7}, 0.6),
])
def test_startup_post_smallest_vce_in_either_copy(run_folder, post_script, final, expected):
    folder = run_folder(STARTUP_FILES)
    for name, value in final.items():
        edit_column(folder, name, lambda time, values, value=value: values[:-1] + [value])
    status, figures, _ = run_startup(post_script, folder)
    assert status == 0
    assert figures["vce_min_v"] == pytest.approx(expected, abs=1e-9)


def test_startup_post_smallest_vce_leaves_diodes_out(run_folder, post_script):
    # A diode-connected qref1 at 0.1 V is not headroom
    folder = run_folder(STARTUP_FILES)
    path = folder / "startup.dat"
    path.write_text(path.read_text().replace("vce_qa_1", "vce_qref1_1"))
    edit_column(folder, "vce_qref1_1", lambda time, values: values[:-1] + [0.1])
    status, figures, _ = run_startup(post_script, folder)
    assert status == 0
    assert figures["vce_min_v"] == pytest.approx(0.41, abs=1e-9)


def test_startup_post_only_diodes_fails(run_folder, post_script):
    folder = run_folder(STARTUP_FILES)
    path = folder / "startup.dat"
    text = path.read_text()
    for old, new in (("vce_q2_", "vce_qref1_"), ("vce_q4_", "vce_qref2_"), ("vce_qb_", "vce_qdet_bias_")):
        text = text.replace(old, new)
    path.write_text(text)
    status, figures, errors = run_startup(post_script, folder)
    assert status != 0 and not figures
    assert "no vce_* vector of an HBT that is not diode-connected" in errors


def test_startup_post_operating_point_near_zero_fails(run_folder, post_script):
    # Stage 1 of copy 1 at 1 nA, measured against the 4.2 mA floor
    folder = run_folder(STARTUP_FILES)
    edit_op(folder, "stage1_1", 1e-9)
    status, figures, errors = run_startup(post_script, folder)
    assert status == 0
    assert figures["bias_error_pct"] == pytest.approx((12.12 - 4.2) / 4.2 * 100, rel=1e-5)
    assert "below the 4.2 mA floor" in errors


def test_startup_post_core_stuck_in_both_analyses_fails(run_folder, post_script):
    # Stage 2 of copy 2 at 1 nA in the operating point and through the run
    folder = run_folder(STARTUP_FILES)
    edit_op(folder, "stage2_2", 1e-9)
    edit_column(folder, "stage2_2", lambda time, values: [1e-9] * len(values))
    status, figures, errors = run_startup(post_script, folder)
    assert status == 0
    assert figures["bias_error_pct"] == pytest.approx((8.2 - 1e-6) / 8.2 * 100, rel=1e-5)
    assert figures["bias_error_pct"] > 5
    assert "below the 8.2 mA floor" in errors


@pytest.mark.parametrize("files, message", [
    ({"startup.dat": "startup_known.dat"}, "startup_op.txt: no such print file"),
    ({"startup_op.txt": "startup_op_known.txt"}, "startup.dat: no such wrdata file"),
    ({"startup.dat": "startup_known.dat", "startup_op.txt": "p1db_known.dat"},
     "startup_op.txt:1: not a 'name = value' line"),
    ({"startup.dat": "p1db_known.dat", "startup_op.txt": "startup_op_known.txt"},
     "no vector 'i(vcc_f)'"),
])
def test_startup_post_bad_input_fails(run_folder, post_script, files, message):
    status, figures, errors = run_startup(post_script, run_folder(files))
    assert status != 0 and not figures
    assert message in errors


@pytest.mark.parametrize("name, change, message", [
    ("startup_op.txt", lambda text: text.replace("2.4000", "2.4O00", 1), "startup_op.txt:2: not a number"),
    ("startup_op.txt", lambda text: text.replace("stage2_2", "stage2_1"),
     "startup_op.txt:4: repeated name 'stage2_1'"),
    ("startup_op.txt", lambda text: text.rsplit("\n", 2)[0] + "\n", "no vector 'stage2_2'"),
    ("startup_op.txt", lambda text: "", "startup_op.txt: file is empty"),
    ("startup_op.txt", lambda text: text[:-5], "startup_op.txt: last line has no line end"),
    ("startup.dat", lambda text: text[:-30], "startup.dat: last row has no line end"),
    ("startup.dat", lambda text: text.replace("-3.9000000000e-02", "-3.9000000000e-0z", 1),
     "not a number"),
    ("startup.dat", lambda text: text.replace("vce_", "vbe_"), "no vce_* vector"),
])
def test_startup_post_garbled_file_fails(run_folder, post_script, name, change, message):
    folder = run_folder(STARTUP_FILES)
    path = folder / name
    path.write_text(change(path.read_text()))
    status, figures, errors = run_startup(post_script, folder)
    assert status != 0 and not figures
    assert message in errors


def test_startup_post_run_ending_before_the_ramp_fails(run_folder, post_script):
    status, figures, errors = post_script("startup_post.py", run_folder(STARTUP_FILES),
                                          "--fast-ramp-ns", "10", "--slow-ramp-ns", "2000",
                                          settings=STARTUP_SUPPLIES)
    assert status != 0 and not figures
    assert "before the ramp ends" in errors


def test_startup_post_without_supply_setting_fails(run_folder, post_script):
    status, figures, errors = run_startup(post_script, run_folder(STARTUP_FILES),
                                          settings={"SIGNOFF_VDD": None, "SIGNOFF_VDDL": "1.2"})
    assert status != 0 and not figures
    assert "SIGNOFF_VDD is not set" in errors


def write_mode_change(folder, output_tau, reference_tau):
    """Both detector differences stepping at 10 ns and settling with the given time constants."""
    time = np.linspace(0.0, 3e-6, 3001)
    rows = ["time v(det_p) v(det_n) v(ref_p) v(ref_n)"]
    for t in time:
        step = 0.0 if t < 10e-9 else 1.0
        output = 1.0 - step * np.exp(-(t - 10e-9) / output_tau) if step else 1.0
        reference = 1.0 - step * np.exp(-(t - 10e-9) / reference_tau) if step else 1.0
        rows.append(f"{t:.9e} {0.5 + output * 1e-3:.12e} 0.5 {0.7 - reference * 2e-3:.12e} 0.7")
    (folder / "mode_change.dat").write_text("\n".join(rows) + "\n")
    return folder


# A 1 mV step settling with a 100 ns time constant enters a 20 uV band after
# 100 ns * ln(50) = 391.2 ns; a 2 mV step with 40 ns, after 40 ns * ln(100) = 184.2 ns.
@pytest.mark.parametrize("output_tau, reference_tau, output_ns, reference_ns", [
    (100e-9, 40e-9, 391.2, 184.2),
    (40e-9, 100e-9, 156.5, 460.5),
])
def test_mode_change_post_known_figures(tmp_path, post_script, output_tau, reference_tau,
                                        output_ns, reference_ns):
    folder = write_mode_change(tmp_path, output_tau, reference_tau)
    status, figures, _ = post_script("mode_change_post.py", folder, *MODE_CHANGE_ARGUMENTS)
    assert status == 0
    assert figures["output_settle_ns"] == pytest.approx(output_ns, abs=1.0)
    assert figures["reference_settle_ns"] == pytest.approx(reference_ns, abs=1.0)
    assert figures["settle_ns"] == pytest.approx(max(output_ns, reference_ns), abs=1.0)


def test_mode_change_post_missing_file_fails(tmp_path, post_script):
    status, figures, errors = post_script("mode_change_post.py", tmp_path, *MODE_CHANGE_ARGUMENTS)
    assert status != 0 and not figures
    assert "no such wrdata file" in errors


def test_mode_change_post_garbled_file_fails(tmp_path, post_script):
    folder = write_mode_change(tmp_path, 100e-9, 40e-9)
    path = folder / "mode_change.dat"
    path.write_text(path.read_text().replace("0.7\n", "0.7x\n", 1))
    status, figures, errors = post_script("mode_change_post.py", folder, *MODE_CHANGE_ARGUMENTS)
    assert status != 0 and not figures
    assert "not a number" in errors
