"""Conditions of the test-mode runs away from 27 C, 10 GHz and -10 dBm."""

import ast
import importlib.util
from pathlib import Path

import pytest

from conftest import ROOT
from nisla.errors import InputError

spec = importlib.util.spec_from_file_location("testmode_conditions", ROOT / "doc" / "testmode_conditions.py")
conditions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conditions)


@pytest.mark.parametrize("name, expected", [
    ("tt_temp_-40", ("tt", -40.0, -10.0)),
    ("slow_temp_85", ("slow", 85.0, -10.0)),
    ("fast_temp_-40.0", ("fast", -40.0, -10.0)),
    ("slow_temp_27_tone_hz_9.9e9", ("slow", 27.0, -10.0)),
    ("fast_temp_27_tone_hz_1.01e10", ("fast", 27.0, -10.0)),
    ("tt_tone_dbm_-12", ("tt", None, -12.0)),
    ("tt_tone_dbm_-8", ("tt", None, -8.0)),
    ("tt", ("tt", None, -10.0)),
])
def test_condition_of_run_folder(name, expected):
    assert conditions.condition(Path(name)) == expected


@pytest.mark.parametrize("name", ["slow_hot_temp_-40", "tt_vdd_1.9", "tt_temp_hot", "typical_temp_27"])
def test_condition_of_other_folder_fails(name):
    with pytest.raises(InputError):
        conditions.condition(Path(name))


def test_deck_temperature(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ss, 1.9 V, -40 C\n.temp -40\n.param vdd=1.9\n")
    assert conditions.deck_temperature(deck) == -40.0


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 85\n", ".temp hot\n"])
def test_deck_temperature_of_bad_deck_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(InputError):
        conditions.deck_temperature(deck)


def test_deck_temperature_of_missing_deck_fails(tmp_path):
    with pytest.raises(InputError, match="no such deck"):
        conditions.deck_temperature(tmp_path / "run.sp")


def figures(gain_0nh, gain_1nh, output=(30.0, 60.0), reference=(8.0, 16.0)):
    return {"tone_ghz": 10.0, "implied_gain_0nh_db": gain_0nh, "implied_gain_1nh_db": gain_1nh,
            "s21_10g_db": 17.0, "s21_tone_db": 17.0, "gain_error_db": 0.0,
            "output_delta_0nh_mv": output[0], "output_delta_1nh_mv": output[1],
            "reference_delta_0nh_mv": reference[0], "reference_delta_1nh_mv": reference[1]}


@pytest.mark.parametrize("gains, error", [((17.1, 16.8), "-0.200"), ((16.8, 17.1), "-0.200"),
                                          ((17.3, 16.9), "+0.300"), ((16.9, 17.3), "+0.300")])
def test_lines_take_the_worse_needle(gains, error):
    cells = conditions.process_line("ss", 1.9, -40.0, -10.0, figures(*gains), "extracted").split(" | ")
    print(cells)
    assert cells[7] == error
    assert cells[:3] == ["| ss", "1.9", "-40"]
    cells = conditions.line("tt", 2.0, 27.0, -12.0, figures(*gains), "extracted").split(" | ")
    assert cells[6] == error
    assert cells[:3] == ["| 27", "10.00", "-12"]


@pytest.mark.parametrize("output, reference", [((30.0, 60.0), (8.0, 16.0)), ((60.0, 30.0), (16.0, 8.0))])
def test_lines_take_the_smaller_difference(output, reference):
    row = figures(17.0, 17.0, output, reference)
    cells = conditions.process_line("ff", 2.1, 27.0, -10.0, row, "extracted").split(" | ")
    assert (cells[8], cells[9]) == ("30.00", "8.00")
    cells = conditions.line("tt", 2.0, 27.0, -10.0, row, "extracted").split(" | ")
    assert cells[7] == "8.00"


def test_typical_table_has_the_datasheet_columns():
    # doc/datasheet.py reads the first table of the generated page by these columns
    tree = ast.parse((ROOT / "doc" / "datasheet.py").read_text())
    found = [ast.literal_eval(node.value) for node in tree.body if isinstance(node, ast.Assign)
             and any(isinstance(target, ast.Name) and target.id == "CONDITION_COLUMNS" for target in node.targets)]
    assert found == [conditions.TYPICAL_COLUMNS]


def test_header():
    assert conditions.header(("A", "B (dB)")) == ["| A | B (dB) |", "|---|---|"]
