"""Flip-flop characterisation: judges, searches, named failures and one real run"""

import os
from pathlib import Path

import numpy as np
import pytest

from diffvoter import library
from diffvoter.characterise import cell, sequential
from diffvoter.characterise.cell import CharacteriseError
from diffvoter.characterise.search import BISECTIONS, SearchError
from diffvoter.characterise.measure import MeasurementError, last_crossing
from diffvoter.characterise.sequential import (PUSH_OUT, SETTLED, STANDING, Edge, Response, SequentialCharacteriser,
                                               disturbed)
from diffvoter.characterise.session import Session, SpiceError, circuit_numbers, nodesets, recorded

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/characterise"
NAME = "dv_tmrdff_1"
VDD = 1.2


# ngspice's numbers of the circuits, as store() finds them
CLOCKED = [("clocked", level, data) for level, clock, data in sequential.STATES if not clock] + [("clocked", None, 1)]
CIRCUITS = {"cleared": 9, **{state: number for number, state in enumerate(sequential.STATES, 1)},
            **{state: number for number, state in enumerate(CLOCKED, 10)}}


def characteriser(tmp_path, netlist=None):
    corner = cell.corners()["typ_1p20V_25C"]
    return SequentialCharacteriser(library.cell(NAME), corner, netlist or CASES / "dv_tmrdff_1.spice", tmp_path,
                                   Path(os.environ.get("PDK_ROOT", "/opt/pdk")))


# Library entry

def test_flip_flop_entry():
    print("reading the dv_tmrdff_1 entry")
    entry = library.cell(NAME)
    assert entry.sequential and not entry.dynamic
    assert (entry.next_state, entry.clocked_on, entry.clear) == ("D", "CLK", "!RESET_B")
    assert entry.function("Q") == "IQ"


def test_other_cells_refused(tmp_path):
    print("building a flip-flop characteriser for dv_maj3_1")
    corner = cell.corners()["typ_1p20V_25C"]
    with pytest.raises(CharacteriseError, match="dv_maj3_1 is not a flip-flop"):
        SequentialCharacteriser(library.cell("dv_maj3_1"), corner, CASES / "netlist.spice", tmp_path, Path("/opt/pdk"))


# Judge of a constraint or pulse run

@pytest.mark.parametrize("response, target, reference, expected", [
    (Response(0.2 * (1 + PUSH_OUT), 1.2, 1.2), 1, 0.2, False),          # push-out at the limit
    (Response(0.2 * (1 + PUSH_OUT) + 1e-6, 1.2, 1.2), 1, 0.2, True),    # just past it
    (Response(0.1, 1.2, 1.2), 1, 0.2, False),                            # earlier than the reference
    (Response(None, 0.0, 0.0), 1, 0.2, True),                            # never crossed
    (Response(0.2, 1.2, VDD * (1 - SETTLED)), 1, 0.2, False),           # ends at the settling bound
    (Response(0.2, 1.2, VDD * (1 - SETTLED) - 1e-6), 1, 0.2, True),     # ends just short of it
    (Response(0.2, 1.2, 0.0), 0, 0.2, False),                            # a fall that ends low
    (Response(0.2, 1.2, 1.2), 0, 0.2, True),                             # a fall that ends high
    (Response(None, STANDING * VDD, 0.0), 0, None, False),              # standing, moved by the limit
    (Response(None, STANDING * VDD + 1e-6, 0.0), 0, None, True),        # standing, moved just past it
    (Response(None, 0.0, VDD * SETTLED + 1e-6), 0, None, True),         # standing, ends off the rail
    (Response(5.0, 1.2, 1.2), 1, np.inf, False),                         # a reference run takes any delay
    (Response(None, 1.2, 1.2), 1, np.inf, True),                         # but must cross
])
def test_judge(response, target, reference, expected):
    print(f"judging {response} towards {target} against {reference}")
    assert disturbed(response, VDD, target, reference) is expected


