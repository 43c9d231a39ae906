"""Rows of numbers in simulator text files."""

from pathlib import Path

import numpy as np

from nisla.errors import InputError


def number_row(path, line_number, words, text):
    """The finite floats of one row, or an InputError naming the file and line."""
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise InputError(f"{path}:{line_number}: not a number in '{text}'") from None
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}:{line_number}: value is not finite in '{text}'")
    return values


def whole_text(path, kind, unit):
    """The text of a simulator file that exists, holds something and ends with its line end."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such {kind} file")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise InputError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise InputError(f"{path}: last {unit} has no line end (truncated file?)")
    return text


def read_printed(path):
    """Read the scalars that ngspice's print wrote to a file, one 'name = value' a line.

    Returns a dict from name to float.
    """
    text = whole_text(path, "print", "line")

    values = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=":
            raise InputError(f"{path}:{line_number}: not a 'name = value' line: '{line.strip()}'")
        name = words[0]
        if name in values:
            raise InputError(f"{path}:{line_number}: repeated name '{name}'")
        values[name] = number_row(path, line_number, words[2:], line.strip())[0]
    return values


def read_echoed(path, names):
    """The 'name = value' lines that a deck echoed into its log, for each of names.

    Other lines of the log are left alone. Each name must appear exactly once.
    """
    text = whole_text(path, "log", "line")

    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            if words[0] in found:
                raise InputError(f"{path}:{line_number}: repeated name '{words[0]}'")
            found[words[0]] = number_row(path, line_number, words[2:], line.strip())[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no line for {', '.join(missing)}")
    return found
