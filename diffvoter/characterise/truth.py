"""Logic of a layout from its own extraction"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from diffvoter import library
from diffvoter.characterise import logic
from diffvoter.characterise.cell import CharacteriseError, Characteriser, corners
from diffvoter.characterise.dynamic import DynamicCharacteriser
from diffvoter.characterise.measure import MeasurementError, read_table
from diffvoter.characterise.session import SpiceError

# an output matches its function within this share of VDD from the rail
RAIL_SHARE = 0.1

# One cycle: data moves early in the low phase of CLK, then a precharge and
# an evaluate; a static cell holds each vector for a whole cycle, in ns. Each
# phase is at least the longest min_pulse_width_low and min_pulse_width_high
# of the precharged cells at typ_1p20V_25C (3.902 and 12.961 ns in the
# committed Liberty files).
PRECHARGE_NS = 4.0
EDGE_NS = 0.1
EVALUATE_NS = 13.0
DATA_NS = 0.2
STEP_NS = 0.01

MAGIC_SCRIPT = """gds read {gds}
load {cell}
extract all
ext2spice lvs
ext2spice -o {cell}.spice
quit -noprompt
"""


class TruthError(RuntimeError):
    """A layout whose logic cannot be extracted or simulated"""


def matches(level_v: float, expected: int, vdd: float) -> bool:
    """Whether an output level is within RAIL_SHARE of VDD from the expected rail"""
    if expected:
        return level_v >= (1 - RAIL_SHARE) * vdd
    return level_v <= RAIL_SHARE * vdd


def extract(gds: Path, cell: str, folder: Path, pdk_root: Path) -> Path:
    """The layout's own netlist from Magic, with no comparison to the schematic"""
    if not gds.is_file():
        raise TruthError(f"{gds}: no layout")
    if shutil.which("magic") is None:
        raise TruthError("magic is not on the PATH")
    rcfile = pdk_root / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise TruthError(f"{rcfile}: the kit's Magic set-up is missing")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                             cwd=folder, capture_output=True, text=True, timeout=300,
                             env=dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise TruthError(f"{cell}: Magic did not finish in 300 s") from None
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not netlist.is_file():
        raise TruthError(f"{cell}: Magic wrote no netlist; see {folder / 'magic.log'}")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        raise TruthError(f"{netlist}: no .subckt {cell}; the layout holds no such cell")
    return netlist


def vectors(maker: Characteriser) -> list[dict[str, int]]:
    """Every input vector the cell may see: the legal ones of a precharged cell"""
    if isinstance(maker, DynamicCharacteriser):
        return maker.legal_states()
    return list(logic.states(maker.cell.inputs))


def pairs_sequence(count: int) -> list[int]:
    """Indices 0 to count - 1 in an order that holds every ordered pair, a
    vector followed by itself too, exactly once (a de Bruijn sequence)"""
    if count < 1:
        raise TruthError("no vector to simulate")
    order, digits = [], [0] * 3

    def extend(position, period):
        if position > 2:
            if 2 % period == 0:
                order.extend(digits[1:period + 1])
            return
        digits[position] = digits[position - period]
        extend(position + 1, period)
        for value in range(digits[position - period] + 1, count):
            digits[position] = value
            extend(position + 1, position)

    extend(1, 1)
    return order + order[:1]