@pytest.mark.parametrize("response, target, reference, expected", [
    (Response(0.21, 1.2, 1.2), 1, 0.2, 0.05),                  # push-out allowance left
    (Response(0.2, 1.2, 1.2 - 0.06), 1, 0.2, 0.05),            # nearer the rail limit
    (Response(None, 0.0, 0.7), 0, None, -1.0),                 # ends past half swing: a plain failure
    (Response(None, 0.7, 0.1), 0, None, -1.0),                 # a standing Q that moved past half swing
    (Response(None, 0.06, 0.0), 0, None, 0.05),
])
def test_margin(response, target, reference, expected):
    print(f"measuring the margin of {response} towards {target} against {reference}")
    assert sequential.margin(response, VDD, target, reference) == pytest.approx(expected)


def test_last_crossing():
    print("finding the last rising crossing of a wave that bounces")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert last_crossing(time, wave, 0.6, True) == pytest.approx(3.5)
    assert last_crossing(time, wave, 0.6, False) == pytest.approx(1.5)
    with pytest.raises(MeasurementError, match="does not fall"):
        last_crossing(time, wave, 0.6, False, 2.5)


# Waveforms and races

def test_wave_of_a_pulse(tmp_path):
    print("writing a 1 ns CLK pulse with 60 ps ramps")
    maker = characteriser(tmp_path)
    edges = [Edge("CLK", 1.0, 0.036, True), Edge("CLK", 2.0, 0.036, False)]
    assert maker.wave("CLK", 0, edges) == "alter @vclk[pwl] = [ 0 0 0.97n 0 1.03n 1.2 1.97n 1.2 2.03n 0 1 0 ]"
    assert maker.wave("D", 1, []) == "alter @vd[pwl] = [ 0 1.2 1 1.2 ]"


@pytest.mark.parametrize("edges", [
    [Edge("CLK", 1.0, 0.6, True), Edge("CLK", 1.5, 0.6, False)],         # overlapping ramps
    [Edge("CLK", 1.0, 0.06, True), Edge("CLK", 2.0, 0.06, True)],        # two rising edges
    [Edge("CLK", 0.01, 0.06, True)],                                      # a ramp before time zero
])
def test_wave_refused(tmp_path, edges):
    print(f"writing CLK with {edges}")
    with pytest.raises(CharacteriseError, match="overlap or do not alternate"):
        characteriser(tmp_path).wave("CLK", 0, edges)


@pytest.mark.parametrize("kind, rising, stored, start, target", [
    ("setup", True, 0, {"D": 0, "CLK": 0, "RESET_B": 1}, 1),
    ("setup", False, 1, {"D": 1, "CLK": 0, "RESET_B": 1}, 0),
    ("hold", True, 1, {"D": 0, "CLK": 0, "RESET_B": 1}, 0),
    ("hold", False, 0, {"D": 1, "CLK": 0, "RESET_B": 1}, 1),
    ("recovery", True, 0, {"D": 1, "CLK": 0, "RESET_B": 0}, 1),
    ("removal", True, 0, {"D": 1, "CLK": 0, "RESET_B": 0}, 0),
])
def test_races(tmp_path, kind, rising, stored, start, target):
    print(f"setting up the {kind} race of a {'rising' if rising else 'falling'} pin")
    race = characteriser(tmp_path).race(kind, rising)
    assert (race.stored, race.inputs, race.target) == (stored, start, target)


def test_falling_release_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no recovery for a falling pin"):
        characteriser(tmp_path).race("recovery", False)


# Constraint search with a judge in place of ngspice

def boundary_trials(maker, boundary_ns, kind="setup", calls=None):
    """A flip-flop that works at and above boundary_ns"""
    def trial(session, kind_, rising, value_ns, data_slew, clock_slew):
        if calls is not None:
            calls.append(value_ns)
        race = maker.race(kind_, rising)
        standing = race.target == (race.stored if race.inputs["RESET_B"] else 0)
        if standing:
            return Response(None, 0.0 if value_ns >= boundary_ns else VDD, race.target * VDD
                            if value_ns >= boundary_ns else (1 - race.target) * VDD)
        if value_ns >= boundary_ns:
            return Response(0.3, VDD, race.target * VDD)
        return Response(None, 0.0, (1 - race.target) * VDD)
    return trial


