"""Searches for the edge of a constraint or pulse width"""

import math
from dataclasses import dataclass

from diffvoter.characterise.cell import CharacteriseError

# The resolution of a search is that of this many bisections of its bracket.
BISECTIONS = 10

NEIGHBOURS = ((-1, 0), (1, 0), (0, -1), (0, 1))

# the first bracket about a guess, in resolutions on either side, and the
# number of earlier misses that set it once there are some
SPREAD = 16
RECENT = 8

# A margin this large says only on which side of the edge its value lies, so
# a bracket with such an end is bisected.
SATURATED = 1.0

# a bracket wider than this many resolutions is bisected, because the margin
# is flat far from the edge
WIDE = 64


class SearchError(CharacteriseError):
    """A search whose bounds do not bracket the answer, or that did not end"""


def resolution(passing: float, failing: float, steps: int = BISECTIONS) -> float:
    return (passing - failing) / 2 ** steps


@dataclass(frozen=True)
class Found:
    """A search's answer, the value that failed just below it, the margin's
    slope between the two per ns, the runs it took and its resolution"""
    value: float
    below: float
    slope: float
    runs: int
    finest: float


def search(margin, passing: float, failing: float, passing_margin: float | None = None,
           failing_margin: float | None = None, guess: float | None = None, slope: float | None = None,
           spread: float | None = None, steps: int = BISECTIONS, limit: int | None = None) -> Found:
    """Least value whose margin is at least zero, for a margin that is
    negative below the edge and not negative above it. The answer is a
    simulated value that passed, at most one resolution above a simulated
    value that failed.

    Without a guess both bounds are tried first. With one, the passing
    bound is simulated only where the bracket reaches it. The second value
    lies spread resolutions from the guess (SPREAD unless given), or beyond
    the edge that the slope predicts where that is further, and the
    distance is doubled until the edge is bracketed or a bound is reached.
    Inside the bracket each step is a false position on the margins
    (Illinois), kept half a resolution inside the bracket, and a bisection
    where the bracket is wider than WIDE resolutions, an end's margin is
    saturated, or three steps did not halve it. Where the middle of the
    bounds lies above the answer and is disturbed, the answer is searched
    again between the middle and the passing bound."""
    if passing <= failing:
        raise SearchError(f"the passing bound {passing:.4g} is not above the failing bound {failing:.4g}")
    finest = resolution(passing, failing, steps)
    runs = 0

    def measure(value):
        nonlocal runs
        runs += 1
        found = margin(value)
        if not math.isfinite(found):
            raise SearchError(f"the margin at {value:.4g} ns is {found}")
        return found

    high, high_margin = passing, passing_margin
    if failing_margin is not None and failing_margin >= 0:
        raise SearchError(f"not disturbed at the failing bound {failing:.4g} ns")

    def passing_bound():
        """The passing bound's margin, simulated when it is first needed"""
        nonlocal high_margin
        if high_margin is None:
            high_margin = measure(passing)
        if high_margin < 0:
            raise SearchError(f"disturbed at the passing bound {passing:.4g} ns")
        return high_margin

    # first bracket
    if guess is None:
        passing_bound()
        low, low_margin = failing, measure(failing) if failing_margin is None else failing_margin
        if low_margin >= 0:
            raise SearchError(f"not disturbed at the failing bound {failing:.4g} ns")
    else:
        start = min(max(guess, failing + finest), passing - finest)
        first = measure(start)
        distance = (SPREAD if spread is None else max(spread, 0.5)) * finest
        if slope is not None and slope > 0 and abs(first) < SATURATED:
            distance = max(distance, abs(first) / slope + finest / 2)
        if first >= 0:
            high, high_margin = start, first
            while True:
                trial = max(start - distance, failing)
                value = failing_margin if trial == failing and failing_margin is not None else measure(trial)
                if value < 0:
                    low, low_margin = trial, value
                    break
                high, high_margin = trial, value
                if trial == failing:
                    raise SearchError(f"not disturbed at the failing bound {failing:.4g} ns")
                distance *= 2
        else:
            low, low_margin = start, first
            while True:
                trial = start + distance
                if trial >= passing:
                    high, high_margin = passing, passing_bound()
                    break
                value = measure(trial)
                if value >= 0:
                    high, high_margin = trial, value
                    break
                low, low_margin = trial, value
                distance *= 2

    limit = 4 * steps + 4 if limit is None else limit
    high, low, high_margin, low_margin = narrow(measure, high, low, high_margin, low_margin, finest, limit)

    # A margin can turn negative again above the edge found (a late data change
    # that pushes the next edge out). The middle of the bounds, where a plain
    # bisection looks first, is run, and a failure there moves the search above it.
    middle = (passing + failing) / 2
    if middle > high:
        value = measure(middle)
        if value < 0:
            high, low, high_margin, low_margin = narrow(measure, passing, middle, passing_bound(), value,
                                                        finest, limit)
    return Found(high, low, (high_margin - low_margin) / (high - low), runs, finest)


