import cmath
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import slew  # noqa: E402
import slew_measure  # noqa: E402

RUN = ROOT / "build/tests/slew_hand_check"
CORNER = "typ"
# unequal pull-up and pull-down, so that a swapped edge shows, one ringing and one nearly damped
RESISTORS = {"rise": 20.0, "fall": 40.0}
TOLERANCE = 0.05
# the step of the scan of the closed form
SCAN = 0.05e-12

failures = []


def check(condition, message):
    print(f"slew_hand_check: {message}: {'ok' if condition else 'FAIL'}")
    if not condition:
        failures.append(message)


def step_response(resistance, inductance, capacitance):
    # the fraction of the step at the capacitor of a series RLC, from rest
    alpha = resistance / (2 * inductance)
    root = cmath.sqrt(alpha * alpha - 1 / (inductance * capacitance))
    fast, slow = -alpha - root, -alpha + root
    return lambda moment: 1 - ((slow * cmath.exp(fast * moment) - fast * cmath.exp(slow * moment)) / (slow - fast)).real


def hand_figures(resistance, load):
    # the pad's capacitance left out, the resistance of the signal wire and of the supply wire of
    # the edge's rail in series
    response = step_response(resistance + 2 * load.resistance, load.inductance, load.capacitance)
    moments, values = [0.0], [0.0]
    while moments[-1] < load.bit:
        moments.append(moments[-1] + SCAN)
        values.append(response(moments[-1]))
    crossing = {}
    for level in (slew_measure.LOW, slew_measure.HALF, slew_measure.HIGH):
        for index in range(1, len(moments)):
            if values[index - 1] < level <= values[index]:
                fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
                crossing[level] = moments[index - 1] + fraction * SCAN
                break
    # the response rises monotonically up to its first peak, so its first crossings are its last
    return crossing[slew_measure.HIGH] - crossing[slew_measure.LOW], crossing[slew_measure.HALF]


def main():
    corner = bench.CORNERS[CORNER]
    load = slew.read_spec()
    files, compiled = slew.kit_files()
    driver = slew.resistor_driver(corner.supply, RESISTORS["rise"], RESISTORS["fall"])
    values = slew.deck_values(CORNER, corner, load, files, "hand check by the RLC step response", 0, driver, held=True)
    run = slew.transient("resistors", RUN, values, compiled, corner.supply)
    hand = {edge: hand_figures(resistance, load) for edge, resistance in RESISTORS.items()}
    for edge in slew_measure.EDGES:
        measured = run.edges[edge]
        slew_time, delay = hand[edge]
        ratio = measured.slew / slew_time
        check(abs(ratio - 1) <= TOLERANCE, f"{edge} 20 % to 80 % {measured.slew * 1e12:.1f} ps in ngspice, "
              f"{slew_time * 1e12:.1f} ps by hand, ratio {ratio:.3f}")
        # the resistors switch at D's 50 % point
        ratio = measured.delay / delay
        check(abs(ratio - 1) <= TOLERANCE, f"{edge} delay {measured.delay * 1e12:.1f} ps in ngspice, "
              f"{delay * 1e12:.1f} ps by hand, ratio {ratio:.3f}")
        other = hand["fall" if edge == "rise" else "rise"][0]
        check(abs(measured.slew / other - 1) > 2 * TOLERANCE,
              f"{edge} against the other edge's hand figure {other * 1e12:.1f} ps would fail")
        for factor in (2.0, 0.5):
            check(abs(measured.slew * factor / slew_time - 1) > TOLERANCE, f"{edge} times {factor:g} would fail")
    print(f"slew_hand_check: ngspice {run.seconds:.0f} s, deck {RUN / 'deck.sp'}")


try:
    main()
except bench.Failure as failure:
    print(f"slew_hand_check: {failure}")
    sys.exit(1)
if failures:
    print(f"slew_hand_check: {len(failures)} failed")
    sys.exit(1)
