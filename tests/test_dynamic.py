"""Precharged cells: states, searches, judges and the hold against the falling edge"""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from diffvoter import library, liberty
from diffvoter.characterise import cell, dynamic, logic, measure
from diffvoter.characterise.cell import CharacteriseError
from diffvoter.characterise.dynamic import DynamicCharacteriser, SearchError, Trial, largest
from diffvoter.characterise.search import Found
from diffvoter.characterise.measure import MeasurementError
from diffvoter.characterise.session import Session, SpiceError, nodesets

ROOT = Path(__file__).resolve().parents[1]
DYNAMIC = [entry.name for entry in library.CELLS if entry.dynamic]
VDD = 1.2


def characteriser(tmp_path, name="dv_ldcml_ug_1", netlist=None):
    corner = cell.corners()["typ_1p20V_25C"]
    return DynamicCharacteriser(library.cell(name), corner, netlist or ROOT / f"cells/{name}.cdl",
                                tmp_path, Path(os.environ.get("PDK_ROOT", "/opt/pdk")))


# Library entries

def test_functions_carry_the_clock():
    print("reading the functions of every precharged cell")
    for name in DYNAMIC:
        entry = library.cell(name)
        for output in entry.outputs:
            assert entry.function(output).startswith("!CLK | ")


def test_configuration_states_legal_and_precharge():
    print("comparing the sign-off configuration with the library")
    with open(ROOT / "signoff/diffvoter.toml", "rb") as stream:
        config = tomllib.load(stream)
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    for name in DYNAMIC:
        assert entries[name].get("legal", "") == library.cell(name).legal
        assert entries[name]["precharge"] == "!CLK"


def test_static_cell_refused(tmp_path):
    print("building a precharged-cell characteriser for dv_inv_1")
    corner = cell.corners()["typ_1p20V_25C"]
    with pytest.raises(CharacteriseError, match="dv_inv_1 is not a precharged cell"):
        DynamicCharacteriser(library.cell("dv_inv_1"), corner, ROOT / "cells/dv_inv_1.cdl", tmp_path,
                             Path("/opt/pdk"))


# States

def test_legal_states_of_the_voter(tmp_path):
    print("listing the legal vectors of dv_ldcml_maj3_1")
    states = characteriser(tmp_path, "dv_ldcml_maj3_1").legal_states()
    assert len(states) == 8
    for state in states:
        assert state["A"] + state["A_N"] == state["B"] + state["B_N"] == state["C"] + state["C_N"] == 1


def test_falling_output(tmp_path):
    print("finding which output of the universal gate falls")
    maker = characteriser(tmp_path)
    both = {"A": 1, "A_N": 0, "B": 1, "B_N": 0}
    assert maker.falls("Y_N", both) and not maker.falls("Y", both)
    one = {"A": 1, "A_N": 0, "B": 0, "B_N": 1}
    assert maker.falls("Y", one) and not maker.falls("Y_N", one)


def test_decisive_vectors_of_the_voter(tmp_path):
    print("finding the vectors in which A decides the voter")
    found = characteriser(tmp_path, "dv_ldcml_maj3_1").decisive("A")
    assert [(state["B"], state["C"]) for state in found] == [(0, 1), (1, 0)]
    assert all(state["A"] == 0 and state["A_N"] == 1 for state in found)


def test_decisive_vectors_of_a_complement(tmp_path):
    print("finding the vectors in which B_N decides the universal gate")
    found = characteriser(tmp_path).decisive("B_N")
    assert found == [{"A": 1, "A_N": 0, "B": 1, "B_N": 0}]


def test_clock_arcs(tmp_path):
    print("listing the CLK arcs of the universal gate")
    arcs = characteriser(tmp_path).clock_arcs()
    assert [(arc.related, arc.output, arc.sense, len(arc.sides)) for arc in arcs] == [
        ("CLK", "Y", "negative_unate", 3), ("CLK", "Y_N", "negative_unate", 1)]


def test_single_ended_states_of_the_dfcml_voter(tmp_path):
    print("listing the vectors and decisive states of dv_dfcml_maj3_1")
    maker = characteriser(tmp_path, "dv_dfcml_maj3_1")
    states = maker.legal_states()
    assert len(states) == 8 and all(set(state) == {"A", "B", "C"} for state in states)
    assert maker.partner["A"] is None
    assert [(state["B"], state["C"]) for state in maker.decisive("A")] == [(0, 1), (1, 0)]
    assert maker.moved({"A": 0, "B": 1, "C": 0}, "A", 1) == {"A": 1, "B": 1, "C": 0}
    assert maker.others({"A": 0, "B": 1, "C": 0}, "A") == {"B": 1, "C": 0}


