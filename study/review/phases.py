#!/usr/bin/env python3
"""Evaluate and precharge times of the toy DCML voter, and the toggle limits they give (70% of a half period)."""
import re
import subprocess
import sys

CORNERS = {"tt": ("mos_tt", 25), "ss": ("mos_ss", 125), "sscold": ("mos_ss", -40), "ff": ("mos_ff", 125)}
ENV = {"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": "/tmp"}


def deck(cell, corner, vdd, load, after, half, slew):
    section, temp = CORNERS[corner]
    # phases: precharge, evaluate (000: Y falls), precharge with the next vector, evaluate
    edges = [half, 2 * half, 3 * half]
    clock = f"PWL(0 0 {edges[0]} 0 {edges[0] + slew} {vdd} {edges[1]} {vdd} {edges[1] + slew} 0 {edges[2]} 0 {edges[2] + slew} {vdd})"
    sources = []
    for name, bit in zip("abc", after):
        high = vdd * int(bit)
        sources.append(f"V{name.upper()} {name} 0 PWL(0 0 {edges[1]} 0 {edges[1] + slew} {high})")
        sources.append(f"V{name.upper()}N {name}n 0 PWL(0 {vdd} {edges[1]} {vdd} {edges[1] + slew} {vdd - high})")
    sources = "\n".join(sources)
    return f"""* evaluate and precharge times, toy {cell}
.lib cornerMOSlv.lib {section}
.include cells.inc
.temp {temp}
VDD vdd 0 {vdd}
VCLK clk 0 {clock}
{sources}
XV a an b bn c cn clk y yn vdd 0 {cell}
CY y 0 {load}
CYN yn 0 {load}
.control
tran {half / 2000} {4 * half}
meas tran trise when v(clk)={vdd / 2} rise=1
meas tran teval when v(y)={0.1 * vdd} fall=1
meas tran tfall when v(clk)={vdd / 2} fall=1
meas tran ty when v(y)={0.9 * vdd} rise=last from={edges[1]} to={edges[2]}
meas tran tyn when v(yn)={0.9 * vdd} rise=last from={edges[1]} to={edges[2]}
meas tran yend find v(y) at={edges[2]}
meas tran ynend find v(yn) at={edges[2]}
let eval = teval - trise
let pre_y = ty - tfall
print eval pre_y yend ynend
print tyn
quit
.endc
.end
"""


def run(cell, corner, vdd, load, after, half, slew):
    with open("phases.cir", "w") as file:
        file.write(deck(cell, corner, vdd, load, after, half, slew))
    result = subprocess.run(["ngspice", "-b", "phases.cir"], capture_output=True, text=True, env=ENV)
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    if "eval" not in values or "yend" not in values:
        sys.exit(f"no figures for {cell} {corner} {vdd} {load} {after}\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return values


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "dcml_maj3"
    print("cell corner vdd load_fF next eval_ps pre_ps(both>=0.9VDD) Y_end Y_N_end f_eval_GHz f_pre_GHz", flush=True)
    sweeps = {
        "light": ((("tt", 1.2, 2e-9, 20e-12), ("ss", 1.08, 2e-9, 20e-12), ("tt", 0.5, 200e-9, 1e-9),
                   ("sscold", 0.5, 500e-9, 2e-9)), (2e-15, 16e-15), ("111", "110", "000")),
        "heavy": ((("tt", 1.2, 2e-9, 20e-12), ("ss", 1.08, 2e-9, 20e-12)), (16e-15, 32e-15), ("000",)),
    }
    conditions, loads, vectors = sweeps[sys.argv[2] if len(sys.argv) > 2 else "light"]
    for corner, vdd, half, slew in conditions:
        for load in loads:
            for after in vectors:
                values = run(cell, corner, vdd, load, after, half, slew)
                evaluate = float(values["eval"])
                tfall = float(values["tfall"]) if "tfall" in values else 3 * half
                tyn = values.get("tyn")
                pre_y = float(values["pre_y"])
                # Y_N was never discharged; if it never dipped under 0.9 VDD its crossing is absent
                pre_yn = float(tyn) - (half * 2 + slew / 2) if tyn and float(tyn) > 2 * half else 0
                pre = max(pre_y, pre_yn)
                print(f"{cell} {corner} {vdd} {load * 1e15:.0f} {after} {evaluate * 1e12:.1f} {pre * 1e12:.1f} "
                      f"{float(values['yend']):.3f} {float(values['ynend']):.3f} {0.35 / evaluate / 1e9:.3g} {0.35 / pre / 1e9:.3g}", flush=True)


main()
