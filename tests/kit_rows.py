import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("kit_rows: the klayout Python module is missing; set PYTHON_EXE to a Python that has it")

TOP = "kit_rows"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_fill_1"]
KIT_SITE = 480
ROW_HEIGHT = 3780
KIT_MARGIN = 2000
STACK_GAP = 6000
BOUNDARY = (189, 4)
ORIENTATIONS = ["R0", "MX"]


class Failure(Exception):
    pass


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    library = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    main_deck = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    maximal_deck = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
    for path in (library, main_deck, maximal_deck):
        if not path.is_file():
            raise Failure(f"{path}: no such file")
    return library, main_deck, maximal_deck


def read_layout(path):
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"{path}: cannot read: {error}")
    return layout


def copy_cell(layout, source, path, name):
    cell = source.cell(name)
    if cell is None:
        raise Failure(f"{path}: holds no cell {name}")
    if abs(source.dbu - layout.dbu) > 1e-9:
        raise Failure(f"{path}: database unit {source.dbu} um differs from the kit's {layout.dbu} um")
    if layout.cell(name) is not None:
        raise Failure(f"{path}: cell {name} is already taken")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def width(layout, cell, path):
    index = layout.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(index) if index is not None else db.Box()
    if box.empty():
        raise Failure(f"{path}: cell {cell.name} has no placement boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if box.left != 0 or box.bottom != 0 or box.top != ROW_HEIGHT:
        raise Failure(f"{path}: cell {cell.name} has its boundary at {box}, not from the origin and {ROW_HEIGHT} high")
    return box.width()


# a flipped row swaps its rails, and a mirrored cell is flipped left to right in place
def placement(x, row, flipped, mirrored, size):
    y = row * ROW_HEIGHT
    if flipped and mirrored:
        return db.Trans(db.Trans.R180, x + size, y + ROW_HEIGHT)
    if flipped:
        return db.Trans(db.Trans.M0, x, y + ROW_HEIGHT)
    if mirrored:
        return db.Trans(db.Trans.M90, x + size, y)
    return db.Trans(db.Trans.R0, x, y)


def kit_row(stack, kit, row, flipped, sites, first):
    placed = 0
    turn = first
    while placed < sites:
        name = KIT_CELLS[turn % len(KIT_CELLS)]
        cell, size = kit[name]
        if placed + size // KIT_SITE > sites:
            cell, size = kit["sg13g2_fill_1"]
        else:
            turn += 1
        stack.insert(db.CellInstArray(cell.cell_index(), placement(placed * KIT_SITE, row, flipped, False, size)))
        placed += size // KIT_SITE


def build(layout, kit, slices, tap):
    top = layout.create_cell(TOP)
    y = 0
    for name, (cell, size) in slices.items():
        for orientation in ORIENTATIONS:
            stack_name = f"{name}_{orientation}"
            if layout.cell(stack_name) is not None:
                raise Failure(f"stack {stack_name} clashes with a cell of that name")
            stack = layout.create_cell(stack_name)
            middle = orientation == "MX"

            tap_cell, tap_size = slices[tap]
            row = [(tap_cell, tap_size, False), (cell, size, False), (cell, size, True), (tap_cell, tap_size, False)]
            x = KIT_MARGIN
            for part, part_size, mirrored in row:
                stack.insert(db.CellInstArray(part.cell_index(), placement(x, 1, middle, mirrored, part_size)))
                x += part_size

            # every kit row counts its sites from the stack's origin
            sites = -(-(x + KIT_MARGIN) // KIT_SITE)
            kit_row(stack, kit, 0, not middle, sites, 0)
            kit_row(stack, kit, 2, not middle, sites, 2)

            box = stack.bbox()
            top.insert(db.CellInstArray(stack.cell_index(), db.Trans(0, y - box.bottom)))
            y += box.height() + STACK_GAP
    return top


def write_layout(layout, path):
    partial = path.with_name(path.name + ".partial")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    os.replace(partial, path)


class Deck:
    def __init__(self, klayout, deck, layout, output, name, settings):
        self.deck = deck
        self.report = output / f"{name}.lyrdb"
        self.log = output / f"{name}.log"
        self.partial_report = output / f"{name}.lyrdb.partial"
        self.partial_log = output / f"{name}.log.partial"
        for path in (self.report, self.log, self.partial_report, self.partial_log):
            path.unlink(missing_ok=True)
        command = [klayout, "-b", "-r", str(deck), "-rd", f"input={layout}", "-rd", f"report={self.partial_report}",
                   "-rd", f"topcell={TOP}", "-rd", "threads=1", "-rd", "log=/dev/null"]
        for setting in settings:
            command += ["-rd", setting]
        with open(self.partial_log, "w") as stream:
            self.process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)

    def finish(self):
        status = self.process.wait()
        os.replace(self.partial_log, self.log)
        if status != 0:
            raise Failure(f"{self.deck} exited with status {status}, see {self.log}")
        # klayout exits with status 0 when the report cannot be saved
        with open(self.log, errors="replace") as stream:
            errors = [line.strip() for line in stream if line.startswith("ERROR")]
        if errors:
            raise Failure(f"{self.deck} reported {errors[0]}, see {self.log}")
        if not self.partial_report.is_file():
            raise Failure(f"{self.deck} wrote no report {self.partial_report}, see {self.log}")
        os.replace(self.partial_report, self.report)
        return self.report


def read_report(path, top=None):
    if not path.is_file():
        raise Failure(f"{path}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Failure(f"{path}: cannot parse the report: {error}")
    if root.tag != "report-database":
        raise Failure(f"{path}: the root element is {root.tag}, not report-database")
    if top is not None and root.findtext("top-cell") != top:
        raise Failure(f"{path}: the report is for top cell {root.findtext('top-cell')!r}, not {top}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise Failure(f"{path}: the report has no categories or no items section")

    descriptions = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name is None:
            raise Failure(f"{path}: a category has no name")
        descriptions[name.strip("'")] = (category.findtext("description") or "").strip()
    if top is not None and not descriptions:
        raise Failure(f"{path}: the report names no rules, so the deck checked nothing")

    violations = []
    for number, item in enumerate(items, 1):
        rule = item.findtext("category")
        cell = item.findtext("cell")
        values = [value.text for value in item.iterfind("values/value")]
        if item.tag != "item" or rule is None or cell is None or not values or None in values:
            raise Failure(f"{path}: item {number} lacks a rule, a cell or a location")
        rule = rule.strip("'")
        violations.append((rule, cell, descriptions.get(rule, ""), values))
    return violations


def show(path, violations):
    for rule, cell, description, values in violations:
        for value in values:
            print(f"  {rule:<10} {cell:<16} {value}")
        if description:
            print(f"  {'':<10} {'':<16} {description}")
    print(f"kit_rows: {path}: {len(violations)} violation(s)")


def check(arguments):
    if not arguments.output or not arguments.slices or not arguments.tap:
        raise Failure("give an output folder, the slice GDS files and --tap NAME")
    library, main_deck, maximal_deck = kit_paths()
    klayout = shutil.which("klayout")
    if klayout is None:
        raise Failure("klayout is not on PATH")

    kit_layout = read_layout(library)
    layout = db.Layout()
    layout.dbu = kit_layout.dbu
    kit = {}
    for name in KIT_CELLS:
        cell = copy_cell(layout, kit_layout, library, name)
        kit[name] = (cell, width(layout, cell, library))
        if kit[name][1] % KIT_SITE:
            raise Failure(f"{library}: {name} is not a whole number of {KIT_SITE} nm sites wide")

    slices = {}
    for path in map(Path, arguments.slices):
        if path.stem in slices:
            raise Failure(f"{path}: {path.stem} is given twice")
        cell = copy_cell(layout, read_layout(path), path, path.stem)
        slices[path.stem] = (cell, width(layout, cell, path))
    if arguments.tap not in slices:
        raise Failure(f"the tap cell {arguments.tap} is not among the slice GDS files")

    # the decks take a relative report path as relative to the layout's folder
    output = Path(arguments.output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    build(layout, kit, slices, arguments.tap)
    gds = output / f"{TOP}.gds"
    write_layout(layout, gds)
    print(f"kit_rows: {len(slices) * len(ORIENTATIONS)} stacks in {gds}")
    print("kit_rows: density and antenna rules are not checked here, as they judge a whole chip")

    # the maximal deck runs flat as in the sign-off, since deep mode takes it four times as long
    decks = [
        Deck(klayout, main_deck, gds, output, "main", ["run_mode=deep", "no_recommended=false"]),
        Deck(klayout, maximal_deck, gds, output, "maximal", ["run_mode=flat", "no_recommended=false"]),
    ]
    try:
        reports = [deck.finish() for deck in decks]
    finally:
        for deck in decks:
            if deck.process.poll() is None:
                deck.process.kill()
                deck.process.wait()
    total = 0
    for report in reports:
        violations = read_report(report, TOP)
        show(report, violations)
        total += len(violations)
    return total


def main():
    parser = argparse.ArgumentParser(
        description="Checks slices in rows beside full rows of the kit's standard cells with the kit's DRC decks.")
    parser.add_argument("output", nargs="?", help="folder for the layout, the reports and the logs")
    parser.add_argument("slices", nargs="*", help="slice GDS files, each holding the cell of its stem name")
    parser.add_argument("--tap", help="the tap cell, one of the slices")
    parser.add_argument("--read-report", metavar="FILE", help="only read a .lyrdb report and list its items")
    arguments = parser.parse_args()
    try:
        if arguments.read_report:
            path = Path(arguments.read_report)
            violations = read_report(path)
            show(path, violations)
            total = len(violations)
        else:
            total = check(arguments)
    except Failure as failure:
        print(f"kit_rows: {failure}", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