# Judge of a constraint trial

@pytest.mark.parametrize("trial, disturbed", [
    (Trial(0.1000, 0.60), False),          # the half swing itself
    (Trial(0.1000, 0.599), True),          # a glitch just past half swing
    (Trial(0.1010, 1.2), False),           # a push-out of exactly 1%
    (Trial(0.10102, 1.2), True),           # just past 1%
    (Trial(0.0500, 1.2), False),           # an earlier edge is no push-out
    (Trial(None, 1.2), True),              # no edge at all
])
def test_trial_judge(trial, disturbed):
    print(f"judging {trial} against a 100 ps reference")
    assert trial.disturbed(VDD, 0.1) is disturbed
    assert (trial.margin(VDD, 0.1) < 0) is disturbed


@pytest.mark.parametrize("trial, expected", [
    (Trial(0.1005, 1.2), 0.005),           # push-out allowance left
    (Trial(0.1000, 0.606), 0.005),         # dip nearer its limit than the push-out
    (Trial(0.3000, 1.2), -1.0),            # far past both, held at -1
    (Trial(None, 1.2), -1.0),
])
def test_trial_margin(trial, expected):
    print(f"measuring the margin of {trial} against a 100 ps reference")
    assert trial.margin(VDD, 0.1) == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [
    ({0: 0.10, 1: 0.20}, 1),
    ({0: 0.20, 1: 0.10}, 0),
    ({0: -0.30, 1: -0.10}, 1),
    ({0: 0.15, 1: 0.15}, 0),
])
def test_largest(values, expected):
    print(f"picking the largest constraint of {values}")
    assert largest(values) == expected


def test_largest_empty():
    with pytest.raises(ValueError):
        largest({})


# Search window from the CLK tables

def clock_tables(delays):
    # constraints are taken at the smallest load, the first column
    return [{"fall": {"slews_ns": [0.02, 0.2, 1.5], "loads_pf": [0.001, 0.04, 0.3],
                      "delay_ns": [[0.0] * 3, [delay, 0.5, 0.5], [0.0] * 3]}} for delay in delays]


@pytest.mark.parametrize("delays", [(0.1, 0.3), (0.3, 0.1)])
def test_window_from_the_slowest_output(tmp_path, delays):
    print(f"sizing the search window from evaluate delays {delays} ns")
    window = characteriser(tmp_path).window(clock_tables(delays), 0.2)
    assert window == pytest.approx(dynamic.WINDOW_DELAYS * 0.3 + dynamic.WINDOW_NS)


def test_window_without_the_point(tmp_path):
    print("sizing the search window at a CLK slew the table lacks")
    with pytest.raises(CharacteriseError, match="no point at slew 0.07 ns"):
        characteriser(tmp_path).window(clock_tables((0.1,)), 0.07)


# Failures inside a search name the search

class FailingSession:
    def __init__(self, folder, error=None, garbled=False):
        self.folder = folder
        self.error = error
        self.garbled = garbled

    def run(self, commands):
        if self.error:
            raise SpiceError(self.error)
        if self.garbled and any(command.startswith("wrdata trial.txt") for command in commands):
            (self.folder / "trial.txt").write_text("time v(clk) v(y_n) v(y)\n0 0 1.2 x\n")
        return []


@pytest.mark.parametrize("fault, words", [
    ({"error": "timestep too small"}, "timestep too small"),
    ({"garbled": True}, "is not numbers"),
])
def test_constraint_failure_named(tmp_path, fault, words):
    print(f"running a setup search that fails with {fault}")
    maker = characteriser(tmp_path)
    with pytest.raises(CharacteriseError) as caught:
        maker.constraint(FailingSession(tmp_path, **fault), "setup", "A", True, {"B": 1, "B_N": 0},
                         0.2, 0.2, 1.0)
    message = str(caught.value)
    print(f"  {message}")
    for part in ("dv_ldcml_ug_1", "typ_1p20V_25C", "setup A rise apart from A_N", "side B&!B_N", "data slew 0.2 ns",
                 "clock slew 0.2 ns", words):
        assert part in message


