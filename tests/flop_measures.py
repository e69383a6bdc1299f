import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402

CASES = ROOT / "tests/cases/flop"
RUN = ROOT / "build/tests/flop_measures"
CORNER = bench.CORNERS["typ"]
# the switched capacitor on each D source of the known-charge deck, and the way its charge flows
CAPACITORS = {"ours_low": (1e-15, 1), "kit_low": (2e-15, 1), "ours_high": (3e-15, -1), "kit_high": (4e-15, -1)}
TOLERANCE = 0.05
# the measures that the D, CLK and RN sources and the energy split added to the flop bench
NEW_MEASURES = [f"{cell}_{pin}_{edge}_charge" for cell in ("ours", "kit") for pin in bench.FLOP_PINS
                for edge in ("rise", "fall")]
NEW_MEASURES += [f"{cell}_{state}_input_energy" for cell in ("ours", "kit") for state in ("toggle", "still")]
NEW_MEASURES += [f"{cell}_{level}_d_charge" for cell in ("ours", "kit") for level in bench.D_STILL]

failures = []


def check(condition, message):
    print(f"flop_measures: {message}: {'ok' if condition else 'FAIL'}")
    if not condition:
        failures.append(message)


def refused(name, expected, action):
    try:
        action()
    except bench.Failure as failure:
        check(all(text in str(failure) for text in expected), f"{name} refused with {str(failure)!r}")
        return
    check(False, f"{name} accepted")


def flop_names():
    text = (bench.BENCHES / "flop.sp.in").read_text()
    return bench.deck_measures(text.replace("@D_CHARGE_MEASURES@", bench.d_charge_measures()))


def charge_logs():
    deck = CASES / "d_charge.sp.in"
    names = bench.deck_measures(deck.read_text().replace("@D_CHARGE_MEASURES@", bench.d_charge_measures()))
    good = bench.d_charges(bench.read_log(deck, CASES / "d_charge_good.out", names))
    check(abs(good["ours_low_d_charge"] - 4.79584e-15 / bench.FLOP_CYCLES) < 1e-21,
          "net charge of a good log is its integral over the cycles")
    refused("net charge, measure missing", [str(deck), "kit_high_d_charge is missing"],
            lambda: bench.read_log(deck, CASES / "d_charge_missing.out", names))
    refused("net charge, measure garbled", [str(deck), "ours_low_d_charge reads '4.79S84e-15'"],
            lambda: bench.read_log(deck, CASES / "d_charge_garbled.out", names))
    refused("net charge, measure twice", [str(deck), "ours_low_d_charge appears twice"],
            lambda: bench.read_log(deck, CASES / "d_charge_twice.out", names))
    refused("net charge, measure failed", [str(deck), "ngspice reports", "failed!"],
            lambda: bench.read_log(deck, CASES / "d_charge_failed.out", names))
    refused("net charge, log missing", [str(deck), "cannot read"],
            lambda: bench.read_log(deck, CASES / "nowhere.out", names))


def flop_logs():
    deck = bench.BENCHES / "flop.sp.in"
    names = flop_names()
    good_log = CASES / "flop_measures.out"
    values = bench.read_log(deck, good_log, names)
    capacitance = bench.pin_capacitance(values, "ours", "d", CORNER.supply, deck)
    check(abs(capacitance - (9.07391e-15 + 9.07595e-15) / 2 / CORNER.supply) < 1e-21,
          "D capacitance is the mean charge of both edges over the supply")
    swapped = dict(values, ours_d_rise_charge=-values["ours_d_rise_charge"])
    refused("a rising edge that gives charge back", [str(deck), "asdff D", "not both positive"],
            lambda: bench.pin_capacitance(swapped, "ours", "d", CORNER.supply, deck))
    lines = good_log.read_text().splitlines()
    RUN.mkdir(parents=True, exist_ok=True)
    for name in NEW_MEASURES:
        if name not in names:
            check(False, f"flop.sp.in measures {name}")
            continue
        kept = [line for line in lines if line.split()[0].split("=")[0] != name]
        check(len(kept) == len(lines) - 1, f"{good_log} holds {name} once")
        missing = RUN / f"{name}_missing.out"
        missing.write_text("\n".join(kept) + "\n")
        refused(f"{name} missing", [str(deck), f"{name} is missing"], lambda: bench.read_log(deck, missing, names))
        garbled = RUN / f"{name}_garbled.out"
        garbled.write_text("\n".join(kept + [f"{name} = 1.0e-15.0"]) + "\n")
        refused(f"{name} garbled", [str(deck), f"{name} reads '1.0e-15.0'"], lambda: bench.read_log(deck, garbled, names))


def known_charge():
    folder = RUN / "known"
    if folder.exists():
        shutil.rmtree(folder)
    values, _ = bench.run_ngspice(CASES / "d_charge.sp.in", CORNER, folder,
                                  extra={"D_CHARGE_MEASURES": bench.d_charge_measures()})
    charges = bench.d_charges(values)
    for key, (capacitance, direction) in CAPACITORS.items():
        expected = direction * capacitance * CORNER.supply
        found = charges[f"{key}_d_charge"]
        check(abs(found - expected) <= TOLERANCE * abs(expected),
              f"{key}: {found * 1e15:.3f} fC per cycle against {expected * 1e15:.3f} fC within {TOLERANCE:.0%}")


def main():
    try:
        charge_logs()
        flop_logs()
        known_charge()
    except bench.Failure as failure:
        sys.exit(f"flop_measures: {failure}")
    if failures:
        sys.exit(f"flop_measures: {len(failures)} checks failed")


if __name__ == "__main__":
    main()
