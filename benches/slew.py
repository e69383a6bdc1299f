import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import slew_measure  # noqa: E402

ROOT = bench.ROOT
TEMPLATE = bench.BENCHES / "slew.sp.in"
RESISTANCE_TEMPLATE = bench.BENCHES / "slew_resistance.sp.in"
SPEC = ROOT / "spec.toml"
ARRAY = ROOT / "build/extracted/asseg_array.spice"
RUNS = ROOT / "build/benches"

ARRAY_PORTS = ["D0", "D1", "D2", "D3", "EN0", "EN1", "EN2", "EN3", "PAD", "VDDD", "VSSD", "VSS"]
SEGMENTS = 4
# the kit's sections of cornerMOSlv.lib and cornerMOShv.lib, cornerDIO.lib and cornerRES.lib
SECTIONS = {
    "typ": ("mos_tt", "dio_tt", "res_typ"),
    "slow": ("mos_ss", "dio_ss", "res_wcs"),
}
IOVDD = 3.3
FIRST_EDGE = 1e-9
DATA_RAMP = 100e-12
BITS = 4
# Against 2 ps, a 5 ps step gave the same 20 % to 80 % times, delays and overshoots within 0.05 ps
# and 0.1 mV, the wire voltages within 1 mV and the quiet ripple up to 4 % higher, in two thirds of
# the time.
STEP = 5e-12
# The hand check runs one setting twice more, once with the driver and once with resistors in its
# place, each the mean of the driver's on-resistance at the start of an edge and at half supply,
# both with the VDDD and VSSD wires shortened to HELD_INDUCTANCE, since the droop of VDDD and the
# bounce of VSSD slow the transistors more than the resistors. A large decoupling capacitor would
# hold VDDD too, but with 10 nF at a 2 ps step or 1 nF at 1 ps ngspice's time step collapsed in the
# first picosecond. The band holds the ratio of the driver's 20 % to 80 % time to the resistors'.
HAND_CODE = 3
HELD_INDUCTANCE = 1e-15
HAND_BAND = (0.8, 1.25)
# the resistor driver switches over this fraction of D's swing around its 50 % point
SWITCH_BAND = 0.02
SPEC_KEYS = {
    "load": ["bond_inductance_nh", "bond_resistance_ohm", "board_capacitance_pf", "data_rate_mbps"],
    "segment": ["vddd_decoupling_pf", "vdd_decoupling_pf"],
}

Failure = bench.Failure


@dataclass
class Load:
    inductance: float
    resistance: float
    capacitance: float
    bit: float
    vddd_decoupling: float
    vdd_decoupling: float


@dataclass
class Run:
    label: str
    folder: Path
    seconds: float
    edges: dict


def read_spec(path=SPEC):
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
    except OSError as error:
        raise Failure(f"{path}: cannot read: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path}: {error}")
    values = {}
    for table, keys in SPEC_KEYS.items():
        section = spec.get(table)
        if not isinstance(section, dict):
            raise Failure(f"{path}: no table [{table}]")
        for key in keys:
            value = section.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise Failure(f"{path}: [{table}] {key} is {'missing' if value is None else repr(value)}, "
                              "not a number")
            if not value > 0 or not math.isfinite(value):
                raise Failure(f"{path}: [{table}] {key} = {value} is not a positive number")
            values[key] = float(value)
    return Load(values["bond_inductance_nh"] * 1e-9, values["bond_resistance_ohm"],
                values["board_capacitance_pf"] * 1e-12, 1 / (values["data_rate_mbps"] * 1e6),
                values["vddd_decoupling_pf"] * 1e-12, values["vdd_decoupling_pf"] * 1e-12)


def kit_files():
    root = bench.pdk_root() / "ihp-sg13g2"
    models = root / "libs.tech/ngspice/models"
    osdi = root / "libs.tech/ngspice/osdi"
    files = {
        "MOS_LV": models / "cornerMOSlv.lib",
        "MOS_HV": models / "cornerMOShv.lib",
        "DIODES": models / "cornerDIO.lib",
        "RESISTORS": models / "cornerRES.lib",
        "PAD": root / "libs.ref/sg13g2_io/spice/sg13g2_io.spi",
    }
    # the rppd of the pad's secondary protection is an r3_cmc model
    compiled = [osdi / "psp103.osdi", osdi / "psp103_nqs.osdi", osdi / "r3_cmc.osdi"]
    for path in [*files.values(), *compiled]:
        if not path.is_file():
            raise Failure(f"{path}: no such file")
    return files, compiled


