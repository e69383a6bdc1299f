import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent


def fail(message):
    print(f"segment_array.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="the four segments of one driver stacked in their pad column, flat")
    parser.add_argument("--blocks", required=True, help="the folder of asseg_w<N>.gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--spec", default=str(ROOT / "spec.toml"))
    args = parser.parse_args()

    try:
        with open(args.spec, "rb") as f:
            weights = tomllib.load(f)["segment"]["weights"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        fail(f"{args.spec}: cannot read segment.weights ({e})")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("asseg_array")
    cells = []
    for weight in weights:
        path = Path(args.blocks) / f"asseg_w{weight}.gds"
        if not path.is_file():
            fail(f"no {path}")
        part = db.Layout()
        part.read(str(path))
        source = part.cell(f"asseg_w{weight}")
        if source is None:
            fail(f"{path} holds no cell asseg_w{weight}")
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        cells.append(target)

    # The segments stand on each other in the order of spec.toml, aligned on their right sides, where
    # each has its PAD trunk and its VDDD and VSSD joins. Labels are made again for the flat array: D and
    # EN by the segment's index, and the shared nets from the lowest segment.
    width = max(c.bbox().right for c in cells)
    labels = []
    y = 0
    for index, cell in enumerate(cells):
        dx = width - cell.bbox().right
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, y)))
        for name in ("Metal1.text", "Metal2.text", "Metal3.text", "Metal4.text"):
            for text in cell.shapes(layout.layer(*layer_of(name))).each():
                if not text.is_text():
                    continue
                net = text.text_string
                if name == "Metal2.text":
                    labels.append((f"{net}{index}", name, text.text_pos.x + dx, text.text_pos.y + y))
                elif index == 0:
                    labels.append((net, name, text.text_pos.x + dx, text.text_pos.y + y))
        # the rails reach half their width past a block's edges
        y += round(cell.bbox().height() / 3780) * 3780
    top.flatten(True)
    for name in ("Metal1.text", "Metal2.text", "Metal3.text", "Metal4.text"):
        top.shapes(layout.layer(*layer_of(name))).clear()
    for net, name, x, y_label in labels:
        top.shapes(layout.layer(*layer_of(name))).insert(db.Text(net, x, y_label))

    temporary = Path(args.output).with_suffix(".part.gds")
    layout.write(str(temporary))
    temporary.replace(args.output)


LAYERS = {}


def layer_of(name):
    return LAYERS[name]


def load_layers():
    import os
    import re
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = lyp.read_text()
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        n = re.search(r"<name>([^<]+)</name>", block)
        s = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if n and s:
            LAYERS[n.group(1)] = (int(s.group(1)), int(s.group(2)))


load_layers()
main()
