#!/usr/bin/env python3
"""Precharge time of the toy DCML voter against the data held during precharge and the load."""
import re
import subprocess
import sys

CORNERS = {"tt": ("mos_tt", 25), "ss": ("mos_ss", 125), "sscold": ("mos_ss", -40)}


def deck(corner, vdd, load, held, period):
    section, temp = CORNERS[corner]
    high = vdd
    # data 000 during the first evaluate, so Y discharges; then held at 000 or moved to 111 at the falling edge
    rise, fall = period * 0.25, period * 0.75
    slew = min(period * 0.01, 50e-12 if vdd > 1 else 2e-9)
    final = 0 if held else high
    final_n = high if held else 0
    def pwl(start, end):
        return f"PWL(0 {start} {fall} {start} {fall + slew} {end})"
    return f"""* precharge time, toy DCML voter
.lib cornerMOSlv.lib {section}
.include cells.inc
.temp {temp}
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {rise} 0 {rise + slew} {high} {fall} {high} {fall + slew} 0)
VA a 0 {pwl(0, final)}
VB b 0 {pwl(0, final)}
VC c 0 {pwl(0, final)}
VAN an 0 {pwl(high, final_n)}
VBN bn 0 {pwl(high, final_n)}
VCN cn 0 {pwl(high, final_n)}
XV a an b bn c cn clk y yn vdd 0 dcml_maj3
CY y 0 {load}
CYN yn 0 {load}
.control
tran {period / 4000} {period * 1.25}
meas tran ylow find v(y) at={fall}
meas tran tclk when v(clk)={vdd / 2} fall=1
meas tran t90 when v(y)={0.9 * vdd} rise=1 from={fall}
let tpre = t90 - tclk
print tpre ylow
quit
.endc
.end
"""


def run(corner, vdd, load, held, period):
    text = deck(corner, vdd, load, held, period)
    with open("precharge.cir", "w") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", "precharge.cir"], capture_output=True, text=True,
                            env={"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": "/tmp"})
    found = re.search(r"^tpre\s*=\s*(\S+)", result.stdout, re.M)
    low = re.search(r"^ylow\s*=\s*(\S+)", result.stdout, re.M)
    if not found:
        sys.exit(f"no precharge time for {corner} {vdd} V {load} F held={held}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return float(found[1]), float(low[1])


print("corner vdd load_fF data_in_precharge y_before_V t_precharge_ps")
for corner, vdd, period in (("tt", 1.2, 4e-9), ("ss", 1.08, 4e-9), ("tt", 0.5, 4e-6), ("sscold", 0.5, 40e-6)):
    for load in (2e-15, 8e-15, 16e-15):
        for held in (True, False):
            tpre, low = run(corner, vdd, load, held, period)
            print(f"{corner} {vdd} {load * 1e15:.0f} {'000 held' if held else '111 new'} {low:.3f} {tpre * 1e12:.1f}", flush=True)
