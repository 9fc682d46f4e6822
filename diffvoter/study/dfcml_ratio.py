"""DFCML feedback ratio sweep"""

import argparse
import csv
import io
import itertools
import math
import os
import shlex
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diffvoter import document
from diffvoter.characterise.cell import OPTIONS, TABLES, Corner, corners, index_points
from diffvoter.characterise.hand import spice_number
from diffvoter.characterise.measure import MeasurementError, read_table
from diffvoter.characterise.session import Session, SpiceError

ROOT = Path(__file__).resolve().parents[2]
CELL = "dv_dfcml_maj3_1"
CDL = ROOT / "cells/dv_dfcml_maj3_1.cdl"
DOCUMENT = ROOT / "doc/study.rst"
FOLDER = ROOT / "build/study/dfcml_ratio"
GENERATOR = "diffvoter.study.dfcml_ratio"
BLOCK = "dfcml-ratio"
SOURCE = "its own ngspice runs of cells/dv_dfcml_maj3_1.cdl"
INPUT = "MN0"
FEEDBACK = "MN5"
PORTS = {"A", "B", "C", "CLK", "Y", "Y_N", "VDD", "VSS"}

# Feedback sizes in um: the input device's own size, then the narrowest
# contacted width and the kit's least width at growing lengths. At one ratio
# the narrower device has half the gate area, which couples Y_N less to Y and t.
GRID_UM = ((0.74, 0.13),) + tuple((0.30, length) for length in
                                  (0.13, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0)) \
    + tuple((0.15, length) for length in (0.13, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0))

# Clock, and the largest time step. The droop of the high output is set in
# the race just after the CLK edge, and a 0.2 ns step overstates the level
# left by 2% of VDD, where 20 ps is within 0.02% of a 5 ps run.
PRECHARGE_NS = 5.0
EVALUATE_NS = 100.0
MAX_STEP_NS = 0.02

# output limits as shares of VDD
HIGH_SHARE = 0.9
LOW_SHARE = 0.1

VECTORS = tuple(itertools.product((0, 1), repeat=3))


class StudyError(RuntimeError):
    """A sweep that cannot be run, read or decided"""


@dataclass(frozen=True)
class Point:
    width_um: float
    length_um: float
    ratio: float

    @property
    def name(self) -> str:
        return f"MN5 W {self.width_um:g} um L {self.length_um:g} um"


@dataclass(frozen=True)
class Result:
    point: Point
    corner: str
    vector: tuple[int, int, int]
    load_pf: float
    slew_ns: float
    # lowest level of the output that must stay high, and the end level of
    # the one that must fall, as shares of VDD; None where not measured
    high: float | None
    low: float | None

    @property
    def case(self) -> tuple:
        return self.corner, self.vector, self.load_pf, self.slew_ns

    @property
    def run(self) -> str:
        return (f"{self.point.name} at {self.corner}, {vector_name(self.vector)}, "
                f"load {self.load_pf:g} pF, CLK slew {self.slew_ns:g} ns")


@dataclass(frozen=True)
class Row:
    point: Point
    lowest_high: Result
    highest_low: Result
    allowed: bool


def vector_name(vector) -> str:
    return "ABC=" + "".join(str(bit) for bit in vector)


def majority(vector) -> bool:
    return sum(vector) >= 2


# --- netlist ---

class Netlist:
    """The voter's subcircuit as read from its CDL"""

    def __init__(self, path: Path):
        self.path = path
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise StudyError(f"{path}: cannot read the netlist ({error})") from None

        # join continuations, drop comments
        lines: list[str] = []
        for raw in text.splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        # find the voter's subcircuit
        starts = [index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
                  and line.split()[1] == CELL]
        if not starts:
            raise StudyError(f"{path}: no .SUBCKT {CELL}")
        first = starts[0]
        ends = [index for index in range(first + 1, len(lines)) if lines[index].split()[0].lower() == ".ends"]
        if not ends:
            raise StudyError(f"{path}: .SUBCKT {CELL} has no .ENDS")
        self.ports = lines[first].split()[2:]
        if set(self.ports) != PORTS or len(self.ports) != len(PORTS):
            raise StudyError(f"{path}: ports {' '.join(self.ports)}, expected {' '.join(sorted(PORTS))}")

        # keep the MOS devices
        self.devices: list[list[str]] = []
        for line in lines[first + 1:ends[0]]:
            words = line.split()
            if words[0][0].upper() != "M" or len(words) < 6:
                raise StudyError(f"{path}: {CELL} holds a line that is not a MOS device: {line[:60]!r}")
            self.devices.append(words)
        for name in (INPUT, FEEDBACK):
            self.size(name)

    def device(self, name: str) -> list[str]:
        found = [words for words in self.devices if words[0].upper() == name]
        if len(found) != 1:
            raise StudyError(f"{self.path}: {CELL} has {len(found)} devices named {name}, expected one")
        return found[0]

    def size(self, name: str) -> tuple[float, float]:
        """W and L of one device in um"""
        words = self.device(name)
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[6:] if "=" in word)}
        try:
            return spice_number(parameters["w"]) * 1e6, spice_number(parameters["l"]) * 1e6
        except (KeyError, ValueError):
            raise StudyError(f"{self.path}: {name} has no readable w and l") from None

    def variant(self, point: Point, name: str) -> list[str]:
        """The subcircuit renamed, with the feedback device at the point's size"""
        lines = [f".subckt {name} {' '.join(self.ports)}"]
        for words in self.devices:
            if words[0].upper() == FEEDBACK:
                words = resized(words, {"w": f"{point.width_um:g}u", "l": f"{point.length_um:g}u"})
            lines.append("X" + " ".join(words))
        return lines + [".ends"]