def waveforms(maker: Characteriser, states: list[dict[str, int]]) -> tuple[list[str], list[tuple]]:
    """Commands that drive the sequence, and the judging points: time in ns,
    state with CLK, and the output levels the function gives there"""
    cycle = PRECHARGE_NS + EDGE_NS + EVALUATE_NS
    clock = maker.cell.clock
    knots = {pin: [] for pin in maker.cell.inputs if pin != clock}
    clock_knots, points = [(0.0, 0.0)], []
    for number, state in enumerate(states):
        begin = number * cycle
        for pin, level in state.items():
            knots[pin] += [(begin + DATA_NS, None), (begin + DATA_NS + EDGE_NS, level * maker.vdd)]
        if clock:
            clock_knots += [(begin + PRECHARGE_NS, 0.0), (begin + PRECHARGE_NS + EDGE_NS, maker.vdd),
                            (begin + cycle - EDGE_NS, maker.vdd), (begin + cycle, 0.0)]
            phases = [(begin + PRECHARGE_NS, 0), (begin + cycle - EDGE_NS, 1)]
        else:
            phases = [(begin + cycle - EDGE_NS, None)]
        for time, level in phases:
            full = {**state, **({clock: level} if clock else {})}
            points.append((time, full, {pin: maker.functions[pin](full) for pin in maker.cell.outputs}))

    commands = []
    for pin, pairs in knots.items():
        volts, text = 0.0, ["0 0"]
        for time, level in pairs:
            if level is None:
                text.append(f"{time:.6g}n {volts:g}")
            else:
                volts = level
                text.append(f"{time:.6g}n {volts:g}")
        commands.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(text)} ]")
    if clock:
        text = " ".join(f"{time:.6g}n {volts:g}" for time, volts in clock_knots)
        commands.append(f"alter @v{clock.lower()}[pwl] = [ {text} ]")
    return commands, points


def run(maker: Characteriser, session, folder: Path) -> list[str]:
    """The sequence in one transient; returns each output that differs from its function"""
    states = vectors(maker)
    order = [states[index] for index in pairs_sequence(len(states))]
    commands, points = waveforms(maker, order)
    stop = points[-1][0] + EDGE_NS
    data = folder / "sequence.txt"
    data.unlink(missing_ok=True)
    columns = [f"v({pin.lower()})" for pin in maker.cell.outputs]
    session.run(commands + [f"tran {STEP_NS:g}n {stop:.6g}n 0 {STEP_NS:g}n",
                            f"wrdata {data.name} {' '.join(columns)}", "destroy all"])
    table = read_table(data, columns)
    time = table["time"] * 1e9
    mismatches = []
    for at, full, expected in points:
        for pin, level in expected.items():
            volts = float(np.interp(at, time, table[f"v({pin.lower()})"]))
            if not matches(volts, level, maker.vdd):
                mismatches.append(f"{maker.cell.name} at {maker.corner.name}, {at:.1f} ns, from "
                                  f"{logic.when(full)}: {pin} is {volts:.3f} V where its function gives {level}")
    return mismatches


def check(name: str, gds: Path, folder: Path, pdk_root: Path) -> list[str]:
    """A sequence that holds every pair of consecutive vectors of one cell,
    on its own extraction at the typical corner, with the outputs at the
    smallest table load; returns each mismatch as a line"""
    cell = library.cell(name)
    if cell.sequential or not cell.logic:
        raise TruthError(f"{name}: only combinational and precharged cells are checked")
    netlist = extract(gds, name, folder, pdk_root)
    corner = next(iter(corners().values()))
    kind = DynamicCharacteriser if cell.dynamic else Characteriser
    try:
        maker = kind(cell, corner, netlist, folder / "run", pdk_root)
    except CharacteriseError as error:
        raise TruthError(str(error)) from None
    try:
        with maker.session() as session:
            return run(maker, session, maker.folder)
    except MeasurementError as error:
        raise TruthError(f"{name}: {error}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="simulate every vector of a cell on Magic's own extraction")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of CELL.gds")
    parser.add_argument("--out", type=Path, default=Path("build/truth"))
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        print("truth: PDK_ROOT is not set", file=sys.stderr)
        return 1
    failed = False
    for name in args.cells:
        print(f"truth: {name}", flush=True)
        try:
            mismatches = check(name, args.gds / f"{name}.gds", args.out / name, Path(os.environ["PDK_ROOT"]))
        except (KeyError, TruthError, CharacteriseError, SpiceError) as error:
            print(f"truth: {str(error).strip(chr(39))}", file=sys.stderr)
            return 1
        for line in mismatches:
            print(f"  {line}")
        if mismatches:
            print(f"{name} differs from its function in {len(mismatches)} outputs")
            failed = True
        else:
            print(f"{name} does what its function says")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
