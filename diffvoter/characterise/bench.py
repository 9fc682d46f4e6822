"""Constraint bench for the precharged cells and the flip-flop"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diffvoter import library, liberty
from diffvoter.characterise import logic
from diffvoter.characterise.cell import START_NS, CharacteriseError, corners
from diffvoter.characterise.dynamic import PRECHARGED, WINDOW_DELAYS, WINDOW_NS, DynamicCharacteriser
from diffvoter.characterise.measure import MeasurementError, last_crossing, read_table
from diffvoter.characterise.sequential import (PUSH_OUT, RECORD_NS, SETTLED, STANDING, Response,
                                               SequentialCharacteriser, margin)
from diffvoter.characterise.session import Session, SpiceError

SHARE = 0.3          # of the constraint's magnitude
DELAY_SHARE = 0.1    # of the evaluate delay
LEAST_NS = 0.002


class BenchError(RuntimeError):
    """A constraint that could not be read or applied"""


def shortened(value_ns: float, delay_ns: float) -> float:
    """The value less the largest of 30% of its magnitude, 10% of the delay and 2 ps"""
    return value_ns - max(SHARE * abs(value_ns), DELAY_SHARE * delay_ns, LEAST_NS)


@dataclass
class Verdict:
    """One constraint: whether every case works at the value and one is
    disturbed at the shortened value"""
    name: str
    value_ns: float
    short_ns: float
    failing: list[str]       # cases disturbed at the value
    disturbed: list[str]     # cases disturbed at the shortened value
    cases: int

    @property
    def passed(self) -> bool:
        return not self.failing and bool(self.disturbed)

    def line(self) -> str:
        if self.failing:
            state = f"FAIL: disturbed at the value in {', '.join(self.failing)}"
        elif not self.disturbed:
            state = f"FAIL: no case of {self.cases} disturbed at {self.short_ns:.4g} ns"
        else:
            state = f"pass: {len(self.disturbed)} of {self.cases} cases disturbed at {self.short_ns:.4g} ns"
        return f"{self.name} {self.value_ns:.4g} ns: {state}"


@dataclass
class Unconstrained:
    """A data edge that Liberty gives no constraint: no case may be
    disturbed at the failing bound of the characteriser's search"""
    name: str
    bound_ns: float
    disturbed: list[str]
    cases: int

    @property
    def passed(self) -> bool:
        return self.cases > 0 and not self.disturbed

    def line(self) -> str:
        if not self.cases:
            state = "FAIL: no case was run"
        elif self.disturbed:
            state = f"FAIL: disturbed at the failing bound in {', '.join(self.disturbed)}"
        else:
            state = f"pass: none of {self.cases} cases disturbed at the failing bound"
        return f"{self.name} no constraint, bound {self.bound_ns:.4g} ns: {state}"


@dataclass(frozen=True)
class Point:
    """What Liberty gives for one precharged cell"""
    constraints: dict          # (pin, kind, rising) -> value at the centre slews
    holds_at: dict             # (pin, rising) -> hold at the centre data slew and the largest CLK slew
    high_ns: float
    low_ns: float
    delays: dict               # (clock slew, load) -> slowest CLK to output fall delay


def table_value(group: liberty.Group, first: float, second: float) -> float:
    rows, columns = liberty.index(group, "index_1"), liberty.index(group, "index_2")
    if first not in rows or second not in columns:
        raise BenchError(f"table {group.kind} has no point at {first:g}, {second:g}")
    return liberty.values(group)[rows.index(first)][columns.index(second)]