def resized(words: list[str], sizes: dict[str, str]) -> list[str]:
    kept = words[:6]
    for word in words[6:]:
        key = word.split("=", 1)[0].lower()
        kept.append(f"{key}={sizes[key]}" if key in sizes else word)
    return kept


def grid(netlist: Netlist) -> list[Point]:
    input_width, input_length = netlist.size(INPUT)
    return [Point(width, length, (input_width / input_length) / (width / length)) for width, length in GRID_UM]


def study_corners() -> list[Corner]:
    known = corners()
    if len(known) < 2:
        raise StudyError(f"the limits give {len(known)} corners, expected both sign-off corners")
    return list(known.values())


def conditions() -> tuple[list[float], list[float]]:
    """The table's smallest and largest load, and its CLK slews"""
    with open(TABLES, "rb") as stream:
        table = tomllib.load(stream)
    try:
        slews = [float(value) for value in table.get(CELL, table["default"])["constraint_slews_ns"]]
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"{TABLES}: no constraint_slews_ns for {CELL} or the default") from None
    loads = index_points(CELL)[1]
    return [min(loads), max(loads)], slews


# --- simulation ---

def deck(netlist: Netlist, points: list[Point], corner: Corner, pdk_root: Path) -> str:
    models = pdk_root / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    if not models.is_file():
        raise StudyError(f"{models}: the kit's MOS models are missing")
    lines = [f"* {CELL} feedback ratio sweep at {corner.name}",
             f".lib {models} mos_{corner.process}",
             f".temp {corner.temp:g}"]
    for index, point in enumerate(points):
        lines += netlist.variant(point, f"{CELL}_p{index}")

    # one voter per point, on shared inputs and supply
    for index in range(len(points)):
        nets = {"Y": f"y{index}", "Y_N": f"yn{index}"}
        lines += [f"x{index} {' '.join(nets.get(port, port.lower()) for port in netlist.ports)} {CELL}_p{index}",
                  f"cy{index} y{index} 0 1f",
                  f"cyn{index} yn{index} 0 1f"]
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin} {pin} 0 pwl(0 0 1 0)" for pin in ("a", "b", "c", "clk")]
    return "\n".join(lines + [OPTIONS, ".end", ""])


def timing(slew_ns: float) -> tuple[float, float, float]:
    """End of the CLK ramp, its 50% point and the end of the run, in ns"""
    ramp = slew_ns / 0.6
    middle = PRECHARGE_NS + ramp / 2
    return PRECHARGE_NS + ramp, middle, middle + EVALUATE_NS


def commands(corner: Corner, count: int, vector, load_pf: float, slew_ns: float, data: str) -> list[str]:
    vdd = corner.vdd
    ramp_end, _, stop = timing(slew_ns)
    lines = [f"alter @v{pin}[pwl] = [ 0 {vdd * bit:g} 1 {vdd * bit:g} ]" for pin, bit in zip("abc", vector)]
    lines.append(f"alter @vclk[pwl] = [ 0 0 {PRECHARGE_NS:g}n 0 {ramp_end:.6g}n {vdd:g} 1 {vdd:g} ]")
    for index in range(count):
        lines += [f"alter cy{index} = {load_pf:g}p", f"alter cyn{index} = {load_pf:g}p"]
    step = min(MAX_STEP_NS, slew_ns / 0.6 / 4)
    return lines + [f"tran {step:.6g}n {stop:.6g}n 0 {MAX_STEP_NS:g}n",
                    f"wrdata {data} {' '.join(columns(count))}",
                    "destroy all"]


def columns(count: int) -> list[str]:
    return [name for index in range(count) for name in (f"v(y{index})", f"v(yn{index})")]


