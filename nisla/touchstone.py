"""Two-port Touchstone reader."""

from pathlib import Path

import numpy as np

from nisla.errors import InputError
from nisla.text import number_row

FREQUENCY_SCALE = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
VALUES_PER_ROW = 9


def _parse_options(path, line_number, text):
    words = text[1:].lower().split()
    options = {"scale": 1e9, "parameter": "s", "format": "ma", "reference": 50.0}
    index = 0
    while index < len(words):
        word = words[index]
        if word in FREQUENCY_SCALE:
            options["scale"] = FREQUENCY_SCALE[word]
        elif word in ("s", "y", "z", "g", "h"):
            options["parameter"] = word
        elif word in ("ri", "ma", "db"):
            options["format"] = word
        elif word == "r" and index + 1 < len(words):
            index += 1
            try:
                options["reference"] = float(words[index])
            except ValueError:
                raise InputError(f"{path}:{line_number}: reference resistance "
                                 f"'{words[index]}' is not a number") from None
        else:
            raise InputError(f"{path}:{line_number}: unknown option '{word}' in '{text.strip()}'")
        index += 1
    return options


def _to_complex(pairs, data_format):
    first, second = pairs[..., 0], pairs[..., 1]
    if data_format == "ri":
        return first + 1j * second
    magnitude = first if data_format == "ma" else 10.0 ** (first / 20.0)
    return magnitude * np.exp(1j * np.deg2rad(second))


def read_s2p(path, amplifier_band_hz=None, reference_ohm=50.0):
    """Return frequency in Hz and S as a complex array [n, 2, 2].

    Port 1 is RFIN and port 2 is RFOUT. With amplifier_band_hz = (low, high),
    the network must have more forward than reverse gain at every point of
    that band, which catches a file written with its ports swapped.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such Touchstone file")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise InputError(f"{path}: file is empty")

    # Reject a last row without its line end, because a cut inside its last number still parses
    lines = text.splitlines()
    last = lines[-1].split("!", 1)[0].strip()
    if not text.endswith("\n") and last and not last.startswith("#"):
        raise InputError(f"{path}:{len(lines)}: last data row has no line end (truncated file?)")

    # Parse options and rows
    options = None
    rows = []
    for line_number, line in enumerate(lines, start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if options is not None:
                raise InputError(f"{path}:{line_number}: second option line")
            if rows:
                raise InputError(f"{path}:{line_number}: option line after data")
            options = _parse_options(path, line_number, content)
            continue
        if options is None:
            raise InputError(f"{path}:{line_number}: data before the option line")
        words = content.split()
        if len(words) != VALUES_PER_ROW:
            raise InputError(f"{path}:{line_number}: {len(words)} values in a row, "
                             f"a two-port row has {VALUES_PER_ROW} (truncated file?)")
        rows.append((line_number, number_row(path, line_number, words, content)))

    # Check the options
    if options is None:
        raise InputError(f"{path}: no option line ('# Hz S RI R 50')")
    if not rows:
        raise InputError(f"{path}:{len(lines)}: no data rows up to the end of the file")
    if options["parameter"] != "s":
        raise InputError(f"{path}: holds {options['parameter'].upper()} parameters, not S")
    if options["reference"] != reference_ohm:
        raise InputError(f"{path}: reference is {options['reference']:g} ohm, "
                         f"expected {reference_ohm:g} ohm")

    # Check the frequencies
    line_numbers = [number for number, _ in rows]
    data = np.array([values for _, values in rows])
    frequency = data[:, 0] * options["scale"]
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise InputError(f"{path}:{line_numbers[bad]}: frequency does not increase")
    if frequency[0] < 0:
        raise InputError(f"{path}:{line_numbers[0]}: negative frequency")

    # Unpack the pairs in the two-port order S11 S21 S12 S22
    pairs = data[:, 1:].reshape(-1, 4, 2)
    values = _to_complex(pairs, options["format"])
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = values[:, 0]
    s[:, 1, 0] = values[:, 1]
    s[:, 0, 1] = values[:, 2]
    s[:, 1, 1] = values[:, 3]

    if amplifier_band_hz is not None:
        check_forward(path, frequency, s, amplifier_band_hz)
    return frequency, s


def check_forward(path, frequency, s, band_hz):
    """Raise where reverse gain exceeds forward gain inside band_hz."""
    low, high = band_hz
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise InputError(f"{path}: no point between {low / 1e9:g} and {high / 1e9:g} GHz "
                         f"to check the port order")
    reverse = inside & (np.abs(s[:, 0, 1]) > np.abs(s[:, 1, 0]))
    if np.any(reverse):
        at = frequency[np.argmax(reverse)]
        raise InputError(f"{path}: ports look swapped, |S12| exceeds |S21| at {at / 1e9:g} GHz "
                         f"in an amplifier band of {low / 1e9:g} to {high / 1e9:g} GHz "
                         f"(port 1 must be RFIN, port 2 RFOUT)")
