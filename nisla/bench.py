"""Post-script plumbing."""

import os
import sys
from pathlib import Path

from nisla.errors import InputError, MeasurementError, SimulationError


def progress(script, message):
    print(f"{script}: {message}", file=sys.stderr, flush=True)


def run_folder():
    """The folder where the deck wrote its files, from SIGNOFF_DIR."""
    value = os.environ.get("SIGNOFF_DIR", "")
    if not value:
        raise InputError("SIGNOFF_DIR is not set, so the run folder is unknown")
    folder = Path(value)
    if not folder.is_dir():
        raise InputError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(script, body):
    """Call body and turn a bad input into a message and exit status 1."""
    try:
        body()
    except (InputError, MeasurementError, SimulationError, OSError) as error:
        progress(script, f"error: {error}")
        return 1
    return 0
