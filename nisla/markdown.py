"""Sections of Markdown documents."""

import re
from pathlib import Path

from nisla.errors import InputError

HEADING = re.compile(r"(#+)\s+(.*\S)\s*")
LIST_ITEM = re.compile(r"(\d+)\.\s+(.*\S)\s*")


def section(path, title):
    """Lines under the heading with this title, up to the next heading of its level or above."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such document")
    lines = path.read_text().splitlines()
    level = None
    found = []
    for line in lines:
        heading = HEADING.fullmatch(line)
        if level is None:
            if heading and heading.group(2) == title:
                level = len(heading.group(1))
            continue
        if heading and len(heading.group(1)) <= level:
            break
        found.append(line)
    if level is None:
        raise InputError(f"{path}: no section '{title}'")
    return found


def table(lines, columns, where="table"):
    """First table among the lines, as a list of dicts, after checking its header."""
    rows = [line.strip() for line in lines]
    start = next((index for index, line in enumerate(rows) if line.startswith("|")), None)
    if start is None:
        raise InputError(f"{where}: no table")
    block = []
    for line in rows[start:]:
        if not line.startswith("|"):
            break
        block.append([cell.strip() for cell in line.strip("|").split("|")])
    if len(block) < 3 or not all(set(cell) <= set(":-") and cell for cell in block[1]):
        raise InputError(f"{where}: table has no header and rule")
    header = block[0]
    if header != list(columns):
        raise InputError(f"{where}: table's columns are {', '.join(header)}, "
                         f"expected {', '.join(columns)}")
    records = []
    for cells in block[2:]:
        if len(cells) != len(header):
            raise InputError(f"{where}: row '{' | '.join(cells)}' has {len(cells)} cells, "
                             f"the header {len(header)}")
        records.append(dict(zip(header, cells)))
    return records


def numbered_list(lines, where="list"):
    """Items of the first numbered list among the lines, each item's lines joined."""
    items = []
    for line in lines:
        item = LIST_ITEM.fullmatch(line.strip())
        if item:
            if int(item.group(1)) != len(items) + 1:
                raise InputError(f"{where}: item {item.group(1)} follows item {len(items)}")
            items.append(item.group(2))
        elif items and line.strip() and line.startswith(" "):
            items[-1] += " " + line.strip()
        elif items:
            break
    if not items:
        raise InputError(f"{where}: no numbered list")
    return items
