"""Constraint searches against recorded edges"""

from pathlib import Path

import pytest

from diffvoter import liberty
from diffvoter.characterise import search as searching
from diffvoter.characterise.dynamic import WINDOW_DELAYS, WINDOW_NS, DynamicCharacteriser
from diffvoter.characterise.search import Found, SearchError, fill, predict, resolution, search
from diffvoter.characterise.sequential import SequentialCharacteriser
from diffvoter.characterise.session import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
KINDS = ("setup_rising", "hold_falling", "hold_rising", "recovery_rising", "removal_rising")


def recorded_tables():
    """Every constraint table of the committed Liberty, with the bounds that
    the characteriser searches it between at each point"""
    found = []
    for corner in CORNERS:
        library = liberty.read(ROOT / f"lib/diffvoter_{corner}.lib")
        for cell in library.children("cell"):
            name = cell.names[0]
            delays = {}
            for pin in cell.children("pin"):
                for timing in pin.children("timing"):
                    if timing.attributes.get("related_pin") == "CLK" and timing.children("cell_fall"):
                        table = timing.child("cell_fall")
                        for slew, line in zip(liberty.index(table, "index_1"), liberty.values(table)):
                            delays[slew] = max(delays.get(slew, 0.0), line[0])
            for pin in cell.children("pin"):
                for timing in pin.children("timing"):
                    if timing.attributes.get("timing_type") not in KINDS:
                        continue
                    for edge in ("rise_constraint", "fall_constraint"):
                        if not timing.children(edge):
                            continue
                        table = timing.child(edge)
                        data, clock = liberty.index(table, "index_1"), liberty.index(table, "index_2")

                        def bounds(row, column, name=name, data=data, clock=clock, delays=delays):
                            if name == "dv_tmrdff_1":
                                return SequentialCharacteriser.bounds(data[row], clock[column])
                            window = WINDOW_DELAYS * delays[clock[column]] + WINDOW_NS
                            return DynamicCharacteriser.bounds(data[row], clock[column], window)

                        found.append((f"{corner} {name} {pin.names[0]} {timing.attributes['timing_type']} {edge}",
                                      liberty.values(table), bounds))
    return found


TABLES = recorded_tables()

MEASURES = {
    # the judge alone: pass or fail
    "sign": lambda edge: lambda value: 1.0 if value >= edge else -1.0,
    # a margin that grows with the distance from the edge, flat far from it,
    # as a push-out against a reference does
    "distance": lambda edge: lambda value: max(-1.0, min(0.01, 0.3 * (value - edge))),
}


def test_recorded_edges_lie_on_both_sides_of_zero():
    print(f"reading {len(TABLES)} constraint tables of the committed Liberty")
    edges = [value for _, values, _ in TABLES for line in values for value in line]
    assert len(TABLES) >= 40
    assert min(edges) < 0 < max(edges)


@pytest.mark.parametrize("measure", sorted(MEASURES))
def test_search_of_recorded_edges(measure):
    print(f"searching every recorded edge with the {measure} measure, each table from its centre outwards")
    total = 0
    priors = {}
    misses = []
    for name, values, bounds in TABLES:
        tried = {}
        kind = " ".join(name.split()[:2] + name.split()[3:4])

        def point(row, column, guess, slope, spread):
            edge = values[row][column]
            judge = MEASURES[measure](edge)
            passing, failing = bounds(row, column)

            def margin(value):
                tried[row, column, value] = judge(value)
                return judge(value)

            found = search(margin, passing, failing, passing_margin=judge(passing), guess=guess, slope=slope,
                           spread=spread)
            finest = resolution(passing, failing)
            assert judge(found.value) >= 0, f"{name} {row} {column}"
            assert found.value - edge <= finest * (1 + 1e-9), f"{name} {row} {column}"
            assert tried[row, column, found.value] >= 0
            assert found.value == min(value for (down, across, value), result in tried.items()
                                      if (down, across) == (row, column) and result >= 0)
            return found

        fill(point, len(values), prior=priors.get(kind), misses=misses)
        priors[kind] = values
        total += len(tried)
    print(f"  {total} runs for {9 * len(TABLES)} points")


def test_reported_value_was_simulated_and_passed():
    print("checking that the answer is the least simulated value that passed")
    tried = []

    def margin(value):
        tried.append(value)
        return value - 0.1234

    found = search(margin, 1.0, -1.0)
    passed = [value for value in tried if value >= 0.1234]
    assert found.value == min(passed)
    assert found.below in tried and found.below < 0.1234
    assert found.value - found.below <= resolution(1.0, -1.0)


def test_narrow_bracket_from_a_guess():
    print("guessing within a few resolutions of the edge")
    finest = resolution(1.0, -1.0)
    runs = search(lambda value: value - 0.1234, 1.0, -1.0, passing_margin=0.8766, guess=0.1234 + 3 * finest).runs
    assert runs <= 4


@pytest.mark.parametrize("offset", [300, -300])
def test_missed_first_bracket_is_doubled(offset):
    print(f"guessing {offset} resolutions from the edge")
    finest = resolution(1.0, -1.0)
    tried = []

    def margin(value):
        tried.append(value)
        return 1.0 if value >= 0.1234 else -1.0

    guess = 0.1234 + offset * finest
    found = search(margin, 1.0, -1.0, passing_margin=1.0, guess=guess)
    assert 0 <= found.value - 0.1234 <= finest
    steps = [abs(value - guess) for value in tried[1:5]]
    assert steps[0] == pytest.approx(searching.SPREAD * finest)
    assert steps[1:] == pytest.approx([2 * step for step in steps[:-1]])


