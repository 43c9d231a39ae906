"""Markdown section tests."""

import pytest

from nisla import markdown
from nisla.errors import InputError

COLUMNS = ("Port", "Direction", "Function")


def test_section_runs_to_the_next_heading_of_its_level(cases):
    lines = markdown.section(cases / "guide.md", "Test mode")
    assert lines[1] == "The tester follows these steps:"
    assert "### Accuracy" in lines
    assert "Within a decibel." in lines
    assert not any("Drawn by hand" in line for line in lines)


def test_missing_section_fails(cases, tmp_path):
    with pytest.raises(InputError, match="no section 'Results'"):
        markdown.section(cases / "guide.md", "Results")
    with pytest.raises(InputError, match="no such document"):
        markdown.section(tmp_path / "guide.md", "Ports")


def test_table_of_known_section(cases):
    records = markdown.table(markdown.section(cases / "guide.md", "Ports"), COLUMNS)
    assert records == [
        {"Port": "IN", "Direction": "input", "Function": "signal in"},
        {"Port": "OUT, OUT_N", "Direction": "output", "Function": "signal out"}]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| Direction |", "| Way |"), "columns are Port, Way, Function"),
    (lambda text: text.replace("| input | signal in |", "| input |"), "has 2 cells"),
    (lambda text: text.replace("|---|---|---|\n", ""), "no header and rule"),
    (lambda text: text.replace("| IN |", "IN |").replace("| Port |", "Port |").replace(
        "| OUT,", "OUT,").replace("|---|---|---|", "---"), "no table"),
])
def test_bad_table_fails(cases, tmp_path, change, message):
    path = tmp_path / "guide.md"
    path.write_text(change((cases / "guide.md").read_text()))
    with pytest.raises(InputError, match=message):
        markdown.table(markdown.section(path, "Ports"), COLUMNS)


def test_numbered_list_joins_its_lines(cases):
    items = markdown.numbered_list(markdown.section(cases / "guide.md", "Test mode"))
    assert items == ["Set the enable high and wait.", "Read the outputs."]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("2. Read", "3. Read"), "item 3 follows item 1"),
    (lambda text: text.replace("1. Set", "Set").replace("2. Read", "Read"), "no numbered list"),
])
def test_bad_numbered_list_fails(cases, tmp_path, change, message):
    path = tmp_path / "guide.md"
    path.write_text(change((cases / "guide.md").read_text()))
    with pytest.raises(InputError, match=message):
        markdown.numbered_list(markdown.section(path, "Test mode"))
