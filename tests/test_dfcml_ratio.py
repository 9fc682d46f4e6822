"""DFCML feedback ratio sweep"""

import os
from pathlib import Path

import pytest

from diffvoter.study import dfcml_ratio
from diffvoter.study.dfcml_ratio import Netlist, Point, Result, StudyError

TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CORNERS = [TYPICAL, SLOW]
VECTORS = [(1, 1, 0), (0, 0, 1)]


def point(length_um: float, width_um: float = 0.30) -> Point:
    return Point(width_um, length_um, (0.74 / 0.13) / (width_um / length_um))


def runs(where: Point, high: float = 0.95, low: float = 0.02, changed: dict | None = None) -> list[Result]:
    """Every run of one point, all at the same levels but those in changed"""
    found = []
    for corner in CORNERS:
        for vector in VECTORS:
            for load_pf in (0.004, 0.3):
                levels = (changed or {}).get((corner, vector, load_pf), (high, low))
                found.append(Result(where, corner, vector, load_pf, 0.2, *levels))
    return found


def chosen(results: list[Result]) -> Point:
    return dfcml_ratio.choose(dfcml_ratio.summarise(results, CORNERS)).point


def test_chooser_in_either_order():
    print("choosing among a failing, a passing and a stronger passing ratio, forwards and backwards")
    results = runs(point(0.3), high=0.7) + runs(point(0.5)) + runs(point(1.5), high=0.99)
    assert chosen(results) == point(0.5)
    assert chosen(results[::-1]) == point(0.5)


@pytest.mark.parametrize("narrow_allowed", [True, False])
def test_equal_ratios_prefer_the_narrower_device(narrow_allowed):
    print(f"two widths at one ratio, the narrower {'allowed' if narrow_allowed else 'failing'}")
    narrow, wide = point(0.5, 0.15), point(1.0)
    assert narrow.ratio == pytest.approx(wide.ratio)
    results = runs(narrow, high=0.95 if narrow_allowed else 0.85) + runs(wide)
    for order in (results, results[::-1]):
        assert chosen(order) == (narrow if narrow_allowed else wide)


def test_just_failing_ratio_gives_way_to_the_next():
    print("failing 7.59 at 0.8999 of VDD in one slow run, so 9.49 is chosen")
    results = runs(point(0.4), changed={(SLOW, (1, 1, 0), 0.004): (0.8999, 0.0)}) + runs(point(0.5))
    rows = dfcml_ratio.summarise(results, CORNERS)
    assert [row.allowed for row in rows] == [False, True]
    assert rows[0].lowest_high.corner == SLOW and rows[0].lowest_high.high == 0.8999
    assert dfcml_ratio.choose(rows).point == point(0.5)


def test_limits_of_a_decision():
    print("a high output exactly at 90% passes, a low output just over 10% fails")
    at = point(0.5)
    assert dfcml_ratio.decides(Result(at, SLOW, (1, 1, 0), 0.004, 0.2, 0.9, 0.0))
    assert dfcml_ratio.decides(Result(at, SLOW, (1, 1, 0), 0.004, 0.2, 0.95, 0.0999))
    assert not dfcml_ratio.decides(Result(at, SLOW, (1, 1, 0), 0.004, 0.2, 0.95, 0.1001))


def test_failed_run_fails_the_sweep():
    print("a run with no measurement, and a run left out, fail the sweep")
    results = runs(point(0.4), changed={(TYPICAL, (0, 0, 1), 0.3): (None, 0.0)}) + runs(point(0.5))
    with pytest.raises(StudyError, match=r"run MN5 W 0.3 um L 0.4 um at typ_1p20V_25C, ABC=001, load 0.3 pF"):
        dfcml_ratio.summarise(results, CORNERS)
    results = runs(point(0.4))[1:] + runs(point(0.5))
    with pytest.raises(StudyError, match="no result"):
        dfcml_ratio.summarise(results, CORNERS)
    with pytest.raises(StudyError, match=f"no run at {SLOW}"):
        dfcml_ratio.summarise([result for result in runs(point(0.5)) if result.corner == TYPICAL], CORNERS)


def test_no_passing_ratio_fails():
    print("failing every ratio")
    with pytest.raises(StudyError, match="no ratio on the grid"):
        chosen(runs(point(0.3), high=0.8) + runs(point(2.0), low=0.2))


def test_netlist_without_feedback_device_or_file_fails(tmp_path):
    print("reading a CDL without MN5, and a CDL that is not there")
    lines = dfcml_ratio.CDL.read_text().splitlines()
    cut = tmp_path / "cut.cdl"
    cut.write_text("\n".join(line for line in lines if not line.startswith("MN5")) + "\n")
    with pytest.raises(StudyError, match="0 devices named MN5"):
        Netlist(cut)
    with pytest.raises(StudyError, match="cannot read"):
        Netlist(tmp_path / "absent.cdl")


def test_grid_and_variant():
    print("building the grid and one resized voter")
    netlist = Netlist(dfcml_ratio.CDL)
    grid = dfcml_ratio.grid(netlist)
    assert len(grid) == 22 and grid[0].ratio == pytest.approx(1.0)
    for width in (0.30, 0.15):
        series = [entry.ratio for entry in grid if entry.width_um == width]
        assert series == sorted(series) and len(series) >= 10
    lines = netlist.variant(grid[4], "variant")
    feedback = next(line for line in lines if line.startswith("XMN5"))
    assert "w=0.3u" in feedback and "l=0.4u" in feedback
    assert all(line.startswith(("X", ".subckt", ".ends")) for line in lines)


def test_table_names_run_and_choice():
    print("writing the CSV of two points")
    rows = dfcml_ratio.summarise(runs(point(0.4), high=0.85) + runs(point(0.5)), CORNERS)
    text = dfcml_ratio.csv_text(rows, dfcml_ratio.choose(rows), "python -m diffvoter.study.dfcml_ratio", "a test run")
    lines = text.splitlines()
    assert lines[0].startswith("# generated by") and lines[1] == "# run: a test run"
    assert lines[3].endswith(",no") and lines[4].endswith(",yes")
    assert lines[-1] == "# chosen: ratio 9.49, MN5 W 0.3 um L 0.5 um"


def test_one_real_run(tmp_path):
    print("simulating one vector at the slow corner and 0.3 pF")
    netlist = Netlist(dfcml_ratio.CDL)
    at = dfcml_ratio.grid(netlist)[7]
    slow = dfcml_ratio.corners()[SLOW]
    results = dfcml_ratio.sweep_corner(netlist, [at], slow, [0.3], [0.2], tmp_path,
                                       Path(os.environ.get("PDK_ROOT", "/opt/pdk")), vectors=[(1, 1, 0)])
    assert len(results) == 1
    print(f"  high output {results[0].high:.4f}, low output {results[0].low:.4f} of VDD")
    assert 0.8 < results[0].high < 1.05 and results[0].low < 0.05
