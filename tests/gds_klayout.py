import json
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("gds_klayout: the klayout Python module is missing; set PYTHON_EXE to a Python that has it")


def expected_shapes(cell):
    shapes = {}
    for boundary in cell["boundaries"]:
        polygon = db.Polygon([db.Point(x, y) for x, y in boundary["points"]])
        shapes.setdefault((boundary["layer"], boundary["datatype"]), []).append(f"polygon {polygon}")
    for text in cell["texts"]:
        x, y = text["at"]
        shapes.setdefault((text["layer"], text["texttype"]), []).append(f"text {text['text']!r} at {x},{y}")
    return shapes


def found_shapes(layout, cell):
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                disp = shape.text.trans.disp
                entry = f"text {shape.text_string!r} at {disp.x},{disp.y}"
            elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                entry = f"polygon {shape.polygon}"
            else:
                entry = f"unexpected shape {shape}"
            shapes.setdefault((info.layer, info.datatype), []).append(entry)
    return shapes


def expected_references(cell):
    result = []
    for reference in cell["references"]:
        x, y = reference["at"]
        result.append(f"{reference['cell']} at {x},{y} mirror {bool(reference['reflect_x'])} angle {reference['angle']:g}")
    return sorted(result)


def found_references(cell):
    result = []
    for instance in cell.each_inst():
        if instance.is_regular_array():
            result.append(f"array of {instance.cell.name}")
            continue
        trans = instance.cplx_trans
        result.append(f"{instance.cell.name} at {trans.disp.x},{trans.disp.y} mirror {trans.is_mirror()} "
                      f"angle {trans.angle:g}" + ("" if trans.mag == 1 else f" magnification {trans.mag:g}"))
    return sorted(result)


def compare(layout, expected):
    problems = []
    dbu = expected["database_unit"] * 1e6
    if abs(layout.dbu - dbu) > 1e-9 * dbu:
        problems.append(f"database unit {layout.dbu} um, expected {dbu} um")

    names = [cell["name"] for cell in expected["cells"]]
    found = [cell.name for cell in layout.each_cell()]
    if sorted(names) != sorted(found):
        problems.append(f"cells {sorted(found)}, expected {sorted(names)}")

    for cell in expected["cells"]:
        layout_cell = layout.cell(cell["name"])
        if layout_cell is None:
            continue
        want = expected_shapes(cell)
        have = found_shapes(layout, layout_cell)
        for layer in sorted(set(want) | set(have)):
            if sorted(want.get(layer, [])) != sorted(have.get(layer, [])):
                problems.append(f"cell {cell['name']} layer {layer[0]}/{layer[1]}: "
                                f"expected {sorted(want.get(layer, []))}, found {sorted(have.get(layer, []))}")
        if expected_references(cell) != found_references(layout_cell):
            problems.append(f"cell {cell['name']} references: expected {expected_references(cell)}, "
                            f"found {found_references(layout_cell)}")
    return problems


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gds_klayout.py BUILD_FOLDER")
    folder = Path(sys.argv[1])
    gds_path = folder / "gds_readback.gds"
    json_path = folder / "gds_readback.json"
    for path in (gds_path, json_path):
        if not path.is_file():
            sys.exit(f"gds_klayout: {path} is missing")

    expected = json.loads(json_path.read_text())
    layout = db.Layout()
    layout.read(str(gds_path))
    problems = compare(layout, expected)
    for problem in problems:
        print(f"gds_klayout: {gds_path}: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)
    shapes = sum(len(cell["boundaries"]) + len(cell["texts"]) for cell in expected["cells"])
    print(f"gds_klayout: {gds_path} matches {json_path.name} ({len(expected['cells'])} cells, {shapes} shapes)")


if __name__ == "__main__":
    main()
