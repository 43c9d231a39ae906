"""Make target arguments."""

import re
import sys

CORNERS = ("tt", "slow", "slow_hot", "fast")
TONE_PATTERN = re.compile(r"-?\d+(\.\d+)?dBm")


def parse_tone(text):
    """Tone power in dBm from a string such as -10dBm."""
    if not TONE_PATTERN.fullmatch(text):
        raise ValueError(f"tone '{text}' is not understood, write it as a number of dBm "
                         f"such as -10dBm, -10.5dBm or 0dBm")
    return float(text[:-3])


def check_corner(name):
    if name not in CORNERS:
        raise ValueError(f"corner '{name}' is not one of {', '.join(CORNERS)}")
    return name


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2 or arguments[0] not in ("tone", "corner"):
        print("usage: python3 -m nisla.cli tone -10dBm | corner tt", file=sys.stderr)
        return 2
    kind, text = arguments
    try:
        value = parse_tone(text) if kind == "tone" else check_corner(text)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{value:g}" if kind == "tone" else value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