# 0.2 ns data and clock slew: bounds at +-0.6333 ns, steps of 1.24 ps
@pytest.mark.parametrize("kind, rising", [("setup", True), ("hold", False), ("recovery", True), ("removal", True)])
@pytest.mark.parametrize("boundary", [-0.633, -0.55, 0.04, 0.6])
def test_search_finds_the_boundary(tmp_path, monkeypatch, kind, rising, boundary):
    print(f"searching a {kind} boundary at {boundary} ns")
    maker = characteriser(tmp_path)
    calls = []
    monkeypatch.setattr(maker, "constraint_trial", boundary_trials(maker, boundary, calls=calls))
    found = maker.constraint(None, kind, rising, 0.2, 0.2)
    passing, failing = maker.bounds(0.2, 0.2)
    step = (passing - failing) / 2 ** BISECTIONS
    print(f"  {found.value:.4f} ns after {len(calls)} runs")
    assert boundary <= found.value <= boundary + step
    assert calls[0] == passing
    # a judge that only passes or fails gives the margins no slope, so the
    # false position steps are at most twice the bisection steps
    assert len(calls) <= 2 + 2 * BISECTIONS


def test_search_from_a_guess(tmp_path, monkeypatch):
    print("searching a setup boundary from a guess 20 steps off")
    maker = characteriser(tmp_path)
    calls = []
    monkeypatch.setattr(maker, "constraint_trial", boundary_trials(maker, 0.04, calls=calls))
    passing, failing = maker.bounds(0.2, 0.2)
    step = (passing - failing) / 2 ** BISECTIONS
    found = maker.constraint(None, "setup", True, 0.2, 0.2, guess=0.04 + 20 * step)
    print(f"  {found.value:.4f} ns after {len(calls)} runs")
    assert 0.04 <= found.value <= 0.04 + step
    assert failing not in calls
    assert len(calls) < 2 + BISECTIONS


def test_search_with_push_out(tmp_path, monkeypatch):
    print("searching a setup whose delay grows as the data comes later")
    maker = characteriser(tmp_path)

    # delay of 0.3 ns, pushed out by 1 ps for every ps short of 0.1 ns
    def trial(session, kind, rising, value_ns, data_slew, clock_slew):
        return Response(0.3 + max(0.0, 0.1 - value_ns), VDD, VDD)

    monkeypatch.setattr(maker, "constraint_trial", trial)
    found = maker.constraint(None, "setup", True, 0.2, 0.2).value
    assert 0.1 - 0.3 * PUSH_OUT - 1e-12 <= found <= 0.1 - 0.3 * PUSH_OUT + 0.002


@pytest.mark.parametrize("turns_again", [False, True])
def test_guarded_value(tmp_path, monkeypatch, turns_again):
    # the edge at 0.04 ns plus two resolutions, confirmed in a run of its
    # own; a judge that fails again just above the search's last pass must
    # fail the cell
    maker = characteriser(tmp_path)
    monkeypatch.setattr(maker, "constraint_trial", boundary_trials(maker, 0.04))
    found = maker.constraint(None, "hold", False, 0.2, 0.2)
    guarded = found.value + sequential.GUARD * found.finest
    print(f"edge {found.value:.5f} ns, guarded {guarded:.5f} ns")
    if not turns_again:
        assert maker.guarded(None, "hold", False, 0.2, 0.2, found) == pytest.approx(guarded)
        return
    monkeypatch.setattr(maker, "constraint_trial", boundary_trials(maker, guarded + found.finest / 10))
    with pytest.raises(CharacteriseError, match="hold D fall data slew 0.2 ns clock slew 0.2 ns: "
                                                "disturbed at .* plus its guard"):
        maker.guarded(None, "hold", False, 0.2, 0.2, found)


