"""Signoff run folder tests."""

import shutil
import subprocess
import sys

import pytest
from conftest import ROOT

from nisla import signoff_run
from nisla.errors import InputError, MeasurementError

CORNERS = ("tt", "slow", "slow_hot", "fast")
TESTMODE_TT = "spec/testmode/tt_temp_27_vdd_1.9_sample_1"


@pytest.fixture
def run(cases, tmp_path):
    """A copy of the run case, free to be garbled."""
    return shutil.copytree(cases / "run", tmp_path / "run")


def test_report_gives_verdict(run):
    assert signoff_run.read_report(run)["verdict"] == "OPEN"


@pytest.mark.parametrize("text, message", [
    (None, "no such report"),
    ('{"verdict": "OPEN",', "not JSON"),
    ('{"name": "front"}', "no verdict"),
    ('["OPEN"]', "no verdict"),
])
def test_bad_report_fails(run, text, message):
    path = run / "report.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(InputError, match=message):
        signoff_run.read_report(run)


def test_values_of_known_case(run):
    values = signoff_run.read_values(run)
    assert [(value.row, value.where, value.value) for value in values] == [
        ("s21", "tt", 16.5), ("s21", "slow", 15.5),
        ("testmode", "tt temp=27 vdd=1.9 sample 1", 0.25),
        ("testmode", "slow temp=27 vdd=2.1 sample 2", 0.5)]
    assert {value.unit for value in values} == {"dB"}
    assert {value.netlist for value in values} == {"schematic"}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",netlist", ""), "no column netlist"),
    (lambda text: text.replace("16.5", "16..5"), "not a number"),
    (lambda text: text.replace("15.5", "nan"), "not finite"),
    (lambda text: text.replace(",dB,schematic\ns21,slow", "\ns21,slow"), "fields"),
    (lambda text: text.splitlines()[0] + "\n", "holds no figure"),
    (lambda text: "", "no column"),
])
def test_bad_values_fail(run, change, message):
    path = run / "spec" / "values.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(InputError, match=message):
        signoff_run.read_values(run)


