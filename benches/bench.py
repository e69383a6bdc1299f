import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build/extracted"
SLICES = ROOT / "build/slices"
RUNS = ROOT / "build/benches"

ROW_HEIGHT = 3.78
HIGH_PHASE = 2.0e-9
CODE_RANGE = (2, 18)

# port order that the decks wire, checked against each extracted .subckt line
PORTS = {
    "asdly": ["A", "Y", "T", "VDD", "VSS"],
    "asswd": ["A", "B", "S", "VDD", "VSS"],
    "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_nor2b_1": ["Y", "A", "B_N", "VDD", "VSS"],
    "sg13g2_dlygate4sd1_1": ["X", "A", "VDD", "VSS"],
}


@dataclass
class Corner:
    library: str
    supply: float
    temperature: int

    def describe(self):
        return f"{self.library}, {self.supply:.2f} V, {self.temperature} C"


CORNERS = {
    "typ": Corner("mos_tt", 1.2, 25),
    "slow": Corner("mos_ss", 1.08, 125),
    "fast": Corner("mos_ff", 1.32, -40),
}


@dataclass
class Arc:
    label: str
    kit_label: str
    delay: str
    kit_delay: str
    energy: str
    kit_energy: str


ARCS = [
    Arc("asswd A to S", "sg13g2_nor2b_1 B_N to Y", "swd_a", "nor_bn", "swd_a", "nor_bn"),
    Arc("asswd B to S", "sg13g2_nor2b_1 A to Y", "swd_b", "nor_a", "swd_b", "nor_a"),
    Arc("asdly A to T", "sg13g2_dlygate4sd1_1 A to X", "dly_t", "gate", "dly", "gate"),
]

AREAS = [("asswd", "sg13g2_nor2b_1"), ("asdly", "sg13g2_dlygate4sd1_1")]


