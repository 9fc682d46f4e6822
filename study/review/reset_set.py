#!/usr/bin/env python3
"""A strike on the shared RESET_B driver of three kit flip-flops (all hold 1): how many copies lose their 1."""
import math
import re
import subprocess
import sys

ENV = {"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": "/tmp"}


def deck(charge, driver, vdd, scale):
    strike, rise, fall = 6e-9 * scale, 5e-12, 50e-12
    peak = charge / (fall - rise)
    points = ["0 0", f"{strike} 0"]
    for step in range(1, 121):
        t = step * 5e-12
        points.append(f"{strike + t:.6e} {peak * (math.exp(-t / fall) - math.exp(-t / rise)):.6e}")
    points.append(f"{strike + 800e-12:.6e} 0")
    return f"""* clock-net strike on three kit flip-flops
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD vdd 0 {vdd}
* store 1 at the edge at 2 ns, then D falls while CLK is low
VCK ck 0 PWL(0 0 {2e-9 * scale} 0 {2.05e-9 * scale} {vdd} {4e-9 * scale} {vdd} {4.05e-9 * scale} 0)
VD d 0 PWL(0 {vdd} {4.5e-9 * scale} {vdd} {4.55e-9 * scale} 0)
VRB rbs 0 {vdd}
XB clk ck vdd 0 {driver}
XR rb rbs vdd 0 {driver}
X1 q1 qn1 clk d rb vdd 0 sg13g2_dfrbp_1
X2 q2 qn2 clk d rb vdd 0 sg13g2_dfrbp_1
X3 q3 qn3 clk d rb vdd 0 sg13g2_dfrbp_1
ISTRIKE rb 0 PWL({' '.join(points)})
.control
tran {2e-12 * scale} {10e-9 * scale}
meas tran q1end find v(q1) at={9.9e-9 * scale}
meas tran q2end find v(q2) at={9.9e-9 * scale}
meas tran q3end find v(q3) at={9.9e-9 * scale}
meas tran clkmax min v(rb) from={5.9e-9 * scale} to={8e-9 * scale}
meas tran q1before find v(q1) at={5.9e-9 * scale}
print q1before q1end q2end q3end clkmax
quit
.endc
.end
"""


print("vdd driver charge_fC reset_b_min_V Q_before Q1 Q2 Q3 copies_lost", flush=True)
for vdd, scale, charges in ((1.2, 1, (20e-15, 30e-15, 40e-15, 50e-15)), (0.5, 40, (5e-15, 7e-15, 10e-15))):
    for driver in ("sg13g2_buf_1",):
        for charge in charges:
            with open("reset_set.cir", "w") as file:
                file.write(deck(charge, driver, vdd, scale))
            result = subprocess.run(["ngspice", "-b", "reset_set.cir"], capture_output=True, text=True, env=ENV)
            values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
            if "q3end" not in values:
                sys.exit(result.stdout[-2000:] + result.stderr[-1500:])
            ends = [float(values[f"q{index}end"]) for index in (1, 2, 3)]
            lost = sum(level < vdd / 2 for level in ends)
            print(f"{vdd} {driver} {charge * 1e15:.0f} {float(values['clkmax']):.2f} {float(values['q1before']):.2f} "
                  + " ".join(f"{level:.2f}" for level in ends) + f" {lost}", flush=True)
