"""Characterisation of precharged differential cells"""

import math
import tomllib
from dataclasses import dataclass

import numpy as np

from diffvoter import library
from diffvoter.characterise import logic
from diffvoter.characterise.cell import (LONGER_RUNS, SETTLE_NS, SETTLE_NS_PER_PF, START_NS, TABLES,
                                         CharacteriseError, Characteriser, pin_capacitance)
from diffvoter.characterise.measure import MeasurementError, crossing, last_rise, read_table
from diffvoter.characterise.search import Found, SearchError, fill, search
from diffvoter.characterise.session import Session, SpiceError, load_copies, recorded

# constraint searches
GUARD = 0.5          # a high output that dips below this share of VDD is disturbed
PUSH_OUT = 0.01      # a delay longer than the reference by this share is disturbed
SETTLED_NS = 0.3     # lead of the passing bound beyond both ramps
STEP_PS = 50.0       # longest time step of a constraint transient
# time allowed for an edge after the last ramp, in evaluate delays and ns
WINDOW_DELAYS = 3.0
WINDOW_NS = 0.1

# the evaluating output has finished at this share of VDD
EVALUATED = 0.1
# and has settled at this share, as every output of a delay table run must by its end
SETTLED_LOW = 0.01
# both outputs have precharged at this share of VDD
PRECHARGED = 0.9
# lead of the passing bound of the low-pulse search beyond the measured precharge
PRECHARGE_LEAD_NS = 0.05
# The pulse-width runs take a 400th of the run as their longest time step,
# and not also a quarter of the CLK ramp, as the delay tables do. Dropping
# the quarter ramp on dv_dcml_maj3_1 moved no width of its Liberty files,
# moved its widths at 0.02 ns CLK slew by at most 0.1 ps, and cut the CPU
# time of its pulse widths by a quarter at typ_1p20V_25C and by a third at
# slow_1p08V_125C (work-tree runs on 4ab9437).
RUN_STEPS = 400


@dataclass(frozen=True)
class Trial:
    """One constraint transient: the observed edge's delay and the guarded output's lowest voltage"""
    delay_ns: float | None
    lowest_v: float

    def margin(self, vdd: float, reference_ns: float) -> float:
        """The least of the guarded output's height above GUARD and the push-out
        left, each as a share, within -1 and 1; negative where disturbed"""
        if self.delay_ns is None:
            return -1.0
        dip = (self.lowest_v - GUARD * vdd) / vdd
        late = (reference_ns * (1 + PUSH_OUT) - self.delay_ns) / reference_ns
        return max(-1.0, min(dip, late, 1.0))

    def disturbed(self, vdd: float, reference_ns: float) -> bool:
        return self.margin(vdd, reference_ns) < 0


def constraint_slews(cell: str) -> list[float]:
    with open(TABLES, "rb") as stream:
        table = tomllib.load(stream)
    entry = table.get(cell, table["default"])
    return [float(value) for value in entry["constraint_slews_ns"]]


def slowest(entries: list[dict], key: str) -> dict:
    """The entry with the largest value under key; the first on a tie"""
    if not entries:
        raise ValueError("no entry was measured")
    return max(enumerate(entries), key=lambda pair: (pair[1][key], -pair[0]))[1]


def longer_runs(measure, stop_ns: float, where: str, short: str, failure: str) -> float:
    """measure(stop_ns), run again at twice the length while its error says
    the run was too short (holds the words short), up to LONGER_RUNS times"""
    for _ in range(LONGER_RUNS + 1):
        try:
            return measure(stop_ns)
        except MeasurementError as error:
            if short not in str(error):
                raise CharacteriseError(f"{where}: {error}") from None
            stop_ns *= 2
        except (SpiceError, CharacteriseError) as error:
            raise CharacteriseError(f"{where}: {error}") from None
    raise CharacteriseError(f"{where}: {failure} after {stop_ns / 2:.4g} ns")


def largest(values: dict[int, float]) -> int:
    """Index of the largest constraint; the first on a tie"""
    if not values:
        raise ValueError("no side state was measured")
    return max(values, key=lambda index: (values[index], -index))