def test_values_without_file_fail(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(InputError, match="no such table of values"):
        signoff_run.read_values(run)


def test_configuration_takes_its_include(cases):
    configuration = signoff_run.read_configuration(cases / "run_configuration.toml", cases)
    assert [corner["name"] for corner in configuration["corners"]] == ["tt", "slow"]
    assert [row["name"] for row in configuration["rows"]] == ["s21", "testmode", "delta"]
    assert signoff_run.post_option(configuration, "p1db", "--settle-share") == 0.6
    assert signoff_run.post_option(configuration, "p1db", "--f0") == 10e9


def test_bad_configuration_fails(cases, tmp_path):
    configuration = signoff_run.read_configuration(cases / "run_configuration.toml", cases)
    with pytest.raises(InputError, match="no single value for --width"):
        signoff_run.post_option(configuration, "p1db", "--width")
    with pytest.raises(InputError, match="0 benches named sp"):
        signoff_run.post_option(configuration, "sp", "--f0")

    path = tmp_path / "broken.toml"
    path.write_text('include = "run_limits.toml"\n[[spec]\n')
    with pytest.raises(InputError, match="not TOML"):
        signoff_run.read_configuration(path, cases)
    path.write_text('include = "missing.toml"\n')
    with pytest.raises(InputError, match="no such configuration"):
        signoff_run.read_configuration(path, cases)


def test_where_splits_into_corner_settings_and_sample():
    assert signoff_run.split_where("slow_hot", CORNERS) == ("slow_hot", {}, None)
    assert signoff_run.split_where("slow temp=27 vdd=2.1 sample 6", CORNERS) == (
        "slow", {"temp": 27.0, "vdd": 2.1}, 6)
    assert signoff_run.corner_of("tt sample 2", CORNERS) == "tt"
    assert signoff_run.split_where("tt, sigma/mean of 10 samples", CORNERS) == ("tt", {}, None)


@pytest.mark.parametrize("where, message", [
    ("typical", "names none of the corners"),
    ("", "names none of the corners"),
    ("tt temp=hot", "not a number"),
    ("tt sample", "neither NAME=VALUE nor a sample"),
    ("tt mismatch 2", "neither NAME=VALUE nor a sample"),
    ("tt, median of 10 samples", "not a statistic of samples"),
    ("tt, sigma/mean of ten samples", "not a statistic of samples"),
])
def test_bad_where_fails(where, message):
    with pytest.raises(InputError, match=message):
        signoff_run.split_where(where, CORNERS)


def test_worst_in_both_orders():
    lower_bound = {"name": "s21", "min": 15}
    upper_bound = {"name": "nf", "max": 3.5}
    for values in ([16.5, 15.25, 17.0], [17.0, 15.25, 16.5]):
        assert signoff_run.worst(lower_bound, values) == 15.25
        assert signoff_run.worst(upper_bound, values) == 17.0
    assert signoff_run.meets(lower_bound, 15.25) and not signoff_run.meets(lower_bound, 14.9)
    assert signoff_run.meets(upper_bound, 3.5) and not signoff_run.meets(upper_bound, 3.6)


def test_worst_needs_one_limit_and_a_value():
    with pytest.raises(MeasurementError, match="exactly one of min and max"):
        signoff_run.worst({"name": "band", "min": 1, "max": 2}, [1.5])
    with pytest.raises(MeasurementError, match="exactly one of min and max"):
        signoff_run.worst({"name": "free"}, [1.5])
    with pytest.raises(MeasurementError, match="no value"):
        signoff_run.worst({"name": "s21", "min": 15}, [])


def test_bench_of_row():
    assert signoff_run.bench_of({"name": "s21", "figure": "sp.s21_min_db"}) == "sp"
    with pytest.raises(InputError, match="not BENCH.NAME"):
        signoff_run.bench_of({"name": "s21", "figure": "s21_min_db"})


def test_run_folders(run):
    assert signoff_run.run_folder(run, "testmode", "tt temp=27 vdd=1.9 sample 1") == run / TESTMODE_TT
    assert [folder.name for folder in signoff_run.bench_folders(run, "sp")] == ["slow", "tt"]
    with pytest.raises(InputError, match="no such run folder"):
        signoff_run.run_folder(run, "testmode", "tt temp=27 vdd=2.1 sample 1")
    with pytest.raises(InputError, match="no run folder of bench noise"):
        signoff_run.bench_folders(run, "noise")


def test_netlists_from_labels(run):
    cells = signoff_run.read_netlists(run / "spec/sp/tt/cells.spice")
    assert cells == {"amplifier": "extracted", "detector": "schematic"}
    folders = signoff_run.bench_folders(run, "sp")
    assert signoff_run.netlist_of(folders, "amplifier") == "extracted"
    assert signoff_run.netlist_of(folders, "detector") == "schematic"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("* amplifier, extracted by Magic\n", ""), "does not label cell amplifier"),
    (lambda text: text.replace("* detector\n", "* detector, drawn\n"), "does not label cell detector"),
    (lambda text: text.replace("* amplifier, extracted", "* detector, extracted"), "does not label"),
    (lambda text: "* The cells of bench sp\n", "no cell"),
])
def test_bad_netlist_labels_fail(run, change, message):
    path = run / "spec/sp/tt/cells.spice"
    path.write_text(change(path.read_text()))
    with pytest.raises(InputError, match=message):
        signoff_run.read_netlists(path)


def test_spice_numbers():
    assert signoff_run.spice_number("9.12536e-15") == pytest.approx(9.12536e-15, rel=1e-12)
    assert signoff_run.spice_number("4.5f") == pytest.approx(4.5e-15, rel=1e-12)
    assert signoff_run.spice_number("2Meg") == pytest.approx(2e6, rel=1e-12)
    assert signoff_run.spice_number("3m") == pytest.approx(3e-3, rel=1e-12)
    assert signoff_run.spice_number("10pF") == pytest.approx(10e-12, rel=1e-12)
    with pytest.raises(InputError, match="not a SPICE number"):
        signoff_run.spice_number("{cpad}")