def levels(table: dict, index: int, vector, vdd: float, start_ns: float, stop_ns: float) -> tuple[float, float]:
    """Lowest level of the output that must stay high over the evaluate
    phase, and the end level of the other, as shares of VDD"""
    time_ns = table["time"] * 1e9
    if time_ns[-1] < stop_ns * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {time_ns[-1]:.4g} ns, before {stop_ns:.4g} ns")
    true, inverse = table[f"v(y{index})"], table[f"v(yn{index})"]
    high, low = (true, inverse) if majority(vector) else (inverse, true)
    inside = time_ns >= start_ns
    lowest = min(float(np.interp(start_ns, time_ns, high)), float(high[inside].min()))
    return lowest / vdd, float(low[-1]) / vdd


def sweep_corner(netlist: Netlist, points: list[Point], corner: Corner, loads: list[float], slews: list[float],
                 folder: Path, pdk_root: Path, vectors=VECTORS) -> list[Result]:
    """Every run of one corner in one ngspice session, every point at once"""
    cases = list(itertools.product(vectors, loads, slews))
    results = []
    try:
        session = Session(deck(netlist, points, corner, pdk_root), folder, pdk_root)
    except SpiceError as error:
        raise StudyError(f"{corner.name}: ngspice did not start: {error}") from None
    with session:
        for number, (vector, load_pf, slew_ns) in enumerate(cases, 1):
            where = f"{corner.name}, {vector_name(vector)}, load {load_pf:g} pF, CLK slew {slew_ns:g} ns"
            data = folder / "run.txt"
            data.unlink(missing_ok=True)
            _, start, stop = timing(slew_ns)
            try:
                session.run(commands(corner, len(points), vector, load_pf, slew_ns, data.name))
                table = read_table(data, columns(len(points)))
                for index, point in enumerate(points):
                    high, low = levels(table, index, vector, corner.vdd, start, stop)
                    results.append(Result(point, corner.name, tuple(vector), load_pf, slew_ns, high, low))
            except (SpiceError, MeasurementError) as error:
                raise StudyError(f"run {where}: {error}") from None
            print(f"  {corner.name}: run {number}/{len(cases)} {vector_name(vector)} "
                  f"{load_pf:g} pF {slew_ns:g} ns", flush=True)
    return results


def sweep(netlist: Netlist, points: list[Point], study: list[Corner], loads: list[float], slews: list[float],
          folder: Path, pdk_root: Path, workers: int = 2) -> list[Result]:
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(sweep_corner, netlist, points, corner, loads, slews, folder / corner.name, pdk_root)
                   for corner in study]
        return [result for future in futures for result in future.result()]


# --- judge and chooser ---

def decides(result: Result) -> bool:
    """Whether a run decides its vector correctly; a missing level fails the sweep"""
    for label, value in (("high output", result.high), ("low output", result.low)):
        if value is None or not math.isfinite(value):
            raise StudyError(f"run {result.run}: no level of the {label}")
    return result.high >= HIGH_SHARE and result.low < LOW_SHARE


def summarise(results: list[Result], corner_names: list[str]) -> list[Row]:
    """One row per point, by rising ratio. Every point must have every run,
    at every corner, exactly once."""
    if not results:
        raise StudyError("the sweep gave no results")
    cases = {result.case for result in results}
    for name in corner_names:
        if not any(case[0] == name for case in cases):
            raise StudyError(f"the sweep has no run at {name}")
    by_point: dict[Point, list[Result]] = {}
    for result in results:
        by_point.setdefault(result.point, []).append(result)

    rows = []
    for point in sorted(by_point, key=lambda point: (point.ratio, point.width_um)):
        found = by_point[point]
        seen = [result.case for result in found]
        if len(seen) != len(set(seen)):
            raise StudyError(f"{point.name}: a run appears twice")
        for case in sorted(cases - set(seen)):
            missing = Result(point, *case, None, None)
            raise StudyError(f"run {missing.run}: no result")
        allowed = all([decides(result) for result in found])
        rows.append(Row(point, min(found, key=lambda result: result.high),
                        max(found, key=lambda result: result.low), allowed))
    return rows


def choose(rows: list[Row]) -> Row:
    """The smallest ratio at which every run decides correctly, the narrower
    device where two widths give the same ratio"""
    for row in sorted(rows, key=lambda row: (row.point.ratio, row.point.width_um)):
        if row.allowed:
            return row
    raise StudyError(f"no ratio on the grid ({rows[0].point.ratio:.2f} to {rows[-1].point.ratio:.2f}) "
                     f"decides every run at every corner")


# --- outputs ---

HEADER = ["mn5_w_um", "mn5_l_um", "ratio",
          "lowest_high_share", "high_corner", "high_vector", "high_load_pf", "high_clk_slew_ns",
          "highest_low_share", "low_corner", "low_vector", "low_load_pf", "low_clk_slew_ns", "allowed"]


