import math
import re
import sys
import tomllib

from hand_check import Failure, quantity, read, run
from liberty import Library, number

CELL = "asdff"
DATA = "D"
CLOCK = "CLK"
TIMING_TYPE = "setup_falling"
# the deck's waveform and thresholds, which the Liberty header must state as well
HEADER = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
          "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
          "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
          "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0}
# a failed crossing is how the deck records an output that did not switch
FAILED_CROSSING = [re.compile(r"^Error: measure\s+(rise_cross|fall_cross)\s"),
                   re.compile(r"^\s*meas tran (rise_cross|fall_cross) .*failed!\s*$")]
EDGES = [("rise", "D rising", "rise_constraint"), ("fall", "D falling", "fall_constraint")]


def deck_value(text, pattern, what, path):
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != 1:
        raise Failure(f"{path}: {len(found)} settings of {what}, not one")
    return quantity(found[0], what, path, signed=True)


def read_deck(path):
    text = read(path)
    deck = {}
    for name in ("vdd", "transition", "load"):
        deck[name] = deck_value(text, rf"^\.param\b.*\b{name}=(\S+)", name, path)
    for name in ("step", "points", "half"):
        deck[name] = deck_value(text, rf"^let {name} = (\S+)\s*$", name, path)
    deck["temperature"] = deck_value(text, r"^\.temp\s+(\S+)", ".temp", path)
    return deck


def read_settings(path):
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
    except OSError as error:
        raise Failure(f"{path}: cannot read: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path}: {error}")
    try:
        return {"push_out_pct": float(settings["constraints"]["push_out_pct"]),
                "resolution_ns": float(settings["constraints"]["resolution_ns"]),
                "settled_pct": float(settings["grid"]["settled_pct"])}
    except (KeyError, TypeError, ValueError) as error:
        raise Failure(f"{path}: no usable {error} for the constraints")