# A data change during evaluate is a hold violation (design review R3)

def committed_holds(name):
    library_group = liberty.read(ROOT / "lib/diffvoter_typ_1p20V_25C.lib")
    pins = library_group.child("cell", name).children("pin")
    found = []
    for pin in pins:
        for timing in pin.children("timing"):
            if timing.attributes.get("timing_type") == "hold_falling":
                for group in ("rise_constraint", "fall_constraint"):
                    for table in timing.children(group):
                        found += [value for line in liberty.values(table) for value in line]
    return found


@pytest.mark.parametrize("name", DYNAMIC)
def test_change_two_ns_into_evaluate_is_a_hold_violation(tmp_path, name):
    netlist = ROOT / f"build/extracted/{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract")
    print(f"swapping A of {name} 2 ns into a 4 ns evaluate")
    maker = characteriser(tmp_path, name, netlist)
    side = maker.others(maker.decisive("A")[0], "A")
    high_ns, change_ns = 4.0, 2.0
    with Session(maker.deck(), tmp_path, maker.pdk_root) as session:
        reference = maker.hold_trial(session, "A", True, side, 0.5, 0.07, 0.07, 1.0, high_ns=high_ns)
        late = maker.hold_trial(session, "A", True, side, change_ns - high_ns, 0.07, 0.07, 1.0,
                                high_ns=high_ns)
    print(f"  reference {reference}, changed in evaluate {late}")
    assert not reference.disturbed(maker.vdd, reference.delay_ns)
    assert late.disturbed(maker.vdd, reference.delay_ns)

    # timing analysis sees it too: every hold in Liberty is later than the change
    holds = committed_holds(name)
    print(f"  committed holds from {min(holds):.3f} to {max(holds):.3f} ns")
    assert holds and min(holds) > change_ns - high_ns


# Liberty and Verilog hold both outputs high while CLK is low (design review R2)

@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_liberty_functions_precharge(corner):
    print(f"evaluating the committed {corner} functions with CLK low")
    library_group = liberty.read(ROOT / f"lib/diffvoter_{corner}.lib")
    for name in DYNAMIC:
        entry = library.cell(name)
        group = library_group.child("cell", name)
        for output in entry.outputs:
            function = group.child("pin", output).attributes["function"]
            value = logic.evaluator(function, entry.inputs)
            for state in logic.states(entry.inputs):
                expected = 1 if not state["CLK"] else int(logic.evaluator(entry.evaluates, entry.inputs)(state)
                                                          == (output == "Y"))
                assert value(state) == expected, f"{name} {output} {logic.when(state)}"


VERILOG_BENCH = """
module bench;
  reg [{last}:0] inputs;
  wire y, y_n;
  integer k;
  {name} dut ({connections}, .Y(y), .Y_N(y_n));
  initial begin
    for (k = 0; k < {count}; k = k + 1) begin
      inputs = k;
      #1 $display("%b %b %b", inputs, y, y_n);
    end
  end
endmodule
"""


@pytest.mark.parametrize("name", DYNAMIC)
def test_verilog_functions_precharge(tmp_path, name):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")
    print(f"simulating the committed Verilog of {name} over every input")
    entry = library.cell(name)
    pins = list(reversed(entry.inputs))
    connections = ", ".join(f".{pin}(inputs[{bit}])" for bit, pin in enumerate(pins))
    bench = tmp_path / "bench.v"
    bench.write_text(VERILOG_BENCH.format(last=len(pins) - 1, name=name, connections=connections,
                                          count=2 ** len(pins)))
    subprocess.run(["iverilog", "-o", str(tmp_path / "bench"), str(bench), str(ROOT / f"verilog/{name}.v")],
                   check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], check=True, capture_output=True,
                           text=True).stdout.split()
    rows = [lines[k:k + 3] for k in range(0, len(lines), 3)]
    assert len(rows) == 2 ** len(pins)
    evaluates = logic.evaluator(entry.evaluates, entry.inputs)
    for bits, y, y_n in rows:
        state = {pin: int(bit) for pin, bit in zip(entry.inputs, bits)}
        if not state["CLK"]:
            assert (y, y_n) == ("1", "1"), f"{name} {bits}"
        else:
            assert (y, y_n) == (str(evaluates(state)), str(1 - evaluates(state))), f"{name} {bits}"