@pytest.mark.parametrize("boundary, message", [
    (2.0, "disturbed at the passing bound"),
    (-2.0, "not disturbed at the failing bound"),
])
def test_unbracketed_search_named(tmp_path, monkeypatch, boundary, message):
    print(f"searching a boundary at {boundary} ns, outside the bounds")
    maker = characteriser(tmp_path)
    monkeypatch.setattr(maker, "constraint_trial", boundary_trials(maker, boundary))
    with pytest.raises(SearchError) as caught:
        maker.constraint(None, "hold", True, 0.02, 1.5)
    text = str(caught.value)
    print(f"  {text}")
    for part in ("dv_tmrdff_1", "typ_1p20V_25C", "hold D rise", "storing 1", "data slew 0.02 ns",
                 "clock slew 1.5 ns", message):
        assert part in text


def test_never_capturing_named(tmp_path, monkeypatch):
    print("searching the setup of a flip-flop whose Q never moves")
    maker = characteriser(tmp_path)
    monkeypatch.setattr(maker, "constraint_trial", lambda *arguments, **keywords: Response(None, 0.0, 0.0))
    with pytest.raises(SearchError, match=r"setup D rise from !D&!CLK&RESET_B storing 0 data slew 0.2 ns "
                                          r"clock slew 0.02 ns: disturbed at the passing bound"):
        maker.constraint(None, "setup", True, 0.2, 0.02)


# Pulse widths

def pulse_trials(boundaries, calls):
    """Each race works from its own width on"""
    def trial(session, kind, race, width_ns, slew_ns):
        calls.append((race.text(), width_ns))
        works = width_ns >= boundaries[race.text()]
        return Response(0.2 if works else None, VDD, race.target * VDD if works else (1 - race.target) * VDD)
    return trial


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pulse_width_of_the_worse_race(tmp_path, monkeypatch, order):
    maker = characteriser(tmp_path)
    maker.windows = {0.02: 1.0}
    races = [race.text() for race in maker.pulse_races("high")]
    widths = [0.08, 0.12]
    boundaries = {races[index]: widths[position] for position, index in enumerate(order)}
    print(f"searching a high pulse where the races need {boundaries}")
    calls = []
    monkeypatch.setattr(maker, "pulse_trial", pulse_trials(boundaries, calls))
    found = maker.pulse_width(None, "high", 0.02)
    passing = 0.02 / 0.6 + 1.0
    assert 0.12 <= found["width_ns"] <= 0.12 + passing / 2 ** BISECTIONS
    print(f"  {found['width_ns']:.4f} ns in {len(calls)} runs")
    # two long pulses, the shortest pulse once, then one or both races at each step
    assert len(calls) <= 2 + 1 + 2 * BISECTIONS


def test_pulse_no_longer_than_its_ramps(tmp_path, monkeypatch):
    print("searching a low pulse at a 1.5 ns slew that works at once")
    maker = characteriser(tmp_path)
    maker.windows = {1.5: 1.0}
    calls = []
    monkeypatch.setattr(maker, "pulse_trial", pulse_trials({race.text(): 0.0 for race in maker.pulse_races("low")},
                                                           calls))
    found = maker.pulse_width(None, "low", 1.5)
    assert found["width_ns"] == pytest.approx(1.01 * 1.5 / 0.6)
    assert len(calls) == 4


def test_pulse_that_never_clears_named(tmp_path, monkeypatch):
    print("searching the clear pulse of a flip-flop that is never cleared")
    maker = characteriser(tmp_path)
    maker.windows = {0.2: 1.0}
    monkeypatch.setattr(maker, "pulse_trial", lambda *arguments: Response(None, 0.0, VDD))
    with pytest.raises(SearchError, match=r"clear pulse width slew 0.2 ns: disturbed at the passing bound .* "
                                          r"from D&!CLK&RESET_B storing 1"):
        maker.pulse_width(None, "clear", 0.2)


# Search window

def clock_tables(rise, fall, clear):
    table = lambda delay: {"slews_ns": [0.02, 0.2], "loads_pf": [0.001, 0.04], "delay_ns": [[delay, 9.0], [9.0, 9.0]]}
    return [{"related": "CLK", "rise": table(rise), "fall": table(fall)}, {"related": "RESET_B", "fall": table(clear)}]


