import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import slew  # noqa: E402
import slew_measure  # noqa: E402

CASES = ROOT / "tests/cases/slew"
SUPPLY = 1.2
# the figures of the two files that hold the same edges in both orders, in s and V
ORDERED = {
    "rise": {"slew": 240e-12, "delay": 300e-12, "overshoot": 0.100, "vddd_wire": 0.300, "vssd_wire": 0.200,
             "vdd_ripple": 0.100, "vss_ripple": 0.070},
    "fall": {"slew": 120e-12, "delay": 150e-12, "overshoot": 0.050, "vddd_wire": 0.250, "vssd_wire": 0.150,
             "vdd_ripple": 0.080, "vss_ripple": 0.090},
}

failures = []


def check(condition, message):
    print(f"slew_measure: {message}: {'ok' if condition else 'FAIL'}")
    if not condition:
        failures.append(message)


def close(value, expected, tolerance=1e-15):
    return abs(value - expected) <= tolerance


def refused(name, expected, action, error=slew_measure.Failure):
    try:
        action()
    except error as failure:
        check(all(text in str(failure) for text in expected), f"{name} refused with {str(failure)!r}")
        return
    check(False, f"{name} accepted")


def measure(name):
    return slew_measure.measure(CASES / name, SUPPLY)


def crossings():
    # the rising load crosses 20 % up at 1.17 ns, down at 1.25 ns and up again at 1.3333 ns
    rise = measure("ringing_rise.txt")["rise"]
    check(close(rise.slew, 1.5666667e-9 - 1.3333333e-9, 1e-16), "a ringing rise runs from its last 20 % crossing")
    check(close(rise.delay, 1.4666667e-9 - 1e-9, 1e-16), "a ringing rise's delay runs from D to the load's 50 %")
    fall = measure("ringing_fall.txt")["fall"]
    check(close(fall.slew, 3.5666667e-9 - 3.3333333e-9, 1e-16), "a ringing fall runs from its last 80 % crossing")
    refused("a rise that ends at 79.9 %", ["short_of_high.txt", "never reaches 80 %", "rising edge of D at 1.000 ns"],
            lambda: measure("short_of_high.txt"))
    check(close(measure("just_high.txt")["rise"].slew, (0.96 / 0.9612 - 0.24 / 0.9612) * 0.2e-9, 1e-16),
          "a rise that reaches 80.1 % is measured")
    refused("a fall that ends at 20.1 %", ["short_of_low.txt", "never reaches 20 %", "falling edge of D at 3.000 ns"],
            lambda: measure("short_of_low.txt"))
    check(close(measure("just_low.txt")["fall"].slew, ((1.2 - 0.24) - (1.2 - 0.96)) / (1.2 - 0.2388) * 0.2e-9, 1e-16),
          "a fall that reaches 19.9 % is measured")


def orders():
    for name in ("order_rise_fall.txt", "order_fall_rise.txt"):
        results = measure(name)
        for edge, figures in ORDERED.items():
            for key, expected in figures.items():
                value = getattr(results[edge], key)
                check(close(value, expected, 1e-15 if key in ("slew", "delay") else 1e-9),
                      f"{name}: {edge} {key} {value:.6g}, expected {expected:g}")


def files():
    refused("a missing file", ["nowhere.txt", "cannot read"], lambda: measure("nowhere.txt"))
    refused("an empty file", ["empty.txt:1", "no header line"], lambda: measure("empty.txt"))
    refused("a header without v(vss)", ["missing_vector.txt:1", "lacks v(vss)"], lambda: measure("missing_vector.txt"))
    refused("a value that is not a number", ["garbled_value.txt:6", "0.1O"], lambda: measure("garbled_value.txt"))
    refused("a short line", ["short_line.txt:6", "6 values"], lambda: measure("short_line.txt"))
    refused("a value that is not finite", ["not_finite.txt:6", "not finite"], lambda: measure("not_finite.txt"))
    refused("time running back", ["time_backwards.txt:7", "does not follow"], lambda: measure("time_backwards.txt"))
    refused("D without a falling edge", ["no_fall.txt", "no falling edge"], lambda: measure("no_fall.txt"))


def hand_band():
    low, high = slew.HAND_BAND
    slew.judge_hand_check({"rise": low, "fall": high})
    check(True, "ratios at both bounds pass")
    for ratios in ({"rise": low * 0.999, "fall": 1.0}, {"rise": 1.0, "fall": high * 1.001},
                   {"rise": high * 1.001, "fall": 1.0}, {"rise": 1.0, "fall": low * 0.999}):
        outside = [edge for edge, ratio in ratios.items() if ratio != 1.0][0]
        refused(f"a {outside} ratio of {ratios[outside]:.4f}", ["hand check", outside],
                lambda: slew.judge_hand_check(ratios), slew.Failure)
    for factor in (2.0, 0.5):
        refused(f"a factor of {factor:g}", ["hand check"],
                lambda: slew.judge_hand_check({"rise": factor, "fall": 1.0}), slew.Failure)


def inputs():
    refused("a spec without board_capacitance_pf", ["spec_missing_key.toml", "board_capacitance_pf is missing"],
            lambda: slew.read_spec(CASES / "spec_missing_key.toml"), slew.Failure)
    refused("a garbled spec", ["spec_garbled.toml", "line 3"],
            lambda: slew.read_spec(CASES / "spec_garbled.toml"), slew.Failure)
    refused("a spec with a text value", ["spec_text_value.toml", "bond_inductance_nh is '2 nH'"],
            lambda: slew.read_spec(CASES / "spec_text_value.toml"), slew.Failure)
    refused("a missing spec", ["nowhere.toml", "cannot read"],
            lambda: slew.read_spec(CASES / "nowhere.toml"), slew.Failure)
    load = slew.read_spec(ROOT / "spec.toml")
    check(close(load.inductance, 2e-9) and close(load.bit, 2e-9), "the committed spec gives 2 nH and a 2 ns bit")
    refused("an array with swapped ports", ["array_ports.spice:2", "ports EN0 D1"],
            lambda: slew.check_array(CASES / "array_ports.spice"), slew.Failure)
    refused("a netlist without the array", ["array_absent.spice", "no .subckt asseg_array"],
            lambda: slew.check_array(CASES / "array_absent.spice"), slew.Failure)
    refused("a missing array", ["nowhere.spice", "no such file"],
            lambda: slew.check_array(CASES / "nowhere.spice"), slew.Failure)


crossings()
orders()
files()
hand_band()
inputs()
if failures:
    print(f"slew_measure: {len(failures)} failed")
    sys.exit(1)
