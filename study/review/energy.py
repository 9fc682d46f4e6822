#!/usr/bin/env python3
"""Energy per cycle of the toy DCML voter: from the cell supply, and from the clock and data sources (A4)."""
import random
import re
import subprocess
import sys

ENV = {"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": "/tmp"}
VDD, PERIOD, SLEW, CYCLES, LOAD = 1.2, 2e-9, 30e-12, 16, 2e-15


def stream(seed):
    # fixed seed, each input flips with probability 0.5 each cycle
    draw, bits, found = random.Random(seed), [0, 0, 0], []
    for _ in range(CYCLES):
        bits = [bit ^ (draw.random() < 0.5) for bit in bits]
        found.append(bits)
    return found


def data_source(name, bits, invert):
    points = []
    previous = bits[0] ^ invert
    points.append(f"0 {VDD * previous}")
    for cycle in range(1, CYCLES):
        level = bits[cycle] ^ invert
        start = cycle * PERIOD + 0.02 * PERIOD
        points.append(f"{start} {VDD * previous} {start + SLEW} {VDD * level}")
        previous = level
    return f"{name} PWL({' '.join(points)})"


def deck(drivers):
    bits = stream(7)
    lines = []
    for index, name in enumerate("abc"):
        column = [row[index] for row in bits]
        if drivers:
            # ideal sources feed dv_inv_1 drivers on the metered supply; complements through one more inverter
            lines.append(data_source(f"V{name}", column, 1).replace(f"V{name} PWL", f"V{name} {name}s 0 PWL"))
            lines.append(f"XD{name} {name}s {name} vdd 0 inv")
            lines.append(f"XI{name} {name} {name}n vdd 0 inv")
        else:
            lines.append(data_source(f"V{name}", column, 0).replace(f"V{name} PWL", f"V{name} {name} 0 PWL"))
            lines.append(data_source(f"V{name}n", column, 1).replace(f"V{name}n PWL", f"V{name}n {name}n 0 PWL"))
    def clock_points(low, high):
        points = [f"0 {low}"]
        for cycle in range(CYCLES):
            rise, fall = cycle * PERIOD + PERIOD / 2, (cycle + 1) * PERIOD
            points.append(f"{rise} {low} {rise + SLEW} {high} {fall} {high} {fall + SLEW} {low}")
        return " ".join(points)

    if drivers:
        lines.append(f"VCLK clks 0 PWL({clock_points(VDD, 0)})")
        lines.append("XCK clks clk vdd 0 inv")
    else:
        lines.append(f"VCLK clk 0 PWL({clock_points(0, VDD)})")
    body = "\n".join(lines)
    start, stop = PERIOD, CYCLES * PERIOD
    return f"""* energy per cycle, toy DCML voter
.lib cornerMOSlv.lib mos_tt
.include cells.inc
.temp 25
VDD vdd 0 {VDD}
VCELL vddc 0 {VDD}
{body}
XV a an b bn c cn clk y yn vddc 0 dcml_maj3
CY y 0 {LOAD}
CYN yn 0 {LOAD}
.control
tran 2p {stop}
meas tran qcell integ i(VCELL) from={start} to={stop}
meas tran qdrive integ i(VDD) from={start} to={stop}
let ecell = -qcell * {VDD} / {CYCLES - 1}
let edrive = -qdrive * {VDD} / {CYCLES - 1}
print ecell edrive
quit
.endc
.end
"""


for drivers in (False, True):
    with open("energy.cir", "w") as file:
        file.write(deck(drivers))
    result = subprocess.run(["ngspice", "-b", "energy.cir"], capture_output=True, text=True, env=ENV)
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    if "ecell" not in values:
        sys.exit(f"no figures\n{result.stdout[-2500:]}{result.stderr[-1500:]}")
    print(f"drivers={drivers} cell supply {float(values['ecell']) * 1e15:.2f} fJ/cycle, driver supply {float(values['edrive']) * 1e15:.2f} fJ/cycle", flush=True)