# Side vector of a constraint table

@pytest.mark.parametrize("slow", [0, 1])
@pytest.mark.parametrize("worse_together", [False, True])
def test_constraint_table_takes_the_largest_case(tmp_path, monkeypatch, slow, worse_together):
    print(f"building the setup table of A on dv_ldcml_maj3_1 with vector {slow} the larger, "
          f"{'together' if worse_together else 'apart'} worse")
    maker = characteriser(tmp_path, "dv_ldcml_maj3_1")
    sides = [{key: value for key, value in state.items() if key not in ("A", "A_N")}
             for state in maker.decisive("A")]
    calls = []

    def constraint(session, kind, pin, rising, side, data_slew, clock_slew, window_ns, together=False,
                   guess=None, slope=None, screened=False, above=None, spread=None):
        calls.append((dict(side), together, data_slew, clock_slew, above))
        worse = 0.05 if together == worse_together else 0.0
        value = (0.2 if side == sides[slow] else 0.1) + worse + data_slew + 10 * clock_slew
        if above is not None and value <= above:
            return None
        return Found(value, value - 0.001, 1.0, 1, 0.001)

    monkeypatch.setattr(maker, "constraint", constraint)
    table = maker.constraint_table(None, "setup", "A", True, {0.02: 1.0, 0.2: 1.0, 1.5: 1.0})
    assert table["side"] == sides[slow]
    assert table["together"] is worse_together
    assert table["values_ns"][0][0] == pytest.approx(0.25 + 0.02 + 0.2)
    assert table["values_ns"][1][1] == pytest.approx(0.25 + 0.2 + 2.0)
    assert table["values_ns"][2][0] == pytest.approx(0.25 + 1.5 + 0.2)
    # each vector apart and together at the centre, every case searched there run again at the
    # chosen value, then the eight other points of the chosen case
    centre = 0.25 + 0.2 + 2.0
    again = calls[4:-8]
    assert all(above == pytest.approx(centre) for _, _, _, _, above in again)
    assert len(again) == sum(1 for _, _, _, _, above in calls[:4] if above is None or above < centre) - 1
    assert all(side == sides[slow] and together is worse_together for side, together, _, _, _ in calls[-8:])


def test_case_disturbed_above_its_own_edge_is_searched_again(tmp_path, monkeypatch):
    print("building a setup table where one case works at 129.8 ps but not at the other's 130.5 ps")
    maker = characteriser(tmp_path, "dv_dfcml_maj3_1")
    calls = []

    def constraint(session, kind, pin, rising, side, data_slew, clock_slew, window_ns, together=False,
                   guess=None, slope=None, screened=False, above=None, spread=None):
        calls.append((side["A"], above))
        if side["A"] == 1:
            return None if above is not None and above >= 0.1305 else Found(0.1305, 0.1298, 1.0, 1, 0.0007)
        if above is None:
            return Found(0.1298, 0.1291, 1.0, 1, 0.0007)
        if above < 0.1312:
            return Found(0.1312, 0.1305, 1.0, 1, 0.0007)
        return None

    monkeypatch.setattr(maker, "constraint", constraint)
    table = maker.constraint_table(None, "setup", "C", False, {0.02: 1.0, 0.2: 1.0, 1.5: 1.0})
    print(f"  calls {calls[:4]}, centre {table['values_ns'][1][1]}")
    assert table["side"]["A"] == 0
    assert table["values_ns"][1][1] == pytest.approx(0.1312)


def test_case_chosen_before_is_searched_first(tmp_path, monkeypatch):
    print("building the setup tables of A and A_N rising on dv_ldcml_maj3_1, the second from the first's case")
    maker = characteriser(tmp_path, "dv_ldcml_maj3_1")
    calls = []

    def constraint(session, kind, pin, rising, side, data_slew, clock_slew, window_ns, together=False,
                   guess=None, slope=None, screened=False, above=None, spread=None):
        calls.append((pin, dict(side), together, above))
        value = 0.3 if together and side.get("B") == 0 else 0.1
        if above is not None and value <= above:
            return None
        return Found(value, value - 0.001, 1.0, 1, 0.001)

    monkeypatch.setattr(maker, "constraint", constraint)
    windows = {0.02: 1.0, 0.2: 1.0, 1.5: 1.0}
    first = maker.constraint_table(None, "setup", "A", True, windows)
    calls.clear()
    maker.constraint_table(None, "setup", "A_N", True, windows)
    assert first["together"] is True and first["side"]["B"] == 0
    # the second table starts with that case and runs every other one at its value
    assert calls[0][1]["B"] == 0 and calls[0][2] is True and calls[0][3] is None
    assert all(above == pytest.approx(0.3) for _, _, _, above in calls[1:4])


