"""Low pulse width by rule L, and the next evaluate at that width"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from precharge import SLEWS, precharge_run
from sim import CORNERS, crossing, falling, parallel

STEPS = 10


def at_ramp_start(cell, corner, case, width):
    """Lower output voltage where the CLK rising ramp starts"""
    vdd = CORNERS[corner][2]
    length = case["slew"] / 0.6
    start = width - length / 2
    table, fall = precharge_run(cell, corner, case["state"], case["next"], case["slew"], case["high_ns"], 0.0,
                                low=width, stop_after=start + 0.1)
    return min(float(np.interp(fall + start, table["time"], table[out])) for out in ("Y", "Y_N"))


def rule_width(cell, corner, case):
    vdd = CORNERS[corner][2]
    length = case["slew"] / 0.6

    def works(width):
        return at_ramp_start(cell, corner, case, width) >= 0.9 * vdd

    shortest = 1.01 * length
    if works(shortest):
        return shortest
    passing = case["time_ns"] + length / 2 + 0.05
    failing = max(shortest, 0.5 * case["time_ns"] + length / 2)
    assert works(passing) and not works(failing)
    for _ in range(STEPS):
        middle = (passing + failing) / 2
        if works(middle):
            passing = middle
        else:
            failing = middle
    return math.ceil(passing * 1000 - 1e-9) / 1000


def next_evaluate(cell, corner, case, width, settle=14.0, change=0.0, high=None):
    """Second evaluate after a low phase of width: delays of the falling output
    to 50% and 10% from CLK 50%, and the lowest voltage of the other output"""
    vdd = CORNERS[corner][2]
    table, fall = precharge_run(cell, corner, case["state"], case["next"], case["slew"],
                                case["high_ns"] if high is None else high, change,
                                low=width, stop_after=width + settle)
    rise = fall + width
    down = falling(cell, case["next"])
    up = "Y" if down == "Y_N" else "Y_N"
    start = rise - case["slew"] / 0.6 / 2
    half = crossing(table["time"], table[down], 0.5 * vdd, False, start)
    tenth = crossing(table["time"], table[down], 0.1 * vdd, False, start)
    lowest = float(np.min(table[up][table["time"] >= start]))
    judge = min(float(np.interp(start, table["time"], table[out])) for out in ("Y", "Y_N"))
    return {"judge_v": judge, "half_ns": None if half is None else half - rise, "tenth_ns": None if tenth is None else tenth - rise,
            "lowest_v": lowest, "down": down, "wrong": bool(table[down][-1] > 0.5 * vdd or table[up][-1] < 0.5 * vdd)}


if __name__ == "__main__":
    cell, corner = sys.argv[1], sys.argv[2]
    vdd = CORNERS[corner][2]
    data = json.loads(Path(f"precharge_{cell}_{corner}.json").read_text())
    report = {}
    for slew in SLEWS:
        rows = [r for r in data["precharge"] if r["slew"] == slew]
        worst = max(rows, key=lambda r: r["time_ns"])
        width = rule_width(cell, corner, worst)
        length = slew / 0.6
        print(f"{cell} {corner} slew {slew}: p {worst['time_ns']:.4f} ns, p + ramp/2 "
              f"{worst['time_ns'] + length / 2:.4f} ns, bisected width {width:.4f} ns "
              f"({worst['output']} from {worst['when']} to {worst['next_when']})", flush=True)

        # references: long low phase, per next vector
        reference = {}
        longest = max(r["time_ns"] for r in rows) + length + 5.0
        nexts = {r["next_when"]: r for r in rows}
        results = parallel(lambda r: next_evaluate(cell, corner, r, longest), list(nexts.values()))
        reference = dict(zip(nexts, results))

        results = parallel(lambda r: next_evaluate(cell, corner, r, width), rows)
        bad = []
        for r, got in zip(rows, results):
            ref = reference[r["next_when"]]
            late50 = got["half_ns"] / ref["half_ns"] - 1 if got["half_ns"] else math.inf
            late10 = got["tenth_ns"] / ref["tenth_ns"] - 1 if got["tenth_ns"] else math.inf
            line = (f"  {r['output']} from {r['when']} to {r['next_when']}: {got['down']} falls "
                    f"50% {got['half_ns']:.4f} (ref {ref['half_ns']:.4f}, {100 * late50:+.2f}%) "
                    f"10% {got['tenth_ns']:.4f} (ref {ref['tenth_ns']:.4f}, {100 * late10:+.2f}%) "
                    f"other lowest {got['lowest_v']:.3f} V wrong {got['wrong']}")
            print(line, flush=True)
            if got["wrong"] or late50 > 0.01 or late10 > 0.01 or got["lowest_v"] < 0.5 * vdd:
                bad.append(line)
        report[str(slew)] = {"width_ns": width, "worst": [worst["output"], worst["when"], worst["next_when"]],
                             "p_ns": worst["time_ns"], "disturbed": bad}
        print(f"  {len(bad)} of {len(rows)} disturbed at {width:.4f} ns", flush=True)
    Path(f"width_{cell}_{corner}.json").write_text(json.dumps(report, indent=1))