def check_array(path):
    if not path.is_file():
        hint = ""
        if path.resolve() == ARRAY.resolve():
            hint = "; write it with `signoff extract signoff/asseg_array.toml asseg_array`"
        raise Failure(f"{path}: no such file{hint}")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "asseg_array":
            if [word.upper() for word in words[2:]] != ARRAY_PORTS:
                raise Failure(f"{path}:{number}: ports {' '.join(words[2:])}, the bench wires "
                              f"{' '.join(ARRAY_PORTS)}")
            return
    raise Failure(f"{path}: holds no .subckt asseg_array")


def data_points(supply, bit):
    points = [(0.0, 0.0)]
    level = 0.0
    for index in range(BITS):
        centre = FIRST_EDGE + index * bit
        points.append((centre - DATA_RAMP / 2, level))
        level = supply - level
        points.append((centre + DATA_RAMP / 2, level))
    return " ".join(f"{moment:.4g} {value:g}" for moment, value in points)


def setting_name(code):
    return "default segment alone" if code == 0 else f"segments 0 to {code}"


def array_driver(netlist):
    return "\n".join([
        f".include {netlist.resolve()}",
        "* asseg_array D0 D1 D2 D3 EN0 EN1 EN2 EN3 PAD VDDD VSSD VSS, every D from the one data source",
        "xarray d d d d en0 en1 en2 en3 pad vddd vssd vss asseg_array",
    ])


def resistor_driver(supply, pull_up, pull_down):
    # the conductance follows D over a narrow band around its 50 % point
    on = f"min(max((v(d)-{supply / 2:g})/{SWITCH_BAND * supply:g}+0.5, 0), 1)"
    return "\n".join([
        f"* a pull-up of {pull_up:.4g} ohm while D is high and a pull-down of {pull_down:.4g} ohm while it is low",
        f"bpull_up vddd pad i=v(vddd,pad)/{pull_up:.6g}*{on}",
        f"bpull_down pad vssd i=v(pad,vssd)/{pull_down:.6g}*(1-{on})",
    ])


