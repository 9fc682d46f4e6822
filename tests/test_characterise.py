"""Characterisation in ngspice"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diffvoter import library
from diffvoter.characterise import cell, logic
from diffvoter.characterise import session as session_module
from diffvoter.characterise.cell import Characteriser, CharacteriseError
from diffvoter.characterise.logic import FunctionError
from diffvoter.characterise.measure import MeasurementError, crossing, delay, integral, read_table, settled, slew
from diffvoter.characterise.session import Session, SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/characterise"
NETLIST = CASES / "netlist.spice"
MAJ = "(A & B) | (B & C) | (A & C)"
VDD = 1.2


def truth(function, pins):
    value = logic.evaluator(function, pins)
    return [value(state) for state in logic.states(pins)]


# Boolean functions

@pytest.mark.parametrize("function, pins, expected", [
    ("!A", ("A",), [1, 0]),
    (MAJ, ("A", "B", "C"), [0, 0, 0, 1, 0, 1, 1, 1]),
    ("1", ("A",), [1, 1]),
    ("0", ("A",), [0, 0]),
])
def test_evaluator(function, pins, expected):
    print(f"evaluating {function!r} as {logic.parse(function, pins)!r}")
    assert truth(function, pins) == expected


def test_constant_without_inputs():
    print("evaluating the tie functions with no inputs")
    assert logic.evaluator("1", ())({}) == 1
    assert logic.evaluator("0", ())({}) == 0


def test_unknown_pin_named():
    print("reading a function on pin nokit")
    with pytest.raises(FunctionError, match="nokit"):
        logic.parse("A & nokit", ("A", "B"))


@pytest.mark.parametrize("function", ["A & | B", "A $ B", "(A & B", ""])
def test_garbled_function(function):
    print(f"reading {function!r}")
    with pytest.raises(FunctionError):
        logic.evaluator(function, ("A", "B"))


def test_xor_chain():
    print("evaluating A ^ B ^ C")
    assert truth("A ^ B ^ C", ("A", "B", "C")) == [0, 1, 1, 0, 1, 0, 0, 1]


def test_xor_with_inverted_operand():
    print("evaluating A ^ !B")
    assert truth("A ^ !B", ("A", "B")) == [1, 0, 0, 1]


def test_space_as_and():
    print("evaluating A B")
    try:
        value = logic.evaluator("A B", ("A", "B"))
    except FunctionError:
        return
    assert [value(state) for state in logic.states(("A", "B"))] == [0, 0, 0, 1]


# Timing arcs

def test_inverter_arc():
    print("finding the arcs of !A")
    found = logic.arcs(("A",), {"Y": "!A"})
    assert len(found) == 1
    assert (found[0].related, found[0].output, found[0].sense) == ("A", "Y", "negative_unate")
    assert found[0].side_states() == [{}]


def test_majority_arcs():
    print("finding the arcs of the majority function")
    found = logic.arcs(("A", "B", "C"), {"Y": MAJ})
    assert [arc.related for arc in found] == ["A", "B", "C"]
    for arc in found:
        sides = arc.side_states()
        print(f"  {arc.related}->{arc.output} {arc.sense}: {[logic.when(side) for side in sides]}")
        assert arc.sense == "positive_unate"
        assert len(sides) == 2
        for side in sides:
            assert arc.related not in side
            assert sorted(side.values()) == [0, 1]


def test_tie_has_no_arcs():
    print("finding the arcs of a cell with no inputs")
    assert logic.arcs((), {"HI": "1", "LO": "0"}) == []


def test_xor_non_unate():
    print("finding the arcs of A ^ B")
    found = logic.arcs(("A", "B"), {"Y": "A ^ B"})
    assert [arc.sense for arc in found] == ["non_unate", "non_unate"]


@pytest.mark.parametrize("delays, expected", [
    ({0: 1.0, 1: 2.0}, 1),
    ({0: 2.0, 1: 1.0}, 0),
    ({0: 1.5, 1: 1.5}, 0),
])
def test_slowest(delays, expected):
    print(f"picking the slowest of {delays}")
    assert logic.slowest(delays) == expected


def test_slowest_empty():
    print("picking from no side states")
    with pytest.raises(ValueError):
        logic.slowest({})


# Waveform measurements

def ramp(time, knots_s, levels_v):
    return np.interp(time, knots_s, levels_v)


TIME = np.linspace(0.0, 1e-9, 101)


def test_delay_and_slew_rising_input():
    print("measuring a falling output 250 ps after a rising input")
    source = ramp(TIME, [100e-12, 200e-12], [0.0, VDD])
    output = ramp(TIME, [300e-12, 500e-12], [VDD, 0.0])
    assert crossing(TIME, source, VDD / 2, True) == pytest.approx(150e-12, abs=1e-15)
    assert delay(TIME, source, output, VDD, True, False) == pytest.approx(250e-12, abs=1e-15)

    # 80% at 340 ps and 20% at 460 ps
    assert slew(TIME, output, VDD, False) == pytest.approx(120e-12, abs=1e-15)


def test_delay_and_slew_falling_input():
    print("measuring a rising output 300 ps after a falling input")
    source = ramp(TIME, [100e-12, 300e-12], [VDD, 0.0])
    output = ramp(TIME, [400e-12, 700e-12], [0.0, VDD])
    assert delay(TIME, source, output, VDD, False, True) == pytest.approx(350e-12, abs=1e-15)

    # 20% at 460 ps and 80% at 640 ps
    assert slew(TIME, output, VDD, True) == pytest.approx(180e-12, abs=1e-15)


def test_level_never_reached():
    print("crossing a level above the peak")
    wave = ramp(TIME, [100e-12, 200e-12], [0.0, 0.5])
    with pytest.raises(MeasurementError, match="does not rise"):
        crossing(TIME, wave, VDD / 2, True)


def test_crossing_before_after_ignored():
    print("skipping a pulse before the search start")
    wave = ramp(TIME, [100e-12, 200e-12, 300e-12, 400e-12, 600e-12, 700e-12], [0.0, VDD, VDD, 0.0, 0.0, VDD])
    assert crossing(TIME, wave, VDD / 2, True) == pytest.approx(150e-12, abs=1e-15)
    assert crossing(TIME, wave, VDD / 2, True, after=300e-12) == pytest.approx(650e-12, abs=1e-15)


@pytest.mark.parametrize("final, rising, expected", [
    (0.99 * VDD + 1e-4, True, True),
    (0.99 * VDD - 1e-4, True, False),
    (0.01 * VDD - 1e-4, False, True),
    (0.01 * VDD + 1e-4, False, False),
])
def test_settled(final, rising, expected):
    print(f"checking a final value of {final:.4f} V, rising {rising}")
    assert settled(np.array([0.6, final]), VDD, rising) == expected


def test_integral_of_constant():
    print("integrating 2 A over 1 ns")
    current = np.full_like(TIME, 2.0)
    assert integral(TIME, current) == pytest.approx(2e-9)
    assert integral(TIME, current, start=250e-12) == pytest.approx(1.5e-9)


def test_read_good_table():
    print("reading a wrdata file")
    table = read_table(CASES / "table_good.txt", ["v(a)", "v(y)"])
    assert list(table) == ["time", "v(a)", "v(y)"]
    assert len(table["time"]) == 5
    assert table["v(y)"][2] == pytest.approx(0.6)


@pytest.mark.parametrize("name, message", [
    ("nokit.txt", "wrote no data"),
    ("table_empty.txt", "empty"),
    ("table_header.txt", "columns"),
    ("table_word.txt", "line 3 is not numbers"),
    ("table_short.txt", "line 3 has 2 values"),
    ("table_time.txt", "time does not increase"),
    ("table_two_rows.txt", "only 2 time points"),
])
def test_read_bad_table(name, message):
    print(f"reading {name}")
    with pytest.raises(MeasurementError, match=message):
        read_table(CASES / name, ["v(a)", "v(y)"])


# Grid refinement

SLEWS = cell.refine([0.02, 0.07, 0.2, 0.6, 1.5])
LOADS = cell.refine([0.001, 0.01, 0.04, 0.12, 0.3])


def test_refine():
    print("refining a short list")
    assert cell.refine([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]
    assert cell.refine([5.0]) == [5.0]


class Grid:
    """Table points given on demand, with the points that were asked for"""

    def __init__(self, delays, slews):
        self.points = [[{"delay_ns": delay_ns, "slew_ns": slew_ns} for delay_ns, slew_ns in zip(delay_row, slew_row)]
                       for delay_row, slew_row in zip(delays, slews)]
        self.asked = set()

    def __call__(self, row, column):
        self.asked.add((row, column))
        return self.points[row][column]


def grid(delays, slews):
    return Grid(delays, slews)


def test_linear_grid_keeps_even_points():
    print("keeping points of a grid linear in slew and load")
    delays = [[0.01 + 0.4 * slew_ns + 3.0 * load_pf for load_pf in LOADS] for slew_ns in SLEWS]
    slews = [[0.005 + 0.1 * slew_ns + 6.0 * load_pf for load_pf in LOADS] for slew_ns in SLEWS]
    rows, columns = cell.bends(grid(delays, slews), SLEWS, LOADS)
    assert rows == [0, 2, 4, 6, 8]
    assert columns == [0, 2, 4, 6, 8]


@pytest.mark.parametrize("error_ps, kept", [(5.0, True), (1.0, False)])
def test_saddle_at_a_cell_centre(error_ps, kept):
    # delay = a + b s l is linear along each axis, so only bilinear interpolation
    # at a cell centre can see the bump added there
    print(f"adding {error_ps} ps at the centre of one cell of a bilinear grid")
    delays = [[0.05 + 2.0 * slew_ns * load_pf for load_pf in LOADS] for slew_ns in SLEWS]
    delays[3][3] += error_ps / 1000
    slews = [[0.01 for _ in LOADS] for _ in SLEWS]
    rows, columns = cell.bends(grid(delays, slews), SLEWS, LOADS)
    assert (3 in rows and 3 in columns) is kept
    assert (rows, columns) == (([0, 2, 3, 4, 6, 8], [0, 2, 3, 4, 6, 8]) if kept else
                               ([0, 2, 4, 6, 8], [0, 2, 4, 6, 8]))


# kink of error_ps at percent of the kinked value, just either side of 5% and 2 ps
KINKS = [
    (5.0, 10.0, True),
    (1.0, 10.0, False),
    (3.0, 3.0, False),
    (2.1, 10.0, True),
    (1.9, 10.0, False),
    (3.0, 5.2, True),
    (3.0, 4.8, False),
]


@pytest.mark.parametrize("key", ["delay_ns", "slew_ns"])
@pytest.mark.parametrize("error_ps, percent, kept", KINKS)
def test_kinked_row(key, error_ps, percent, kept):
    print(f"kinking {key} of slew row 3 by {error_ps} ps, {percent}%")
    error_ns = error_ps / 1000
    base = error_ns * 100 / percent - error_ns
    values = {"delay_ns": [[base] * len(LOADS) for _ in SLEWS], "slew_ns": [[base] * len(LOADS) for _ in SLEWS]}
    values[key][3] = [base + error_ns] * len(LOADS)
    rows, columns = cell.bends(grid(values["delay_ns"], values["slew_ns"]), SLEWS, LOADS)
    assert rows == ([0, 2, 3, 4, 6, 8] if kept else [0, 2, 4, 6, 8])
    assert columns == [0, 2, 4, 6, 8]


@pytest.mark.parametrize("error_ps, percent, kept", KINKS)
def test_kinked_column(error_ps, percent, kept):
    print(f"kinking delay of load column 5 by {error_ps} ps, {percent}%")
    error_ns = error_ps / 1000
    base = error_ns * 100 / percent - error_ns
    delays = [[base + (error_ns if column == 5 else 0.0) for column in range(len(LOADS))] for _ in SLEWS]
    slews = [[0.05] * len(LOADS) for _ in SLEWS]
    rows, columns = cell.bends(grid(delays, slews), SLEWS, LOADS)
    assert rows == [0, 2, 4, 6, 8]
    assert columns == ([0, 2, 4, 5, 6, 8] if kept else [0, 2, 4, 6, 8])


def test_smooth_table_keeps_no_extra_point():
    print("selecting the points of a smooth table, curved in slew and load")
    delays = [[0.01 + 0.1 * math.sqrt(slew_ns) + 3.0 * load_pf for load_pf in LOADS] for slew_ns in SLEWS]
    slews = [[0.005 + 0.05 * math.sqrt(slew_ns) + 6.0 * load_pf for load_pf in LOADS] for slew_ns in SLEWS]
    table = grid(delays, slews)
    rows, columns = cell.bends(table, SLEWS, LOADS)
    assert (rows, columns) == ([0, 2, 4, 6, 8], [0, 2, 4, 6, 8])
    # no more than the coarse grid, its cell centres and the midpoints around curved coarse points
    coarse = {(row, column) for row in range(0, 9, 2) for column in range(0, 9, 2)}
    centres = {(row, column) for row in range(1, 9, 2) for column in range(1, 9, 2)}
    print(f"  {len(table.asked)} of 81 points asked for")
    assert coarse | centres <= table.asked
    assert len(table.asked) < 81


def test_sharp_bend_is_kept():
    print("selecting the points of a table whose delay bends sharply at 5.5 fF under slow ramps")
    knee = LOADS[1]
    delays = [[0.02 + 0.1 * slew_ns + 2.0 * load_pf + (0.2 * slew_ns * (1 - load_pf / knee) if load_pf < knee else 0.0)
               for load_pf in LOADS] for slew_ns in SLEWS]
    slews = [[0.01 + 6.0 * load_pf for load_pf in LOADS] for _ in SLEWS]
    table = grid(delays, slews)
    rows, columns = cell.bends(table, SLEWS, LOADS)
    print(f"  kept rows {rows}, columns {columns}")
    assert 1 in columns
    assert all((row, column) in table.asked for row in rows for column in columns)


@pytest.mark.xfail(strict=True, reason="a bump at an edge midpoint alone, seen by neither a cell centre nor the "
                                       "coarse grid, is not simulated, so it is not kept")
def test_lone_bump_at_an_edge_midpoint():
    print("selecting the points of a flat table with a 10 ps bump at one edge midpoint only")
    delays = [[0.1 for _ in LOADS] for _ in SLEWS]
    delays[4][3] += 0.010
    slews = [[0.05 for _ in LOADS] for _ in SLEWS]
    rows, columns = cell.bends(grid(delays, slews), SLEWS, LOADS)
    assert 3 in columns


def test_missed_limits():
    print("comparing values with their guesses")
    value = np.array([0.055, 0.011, 0.103])
    guess = np.array([0.050, 0.010, 0.100])
    assert list(cell.missed(value, guess)) == [True, False, False]


# Failure paths with a fake session

class FakeSession:
    """Canned ngspice answers: printed lines, a wrdata file or an error"""

    values = Session.values

    def __init__(self, folder, lines=(), table=None, error=None):
        self.folder = folder
        self.lines = list(lines)
        self.table = table
        self.error = error
        self.transients = 0

    def run(self, commands):
        if self.error:
            raise SpiceError(self.error)
        if any(command.startswith("tran ") for command in commands):
            self.transients += 1
        if self.table and any(command.startswith("wrdata point.txt") for command in commands):
            shutil.copy(CASES / self.table, self.folder / "point.txt")
        return [f"ngspice 1 -> {command}" for command in commands] + self.lines


def characteriser(tmp_path, name="dv_inv_1"):
    corner = cell.corners()["typ_1p20V_25C"]
    return Characteriser(library.cell(name), corner, NETLIST, tmp_path, Path("/opt/pdk"))


def first_arc(chosen):
    return logic.arcs(chosen.cell.inputs, {pin: chosen.cell.function(pin) for pin in chosen.cell.outputs})[0]


@pytest.mark.parametrize("name, fault, side, rising, slew_ns, load_pf, parts", [
    ("dv_inv_1", {"table": "point_garbled.txt"}, {}, True, 0.2, 0.04,
     ("dv_inv_1", "typ_1p20V_25C", "A->Y rise", "side none", "slew 0.2 ns", "load 0.04 pF", "is not numbers")),
    ("dv_maj3_1", {"table": "point_garbled.txt"}, {"B": 0, "C": 1}, False, 0.07, 0.01,
     ("dv_maj3_1", "A->Y fall", "side !B&C", "slew 0.07 ns", "load 0.01 pF")),
    ("dv_inv_1", {"error": "timestep too small"}, {}, False, 1.5, 0.3,
     ("dv_inv_1", "A->Y fall", "side none", "slew 1.5 ns", "load 0.3 pF", "timestep too small")),
])
def test_point_failure_named(tmp_path, name, fault, side, rising, slew_ns, load_pf, parts):
    print(f"running a {name} point that fails with {fault}")
    chosen = characteriser(tmp_path, name)
    session = FakeSession(tmp_path, **fault)
    with pytest.raises(CharacteriseError) as caught:
        chosen.point(session, first_arc(chosen), side, rising, slew_ns, load_pf)
    message = str(caught.value)
    print(f"  {message}")
    for part in parts:
        assert part in message


def test_point_never_settles(tmp_path):
    print("running a point whose output stays at mid rail")
    chosen = characteriser(tmp_path)
    session = FakeSession(tmp_path, table="point_unsettled.txt")
    with pytest.raises(CharacteriseError) as caught:
        chosen.point(session, first_arc(chosen), {}, True, 0.02, 0.001)
    message = str(caught.value)
    print(f"  {message} ({session.transients} transients)")
    for part in ("dv_inv_1", "A->Y rise", "side none", "slew 0.02 ns", "load 0.001 pF", "had not settled"):
        assert part in message
    assert session.transients == cell.LONGER_RUNS + 1


def test_leakage_positive(tmp_path):
    print("reading a leakage of 60 pW in each state")
    chosen = characteriser(tmp_path)
    session = FakeSession(tmp_path, lines=["i(vvdd) = -5.0e-11", "i(va) = 0.0"])
    found = chosen.leakage(session)
    assert [entry["when"] for entry in found] == ["!A", "A"]
    assert [entry["power_pw"] for entry in found] == pytest.approx([60.0, 60.0])


@pytest.mark.parametrize("supply_a", ["0.0", "1.0e-11"])
def test_leakage_not_positive(tmp_path, supply_a):
    print(f"reading a supply current of {supply_a} A")
    chosen = characteriser(tmp_path)
    session = FakeSession(tmp_path, lines=[f"i(vvdd) = {supply_a}", "i(va) = 0.0"])
    with pytest.raises(CharacteriseError, match=r"dv_inv_1 typ_1p20V_25C leakage !A: .* is not positive"):
        chosen.leakage(session)


def test_leakage_spice_error(tmp_path):
    print("running a leakage point that ngspice fails")
    chosen = characteriser(tmp_path)
    session = FakeSession(tmp_path, error="singular matrix")
    with pytest.raises(CharacteriseError, match="dv_inv_1 typ_1p20V_25C leakage !A: singular matrix"):
        chosen.leakage(session)


def test_leakage_value_missing(tmp_path):
    print("reading a leakage point with no input current")
    chosen = characteriser(tmp_path)
    session = FakeSession(tmp_path, lines=["i(vvdd) = -5.0e-11"])
    with pytest.raises(CharacteriseError, match=r"leakage !A: ngspice printed no value for i\(va\)"):
        chosen.leakage(session)


def test_subckt_ports():
    print("reading the ports of dv_inv_1")
    assert cell.subckt_ports(NETLIST, "dv_inv_1") == ["A", "Y", "VDD", "VSS"]


def test_subckt_missing_netlist(tmp_path):
    print("reading ports from a missing netlist")
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        cell.subckt_ports(tmp_path / "nokit.spice", "dv_inv_1")


def test_subckt_not_in_netlist():
    print("reading ports of a cell the netlist lacks")
    with pytest.raises(CharacteriseError, match="no .subckt dv_tie_1"):
        cell.subckt_ports(NETLIST, "dv_tie_1")


def test_ports_differ(tmp_path):
    print("building a characteriser on a netlist without VSS")
    netlist = tmp_path / "dv_inv_1.spice"
    netlist.write_text(".subckt dv_inv_1 A Y VDD\n.ends dv_inv_1\n")
    corner = cell.corners()["typ_1p20V_25C"]
    with pytest.raises(CharacteriseError, match="netlist ports"):
        Characteriser(library.cell("dv_inv_1"), corner, netlist, tmp_path, Path("/opt/pdk"))


# Command line

def characterise(arguments, pdk_root="/opt/pdk"):
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    result = subprocess.run([sys.executable, "-m", "diffvoter.characterise", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(f"  exit {result.returncode}: {result.stderr.strip()[-200:]}")
    return result


def test_cli_unknown_cell():
    print("characterising nokit_cell")
    result = characterise(["nokit_cell", "--corner", "typ_1p20V_25C"])
    assert result.returncode == 1
    assert "nokit_cell is not a cell" in result.stderr
    assert "Traceback" not in result.stderr


def test_cli_unknown_corner(tmp_path):
    print("characterising at corner nokit")
    result = characterise(["dv_inv_1", "--corner", "nokit", "--netlist", str(NETLIST), "--out", str(tmp_path)])
    assert result.returncode == 1
    assert "unknown corner nokit" in result.stderr
    assert "Traceback" not in result.stderr


def test_cli_missing_netlist(tmp_path):
    print("characterising with a missing netlist")
    result = characterise(["dv_inv_1", "--corner", "typ_1p20V_25C", "--netlist", str(tmp_path / "nokit.spice"),
                           "--out", str(tmp_path)])
    assert result.returncode == 1
    assert "no extracted netlist" in result.stderr
    assert "Traceback" not in result.stderr


def test_cli_without_pdk_root(tmp_path):
    print("characterising with PDK_ROOT unset")
    result = characterise(["dv_inv_1", "--corner", "typ_1p20V_25C", "--netlist", str(NETLIST),
                           "--out", str(tmp_path)], pdk_root=None)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_cli_kit_without_spiceinit(tmp_path):
    print("characterising with a kit that has models but no .spiceinit")
    models = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("* empty\n")
    result = characterise(["dv_inv_1", "--corner", "typ_1p20V_25C", "--netlist", str(NETLIST),
                           "--out", str(tmp_path / "char")], pdk_root=tmp_path / "kit")
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert ".spiceinit is missing" in result.stderr


# Real ngspice run, one thread

RC_DECK = """* rc testbench
vin in 0 pwl(0 0 0.1n 0 0.2n 1.2 10n 1.2)
r1 in out 1k
c1 out 0 100f
.end
"""


def test_real_ngspice_session(tmp_path):
    print("running ngspice on an RC testbench")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    with Session(RC_DECK, tmp_path, pdk_root) as session:
        session.run(["tran 1p 1.5n 0 1p", "wrdata rc.txt v(in) v(out)", "destroy all"])
        table = read_table(tmp_path / "rc.txt", ["v(in)", "v(out)"])
        print(f"  {len(table['time'])} time points")

        # ramp of T = tau = 100 ps, 50% at T/2 in and T + tau ln(2 tau/T (1 - exp(-T/tau))) out
        tau = 100e-12
        expected = tau / 2 + tau * math.log(2 * (1 - math.exp(-1)))
        measured = delay(table["time"], table["v(in)"], table["v(out)"], VDD, True, True)
        print(f"  delay {measured * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
        assert measured == pytest.approx(expected, rel=0.01)
        assert settled(table["v(out)"], VDD, True)

        # check errors, then that the session still answers
        print("  sending a bogus command")
        with pytest.raises(SpiceError, match="no such command"):
            session.run(["nokit"])
        print("  altering a device that does not exist")
        with pytest.raises(SpiceError, match="no such device"):
            session.run(["alter rnokit = 2k"])
        assert session.values(["op", "print v(in)"], ["v(in)"]) == {"v(in)": 0.0}


# Side state through a whole edge table

@pytest.mark.parametrize("slow_side", [0, 1])
def test_edge_table_takes_the_slowest_side(tmp_path, monkeypatch, slow_side):
    print(f"building the A->Y rise table of dv_maj3_1 with side state {slow_side} slower")
    maker = characteriser(tmp_path, "dv_maj3_1")
    arc = next(arc for arc in logic.arcs(("A", "B", "C"), {"Y": MAJ}) if arc.related == "A")
    slow = arc.side_states()[slow_side]
    used = []

    def point(session, arc, side, output_rising, slew_ns, load_pf):
        used.append(dict(side))
        value = 0.2 if side == slow else 0.1
        return {"delay_ns": value + slew_ns + load_pf, "slew_ns": 0.1 + load_pf, "energy_pj": 0.001,
                "capacitance_pf": 0.003, "source_rising": True}

    monkeypatch.setattr(maker, "point", point)
    table = maker.edge_table(None, arc, True)
    assert table["sides"] == [slow]
    # both states at the centre and the four corners, then the slow one alone at
    # the rest of the index points and the cell centres of this linear table
    assert len(used) == 5 * len(arc.sides) + 5 * 5 + 4 * 4 - 5
    assert all(side == slow for side in used[5 * len(arc.sides):])
    assert table["delay_ns"][0][0] == pytest.approx(0.2 + 0.02 + 0.001)


@pytest.mark.parametrize("light_side", [0, 1])
def test_edge_table_takes_the_slowest_side_at_each_point(tmp_path, monkeypatch, light_side):
    print(f"building a table where side state {light_side} is slower at light loads only")
    maker = characteriser(tmp_path, "dv_maj3_1")
    arc = next(arc for arc in logic.arcs(("A", "B", "C"), {"Y": MAJ}) if arc.related == "A")
    light = arc.side_states()[light_side]

    def point(session, arc, side, output_rising, slew_ns, load_pf):
        # the light-load state starts 10 ps slower and gains 0.5 ns/pF less
        delay = 0.11 + 0.5 * load_pf if side == light else 0.10 + 1.0 * load_pf
        slew = 0.05 + (0.2 if side == light else 1.0) * load_pf
        return {"delay_ns": delay, "slew_ns": slew, "energy_pj": 0.001 if side == light else 0.002,
                "capacitance_pf": 0.003, "source_rising": True}

    monkeypatch.setattr(maker, "point", point)
    table = maker.edge_table(None, arc, True)
    assert len(table["sides"]) == 2
    first, last = table["loads_pf"].index(0.001), table["loads_pf"].index(0.3)
    assert table["delay_ns"][0][first] == pytest.approx(0.11 + 0.0005)
    assert table["energy_pj"][0][first] == pytest.approx(0.001)
    assert table["delay_ns"][0][last] == pytest.approx(0.10 + 0.3)
    assert table["energy_pj"][0][last] == pytest.approx(0.002)
    assert table["slew_ns"][0][last] == pytest.approx(0.05 + 0.3)


# Warnings that ngspice recovers from

@pytest.mark.parametrize("lines, expected", [
    (["ngspice 1 -> op", "Warning: singular matrix:  check node xdut.n1", "Note: Starting dynamic gmin stepping",
      "Note: Dynamic gmin stepping completed", "ngspice 2 -> print i(vvdd)"], []),
    (["ngspice 1 -> op", "Warning: singular matrix:  check node xdut.n1", "ngspice 2 -> print i(vvdd)",
      "Note: Dynamic gmin stepping completed"], ["Warning: singular matrix:  check node xdut.n1"]),
    (["Warning: singular matrix:  check node xdut.n1", "Note: Dynamic gmin stepping failed"],
     ["Warning: singular matrix:  check node xdut.n1"]),
    (["Warning: singular matrix:  check node a", "Warning: singular matrix:  check node b",
      "Note: Dynamic gmin stepping completed"], ["Warning: singular matrix:  check node a"]),
    (["ngspice 3 -> tran 1p 1n", "Error: timestep too small"], ["Error: timestep too small"]),
    (["Too few parameters for subcircuit type \"sg13_lv_nmos\" (instance: xxm1)"],
     ["Too few parameters for subcircuit type \"sg13_lv_nmos\" (instance: xxm1)"]),
    (["    Simulation interrupted due to error!"], ["Simulation interrupted due to error!"]),
])
def test_problems_of_a_batch(lines, expected):
    print(f"reading a batch of {len(lines)} lines")
    assert session_module.problems(lines) == expected
