#!/usr/bin/env python3
"""Floating-output loss of the toy DCML voter at ff, 125 C, 0.45 V, 500 ns evaluate, against precharge PMOS width and load."""
import re
import subprocess
import sys

ENV = {"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": "/tmp"}
VDD, HALF, SLEW = 0.45, 500e-9, 2e-9


def deck(width, load, vector):
    sources = "\n".join(f"V{name.upper()} {name} 0 {VDD * int(bit)}\nV{name.upper()}N {name}n 0 {VDD * (1 - int(bit))}"
                        for name, bit in zip("abc", vector))
    return f"""* retention against precharge width, toy DCML voter
.lib cornerMOSlv.lib mos_ff
.include cells.inc
.temp 125
VDD vdd 0 {VDD}
VCLK clk 0 PWL(0 0 {HALF} 0 {HALF + SLEW} {VDD} {2 * HALF} {VDD} {2 * HALF + SLEW} 0)
{sources}
XV a an b bn c cn clk y yn vdd 0 dcml_maj3 wp={width}
CY y 0 {load}
CYN yn 0 {load}
.control
tran 1n {2 * HALF + 5e-9}
meas tran yend find v(y) at={2 * HALF - 0.5e-9}
meas tran ynend find v(yn) at={2 * HALF - 0.5e-9}
print yend ynend
quit
.endc
.end
"""


print("wp_um load_fF worst_loss_pct_of_VDD(vectors 110, 100)", flush=True)
for width in (1.1e-6, 1.2e-6):
    for load in (1e-15, 4e-15, 16e-15):
        losses = []
        for vector in ("110", "100"):
            with open("retention_wp.cir", "w") as file:
                file.write(deck(width, load, vector))
            result = subprocess.run(["ngspice", "-b", "retention_wp.cir"], capture_output=True, text=True, env=ENV)
            values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
            if "yend" not in values:
                sys.exit(f"no figures\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
            floating = float(values["yend"] if vector == "110" else values["ynend"])
            losses.append(100 * (VDD - floating) / VDD)
        print(f"{width * 1e6:.2f} {load * 1e15:.0f} {max(losses):.1f}", flush=True)