def worst(result: Result) -> str:
    return (f"{result.corner}, {vector_name(result.vector)}, {result.load_pf * 1000:g} fF, "
            f"{result.slew_ns:g} ns")


def csv_text(rows: list[Row], chosen: Row | None, command: str, run: str) -> str:
    stream = io.StringIO()
    stream.write(f"# generated by `{command}` (module {GENERATOR}); do not edit by hand\n")
    stream.write(f"# run: {run}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(HEADER)
    for row in rows:
        high, low = row.lowest_high, row.highest_low
        writer.writerow([f"{row.point.width_um:g}", f"{row.point.length_um:g}", f"{row.point.ratio:.2f}",
                         f"{high.high:.4f}", high.corner, vector_name(high.vector), f"{high.load_pf:g}",
                         f"{high.slew_ns:g}",
                         f"{low.low:.4f}", low.corner, vector_name(low.vector), f"{low.load_pf:g}",
                         f"{low.slew_ns:g}", "yes" if row.allowed else "no"])
    if chosen is None:
        stream.write("# chosen: none, no ratio on the grid decides every run\n")
    else:
        point = chosen.point
        stream.write(f"# chosen: ratio {point.ratio:.2f}, MN5 W {point.width_um:g} um L {point.length_um:g} um\n")
    return stream.getvalue()


def block_body(rows: list[Row], chosen: Row | None, run: str) -> list[str]:
    table = [["MN5 W (um)", "MN5 L (um)", "ratio", "lowest high output (% of VDD)", "in the run",
              "highest low output (% of VDD)", "allowed"]]
    for row in rows:
        table.append([f"{row.point.width_um:.2f}", f"{row.point.length_um:.2f}", f"{row.point.ratio:.2f}",
                      f"{row.lowest_high.high * 100:.1f}", worst(row.lowest_high),
                      f"{row.highest_low.low * 100:.1f}", "yes" if row.allowed else "no"])
    if chosen is None:
        verdict = "No point on the grid decides every run, so no ratio is chosen."
    else:
        point = chosen.point
        verdict = (f"The smallest ratio that decides every run is {point.ratio:.2f}, with MN5 at "
                   f"W = {point.width_um:.2f} um and L = {point.length_um:.2f} um.")
    return document.list_table(table, f"Feedback ratio sweep, {run}") + ["", verdict]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="sweep the DFCML voter's input-to-feedback ratio in ngspice")
    parser.add_argument("--out", type=Path, required=True, help="CSV table to write")
    parser.add_argument("--run", required=True, help="the run, named in the table and the document")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    parser.add_argument("--cdl", type=Path, default=CDL)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folders")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", GENERATOR] + (sys.argv[1:] if argv is None else list(argv)))

    if not os.environ.get("PDK_ROOT"):
        print("dfcml_ratio: PDK_ROOT is not set", file=sys.stderr)
        return 1
    started = time.monotonic()
    try:
        # run every point at both corners
        netlist = Netlist(args.cdl)
        points = grid(netlist)
        study = study_corners()
        loads, slews = conditions()
        print(f"sweep {len(points)} points at {', '.join(corner.name for corner in study)}: "
              f"loads {loads} pF, CLK slews {slews} ns", flush=True)
        results = sweep(netlist, points, study, loads, slews, args.folder, Path(os.environ["PDK_ROOT"]),
                        args.workers)

        # judge, print and choose
        rows = summarise(results, [corner.name for corner in study])
        for row in rows:
            print(f"  ratio {row.point.ratio:6.2f} {row.point.name}: high >= {row.lowest_high.high:.4f}, "
                  f"low <= {row.highest_low.low:.4f}, {'allowed' if row.allowed else 'fails'}")
        # A grid with no passing point is still written, so that the table
        # shows how far each point misses, and the sweep then fails.
        try:
            chosen, failure = choose(rows), None
        except StudyError as error:
            chosen, failure = None, error

        # write the table and the document block
        if not args.document.is_file():
            raise StudyError(f"{args.document}: no such document")
        text, _ = document.replace(args.document.read_text(), GENERATOR, SOURCE,
                                   {BLOCK: block_body(rows, chosen, args.run)}, str(args.document))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(csv_text(rows, chosen, command, args.run))
        args.document.write_text(text)
    except (StudyError, document.DocumentError) as error:
        print(f"dfcml_ratio: {error}", file=sys.stderr)
        return 1
    if failure is not None:
        print(f"dfcml_ratio: {failure}; wrote {args.out} and {args.document} with no chosen point",
              file=sys.stderr)
        return 1
    print(f"chose ratio {chosen.point.ratio:.2f} ({chosen.point.name}) from {len(results)} runs "
          f"in {time.monotonic() - started:.0f} s; wrote {args.out} and {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
