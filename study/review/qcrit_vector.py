#!/usr/bin/env python3
"""Critical charge of the floating-high output of the toy DCML voter against the input vector (1.2 V tt, strike at 50% of evaluate)."""
import math
import re
import subprocess
import sys

ENV = {"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": "/tmp"}
VDD, HALF, SLEW = 1.2, 1e-9, 20e-12


def deck(vector, charge, node):
    strike, rise, fall = 1.5 * HALF, 5e-12, 50e-12
    peak = charge / (fall - rise)
    points = ["0 0", f"{strike} 0"]
    for step in range(1, 61):
        t = step * 5e-12
        points.append(f"{strike + t:.6e} {peak * (math.exp(-t / fall) - math.exp(-t / rise)):.6e}")
    points.append(f"{strike + 400e-12:.6e} 0")
    sources = "\n".join(f"V{name.upper()} {name} 0 {VDD * int(bit)}\nV{name.upper()}N {name}n 0 {VDD * (1 - int(bit))}"
                        for name, bit in zip("abc", vector))
    return f"""* output critical charge against vector, toy DCML voter
.lib cornerMOSlv.lib mos_tt
.include cells.inc
.temp 25
VDD vdd 0 {VDD}
VCLK clk 0 PWL(0 0 {HALF} 0 {HALF + SLEW} {VDD} {2 * HALF} {VDD} {2 * HALF + SLEW} 0)
{sources}
XV a an b bn c cn clk y yn vdd 0 dcml_maj3
CY y 0 2f
CYN yn 0 2f
ISTRIKE {node} 0 PWL({' '.join(points)})
.control
tran 1p {2 * HALF}
meas tran vmin min v({node}) from={strike}
print vmin
quit
.endc
.end
"""


def upset(vector, charge, node):
    with open("qcrit_vector.cir", "w") as file:
        file.write(deck(vector, charge, node))
    result = subprocess.run(["ngspice", "-b", "qcrit_vector.cir"], capture_output=True, text=True, env=ENV)
    found = re.search(r"^vmin\s*=\s*(\S+)", result.stdout, re.M)
    if not found:
        sys.exit(result.stdout[-1500:] + result.stderr[-1500:])
    return float(found[1]) < VDD / 2


print("vector floating_output critical_charge_fC (8 log steps, 0.1 to 200 fC)", flush=True)
for vector in ("111", "110", "011", "101"):
    low, high = 0.1e-15, 200e-15
    if upset(vector, low, "y") or not upset(vector, high, "y"):
        sys.exit(f"bounds do not bracket for {vector}")
    for _ in range(9):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if upset(vector, middle, "y") else (middle, high)
    print(f"{vector} Y {high * 1e15:.2f}", flush=True)