def test_harmless_case_has_no_constraint(tmp_path, monkeypatch):
    print("building a hold table where the pin moving apart from its complement disturbs nothing")
    maker = characteriser(tmp_path)

    def constraint(session, kind, pin, rising, side, data_slew, clock_slew, window_ns, together=False,
                   guess=None, slope=None, screened=False, above=None, spread=None):
        if not together:
            raise SearchError("not disturbed at the failing bound -1 ns")
        return Found(-0.3, -0.301, 1.0, 1, 0.001)

    monkeypatch.setattr(maker, "constraint", constraint)
    table = maker.constraint_table(None, "hold", "A", False, {0.02: 1.0, 0.2: 1.0, 1.5: 1.0})
    assert table["together"] is True
    assert table["values_ns"][1][1] == pytest.approx(-0.3)


def test_single_ended_pin_that_disturbs_nothing_has_no_table(tmp_path, monkeypatch):
    print("building a hold table of a single-ended pin that no case disturbs")
    maker = characteriser(tmp_path, "dv_dfcml_maj3_1")
    calls = []

    def constraint(session, kind, pin, rising, side, data_slew, clock_slew, window_ns, together=False,
                   guess=None, slope=None, screened=False, above=None, spread=None):
        calls.append(together)
        raise SearchError("not disturbed at the failing bound -1 ns")

    monkeypatch.setattr(maker, "constraint", constraint)
    assert maker.constraint_table(None, "hold", "A", False, {0.02: 1.0, 0.2: 1.0, 1.5: 1.0}) is None
    assert calls == [False, False]


def test_single_ended_search_failure_is_raised(tmp_path, monkeypatch):
    print("building a setup table of a single-ended pin whose search fails otherwise")
    maker = characteriser(tmp_path, "dv_dfcml_maj3_1")

    def constraint(session, kind, pin, rising, side, data_slew, clock_slew, window_ns, together=False,
                   guess=None, slope=None, screened=False, above=None, spread=None):
        raise SearchError("no bracket after 44 steps")

    monkeypatch.setattr(maker, "constraint", constraint)
    with pytest.raises(SearchError, match="no bracket"):
        maker.constraint_table(None, "setup", "A", True, {0.02: 1.0, 0.2: 1.0, 1.5: 1.0})


def test_single_ended_table_names_its_cases_alone(tmp_path, monkeypatch):
    print("building a setup table of a single-ended pin")
    maker = characteriser(tmp_path, "dv_dfcml_maj3_1")

    def constraint(session, kind, pin, rising, side, data_slew, clock_slew, window_ns, together=False,
                   guess=None, slope=None, screened=False, above=None, spread=None):
        assert not together
        return Found(0.05 if side["B"] else 0.04, 0.049, 1.0, 1, 0.001)

    monkeypatch.setattr(maker, "constraint", constraint)
    table = maker.constraint_table(None, "setup", "A", True, {0.02: 1.0, 0.2: 1.0, 1.5: 1.0})
    assert len(table["centre_ns"]) == 2 and all(key.endswith(" alone") for key in table["centre_ns"])
    assert table["side"]["B"] == 1 and table["values_ns"][1][1] == pytest.approx(0.05)


def test_search_failure_together_is_raised(tmp_path, monkeypatch):
    print("building a hold table whose search fails with the complement moving together")
    maker = characteriser(tmp_path)

    def constraint(session, kind, pin, rising, side, data_slew, clock_slew, window_ns, together=False,
                   guess=None, slope=None, screened=False, above=None, spread=None):
        raise SearchError("not disturbed at the failing bound -1 ns")

    monkeypatch.setattr(maker, "constraint", constraint)
    with pytest.raises(SearchError):
        maker.constraint_table(None, "hold", "A", False, {0.02: 1.0, 0.2: 1.0, 1.5: 1.0})


