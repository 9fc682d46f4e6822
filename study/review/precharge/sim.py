"""Review harness for the LDCML precharge"""

import itertools
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

WORK = Path.cwd()
EXTRACTED = Path(__file__).resolve().parents[3] / "build/extracted"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
CORNERS = {"typ": ("tt", 25, 1.2), "slow": ("ss", 125, 1.08)}
PAIRS = {"dv_ldcml_ug_1": ["A", "B"], "dv_ldcml_maj3_1": ["A", "B", "C"]}
PORTS = {"dv_ldcml_ug_1": "A A_N B B_N CLK Y Y_N VDD VSS",
         "dv_ldcml_maj3_1": "A A_N B B_N C C_N CLK Y Y_N VDD VSS"}
DATA_SLEW = 0.2
LOAD = 0.3
START = 0.05


def function(cell, vector):
    a, b = vector["A"], vector["B"]
    if cell == "dv_ldcml_ug_1":
        return a & b
    c = vector["C"]
    return (a & b) | (b & c) | (a & c)


def vectors(cell):
    pins = PAIRS[cell]
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def falling(cell, vector):
    """The output pulled low in evaluate"""
    return "Y" if function(cell, vector) == 0 else "Y_N"


def name(vector):
    return "".join(f"{pin}{level}" for pin, level in vector.items())


def pwl(knots):
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in knots) + ")"


def clock_knots(vdd, slew, edges, stop):
    """edges: list of (50% time, rising) in ns"""
    length = slew / 0.6
    level = 0.0
    knots = [(0, 0.0)]
    for middle, rising in edges:
        knots += [(middle - length / 2, level), (middle + length / 2, vdd if rising else 0.0)]
        level = vdd if rising else 0.0
    knots.append((stop + 10, level))
    return knots


def data_knots(vdd, levels, stop):
    """levels: list of (50% time or None for the start, level 0/1)"""
    length = DATA_SLEW / 0.6
    start = levels[0][1] * vdd
    knots = [(0, start)]
    now = start
    for middle, level in levels[1:]:
        knots += [(middle - length / 2, now), (middle + length / 2, level * vdd)]
        now = level * vdd
    knots.append((stop + 10, now))
    return knots


def deck(cell, corner, clock, data, stop, load=LOAD, step=0.005, extra=""):
    """data: pin -> list of (time, level), first time None"""
    process, temp, vdd = CORNERS[corner]
    lines = [f"* review {cell} {corner}",
             f".lib {MODELS} mos_{process}",
             f".temp {temp}",
             f".include {EXTRACTED / (cell + '.spice')}",
             f"xdut {PORTS[cell].lower()} {cell}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vclk clk 0 {pwl(clock)}",
             f"cy y 0 {load}p", f"cyn y_n 0 {load}p"]
    for pin, levels in data.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(data_knots(vdd, levels, stop))}")
        inverse = [(time, 1 - level) for time, level in levels]
        lines.append(f"v{pin.lower()}_n {pin.lower()}_n 0 {pwl(data_knots(vdd, inverse, stop))}")
    lines += [extra, ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step}n {stop}n 0 {step}n", "wrdata OUT v(clk) v(y) v(y_n)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(text):
    """Run a deck, return time (ns), clk, y, y_n"""
    with tempfile.TemporaryDirectory(dir=WORK / "runs") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text((WORK / ".spiceinit").read_text())
        out = folder / "out.txt"
        (folder / "deck.sp").write_text(text.replace("OUT", str(out)))
        env = {**os.environ, "PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
        if not out.exists():
            raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
        table = np.loadtxt(out, skiprows=1)
    return {"time": table[:, 0] * 1e9, "clk": table[:, 1], "Y": table[:, 2], "Y_N": table[:, 3]}


def parallel(function_, items):
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(function_, items))


def crossing(time, wave, level, rising, after=0.0):
    mask = time >= after
    t, v = time[mask], wave[mask]
    if rising:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if not len(index):
        return None
    i = index[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def last_rise(time, wave, level, after):
    below = np.nonzero((wave < level) & (time >= after))[0]
    if not len(below):
        return after
    i = below[-1]
    if i + 1 >= len(time):
        return None
    return float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))


(WORK / "runs").mkdir(exist_ok=True)
