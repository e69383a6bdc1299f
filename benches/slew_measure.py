import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# the vectors that slew.sp.in writes with wrdata, time first
VECTORS = ["time", "v(d)", "v(load)", "v(vddd)", "v(vssd)", "v(vdd)", "v(vss)"]
LOW = 0.2
HALF = 0.5
HIGH = 0.8
EDGES = ("rise", "fall")


class Failure(Exception):
    pass


@dataclass
class Edge:
    name: str
    start: float
    slew: float
    overshoot: float
    delay: float
    vddd_wire: float
    vssd_wire: float
    vdd_ripple: float
    vss_ripple: float


def read_waveforms(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}")
    if not lines or not lines[0].strip():
        raise Failure(f"{path}:1: no header line")
    names = lines[0].split()
    if names[0] != "time":
        raise Failure(f"{path}:1: the header starts with {names[0]!r}, not time")
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise Failure(f"{path}:1: the header names {', '.join(doubled)} twice")
    missing = [name for name in VECTORS if name not in names]
    if missing:
        raise Failure(f"{path}:1: the header lacks {', '.join(missing)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise Failure(f"{path}:{number}: {len(words)} values, the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Failure(f"{path}:{number}: a value in '{line.strip()}' is not a number")
        if not all(math.isfinite(value) for value in values):
            raise Failure(f"{path}:{number}: a value in '{line.strip()}' is not finite")
        if columns[0] and values[0] <= columns[0][-1]:
            raise Failure(f"{path}:{number}: time {values[0]:g} does not follow {columns[0][-1]:g}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise Failure(f"{path}: {len(columns[0])} rows of values, too few for a waveform")
    return {name: column for name, column in zip(names, columns)}


def crossings(times, values, level, start, end):
    # each crossing of level after start and up to end, with +1 upwards and -1 downwards
    found = []
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] > end:
            continue
        before, after = values[index - 1] >= level, values[index] >= level
        if before == after:
            continue
        fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
        time = times[index - 1] + fraction * (times[index] - times[index - 1])
        if start < time <= end:
            found.append((time, 1 if after else -1))
    return found


def window(times, values, start, end):
    return [value for time, value in zip(times, values) if start <= time <= end]


def describe(name, start):
    return f"the {'rising' if name == 'rise' else 'falling'} edge of D at {start * 1e9:.3f} ns"


def measure_edge(path, waves, name, start, end, supply):
    times, load = waves["time"], waves["v(load)"]
    direction = 1 if name == "rise" else -1
    first, second = (LOW, HIGH) if direction > 0 else (HIGH, LOW)
    edge = describe(name, start)
    reached = [time for time, sense in crossings(times, load, second * supply, start, end) if sense == direction]
    if not reached:
        raise Failure(f"{path}: the load never reaches {second * 100:.0f} % on {edge}")
    left = [time for time, _ in crossings(times, load, first * supply, start, reached[0])]
    if not left:
        raise Failure(f"{path}: the load does not cross {first * 100:.0f} % before its "
                      f"{second * 100:.0f} % crossing on {edge}")
    halfway = [time for time, sense in crossings(times, load, HALF * supply, start, end) if sense == direction]
    if not halfway:
        raise Failure(f"{path}: the load does not cross 50 % on {edge}")
    span = window(times, load, start, end)
    overshoot = max(span) - supply if direction > 0 else 0.0 - min(span)

    def peak(key, level):
        return max(abs(value - level) for value in window(times, waves[key], start, end))

    return Edge(name, start, reached[0] - left[-1], overshoot, halfway[0] - start,
                peak("v(vddd)", supply), peak("v(vssd)", 0.0), peak("v(vdd)", supply), peak("v(vss)", 0.0))


def measure(path, supply):
    # the last rising and the last falling edge of D, each up to D's next edge or the file's end
    waves = read_waveforms(path)
    times = waves["time"]
    edges = crossings(times, waves["v(d)"], HALF * supply, times[0], times[-1])
    results = {}
    for name in EDGES:
        sense = 1 if name == "rise" else -1
        starts = [index for index, (_, direction) in enumerate(edges) if direction == sense]
        if not starts:
            raise Failure(f"{path}: D has no {'rising' if sense > 0 else 'falling'} edge through "
                          f"{HALF * supply:g} V")
        index = starts[-1]
        end = edges[index + 1][0] if index + 1 < len(edges) else times[-1]
        results[name] = measure_edge(path, waves, name, edges[index][0], end, supply)
    return results


def main():
    parser = argparse.ArgumentParser(description="20 % to 80 % time, overshoot, delay and supply figures of "
                                     "the slew bench's waveforms")
    parser.add_argument("waveforms", type=Path, help="a wrdata file of the slew bench")
    parser.add_argument("--supply", type=float, required=True, help="the driver supply in V")
    arguments = parser.parse_args()
    try:
        results = measure(arguments.waveforms, arguments.supply)
    except Failure as failure:
        sys.exit(f"slew_measure: {failure}")
    for edge in results.values():
        print(f"{edge.name} slew {edge.slew * 1e12:.2f} ps overshoot {edge.overshoot * 1e3:.1f} mV "
              f"delay {edge.delay * 1e12:.2f} ps vddd_wire {edge.vddd_wire * 1e3:.1f} mV "
              f"vssd_wire {edge.vssd_wire * 1e3:.1f} mV vdd_ripple {edge.vdd_ripple * 1e3:.1f} mV "
              f"vss_ripple {edge.vss_ripple * 1e3:.1f} mV")


if __name__ == "__main__":
    main()