@pytest.mark.parametrize("guess", [None, 0.5, -0.5])
def test_miss_of_the_whole_bracket_fails(guess):
    print(f"searching an edge below the failing bound, guess {guess}")
    with pytest.raises(SearchError, match="not disturbed at the failing bound -1 ns"):
        search(lambda value: 1.0, 1.0, -1.0, guess=guess)


def test_edge_above_the_passing_bound_fails():
    print("searching an edge above the passing bound")
    with pytest.raises(SearchError, match="disturbed at the passing bound 1 ns"):
        search(lambda value: -1.0, 1.0, -1.0, guess=0.0)


def test_known_failing_bound_that_passes_fails():
    print("giving a failing bound that was seen to pass")
    with pytest.raises(SearchError, match="not disturbed at the failing bound"):
        search(lambda value: value, 1.0, -1.0, failing_margin=0.2, guess=0.0)


def test_swapped_bounds_fail():
    print("searching with the passing bound below the failing one")
    with pytest.raises(SearchError, match="is not above"):
        search(lambda value: value, -1.0, 1.0)


def test_failed_run_fails_the_search():
    print("searching with a simulator that fails on the third run")
    calls = []

    def margin(value):
        calls.append(value)
        if len(calls) == 3:
            raise SpiceError("timestep too small")
        return value - 0.1

    with pytest.raises(SpiceError, match="timestep too small"):
        search(margin, 1.0, -1.0)


def test_margin_that_is_no_number_fails():
    print("searching with a margin that is not a number")
    with pytest.raises(SearchError, match="is nan"):
        search(lambda value: float("nan") if value < 0.5 else 1.0, 1.0, -1.0)


def test_undecided_search_fails_by_count():
    print("searching with the step limit cut to one")
    with pytest.raises(SearchError, match="undecided after"):
        search(lambda value: 1.0 if value >= 0.1234 else -1.0, 1.0, -1.0, steps=10, limit=1)


# Guesses for a table

def test_plane_is_predicted_exactly():
    print("predicting a table linear in both slews from its neighbours")
    plane = lambda row, column: 0.1 + 0.3 * row - 0.05 * column
    known = {(1, 1): plane(1, 1), (1, 2): plane(1, 2), (2, 1): plane(2, 1)}
    assert predict(known, 2, 2) == pytest.approx(plane(2, 2))
    assert predict(known, 1, 0) == pytest.approx(plane(1, 0))
    assert predict({}, 0, 0) is None


def test_prior_shape_moves_to_the_centre():
    print("predicting from the shape of an earlier table")
    prior = [[0.0, 0.1, 0.3], [0.2, 0.3, 0.5], [1.0, 1.1, 1.3]]
    known = {(1, 1): 0.4}
    assert predict(known, 2, 0, prior) == pytest.approx(1.1)
    assert predict(known, 0, 2, prior) == pytest.approx(0.4)


def test_fill_starts_at_the_centre_and_passes_slopes():
    print("filling a table from the centre outwards")
    calls = []

    def point(row, column, guess, slope, spread):
        calls.append((row, column, guess, slope))
        return Found(row + column, row + column - 0.001, 2.0, 1, 0.001)

    table = fill(point, 3)
    assert calls[0] == (1, 1, None, None)
    assert all(guess is not None and slope == 2.0 for _, _, guess, slope in calls[1:])
    assert [[found.value for found in line] for line in table] == [[0, 1, 2], [1, 2, 3], [2, 3, 4]]
    assert len(calls) == 9


def test_spread_is_the_median_recent_miss():
    print("taking the first bracket from earlier misses")
    assert searching.spread([]) is None
    assert searching.spread([3.0, 40.0, 1.0]) == 3.0
    # only the last RECENT misses count
    assert searching.spread([500.0] * 20 + [2.0] * searching.RECENT) == 2.0


def test_spread_sets_the_first_step():
    print("searching from a guess with a spread of four resolutions")
    finest = resolution(1.0, -1.0)
    tried = []

    def margin(value):
        tried.append(value)
        return 1.0 if value >= 0.1234 else -1.0

    search(margin, 1.0, -1.0, passing_margin=1.0, guess=0.1234 + 10 * finest, spread=4)
    assert tried[1] == pytest.approx(0.1234 + 6 * finest)


def test_fill_records_its_misses():
    print("filling a table whose guesses miss by known amounts")
    misses = []

    def point(row, column, guess, slope, spread):
        return Found(0.5 + 0.001 * (row + column), 0.0, 1.0, 1, 0.001)

    fill(point, 3, prior=[[0.5] * 3] * 3, misses=misses)
    # the centre guess is the prior's centre, the others the prior's flat shape
    assert len(misses) == 9
    assert misses[0] == pytest.approx(2.0)


def test_window_above_the_edge_found():
    print("searching a margin that is disturbed again in a window around the middle of the bounds")
    # disturbed below -0.083 ns and again from 0.047 to 0.072 ns, as a late data change
    # pushes out a precharge edge
    margin = lambda value: -1.0 if value < -0.083 or 0.047 <= value < 0.072 else 0.1
    passing, failing = 0.333, -0.234
    found = search(margin, passing, failing, guess=-0.095, spread=4)
    assert 0.072 <= found.value <= 0.072 + resolution(passing, failing)
    assert margin(found.below) < 0
