"""Constraint bench of the precharged cells and the flip-flop"""

import dataclasses
import json
import os
from pathlib import Path

import pytest

from diffvoter import library, liberty
from diffvoter.characterise import bench, cell
from diffvoter.characterise.bench import BenchError, ConstraintBench, Unconstrained, Verdict, read_point, shortened
from diffvoter.characterise.sequential import Response
from diffvoter.characterise.session import Session

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib/diffvoter_typ_1p20V_25C.lib"
CASE = ROOT / "tests/cases/liberty/dv_ldcml_ug_1.json"
GATE = library.cell("dv_ldcml_ug_1")
LOADS = [0.001, 0.01, 0.04, 0.12, 0.3]


# Shortened value

@pytest.mark.parametrize("value, delay, expected", [
    (1.0, 0.1, 0.7),               # 30% of the magnitude
    (-0.5, 0.1, -0.65),            # a negative hold moves further before the edge
    (0.0, 0.1, -0.01),             # a tenth of the delay
    (0.001, 0.01, -0.001),         # the 2 ps floor
    (0.01, 0.5, -0.04),            # a tenth of a long delay
])
def test_shortened(value, delay, expected):
    print(f"shortening {value} ns with a {delay} ns delay")
    assert shortened(value, delay) == pytest.approx(expected)


# Verdict

@pytest.mark.parametrize("failing, disturbed, passed", [
    ([], ["B apart"], True),
    (["B together"], ["B apart"], False),     # disturbed at the value itself
    ([], [], False),                          # not disturbed at the shortened value
])
def test_verdict(failing, disturbed, passed):
    verdict = Verdict("dv_ldcml_ug_1 setup A rise", 0.1, 0.07, failing, disturbed, 2)
    print(f"  {verdict.line()}")
    assert verdict.passed is passed
    assert verdict.line().startswith("dv_ldcml_ug_1 setup A rise 0.1 ns: " + ("pass" if passed else "FAIL"))


@pytest.mark.parametrize("disturbed, cases, passed", [
    ([], 2, True),
    (["B alone"], 2, False),                  # the edge needs a constraint after all
    ([], 0, False),                           # nothing was run
])
def test_unconstrained(disturbed, cases, passed):
    verdict = Unconstrained("dv_dfcml_maj3_1 hold A fall", -0.35, disturbed, cases)
    print(f"  {verdict.line()}")
    assert verdict.passed is passed
    assert verdict.line().startswith("dv_dfcml_maj3_1 hold A fall no constraint, bound -0.35 ns: "
                                     + ("pass" if passed else "FAIL"))


# Reading Liberty

def bench_grids(result):
    # the bench's table points: constraints at 0.2 and 1.5 ns, delays at 1 and 300 fF
    slews = [0.02, 0.2, 1.5]
    for entry in result["constraints"]:
        for edge in ("rise", "fall"):
            value = entry[edge]["values_ns"][0][0]
            entry[edge].update(data_slews_ns=slews, clock_slews_ns=slews,
                               values_ns=[[value + 0.01 * row + 0.001 * column for column in range(3)]
                                          for row in range(3)])
    for arc in result["timing"]:
        for edge in ("rise", "fall"):
            table = arc[edge]
            table.update(slews_ns=slews, loads_pf=[0.001, 0.3])
            for key in ("delay_ns", "slew_ns", "energy_pj"):
                table[key] = [[table[key][0][0], table[key][0][-1]]] * 3


def written(tmp_path) -> Path:
    result = json.loads(CASE.read_text())
    bench_grids(result)
    path = tmp_path / "case.lib"
    path.write_text(liberty.write([result]))
    return path


def test_read_point(tmp_path):
    print("reading the constraints of the universal gate case")
    point = read_point(written(tmp_path), GATE, 0.2, 1.5, LOADS)
    assert point.high_ns == pytest.approx(3.5)
    assert point.low_ns == pytest.approx(2.25)
    assert set(point.constraints) == {(pin, kind, rising) for pin in ("A", "A_N", "B", "B_N")
                                      for kind in ("setup", "hold") for rising in (True, False)}
    assert set(point.delays) == {(0.2, 0.001), (0.2, 0.3), (1.5, 0.001), (1.5, 0.3)}