def test_wiring_capacitance_of_one_cell(run):
    # The case's amplifier holds 1 fF, and the detector no capacitor
    path = run / "spec/sp/tt/cells.spice"
    assert signoff_run.wiring_capacitance(path, "amplifier") == pytest.approx(1e-15, rel=1e-12)
    path.write_text(path.read_text().replace("C0 out gnd 1f\n", "C0 out gnd 1f\nC1 in gnd 2.5e-15\n"))
    assert signoff_run.wiring_capacitance(path, "amplifier") == pytest.approx(3.5e-15, rel=1e-12)
    assert signoff_run.wiring_capacitance(path, "detector") == 0.0
    with pytest.raises(InputError, match="no cell bias"):
        signoff_run.wiring_capacitance(path, "bias")
    path.write_text(path.read_text().replace("C1 in gnd 2.5e-15", "C1 in gnd"))
    with pytest.raises(InputError, match="capacitor without a value"):
        signoff_run.wiring_capacitance(path, "amplifier")


def test_mixed_netlists_fail(run):
    path = run / "spec/sp/slow/cells.spice"
    path.write_text(path.read_text().replace(", extracted by Magic", ""))
    with pytest.raises(InputError, match="extracted in 1 runs and a schematic in 1"):
        signoff_run.netlist_of(signoff_run.bench_folders(run, "sp"), "amplifier")
    with pytest.raises(InputError, match="no cell bias"):
        signoff_run.netlist_of(signoff_run.bench_folders(run, "sp"), "bias")


def test_figures_of_post_log(run):
    path = run / TESTMODE_TT / "post.log"
    figures = signoff_run.read_figures(path)
    assert figures == {"implied_gain_0nh_db": 16.25, "implied_gain_1nh_db": 16.3,
                       "s21_10g_db": 16.5, "gain_error_db": 0.25}
    assert signoff_run.require(figures, ["s21_10g_db"], path) == {"s21_10g_db": 16.5}
    with pytest.raises(InputError, match="no figure delta_min_mv"):
        signoff_run.require(figures, ["s21_10g_db", "delta_min_mv"], path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "s21_10g_db = 16.5\n", "repeated figure 's21_10g_db'"),
    (lambda text: text.replace("= 0.25", "= 0.2.5"), "not a number"),
    (lambda text: text.replace("= 16.5", "= inf"), "not finite"),
])
def test_bad_post_log_fails(run, change, message):
    path = run / TESTMODE_TT / "post.log"
    path.write_text(change(path.read_text()))
    with pytest.raises(InputError, match=message):
        signoff_run.read_figures(path)


def test_post_log_without_file_fails(run):
    with pytest.raises(InputError, match="no such log"):
        signoff_run.read_figures(run / "spec/sp/tt/post.log")


def test_parameter_of_deck(run):
    path = run / TESTMODE_TT / "run.sp"
    assert signoff_run.read_parameter(path, "tone_dbm") == -10.0
    assert signoff_run.read_parameter(path, "vdd") == 1.9


@pytest.mark.parametrize("change, message", [
    (lambda text: text + ".param tone_dbm=-13\n", "set to -13, -10"),
    (lambda text: text.replace(".param tone_dbm=-10\n", ""), "no .param tone_dbm"),
    (lambda text: text.replace("tone_dbm=-10", "tone_dbm={level}"), "not a number"),
])
def test_bad_parameter_fails(run, change, message):
    path = run / TESTMODE_TT / "run.sp"
    path.write_text(change(path.read_text()))
    with pytest.raises(InputError, match=message):
        signoff_run.read_parameter(path, "tone_dbm")


def test_deck_writes_its_files(run):
    path = run / TESTMODE_TT / "run.sp"
    path.write_text(path.read_text().replace(".end\n", "* testmode_0nh.dat stays\n.control\n"
                                             "wrdata testmode_1nh.dat v(det_p)\n.endc\n.end\n"))
    assert signoff_run.deck_writes(path, "testmode_1nh.dat")
    assert not signoff_run.deck_writes(path, "testmode_0nh.dat")
    with pytest.raises(InputError, match="no such deck"):
        signoff_run.deck_writes(run / "spec/sp/tt/run.sp", "sp.s2p")


def test_datasheet_without_report_fails(run, tmp_path):
    (run / "report.json").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), "--run", str(run),
                           "--core-run", str(run)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stderr, end="")
    assert done.returncode != 0
    assert "no such report" in done.stderr
