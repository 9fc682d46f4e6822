"""Characterisation of one cell at one corner"""

import hashlib
import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diffvoter import library
from diffvoter.characterise import logic
from diffvoter.characterise.measure import MeasurementError, delay, integral, read_table, settled, slew
from diffvoter.characterise.profile import Profile
from diffvoter.characterise.session import Session, SpiceError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/diffvoter.limits.toml"
TABLES = Path(__file__).with_name("tables.toml")

# ramp start, and the settling time allowed per pF of load before a longer run is tried
START_NS = 0.05
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 25.0
LONGER_RUNS = 3

# a midpoint that interpolation misses by more than both of these (the sign-off
# tolerance of an arc) is a sharp bend, and joins the index
BEND_PCT = 5.0
BEND_PS = 2.0
# A coarse point off the line through its coarse neighbours by this many times
# the bend limits puts its midpoints under test. For a smooth bend the
# midpoint misses its interpolation by a quarter of that distance.
COARSE_FACTOR = 2.0

OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"


class CharacteriseError(RuntimeError):
    """A cell could not be characterised"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in table.get("corner", [])}


def index_points(cell: str, path: Path = TABLES) -> tuple[list[float], list[float]]:
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    entry = table.get(cell, table["default"])
    return [float(value) for value in entry["slews_ns"]], [float(value) for value in entry["loads_pf"]]


def refine(points: list[float]) -> list[float]:
    """Each index point and the midpoint after it"""
    fine = []
    for low, high in zip(points, points[1:]):
        fine += [low, (low + high) / 2]
    return fine + [points[-1]]


def subckt_ports(netlist: Path, name: str) -> list[str]:
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist (run signoff extract)")
    text = netlist.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


class Characteriser:
    """Runs every measurement of one cell at one corner in one ngspice session"""

    def __init__(self, cell: library.Cell, corner: Corner, netlist: Path, folder: Path, pdk_root: Path):
        self.cell = cell
        self.corner = corner
        self.netlist = netlist
        self.folder = folder
        self.pdk_root = pdk_root
        self.vdd = corner.vdd
        self.ports = subckt_ports(netlist, cell.name)
        expected = set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
        if set(self.ports) != expected:
            raise CharacteriseError(f"{cell.name}: netlist ports {self.ports}, expected {sorted(expected)}")
        self.functions = self.evaluators()
        self.slews, self.loads = index_points(cell.name)
        self.runs = 0
        self.profile = Profile()

    def counted(self):
        """Count one transient, in the total and in the part under way"""
        self.runs += 1
        self.profile.count()

    def session(self) -> Session:
        return Session(self.deck(), self.folder, self.pdk_root, self.profile)

    def evaluators(self) -> dict:
        return {pin: logic.evaluator(self.cell.function(pin), self.cell.inputs) for pin in self.cell.outputs}

    # --- deck ---

    def deck(self) -> str:
        models = self.pdk_root / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
        if not models.is_file():
            raise CharacteriseError(f"{models}: the kit's MOS models are missing")
        lines = [f"* {self.cell.name} at {self.corner.name}",
                 f".lib {models} mos_{self.corner.process}",
                 f".temp {self.corner.temp:g}",
                 f".include {self.netlist.resolve()}",
                 f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell.name}",
                 f"vvdd vdd 0 {self.vdd:g}",
                 "vvss vss 0 0"]
        lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in self.cell.inputs]
        lines += [f"cload_{pin.lower()} {pin.lower()} 0 {self.loads[0]:g}p" for pin in self.cell.outputs]
        # a cell with no input holds its outputs by feedback, so DC is led to the right state
        if not self.cell.inputs:
            lines += [f".nodeset v({pin.lower()})={self.vdd if self.functions[pin]({}) else 0:g}"
                      for pin in self.cell.outputs]
        lines += [OPTIONS, ".end", ""]
        return "\n".join(lines)

    def hold(self, pin: str, level: int) -> str:
        volts = self.vdd if level else 0.0
        return f"alter @v{pin.lower()}[pwl] = [ 0 {volts:g} 1 {volts:g} ]"

    def switched(self, related: str, side: dict, output_rising: bool) -> tuple[list[str], list[str]]:
        """Commands that select the circuit an edge starts in, and that select
        the cell's own circuit again afterwards; every edge starts in the cell's own"""
        return [], []

    def ramp(self, pin: str, rising: bool, slew_ns: float) -> str:
        """A straight ramp whose 20 to 80% time is the table's slew"""
        low, high = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        end = START_NS + slew_ns / 0.6
        return (f"alter @v{pin.lower()}[pwl] = [ 0 {low:g} {START_NS:g}n {low:g} "
                f"{end:.6g}n {high:g} 1 {high:g} ]")

    # --- measurements ---

    def leakage(self, session: Session, states: list[dict] | None = None) -> list[dict]:
        """Power from every source in each input state, in pW"""
        found = []
        for state in logic.states(self.cell.inputs) if states is None else states:
            commands = [self.hold(pin, level) for pin, level in state.items()]
            names = ["i(vvdd)"] + [f"i(v{pin.lower()})" for pin in self.cell.inputs]
            commands += ["op", "print " + " ".join(names), "destroy all"]
            where = f"{self.cell.name} {self.corner.name} leakage {logic.when(state) or 'state'}"
            try:
                currents = session.values(commands, names)
            except (SpiceError, MeasurementError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
            power = -self.vdd * currents["i(vvdd)"]
            power -= sum((self.vdd if state[pin] else 0.0) * currents[f"i(v{pin.lower()})"]
                         for pin in self.cell.inputs)
            if not power > 0:
                raise CharacteriseError(f"{where}: leakage power {power:.4g} W is not positive")
            found.append({"when": logic.when(state), "power_pw": power * 1e12})
        return found

    def point(self, session: Session, arc: logic.Arc, side: dict, output_rising: bool,
              slew_ns: float, load_pf: float) -> dict:
        """One transient: delay, slew, energy and input charge of one edge"""
        related = arc.related
        source_rising = self.functions[arc.output]({**side, related: 1}) == int(output_rising)
        edge = "rise" if output_rising else "fall"
        where = (f"{self.cell.name} {self.corner.name} {related}->{arc.output} {edge} "
                 f"side {logic.when(side) or 'none'} slew {slew_ns:g} ns load {load_pf:g} pF")
        stop = START_NS + slew_ns / 0.6 + SETTLE_NS + SETTLE_NS_PER_PF * load_pf
        for _ in range(LONGER_RUNS + 1):
            self.counted()
            data = self.folder / "point.txt"
            data.unlink(missing_ok=True)
            step = min(stop / 400, slew_ns / 0.6 / 4)
            columns = [f"v({related.lower()})", f"v({arc.output.lower()})",
                       f"i(v{related.lower()})", "i(vvdd)"]
            # In the evaluate edge of a precharged cell every output carries the
            # load, because the outputs race each other. Elsewhere only the arc's
            # output does, and the other output keeps the smallest load, at which
            # the evaluated states of a precharged cell are recorded.
            loaded = self.cell.outputs if self.cell.dynamic and not output_rising else (arc.output,)
            select, restore = self.switched(related, side, output_rising)
            commands = select + [self.hold(pin, level) for pin, level in side.items()]
            commands += [self.ramp(related, source_rising, slew_ns),
                         *[f"alter cload_{pin.lower()} = {load_pf:g}p" for pin in loaded],
                         f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                         f"wrdata {data.name} {' '.join(columns)}",
                         "destroy all",
                         *[f"alter cload_{pin.lower()} = {self.loads[0]:g}p" for pin in loaded],
                         *restore]
            try:
                session.run(commands)
                table = read_table(data, columns)
                figures = self.measure(table, columns, source_rising, output_rising, load_pf)
            except (SpiceError, MeasurementError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
            if figures is not None:
                return figures
            stop *= 2
        raise CharacteriseError(f"{where}: the output had not settled after {LONGER_RUNS + 1} runs "
                                f"of up to {stop / 2:.4g} ns")

    def measure(self, table, columns, source_rising, output_rising, load_pf) -> dict | None:
        time = table["time"]
        source, output, source_current, supply_current = (table[name] for name in columns)
        if not settled(output, self.vdd, output_rising):
            return None
        start = START_NS * 1e-9
        power = -self.vdd * supply_current
        leakage = (power[0] + power[-1]) / 2
        energy = integral(time, power, start) - leakage * (time[-1] - start)
        if output_rising:
            energy -= load_pf * 1e-12 * self.vdd ** 2
        charge = -integral(time, source_current, start)
        capacitance = charge / self.vdd if source_rising else -charge / self.vdd
        if not capacitance > 0:
            raise MeasurementError(f"input charge over swing {capacitance:.4g} F is not positive")
        return {"delay_ns": delay(time, source, output, self.vdd, source_rising, output_rising, start) * 1e9,
                "slew_ns": slew(time, output, self.vdd, output_rising) * 1e9,
                "energy_pj": energy * 1e12,
                "capacitance_pf": capacitance * 1e12,
                "source_rising": bool(source_rising)}

    # --- tables ---

    # share by which a side state must be slower than those already chosen to join them
    side_margin = 0.0

    def alike(self, probed: dict, probe: tuple, chosen: list[int], index: int, key: str) -> bool:
        """Whether a state is within side_margin of a chosen one at a probe"""
        if not chosen or not self.side_margin:
            return False
        value = probed[index, probe][key]
        return value <= max(probed[other, probe][key] for other in chosen) * (1 + self.side_margin)

    def edge_table(self, session: Session, arc: logic.Arc, output_rising: bool) -> dict:
        """Every side state at the centre and the four corners of the index. The
        slowest at the centre gets the coarse grid and its cell centres, and
        the midpoints where those show a sharp bend.
        Any other state that is slowest at a corner is run at the points kept,
        and each point takes the slowest state there."""
        centre_slew, centre_load = self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2]
        probes = [(centre_slew, centre_load)] + [(slew_ns, load_pf) for slew_ns in (self.slews[0], self.slews[-1])
                                                 for load_pf in (self.loads[0], self.loads[-1])]
        sides = arc.side_states()
        with self.profile.part("side-state probes"):
            probed = {(index, probe): self.point(session, arc, side, output_rising, *probe)
                      for probe in probes for index, side in enumerate(sides)}
        chosen = []
        for probe in probes:
            by_delay = logic.slowest({index: probed[index, probe]["delay_ns"] for index in range(len(sides))})
            by_slew = logic.slowest({index: probed[index, probe]["slew_ns"] for index in range(len(sides))})
            longer_slew = probed[by_slew, probe]["slew_ns"] > probed[by_delay, probe]["slew_ns"]
            candidates = ((by_delay, "delay_ns"), (by_slew, "slew_ns")) if longer_slew else ((by_delay, "delay_ns"),)
            for index, key in candidates:
                if index not in chosen and not self.alike(probed, probe, chosen, index, key):
                    chosen.append(index)

        def at(index, slew_ns, load_pf):
            known = probed.get((index, (slew_ns, load_pf)))
            return known or self.point(session, arc, sides[index], output_rising, slew_ns, load_pf)

        # coarse grid and cell centres of the slowest state at the centre, and
        # the midpoints where they show a bend
        fine_slews, fine_loads = refine(self.slews), refine(self.loads)
        grid: dict[tuple[int, int], dict] = {}

        def value(row, column):
            if (row, column) not in grid:
                grid[row, column] = at(chosen[0], fine_slews[row], fine_loads[column])
            return grid[row, column]

        with self.profile.part("grid"):
            for row, column in itertools.product(range(len(fine_slews)), range(len(fine_loads))):
                if row % 2 == column % 2:
                    value(row, column)
        with self.profile.part("bend points"):
            rows, columns = bends(value, fine_slews, fine_loads)
            table = [[value(row, column) for column in columns] for row in rows]

        # the other states at the points kept
        with self.profile.part("other side states"):
            table = [[slowest_point([table[down][across]] + [at(index, fine_slews[row], fine_loads[column])
                                                              for index in chosen[1:]])
                      for across, column in enumerate(columns)] for down, row in enumerate(rows)]
        pick = lambda key: [[point[key] for point in line] for line in table]
        return {"sides": [sides[index] for index in chosen],
                "centre_delays_ns": {logic.when(sides[index]) or "none": probed[index, probes[0]]["delay_ns"]
                                     for index in range(len(sides))},
                "centre": probed[chosen[0], probes[0]],
                "slews_ns": [fine_slews[row] for row in rows],
                "loads_pf": [fine_loads[column] for column in columns],
                "delay_ns": pick("delay_ns"),
                "slew_ns": pick("slew_ns"),
                "energy_pj": pick("energy_pj")}

    def characterise(self) -> dict:
        arcs = logic.arcs(self.cell.inputs, {pin: self.cell.function(pin) for pin in self.cell.outputs})
        with self.session() as session:
            with self.profile.part("leakage"):
                leakage = self.leakage(session)
            timing = []
            for arc in arcs:
                print(f"  {self.cell.name} {self.corner.name}: {arc.related} -> {arc.output}", flush=True)
                timing.append({"related": arc.related, "output": arc.output, "sense": arc.sense,
                               "rise": self.edge_table(session, arc, True),
                               "fall": self.edge_table(session, arc, False)})
        return {**self.summary(),
                "leakage": leakage,
                "capacitance": pin_capacitance(timing),
                "timing": timing,
                "runs": self.runs,
                "profile": self.profile.table()}

    def summary(self) -> dict:
        return {"cell": self.cell.name,
                "corner": vars(self.corner),
                "netlist": str(self.netlist),
                "netlist_sha256": hashlib.sha256(self.netlist.read_bytes()).hexdigest(),
                "slews_ns": self.slews,
                "loads_pf": self.loads}


def slowest_point(points: list[dict]) -> dict:
    """One table point from several side states: the longest delay and the
    longest slew, with the energy of the state that gives the delay"""
    slow = max(points, key=lambda point: point["delay_ns"])
    return {**slow, "slew_ns": max(point["slew_ns"] for point in points)}


def pin_capacitance(timing: list[dict]) -> dict:
    """Charge over swing of each input, rising and falling, at the centre point"""
    found: dict[str, dict] = {}
    for arc in timing:
        for edge in ("rise", "fall"):
            centre = arc[edge]["centre"]
            key = "rise_pf" if centre["source_rising"] else "fall_pf"
            pin = found.setdefault(arc["related"], {})
            pin[key] = max(pin.get(key, 0.0), centre["capacitance_pf"])
    return found


def bends(value, slews: list[float], loads: list[float]) -> tuple[list[int], list[int]]:
    """Rows and columns of the fine grid to keep: every even one, and the row
    and column of each point that interpolation between the kept points
    around it misses, until none is missed. value(row, column) gives a point,
    simulated where it is first asked for. Besides the kept points, only
    those where a bend can show are asked for: the cell centres, the four
    midpoints around a missed cell centre, and the midpoints beside a coarse
    point that its coarse neighbours miss."""
    rows = set(range(0, len(slews), 2))
    columns = set(range(0, len(loads), 2))
    keys = ("delay_ns", "slew_ns")

    def number(row, column, key):
        return value(row, column)[key]

    # midpoints beside a coarse point off the line through its coarse neighbours
    suspects = {(row, column) for row in range(1, len(slews), 2) for column in range(1, len(loads), 2)}
    for row, column in itertools.product(sorted(rows), sorted(columns)):
        for down, across, axis, place in ((0, 2, loads, column), (2, 0, slews, row)):
            if place < 2 or place + 2 >= len(axis):
                continue
            weight = (axis[place] - axis[place - 2]) / (axis[place + 2] - axis[place - 2])
            for key in keys:
                line = [number(row + sign * down, column + sign * across, key) for sign in (-1, 0, 1)]
                if missed(np.array([line[1]]), np.array([line[0] + weight * (line[2] - line[0])]), COARSE_FACTOR)[0]:
                    suspects |= {(row - down // 2, column - across // 2), (row + down // 2, column + across // 2)}

    def misses(row, column, kept_rows, kept_columns):
        for key in keys:
            guess = interpolate(lambda down, across: number(down, across, key), slews, loads,
                                sorted(kept_rows), sorted(kept_columns), row, column)
            if missed(np.array([number(row, column, key)]), np.array([guess]))[0]:
                return True
        return False

    # A missed cell centre first puts the four midpoints around it under test,
    # which are taken in row order like every other point, so that a bend along
    # one axis adds its row or its column alone, as with the full grid.
    changed = True
    while changed:
        changed = False
        for row, column in sorted(suspects):
            if row in rows and column in columns or not misses(row, column, rows, columns):
                continue
            around = {(row + down, column + across) for down, across in ((-1, 0), (1, 0), (0, -1), (0, 1))}
            if row % 2 and column % 2 and not around <= suspects:
                suspects |= around
            else:
                rows.add(row)
                columns.add(column)
            changed = True
            break
    return sorted(rows), sorted(columns)


def interpolate(table, slews: list[float], loads: list[float], rows: list[int], columns: list[int],
                row: int, column: int) -> float:
    """Bilinear value at a fine point from the kept rows and columns around
    it; table(row, column) gives the value at a kept point"""
    def around(kept, index, axis):
        low = max(k for k in kept if k <= index)
        high = min(k for k in kept if k >= index)
        weight = 0.0 if high == low else (axis[index] - axis[low]) / (axis[high] - axis[low])
        return low, high, weight

    row_low, row_high, row_weight = around(rows, row, slews)
    column_low, column_high, column_weight = around(columns, column, loads)
    low = table(row_low, column_low) + column_weight * (table(row_low, column_high) - table(row_low, column_low))
    high = table(row_high, column_low) + column_weight * (table(row_high, column_high) - table(row_high, column_low))
    return float(low + row_weight * (high - low))


def missed(value: np.ndarray, guess: np.ndarray, factor: float = 1.0) -> np.ndarray:
    error = np.abs(value - guess)
    return (error > factor * BEND_PCT / 100 * np.abs(value)) & (error > factor * BEND_PS / 1000)