def read_point(path: Path, cell: library.Cell, centre: float, largest: float, loads: list[float]) -> Point:
    try:
        group = liberty.read(path).child("cell", cell.name)
        clock = group.child("pin", cell.clock)
        widths = {}
        for kind in ("min_pulse_width_high", "min_pulse_width_low"):
            if kind not in clock.attributes:
                raise BenchError(f"{path}: {cell.name} pin {cell.clock} has no {kind}")
            widths[kind] = float(clock.attributes[kind])
        constraints, holds_at = {}, {}
        for pin in cell.data:
            for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_falling")):
                found = [timing for timing in group.child("pin", pin).children("timing")
                         if timing.attributes.get("timing_type") == timing_type
                         and timing.attributes.get("related_pin") == cell.clock]
                if len(found) != 1:
                    raise BenchError(f"{path}: {cell.name} pin {pin} has {len(found)} {timing_type} groups")
                tables = [(rising, table) for rising, table in ((True, "rise_constraint"), (False, "fall_constraint"))
                          if found[0].children(table)]
                if not tables:
                    raise BenchError(f"{path}: {cell.name} pin {pin} {timing_type} has no table")
                for rising in (True, False):
                    constraints[pin, kind, rising] = None
                for rising, table in tables:
                    constraints[pin, kind, rising] = table_value(found[0].child(table), centre, centre)
                    if kind == "hold":
                        holds_at[pin, rising] = table_value(found[0].child(table), centre, largest)
        delays = {}
        for output in cell.outputs:
            for timing in group.child("pin", output).children("timing"):
                if timing.attributes.get("related_pin") != cell.clock:
                    continue
                for slew in (centre, largest):
                    for load in (min(loads), max(loads)):
                        value = table_value(timing.child("cell_fall"), slew, load)
                        delays[slew, load] = max(delays.get((slew, load), value), value)
        if len(delays) != 4:
            raise BenchError(f"{path}: {cell.name} has no CLK to output delay")
    except liberty.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    except ValueError as error:
        raise BenchError(f"{path}: {cell.name}: {error}") from None
    return Point(constraints, holds_at, widths["min_pulse_width_high"], widths["min_pulse_width_low"], delays)


