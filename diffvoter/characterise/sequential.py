"""Characterisation of flip-flops"""

import itertools
import re
from dataclasses import dataclass

import numpy as np

from diffvoter import library
from diffvoter.characterise import logic
from diffvoter.characterise.cell import (LONGER_RUNS, SETTLE_NS, SETTLE_NS_PER_PF, START_NS, CharacteriseError,
                                         Characteriser)
from diffvoter.characterise.dynamic import SETTLED_NS, WINDOW_DELAYS, WINDOW_NS, constraint_slews
from diffvoter.characterise.measure import MeasurementError, integral, last_crossing, read_table
from diffvoter.characterise.search import Found, SearchError, fill, search
from diffvoter.characterise.session import Session, SpiceError, load_copies, recorded

# judges of a constraint or pulse-width run
PUSH_OUT = 0.10      # Q crossing half swing later than the reference by this share is disturbed
STANDING = 0.10      # a Q that must stay put and moves by this share of VDD is disturbed
SETTLED = 0.10       # Q must end within this share of VDD of the level it should take

# least number of time steps of a run; ngspice's own error control shortens them during an edge
STEPS = 100
SEARCH_STEPS = 40

# A constraint is its searched edge plus this many resolutions of the search,
# because the searches start from recorded node voltages and take a 40th of
# the run as their longest step, and on the extracted cell their edges lay up
# to one resolution below those of a plain transient with 5 ps steps.
GUARD = 2

# edges that write a state before its node voltages are taken: the clear's release,
# the clock's rise and fall, and D's move; the voltages are taken at RECORD_NS
PREPARE_SLEW_NS = 0.05
PREPARE_NS = (0.1, 0.6, 1.1, 1.6)
RECORD_NS = PREPARE_NS[3] + SETTLE_NS

# stored level, clock level and D level of each circuit with nodesets
STATES = tuple(itertools.product((0, 1), repeat=3))

KINDS = ("setup", "hold", "recovery", "removal")
# the release of the clear races the clock as D does, so its first guesses take the shape of D's tables
LIKE = {"recovery": "setup", "removal": "hold"}
PULSES = ("high", "low", "clear")


@dataclass(frozen=True)
class Edge:
    """One input ramp, centred on middle_ns"""
    pin: str
    middle_ns: float
    slew_ns: float
    rising: bool

    @property
    def begin_ns(self) -> float:
        return self.middle_ns - self.slew_ns / 0.6 / 2

    @property
    def end_ns(self) -> float:
        return self.middle_ns + self.slew_ns / 0.6 / 2


@dataclass(frozen=True)
class Race:
    """The stored level a run starts from, the inputs at its start, and the
    level Q must take or keep"""
    stored: int
    start: tuple[tuple[str, int], ...]
    target: int

    @property
    def inputs(self) -> dict[str, int]:
        return dict(self.start)

    def text(self) -> str:
        return f"{logic.when(self.inputs)} storing {self.stored}"


@dataclass(frozen=True)
class Response:
    """Q in one run: its last crossing of half the swing towards the level it
    should take, as a delay from the observed edge; its largest distance from
    where it started; and its level at the end"""
    delay_ns: float | None
    excursion_v: float
    final_v: float


def margin(response: Response, vdd: float, target: int, reference_ns: float | None) -> float:
    """The least share left before Q is disturbed, within -1 and 1, and -1
    where Q ends on the wrong side of half swing or a standing Q moves by
    more than that. A Q that must switch to target is disturbed when it ends
    away from it, never crosses half swing, or crosses more than PUSH_OUT
    later than the reference; with no reference, Q must stay at target and
    is disturbed when it moves by STANDING of VDD"""
    off = abs(response.final_v - target * vdd)
    if off > vdd / 2:
        return -1.0
    settle = (SETTLED * vdd - off) / vdd
    if reference_ns is None:
        if response.excursion_v > vdd / 2:
            return -1.0
        other = (STANDING * vdd - response.excursion_v) / vdd
    elif response.delay_ns is None:
        other = -1.0
    elif np.isinf(reference_ns):
        other = 1.0
    else:
        other = (reference_ns * (1 + PUSH_OUT) - response.delay_ns) / reference_ns
    return max(-1.0, min(settle, other, 1.0))


def disturbed(response: Response, vdd: float, target: int, reference_ns: float | None) -> bool:
    return margin(response, vdd, target, reference_ns) < 0


