import sys

from char_disable_plain import BAND, agrees, deck_parameter, disable_value, fall_time, turned_off, waveform, CELL
from hand_check import read, run
from liberty import Library


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: char_disable_fast.py DECK SHORTER LONGER LIBERTY")
    deck_path, shorter_path, longer_path, liberty_path = sys.argv[1:]
    deck = read(deck_path)
    start = deck_parameter(deck, "start", deck_path)
    library = Library(liberty_path)

    failures = 0
    for name, path in (("shorter", shorter_path), ("longer", longer_path)):
        transition = deck_parameter(deck, name, deck_path)
        rows = waveform(path)
        # EN crosses 50 % half way down its ramp
        crossing = start + transition / 0.6 / 2
        index_1 = transition / library.time_unit
        print(f"{CELL} EN to PAD, 0 to z, at input transition {index_1:g} in Liberty units")
        failures += not agrees("delay", "cell_rise", turned_off(rows, start, path) - crossing,
                               disable_value(library, "cell_rise", index_1), BAND)
        failures += not agrees("transition", "rise_transition", fall_time(rows, start, path),
                               disable_value(library, "rise_transition", index_1), BAND)
    if failures:
        print(f"char_disable_fast: {failures} checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run(main, "char_disable_fast")
