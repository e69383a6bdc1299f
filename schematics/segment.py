import argparse
import math
import re
import sys
import tomllib
from pathlib import Path


def fail(message):
    print(f"segment.py: {message}", file=sys.stderr)
    sys.exit(1)


def micrometres(value):
    return f"{value:g}u"


def main():
    parser = argparse.ArgumentParser(description="the schematic of asseg_w<N> from schematics/asseg.sch")
    parser.add_argument("cell")
    parser.add_argument("folder")
    parser.add_argument("--spec", default=str(Path(__file__).resolve().parent.parent / "spec.toml"))
    args = parser.parse_args()

    match = re.fullmatch(r"asseg_w([0-9]+)", args.cell)
    if not match:
        fail(f"{args.cell} is not asseg_w<N>")
    fingers = int(match.group(1))
    try:
        with open(args.spec, "rb") as f:
            spec = tomllib.load(f)
        beta = float(spec["driver"]["beta"])
        unit = float(spec["segment"]["unit_width"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        fail(f"{args.spec}: cannot read driver.beta and segment.unit_width ({e})")
    if fingers < 2 or fingers % 2:
        fail(f"{args.cell}: the weight must be even and at least 2")

    # predriver fingers are half the unit's width, one pair for every two output fingers
    values = {
        "fingers": str(fingers),
        "half": str(fingers // 2),
        "inverters": str(math.ceil(fingers / 8)),
        "wn": micrometres(unit),
        "wp": micrometres(unit * beta),
        "wn_half": micrometres(unit / 2),
        "wp_half": micrometres(unit * beta / 2),
    }
    here = Path(__file__).resolve().parent
    text = (here / "asseg.sch").read_text()
    rendered = re.sub(r"@([a-z_]+)@", lambda m: values[m.group(1)] if m.group(1) in values else fail(f"unknown token {m.group(0)}"), text)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, body in ((".sch", rendered), (".sym", (here / "asseg.sym").read_text())):
        target = folder / (args.cell + suffix)
        temporary = target.with_suffix(suffix + ".part")
        temporary.write_text(body)
        temporary.replace(target)


main()
