"""Shortest low phase after which the next evaluate is still undisturbed"""

import json
import sys
from pathlib import Path

from sim import CORNERS, falling, parallel
from width import next_evaluate

STEPS = 8

cell, corner = sys.argv[1], sys.argv[2]
slews = [float(value) for value in sys.argv[3].split(",")]
vdd = CORNERS[corner][2]
data = json.loads(Path(f"precharge_{cell}_{corner}.json").read_text())
widths = json.loads(Path(f"width_{cell}_{corner}.json").read_text())
for slew in slews:
    width = widths[str(slew)]["width_ns"]
    length = slew / 0.6
    rows = [r for r in data["precharge"] if r["slew"] == slew]

    # pick the slowest precharge of each output whose next vector flips the decision
    cases = []
    for output in ("Y", "Y_N"):
        flipping = [r for r in rows if r["output"] == output and falling(cell, r["next"]) != output]
        cases.append(max(flipping, key=lambda r: r["time_ns"]))
    references = parallel(lambda r: next_evaluate(cell, corner, r, width + 6.0), cases)

    def works(case, reference, low):
        got = next_evaluate(cell, corner, case, low)
        return (not got["wrong"] and got["lowest_v"] >= 0.5 * vdd and got["half_ns"] is not None
                and got["tenth_ns"] is not None and got["half_ns"] <= 1.01 * reference["half_ns"]
                and got["tenth_ns"] <= 1.01 * reference["tenth_ns"]), got

    def search(pair):
        case, reference = pair
        passing, failing = width, 1.01 * length
        if works(case, reference, failing)[0]:
            return failing, None
        for _ in range(STEPS):
            middle = (passing + failing) / 2
            if works(case, reference, middle)[0]:
                passing = middle
            else:
                failing = middle
        return passing, works(case, reference, failing)[1]

    for case, (least, failed) in zip(cases, parallel(search, list(zip(cases, references)))):
        print(f"{cell} {corner} slew {slew}: {case['output']} from {case['when']} to {case['next_when']}: "
              f"rule width {width:.3f} ns, next evaluate holds down to {least:.3f} ns "
              f"({100 * (1 - least / width):.0f}% shorter); just below: {failed}", flush=True)
