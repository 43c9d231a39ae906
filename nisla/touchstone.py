"""Two-port Touchstone reader."""

from pathlib import Path

import numpy as np
import skrf

from nisla.errors import InputError
from nisla.text import number_row

FREQUENCY_SCALE = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
S_VALUES_PER_ROW = 9
NOISE_VALUES_PER_ROW = 5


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


def _scan(path, text):
    """Check the file line by line and return its options and its S frequencies in Hz.

    Two-port Touchstone version 1 may add a block of noise parameters after
    the S rows, five values a row, which begins where the frequency falls back.
    """
    lines = text.splitlines()
    options = None
    s_rows = []
    noise_rows = []
    for line_number, line in enumerate(lines, start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue

        # Option line
        if content.startswith("#"):
            if options is not None:
                raise InputError(f"{path}:{line_number}: second option line")
            if s_rows:
                raise InputError(f"{path}:{line_number}: option line after data")
            options = _parse_options(path, line_number, content)
            continue
        if options is None:
            raise InputError(f"{path}:{line_number}: data before the option line")
        words = content.split()
        values = number_row(path, line_number, words, content)
        frequency = values[0] * options["scale"]

        # Noise block
        falls_back = bool(s_rows) and frequency <= s_rows[-1][1]
        if noise_rows or (falls_back and len(values) == NOISE_VALUES_PER_ROW):
            if len(values) != NOISE_VALUES_PER_ROW:
                raise InputError(f"{path}:{line_number}: {len(values)} values in a noise row, "
                                 f"a noise row has {NOISE_VALUES_PER_ROW} (truncated file?)")
            if not noise_rows and frequency == s_rows[-1][1]:
                raise InputError(f"{path}:{line_number}: noise block starts at the last S "
                                 f"frequency, which scikit-rf reads as S data")
            if noise_rows and frequency <= noise_rows[-1][1]:
                raise InputError(f"{path}:{line_number}: noise frequency does not increase")
            noise_rows.append((line_number, frequency))
            continue

        # S rows
        if len(values) != S_VALUES_PER_ROW:
            raise InputError(f"{path}:{line_number}: {len(values)} values in a row, "
                             f"a two-port row has {S_VALUES_PER_ROW} (truncated file?)")
        if falls_back:
            raise InputError(f"{path}:{line_number}: frequency does not increase")
        if frequency < 0:
            raise InputError(f"{path}:{line_number}: negative frequency")
        s_rows.append((line_number, frequency))

    if options is None:
        raise InputError(f"{path}: no option line ('# Hz S RI R 50')")
    if not s_rows:
        raise InputError(f"{path}:{len(lines)}: no data rows up to the end of the file")
    return options, np.array([frequency for _, frequency in s_rows])


def read_network(path, reference_ohm=50.0):
    """The two-port in the file as a scikit-rf Network, after the project's checks."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such Touchstone file")
    if path.suffix.lower() != ".s2p":
        raise InputError(f"{path}: a two-port Touchstone file must end in .s2p")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise InputError(f"{path}: file is empty")

    # Reject a last row without its line end, because a cut inside its last number still parses
    lines = text.splitlines()
    last = lines[-1].split("!", 1)[0].strip()
    if not text.endswith("\n") and last and not last.startswith("#"):
        raise InputError(f"{path}:{len(lines)}: last data row has no line end (truncated file?)")

    # Check the options
    options, frequency = _scan(path, text)
    if options["parameter"] != "s":
        raise InputError(f"{path}: holds {options['parameter'].upper()} parameters, not S")
    if options["reference"] != reference_ohm:
        raise InputError(f"{path}: reference is {options['reference']:g} ohm, "
                         f"expected {reference_ohm:g} ohm")

    # Read the values through scikit-rf
    try:
        network = skrf.Network(str(path))
    except (ValueError, IndexError) as error:
        raise InputError(f"{path}: scikit-rf cannot read it ({error})") from None

    # Check that it saw the same rows
    if network.nports != 2 or len(network.f) != len(frequency):
        raise InputError(f"{path}: scikit-rf read {network.nports} ports at {len(network.f)} "
                         f"frequencies, the file has 2 ports at {len(frequency)}")
    if not np.allclose(network.f, frequency, rtol=1e-12, atol=0.0):
        raise InputError(f"{path}: scikit-rf read other frequencies than the file holds")
    if not np.all(network.z0 == reference_ohm):
        raise InputError(f"{path}: scikit-rf read a reference other than {reference_ohm:g} ohm")
    return network


def read_s2p(path, amplifier_band_hz=None, reference_ohm=50.0):
    """Return frequency in Hz and S as a complex array [n, 2, 2].

    Port 1 is RFIN and port 2 is RFOUT. With amplifier_band_hz = (low, high),
    the network must have more forward than reverse gain at every point of
    that band, which catches a file written with its ports swapped. A block
    of noise parameters is read and left out.
    """
    network = read_network(path, reference_ohm)
    frequency, s = network.f.copy(), network.s.copy()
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
