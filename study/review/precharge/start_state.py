"""Lower output at the CLK ramp start against the previous high phase"""

import json
import sys
from pathlib import Path

from libread import clock_pin
from sim import CORNERS, parallel
from width import next_evaluate

cell, corner = sys.argv[1], sys.argv[2]
slews = [float(value) for value in sys.argv[3].split(",")]
vdd = CORNERS[corner][2]
data = json.loads(Path(f"precharge_{cell}_{corner}.json").read_text())
widths = json.loads(Path(f"width_{cell}_{corner}.json").read_text())
liberty_high = float(clock_pin(corner, cell)["min_pulse_width_high"])
for slew in slews:
    width = widths[str(slew)]["width_ns"]
    rows = [r for r in data["precharge"] if r["slew"] == slew]
    worst = max(rows, key=lambda r: r["time_ns"])
    highs = [liberty_high, worst["high_ns"], 40.0]
    results = parallel(lambda high: next_evaluate(cell, corner, worst, width, high=high), highs)
    for high, got in zip(highs, results):
        print(f"{cell} {corner} slew {slew} {worst['output']} from {worst['when']} to {worst['next_when']}, "
              f"previous high {high:.3f} ns: lower output at ramp start {got['judge_v'] / vdd:.4f} VDD "
              f"at width {width:.3f} ns", flush=True)