class ConstraintBench(DynamicCharacteriser):
    """Applies the Liberty constraints of one precharged cell at one corner"""

    def __init__(self, cell: library.Cell, *arguments):
        super().__init__(cell, *arguments)
        self.centre = self.constraint_slews[len(self.constraint_slews) // 2]
        self.largest = max(self.constraint_slews)

    def setup_hold(self, session: Session, point: Point, pin: str, kind: str,
                   rising: bool) -> Verdict | Unconstrained:
        value = point.constraints[pin, kind, rising]
        delay = point.delays[self.centre, self.constraint_load]
        window = WINDOW_DELAYS * delay + WINDOW_NS
        trial_of = self.setup_trial if kind == "setup" else self.hold_trial
        passing, bound = self.bounds(self.centre, self.centre, window)
        short = bound if value is None else shortened(value, delay)
        failing, disturbed, cases = [], [], 0
        moves = (False, True) if self.partner[pin] is not None else (False,)
        for side in self.decisive(pin):
            side = self.others(side, pin)
            for together in moves:
                case = f"{logic.when(side) or 'alone'} {self.move_name(pin, together)}"

                def run(offset):
                    return trial_of(session, pin, rising, side, offset, self.centre, self.centre, window,
                                    together=together)

                reference = run(passing)
                if reference.delay_ns is None:
                    raise BenchError(f"{self.cell.name} {kind} {pin} {case}: no edge at the settled data")
                cases += 1
                if value is not None and run(value).disturbed(self.vdd, reference.delay_ns):
                    failing.append(case)
                if run(short).disturbed(self.vdd, reference.delay_ns):
                    disturbed.append(case)
        name = f"{self.cell.name} {self.corner.name} {kind} {pin} {'rise' if rising else 'fall'}"
        if value is None:
            return Unconstrained(name, bound, disturbed, cases)
        return Verdict(name, value, short, failing, disturbed, cases)

    def high_width(self, session: Session, point: Point, times: list[dict]) -> Verdict:
        """Every vector evaluates at most 1% late under a pulse of the width"""
        load = max(self.loads)
        value = point.high_ns
        short = shortened(value, point.delays[self.largest, load])
        failing, disturbed = [], []
        for entry in times:
            case = f"{entry['output']} from {entry['when']}"
            if not self.pulse_trial(session, entry["output"], entry["state"], value, self.largest, load,
                                    entry["time_ns"]):
                failing.append(case)
            if not self.pulse_trial(session, entry["output"], entry["state"], short, self.largest, load,
                                    entry["time_ns"]):
                disturbed.append(case)
        name = f"{self.cell.name} {self.corner.name} min_pulse_width_high at CLK slew {self.largest:g} ns"
        return Verdict(name, value, short, failing, disturbed, len(times))

    def low_width(self, session: Session, point: Point, times: list[dict]) -> Verdict:
        """Both outputs are within 10% of VDD when CLK starts to rise, after a
        low phase of the width, for every pair of vectors; the data moves at the
        earliest change that the Liberty holds allow"""
        load = max(self.loads)
        value = point.low_ns
        short = max(shortened(value, point.delays[self.largest, load]), 1.01 * self.largest / 0.6)
        change = max(0.0, *point.holds_at.values())
        failing, disturbed, cases = [], [], 0
        for entry in times:
            for after in self.legal_states():
                worst = {"output": entry["output"], "state": entry["state"], "next": after,
                         "clock_slew_ns": self.largest, "high_ns": 2 * entry["time_ns"] + self.largest / 0.6,
                         "change_ns": change}
                case = f"{entry['output']} from {entry['when']} to {logic.when(after)}"
                cases += 1
                if self.low_trial(session, worst, value, load) < PRECHARGED * self.vdd:
                    failing.append(case)
                if self.low_trial(session, worst, short, load) < PRECHARGED * self.vdd:
                    disturbed.append(case)
        name = f"{self.cell.name} {self.corner.name} min_pulse_width_low at CLK slew {self.largest:g} ns"
        return Verdict(name, value, short, failing, disturbed, cases)

    def run(self, path: Path) -> list[Verdict | Unconstrained]:
        point = read_point(path, self.cell, self.centre, self.largest, self.loads)
        verdicts = []
        with Session(self.deck(), self.folder, self.pdk_root) as session:
            for pin in self.cell.data:
                for kind in ("setup", "hold"):
                    for rising in (True, False):
                        verdicts.append(self.setup_hold(session, point, pin, kind, rising))
                        print(verdicts[-1].line(), flush=True)
            times = self.evaluate_times(session, max(self.loads), [self.largest])
            for check in (self.high_width, self.low_width):
                verdicts.append(check(session, point, times))
                print(verdicts[-1].line(), flush=True)
        return verdicts


# --- flip-flop ---

# data slew and CLK slew of each applied table point: the centre and the two far corners
PAIRS = ((0.2, 0.2), (0.02, 1.5), (1.5, 0.02))

# every constraint of a flip-flop: kind, constrained pin edge
CONSTRAINTS = (("setup", True), ("setup", False), ("hold", True), ("hold", False),
               ("recovery", True), ("removal", True))

# Runs take the table options and at most this time step, where the
# characteriser's searches take a 40th of the run. At both corners a 5 ps
# step moved no margin of the 36 cases by more than 0.003 from this one.
FINE_STEP_PS = 10.0


@dataclass(frozen=True)
class Case:
    """One table entry of one constraint"""
    kind: str
    rising: bool
    data_slew_ns: float
    clock_slew_ns: float
    value_ns: float


@dataclass
class Applied:
    """A case run at its Liberty value against the run at the passing bound"""
    name: str
    case: Case
    reference_ns: float | None
    response: Response
    target: int
    vdd: float

    @property
    def margin(self) -> float:
        return margin(self.response, self.vdd, self.target, self.reference_ns)

    @property
    def passed(self) -> bool:
        return self.margin >= 0

    def reason(self) -> str:
        response, vdd = self.response, self.vdd
        if abs(response.final_v - self.target * vdd) > SETTLED * vdd:
            return f"Q ends at {response.final_v:.4g} V, not within {SETTLED:.0%} of VDD of {self.target}"
        if self.reference_ns is None:
            return f"Q moves by {response.excursion_v / vdd:.1%} of VDD, against {STANDING:.0%}"
        if response.delay_ns is None:
            return "Q never crosses half swing"
        late = response.delay_ns / self.reference_ns - 1
        return (f"CLK to Q {response.delay_ns * 1e3:.1f} ps against {self.reference_ns * 1e3:.1f} ps, "
                f"{late:.1%} late against {PUSH_OUT:.0%}")

    def line(self) -> str:
        state = f"pass: margin {self.margin:.3f}" if self.passed else f"FAIL: {self.reason()}"
        return f"{self.name} {self.case.value_ns:.4g} ns: {state}"


def liberty_cases(path: Path, cell: library.Cell, pairs=PAIRS) -> list[Case]:
    """The constraint values of the flip-flop at each slew pair"""
    clear = cell.clear.lstrip("!")
    cases = []
    try:
        group = liberty.read(path).child("cell", cell.name)
        for kind, rising in CONSTRAINTS:
            pin = cell.next_state if kind in ("setup", "hold") else clear
            found = [timing for timing in group.child("pin", pin).children("timing")
                     if timing.attributes.get("timing_type") == f"{kind}_rising"
                     and timing.attributes.get("related_pin") == cell.clocked_on]
            if len(found) != 1:
                raise BenchError(f"{path}: {cell.name} pin {pin} has {len(found)} {kind}_rising groups")
            table = found[0].child("rise_constraint" if rising else "fall_constraint")
            for data_slew, clock_slew in pairs:
                value = liberty.entry(table, data_slew, clock_slew)[2]
                cases.append(Case(kind, rising, data_slew, clock_slew, value))
    except liberty.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    except ValueError as error:
        raise BenchError(f"{path}: {cell.name}: {error}") from None
    return cases


def windows(path: Path, cell: library.Cell, slews: set[float], load_pf: float) -> dict[float, float]:
    """Time allowed for Q after the last ramp of a run: a multiple of the
    slowest Liberty delay of Q at the load and each CLK slew"""
    try:
        timings = liberty.read(path).child("cell", cell.name).child("pin", cell.outputs[0]).children("timing")
        found = {}
        for slew in slews:
            delays = [liberty.entry(timing.child(table), slew, load_pf)[2] for timing in timings
                      for table in ("cell_rise", "cell_fall") if timing.children(table)]
            if not delays:
                raise BenchError(f"{path}: {cell.name} has no delay of {cell.outputs[0]}")
            found[slew] = WINDOW_DELAYS * max(delays) + WINDOW_NS
    except liberty.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    return found


class FlipFlopBench(SequentialCharacteriser):
    """Applies the Liberty setup, hold, recovery and removal of one flip-flop
    at one corner, each in one plain transient with a fixed fine step that
    starts cleared and writes the race's state with the characteriser's edges"""

    def applied(self, session: Session, case: Case, value_ns: float, window_ns: float) -> Response:
        """One run with the constrained pin at value_ns from the rising CLK"""
        race = self.race(case.kind, case.rising)
        held = self.held(race)
        start, written = self.written(race.stored if race.inputs[self.reset] else None, 0, race.inputs[self.data])
        racing = self.racing(case.kind, case.rising, value_ns, case.data_slew_ns, case.clock_slew_ns,
                             RECORD_NS + START_NS)
        stop = max(edge.end_ns for edge in racing) + window_ns
        output = f"v({self.output.lower()})"
        data = self.folder / "applied.txt"
        data.unlink(missing_ok=True)
        commands = [self.wave(pin, start[pin], [edge for edge in written + racing if edge.pin == pin])
                    for pin in self.cell.inputs]
        step = FINE_STEP_PS * 1e-3
        commands += [f"alter cload_{self.output.lower()} = {self.constraint_load:g}p",
                     f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                     f"wrdata {data.name} {output}",
                     "destroy all"]
        session.run(commands)
        table = read_table(data, [output])
        time, wave = table["time"], table[output]

        # Q must hold the race's level where its first ramp begins
        began = min(edge.begin_ns for edge in racing) * 1e-9
        before = float(np.interp(began, time, wave))
        if abs(before - held * self.vdd) > SETTLED * self.vdd:
            raise MeasurementError(f"{self.output} is at {before:.4g} V where the race begins, so the "
                                   f"clock pulse before it did not store {held}")
        observe = began if race.target == held else racing[1].begin_ns * 1e-9
        excursion = float(np.max(np.abs(wave[time >= observe] - before)))
        try:
            crossed = last_crossing(time, wave, self.vdd / 2, bool(race.target), observe) * 1e9 - racing[1].middle_ns
        except MeasurementError:
            crossed = None
        return Response(crossed, excursion, float(wave[-1]))

    def apply(self, session: Session, case: Case, window_ns: float) -> Applied:
        race = self.race(case.kind, case.rising)
        pin = self.constrained(case.kind)
        name = (f"{self.cell.name} {self.corner.name} {case.kind} {pin} {'rise' if case.rising else 'fall'} "
                f"at {pin} slew {case.data_slew_ns:g} ns, {self.clock} slew {case.clock_slew_ns:g} ns")
        try:
            passing = self.bounds(case.data_slew_ns, case.clock_slew_ns)[0]
            reference = self.applied(session, case, passing, window_ns)
            standing = race.target == self.held(race)
            if margin(reference, self.vdd, race.target, None if standing else np.inf) < 0:
                raise BenchError(f"{name}: disturbed at the passing bound {passing:.4g} ns")
            response = self.applied(session, case, case.value_ns, window_ns)
        except (SpiceError, MeasurementError) as error:
            raise BenchError(f"{name}: {error}") from None
        return Applied(name, case, None if standing else reference.delay_ns, response, race.target, self.vdd)

    def run(self, path: Path) -> list[Applied]:
        cases = liberty_cases(path, self.cell)
        allowed = windows(path, self.cell, {case.clock_slew_ns for case in cases}, self.constraint_load)
        verdicts = []
        try:
            with Session(self.deck(), self.folder, self.pdk_root) as session:
                for case in cases:
                    verdicts.append(self.apply(session, case, allowed[case.clock_slew_ns]))
                    print(verdicts[-1].line(), flush=True)
        except SpiceError as error:
            raise BenchError(f"{self.cell.name} {self.corner.name}: {error}") from None
        return verdicts


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="apply the Liberty constraints of the precharged cells and the "
                                                 "flip-flop in ngspice")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", help="default: every precharged cell and flip-flop of the library")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, required=True, help="the report, one line a constraint")
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        print("bench: PDK_ROOT is not set", file=sys.stderr)
        return 1
    started = time.monotonic()
    verdicts = []
    try:
        known = corners()
        if args.corner not in known:
            raise BenchError(f"unknown corner {args.corner} (the specification has {', '.join(known)})")
        for name in args.cells or [entry.name for entry in library.CELLS if entry.dynamic or entry.sequential]:
            cell = library.cell(name)
            if not (cell.dynamic or cell.sequential):
                raise BenchError(f"{name} is neither a precharged cell nor a flip-flop")
            folder = args.out.parent / f"run_{args.corner}_{name}"
            kind = ConstraintBench if cell.dynamic else FlipFlopBench
            bench = kind(cell, known[args.corner], args.netlists / f"{name}.spice", folder,
                         Path(os.environ["PDK_ROOT"]))
            verdicts += bench.run(args.liberty)
    except (KeyError, BenchError, CharacteriseError, MeasurementError, SpiceError) as error:
        print(f"bench: {str(error).strip(chr(39))}", file=sys.stderr)
        return 1

    failed = [verdict for verdict in verdicts if not verdict.passed]
    lines = [verdict.line() for verdict in verdicts]
    lines.append(f"{len(verdicts) - len(failed)} of {len(verdicts)} constraints pass at {args.corner} "
                 f"in {time.monotonic() - started:.0f} s")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print(lines[-1])
    return 1 if failed or not verdicts else 0


if __name__ == "__main__":
    sys.exit(main())