def test_unbracketed_search_keeps_its_kind(tmp_path, monkeypatch):
    print("running a hold search whose failing bound is not disturbed")
    maker = characteriser(tmp_path)
    monkeypatch.setattr(maker, "hold_trial", lambda *arguments, **keywords: Trial(0.2, 1.2))
    with pytest.raises(SearchError, match="hold A fall apart from A_N .* not disturbed at the failing bound"):
        maker.constraint(None, "hold", "A", False, {"B": 1, "B_N": 0}, 0.2, 0.2, 1.0)


# CLK low pulse width (design review C1, S2)

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_next_vector_in_both_orders(order):
    entries = [{"next_when": "A&B", "time_ns": 2.10}, {"next_when": "!A&B", "time_ns": 2.15}]
    entries = [entries[index] for index in order]
    print(f"picking the slowest precharge of {entries}")
    assert dynamic.slowest(entries, "time_ns")["next_when"] == "!A&B"


def test_slowest_takes_the_first_on_a_tie():
    entries = [{"next_when": "A", "time_ns": 2.0}, {"next_when": "B", "time_ns": 2.0}]
    assert dynamic.slowest(entries, "time_ns")["next_when"] == "A"
    with pytest.raises(ValueError):
        dynamic.slowest([], "time_ns")


def test_last_rise():
    print("finding where a wave stays above 90% of 1.2 V")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([1.2, 0.0, 1.1, 1.0, 1.1, 1.2])
    assert measure.last_rise(time, wave, 1.08, 0.5) == pytest.approx(3.0 + 0.08 / 0.1)
    assert measure.last_rise(time, np.full(6, 1.2), 1.08, 0.5) == 0.5
    with pytest.raises(MeasurementError, match="ends at 1 V, below 1.08 V"):
        measure.last_rise(time, np.array([1.2, 0.0, 0.5, 0.8, 1.0, 1.0]), 1.08)


