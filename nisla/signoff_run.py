"""Signoff run folders."""

import csv
import json
import re
import shlex
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nisla.errors import InputError, MeasurementError
from nisla.text import number_row

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
STATISTIC = re.compile(r"\s*(?:mean|sigma|sigma/mean|3sigma) of \d+ samples\s*")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*) = (\S+)\s*")
EXTRACTED = re.compile(r"\* (\w+), extracted by (\w+)")
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SPICE_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_report(folder):
    """report.json of a run folder, which must give a verdict."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise InputError(f"{path}: no such report (is {folder} a signoff run folder?)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise InputError(f"{path}: no verdict")
    return report


def read_values(folder):
    """Every figure of spec/values.csv, in the file's order."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path}: no such table of values")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise InputError(f"{path}:1: no column {', '.join(missing)}")
        values = []
        for record in reader:
            line_number = reader.line_num
            if None in record or any(record[name] is None for name in VALUE_COLUMNS):
                raise InputError(f"{path}:{line_number}: {len(record)} fields, the header names "
                                 f"{len(reader.fieldnames)}")
            number = number_row(path, line_number, [record["value"]], record["value"])[0]
            values.append(Value(record["row"], record["where"], number, record["unit"],
                                record["netlist"]))
    if not values:
        raise InputError(f"{path}: holds no figure")
    return values


def read_configuration(path, root):
    """Corners, rows and benches of a configuration, its includes first, paths from root."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from None
    found = {"corners": [], "rows": [], "benches": []}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        for key, entries in read_configuration(Path(root) / name, root).items():
            found[key] += entries
    found["corners"] += data.get("corner", [])
    found["rows"] += data.get("spec", [])
    found["benches"] += data.get("bench", [])
    return found


def post_option(configuration, bench, option):
    """Value of one --option of a bench's post command in a configuration."""
    entries = [entry for entry in configuration["benches"] if entry.get("name") == bench]
    if len(entries) != 1 or "post" not in entries[0]:
        raise InputError(f"the configuration has {len(entries)} benches named {bench}, "
                         f"expected one with a post command")
    words = shlex.split(entries[0]["post"])
    if words.count(option) != 1 or words.index(option) + 1 >= len(words):
        raise InputError(f"post command of bench {bench} gives no single value for {option}")
    text = words[words.index(option) + 1]
    return number_row(f"bench {bench}", 1, [text], entries[0]["post"])[0]


def split_where(where, corners):
    """Corner, settings and sample of a where field such as 'tt temp=27 vdd=1.9 sample 1'.

    The sample is None for a run without mismatch, and for a row judged on a statistic
    of its samples, whose where field ends in ', sigma/mean of 10 samples'.
    """
    where, comma, statistic = where.partition(",")
    if comma and not STATISTIC.fullmatch(statistic):
        raise InputError(f"'{where},{statistic}': '{statistic.strip()}' is not a statistic of samples")
    words = where.split()
    if not words or words[0] not in corners:
        raise InputError(f"'{where}' names none of the corners {', '.join(corners)}")
    settings = {}
    sample = None
    index = 1
    while index < len(words):
        name, equals, text = words[index].partition("=")
        if equals:
            settings[name] = number_row("where", 1, [text], where)[0]
        elif name == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 1
        else:
            raise InputError(f"'{where}': '{words[index]}' is neither NAME=VALUE nor a sample")
        index += 1
    return words[0], settings, sample


def corner_of(where, corners):
    return split_where(where, corners)[0]


def worst(row, values):
    """Worst of the values against the row's one limit."""
    if not values:
        raise MeasurementError(f"row {row['name']} has no value to judge")
    if ("min" in row) == ("max" in row):
        raise MeasurementError(f"row {row['name']} must have exactly one of min and max")
    return min(values) if "min" in row else max(values)


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def bench_of(row):
    """Bench of a row's figure, such as sp for sp.s21_min_db."""
    bench, dot, name = row["figure"].partition(".")
    if not dot or not bench or not name:
        raise InputError(f"row {row['name']}: figure '{row['figure']}' is not BENCH.NAME")
    return bench


