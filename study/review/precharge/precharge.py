"""Evaluate and precharge times at the largest load"""

import json
import sys
import time as clock_time

from sim import (CORNERS, LOAD, clock_knots, crossing, deck, falling, last_rise, name, parallel, run,
                 vectors)

SLEWS = (0.02, 0.2, 1.5)
RISE = 0.2


def evaluate_time(cell, corner, vector, slew, load=LOAD):
    vdd = CORNERS[corner][2]
    rise = RISE + slew / 0.6 / 2
    stop = rise + 14
    output = falling(cell, vector)
    data = {pin: [(None, level)] for pin, level in vector.items()}
    table = run(deck(cell, corner, clock_knots(vdd, slew, [(rise, True)], stop), data, stop, load))
    return crossing(table["time"], table[output], 0.1 * vdd, False, rise) - rise


def precharge_run(cell, corner, before, after, slew, high, change, low=None, stop_after=14.0, load=LOAD,
                  change_pins=None):
    """CLK high for high ns with before, then low; data moves to after at fall + change.
    Returns the table and the fall time."""
    vdd = CORNERS[corner][2]
    rise = RISE + slew / 0.6 / 2
    fall = rise + high
    edges = [(rise, True), (fall, False)]
    if low is not None:
        edges.append((fall + low, True))
    stop = fall + stop_after
    data = {}
    for pin in before:
        levels = [(None, before[pin])]
        if after[pin] != before[pin]:
            levels.append((fall + (change if change_pins is None else change_pins.get(pin, change)), after[pin]))
        data[pin] = levels
    table = run(deck(cell, corner, clock_knots(vdd, slew, edges, stop), data, stop, load))
    return table, fall


def precharge_time(table, fall, vdd):
    return max(last_rise(table["time"], table[out], 0.9 * vdd, fall) for out in ("Y", "Y_N")) - fall


if __name__ == "__main__":
    cell, corner = sys.argv[1], sys.argv[2]
    vdd = CORNERS[corner][2]
    started = clock_time.time()
    cases = [(vector, slew) for vector in vectors(cell) for slew in SLEWS]
    print(f"{cell} {corner}: {len(cases)} evaluate runs", flush=True)
    times = parallel(lambda case: evaluate_time(cell, corner, *case), cases)
    evaluate = [{"when": name(v), "state": v, "output": falling(cell, v), "slew": s, "time_ns": t}
                for (v, s), t in zip(cases, times)]
    runs = [(entry, after) for entry in evaluate for after in vectors(cell)]
    print(f"{cell} {corner}: {len(runs)} precharge runs", flush=True)

    def one(pair):
        entry, after = pair
        high = 2 * entry["time_ns"] + entry["slew"] / 0.6
        table, fall = precharge_run(cell, corner, entry["state"], after, entry["slew"], high, 0.0)
        return precharge_time(table, fall, vdd)

    found = parallel(one, runs)
    result = {"evaluate": evaluate,
              "precharge": [{"output": e["output"], "state": e["state"], "when": e["when"], "next": a,
                             "next_when": name(a), "slew": e["slew"],
                             "high_ns": 2 * e["time_ns"] + e["slew"] / 0.6, "time_ns": p}
                            for (e, a), p in zip(runs, found)]}
    (__import__("pathlib").Path(f"precharge_{cell}_{corner}.json")).write_text(json.dumps(result, indent=1))
    for slew in SLEWS:
        rows = [r for r in result["precharge"] if r["slew"] == slew]
        worst = max(rows, key=lambda r: r["time_ns"])
        print(f"  slew {slew}: p {min(r['time_ns'] for r in rows):.4f} to {worst['time_ns']:.4f} ns, "
              f"worst {worst['output']} from {worst['when']} to {worst['next_when']}", flush=True)
    print(f"done in {clock_time.time() - started:.0f} s")
