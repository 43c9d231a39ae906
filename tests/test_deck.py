"""Command-bench deck tests."""

import pytest

from conftest import ROOT
from nisla import deck
from nisla.errors import InputError, SimulationError

CELLS = ("lna_core", "test_inject", "power_detector")


def test_top_drops_the_listed_cells():
    top = deck.top_without_cells(ROOT / "cells" / "nisla_front.sp", CELLS)
    assert "lna_core.sp" not in top and "power_detector.sp" not in top
    assert f".include {ROOT / 'models' / 'inductor_q12.sp'}" in top
    assert ".subckt nisla_front " in top

    # A cell the netlist never includes fails
    with pytest.raises(InputError):
        deck.top_without_cells(ROOT / "cells" / "nisla_front.sp", CELLS + ("nokit_cell",))


def test_assemble_replaces_the_one_top_include(tmp_path):
    text = deck.assemble(ROOT / "benches" / "model_stage1.sp", [tmp_path / "a.spice"])
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert f".include {tmp_path / 'a.spice'}" in lines
    assert not any("cells/nisla_front.sp" in line for line in lines)

    # None, two, or one on the title line fail
    for body in ("* title\nr1 a 0 1\n",
                 "* title\n.include ../cells/nisla_front.sp\n.include ../cells/nisla_front.sp\n",
                 ".include ../cells/nisla_front.sp\n"):
        path = tmp_path / "bad.sp"
        path.write_text(body)
        with pytest.raises(InputError):
            deck.assemble(path, [tmp_path / "a.spice"])


def test_failed_simulation_raises(tmp_path):
    (tmp_path / "broken.sp").write_text("* broken\nr1 a 0 nomodel_here\n.op\n.end\n")
    with pytest.raises(SimulationError):
        deck.run("broken.sp", tmp_path)

    (tmp_path / "fine.sp").write_text("* fine\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                                      "echo \"i_ma = 1\"\n.endc\n.end\n")
    log = deck.run("fine.sp", tmp_path)
    assert "i_ma = 1" in log.read_text()


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(InputError):
        deck.spiceinit([tmp_path / "nisla_front.osdi"])