@pytest.mark.parametrize("delays", [(0.1, 0.3, 0.2), (0.3, 0.1, 0.2), (0.1, 0.2, 0.3)])
def test_window_from_the_slowest_arc(tmp_path, delays):
    print(f"sizing the window from delays {delays} ns")
    window = characteriser(tmp_path).window(clock_tables(*delays), 0.02)
    assert window == pytest.approx(sequential.WINDOW_DELAYS * 0.3 + sequential.WINDOW_NS)


def test_window_without_the_point(tmp_path):
    with pytest.raises(CharacteriseError, match="no point at slew 1.5 ns"):
        characteriser(tmp_path).window(clock_tables(0.1, 0.1, 0.1), 1.5)


# Stored levels

def test_nodesets_of_the_cell_only():
    text = ("* Intermediate Transient Solution\n.ic v(xdut.s2_1) = 1.19996\n.ic v(clk) = 0\n"
            ".ic v(xdut.m1_1) = 7.2e-08\n")
    assert nodesets(text) == [".nodeset v(xdut.s2_1)=1.19996", ".nodeset v(xdut.m1_1)=7.2e-08"]
    assert nodesets(".ic v(d) = 1.2\n") == []
    with pytest.raises(MeasurementError, match="cannot read the node voltage"):
        nodesets(".ic v(xdut.s2_1) = nan1\n")


def test_recorded_node_voltages(tmp_path):
    record = tmp_path / "state.ic"
    with pytest.raises(MeasurementError, match="ngspice wrote no node voltages"):
        recorded(record, ".ic")
    record.write_text(".ic v(y_n) = 1.19\n.ic v(a) = 0\n")
    with pytest.raises(MeasurementError, match="name no node of the cell"):
        recorded(record, ".ic", ("Y_N",))
    record.write_text(".ic v(xdut.t) = 0.41\n.ic v(y_n) = 1.19\n")
    assert recorded(record, ".ic", ("Y_N",)) == [".ic v(xdut.t)=0.41", ".ic v(y_n)=1.19"]


def test_initial_conditions_of_the_cell_only():
    text = ".ic v(xdut.sfn_1) = 1.03038\n.ic v(q) = 0\n"
    assert nodesets(text, ".ic") == [".ic v(xdut.sfn_1)=1.03038"]


@pytest.mark.parametrize("level, clock, data, edges", [
    (1, 0, 0, [("RESET_B", 0.1, True), ("CLK", 0.6, True), ("CLK", 1.1, False), ("D", 1.6, False)]),
    (0, 1, 0, [("RESET_B", 0.1, True), ("CLK", 0.6, True)]),
    (0, 0, 1, [("RESET_B", 0.1, True), ("CLK", 0.6, True), ("CLK", 1.1, False), ("D", 1.6, True)]),
    (None, 0, 1, [("CLK", 0.6, True), ("CLK", 1.1, False)]),         # the clear held through the pulse
])
def test_written_states(tmp_path, level, clock, data, edges):
    print(f"writing {level} with CLK at {clock} and D at {data}")
    start, written = characteriser(tmp_path).written(level, clock, data)
    assert start == {"D": data if level is None else level, "CLK": 0, "RESET_B": 0}
    assert sorted((edge.pin, edge.middle_ns, edge.rising) for edge in written) == sorted(edges)
    assert all(edge.end_ns < sequential.RECORD_NS for edge in written)


def test_clocked_circuits(tmp_path):
    maker = characteriser(tmp_path)
    maker.circuits = CIRCUITS
    assert maker.circuit(1, {"D": 0, "CLK": 0, "RESET_B": 1}, clocked=True) == CIRCUITS["clocked", 1, 0]
    assert maker.circuit(0, {"D": 1, "CLK": 0, "RESET_B": 0}, clocked=True) == CIRCUITS["clocked", None, 1]
    assert maker.circuit(1, {"D": 0, "CLK": 0, "RESET_B": 1}) == CIRCUITS[1, 0, 0]
    with pytest.raises(CharacteriseError, match="no clocked start from !D&CLK&RESET_B storing 1"):
        maker.circuit(1, {"D": 0, "CLK": 1, "RESET_B": 1}, clocked=True)
    with pytest.raises(CharacteriseError, match="no clocked start"):
        maker.circuit(0, {"D": 0, "CLK": 0, "RESET_B": 0}, clocked=True)


