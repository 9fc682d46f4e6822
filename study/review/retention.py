#!/usr/bin/env python3
"""Floating output of the toy DCML voter over a 500 ns evaluate (1 MHz, 50% duty) at ff, 125 C."""
import re
import subprocess
import sys

ENV = {"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": "/tmp"}


def deck(cell, section, temp, vdd, load, vector, half):
    slew = 2e-9
    sources = []
    for name, bit in zip("abc", vector):
        sources.append(f"V{name.upper()} {name} 0 {vdd * int(bit)}")
        sources.append(f"V{name.upper()}N {name}n 0 {vdd * (1 - int(bit))}")
    sources = "\n".join(sources)
    return f"""* retention, toy {cell}
.lib cornerMOSlv.lib {section}
.include cells.inc
.temp {temp}
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {half} 0 {half + slew} {vdd} {2 * half} {vdd} {2 * half + slew} 0)
{sources}
XV a an b bn c cn clk y yn vdd 0 {cell}
CY y 0 {load}
CYN yn 0 {load}
.control
tran 1n {2 * half + 5e-9}
meas tran yend find v(y) at={2 * half - 0.5e-9}
meas tran ynend find v(yn) at={2 * half - 0.5e-9}
print yend ynend
quit
.endc
.end
"""


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "dcml_maj3"
    print("cell corner vdd load_fF vector Y_end Y_N_end floating_output_loss_pct_of_VDD", flush=True)
    for section, temp in (("mos_ff", 125),):
        for vdd in (0.40, 0.45, 0.50):
            for load in (1e-15, 2e-15, 16e-15):
                for vector in ("110", "100"):
                    with open("retention.cir", "w") as file:
                        file.write(deck(cell, section, temp, vdd, load, vector, 500e-9))
                    result = subprocess.run(["ngspice", "-b", "retention.cir"], capture_output=True, text=True, env=ENV)
                    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
                    if "yend" not in values:
                        sys.exit(f"no figures\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
                    y, yn = float(values["yend"]), float(values["ynend"])
                    floating = y if vector == "110" else yn
                    print(f"{cell} ff125 {vdd} {load * 1e15:.0f} {vector} {y:.3f} {yn:.3f} {100 * (vdd - floating) / vdd:.1f}", flush=True)


main()