def test_earliest_change_after_the_fall(tmp_path):
    print("taking the latest hold at each CLK slew, never before the fall")
    maker = characteriser(tmp_path)

    def hold(values):
        table = {"data_slews_ns": [0.02, 0.2, 1.5], "clock_slews_ns": [0.02, 0.2, 1.5],
                 "values_ns": [[9.0] * 3, values, [9.0] * 3]}
        return {"kind": "hold", "rise": table, "fall": table}

    constraints = [hold([-0.2, -0.1, 0.05]), hold([-0.3, 0.02, -0.4]), {"kind": "setup", "rise": None}]
    assert maker.earliest_change(constraints, 0.02) == 0.0
    assert maker.earliest_change(constraints, 0.2) == pytest.approx(0.02)
    assert maker.earliest_change(constraints, 1.5) == pytest.approx(0.05)
    with pytest.raises(CharacteriseError, match="no hold"):
        maker.earliest_change([], 0.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_low_width_from_the_slowest_pair(tmp_path, monkeypatch, order):
    maker = characteriser(tmp_path)
    vectors = [{"output": "Y", "state": {}, "when": "!A", "next": {}, "next_when": "A&B", "time_ns": 2.0},
               {"output": "Y", "state": {}, "when": "!A", "next": {}, "next_when": "!A&B", "time_ns": 2.5}]
    measured = [dict(vectors[index], clock_slew_ns=slew) for slew in maker.constraint_slews for index in order]
    print(f"finding the low width with precharge times {[entry['time_ns'] for entry in measured[:2]]} ns")
    monkeypatch.setattr(maker, "precharge_times", lambda *arguments: measured)

    # a low phase works once the output has precharged when CLK starts to rise
    def low_trial(session, worst, width_ns, load):
        ready = width_ns - worst["clock_slew_ns"] / 0.6 / 2 >= worst["time_ns"]
        return VDD if ready else 0.5 * VDD

    monkeypatch.setattr(maker, "low_trial", low_trial)
    found = maker.precharge_width(None, [], [])
    for entry in found["widths"]:
        ramp = entry["clock_slew_ns"] / 0.6
        assert entry["next_when"] == "!A&B"
        assert 2.5 + ramp / 2 <= entry["width_ns"] <= 2.5 + ramp / 2 + 0.002
    assert found["worst"]["clock_slew_ns"] == 1.5
    assert found["width_ns"] == found["worst"]["width_ns"]


def zero_holds():
    table = {"data_slews_ns": [0.02, 0.2, 1.5], "clock_slews_ns": [0.02, 0.2, 1.5], "values_ns": [[0.0] * 3] * 3}
    return [{"kind": "hold", "rise": table, "fall": table}]


def stuck_low(session, commands, outputs, stop_ns, step_ns, load_pf):
    # Y falls and never rises again
    time = np.linspace(0, stop_ns * 1e-9, 400)
    table = {"time": time, "v(clk)": np.zeros(400)}
    for pin in outputs:
        table[f"v({pin.lower()})"] = np.where(time > 0.2e-9, 0.0, VDD) if pin == "Y" else np.full(400, VDD)
    return table


def test_failed_precharge_names_cell_and_vectors(tmp_path, monkeypatch):
    maker = characteriser(tmp_path)
    monkeypatch.setattr(maker, "transient", stuck_low)
    times = [{"output": "Y", "state": maker.legal_states()[0], "when": logic.when(maker.legal_states()[0]),
              "clock_slew_ns": 0.02, "time_ns": 0.5}]
    print("measuring a precharge that never ends")
    with pytest.raises(CharacteriseError) as caught:
        maker.precharge_times(None, 0.3, times, zero_holds())
    message = str(caught.value)
    print(f"  {message}")
    for part in ("dv_ldcml_ug_1", "typ_1p20V_25C", "CLK low pulse width", "Y low from !A&A_N&!B&B_N",
                 "next vector !A&A_N&!B&B_N", "clock slew 0.02 ns", "had not stayed above 1.08 V"):
        assert part in message


def test_unevaluated_output_names_cell_and_vectors(tmp_path, monkeypatch):
    maker = characteriser(tmp_path)

    def never_low(session, commands, outputs, stop_ns, step_ns, load_pf):
        time = np.linspace(0, stop_ns * 1e-9, 400)
        return {"time": time, "v(clk)": np.zeros(400), **{f"v({pin.lower()})": np.full(400, VDD) for pin in outputs}}

    monkeypatch.setattr(maker, "transient", never_low)
    state = maker.legal_states()[0]
    times = [{"output": "Y", "state": state, "when": logic.when(state), "clock_slew_ns": 0.2, "time_ns": 0.5}]
    print("measuring a precharge after an evaluate that never pulled Y low")
    with pytest.raises(CharacteriseError, match=r"Y low from !A&A_N&!B&B_N, next vector .* did not evaluate below"):
        maker.precharge_times(None, 0.3, times, zero_holds())


# Load limit of the precharged outputs (design review S3)

@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_max_capacitance_is_the_largest_load(corner):
    print(f"reading max_capacitance of the precharged outputs at {corner}")
    library_group = liberty.read(ROOT / f"lib/diffvoter_{corner}.lib")
    for name in DYNAMIC:
        loads = cell.index_points(name)[1]
        group = library_group.child("cell", name)
        for output in library.cell(name).outputs:
            pin = group.child("pin", output)
            assert float(pin.attributes["max_capacitance"]) == max(loads)
            table = pin.child("timing").child("cell_fall")
            assert max(liberty.index(table, "index_2")) == max(loads)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_both_pulse_widths_on_the_clock(corner):
    print(f"reading the CLK pulse widths of the precharged cells at {corner}")
    library_group = liberty.read(ROOT / f"lib/diffvoter_{corner}.lib")
    for name in DYNAMIC:
        clock = library_group.child("cell", name).child("pin", "CLK")
        high, low = (float(clock.attributes[kind]) for kind in ("min_pulse_width_high", "min_pulse_width_low"))
        print(f"  {name}: high {high:.3f} ns, low {low:.3f} ns")
        assert high > 0 and low > 1.5 / 0.6


# Long-pulse runs cut short

def edge_tables(values):
    table = lambda delay: {"slews_ns": [0.02, 0.2, 1.5], "loads_pf": [0.001, 0.3],
                           "delay_ns": [[9.0, delay]] * 3, "slew_ns": [[9.0, 0.5]] * 3}
    return [{"rise": table(value), "fall": table(value)} for value in values]


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_edges_take_the_slowest_arc(tmp_path, values):
    print(f"taking CLK edges from arcs with delays {values} ns at 0.3 pF")
    found = characteriser(tmp_path).edges(edge_tables(values), "fall")
    assert found == {0.02: 2.5, 0.2: 2.5, 1.5: 2.5}


def test_edges_without_the_point(tmp_path):
    print("taking CLK edges from a table without the largest load")
    tables = edge_tables((1.0,))
    tables[0]["fall"]["loads_pf"] = [0.001, 0.12]
    with pytest.raises(CharacteriseError, match="no point at slew 0.02 ns, load 0.3 pF"):
        characteriser(tmp_path).edges(tables, "fall")


def test_short_evaluate_run_keeps_the_full_step(tmp_path, monkeypatch):
    print("timing an evaluate with and without the CLK table's edge")
    maker = characteriser(tmp_path)
    runs = []

    def transient(session, commands, outputs, stop_ns, step_ns, load_pf):
        runs.append((stop_ns, step_ns))
        time = np.arange(0, stop_ns + step_ns / 2, step_ns) * 1e-9
        return {"time": time, f"v({outputs[0].lower()})": np.clip(VDD * (1.5 - time / 1e-9), 0.0, VDD)}

    monkeypatch.setattr(maker, "transient", transient)
    full = maker.evaluate_times(None, 0.3, [0.2])
    cut = maker.evaluate_times(None, 0.3, [0.2], edges={0.2: 0.4})
    assert [entry["time_ns"] for entry in cut] == pytest.approx([entry["time_ns"] for entry in full])
    assert runs[0][1] == runs[-1][1]
    assert runs[-1][0] < runs[0][0]


# Evaluated states, from which the precharge edges start

EXTRACTED = ROOT / "build/extracted/dv_ldcml_ug_1.spice"

def test_precharge_edge_starts_from_its_evaluated_vector(tmp_path):
    maker = characteriser(tmp_path)
    side = {"A": 0, "A_N": 1, "B": 1, "B_N": 0}
    with pytest.raises(CharacteriseError, match="needs the evaluated states first"):
        maker.switched("CLK", side, True)
    maker.circuits = {tuple(sorted(side.items())): 3, "cell": 1}
    assert maker.switched("CLK", side, True) == (["setcirc 3"], ["setcirc 1"])
    assert maker.switched("CLK", {**side, "CLK": 1}, True) == (["setcirc 3"], ["setcirc 1"])
    # the evaluate edge starts from the precharged DC point
    assert maker.switched("CLK", side, False) == ([], [])


def test_initial_conditions_keep_the_outputs():
    text = ".ic v(xdut.t) = 0.41\n.ic v(y_n) = 1.19\n.ic v(a) = 0\n.ic v(clk) = 1.2\n"
    assert nodesets(text, ".ic", ("Y", "Y_N")) == [".ic v(xdut.t)=0.41", ".ic v(y_n)=1.19"]
    assert nodesets(text, ".ic") == [".ic v(xdut.t)=0.41"]


def test_evaluated_states_of_the_universal_gate(tmp_path):
    print("recording the four evaluated vectors of the extracted dv_ldcml_ug_1")
    maker = characteriser(tmp_path, netlist=EXTRACTED)
    maker.evaluate_ns = 4.0
    with Session(maker.deck(), tmp_path, maker.pdk_root) as session:
        maker.circuits = maker.evaluated(session)
        assert set(maker.circuits) == {"cell"} | {tuple(sorted(state.items())) for state in maker.legal_states()}
        arc = next(arc for arc in maker.clock_arcs() if arc.output == "Y")
        figures = maker.point(session, arc, dict(arc.side_states()[0]), True, 0.2, 0.001)
        print(f"  precharge of Y {figures['delay_ns'] * 1e3:.1f} ps")
        assert 0 < figures["delay_ns"] < 0.5
        # the runs after it are back in the cell's own circuit, whose DC point is precharged
        level = session.values([maker.hold("CLK", 0), "op", "print v(y) v(y_n)", "destroy all"], ["v(y)", "v(y_n)"])
        assert min(level.values()) > 0.99 * VDD


def test_evaluate_too_short_to_settle_fails(tmp_path):
    maker = characteriser(tmp_path, netlist=EXTRACTED)
    maker.evaluate_ns = 0.05
    with Session(maker.deck(), tmp_path, maker.pdk_root) as session:
        with pytest.raises(CharacteriseError, match=r"dv_ldcml_ug_1 typ_1p20V_25C evaluate of .*: Y\w* is at .* V, "
                                                    r"not within 1% of VDD of ground"):
            maker.evaluated(session, clock_slew=0.02)
