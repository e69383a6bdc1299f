import math
import re
import sys

from hand_check import Failure, quantity, read, run
from liberty import Library

CELL = "asseg_w4"
# The delay must agree within 3 % or 2 ps, whichever is larger. At the deck's transition the
# Liberty's 0 to z and 1 to z differ by more, so tables with the two swapped fail.
RELATIVE = 0.03
ABSOLUTE = 2e-12
# the brief's band for a Liberty value against its re-simulation, which the transitions are held to
BAND = 0.05
# the current before EN moves is the mean over this window, s
BEFORE = (0.3e-9, 0.45e-9)
# the delay ends where the holding source's current has fallen to this share of it
SHARE = 0.1


def deck_parameter(text, name, path):
    found = re.findall(rf"^\.param\b.*\b{name}=(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise Failure(f"{path}: {len(found)} .param {name}, not one")
    return quantity(found[0], name, path)


def waveform(path):
    """The rows of an ngspice wrdata file with one vector: time and current."""
    rows = []
    for number, line in enumerate(read(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise Failure(f"{path}:{number}: expected a time and a current, found '{line.strip()}'")
        try:
            time, current = float(words[0]), float(words[1])
        except ValueError:
            raise Failure(f"{path}:{number}: '{line.strip()}' is not two numbers")
        if not (math.isfinite(time) and math.isfinite(current)):
            raise Failure(f"{path}:{number}: '{line.strip()}' is not finite")
        if rows and time <= rows[-1][0]:
            raise Failure(f"{path}:{number}: the time does not rise")
        rows.append((time, current))
    if not rows:
        raise Failure(f"{path}: no rows")
    return rows


def held_current(rows, path):
    """The mean current over BEFORE, which the driver delivers before EN moves."""
    before = [current for time, current in rows if BEFORE[0] <= time <= BEFORE[1]]
    if not before:
        raise Failure(f"{path}: no rows between {BEFORE[0]} and {BEFORE[1]} s")
    held = sum(before) / len(before)
    if abs(held) <= 1e-6:
        raise Failure(f"{path}: the driver delivers {held:.3g} A before the edge")
    return held


def falls_to(rows, start, share, held, path):
    """The first time after start at which the current has fallen to share of held."""
    target = share * held
    for (t0, i0), (t1, i1) in zip(rows, rows[1:]):
        if t1 < start:
            continue
        if abs(i1) <= abs(target) < abs(i0):
            return t0 + (t1 - t0) * (abs(i0) - abs(target)) / (abs(i0) - abs(i1))
    raise Failure(f"{path}: the current never falls to {share:g} of {held:.3g} A")


def turned_off(rows, start, path):
    """The time after start at which the current has fallen to SHARE of its mean before start."""
    return falls_to(rows, start, SHARE, held_current(rows, path), path)


def fall_time(rows, start, path):
    """The time in which the current falls from 1 - SHARE to SHARE of its mean before start."""
    held = held_current(rows, path)
    return falls_to(rows, start, SHARE, held, path) - falls_to(rows, start, 1 - SHARE, held, path)


def allowed(value, relative=RELATIVE):
    return max(relative * value, ABSOLUTE)


def disable_value(library, name, index_1):
    """The Liberty's disable table at index_1, in seconds, which must be the same at every load."""
    table = library.table(CELL, "PAD", "EN", name, "three_state_disable")
    rows = [table.at(index_1, load) for load in table.index_2]
    if max(rows) - min(rows) > 1e-9 * max(abs(r) for r in rows):
        raise Failure(f"{table.where}: the disable differs between loads")
    return rows[0] * library.time_unit


def agrees(what, name, measured, expected, relative):
    """Prints one comparison and tells whether it lies inside the band."""
    error = measured - expected
    verdict = "ok" if abs(error) <= allowed(expected, relative) else "FAIL"
    print(f"{what}: ngspice {measured * 1e12:.2f} ps, {name} {expected * 1e12:.2f} ps, "
          f"difference {error * 1e12:+.2f} ps of {allowed(expected, relative) * 1e12:.1f} ps allowed, {verdict}")
    return verdict == "ok"


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: char_disable_plain.py DECK HIGH LOW LIBERTY")
    deck_path, high_path, low_path, liberty_path = sys.argv[1:]
    deck = read(deck_path)
    transition = deck_parameter(deck, "transition", deck_path)
    start = deck_parameter(deck, "start", deck_path)
    # EN crosses 50 % half way down its ramp
    crossing = start + transition / 0.6 / 2
    high, low = waveform(high_path), waveform(low_path)
    measured = {"cell_fall": turned_off(high, start, high_path) - crossing,
                "cell_rise": turned_off(low, start, low_path) - crossing,
                "fall_transition": fall_time(high, start, high_path),
                "rise_transition": fall_time(low, start, low_path)}

    library = Library(liberty_path)
    index_1 = transition / library.time_unit
    expected = {name: disable_value(library, name, index_1) for name in measured}
    print(f"{CELL} EN to PAD, disable, at input transition {index_1:g} in Liberty units")

    failures = 0
    gap = abs(expected["cell_rise"] - expected["cell_fall"])
    if gap <= max(allowed(expected["cell_rise"]), allowed(expected["cell_fall"])):
        failures += 1
        print(f"FAIL: the Liberty's 0 to z and 1 to z differ by {gap * 1e12:.1f} ps, within the tolerance")
    for name, what, relative in (("cell_rise", "0 to z", RELATIVE), ("cell_fall", "1 to z", RELATIVE),
                                 ("rise_transition", "0 to z", BAND), ("fall_transition", "1 to z", BAND)):
        failures += not agrees(what, name, measured[name], expected[name], relative)
    if failures:
        print(f"char_disable_plain: {failures} checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run(main, "char_disable_plain")