def test_circuit_numbers():
    lines = ["ngspice 12 -> setcirc", "List of circuits loaded:", "",
             "Current\t1\t* dv_tmrdff_1 at typ_1p20v_25c storing 1", "\t2\t* dv_tmrdff_1 at typ_1p20v_25c storing 0",
             "\t3\t* dv_tmrdff_1 at typ_1p20v_25c"]
    titles = {0: "* dv_tmrdff_1 at typ_1p20V_25C storing 0", 1: "* dv_tmrdff_1 at typ_1p20V_25C storing 1"}
    assert circuit_numbers(lines, titles) == {0: 2, 1: 1}
    with pytest.raises(SpiceError, match="no circuit"):
        circuit_numbers(lines[:4], titles)


# Failures in a point name the point

class FakeSession:
    """An ngspice that fails, writes a garbled file, or writes Q at a level"""

    values = Session.values

    def __init__(self, folder, error=None, garbled=False, q_volts=None):
        self.folder = folder
        self.error = error
        self.garbled = garbled
        self.q_volts = q_volts

    def run(self, commands):
        if self.error:
            raise SpiceError(self.error)
        write = next((command for command in commands if command.startswith("wrdata run.txt")), None)
        if write:
            names = write.split()[2:]
            rows = [" ".join(["time"] + names)]
            for time in np.linspace(0, 2e-9, 20):
                values = [self.q_volts if name == "v(q)" else 0.0 for name in names]
                rows.append(" ".join(f"{value:g}" for value in [time] + values))
            if self.garbled:
                rows[5] = rows[5].replace("0", "x", 1)
            (self.folder / "run.txt").write_text("\n".join(rows) + "\n")
        return []


@pytest.mark.parametrize("fault, words", [
    ({"error": "timestep too small"}, "timestep too small"),
    ({"garbled": True, "q_volts": 1.2}, "is not numbers"),
    ({"q_volts": 0.6}, "starts at 0.6 V, so the operating point lost the stored 1"),
])
def test_point_failure_named(tmp_path, fault, words):
    print(f"running a clear point that fails with {fault}")
    maker = characteriser(tmp_path)
    maker.circuits = CIRCUITS
    clear = maker.arcs()[1]
    with pytest.raises(CharacteriseError) as caught:
        maker.point(FakeSession(tmp_path, **fault), clear, {"CLK": 1, "D": 0}, False, 0.07, 0.12)
    text = str(caught.value)
    print(f"  {text}")
    for part in ("dv_tmrdff_1", "typ_1p20V_25C", "RESET_B->Q fall", "side CLK&!D", "slew 0.07 ns", "load 0.12 pF",
                 words):
        assert part in text


def test_constraint_failure_named(tmp_path):
    print("running a removal search that ngspice fails")
    maker = characteriser(tmp_path)
    maker.circuits = CIRCUITS
    maker.windows = {0.2: 1.0}
    with pytest.raises(CharacteriseError) as caught:
        maker.constraint(FakeSession(tmp_path, error="singular matrix"), "removal", True, 1.5, 0.2)
    text = str(caught.value)
    print(f"  {text}")
    for part in ("removal RESET_B rise", "data slew 1.5 ns", "clock slew 0.2 ns", "singular matrix"):
        assert part in text


def test_leakage_that_loses_its_level(tmp_path):
    print("reading a leakage state in which Q sits at mid rail")
    maker = characteriser(tmp_path)
    maker.circuits = CIRCUITS

    class Printing(FakeSession):
        def run(self, commands):
            return ["i(vvdd) = -1e-9", "v(q) = 0.6", "i(vd) = 0", "i(vclk) = 0", "i(vreset_b) = 0"]

    with pytest.raises(CharacteriseError, match=r"leakage !D&!CLK&RESET_B&Q: the operating point does not store 1"):
        maker.leakage(Printing(tmp_path), [({"D": 0, "CLK": 0, "RESET_B": 1}, 1)])