def run_folder(folder, bench, where):
    """Folder of one run, spec/BENCH/WHERE with spaces and '=' written as '_'."""
    path = Path(folder) / "spec" / bench / re.sub(r"[ =]", "_", where)
    if not path.is_dir():
        raise InputError(f"{path}: no such run folder for {bench} at '{where}'")
    return path


def bench_folders(folder, bench):
    """Every run folder of a bench."""
    path = Path(folder) / "spec" / bench
    folders = sorted(entry for entry in path.glob("*") if entry.is_dir())
    if not folders:
        raise InputError(f"{path}: no run folder of bench {bench}")
    return folders


def read_netlists(path):
    """Each cell of a run's cells.spice with 'extracted' or 'schematic', from its label line.

    signoff puts '* NAME, extracted by TOOL' above a cell that comes from its
    layout and '* NAME' above one that comes from its schematic.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such cells file")
    lines = path.read_text().splitlines()
    cells = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise InputError(f"{path}:{index + 1}: .subckt without a name")
        name = words[1]
        label = lines[index - 1].strip() if index > 0 else ""
        extracted = EXTRACTED.fullmatch(label)
        if extracted and extracted.group(1) == name:
            cells[name] = "extracted"
        elif label == f"* {name}":
            cells[name] = "schematic"
        else:
            raise InputError(f"{path}:{index}: '{label}' does not label cell {name}")
    if not cells:
        raise InputError(f"{path}: no cell")
    return cells


def spice_number(text, where="netlist"):
    """A SPICE value such as 9.1e-15, 9.1f or 2meg."""
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise InputError(f"{where}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def wiring_capacitance(path, cell):
    """Sum of the capacitor elements in a cell of a run's cells.spice, in farads.

    An extracted cell holds its devices as subcircuit instances, so every C
    element in it is wiring.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such cells file")
    inside = False
    total = 0.0
    found = False
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise InputError(f"{path}:{line_number}: capacitor without a value in '{line.strip()}'")
            total += spice_number(words[3], f"{path}:{line_number}")
    if not found:
        raise InputError(f"{path}: no cell {cell}")
    return total


def netlist_of(folders, cell):
    """'extracted' or 'schematic' for a cell, the same in every run folder."""
    found = {}
    for folder in folders:
        cells = read_netlists(Path(folder) / "cells.spice")
        if cell not in cells:
            raise InputError(f"{folder / 'cells.spice'}: no cell {cell}")
        found.setdefault(cells[cell], []).append(folder)
    if len(found) != 1:
        raise InputError(f"{cell} is extracted in {len(found.get('extracted', []))} runs and a "
                         f"schematic in {len(found.get('schematic', []))}")
    return next(iter(found))


def read_figures(path):
    """The 'name = value' lines of a run's log, by name, other lines left out."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such log")
    figures = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name = match.group(1)
        if name in figures:
            raise InputError(f"{path}:{line_number}: repeated figure '{name}'")
        figures[name] = number_row(path, line_number, [match.group(2)], line.strip())[0]
    return figures


def require(figures, names, path):
    """The named figures, or an InputError naming those missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_parameter(path, name):
    """Value of a .param in a run's deck, which must be the same wherever it is set."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such deck")
    pattern = re.compile(rf"\.param\s+(?:.*\s)?{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = set()
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        match = pattern.match(line.strip())
        if match:
            found.add(number_row(path, line_number, [match.group(1)], line.strip())[0])
    if not found:
        raise InputError(f"{path}: no .param {name}")
    if len(found) > 1:
        raise InputError(f"{path}: .param {name} is set to {', '.join(f'{v:g}' for v in sorted(found))}")
    return found.pop()


def deck_writes(path, name):
    """Whether a run's deck names the file, as wrdata or wrs2p does when it writes it."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such deck")
    return any(name in line.split() for line in path.read_text().splitlines()
               if line.split() and line.split()[0].lower() in ("wrdata", "wrs2p", "write"))
