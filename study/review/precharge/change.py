"""Precharge against the time of the data change inside the low phase"""

import json
import sys
from pathlib import Path

from libread import largest_hold, tables
from sim import CORNERS, parallel
from width import next_evaluate

DATA_LENGTH = 0.2 / 0.6

cell, corner = sys.argv[1], sys.argv[2]
slews = [float(value) for value in sys.argv[3].split(",")]
only_worst = len(sys.argv) > 4 and sys.argv[4] == "worst"
vdd = CORNERS[corner][2]
data = json.loads(Path(f"precharge_{cell}_{corner}.json").read_text())
widths = json.loads(Path(f"width_{cell}_{corner}.json").read_text())
setups = tables(corner, cell, "setup_rising")
for slew in slews:
    width = widths[str(slew)]["width_ns"]
    column = (0.02, 0.2, 1.5).index(slew)
    setup = max(rows[1][column] for rows in setups.values())
    hold = largest_hold(corner, cell, slew)
    latest = width - setup
    grid = sorted({round(hold, 4), 0.0, round(0.25 * latest, 4), round(0.5 * latest, 4),
                   round(0.75 * latest, 4), round(latest - 0.15, 4), round(latest, 4)})
    rows = [r for r in data["precharge"] if r["slew"] == slew and r["next_when"] != r["when"]]
    if only_worst:
        keep = {max((r for r in rows if r["output"] == out), key=lambda r: r["time_ns"])["when"]
                for out in ("Y", "Y_N")}
        rows = [r for r in rows if r["when"] in keep]
    print(f"{cell} {corner} slew {slew}: width {width} ns, hold {hold:.4f}, setup {setup:.4f}, "
          f"changes {grid}, {len(rows) * len(grid)} runs", flush=True)
    cases = [(r, change) for r in rows for change in grid]
    results = parallel(lambda case: next_evaluate(cell, corner, case[0], width, change=case[1]), cases)
    found = []
    for (r, change), got in zip(cases, results):
        found.append({"output": r["output"], "when": r["when"], "next_when": r["next_when"], "change_ns": change,
                      **got})
    worst = min(found, key=lambda entry: entry["judge_v"])
    for entry in sorted(found, key=lambda entry: entry["judge_v"])[:8]:
        print(f"  {entry['output']} from {entry['when']} to {entry['next_when']} change {entry['change_ns']:+.3f}: "
              f"judge {entry['judge_v']:.4f} V ({entry['judge_v'] / vdd:.4f} VDD), "
              f"next {entry['down']} 50% {entry['half_ns']:.4f} ns lowest other {entry['lowest_v']:.3f} V", flush=True)
    baseline = [entry for entry in found if entry["change_ns"] == 0.0]
    print(f"  lowest judge at change 0: {min(e['judge_v'] for e in baseline) / vdd:.4f} VDD, "
          f"over all changes: {worst['judge_v'] / vdd:.4f} VDD", flush=True)
    Path(f"change_{cell}_{corner}_{slew}.json").write_text(json.dumps(found, indent=1))