def test_leakage_states(tmp_path):
    states = characteriser(tmp_path).leakage_states()
    assert len(states) == 12
    assert all(level == 0 for state, level in states if not state["RESET_B"])


# One real run

def test_real_clock_to_q(tmp_path):
    print("storing each state and clocking a 1 into the schematic netlist in ngspice")
    netlist = tmp_path / "dv_tmrdff_1.spice"
    text = (ROOT / "cells/dv_tmrdff_1.cdl").read_text()
    netlist.write_text("\n".join("X" + line[1:] if line.startswith("M") else line for line in text.splitlines()) + "\n")
    maker = characteriser(tmp_path / "run", netlist)
    with Session(maker.deck(), maker.folder, maker.pdk_root) as session:
        maker.circuits = maker.store(session)
        point = maker.point(session, maker.arcs()[0], {}, True, 0.02, 0.001)
        held = maker.leakage(session, maker.leakage_states())
    print(f"  delay {point['delay_ns'] * 1e3:.1f} ps, leakage {min(state['power_pw'] for state in held):.0f} to "
          f"{max(state['power_pw'] for state in held):.0f} pW, {maker.runs} runs")
    assert set(maker.circuits) == set(sequential.STATES) | set(CLOCKED) | {"cleared"}
    assert 0.05 < point["delay_ns"] < 1.0
    assert point["capacitance_pf"] > 0
    assert len(held) == 12


# Pin capacitance takes the largest state

@pytest.mark.parametrize("larger_clock", [0, 1])
def test_input_capacitance_takes_the_largest(tmp_path, monkeypatch, larger_clock):
    print(f"measuring D and RESET_B with the larger charge at CLK = {larger_clock}")
    maker = characteriser(tmp_path)

    def quiet(session, pin, rising, start, stored, slew_ns):
        return {"energy_pj": 0.0, "capacitance_pf": 0.004 if start["CLK"] == larger_clock else 0.003}

    monkeypatch.setattr(maker, "quiet", quiet)
    centre = {"centre": {"capacitance_pf": 0.005}}
    timing = [{"rise": centre, "fall": {"centre": {"capacitance_pf": 0.006}}},
              {"fall": {"centre": {"capacitance_pf": 0.002}}}]
    energy = {"slews_ns": [0.02, 0.2], "capacitance_pf": {"rise": [9.0, 0.0055], "fall": [9.0, 0.0045]}}
    found = maker.input_capacitance(None, timing, energy)
    assert found["D"] == {"rise_pf": 0.004, "fall_pf": 0.004}
    assert found["RESET_B"] == {"rise_pf": 0.004, "fall_pf": 0.002}
    assert found["CLK"] == {"rise_pf": 0.006, "fall_pf": 0.0045}


# Side states of the clear within the margin of the slowest are not tabled

@pytest.mark.parametrize("close_side", [1, 2])
@pytest.mark.parametrize("excess, tabled", [(0.5 * SequentialCharacteriser.side_margin, 1),
                                            (2 * SequentialCharacteriser.side_margin, 2)])
def test_clear_sides_within_the_margin(tmp_path, monkeypatch, close_side, excess, tabled):
    maker = characteriser(tmp_path)
    clear = maker.arcs()[1]
    sides = clear.side_states()
    print(f"building the clear table with side {close_side} slower by {excess:.2%} at light loads only")

    def point(session, arc, side, output_rising, slew_ns, load_pf):
        delay = 0.4 + load_pf
        if side == sides[close_side] and load_pf < 0.01:
            delay *= 1 + excess
        elif side != sides[3]:
            delay -= 0.01
        return {"delay_ns": delay, "slew_ns": 0.1, "energy_pj": 0.05, "capacitance_pf": 0.02, "source_rising": False}

    monkeypatch.setattr(maker, "point", point)
    table = maker.edge_table(None, clear, False)
    assert table["sides"][0] == sides[3]
    assert len(table["sides"]) == tabled