def narrow(measure, high: float, low: float, high_margin: float, low_margin: float, finest: float,
           limit: int) -> tuple[float, float, float, float]:
    """A bracket whose ends pass and fail, narrowed to one resolution"""
    widths = [high - low]
    weights = [low_margin, high_margin]
    moved = None
    while high - low > finest * (1 + 1e-9):
        if len(widths) > limit:
            raise SearchError(f"undecided after {limit} steps between {low:.6g} and {high:.6g} ns")
        if (high - low > WIDE * finest or max(abs(low_margin), abs(high_margin)) >= SATURATED
                or (len(widths) >= 4 and widths[-1] > widths[-4] / 2)):
            trial = (low + high) / 2
        else:
            trial = high - weights[1] * (high - low) / (weights[1] - weights[0])
            trial = min(max(trial, low + finest / 2), high - finest / 2)
        value = measure(trial)
        if value >= 0:
            high, high_margin, weights[1] = trial, value, value
            if moved == "high":
                weights[0] /= 2
            moved = "high"
        else:
            low, low_margin, weights[0] = trial, value, value
            if moved == "low":
                weights[1] /= 2
            moved = "low"
        widths.append(high - low)
    return high, low, high_margin, low_margin


def order(size: int) -> list[tuple[int, int]]:
    """Points of a size by size table, the centre first and then outwards,
    each after a neighbour"""
    centre = size // 2
    points = [(row, column) for row in range(size) for column in range(size)]
    return sorted(points, key=lambda point: (abs(point[0] - centre) + abs(point[1] - centre),
                                             max(abs(point[0] - centre), abs(point[1] - centre)), point))


def extend(known: dict[tuple[int, int], float], row: int, column: int) -> float | None:
    """A table value from its measured neighbours: the fourth corner of a
    measured square, a straight line through two in its row or column, or
    the nearest one"""
    corners = [known[row + down, column] + known[row, column + across] - known[row + down, column + across]
               for down in (-1, 1) for across in (-1, 1)
               if {(row + down, column), (row, column + across), (row + down, column + across)} <= known.keys()]
    if corners:
        return sum(corners) / len(corners)
    lines = [2 * known[row + down, column + across] - known[row + 2 * down, column + 2 * across]
             for down, across in NEIGHBOURS
             if {(row + down, column + across), (row + 2 * down, column + 2 * across)} <= known.keys()]
    if lines:
        return sum(lines) / len(lines)
    near = [known[row + down, column + across] for down, across in NEIGHBOURS
            if (row + down, column + across) in known]
    return sum(near) / len(near) if near else None


def predict(known: dict[tuple[int, int], float], row: int, column: int,
            prior: list[list[float]] | None = None) -> float | None:
    """A guess for a table value: the shape of a prior table of the same
    kind, moved to this table's centre and corrected by what its measured
    points differ from that shape, or the measured neighbours alone"""
    centre = (len(prior) // 2,) * 2 if prior else None
    if not prior or centre not in known:
        return extend(known, row, column)
    shape = lambda key: known[centre] + prior[key[0]][key[1]] - prior[centre[0]][centre[1]]
    residuals = {key: value - shape(key) for key, value in known.items()}
    return shape((row, column)) + (extend(residuals, row, column) or 0.0)


def spread(misses: list[float]) -> float | None:
    """First bracket about a guess, in resolutions: the median miss of the
    recent guesses"""
    recent = sorted(misses[-RECENT:])
    return recent[len(recent) // 2] if recent else None


def fill(point, size: int, known: dict | None = None, prior: list[list[float]] | None = None,
         misses: list[float] | None = None) -> list[list[Found]]:
    """A size by size table of searches, point(row, column, guess, slope,
    spread), from the centre outwards, each guessed from the points before
    it and started with the slope of its measured neighbours; known holds
    points already found, and misses the distances of earlier guesses from
    their answers in resolutions, which this table adds to"""
    found = dict(known or {})
    misses = [] if misses is None else misses
    for row, column in order(size):
        if (row, column) in found:
            continue
        values = {key: entry.value for key, entry in found.items()}
        if not values and prior:
            guess = prior[size // 2][size // 2]
        else:
            guess = predict(values, row, column, prior)
        slopes = [found[row + down, column + across].slope for down, across in NEIGHBOURS
                  if (row + down, column + across) in found]
        slope = sum(slopes) / len(slopes) if slopes else None
        found[row, column] = point(row, column, guess, slope, spread(misses))
        if guess is not None:
            misses.append(abs(found[row, column].value - guess) / found[row, column].finest)
    return [[found[row, column] for column in range(size)] for row in range(size)]
