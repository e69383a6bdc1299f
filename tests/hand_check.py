import re
import sys

from liberty import LibertyError

SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Failure(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise Failure(f"{path}: cannot read: {error.strerror}")


def quantity(text, what, path, signed=False):
    """A SPICE number with an optional scale suffix, such as 40p."""
    sign = "-?" if signed else ""
    match = re.fullmatch(rf"({sign}[0-9.]+(?:e[+-]?\d+)?)([munpf]?)", text, re.I)
    if not match:
        raise Failure(f"{path}: cannot read {what}={text}")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def run(main, name):
    """Runs a hand check's main and turns a refused input into an exit message."""
    try:
        sys.exit(main())
    except (Failure, LibertyError) as error:
        sys.exit(f"{name}: {error}")
