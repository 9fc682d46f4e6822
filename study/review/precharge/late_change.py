"""Extra low width that a late data change needs"""

import json
from pathlib import Path

from sim import CORNERS, parallel
from width import next_evaluate

cell, corner, slew = "dv_ldcml_ug_1", "typ", 0.02
vdd = CORNERS[corner][2]
rows = json.loads(Path(f"precharge_{cell}_{corner}.json").read_text())["precharge"]
case = [r for r in rows if r["slew"] == slew and r["when"] == "A0B0" and r["next_when"] == "A1B1"][0]
width = json.loads(Path(f"width_{cell}_{corner}.json").read_text())[str(slew)]["width_ns"]
trials = [(change, width + extra) for change in (0.0, 1.848) for extra in (0.0, 0.005, 0.010, 0.020)]
for (change, low), got in zip(trials, parallel(lambda t: next_evaluate(cell, corner, case, t[1], change=t[0]), trials)):
    print(f"{cell} {corner} slew {slew} Y from A0B0 to A1B1, change {change:+.3f} ns, low {low:.3f} ns: "
          f"lower output at ramp start {got['judge_v'] / vdd:.4f} VDD, Y_N 50% {got['half_ns']:.4f} ns", flush=True)