def test_read_point_edge_without_a_table(tmp_path):
    print("reading a hold of A with no table on its falling data edge")
    result = json.loads(CASE.read_text())
    bench_grids(result)
    [entry for entry in result["constraints"] if entry["pin"] == "A" and entry["kind"] == "hold"][0]["fall"] = None
    path = tmp_path / "case.lib"
    path.write_text(liberty.write([result]))
    point = read_point(path, GATE, 0.2, 1.5, LOADS)
    assert point.constraints["A", "hold", False] is None
    assert point.constraints["A", "hold", True] is not None
    assert ("A", False) not in point.holds_at


def test_read_point_group_without_tables(tmp_path):
    print("reading a hold group of A that has no table at all")
    path = written(tmp_path)
    text = path.read_text()
    start = text.index("timing_type : hold_falling;")
    end = text.index("\n      }\n", start)
    path.write_text(text[:start] + "timing_type : hold_falling;" + text[end:])
    with pytest.raises(BenchError, match="pin A hold_falling has no table"):
        read_point(path, GATE, 0.2, 1.5, LOADS)


def test_read_point_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such Liberty file"):
        read_point(tmp_path / "missing.lib", GATE, 0.2, 1.5, LOADS)


def test_read_point_garbled_file(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text()[:-400])
    with pytest.raises(BenchError, match="case.lib"):
        read_point(path, GATE, 0.2, 1.5, LOADS)


def test_read_point_without_low_width(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text().replace("min_pulse_width_low", "min_pulse_width_lower"))
    with pytest.raises(BenchError, match="CLK has no min_pulse_width_low"):
        read_point(path, GATE, 0.2, 1.5, LOADS)


def test_read_point_without_the_table_point(tmp_path):
    print("reading a point that the constraint tables lack")
    with pytest.raises(BenchError, match="no point at 0.07, 0.07"):
        read_point(written(tmp_path), GATE, 0.07, 1.5, LOADS)


def test_main_fails_on_a_missing_liberty(tmp_path, capsys):
    status = bench.main([str(tmp_path / "missing.lib"), "--corner", "typ_1p20V_25C", "--cells", "dv_ldcml_ug_1",
                         "--out", str(tmp_path / "report.txt")])
    assert status == 1
    assert "no such Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()


# Setup and hold on the extracted universal gate

