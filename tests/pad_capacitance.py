import os
import re
import sys
from pathlib import Path

from char_input_capacitance import (CARDS, EPSILON_0, card_parameters, card_value, corner_parameters, judge,
                                    spice_number, subcircuit, kit_device)
from hand_check import Failure, run
from pin_capacitance import junction_capacitances, netlist_terms

# LOV as the cards write it, shorter in an extracted netlist, whose instances set pre_layout=0
NUMBER = r"(\d+\.?\d*(?:e[+-]?\d+)?)"
OVERLAP = re.compile(r"'\s*" + NUMBER + r"\s*-\s*\(\s*\(\s*1\s*-\s*pre_layout\s*\)\s*\*\s*" + NUMBER + r"\s*\)\s*'", re.I)


def overlap_per_width(models, pre_layout):
    """The gate to drain overlap capacitance per metre of width, from the PSP cards' LOV and TOXOVO."""
    corner = corner_parameters(models / "cornerMOSlv.lib")
    cards = models / "sg13g2_moslv_parm.lib"
    result = {}
    for device, card in CARDS.items():
        number, parameters = card_parameters(cards, card)
        where = f"{cards}:{number}: {card}"
        for key in ("lov", "toxovo", "epsroxo"):
            if key not in parameters:
                raise Failure(f"{where} has no {key}")
        match = OVERLAP.fullmatch(parameters["lov"])
        if not match:
            raise Failure(f"{where}: cannot read lov {parameters['lov']}")
        length = spice_number(match.group(1), where) - (1 - pre_layout) * spice_number(match.group(2), where)
        thickness = card_value(parameters["toxovo"], corner, f"{where} toxovo")
        permittivity = card_value(parameters["epsroxo"], corner, f"{where} epsroxo")
        if not 1e-9 < length < 1e-7 or not 1e-9 < thickness < 1e-8:
            raise Failure(f"{where}: lov {length:g} m and toxovo {thickness:g} m are not an overlap under thin oxide")
        result[device] = permittivity * EPSILON_0 * length / thickness
    return result


def off_overlaps(path, cell, pin):
    """The width of each kit device whose drain or source, but not gate, lies on the pin, and pre_layout."""
    widths = {name: 0.0 for name in CARDS}
    layouts = set()
    for number, words in subcircuit(path, cell, pin):
        where = f"{path}:{number}"
        if words[0][0].lower() != "x":
            continue
        device = kit_device(words, where, CARDS)
        if device is None:
            continue
        model, (drain, gate, source), parameters = device
        if gate == pin or pin not in (drain, source):
            continue
        multiplier = spice_number(parameters.get("m", "1"), where)
        widths[model] += spice_number(parameters["w"], where) * multiplier * ((drain == pin) + (source == pin))
        layouts.add(spice_number(parameters.get("pre_layout", "1"), where))
    if len(layouts) != 1:
        raise Failure(f"{path}: the devices on {pin} in {cell} mix pre_layout values {sorted(layouts)}")
    return widths, layouts.pop()


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: pad_capacitance.py LIBERTY NETLIST CELL PIN")
    liberty_path, netlist_path, cell, pin = sys.argv[1:]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models"

    junctions = junction_capacitances(models)
    areas, diffusions, wiring = netlist_terms(netlist_path, cell, pin)
    if any(areas.values()):
        raise Failure(f"{netlist_path}: a gate of {cell} lies on {pin}, which this check takes as a drain only")
    widths, pre_layout = off_overlaps(netlist_path, cell, pin)
    per_width = overlap_per_width(models, pre_layout)
    hand = wiring
    junction_total = 0.0
    for device in CARDS:
        card = junctions[device]
        for area, perimeter, width, multiplier, where in diffusions[device]:
            junction_total += (card["cjorbot"] * area + card["cjorsti"] * max(perimeter - width, 0.0)
                               + card["cjorgat"] * width) * multiplier
        overlap = per_width[device] * widths[device]
        hand += overlap
        print(f"{device}: {widths[device] * 1e6:.2f} um of gate edge on {pin} at {per_width[device] * 1e9:.4f} fF/um "
              f"of overlap, {overlap * 1e15:.3f} fF")
    hand += junction_total
    print(f"junctions on {pin}: {junction_total * 1e15:.3f} fF at zero bias")
    print(f"wiring on {pin}: {wiring * 1e15:.3f} fF")
    print(f"hand value: {hand * 1e15:.3f} fF, of which junctions and wiring {(junction_total + wiring) * 1e15:.3f} fF")
    return judge(liberty_path, cell, pin, hand, "pad_capacitance")


if __name__ == "__main__":
    run(main, "pad_capacitance")