class DynamicCharacteriser(Characteriser):
    """Clock arcs, data constraints and the evaluate pulse width of a cell that
    precharges Y and Y_N while CLK is low"""

    def __init__(self, cell: library.Cell, *arguments):
        if not cell.dynamic:
            raise CharacteriseError(f"{cell.name} is not a precharged cell")
        super().__init__(cell, *arguments)
        self.clock = cell.clock
        # each data pin's complement, or None for a single-ended pin
        self.partner = {**dict(cell.pairs), **{complement: true for true, complement in cell.pairs}}
        paired = set(self.partner)
        self.singles = tuple(pin for pin in cell.data if pin not in paired)
        self.partner.update({pin: None for pin in self.singles})
        self.constraint_slews = constraint_slews(cell.name)
        # a light output is disturbed soonest, so constraints are taken at the smallest load
        self.constraint_load = self.loads[0]
        self.made: dict = {}
        # the last table of each kind of constraint and data edge, whose shape guesses the next, and its case
        self.priors: dict[tuple[str, bool], list[list[float]]] = {}
        self.chosen: dict[tuple[str, bool], tuple] = {}
        self.misses: list[float] = []
        # min_pulse_width_high, and ngspice's number of the circuit that starts
        # from each evaluated vector, with the cell's own under "cell"
        self.evaluate_ns: float | None = None
        self.circuits: dict | None = None

    # --- states ---

    def legal_states(self) -> list[dict[str, int]]:
        """Every data vector with each complement opposite its true input"""
        found = []
        for state in logic.states(tuple(true for true, _ in self.cell.pairs) + self.singles):
            full = {}
            for true, complement in self.cell.pairs:
                full[true], full[complement] = state[true], 1 - state[true]
            for pin in self.singles:
                full[pin] = state[pin]
            found.append(full)
        return found

    def moved(self, state: dict[str, int], pin: str, level: int) -> dict[str, int]:
        """The state with pin at level and its complement, where it has one, opposite"""
        complement = self.partner[pin]
        if complement is None:
            return {**state, pin: level}
        return {**state, pin: level, complement: 1 - level}

    def others(self, state: dict[str, int], pin: str) -> dict[str, int]:
        """The state without pin and its complement"""
        return {name: level for name, level in state.items() if name not in (pin, self.partner[pin])}

    def falls(self, output: str, state: dict[str, int]) -> bool:
        return self.functions[output]({**state, self.clock: 1}) == 0

    def decisive(self, pin: str) -> list[dict[str, int]]:
        """Vectors with pin low, in which pin decides the outputs"""
        output = self.cell.outputs[0]
        return [state for state in self.legal_states()
                if state[pin] == 0 and self.falls(output, state) != self.falls(output, self.moved(state, pin, 1))]

    # --- waveforms ---

    def edge(self, pin: str, rising: bool, middle_ns: float, slew_ns: float) -> str:
        """A straight ramp centred on middle_ns"""
        low, high = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        length = slew_ns / 0.6
        start = middle_ns - length / 2
        return (f"alter @v{pin.lower()}[pwl] = [ 0 {low:g} {start:.6g}n {low:g} "
                f"{start + length:.6g}n {high:g} 1 {high:g} ]")

    def pulse(self, rise_ns: float, fall_ns: float, slew_ns: float) -> str:
        """CLK high from rise_ns to fall_ns, both times at 50%"""
        length = slew_ns / 0.6
        knots = [(0, 0.0), (rise_ns - length / 2, 0.0), (rise_ns + length / 2, self.vdd),
                 (fall_ns - length / 2, self.vdd), (fall_ns + length / 2, 0.0)]
        text = " ".join(f"{time:.6g}n {volts:g}" for time, volts in knots[1:])
        return f"alter @v{self.clock.lower()}[pwl] = [ 0 0 {text} 1 0 ]"

    def transient(self, session: Session, commands: list[str], outputs: list[str],
                  stop_ns: float, step_ns: float, load_pf: float) -> dict[str, np.ndarray]:
        data = self.folder / "trial.txt"
        data.unlink(missing_ok=True)
        columns = [f"v({self.clock.lower()})"] + [f"v({pin.lower()})" for pin in outputs]
        loads = [f"alter cload_{pin.lower()} = {load_pf:g}p" for pin in self.cell.outputs]
        resets = [f"alter cload_{pin.lower()} = {self.loads[0]:g}p" for pin in self.cell.outputs]
        # a run already made (the complement moving with the pin is the same run
        # for both pins) is taken from the cache; the sources it alters are
        # distinct, so their order does not matter
        targets = [command.split("[")[0] for command in commands]
        key = (tuple(sorted(commands)) if len(set(targets)) == len(targets) else tuple(commands),
               tuple(outputs), round(stop_ns, 9), round(step_ns, 9), load_pf)
        if key not in self.made:
            self.counted()
            session.run(commands + loads + [f"tran {step_ns:.6g}n {stop_ns:.6g}n 0 {step_ns:.6g}n",
                                            f"wrdata {data.name} {' '.join(columns)}", "destroy all"] + resets)
            self.made[key] = read_table(data, columns)
        return self.made[key]

    # --- clock arcs ---

    def evaluated(self, session: Session, clock_slew: float | None = None) -> dict:
        """Load the netlist again for each vector, with both outputs and every
        node of the cell set as initial conditions to where an evaluate of
        min_pulse_width_high from the precharged DC point leaves them; returns
        ngspice's circuit numbers.

        The outputs carry the smallest load, as the output that stays high
        does in the precharge edge, and CLK rises with the largest table slew
        unless clock_slew is given. The output that stays high has no keeper
        in the DCML and DFCML voters, so at the DC point with CLK high it has
        leaked low; the initial conditions keep the level an evaluate leaves,
        and with it, on the DFCML voter, the gate of the feedback device."""
        clock_slew = clock_slew or max(self.slews)
        copies = {}
        columns = [f"v({pin.lower()})" for pin in self.cell.outputs]
        rise = START_NS + clock_slew / 0.6 / 2
        stop = rise + self.evaluate_ns - clock_slew / 0.6 / 2
        for index, state in enumerate(self.legal_states()):
            name = f"evaluated{index}"
            where = f"{self.cell.name} {self.corner.name} evaluate of {logic.when(state)}"
            commands = [self.hold(pin, level) for pin, level in state.items()]
            commands += [self.pulse(rise, stop + 1, clock_slew),
                         f"tran {stop / RUN_STEPS:.6g}n {stop:.6g}n 0 {stop / RUN_STEPS:.6g}n",
                         f"wrdata {name}.txt {' '.join(columns)}", f"wrnodev {name}.ic", "destroy all"]
            try:
                self.counted()
                session.run(commands)
                table = read_table(self.folder / f"{name}.txt", columns)
                for pin in self.cell.outputs:
                    final = table[f"v({pin.lower()})"][-1]
                    if self.falls(pin, state) and final > SETTLED_LOW * self.vdd:
                        raise MeasurementError(f"{pin} is at {final:.4g} V, not within {SETTLED_LOW:.0%} of VDD of "
                                               f"ground, at the end of a {self.evaluate_ns:.4g} ns evaluate")
                    if not self.falls(pin, state) and final < self.vdd / 2:
                        raise MeasurementError(f"{pin} fell to {final:.4g} V in a {self.evaluate_ns:.4g} ns evaluate")
                lines = recorded(self.folder / f"{name}.ic", ".ic", self.cell.outputs)
            except (SpiceError, MeasurementError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
            copies[tuple(sorted(state.items()))] = (name, lines)
        try:
            return load_copies(session, self.deck(), copies, "cell")
        except SpiceError as error:
            raise CharacteriseError(f"{self.cell.name} {self.corner.name}: {error}") from None

    def switched(self, related: str, side: dict, output_rising: bool) -> tuple[list[str], list[str]]:
        """The precharge edge (CLK falling) starts from the evaluated vector"""
        if related != self.clock or not output_rising:
            return [], []
        if self.circuits is None:
            raise CharacteriseError(f"{self.cell.name}: the precharge edge needs the evaluated states first")
        key = tuple(sorted((pin, level) for pin, level in side.items() if pin != self.clock))
        return [f"setcirc {self.circuits[key]}"], [f"setcirc {self.circuits['cell']}"]

    def clock_arcs(self) -> list[logic.Arc]:
        found = []
        for output in self.cell.outputs:
            sides = tuple(tuple(state.items()) for state in self.legal_states() if self.falls(output, state))
            if not sides:
                raise CharacteriseError(f"{self.cell.name}: {output} never falls")
            found.append(logic.Arc(self.clock, output, "negative_unate", sides))
        return found

    def data_capacitance(self, session: Session, pin: str, rising: bool) -> float:
        """Charge over swing of a data pin whose pair switches while CLK is low, in pF;
        the largest over the other pairs' vectors"""
        slew_ns = self.slews[len(self.slews) // 2]
        middle = START_NS + slew_ns / 0.6
        stop = 2 * middle + SETTLE_NS
        found = []
        for state in self.decisive(pin):
            state = self.moved(state, pin, 0 if rising else 1)
            where = (f"{self.cell.name} {self.corner.name} capacitance {pin} "
                     f"{'rise' if rising else 'fall'} from {logic.when(state)}")
            data = self.folder / "charge.txt"
            data.unlink(missing_ok=True)
            commands = [self.hold(name, value) for name, value in self.others(state, pin).items()]
            commands += [self.hold(self.clock, 0), self.edge(pin, rising, middle, slew_ns)]
            if self.partner[pin] is not None:
                commands.append(self.edge(self.partner[pin], not rising, middle, slew_ns))
            commands += [f"tran {stop / 400:.6g}n {stop:.6g}n 0 {stop / 400:.6g}n",
                         f"wrdata {data.name} i(v{pin.lower()})", "destroy all"]
            self.counted()
            try:
                session.run(commands)
                table = read_table(data, [f"i(v{pin.lower()})"])
            except (SpiceError, MeasurementError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
            charge = -float(np.trapezoid(table[f"i(v{pin.lower()})"], table["time"]))
            capacitance = (charge if rising else -charge) / self.vdd * 1e12
            if not capacitance > 0:
                raise CharacteriseError(f"{where}: charge over swing {capacitance:.4g} pF is not positive")
            found.append(capacitance)
        if not found:
            raise CharacteriseError(f"{self.cell.name}: {pin} decides no vector")
        return max(found)

    # --- constraints ---

    def split(self, vector: dict[str, int]) -> tuple[str, str]:
        """The output that falls in evaluate from a vector, and the one that stays high"""
        low = [out for out in self.cell.outputs if self.falls(out, vector)][0]
        return low, [out for out in self.cell.outputs if out != low][0]

    def pair_edge(self, pin: str, rising: bool, side: dict, middle_ns: float, slew_ns: float,
                  complement_ns: float) -> list[str]:
        """Commands that hold the other pairs and move pin and its complement,
        where it has one, each at its own time"""
        commands = [self.hold(name, value) for name, value in self.others(side, pin).items()]
        commands.append(self.edge(pin, rising, middle_ns, slew_ns))
        if self.partner[pin] is not None:
            commands.append(self.edge(self.partner[pin], not rising, complement_ns, slew_ns))
        return commands

    def judged(self, table: dict, observed: str, rising: bool, observe_ns: float, edge_ns: float,
               guarded: str, guard_ns: float) -> Trial:
        """The observed output's first 50% crossing after observe_ns, as a delay
        from edge_ns, and the lowest voltage of the guarded output after guard_ns"""
        time = table["time"] * 1e9
        lowest = float(np.min(table[f"v({guarded.lower()})"][time >= guard_ns]))
        try:
            crossed = crossing(table["time"], table[f"v({observed.lower()})"], self.vdd / 2, rising,
                               observe_ns * 1e-9) * 1e9
        except MeasurementError:
            return Trial(None, lowest)
        return Trial(crossed - edge_ns, lowest)

    def setup_trial(self, session: Session, pin: str, rising: bool, side: dict, lead_ns: float,
                    data_slew: float, clock_slew: float, window_ns: float, together: bool = False) -> Trial:
        """The pin reaches 50% lead_ns before CLK rises, with its complement
        settled at the passing bound, or with the pin where together is set;
        judged on the evaluate edge"""
        falling, high = self.split(self.moved(side, pin, int(rising)))
        data_length, clock_length = data_slew / 0.6, clock_slew / 0.6
        passing = self.bounds(data_slew, clock_slew, window_ns)[0]
        clock = START_NS + max(clock_length / 2, passing + data_length / 2)
        data = clock - lead_ns
        stop = max(clock + clock_length / 2, data + data_length / 2) + window_ns
        complement = data if together else clock - passing
        commands = (self.pair_edge(pin, rising, side, data, data_slew, complement)
                    + [self.pulse(clock, stop + 1, clock_slew)])
        table = self.transient(session, commands, [falling, high], stop, STEP_PS / 1000, self.constraint_load)
        start = clock - clock_length / 2
        return self.judged(table, falling, False, start, clock, high, start)

    def hold_trial(self, session: Session, pin: str, rising: bool, side: dict, lag_ns: float,
                   data_slew: float, clock_slew: float, window_ns: float,
                   high_ns: float | None = None, together: bool = False) -> Trial:
        """The pin reaches 50% lag_ns after CLK falls, with its complement moving
        at the passing bound, or with the pin where together is set; judged on
        the output that evaluated high and on the precharge of the other"""
        old = self.moved(side, pin, int(not rising))
        low, high = self.split(old)
        data_length, clock_length = data_slew / 0.6, clock_slew / 0.6
        if high_ns is None:
            high_ns = clock_length + data_length + window_ns
        rise = START_NS + clock_length / 2
        fall = rise + high_ns
        data = fall + lag_ns
        if data - data_length / 2 < rise + clock_length / 2:
            raise CharacteriseError(f"{self.cell.name}: a data change at {lag_ns:.4g} ns starts before "
                                    f"CLK is high")
        passing = self.bounds(data_slew, clock_slew, window_ns)[0]
        complement = data if together else fall + passing
        stop = max(fall + clock_length / 2, data + data_length / 2, complement + data_length / 2) + window_ns
        commands = (self.pair_edge(pin, rising, side, data, data_slew, complement)
                    + [self.pulse(rise, fall, clock_slew)])
        table = self.transient(session, commands, [low, high], stop, STEP_PS / 1000, self.constraint_load)

        # the old vector must have evaluated before the change counts
        time = table["time"] * 1e9
        evaluated = table[f"v({low.lower()})"][(time >= rise) & (time <= fall - clock_length / 2)]
        if not np.any(evaluated < self.vdd / 2):
            raise CharacteriseError(f"{self.cell.name}: {low} did not evaluate low from {logic.when(old)} "
                                    f"in a {high_ns:.4g} ns CLK pulse")
        return self.judged(table, low, True, fall - clock_length / 2, fall, high, rise - clock_length / 2)

    @staticmethod
    def bounds(data_slew: float, clock_slew: float, window_ns: float) -> tuple[float, float]:
        """Passing and failing offset of the data from the CLK edge, as setup
        (lead before the rise) and hold (lag after the fall) count them"""
        ramps = (data_slew + clock_slew) / 0.6 / 2
        return ramps + SETTLED_NS, -(ramps + window_ns / 2)

    def clock_point(self, timing: list[dict], edge: str, clock_slew: float, load: float,
                    keys: tuple[str, ...]) -> list[float]:
        """The sum of the figures under keys at one point of each CLK arc's edge table"""
        found = []
        for arc in timing:
            table = arc[edge]
            if clock_slew not in table["slews_ns"] or load not in table["loads_pf"]:
                raise CharacteriseError(f"{self.cell.name}: the CLK table has no point at slew {clock_slew:g} ns, "
                                        f"load {load:g} pF")
            row, column = table["slews_ns"].index(clock_slew), table["loads_pf"].index(load)
            found.append(sum(table[key][row][column] for key in keys))
        return found

    def window(self, timing: list[dict], clock_slew: float) -> float:
        """Time allowed for an output edge: a multiple of the slowest evaluate
        delay at the constraint load and this CLK slew"""
        delays = self.clock_point(timing, "fall", clock_slew, self.constraint_load, ("delay_ns",))
        return WINDOW_DELAYS * max(delays) + WINDOW_NS

    def constraint(self, session: Session, kind: str, pin: str, rising: bool, side: dict,
                   data_slew: float, clock_slew: float, window_ns: float, together: bool = False,
                   guess: float | None = None, slope: float | None = None, screened: bool = False,
                   above: float | None = None, spread: float | None = None) -> Found | None:
        """The edge of disturbance, from a guess where one is given; screened
        simulates the failing bound first, so that a case the cell is never
        disturbed in is found as such. Where above is given, a case that works
        there, and at the middle of the bounds where that is higher, is not
        searched and gives None."""
        trial_of = self.setup_trial if kind == "setup" else self.hold_trial
        passing, failing = self.bounds(data_slew, clock_slew, window_ns)
        alone = "alone" if self.partner[pin] is None else \
            f"{'with' if together else 'apart from'} {self.partner[pin]}"
        where = (f"{self.cell.name} {self.corner.name} {kind} {pin} {'rise' if rising else 'fall'} {alone} "
                 f"side {logic.when(side)} data slew {data_slew:g} ns clock slew {clock_slew:g} ns")
        try:
            reference = trial_of(session, pin, rising, side, passing, data_slew, clock_slew, window_ns,
                                 together=together)
            if reference.delay_ns is None:
                raise SearchError("the observed output has no edge at the passing bound")

            def margin(value):
                return trial_of(session, pin, rising, side, value, data_slew, clock_slew, window_ns,
                                together=together).margin(self.vdd, reference.delay_ns)

            # a case that works at the largest value so far, and at the middle of
            # the bounds where that lies higher, cannot be larger
            if above is not None:
                middle = (passing + failing) / 2
                if margin(above) >= 0 and (middle <= above or margin(middle) >= 0):
                    return None
                guess = above
            return search(margin, passing, failing, passing_margin=reference.margin(self.vdd, reference.delay_ns),
                          failing_margin=margin(failing) if screened and guess is not None else None,
                          guess=guess, slope=slope, spread=spread)
        except SearchError as error:
            raise SearchError(f"{where}: {error}") from None
        except (SpiceError, MeasurementError) as error:
            raise CharacteriseError(f"{where}: {error}") from None

    def constraint_table(self, session: Session, kind: str, pin: str, rising: bool,
                         windows: dict[float, float]) -> dict | None:
        """Each vector at the centre, with the complement apart from the pin and
        with it; the largest gets the table. A pin whose move apart from its
        complement, or a single-ended pin whose move, cannot disturb the cell (a
        falling input only opens a path) has no constraint in that case, and
        where no case has one the table is None. The case chosen in the last table of
        this kind and data edge is searched first, from that table's centre,
        and every other case is first run at the largest value found so far,
        where one that works cannot be larger. The other points start from the
        shape of that table."""
        slews = self.constraint_slews
        middle = len(slews) // 2
        prior = self.priors.get((kind, rising))
        others = [self.others(state, pin) for state in self.decisive(pin)]
        moves = (False, True) if self.partner[pin] is not None else (False,)
        cases = [(side, together) for side in others for together in moves]
        order = sorted(range(len(cases)), key=lambda index: cases[index] != self.chosen.get((kind, rising)))
        values: dict[int, Found] = {}
        outcome: dict[int, str | float] = {}
        best = None
        for index in order:
            side, together = cases[index]
            guess = best.value if best else prior[middle][middle] if prior else None
            try:
                found = self.constraint(session, kind, pin, rising, side, slews[middle], slews[middle],
                                        windows[slews[middle]], together, guess, best.slope if best else None,
                                        screened=True, above=best.value if best else None)
            except SearchError as error:
                if together or "not disturbed at the failing bound" not in str(error):
                    raise
                outcome[index] = "no constraint"
                continue
            if found is None:
                outcome[index] = f"works at {best.value:.6g}"
                continue
            values[index] = outcome[index] = found
            if best is None or found.value > best.value:
                best = found
        if not values and self.partner[pin] is None:
            return None
        chosen = largest({index: found.value for index, found in values.items()})

        # Every case must work at the chosen value. Near a shallow edge a case can
        # work at its own value and be disturbed a picosecond above it, so each
        # other case is run there again and searched upward where it is disturbed.
        for _ in range(len(cases)):
            best = values[chosen]
            again = {}
            for index, (side, together) in enumerate(cases):
                if index == chosen or outcome[index] in ("no constraint", f"works at {best.value:.6g}"):
                    continue
                found = self.constraint(session, kind, pin, rising, side, slews[middle], slews[middle],
                                        windows[slews[middle]], together, above=best.value)
                if found is not None and found.value > best.value:
                    again[index] = found
            if not again:
                break
            values.update(again)
            outcome.update(again)
            chosen = largest({index: found.value for index, found in values.items()})
        else:
            raise CharacteriseError(f"{self.cell.name} {self.corner.name} {kind} {pin}: no case works at "
                                    f"the largest value after {len(cases)} rounds")
        side, together = cases[chosen]
        self.chosen[kind, rising] = cases[chosen]

        # the centre point of the chosen case is already known
        def point(row, column, guess, slope, spread):
            return self.constraint(session, kind, pin, rising, side, slews[row], slews[column],
                                   windows[slews[column]], together, guess, slope, spread=spread)

        searched = fill(point, len(slews), {(middle, middle): values[chosen]}, prior, self.misses)
        grid = [[found.value for found in line] for line in searched]
        self.priors[kind, rising] = grid
        return {"side": side,
                "together": together,
                "centre_ns": {f"{logic.when(case)} {self.move_name(pin, both)}":
                              outcome[index].value if isinstance(outcome[index], Found) else outcome[index]
                              for index, (case, both) in enumerate(cases)},
                "data_slews_ns": slews,
                "clock_slews_ns": slews,
                "values_ns": grid,
                "disturbed_ns": [[found.below for found in line] for line in searched]}

    def move_name(self, pin: str, together: bool) -> str:
        if self.partner[pin] is None:
            return "alone"
        return "together" if together else "apart"

    # --- pulse width ---

    def evaluate_times(self, session: Session, load: float, slews: list[float] | None = None,
                       edges: dict[float, float] | None = None) -> list[dict]:
        """Time from CLK at 50% to the falling output at 10% of VDD under a long
        CLK pulse, for every output, vector and CLK slew (the constraint slews
        unless given). Where edges gives the evaluate delay and transition at
        a CLK slew, the first run stops after twice that; its time step is
        that of the full run, so what it measures is the same."""
        found = []
        for output in self.cell.outputs:
            for state in self.legal_states():
                if not self.falls(output, state):
                    continue
                for clock_slew in slews or self.constraint_slews:
                    clock = START_NS + clock_slew / 0.6 / 2
                    stop = clock + clock_slew / 0.6 + SETTLE_NS + SETTLE_NS_PER_PF * load
                    step = stop / RUN_STEPS
                    if edges:
                        stop = min(stop, clock + clock_slew / 0.6 + 2 * edges[clock_slew] + WINDOW_NS)
                    where = (f"{self.cell.name} {self.corner.name} CLK high pulse width {output} from "
                             f"{logic.when(state)} clock slew {clock_slew:g} ns")

                    def evaluate(stop_ns):
                        commands = [self.hold(name, value) for name, value in state.items()]
                        commands.append(self.pulse(clock, stop_ns + 1, clock_slew))
                        table = self.transient(session, commands, [output], stop_ns, step, load)
                        return crossing(table["time"], table[f"v({output.lower()})"],
                                        EVALUATED * self.vdd, False) * 1e9 - clock

                    time = longer_runs(evaluate, stop, where, "does not fall",
                                       f"{output} had not reached {EVALUATED * self.vdd:.3g} V")
                    found.append({"output": output, "state": state, "when": logic.when(state),
                                  "clock_slew_ns": clock_slew, "time_ns": time})
        return found

    def pulse_trial(self, session: Session, output: str, state: dict, width_ns: float, clock_slew: float,
                    load: float, long_ns: float) -> bool:
        """A CLK pulse of width_ns (50% to 50%) works when the output reaches 10%
        of VDD at most 1% later than under a long pulse"""
        return self.pulse_margin(session, output, state, width_ns, clock_slew, load, long_ns) >= 0

    def pulse_margin(self, session: Session, output: str, state: dict, width_ns: float, clock_slew: float,
                     load: float, long_ns: float) -> float:
        """Share of the long pulse's time to 10% of VDD left before the
        output is 1% late, within -1 and 1"""
        clock_length = clock_slew / 0.6
        clock = START_NS + clock_length / 2
        stop = clock + max(width_ns + clock_length / 2, long_ns) * (1 + 2 * PUSH_OUT) + WINDOW_NS
        commands = [self.hold(name, value) for name, value in state.items()]
        commands.append(self.pulse(clock, clock + width_ns, clock_slew))
        table = self.transient(session, commands, [output], stop, stop / RUN_STEPS, load)
        try:
            time = crossing(table["time"], table[f"v({output.lower()})"], EVALUATED * self.vdd, False) * 1e9
        except MeasurementError:
            return -1.0
        return max(-1.0, min(1.0, (long_ns * (1 + PUSH_OUT) - (time - clock)) / long_ns))

    def evaluate_width(self, session: Session, times: list[dict]) -> dict:
        """Shortest CLK high pulse at each constraint CLK slew, at the largest
        load, for the vector that evaluates slowest at that slew (times from
        evaluate_times); the longest of these is the cell's min_pulse_width_high"""
        load = max(self.loads)
        widths = []
        for clock_slew in self.constraint_slews:
            worst = slowest([entry for entry in times if entry["clock_slew_ns"] == clock_slew], "time_ns")
            clock_length = clock_slew / 0.6
            passing = worst["time_ns"] + clock_length / 2 + WINDOW_NS
            failing = max(1.01 * clock_length, 0.25 * worst["time_ns"])
            where = (f"{self.cell.name} {self.corner.name} CLK high pulse width {worst['output']} from "
                     f"{worst['when']} clock slew {clock_slew:g} ns")
            try:
                width = search(lambda value: self.pulse_margin(session, worst["output"], worst["state"], value,
                                                               clock_slew, load, worst["time_ns"]),
                               passing, failing).value
            except (SpiceError, MeasurementError, SearchError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
            widths.append({"output": worst["output"], "when": worst["when"], "clock_slew_ns": clock_slew,
                           "evaluate_ns": worst["time_ns"], "width_ns": width})
        widest = slowest(widths, "width_ns")
        return {"load_pf": load, "width_ns": widest["width_ns"], "worst": widest, "widths": widths}

    # --- precharge ---

    def earliest_change(self, constraints: list[dict], clock_slew: float) -> float:
        """The earliest data change after CLK falls that every hold of the cell
        allows at this CLK slew and the centre data slew, and never before the
        fall itself"""
        centre = self.constraint_slews[len(self.constraint_slews) // 2]
        holds = [table["values_ns"][table["data_slews_ns"].index(centre)][table["clock_slews_ns"].index(clock_slew)]
                 for entry in constraints if entry["kind"] == "hold" for table in (entry["rise"], entry["fall"])
                 if table is not None]
        if not holds:
            raise CharacteriseError(f"{self.cell.name}: no hold was measured")
        return max(0.0, *holds)

    def precharge_wave(self, session: Session, output: str, before: dict, after: dict, clock_slew: float,
                       load: float, high_ns: float, change_ns: float, low_ns: float | None,
                       stop_ns: float, step_ns: float | None = None) -> tuple[dict, float]:
        """CLK high for high_ns with the vector before, then low, rising again
        after low_ns (50% to 50%) where it is given; the data moves to the
        vector after, reaching 50% change_ns after CLK falls. Returns the
        waveform and the time at which CLK falls through 50%."""
        data_slew = self.constraint_slews[len(self.constraint_slews) // 2]
        clock_length = clock_slew / 0.6
        rise = START_NS + clock_length / 2
        fall = rise + high_ns
        commands = []
        for pin, level in before.items():
            if after[pin] == level:
                commands.append(self.hold(pin, level))
            else:
                commands.append(self.edge(pin, bool(after[pin]), fall + change_ns, data_slew))
        if low_ns is None:
            commands.append(self.pulse(rise, fall, clock_slew))
        else:
            half = clock_length / 2
            knots = [(rise - half, 0.0), (rise + half, self.vdd), (fall - half, self.vdd), (fall + half, 0.0),
                     (fall + low_ns - half, 0.0), (fall + low_ns + half, self.vdd)]
            text = " ".join(f"{time:.6g}n {volts:g}" for time, volts in knots)
            commands.append(f"alter @v{self.clock.lower()}[pwl] = [ 0 0 {text} 1 {self.vdd:g} ]")
        stop = fall + stop_ns
        table = self.transient(session, commands, list(self.cell.outputs), stop,
                               step_ns or stop / RUN_STEPS, load)

        # the vector before must have evaluated, so that the output starts low
        time = table["time"] * 1e9
        evaluated = table[f"v({output.lower()})"][(time >= rise) & (time <= fall - clock_length / 2)]
        if not np.any(evaluated < EVALUATED * self.vdd):
            raise CharacteriseError(f"{self.cell.name} {self.corner.name}: {output} did not evaluate below "
                                    f"{EVALUATED * self.vdd:.3g} V from {logic.when(before)} in a "
                                    f"{high_ns:.4g} ns CLK pulse")
        return table, fall

    def precharge_times(self, session: Session, load: float, times: list[dict], constraints: list[dict],
                        edges: dict[float, float] | None = None) -> list[dict]:
        """Time from CLK falling through 50% until both outputs stay at or above
        90% of VDD, with the next vector held through the low phase from the
        earliest change that the holds allow; for every output that evaluated
        low, the vector that pulled it low, every next vector and CLK slew.
        Where edges gives the precharge delay and transition at a CLK slew,
        the first run stops after twice that and the latest data change, with
        the time step of the full run."""
        found = []
        for clock_slew in self.constraint_slews:
            change = self.earliest_change(constraints, clock_slew)
            for entry in times:
                if entry["clock_slew_ns"] != clock_slew:
                    continue
                output, before = entry["output"], entry["state"]
                # the previous evaluate runs twice its time to 10%, so the output starts near ground
                high = 2 * entry["time_ns"] + clock_slew / 0.6
                for after in self.legal_states():
                    where = (f"{self.cell.name} {self.corner.name} CLK low pulse width: {output} low from "
                             f"{logic.when(before)}, next vector {logic.when(after)}, clock slew {clock_slew:g} ns")

                    full = clock_slew / 0.6 + SETTLE_NS + SETTLE_NS_PER_PF * load
                    step = (START_NS + clock_slew / 0.6 / 2 + high + full) / RUN_STEPS
                    stop = full
                    if edges:
                        stop = min(full, clock_slew / 0.6 + max(change, 0.0) + 2 * edges[clock_slew] + WINDOW_NS)

                    def precharge(stop_ns):
                        table, fall = self.precharge_wave(session, output, before, after, clock_slew, load,
                                                          high, change, None, stop_ns, step)
                        return max(last_rise(table["time"] * 1e9, table[f"v({pin.lower()})"],
                                             PRECHARGED * self.vdd, fall) for pin in self.cell.outputs) - fall

                    time = longer_runs(precharge, stop, where,
                                       "below", f"an output had not stayed above {PRECHARGED * self.vdd:.3g} V")
                    found.append({"output": output, "state": before, "when": logic.when(before),
                                  "next": after, "next_when": logic.when(after), "clock_slew_ns": clock_slew,
                                  "high_ns": high, "change_ns": change, "time_ns": time})
        return found

    def low_trial(self, session: Session, worst: dict, width_ns: float, load: float) -> float:
        """The lower output voltage when CLK starts to rise after a low phase of
        width_ns (50% to 50%)"""
        clock_length = worst["clock_slew_ns"] / 0.6
        start = width_ns - clock_length / 2
        table, fall = self.precharge_wave(session, worst["output"], worst["state"], worst["next"],
                                          worst["clock_slew_ns"], load, worst["high_ns"], worst["change_ns"],
                                          width_ns, start + WINDOW_NS)
        time = table["time"] * 1e9
        return min(float(np.interp(fall + start, time, table[f"v({pin.lower()})"])) for pin in self.cell.outputs)

    def edges(self, timing: list[dict], edge: str) -> dict[float, float]:
        """The longest delay plus transition of a CLK edge at the largest load,
        for each constraint CLK slew"""
        return {clock_slew: max(self.clock_point(timing, edge, clock_slew, max(self.loads), ("delay_ns", "slew_ns")))
                for clock_slew in self.constraint_slews}

    def precharge_width(self, session: Session, times: list[dict], constraints: list[dict],
                        edges: dict[float, float] | None = None) -> dict:
        """Shortest CLK low phase after which both outputs are within 10% of VDD
        when CLK starts to rise, at the largest load, for the slowest pair of
        vectors at each constraint CLK slew; the longest is the cell's
        min_pulse_width_low. The footer starts to conduct during the rising
        ramp, so the outputs are judged where it starts, and the width, counted
        50% to 50%, holds half the ramp beyond the precharge. Each width is found
        by bisection on real pulses and rounded up to a whole picosecond."""
        load = max(self.loads)
        measured = self.precharge_times(session, load, times, constraints, edges)
        widths = []
        for clock_slew in self.constraint_slews:
            worst = slowest([entry for entry in measured if entry["clock_slew_ns"] == clock_slew], "time_ns")
            clock_length = clock_slew / 0.6
            where = (f"{self.cell.name} {self.corner.name} CLK low pulse width: {worst['output']} low from "
                     f"{worst['when']}, next vector {worst['next_when']}, clock slew {clock_slew:g} ns")

            def margin(value):
                return self.low_trial(session, worst, value, load) / self.vdd - PRECHARGED

            passing = worst["time_ns"] + clock_length / 2 + PRECHARGE_LEAD_NS
            shortest = 1.01 * clock_length
            failing = max(shortest, 0.5 * worst["time_ns"] + clock_length / 2)
            try:
                first = margin(shortest)
                if first >= 0:
                    width = shortest
                else:
                    width = search(margin, passing, failing,
                                   failing_margin=first if failing == shortest else None).value
            except (SpiceError, MeasurementError, CharacteriseError) as error:
                raise CharacteriseError(f"{where}: {error}") from None
            widths.append({"output": worst["output"], "when": worst["when"], "next_when": worst["next_when"],
                           "clock_slew_ns": clock_slew, "precharge_ns": worst["time_ns"],
                           "width_ns": math.ceil(width * 1000 - 1e-9) / 1000})
        widest = slowest(widths, "width_ns")
        return {"load_pf": load, "width_ns": widest["width_ns"], "worst": widest, "widths": widths,
                "vectors": measured}

    # --- all ---

    def characterise(self) -> dict:
        result = {}
        with self.session() as session:
            states = [{**state, self.clock: level} for level in (0, 1) for state in self.legal_states()]
            with self.profile.part("leakage"):
                result["leakage"] = self.leakage(session, states)
            # the evaluate edges, then min_pulse_width_high, which the precharge edges start after
            arcs = self.clock_arcs()
            evaluates = []
            for arc in arcs:
                print(f"  {self.cell.name} {self.corner.name}: {arc.related} -> {arc.output} evaluate", flush=True)
                evaluates.append({"fall": self.edge_table(session, arc, False)})
            with self.profile.part("pulse widths"):
                print(f"  {self.cell.name} {self.corner.name}: CLK high pulse width", flush=True)
                times = self.evaluate_times(session, max(self.loads), edges=self.edges(evaluates, "fall"))
                high = self.evaluate_width(session, times)
            self.evaluate_ns = high["width_ns"]
            with self.profile.part("evaluated states"):
                self.circuits = self.evaluated(session)
            timing = []
            for arc, evaluate in zip(arcs, evaluates):
                print(f"  {self.cell.name} {self.corner.name}: {arc.related} -> {arc.output} precharge", flush=True)
                timing.append({"related": arc.related, "output": arc.output, "sense": arc.sense,
                               "when": self.cell.falls_when(arc.output),
                               "rise": self.edge_table(session, arc, True),
                               "fall": evaluate["fall"]})
            capacitance = pin_capacitance(timing)
            with self.profile.part("energy and pin capacitance"):
                for pin in self.partner:
                    capacitance[pin] = {"rise_pf": self.data_capacitance(session, pin, True),
                                        "fall_pf": self.data_capacitance(session, pin, False)}
            windows = {slew: self.window(timing, slew) for slew in self.constraint_slews}
            constraints = []
            for pin in self.partner:
                for kind in ("setup", "hold"):
                    print(f"  {self.cell.name} {self.corner.name}: {kind} {pin}", flush=True)
                    with self.profile.part(kind):
                        constraints.append({"pin": pin, "kind": kind,
                                            "rise": self.constraint_table(session, kind, pin, True, windows),
                                            "fall": self.constraint_table(session, kind, pin, False, windows)})
            with self.profile.part("pulse widths"):
                print(f"  {self.cell.name} {self.corner.name}: CLK low pulse width", flush=True)
                low = self.precharge_width(session, times, constraints, self.edges(timing, "rise"))
        return {**self.summary(), **result, "capacitance": capacitance, "timing": timing,
                "constraints": constraints, "clock": {"pin": self.clock, "min_pulse_width_high": high, "min_pulse_width_low": low},
                "pairs": [list(pair) for pair in self.cell.pairs], "runs": self.runs, "profile": self.profile.table()}
