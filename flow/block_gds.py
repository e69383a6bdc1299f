import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

TOP = "block"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"
LABEL = 25


def fail(message):
    sys.exit(f"block_gds: {message}")


def main():
    parser = argparse.ArgumentParser(description="Streams the routed block with the slices' own layouts.")
    parser.add_argument("--def", dest="routed", type=Path, required=True)
    parser.add_argument("--slices", type=Path, required=True, help="folder of the slices' GDS and LEF files")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    slices = sorted(arguments.slices.glob("*.gds"))
    if not slices:
        fail(f"{arguments.slices} holds no GDS")

    # routing from the DEF
    # KLayout takes relative LEF paths from the DEF's folder, so every path is made absolute.
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(LAYER_MAP)
    config.lef_files = [str(TECH_LEF)] + [str(path.resolve()) for path in sorted(arguments.slices.glob("*.lef"))]
    config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(str(arguments.routed), options)
    if not layout.has_cell(TOP):
        fail(f"{arguments.routed} has no design {TOP}")

    # slices as drawn
    # The LEF abstracts are emptied, and reading the GDS into the same layout fills
    # the cells of the same name.
    names = {path.stem for path in slices}
    used = {layout.cell(index).name for index in layout.cell(TOP).called_cells()}
    for name in used - names:
        if not name.startswith("VIA_"):
            fail(f"{TOP} places {name}, which has no GDS in {arguments.slices}")
    for name in used & names:
        layout.cell(name).clear()
    for path in slices:
        layout.read(str(path))
    for name in used & names:
        if layout.cell(name).is_empty():
            fail(f"{name} is empty after reading its GDS")

    # pin labels
    text = arguments.routed.read_text()
    pins = set(re.findall(r"^\s*- \S+ \+ NET (\S+)", text.split("END PINS")[0].split("\nPINS ")[-1], re.M))
    top = layout.cell(TOP)
    labels = {shape.text_string for index in layout.layer_indexes() if layout.get_info(index).datatype == LABEL
              for shape in top.shapes(index).each() if shape.is_text()}
    if missing := pins - labels:
        fail(f"pins without a label: {' '.join(sorted(missing))}")

    # one top cell
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(TOP).copy_tree(top)
    if len(result.top_cells()) != 1:
        fail(f"more than one top cell: {' '.join(cell.name for cell in result.top_cells())}")

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.out.with_name(arguments.out.name + ".partial")
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.gds2_write_timestamps = False
    result.write(str(partial), save)
    partial.replace(arguments.out)
    print(f"block_gds: {arguments.out} with {len(pins)} labelled pins and cells {' '.join(sorted(used & names))}")


main()