@pytest.fixture(scope="module")
def gate_bench(tmp_path_factory):
    netlist = ROOT / "build/extracted/dv_ldcml_ug_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract")
    corner = cell.corners()["typ_1p20V_25C"]
    folder = tmp_path_factory.mktemp("bench")
    maker = ConstraintBench(GATE, corner, netlist, folder, Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    point = read_point(TYPICAL, GATE, maker.centre, maker.largest, maker.loads)
    with Session(maker.deck(), folder, maker.pdk_root) as session:
        yield maker, point, session


def test_setup_at_the_liberty_value(gate_bench):
    maker, point, session = gate_bench
    verdict = maker.setup_hold(session, point, "A", "setup", True)
    print(f"  {verdict.line()}")
    assert verdict.passed


def test_setup_too_optimistic_fails(gate_bench):
    # A setup that Liberty gives shorter than the cell needs, by the bench's own
    # shortening, must be disturbed at its value
    maker, point, session = gate_bench
    value = point.constraints["A", "setup", True]
    short = shortened(value, point.delays[maker.centre, maker.constraint_load])
    wrong = dataclasses.replace(point, constraints={**point.constraints, ("A", "setup", True): short})
    verdict = maker.setup_hold(session, wrong, "A", "setup", True)
    print(f"  {verdict.line()}")
    assert verdict.failing and not verdict.passed


def test_negative_hold(gate_bench):
    maker, point, session = gate_bench
    value = point.constraints["A", "hold", True]
    print(f"dv_ldcml_ug_1 hold A rise is {value:.4f} ns")
    assert value < 0
    verdict = maker.setup_hold(session, point, "A", "hold", True)
    print(f"  {verdict.line()}")
    assert verdict.passed and verdict.short_ns < value


def test_hold_far_too_large_is_not_tight(gate_bench):
    # A hold 1 ns later than the cell needs still works, and is not disturbed
    # when shortened, so the bench fails it
    maker, point, session = gate_bench
    loose = dataclasses.replace(point, constraints={**point.constraints,
                                                    ("A", "hold", True): point.constraints["A", "hold", True] + 1.0})
    verdict = maker.setup_hold(session, loose, "A", "hold", True)
    print(f"  {verdict.line()}")
    assert not verdict.failing and not verdict.disturbed and not verdict.passed


# Every case at a point away from the centre (brief:case:constraint_case_per_point)

@pytest.mark.xfail(strict=True, reason="the table follows the case largest at the centre only; the other apart "
                                       "case of this hold needs about -546 ps at 1.5 ns data and 0.02 ns CLK slew, "
                                       "where the table gives -613 ps; listed in signoff/pending")
def test_every_case_works_at_a_corner_of_the_hold_table(tmp_path):
    voter = library.cell("dv_ldcml_maj3_1")
    netlist = ROOT / "build/extracted/dv_ldcml_maj3_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract")
    maker = ConstraintBench(voter, cell.corners()["typ_1p20V_25C"], netlist, tmp_path,
                            Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    group = liberty.read(TYPICAL).child("cell", "dv_ldcml_maj3_1")
    hold = [timing for timing in group.child("pin", "A").children("timing")
            if timing.attributes.get("timing_type") == "hold_falling"][0]
    value = liberty.entry(hold.child("rise_constraint"), 1.5, 0.02)[-1]
    delays = [liberty.entry(timing.child("cell_fall"), 0.02, 0.001)[-1]
              for output in voter.outputs for timing in group.child("pin", output).children("timing")
              if timing.attributes.get("related_pin") == "CLK"]
    window = bench.WINDOW_DELAYS * max(delays) + bench.WINDOW_NS
    passing = maker.bounds(1.5, 0.02, window)[0]
    print(f"dv_ldcml_maj3_1 typ_1p20V_25C hold A rise at 1.5 ns data, 0.02 ns CLK slew: Liberty {value:.4f} ns")
    with Session(maker.deck(), tmp_path, maker.pdk_root) as session:
        for side in maker.decisive("A"):
            side = {name: level for name, level in side.items() if name not in ("A", "A_N")}
            reference = maker.hold_trial(session, "A", True, side, passing, 1.5, 0.02, window)
            trial = maker.hold_trial(session, "A", True, side, value, 1.5, 0.02, window)
            print(f"  {side} apart: margin {trial.margin(maker.vdd, reference.delay_ns):.4f}")
            assert not trial.disturbed(maker.vdd, reference.delay_ns)


# Flip-flop constraints

FLIP_FLOP = library.cell("dv_tmrdff_1")
FLIP_FLOP_CASE = ROOT / "tests/cases/liberty/dv_tmrdff_1.json"
CASE_PAIRS = ((0.2, 0.2), (0.02, 0.2))


def flip_flop_liberty(tmp_path, delays=None) -> Path:
    """The case flip-flop in Liberty; delays sets Q's delay at 0.2 ns and 1 fF for each arc and edge"""
    result = json.loads(FLIP_FLOP_CASE.read_text())
    for (related, edge), value in (delays or {}).items():
        arc = next(arc for arc in result["timing"] if arc["related"] == related)
        table = arc[edge]
        table["delay_ns"][table["slews_ns"].index(0.2)][table["loads_pf"].index(0.001)] = value
    path = tmp_path / "flip_flop.lib"
    path.write_text(liberty.write([result]))
    return path


def test_flip_flop_cases(tmp_path):
    print("reading the constraints of the case flip-flop at two slew pairs")
    result = json.loads(FLIP_FLOP_CASE.read_text())
    cases = bench.liberty_cases(flip_flop_liberty(tmp_path), FLIP_FLOP, CASE_PAIRS)
    assert len(cases) == len(bench.CONSTRAINTS) * len(CASE_PAIRS)
    hold = next(entry for entry in result["constraints"] if entry["kind"] == "hold")["fall"]
    found = next(case for case in cases if (case.kind, case.rising, case.data_slew_ns) == ("hold", False, 0.02))
    assert found.value_ns == pytest.approx(hold["values_ns"][0][1], abs=1e-6)


def test_flip_flop_cases_without_a_group(tmp_path):
    path = flip_flop_liberty(tmp_path)
    path.write_text(path.read_text().replace("timing_type : removal_rising;", "timing_type : removal_falling;"))
    with pytest.raises(BenchError, match="pin RESET_B has 0 removal_rising groups"):
        bench.liberty_cases(path, FLIP_FLOP, CASE_PAIRS)


def test_flip_flop_cases_without_the_point(tmp_path):
    with pytest.raises(BenchError, match="no point at slew 1.5 ns"):
        bench.liberty_cases(flip_flop_liberty(tmp_path), FLIP_FLOP, ((1.5, 0.02),))


def test_flip_flop_cases_garbled(tmp_path):
    path = flip_flop_liberty(tmp_path)
    path.write_text(path.read_text()[:-300])
    with pytest.raises(BenchError, match="flip_flop.lib"):
        bench.liberty_cases(path, FLIP_FLOP, CASE_PAIRS)


@pytest.mark.parametrize("delays, slowest", [
    ({("CLK", "rise"): 0.5, ("CLK", "fall"): 0.3, ("RESET_B", "fall"): 0.2}, 0.5),
    ({("CLK", "rise"): 0.3, ("CLK", "fall"): 0.5, ("RESET_B", "fall"): 0.2}, 0.5),
    ({("CLK", "rise"): 0.3, ("CLK", "fall"): 0.2, ("RESET_B", "fall"): 0.6}, 0.6),
])
def test_flip_flop_window_from_the_slowest_delay(tmp_path, delays, slowest):
    print(f"allowing Q the window of the slowest of {delays}")
    found = bench.windows(flip_flop_liberty(tmp_path, delays), FLIP_FLOP, {0.2}, 0.001)
    assert found[0.2] == pytest.approx(bench.WINDOW_DELAYS * slowest + bench.WINDOW_NS)


@pytest.mark.parametrize("response, reference, passed, words", [
    (Response(0.22, 1.2, 1.2), 0.2, True, "pass"),                             # 10% late, the limit
    (Response(0.22 + 1e-6, 1.2, 1.2), 0.2, False, "10.0% late against 10%"),  # just past it
    (Response(0.2, 1.2, 1.2 * 0.9), 0.2, True, "pass"),                       # ends at the settling bound
    (Response(0.2, 1.2, 1.2 * 0.9 - 1e-6), 0.2, False, "not within 10% of VDD of 1"),
    (Response(None, 0.0, 1.2), 0.2, False, "never crosses half swing"),
    (Response(None, 0.0, 0.0), 0.2, False, "Q ends at 0 V"),                  # the wrong rail
])
def test_flip_flop_verdict(response, reference, passed, words):
    case = bench.Case("setup", True, 0.2, 0.2, 0.07)
    verdict = bench.Applied("dv_tmrdff_1 setup D rise", case, reference, response, 1, 1.2)
    print(f"  {verdict.line()}")
    assert verdict.passed is passed
    assert words in verdict.line()


@pytest.mark.parametrize("excursion, passed", [(0.12, True), (0.12 + 1e-6, False), (1.2, False)])
def test_flip_flop_standing_verdict(excursion, passed):
    case = bench.Case("removal", True, 0.2, 0.2, -0.02)
    verdict = bench.Applied("dv_tmrdff_1 removal RESET_B rise", case, None, Response(None, excursion, 0.0), 0, 1.2)
    print(f"  {verdict.line()}")
    assert verdict.passed is passed
    assert passed or "against 10%" in verdict.line()


def test_main_refuses_a_static_cell(tmp_path, capsys):
    status = bench.main([str(TYPICAL), "--corner", "typ_1p20V_25C", "--cells", "dv_maj3_1",
                         "--out", str(tmp_path / "report.txt")])
    assert status == 1
    assert "neither a precharged cell nor a flip-flop" in capsys.readouterr().err


@pytest.fixture(scope="module")
def flip_flop_bench(tmp_path_factory):
    netlist = ROOT / "build/extracted/dv_tmrdff_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract")
    folder = tmp_path_factory.mktemp("flip_flop")
    maker = bench.FlipFlopBench(FLIP_FLOP, cell.corners()["typ_1p20V_25C"], netlist, folder,
                                Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    case = next(case for case in bench.liberty_cases(TYPICAL, FLIP_FLOP, ((0.2, 0.2),))
                if (case.kind, case.rising) == ("hold", False))
    window = bench.windows(TYPICAL, FLIP_FLOP, {0.2}, maker.constraint_load)[0.2]
    with Session(maker.deck(), folder, maker.pdk_root) as session:
        yield maker, case, window, session


def test_flip_flop_hold_at_the_liberty_value(flip_flop_bench):
    maker, case, window, session = flip_flop_bench
    verdict = maker.apply(session, case, window)
    print(f"  {verdict.line()}")
    assert verdict.passed


def test_flip_flop_hold_short_of_the_edge_fails(flip_flop_bench):
    # 5 ps short of the Liberty value, D falls into the capture and pushes Q out
    maker, case, window, session = flip_flop_bench
    verdict = maker.apply(session, dataclasses.replace(case, value_ns=case.value_ns - 0.005), window)
    print(f"  {verdict.line()}")
    assert not verdict.passed
