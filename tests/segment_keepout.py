import argparse
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_rows  # noqa: E402
from kit_rows import Deck, Failure, copy_cell, db, kit_paths, placement, read_layout, read_report, show, write_layout  # noqa: E402

TOP = "segment_keepout"
ROW_HEIGHT = kit_rows.ROW_HEIGHT


# Core rows meet the block on every side: columns of the filler slice beside its left and right sides,
# in both flips, and a row above and below whose VSS rail lies on the block's. Each neighbour brings its
# VDD well as close as the template lets it.
def build(layout, block, filler, filler_width, into):
    top = layout.create_cell(TOP)
    box = block.bbox()
    width = box.right
    rows = round((box.top + box.bottom) / ROW_HEIGHT)
    top.insert(db.CellInstArray(block.cell_index(), db.Trans(0, 0)))
    for row in range(rows):
        for x in (-filler_width + into, width - into):
            top.insert(db.CellInstArray(filler.cell_index(), placement(x, row, row % 2 == 1, False, filler_width)))
    for x in range(-filler_width, width + filler_width, filler_width):
        top.insert(db.CellInstArray(filler.cell_index(), placement(x, -1, True, False, filler_width)))
        top.insert(db.CellInstArray(filler.cell_index(), placement(x, rows, False, False, filler_width)))
    return top, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("block", help="an asseg_w<N>.gds")
    parser.add_argument("filler", help="asdcap2.gds")
    parser.add_argument("--into", type=int, default=0, help="nm by which the side columns overlap the block")
    arguments = parser.parse_args()
    _, main_deck, _ = kit_paths()
    klayout = shutil.which("klayout")
    if klayout is None:
        raise Failure("klayout is not on PATH")
    block_path, filler_path = Path(arguments.block), Path(arguments.filler)
    layout = db.Layout()
    layout.dbu = 0.001
    block = copy_cell(layout, read_layout(block_path), block_path, block_path.stem)
    filler = copy_cell(layout, read_layout(filler_path), filler_path, filler_path.stem)
    filler_width = kit_rows.width(layout, filler, filler_path)
    _, rows = build(layout, block, filler, filler_width, arguments.into)
    output = Path(arguments.output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    gds = output / f"{TOP}.gds"
    write_layout(layout, gds)
    print(f"segment_keepout: {block.name}, {rows} rows, between filler rows on every side, in {gds}")
    kit_rows.TOP = TOP
    deck = Deck(klayout, main_deck, gds, output, "main", ["run_mode=deep", "no_recommended=false"])
    report = deck.finish()
    violations = read_report(report, TOP)
    show(report, violations)
    return len(violations)


if __name__ == "__main__":
    try:
        sys.exit(1 if main() else 0)
    except Failure as failure:
        print(f"segment_keepout: {failure}", file=sys.stderr)
        sys.exit(2)