def memo(judge):
    """The judge, asked once for each value"""
    known = {}

    def judged(value):
        if value not in known:
            known[value] = judge(value)
        return known[value]

    return judged


class SequentialCharacteriser(Characteriser):
    """Clock and clear arcs, setup, hold, recovery, removal and pulse widths
    of a D flip-flop with an active-low clear"""

    def __init__(self, cell: library.Cell, *arguments):
        if not cell.sequential:
            raise CharacteriseError(f"{cell.name} is not a flip-flop")
        if not re.fullmatch(r"\w+", cell.clocked_on) or not re.fullmatch(r"\w+", cell.next_state) \
                or not re.fullmatch(r"!\w+", cell.clear) or len(cell.outputs) != 1:
            raise CharacteriseError(f"{cell.name}: only a flip-flop on a rising clock with one data pin, "
                                    f"an active-low clear and one output can be characterised")
        super().__init__(cell, *arguments)
        self.clock = cell.clocked_on
        self.data = cell.next_state
        self.reset = cell.clear[1:]
        self.output = cell.outputs[0]
        self.constraint_slews = constraint_slews(cell.name)
        # a light output switches soonest, so constraints are taken at the smallest load
        self.constraint_load = self.loads[0]
        self.circuits: dict = {}
        self.windows: dict[float, float] = {}
        # the last table of each kind of constraint, whose shape guesses the next
        self.priors: dict[tuple[str, bool], list[list[float]]] = {}
        self.references: dict = {}
        self.made: dict = {}
        self.misses: list[float] = []

    # A side state must be slower by 0.2% to join a table, because three of the clear's
    # four are within 0.03% of each other on the extracted cell and which is slowest
    # changes from point to point.
    side_margin = 0.002

    def evaluators(self) -> dict:
        return {}

    # --- runs ---

    def wave(self, pin: str, level: int, edges: list[Edge]) -> str:
        """A source that starts at level and makes each edge in turn"""
        knots = [(0.0, level)]
        for edge in sorted(edges, key=lambda edge: edge.middle_ns):
            if edge.begin_ns <= knots[-1][0] or edge.rising == bool(level):
                raise CharacteriseError(f"{self.cell.name}: the edges of {pin} overlap or do not alternate")
            level = int(edge.rising)
            knots += [(edge.begin_ns, 1 - level), (edge.end_ns, level)]
        points = [f"0 {self.vdd * knots[0][1]:g}"] + [f"{time:.6g}n {self.vdd * value:g}" for time, value in knots[1:]]
        return f"alter @v{pin.lower()}[pwl] = [ {' '.join(points)} 1 {self.vdd * level:g} ]"

    def transient(self, session: Session, stored: int, start: dict[str, int], edges: list[Edge],
                  load_pf: float, stop_ns: float, columns: list[str], steps: int = STEPS,
                  clocked: bool = False) -> dict[str, np.ndarray]:
        """One run from the operating point that stores the level, or is cleared
        where the clear is asserted at the start; a clocked run starts from the
        node voltages that the clock pulse left"""
        names = list(dict.fromkeys(columns + [f"v({self.output.lower()})"]))
        data = self.folder / "run.txt"
        data.unlink(missing_ok=True)
        step = stop_ns / steps
        commands = [f"setcirc {self.circuit(stored, start, clocked)}"]
        commands += [self.wave(pin, start[pin], [edge for edge in edges if edge.pin == pin])
                     for pin in self.cell.inputs]
        commands += [f"alter cload_{self.output.lower()} = {load_pf:g}p",
                     f"tran {step:.6g}n {stop_ns:.6g}n 0 {step:.6g}n",
                     f"wrdata {data.name} {' '.join(names)}",
                     "destroy all"]

        # take a run already made from the cache
        key = tuple(commands)
        if key not in self.made:
            self.counted()
            session.run(commands)
            self.made[key] = read_table(data, names)
        table = self.made[key]

        # check the stored level at time zero
        expected = stored if start[self.reset] else 0
        first = table[f"v({self.output.lower()})"][0]
        if abs(first - expected * self.vdd) > SETTLED * self.vdd:
            raise MeasurementError(f"{self.output} starts at {first:.4g} V, so the operating point lost "
                                   f"the stored {expected}")
        return table

    def response(self, table: dict, target: int, observe_ns: float, origin_ns: float) -> Response:
        time = table["time"]
        wave = table[f"v({self.output.lower()})"]
        after = time >= observe_ns * 1e-9
        excursion = float(np.max(np.abs(wave[after] - wave[0])))
        try:
            crossed = last_crossing(time, wave, self.vdd / 2, bool(target), observe_ns * 1e-9) * 1e9 - origin_ns
        except MeasurementError:
            crossed = None
        return Response(crossed, excursion, float(wave[-1]))

    # --- stored levels ---

    def written(self, level: int | None, clock: int, data: int) -> tuple[dict[str, int], list[Edge]]:
        """Levels at time zero, with the clear asserted, and the edges that
        store level and leave the clock and D at clock and data by RECORD_NS;
        with no level the clear stays asserted through a clock pulse"""
        start = {self.data: data if level is None else level, self.clock: 0, self.reset: 0}
        edges = [Edge(self.clock, PREPARE_NS[1], PREPARE_SLEW_NS, True)]
        if level is not None:
            edges.append(Edge(self.reset, PREPARE_NS[0], PREPARE_SLEW_NS, True))
        if not clock:
            edges.append(Edge(self.clock, PREPARE_NS[2], PREPARE_SLEW_NS, False))
        if data != start[self.data]:
            edges.append(Edge(self.data, PREPARE_NS[3], PREPARE_SLEW_NS, bool(data)))
        return start, edges

    def store(self, session: Session) -> dict:
        """Load the netlist again for each start state, with every node of
        the cell set to where the edges of written() leave it.

        Storing 0 or 1 with the clock and D at either level, the voltages are
        nodesets, so that a run with the clear released at its start begins
        from that state without edges to write it. A nodeset that does not
        match the inputs of the run (the clock buffers, or the stack under the
        clocked inverter that takes D) can tip a latch as ngspice releases it,
        so every start state has its own circuit. A run with the clear
        asserted at its start has one operating point and takes the netlist as
        it is.

        The constraint races start with the clock low from the same voltages
        as initial conditions, which the operating point keeps, and from the
        clear held through a clock pulse with D high. Nodes that no device
        drives, in the stacks of the clocked inverters, keep the level that
        the last edges left, where a nodeset lets them drift to their leakage
        level: on the extracted cell that moved holds by up to 3 ps."""
        copies = {}
        records = [(state, ".nodeset") for state in STATES]
        records += [(("clocked", level, data), ".ic") for level, clock, data in STATES if not clock]
        records.append((("clocked", None, 1), ".ic"))
        for key, card in records:
            level, clock, data = (key[1], 0, key[2]) if key[0] == "clocked" else key
            start, edges = self.written(level, clock, data)
            held = 0 if level is None else level
            where = (f"{self.cell.name} {self.corner.name} {'cleared' if level is None else f'storing {level}'} "
                     f"with {self.clock} at {clock} and {self.data} at {data}")
            name = "".join(str(part) for part in key).replace("None", "cleared")
            name = name if key[0] == "clocked" else f"stored{name}"
            try:
                commands = [self.wave(pin, start[pin], [edge for edge in edges if edge.pin == pin])
                            for pin in self.cell.inputs]
                commands += [f"alter cload_{self.output.lower()} = {self.loads[0]:g}p",
                             f"tran {RECORD_NS / STEPS:.6g}n {RECORD_NS:.6g}n 0 {RECORD_NS / STEPS:.6g}n",
                             f"wrdata store.txt v({self.output.lower()})",
                             f"wrnodev {name}.ic",
                             "destroy all"]
                self.counted()
                session.run(commands)
                final = read_table(self.folder / "store.txt", [f"v({self.output.lower()})"])[
                    f"v({self.output.lower()})"][-1]
                if abs(final - held * self.vdd) > SETTLED * self.vdd:
                    raise MeasurementError(f"{self.output} ends at {final:.4g} V")
                copies[key] = (name, recorded(self.folder / f"{name}.ic", card))
            except (SpiceError, MeasurementError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
        try:
            return load_copies(session, self.deck(), copies, "cleared")
        except SpiceError as error:
            raise CharacteriseError(f"{self.cell.name} {self.corner.name}: {error}") from None

    def circuit(self, stored: int, start: dict[str, int], clocked: bool = False) -> int:
        """ngspice's number of the circuit a run starts in"""
        if clocked:
            key = ("clocked", stored if start[self.reset] else None, start[self.data])
            if start[self.clock] or key not in self.circuits:
                raise CharacteriseError(f"{self.cell.name}: no clocked start from {logic.when(start)} "
                                        f"storing {stored}")
            return self.circuits[key]
        if not start[self.reset]:
            return self.circuits["cleared"]
        return self.circuits[stored, start[self.clock], start[self.data]]

    # --- leakage ---

    def leakage_states(self) -> list[tuple[dict[str, int], int]]:
        """Every input vector with each level the cell can store in it"""
        found = []
        for state in logic.states(self.cell.inputs):
            for level in (0, 1) if state[self.reset] else (0,):
                found.append((state, level))
        return found

    def leakage(self, session: Session, states: list | None = None) -> list[dict]:
        """Power from every source in each input vector and stored level, in pW"""
        found = []
        for state, level in states or self.leakage_states():
            when = logic.when({**state, self.output: level})
            where = f"{self.cell.name} {self.corner.name} leakage {when}"
            names = ["i(vvdd)", f"v({self.output.lower()})"] + [f"i(v{pin.lower()})" for pin in self.cell.inputs]
            commands = [f"setcirc {self.circuit(level, state)}"]
            commands += [self.hold(pin, value) for pin, value in state.items()]
            commands += ["op", "print " + " ".join(names), "destroy all"]
            try:
                values = session.values(commands, names)
            except (SpiceError, MeasurementError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
            if abs(values[f"v({self.output.lower()})"] - level * self.vdd) > SETTLED * self.vdd:
                raise CharacteriseError(f"{where}: the operating point does not store {level}")
            power = -self.vdd * values["i(vvdd)"]
            power -= sum((self.vdd if state[pin] else 0.0) * values[f"i(v{pin.lower()})"] for pin in self.cell.inputs)
            if not power > 0:
                raise CharacteriseError(f"{where}: leakage power {power:.4g} W is not positive")
            found.append({"when": when, "power_pw": power * 1e12})
        return found

    # --- arcs ---

    def arcs(self) -> tuple[logic.Arc, logic.Arc]:
        clock = logic.Arc(self.clock, self.output, "non_unate", ((),))
        sides = tuple(tuple(state.items()) for state in logic.states((self.clock, self.data)))
        clear = logic.Arc(self.reset, self.output, "positive_unate", sides)
        return clock, clear

    def point(self, session: Session, arc: logic.Arc, side: dict, output_rising: bool,
              slew_ns: float, load_pf: float) -> dict:
        """One table point: Q takes D on a rising clock, or falls as the clear is asserted"""
        edge = "rise" if output_rising else "fall"
        where = (f"{self.cell.name} {self.corner.name} {arc.related}->{arc.output} {edge} "
                 f"side {logic.when(side) or 'none'} slew {slew_ns:g} ns load {load_pf:g} pF")
        if arc.related == self.clock:
            stored, source_rising = int(not output_rising), True
            start = {self.data: int(output_rising), self.clock: 0, self.reset: 1}
        elif not output_rising:
            stored, source_rising = 1, False
            start = {**side, self.reset: 1}
        else:
            raise CharacteriseError(f"{where}: the clear only makes {self.output} fall")
        related = arc.related.lower()
        columns = [f"v({related})", f"v({self.output.lower()})", f"i(v{related})", "i(vvdd)"]
        edges = [Edge(arc.related, START_NS + slew_ns / 0.6 / 2, slew_ns, source_rising)]
        stop = START_NS + slew_ns / 0.6 + SETTLE_NS + SETTLE_NS_PER_PF * load_pf
        for _ in range(LONGER_RUNS + 1):
            try:
                table = self.transient(session, stored, start, edges, load_pf, stop, columns)
                figures = self.measure(table, columns, source_rising, output_rising, load_pf)
            except (SpiceError, MeasurementError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
            if figures is not None:
                return figures
            stop *= 2
        raise CharacteriseError(f"{where}: the output had not settled after {LONGER_RUNS + 1} runs "
                                f"of up to {stop / 2:.4g} ns")

    # --- inputs that leave Q alone ---

    def quiet(self, session: Session, pin: str, rising: bool, start: dict[str, int], stored: int,
              slew_ns: float) -> dict:
        """Supply energy beyond leakage and input charge over swing of one
        input edge that must not move Q"""
        where = (f"{self.cell.name} {self.corner.name} {pin} {'rise' if rising else 'fall'} from "
                 f"{logic.when(start)} storing {stored} slew {slew_ns:g} ns")
        columns = [f"i(v{pin.lower()})", "i(vvdd)"]
        stop = START_NS + slew_ns / 0.6 + SETTLE_NS
        edges = [Edge(pin, START_NS + slew_ns / 0.6 / 2, slew_ns, rising)]
        try:
            table = self.transient(session, stored, start, edges, self.loads[0], stop, columns)
        except (SpiceError, MeasurementError) as error:
            raise CharacteriseError(f"{where}: {error}") from None
        held = stored if start[self.reset] else 0
        response = self.response(table, held, START_NS, START_NS)
        if disturbed(response, self.vdd, held, None):
            raise CharacteriseError(f"{where}: {self.output} moved by {response.excursion_v:.3g} V")
        time, start_s = table["time"], START_NS * 1e-9
        power = -self.vdd * table["i(vvdd)"]
        leakage = (power[0] + power[-1]) / 2
        charge = -integral(time, table[f"i(v{pin.lower()})"], start_s)
        capacitance = (charge if rising else -charge) / self.vdd
        if not capacitance > 0:
            raise CharacteriseError(f"{where}: input charge over swing {capacitance:.4g} F is not positive")
        return {"energy_pj": (integral(time, power, start_s) - leakage * (time[-1] - start_s)) * 1e12,
                "capacitance_pf": capacitance * 1e12}

    def clock_energy(self, session: Session, slews: list[float]) -> dict:
        """Energy of a clock edge that leaves Q alone (D equal to the stored
        level), the mean of both levels, at each slew"""
        found = {"slews_ns": slews, "rise_pj": [], "fall_pj": [], "capacitance_pf": {"rise": [], "fall": []}}
        for slew_ns in slews:
            for rising, key in ((True, "rise"), (False, "fall")):
                runs = [self.quiet(session, self.clock, rising, {self.data: level, self.clock: int(not rising),
                                                                 self.reset: 1}, level, slew_ns) for level in (0, 1)]
                found[f"{key}_pj"].append(sum(run["energy_pj"] for run in runs) / len(runs))
                found["capacitance_pf"][key].append(max(run["capacitance_pf"] for run in runs))
        return found

    def input_capacitance(self, session: Session, timing: list[dict], energy: dict) -> dict:
        """Charge over swing of each input at the centre slew, the largest over the states tried"""
        centre = self.slews[len(self.slews) // 2]
        clock_arc, clear_arc = timing
        at = energy["slews_ns"].index(centre)
        clock_rise = [clock_arc[edge]["centre"]["capacitance_pf"] for edge in ("rise", "fall")]
        data = {key: max(self.quiet(session, self.data, rising, {self.data: int(not rising), self.clock: clock,
                                                                 self.reset: 1}, int(not rising), centre)[
                                        "capacitance_pf"] for clock in (0, 1))
                for rising, key in ((True, "rise_pf"), (False, "fall_pf"))}
        release = max(self.quiet(session, self.reset, True, {self.data: 1, self.clock: clock, self.reset: 0}, 0,
                                 centre)["capacitance_pf"] for clock in (0, 1))
        return {self.data: data,
                self.clock: {"rise_pf": max(clock_rise + [energy["capacitance_pf"]["rise"][at]]),
                             "fall_pf": energy["capacitance_pf"]["fall"][at]},
                self.reset: {"rise_pf": release, "fall_pf": clear_arc["fall"]["centre"]["capacitance_pf"]}}

    # --- constraints ---

    def window(self, timing: list[dict], slew_ns: float) -> float:
        """Time allowed for Q after the last edge of a constraint or pulse run:
        a multiple of the slowest delay at the constraint load and this slew"""
        delays = []
        for arc in timing:
            for edge in ("rise", "fall"):
                if edge not in arc:
                    continue
                table = arc[edge]
                if slew_ns not in table["slews_ns"] or self.constraint_load not in table["loads_pf"]:
                    raise CharacteriseError(f"{self.cell.name}: the {arc['related']} table has no point at slew "
                                            f"{slew_ns:g} ns, load {self.constraint_load:g} pF")
                delays.append(table["delay_ns"][table["slews_ns"].index(slew_ns)]
                              [table["loads_pf"].index(self.constraint_load)])
        return WINDOW_DELAYS * max(delays) + WINDOW_NS

    @staticmethod
    def bounds(data_slew: float, clock_slew: float) -> tuple[float, float]:
        """Passing and failing values: the two ramps apart by SETTLED_NS on
        either side of each other"""
        ramps = (data_slew + clock_slew) / 0.6 / 2 + SETTLED_NS
        return ramps, -ramps

    def race(self, kind: str, rising: bool) -> Race:
        """The stored level, the inputs at the start and the level Q must end
        at, for a constraint of kind on a rising or falling constrained pin"""
        if kind in ("setup", "hold"):
            old = int(not rising)
            stored = old if kind == "setup" else 1 - old
            start = ((self.data, old), (self.clock, 0), (self.reset, 1))
            return Race(stored, start, 1 - old if kind == "setup" else old)
        if kind in ("recovery", "removal") and rising:
            start = ((self.data, 1), (self.clock, 0), (self.reset, 0))
            return Race(0, start, 1 if kind == "recovery" else 0)
        raise CharacteriseError(f"{self.cell.name}: no {kind} for a {'rising' if rising else 'falling'} pin")

    def constrained(self, kind: str) -> str:
        return self.data if kind in ("setup", "hold") else self.reset

    def held(self, race: Race) -> int:
        """The level Q holds as a race starts: the stored level, or 0 where the clear is asserted"""
        return race.stored if race.inputs[self.reset] else 0

    def racing(self, kind: str, rising: bool, value_ns: float, data_slew: float, clock_slew: float,
               origin_ns: float = START_NS) -> list[Edge]:
        """The constrained pin's edge and the rising clock, both after origin_ns"""
        reach = self.bounds(data_slew, clock_slew)[0]
        clock = origin_ns + max(clock_slew / 0.6 / 2, reach + data_slew / 0.6 / 2)
        moved = clock - value_ns if kind in ("setup", "recovery") else clock + value_ns
        return [Edge(self.constrained(kind), moved, data_slew, rising), Edge(self.clock, clock, clock_slew, True)]

    def constraint_trial(self, session: Session, kind: str, rising: bool, value_ns: float,
                         data_slew: float, clock_slew: float) -> Response:
        """The constrained pin reaches half swing value_ns before the rising
        clock (setup, recovery) or after it (hold, removal)"""
        race = self.race(kind, rising)
        edges = self.racing(kind, rising, value_ns, data_slew, clock_slew)
        stop = max(edge.end_ns for edge in edges) + self.windows[clock_slew]
        table = self.transient(session, race.stored, race.inputs, edges, self.constraint_load, stop, [], SEARCH_STEPS,
                               clocked=True)
        standing = race.target == self.held(race)
        observe = min(edge.begin_ns for edge in edges) if standing else edges[1].begin_ns
        return self.response(table, race.target, observe, edges[1].middle_ns)

    def constraint(self, session: Session, kind: str, rising: bool, data_slew: float, clock_slew: float,
                   guess: float | None = None, slope: float | None = None, spread: float | None = None) -> Found:
        """Least value at which Q takes its level on time, searched between a
        passing and a failing bound, from a guess where one is given"""
        race = self.race(kind, rising)
        standing = race.target == self.held(race)
        passing, failing = self.bounds(data_slew, clock_slew)
        where = (f"{self.cell.name} {self.corner.name} {kind} {self.constrained(kind)} "
                 f"{'rise' if rising else 'fall'} from {race.text()} data slew {data_slew:g} ns "
                 f"clock slew {clock_slew:g} ns")
        try:
            reference = self.constraint_trial(session, kind, rising, passing, data_slew, clock_slew)
            if disturbed(reference, self.vdd, race.target, None if standing else np.inf):
                raise SearchError(f"disturbed at the passing bound {passing:.4g} ns")
            against = None if standing else reference.delay_ns

            def measure(value):
                trial = self.constraint_trial(session, kind, rising, value, data_slew, clock_slew)
                return margin(trial, self.vdd, race.target, against)

            found = search(measure, passing, failing, passing_margin=margin(reference, self.vdd, race.target, against),
                           guess=guess, slope=slope, spread=spread)
        except SearchError as error:
            raise SearchError(f"{where}: {error}") from None
        except (SpiceError, MeasurementError) as error:
            raise CharacteriseError(f"{where}: {error}") from None
        self.references[kind, rising, data_slew, clock_slew] = reference.delay_ns
        return found

    def guarded(self, session: Session, kind: str, rising: bool, data_slew: float, clock_slew: float,
                found: Found) -> float:
        """The edge plus its guard, where the cell must work in a run of its own"""
        race = self.race(kind, rising)
        value = found.value + GUARD * found.finest
        reference = self.references[kind, rising, data_slew, clock_slew]
        where = (f"{self.cell.name} {self.corner.name} {kind} {self.constrained(kind)} "
                 f"{'rise' if rising else 'fall'} data slew {data_slew:g} ns clock slew {clock_slew:g} ns")
        try:
            trial = self.constraint_trial(session, kind, rising, value, data_slew, clock_slew)
        except (SpiceError, MeasurementError) as error:
            raise CharacteriseError(f"{where}: {error}") from None
        standing = race.target == self.held(race)
        if disturbed(trial, self.vdd, race.target, None if standing else reference):
            raise CharacteriseError(f"{where}: disturbed at {value:.4g} ns, the edge {found.value:.4g} ns "
                                    f"plus its guard")
        return value

    def constraint_table(self, session: Session, kind: str, rising: bool) -> dict:
        """Every point searched from a guess: the shape of the last table of
        this kind and edge, or of the kind it resembles, or the points around
        it"""
        slews = self.constraint_slews

        def point(row, column, guess, slope, spread):
            return self.constraint(session, kind, rising, slews[row], slews[column], guess, slope, spread)

        prior = self.priors.get((kind, rising), self.priors.get((LIKE.get(kind), rising)))
        searched = fill(point, len(slews), prior=prior, misses=self.misses)
        self.priors[kind, rising] = [[found.value for found in line] for line in searched]
        grid = [[self.guarded(session, kind, rising, slews[row], slews[column], found)
                 for column, found in enumerate(line)] for row, line in enumerate(searched)]
        return {"race": self.race(kind, rising).text(),
                "data_slews_ns": slews,
                "clock_slews_ns": slews,
                "values_ns": grid,
                "disturbed_ns": [[found.below for found in line] for line in searched],
                "references_ns": [[self.references[kind, rising, data_slew, clock_slew] for clock_slew in slews]
                                  for data_slew in slews]}

    # --- pulse widths ---

    def pulse_races(self, kind: str) -> list[Race]:
        """Each start of a pulse that must change Q: the clock high or low
        towards either level, or the clear from 1 with the clock at either level"""
        if kind in ("high", "low"):
            clock = int(kind == "low")
            return [Race(level, ((self.data, 1 - level), (self.clock, clock), (self.reset, 1)), 1 - level)
                    for level in (0, 1)]
        if kind == "clear":
            return [Race(1, ((self.data, 1), (self.clock, clock), (self.reset, 1)), 0) for clock in (0, 1)]
        raise CharacteriseError(f"{self.cell.name}: no {kind} pulse")

    def pulse_trial(self, session: Session, kind: str, race: Race, width_ns: float, slew_ns: float) -> Response:
        """A pulse of width_ns between its 50% points; Q is timed from the
        edge that captures (the rising clock) or clears"""
        pin = self.reset if kind == "clear" else self.clock
        first = START_NS + slew_ns / 0.6 / 2
        rising = kind == "high"
        edges = [Edge(pin, first, slew_ns, rising), Edge(pin, first + width_ns, slew_ns, not rising)]
        observed = edges[1] if kind == "low" else edges[0]
        stop = edges[1].end_ns + self.windows[slew_ns]
        table = self.transient(session, race.stored, race.inputs, edges, self.constraint_load, stop, [], SEARCH_STEPS)
        return self.response(table, race.target, observed.begin_ns, observed.middle_ns)

    def pulse_width(self, session: Session, kind: str, slew_ns: float) -> dict:
        """Shortest pulse after which Q takes its level at most PUSH_OUT later
        than after a long one, in every race; a pulse no longer than its own
        ramps that works is the answer"""
        races = self.pulse_races(kind)
        length = slew_ns / 0.6
        passing, shortest = length + self.windows[slew_ns], 1.01 * length
        where = f"{self.cell.name} {self.corner.name} {kind} pulse width slew {slew_ns:g} ns"
        try:
            references, margins = [], []
            for race in races:
                reference = self.pulse_trial(session, kind, race, passing, slew_ns)
                if disturbed(reference, self.vdd, race.target, np.inf):
                    raise SearchError(f"disturbed at the passing bound {passing:.4g} ns from {race.text()}")
                references.append(reference.delay_ns)
                margins.append(margin(reference, self.vdd, race.target, reference.delay_ns))
            order = list(range(len(races)))

            # try the race that failed last first, and stop at the first that fails
            @memo
            def measure(value):
                least = 1.0
                for index in list(order):
                    trial = self.pulse_trial(session, kind, races[index], value, slew_ns)
                    least = min(least, margin(trial, self.vdd, races[index].target, references[index]))
                    if least < 0:
                        order.remove(index)
                        order.insert(0, index)
                        break
                return least

            first = measure(shortest)
            width = shortest if first >= 0 else search(measure, passing, shortest, passing_margin=min(margins),
                                                               failing_margin=first).value
        except SearchError as error:
            raise SearchError(f"{where}: {error}") from None
        except (SpiceError, MeasurementError) as error:
            raise CharacteriseError(f"{where}: {error}") from None
        return {"slew_ns": slew_ns, "width_ns": width, "references_ns": references,
                "races": [race.text() for race in races]}

    def pulse_widths(self, session: Session) -> list[dict]:
        found = []
        for kind in PULSES:
            print(f"  {self.cell.name} {self.corner.name}: {kind} pulse width", flush=True)
            widths = [self.pulse_width(session, kind, slew_ns) for slew_ns in self.constraint_slews]
            found.append({"pin": self.reset if kind == "clear" else self.clock,
                          "edge": "low" if kind in ("low", "clear") else "high",
                          "slews_ns": self.constraint_slews,
                          "widths_ns": [entry["width_ns"] for entry in widths],
                          "searches": widths})
        return found

    # --- all ---

    def characterise(self) -> dict:
        clock_arc, clear_arc = self.arcs()
        with self.session() as session:
            with self.profile.part("stored states"):
                self.circuits = self.store(session)
            with self.profile.part("leakage"):
                leakage = self.leakage(session)

            # time the clock and clear arcs
            print(f"  {self.cell.name} {self.corner.name}: {self.clock} -> {self.output}", flush=True)
            timing = [{"related": self.clock, "output": self.output, "type": "rising_edge",
                       "rise": self.edge_table(session, clock_arc, True),
                       "fall": self.edge_table(session, clock_arc, False)}]
            print(f"  {self.cell.name} {self.corner.name}: {self.reset} -> {self.output}", flush=True)
            timing.append({"related": self.reset, "output": self.output, "type": "clear", "sense": clear_arc.sense,
                           "fall": self.edge_table(session, clear_arc, False)})

            # take the clock's own energy out of Q's
            print(f"  {self.cell.name} {self.corner.name}: {self.clock} energy and pin capacitance", flush=True)
            slews = sorted({slew for edge in ("rise", "fall") for slew in timing[0][edge]["slews_ns"]})
            with self.profile.part("energy and pin capacitance"):
                energy = self.clock_energy(session, slews)
                capacitance = self.input_capacitance(session, timing, energy)
            for edge in ("rise", "fall"):
                table = timing[0][edge]
                table["supply_energy_pj"] = table["energy_pj"]
                table["energy_pj"] = [[value - energy["rise_pj"][slews.index(slew)] for value in line]
                                      for slew, line in zip(table["slews_ns"], table["supply_energy_pj"])]

            # search constraints and pulse widths
            self.windows = {slew: self.window(timing, slew) for slew in self.constraint_slews}
            constraints = []
            for kind in KINDS:
                print(f"  {self.cell.name} {self.corner.name}: {kind} {self.constrained(kind)}", flush=True)
                edges = ("rise", "fall") if kind in ("setup", "hold") else ("rise",)
                with self.profile.part(kind):
                    constraints.append({"pin": self.constrained(kind), "kind": kind, "related": self.clock,
                                        **{edge: self.constraint_table(session, kind, edge == "rise")
                                           for edge in edges}})
            with self.profile.part("pulse widths"):
                pulses = self.pulse_widths(session)
        return {**self.summary(), "leakage": leakage, "capacitance": capacitance, "timing": timing,
                "clock_energy": {"pin": self.clock, "slews_ns": energy["slews_ns"], "rise_pj": energy["rise_pj"],
                                 "fall_pj": energy["fall_pj"]},
                "constraints": constraints, "pulse_widths": pulses, "runs": self.runs,
                "profile": self.profile.table()}
