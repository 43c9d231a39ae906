"""Decks run by a command bench."""

import os
import re
import subprocess
from pathlib import Path

from nisla.errors import InputError, SimulationError

TOP_INCLUDE = re.compile(r"^\.include\s+\S*cells/nisla_front\.sp\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def top_without_cells(top, cells):
    """The top-level netlist with the listed cells' includes dropped and the rest absolute."""
    top = Path(top)
    if not top.is_file():
        raise InputError(f"{top}: no such netlist")
    lines = []
    dropped = set()
    for line in top.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = (top.parent / match.group(1)).resolve()
            if included.stem in cells:
                dropped.add(included.stem)
                continue
            line = f".include {included}"
        lines.append(line)
    missing = set(cells) - dropped
    if missing:
        raise InputError(f"{top}: no include of {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def assemble(deck, includes):
    """The deck with its include of the top-level netlist replaced by includes."""
    deck = Path(deck)
    if not deck.is_file():
        raise InputError(f"{deck}: no such deck")
    lines = deck.read_text().splitlines()
    places = [number for number, line in enumerate(lines) if TOP_INCLUDE.match(line)]
    if len(places) != 1:
        raise InputError(f"{deck}: {len(places)} includes of cells/nisla_front.sp, not one")
    if places[0] == 0:
        raise InputError(f"{deck}: the first line must be the title")
    place = places[0]
    replaced = [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines[:place] + replaced + lines[place + 1:]) + "\n"


def spiceinit(osdi_files):
    """The .spiceinit of a run: one thread and the compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for path in osdi_files:
        path = Path(path)
        if not path.is_file():
            raise InputError(f"{path}: no such compiled model")
        lines.append(f"osdi {path.resolve()}")
    return "\n".join(lines) + "\n"


def kit_osdi():
    """The kit's compiled device models under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise InputError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    files = sorted(folder.glob("*.osdi"))
    if not files:
        raise InputError(f"{folder}: no compiled device models")
    return files


def run(deck, folder):
    """Run ngspice on a deck in folder, and return its log; any error fails."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({first}); see {log}")
    return log