def write_deck(folder, template, values, compiled):
    if not template.is_file():
        raise Failure(f"{template}: no such file")
    text = template.read_text()
    unknown = sorted(set(re.findall(r"@(\w+)@", text)) - set(values))
    if unknown:
        raise Failure(f"{template}: unknown placeholders {', '.join(unknown)}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in compiled))
    (folder / "deck.sp").write_text(re.sub(r"@(\w+)@", lambda match: values[match.group(1)], text))


def deck_values(name, corner, load, files, setting, code, driver, held=False):
    library, diode, resistor = SECTIONS[name]
    values = {key: str(path) for key, path in files.items()}
    values.update({
        "CORNER": corner.describe(),
        "SETTING": setting,
        "MOS": library,
        "DIODE": diode,
        "RESISTOR": resistor,
        "TEMPERATURE": str(corner.temperature),
        "VDD": f"{corner.supply:g}",
        "IOVDD": f"{IOVDD:g}",
        "INDUCTANCE": f"{load.inductance:.6g}",
        "SUPPLY_INDUCTANCE": f"{HELD_INDUCTANCE if held else load.inductance:.6g}",
        "RESISTANCE": f"{load.resistance:.6g}",
        "BOARD_CAPACITANCE": f"{load.capacitance:.6g}",
        "VDDD_DECOUPLING": f"{load.vddd_decoupling:.6g}",
        "VDD_DECOUPLING": f"{load.vdd_decoupling:.6g}",
        "DATA": data_points(corner.supply, load.bit),
        "STEP": f"{STEP:.4g}",
        "STOP": f"{FIRST_EDGE + BITS * load.bit:.6g}",
        "DRIVER": driver,
    })
    for index in range(SEGMENTS):
        values[f"EN{index}"] = f"{corner.supply if index <= code else 0.0:g}"
    return values


def ngspice(folder):
    program = shutil.which("ngspice")
    if program is None:
        raise Failure("ngspice is not on the path")
    log = folder / "ngspice.log"
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run([program, "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    seconds = time.monotonic() - start
    if status != 0:
        raise Failure(f"{folder / 'deck.sp'}: ngspice exited with status {status}, see {log}")
    text = log.read_text(errors="replace")
    complaints = [line.strip() for line in text.splitlines()
                  if re.search(r"error|too small|aborted|failed|singular|warning", line, re.I)]
    if complaints:
        raise Failure(f"{folder / 'deck.sp'}: ngspice reports:\n  " + "\n  ".join(complaints[:10]))
    return seconds


def transient(label, folder, values, compiled, supply):
    write_deck(folder, TEMPLATE, values, compiled)
    seconds = ngspice(folder)
    try:
        edges = slew_measure.measure(folder / "waveforms.txt", supply)
    except slew_measure.Failure as failure:
        raise Failure(str(failure))
    return Run(label, folder, seconds, edges)


def on_resistance(name, corner, netlist, files, compiled, folder):
    library = SECTIONS[name][0]
    values = {
        "CORNER": corner.describe(),
        "MOS_LV": str(files["MOS_LV"]),
        "MOS": library,
        "TEMPERATURE": str(corner.temperature),
        "VDD": f"{corner.supply:g}",
        "HALF": f"{corner.supply / 2:g}",
        "ARRAY": str(netlist.resolve()),
    }
    for index in range(SEGMENTS):
        values[f"EN{index}"] = f"{corner.supply if index <= HAND_CODE else 0.0:g}"
    write_deck(folder, RESISTANCE_TEMPLATE, values, compiled)
    seconds = ngspice(folder)
    log = folder / "ngspice.log"
    found = [(number, line) for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1)
             if line.startswith("resistance ")]
    if len(found) != 1:
        raise Failure(f"{log}: {len(found)} resistance lines, not one")
    number, line = found[0]
    words = line.split()
    try:
        up_half, down_half, up_start, down_start = (float(word) for word in words[1:])
    except ValueError:
        raise Failure(f"{log}:{number}: cannot read '{line.strip()}' as four resistances")
    for value in (up_half, down_half, up_start, down_start):
        if not (math.isfinite(value) and value > 0):
            raise Failure(f"{log}:{number}: on-resistance {value:g} ohm is not a positive figure")
    # the mean over the first half of the swing, as for a gate's effective resistance
    return (up_half + up_start) / 2, (down_half + down_start) / 2, seconds


def hand_ratios(driver, resistors):
    return {edge: driver[edge].slew / resistors[edge].slew for edge in slew_measure.EDGES}


def judge_hand_check(ratios, band=HAND_BAND):
    misses = [f"{edge} {ratio:.3f}" for edge, ratio in ratios.items() if not band[0] <= ratio <= band[1]]
    if misses:
        raise Failure(f"hand check: the driver's 20 % to 80 % time over the resistors' is "
                      f"{', '.join(misses)}, outside {band[0]} to {band[1]}")


def picoseconds(value):
    return f"{value * 1e12:.1f}"


def millivolts(value):
    return f"{value * 1e3:.0f}"


def slew_table(runs):
    rows = [["code", "segments", "edge", "20-80 % (ps)", "overshoot (mV)", "delay (ps)", "VDDD wire (mV)",
             "VSSD wire (mV)", "VDD ripple (mV)", "VSS ripple (mV)"]]
    for code, run in enumerate(runs):
        for name in slew_measure.EDGES:
            edge = run.edges[name]
            rows.append([str(code), "0" if code == 0 else f"0 to {code}", name, picoseconds(edge.slew),
                         millivolts(edge.overshoot), picoseconds(edge.delay), millivolts(edge.vddd_wire),
                         millivolts(edge.vssd_wire), millivolts(edge.vdd_ripple), millivolts(edge.vss_ripple)])
    return rows


def rst_rows(rows):
    # the rows of a list-table for the driver's datasheet
    lines = []
    for row in rows[1:]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[2:]]
    return "\n".join(lines) + "\n"


def spread(runs):
    return ", ".join(f"{name} {runs[0].edges[name].slew / runs[-1].edges[name].slew:.2f}"
                     for name in slew_measure.EDGES)


def bench_corner(name, netlist, jobs, runs_folder, spec=SPEC):
    corner = bench.CORNERS[name]
    load = read_spec(spec)
    files, compiled = kit_files()
    check_array(netlist)
    folder = runs_folder / f"slew-{name}"
    if folder.exists():
        shutil.rmtree(folder)
    started = time.monotonic()

    def setting(code):
        values = deck_values(name, corner, load, files, setting_name(code), code, array_driver(netlist))
        return transient(f"code {code}", folder / f"code{code}", values, compiled, corner.supply)

    def hand_driver():
        values = deck_values(name, corner, load, files, f"code {HAND_CODE}, VDDD and VSSD held", HAND_CODE,
                             array_driver(netlist), held=True)
        return transient("hand check driver", folder / "hand-driver", values, compiled, corner.supply)

    def hand_resistors():
        up, down, seconds = on_resistance(name, corner, netlist, files, compiled, folder / "resistance")
        values = deck_values(name, corner, load, files, f"resistors for code {HAND_CODE}, VDDD and VSSD held",
                             HAND_CODE, resistor_driver(corner.supply, up, down), held=True)
        run = transient("hand check resistors", folder / "hand-resistors", values, compiled, corner.supply)
        return up, down, seconds, run

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(setting, code) for code in range(SEGMENTS)]
        if name == "typ":
            driver_future, resistors_future = pool.submit(hand_driver), pool.submit(hand_resistors)
        runs = [future.result() for future in futures]
        hand_result = (driver_future.result(), *resistors_future.result()) if name == "typ" else None
    wall = time.monotonic() - started

    lines = [
        f"asseg_array slew at {name} ({corner.describe()})",
        f"netlist {netlist.resolve()}",
        f"PAD on sg13g2_IOPadAnalog (iovdd {IOVDD:g} V), {load.inductance * 1e9:g} nH and {load.resistance:g} ohm "
        f"to {load.capacitance * 1e12:g} pF on the board, D at {1e-6 / load.bit:g} Mb/s",
        f"VDDD, VSSD, VDD and VSS each through a bond wire of its own like the signal's, "
        f"{load.vddd_decoupling * 1e12:g} pF from VDDD to VSSD and {load.vdd_decoupling * 1e12:g} pF from VDD to VSS "
        "as ideal capacitors",
        "20 % to 80 % at the load from the last crossing of the first threshold to the first crossing of the "
        "second, overshoot beyond the rail at the load, delay from D at 50 % to the load at 50 %,",
        "peak voltage across each driver supply wire and peak ripple of the quiet supply against the board, "
        "each over the bit after D's last edge of that direction",
        "",
        bench.table(slew_table(runs)),
        "",
        f"20 % to 80 % time of code 0 over code {SEGMENTS - 1}: {spread(runs)}",
    ]
    ratios = None
    if hand_result:
        driver, up, down, seconds, resistors = hand_result
        ratios = hand_ratios(driver.edges, resistors.edges)
        lines += [
            f"hand check at code {HAND_CODE} with VDDD and VSSD held at the board: on-resistance, mean of the edge's start and half supply, "
            f"{up:.2f} ohm pulling up and {down:.2f} ohm pulling down ({seconds:.0f} s)",
            "  " + ", ".join(f"{edge} {picoseconds(driver.edges[edge].slew)} ps against "
                             f"{picoseconds(resistors.edges[edge].slew)} ps with the resistors, ratio {ratios[edge]:.3f}"
                             for edge in slew_measure.EDGES)
            + f", band {HAND_BAND[0]} to {HAND_BAND[1]}",
        ]
        runs = runs + [driver, resistors]
    lines += [
        "",
        "ngspice wall time " + ", ".join(f"{run.label} {run.seconds:.0f} s" for run in runs)
        + f"; {wall:.0f} s in all on {jobs} processes",
        f"runs {folder}",
        f"rows for the driver's datasheet {folder / 'rows.rst'}",
    ]
    text = "\n".join(lines)
    (folder / "rows.rst").write_text(rst_rows(slew_table(runs[:SEGMENTS])))
    (folder / "report.txt").write_text(text + "\n")
    return text, ratios


def main():
    parser = argparse.ArgumentParser(description="slew bench of the segmented driver, one ngspice run per setting")
    parser.add_argument("--corner", choices=list(SECTIONS), default="typ")
    parser.add_argument("--netlist", type=Path, default=ARRAY, help="the netlist of asseg_array")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at a time")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the folder that holds the run folders")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        text, ratios = bench_corner(arguments.corner, arguments.netlist, arguments.jobs, arguments.runs)
        print(text)
        if ratios:
            judge_hand_check(ratios)
    except Failure as failure:
        sys.exit(f"slew {arguments.corner}: {failure}")


if __name__ == "__main__":
    main()
