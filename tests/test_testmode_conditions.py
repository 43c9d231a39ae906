"""Conditions of the test-mode runs away from 27 C, 10 GHz and -10 dBm."""

import importlib.util
from pathlib import Path

import pytest

from conftest import ROOT
from nisla.errors import InputError

spec = importlib.util.spec_from_file_location("testmode_conditions", ROOT / "doc" / "testmode_conditions.py")
conditions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conditions)


@pytest.mark.parametrize("name, expected", [
    ("tt_temp_-40", (-40.0, -10.0)),
    ("tt_temp_85", (85.0, -10.0)),
    ("tt_tone_hz_9.9e9", (27.0, -10.0)),
    ("tt_tone_dbm_-13", (27.0, -13.0)),
    ("tt_tone_dbm_-7", (27.0, -7.0)),
    ("tt", (27.0, -10.0)),
])
def test_condition_of_run_folder(name, expected):
    assert conditions.condition(Path(name)) == expected


@pytest.mark.parametrize("name", ["slow_temp_-40", "tt_vdd_1.9", "tt_temp_hot"])
def test_condition_of_other_folder_fails(name):
    with pytest.raises(InputError):
        conditions.condition(Path(name))