class Failure(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    return Path(root)


def kit_paths():
    ngspice = pdk_root() / "ihp-sg13g2/libs.tech/ngspice"
    models = ngspice / "models/cornerMOSlv.lib"
    osdi = [ngspice / "osdi/psp103.osdi", ngspice / "osdi/psp103_nqs.osdi"]
    for path in [models, *osdi]:
        if not path.is_file():
            raise Failure(f"{path}: no such file")
    return models, osdi


def check_netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise Failure(f"{path}: no such file; write it with `signoff extract signoff/aslew.toml {cell}`")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            if words[2:] != PORTS[cell]:
                raise Failure(f"{path}: ports {' '.join(words[2:])}, the benches wire {' '.join(PORTS[cell])}")
            return
    raise Failure(f"{path}: holds no .subckt {cell}")


def write_deck(template, corner, folder):
    models, osdi = kit_paths()
    values = {
        "CORNER": corner.describe(),
        "MODELS": str(models),
        "LIBRARY": corner.library,
        "EXTRACTED": str(EXTRACTED),
        "TEMPERATURE": str(corner.temperature),
        "VDD": f"{corner.supply:g}",
        "HALF": f"{corner.supply * 0.5:g}",
        "LOW": f"{corner.supply * 0.2:g}",
        "HIGH": f"{corner.supply * 0.8:g}",
    }
    text = template.read_text()
    for cell in re.findall(r"^\.include @EXTRACTED@/(\w+)\.spice", text, re.M):
        check_netlist(cell)
    unknown = sorted(set(re.findall(r"@(\w+)@", text)) - set(values))
    if unknown:
        raise Failure(f"{template}: unknown placeholders {', '.join(unknown)}")
    deck = re.sub(r"@(\w+)@", lambda match: values[match.group(1)], text)
    names = {name: kind.lower() for name, kind in re.findall(r"^meas\s+tran\s+(\w+)\s+(\w+)", deck, re.M)}
    if not names:
        raise Failure(f"{template}: holds no measure")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # the kit's own .spiceinit follows PDK, which may name another kit
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    (folder / "deck.sp").write_text(deck)
    return names


def run_ngspice(template, corner, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise Failure("ngspice is not on the path")
    names = write_deck(template, corner, folder)
    deck = folder / "deck.sp"
    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment).returncode
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    if status != 0:
        raise Failure(f"{deck}: ngspice exited with status {status}, see {log}")
    complaints = [line.strip() for line in text.splitlines() if "failed" in line or "Error" in line]
    if complaints:
        raise Failure(f"{deck}: ngspice reports:\n  " + "\n  ".join(complaints))
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    results = {}
    for name in names:
        if name not in found:
            raise Failure(f"{deck}: measure {name} is missing from {log}")
        try:
            value = float(found[name])
        except ValueError:
            raise Failure(f"{deck}: measure {name} reads {found[name]!r}, not a number")
        if not math.isfinite(value):
            raise Failure(f"{deck}: measure {name} is {value:g}")
        # an integral may be negative, since an input edge can push charge back into VDD
        if names[name] == "trig" and value <= 0:
            raise Failure(f"{deck}: delay {name} is {value:g}, not a positive figure")
        results[name] = value
    return results, seconds


def lef_width(path, macro):
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            break
        elif inside and words and words[0] == "SIZE":
            width, height = float(words[1]), float(words[3])
            if abs(height - ROW_HEIGHT) > 1e-6:
                raise Failure(f"{path}: {macro} is {height} um high, not {ROW_HEIGHT} um")
            return width
    raise Failure(f"{path}: no SIZE for MACRO {macro}")


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def picoseconds(value):
    return f"{value * 1e12:.1f}"


def femtojoules(value):
    return f"{value * 1e15:.2f}"


def stage(name, corner):
    folder = RUNS / f"stage-{name}"
    values, seconds = run_ngspice(BENCHES / "stage_delay.sp.in", corner, folder)
    rise = (values["stage3_rise"] + values["stage4_rise"]) / 2
    fall = (values["stage3_fall"] + values["stage4_fall"]) / 2
    mean = (rise + fall) / 2
    code = math.floor(HIGH_PHASE / mean)
    within = "within" if CODE_RANGE[0] <= code <= CODE_RANGE[1] else "outside"
    rows = [
        ["stage", "output rise (ps)", "output fall (ps)"],
        ["3", picoseconds(values["stage3_rise"]), picoseconds(values["stage3_fall"])],
        ["4", picoseconds(values["stage4_rise"]), picoseconds(values["stage4_fall"])],
        ["mean of 3 and 4", picoseconds(rise), picoseconds(fall)],
    ]
    text = "\n".join([
        f"asdly stage delay at {name} ({corner.describe()})",
        "",
        table(rows),
        "",
        f"mean stage delay {picoseconds(mean)} ps",
        f"code for a {HIGH_PHASE * 1e9:.1f} ns high phase {code}, {within} {CODE_RANGE[0]} to {CODE_RANGE[1]}",
        f"edge at the input of stage 4, 20 % to 80 %, rise {picoseconds(values['line4_rise_time'])} ps,"
        f" fall {picoseconds(values['line4_fall_time'])} ps",
        f"ngspice wall time {seconds:.0f} s",
        f"deck {folder / 'deck.sp'}",
    ])
    return folder, text


def compare(name, corner):
    folder = RUNS / f"compare-{name}"
    values, seconds = run_ngspice(BENCHES / "compare.sp.in", corner, folder)

    def ratio(ours, theirs):
        if ours <= 0 or theirs <= 0:
            return "n/a"
        return f"{ours / theirs:.2f}"

    delays = [["arc", "rise (ps)", "fall (ps)", "rise ratio", "fall ratio"]]
    energies = [["arc", "rise (fJ)", "fall (fJ)", "rise ratio", "fall ratio"]]
    for arc in ARCS:
        ours = [values[f"{arc.delay}_rise"], values[f"{arc.delay}_fall"]]
        theirs = [values[f"{arc.kit_delay}_rise"], values[f"{arc.kit_delay}_fall"]]
        delays.append([arc.label, *map(picoseconds, ours), *map(ratio, ours, theirs)])
        delays.append([arc.kit_label, *map(picoseconds, theirs), "", ""])
        ours = [values[f"{arc.energy}_rise_energy"], values[f"{arc.energy}_fall_energy"]]
        theirs = [values[f"{arc.kit_energy}_rise_energy"], values[f"{arc.kit_energy}_fall_energy"]]
        energies.append([arc.label, *map(femtojoules, ours), *map(ratio, ours, theirs)])
        energies.append([arc.kit_label, *map(femtojoules, theirs), "", ""])
    delays.append(["asdly A to Y", picoseconds(values["dly_y_rise"]), picoseconds(values["dly_y_fall"]), "", ""])

    areas = [["cell", "width (um)", "area (um2)", "kit cell", "width (um)", "area (um2)", "ratio"]]
    kit_lef = pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    for cell, kit_cell in AREAS:
        ours = lef_width(SLICES / f"{cell}.lef", cell)
        theirs = lef_width(kit_lef, kit_cell)
        areas.append([cell, f"{ours:.2f}", f"{ours * ROW_HEIGHT:.3f}", kit_cell, f"{theirs:.2f}",
                      f"{theirs * ROW_HEIGHT:.3f}", ratio(ours, theirs)])

    text = "\n".join([
        f"aslew against the kit at {name} ({corner.describe()})",
        "input 60 ps from 20 % to 80 %, 4 fF on each output, ratios aslew/kit",
        "",
        "delay, 50 % to 50 %, by output edge",
        table(delays),
        "",
        "energy from VDD per output edge",
        table(energies),
        "",
        "a negative energy is charge that the input edge pushes back into VDD through its capacitance",
        "to the supply, and such a pair has no ratio",
        "",
        "area, LEF width times row height",
        table(areas),
        "",
        f"ngspice wall time {seconds:.0f} s",
        f"deck {folder / 'deck.sp'}",
    ])
    return folder, text


def main():
    parser = argparse.ArgumentParser(description="asdly stage delay and the comparison with the kit's cells")
    parser.add_argument("bench", choices=["stage", "compare"])
    parser.add_argument("--corner", choices=list(CORNERS), default="typ")
    arguments = parser.parse_args()
    run = stage if arguments.bench == "stage" else compare
    try:
        folder, text = run(arguments.corner, CORNERS[arguments.corner])
    except Failure as failure:
        sys.exit(f"bench {arguments.bench} {arguments.corner}: {failure}")
    (folder / "report.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
