import math
import re
import sys

from hand_check import Failure, quantity, read, run
from liberty import Library

CELL = "asdly"
INPUT = "A"
OUTPUT = "Y"
# 3 % or 2 ps, whichever is larger. At the deck's grid point the Liberty's rise and fall differ by more,
# so tables with rise and fall swapped fail.
RELATIVE = 0.03
ABSOLUTE = 2e-12
PAIRS = [("rise_delay", "cell_rise"), ("fall_delay", "cell_fall"),
         ("rise_transition", "rise_transition"), ("fall_transition", "fall_transition")]


def deck_parameter(text, name, path):
    found = re.findall(rf"^\.param\b.*\b{name}=(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise Failure(f"{path}: {len(found)} .param {name}, not one")
    return quantity(found[0], name, path)


def results(text, path):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "plain":
            continue
        if len(words) != 3:
            raise Failure(f"{path}: no value in '{line.strip()}'")
        try:
            value = float(words[2])
        except ValueError:
            raise Failure(f"{path}: '{words[2]}' for {words[1]} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise Failure(f"{path}: {words[1]} is {words[2]}")
        if words[1] in values:
            raise Failure(f"{path}: {words[1]} appears twice")
        values[words[1]] = value
    for measured, _ in PAIRS:
        if measured not in values:
            raise Failure(f"{path}: ngspice gave no {measured}")
    return values


def allowed(value):
    return max(RELATIVE * value, ABSOLUTE)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: char_delay_plain.py DECK LOG LIBERTY")
    deck_path, log_path, liberty_path = sys.argv[1:]
    deck = read(deck_path)
    transition = deck_parameter(deck, "transition", deck_path)
    load = deck_parameter(deck, "load", deck_path)
    measured = results(read(log_path), log_path)

    library = Library(liberty_path)
    index_1 = transition / library.time_unit
    index_2 = load / library.capacitance_unit
    expected = {}
    for name, table in PAIRS:
        expected[name] = library.table(CELL, OUTPUT, INPUT, table).at(index_1, index_2) * library.time_unit
    print(f"{CELL} {INPUT} to {OUTPUT} at input transition {index_1:g} and load {index_2:g} in Liberty units")

    # the point must tell rise from fall
    failures = 0
    for rise, fall in (("rise_delay", "fall_delay"), ("rise_transition", "fall_transition")):
        gap = abs(expected[rise] - expected[fall])
        if gap <= max(allowed(expected[rise]), allowed(expected[fall])):
            failures += 1
            print(f"FAIL: the Liberty's {rise} and {fall} differ by {gap * 1e12:.1f} ps, within the tolerance")

    for name, table in PAIRS:
        error = measured[name] - expected[name]
        verdict = "ok" if abs(error) <= allowed(expected[name]) else "FAIL"
        failures += verdict != "ok"
        print(f"{name}: ngspice {measured[name] * 1e12:.2f} ps, {table} {expected[name] * 1e12:.2f} ps, "
              f"difference {error * 1e12:+.2f} ps of {allowed(expected[name]) * 1e12:.1f} ps allowed, {verdict}")
    if failures:
        print(f"char_delay_plain: {failures} checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run(main, "char_delay_plain")
