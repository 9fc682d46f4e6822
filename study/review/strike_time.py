#!/usr/bin/env python3
"""Wall time of one strike transient on the toy DCML voter, schematic level (extracted netlists are slower)."""
import math
import re
import subprocess
import sys
import time

ENV = {"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": "/tmp"}


def deck(section, temp, vdd, half, charge):
    strike = 1.9 * half  # 90% into evaluate
    rise, fall = 5e-12, 50e-12
    peak = charge / (fall - rise)
    points = ["0 0", f"{strike} 0"]
    for step in range(1, 61):
        t = step * 5e-12
        points.append(f"{strike + t:.6e} {peak * (math.exp(-t / fall) - math.exp(-t / rise)):.6e}")
    points.append(f"{strike + 400e-12:.6e} 0")
    slew = half / 100
    return f"""* strike run time, toy DCML voter
.lib cornerMOSlv.lib {section}
.include cells.inc
.temp {temp}
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {half} 0 {half + slew} {vdd} {2 * half} {vdd} {2 * half + slew} 0)
VA a 0 {vdd}
VAN an 0 0
VB b 0 {vdd}
VBN bn 0 0
VC c 0 0
VCN cn 0 {vdd}
XV a an b bn c cn clk y yn vdd 0 dcml_maj3
CY y 0 2f
CYN yn 0 2f
ISTRIKE y 0 PWL({' '.join(points)})
.control
tran {half / 500} {2 * half}
meas tran ymin min v(y) from={strike}
print ymin
quit
.endc
.end
"""


for label, section, temp, vdd, half in (("1.2V tt", "mos_tt", 25, 1.2, 1e-9), ("0.45V tt 1MHz", "mos_tt", 25, 0.45, 500e-9), ("0.45V ss-40 1MHz", "mos_ss", -40, 0.45, 500e-9)):
    with open("strike_time.cir", "w") as file:
        file.write(deck(section, temp, vdd, half, 5e-15))
    begin = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "strike_time.cir"], capture_output=True, text=True, env=ENV)
    seconds = time.perf_counter() - begin
    found = re.search(r"^ymin\s*=\s*(\S+)", result.stdout, re.M)
    if not found:
        sys.exit(result.stdout[-1500:] + result.stderr[-1500:])
    print(f"{label}: {seconds:.2f} s wall, ymin {float(found[1]):.3f} V", flush=True)
