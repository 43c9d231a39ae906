"""Rows of numbers in simulator text files."""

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