def read_points(path, count):
    points = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        words = line.split()
        if words and words[0] == "plain":
            if len(words) != 8:
                raise Failure(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise Failure(f"{path}:{number}: a value in '{line.strip()}' is not a number")
            if not all(math.isfinite(value) for value in values):
                raise Failure(f"{path}:{number}: '{line.strip()}' holds a value that is not finite")
            index = int(values[0])
            if index != values[0] or not -1 <= index < count or index in points:
                raise Failure(f"{path}:{number}: unexpected point index in '{line.strip()}'")
            arrival, clock, rise_cross, rise_final, fall_cross, fall_final = values[1:]
            points[index] = {"arrival": arrival, "clock": clock,
                             "rise": (rise_cross, rise_final), "fall": (fall_cross, fall_final)}
            continue
        if any(pattern.search(line) for pattern in FAILED_CROSSING):
            continue
        if re.search(r"error|fail|too small", line, re.I):
            raise Failure(f"{path}:{number}: ngspice: {line.strip()}")
    missing = [index for index in range(-1, count) if index not in points]
    if missing:
        raise Failure(f"{path}: ngspice gave no result for {len(missing)} points, the first {missing[0]}")
    return points


def outcome(point, edge, deck, settings, limit):
    cross, final = point[edge]
    rail = deck["vdd"] if edge == "rise" else 0.0
    other = deck["vdd"] - rail
    tolerance = deck["vdd"] * settings["settled_pct"] / 100
    if abs(final - other) <= tolerance:
        return False, None, "Q keeps its old level"
    if abs(final - rail) > tolerance:
        return False, None, f"Q ends at {final:.3f} V"
    if cross < 0:
        return False, None, "Q does not cross 50 %"
    delay = cross - point["clock"]
    if limit is not None and delay > limit:
        return False, delay, f"clock to Q {delay * 1e12:.1f} ps"
    return True, delay, f"clock to Q {delay * 1e12:.1f} ps"


def boundary(points, edge, label, deck, settings, log_path):
    passed, reference, why = outcome(points[-1], edge, deck, settings, None)
    if not passed:
        raise Failure(f"{log_path}: {label}: the reference point with D {points[-1]['arrival'] * 1e9:g} ns early fails, {why}")
    limit = reference * (1 + settings["push_out_pct"] / 100)
    sweep = sorted((points[index] for index in points if index >= 0), key=lambda point: point["arrival"])
    results = [(point["arrival"], *outcome(point, edge, deck, settings, limit)) for point in sweep]
    if not results[-1][1]:
        raise Failure(f"{log_path}: {label}: no boundary inside the sweep, which fails even at "
                      f"{results[-1][0] * 1e12:.1f} ps, {results[-1][3]}")
    if results[0][1]:
        raise Failure(f"{log_path}: {label}: no boundary inside the sweep, which passes even at "
                      f"{results[0][0] * 1e12:.1f} ps")
    last_failure = max(k for k, result in enumerate(results) if not result[1])
    below = [result[0] for result in results[:last_failure] if result[1]]
    return reference, limit, results[last_failure + 1], results[last_failure], below


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: char_setup_plain.py DECK LOG LIBERTY SETTINGS")
    deck_path, log_path, liberty_path, settings_path = sys.argv[1:]
    deck = read_deck(deck_path)
    settings = read_settings(settings_path)
    library = Library(liberty_path)

    # the deck must run the Liberty's corner with its waveform
    for name, value in [*HEADER.items(), ("nom_voltage", deck["vdd"]), ("nom_temperature", deck["temperature"])]:
        if name not in library.root.simple:
            raise Failure(f"{liberty_path}: the header has no {name}")
        stated = number(library.root.simple[name], f"{liberty_path}: {name}")
        if abs(stated - value) > 1e-9:
            raise Failure(f"{liberty_path}: {name} is {stated:g}, the deck uses {value:g}")
    if abs(deck["half"] - deck["vdd"] * HEADER["input_threshold_pct_rise"] / 100) > 1e-9:
        raise Failure(f"{deck_path}: half is {deck['half']:g} V, not 50 % of {deck['vdd']:g} V")

    points = read_points(log_path, int(deck["points"]))
    step = deck["step"]
    allowed = step + settings["resolution_ns"] * 1e-9
    transition = deck["transition"] / library.time_unit
    print(f"{CELL} {TIMING_TYPE} of {DATA} to {CLOCK} at {DATA} and {CLOCK} transitions of {transition:g} in Liberty units, "
          f"{deck['load'] * 1e15:g} fF on Q and QN, swept in {step * 1e12:g} ps steps, "
          f"push-out {settings['push_out_pct']:g} %")

    failures = 0
    for edge, label, table_name in EDGES:
        reference, limit, first_pass, last_failure, below = boundary(points, edge, label, deck, settings, log_path)
        table = library.table(CELL, DATA, CLOCK, table_name, timing_type=TIMING_TYPE)
        expected = table.interpolated(transition, transition) * library.time_unit
        error = first_pass[0] - expected
        verdict = "ok" if abs(error) <= allowed else "FAIL"
        failures += verdict != "ok"
        print(f"{label}: clock to Q {reference * 1e12:.1f} ps with ample setup, so at most {limit * 1e12:.1f} ps")
        print(f"  passes from {first_pass[0] * 1e12:.1f} ps ({first_pass[3]}), fails at {last_failure[0] * 1e12:.1f} ps "
              f"({last_failure[3]})")
        if below:
            print(f"  also passes below the boundary at {', '.join(f'{value * 1e12:.1f}' for value in below)} ps")
        print(f"  {table_name} {expected * 1e12:.1f} ps, difference {error * 1e12:+.1f} ps "
              f"of {allowed * 1e12:.1f} ps allowed, {verdict}")
    if failures:
        print(f"char_setup_plain: {failures} checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run(main, "char_setup_plain")
