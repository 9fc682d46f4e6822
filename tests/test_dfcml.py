"""DFCML voter against plain decks"""

import itertools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from diffvoter import liberty

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib/diffvoter_typ_1p20V_25C.lib"
SCHEMATIC = ROOT / "cells/dv_dfcml_maj3_1.cdl"
SWEEP = ROOT / "study/dfcml_ratio.csv"
NETLIST = ROOT / "build/extracted/dv_dfcml_maj3_1.spice"
VDD = 1.2
SLEW_NS = 0.2
LOAD_PF = 0.04
TOLERANCE = 0.05

# CLK low long enough to precharge, then a straight ramp whose 20 to 80% time is the slew
RISE_NS = 3.0
RAMP_NS = SLEW_NS / 0.6

DECK = """* dv_dfcml_maj3_1 evaluate from A={a} B={b} C={c}
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
xdut a b c clk y y_n vdd vss dv_dfcml_maj3_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {va}
vb b 0 {vb}
vc c 0 {vc}
vclk clk 0 pwl(0 0 {start:.6f}n 0 {end:.6f}n {vdd} 1 {vdd})
cy y 0 {load_y}p
cy_n y_n 0 {load_y_n}p
.option reltol=1e-4
.tran 1p {stop:.4f}n
.control
run
meas tran clk_at when v(clk)={half} rise=1
meas tran out_at when v({output})={half} fall=1
meas tran high_least min v({high}) from={rise}n to={stop:.4f}n
.endc
.end
"""


def majority(a: int, b: int, c: int) -> int:
    return int(a + b + c >= 2)


def measured(folder: Path, deck: str, names: set[str]) -> dict[str, float]:
    """The named measurements of a plain ngspice deck, one thread"""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck.replace("{models}", str(pdk_root / "ihp-sg13g2/libs.tech/ngspice/models")))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    text = run.stdout + run.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", text, re.MULTILINE))
    assert names <= set(found), f"ngspice measured no {sorted(names - set(found))}:\n{text[-3000:]}"
    return {name: float(found[name]) for name in names}


def evaluate(folder: Path, vector: tuple[int, int, int], output: str, loads_pf=(LOAD_PF, LOAD_PF)) -> dict:
    """The plain deck's delay from CLK at 50% to the output at 50% in ns, and
    the least level of the other output after CLK rises in V"""
    a, b, c = vector
    start = RISE_NS - RAMP_NS / 2
    deck = DECK.format(a=a, b=b, c=c, models="{models}", netlist=NETLIST,
                       vdd=VDD, va=a * VDD, vb=b * VDD, vc=c * VDD, start=start, end=start + RAMP_NS,
                       load_y=loads_pf[0], load_y_n=loads_pf[1], stop=RISE_NS + 2.0 + 40 * max(loads_pf), output=output,
                       high="y_n" if output == "Y" else "y", rise=RISE_NS, half=VDD / 2)
    found = measured(folder, deck, {"clk_at", "out_at", "high_least"})
    return {"delay_ns": (found["out_at"] - found["clk_at"]) * 1e9, "high_least_v": found["high_least"]}


def table_delay(output: str) -> float:
    voter = liberty.read(TYPICAL).child("cell", "dv_dfcml_maj3_1")
    timing = [timing for timing in voter.child("pin", output).children("timing")
              if timing.attributes.get("related_pin") == "CLK"]
    assert len(timing) == 1, f"{output} has {len(timing)} CLK arcs"
    return liberty.entry(timing[0].child("cell_fall"), SLEW_NS, LOAD_PF)[2]


@pytest.mark.parametrize("output", ["Y", "Y_N"])
def test_evaluate_delay_at_the_centre(tmp_path, output):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract"
    table = table_delay(output)

    # the slowest vector that pulls this output down
    falls = [vector for vector in itertools.product((0, 1), repeat=3)
             if majority(*vector) == (1 if output == "Y_N" else 0)]
    delays = {}
    for vector in falls:
        delays[vector] = evaluate(tmp_path / "".join(map(str, vector)), vector, output)["delay_ns"]
        print(f"  {output} falls from A B C = {vector} in {delays[vector] * 1000:.1f} ps")
    slowest = max(delays.values())
    print(f"{output}: plain deck {slowest * 1000:.1f} ps, Liberty {table * 1000:.1f} ps")
    assert slowest == pytest.approx(table, rel=TOLERANCE)


@pytest.mark.xfail(reason="listed miss: with 4 fF on Y and 0.3 pF on Y_N the feedback device wins the race "
                          "and Y falls; the cell needs alike loads (signoff/pending brief:case:dfcml_unequal_loads)",
                   strict=True)
def test_light_y_beside_a_heavy_y_n(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract"
    print("evaluating A B C = 110 with 4 fF on Y and 0.3 pF on Y_N")
    found = evaluate(tmp_path, (1, 1, 0), "Y_N", loads_pf=(0.004, 0.3))
    print(f"  Y stays above {found['high_least_v']:.3f} V")
    assert found["high_least_v"] >= 0.9 * VDD


SWEEP_DECK = """* dv_dfcml_maj3_1 schematic, {corner}, A B C = {vector}
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
{subckt}
xdut a b c clk y y_n vdd vss dv_dfcml_maj3_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {va}
vb b 0 {vb}
vc c 0 {vc}
vclk clk 0 pwl(0 0 5n 0 {end:.6f}n {vdd} 1 {vdd})
cy y 0 {load}p
cy_n y_n 0 {load}p
.tran 5p 105n 0 20p
.control
run
meas tran high_least min v({high}) from={middle:.6f}n to=105n
.endc
.end
"""


def worst_sweep_run() -> dict:
    """The chosen point's row of the committed sweep"""
    lines = [line for line in SWEEP.read_text().splitlines() if line and not line.startswith("#")]
    header = lines[0].split(",")
    chosen = [line for line in SWEEP.read_text().splitlines() if line.startswith("# chosen: ratio")]
    assert chosen, f"{SWEEP} names no chosen point"
    width, length = re.search(r"W ([\d.]+) um L ([\d.]+) um", chosen[0]).groups()
    for line in lines[1:]:
        row = dict(zip(header, line.split(",")))
        if float(row["mn5_w_um"]) == float(width) and float(row["mn5_l_um"]) == float(length):
            return row
    raise AssertionError(f"{SWEEP} has no row for the chosen point")


def test_sweep_level_against_a_plain_deck(tmp_path):
    row = worst_sweep_run()
    print(f"rerunning the chosen point's worst run: {row['high_corner']}, {row['high_vector']}, "
          f"{row['high_load_pf']} pF, {row['high_clk_slew_ns']} ns")
    corners = {"typ_1p20V_25C": ("tt", 25, 1.2), "slow_1p08V_125C": ("ss", 125, 1.08)}
    process, temp, vdd = corners[row["high_corner"]]
    bits = [int(bit) for bit in row["high_vector"].removeprefix("ABC=")]
    subckt = "\n".join("X" + line if line.startswith("M") else line
                        for line in SCHEMATIC.read_text().splitlines())
    ramp = float(row["high_clk_slew_ns"]) / 0.6
    deck = SWEEP_DECK.format(corner=row["high_corner"], vector=row["high_vector"], process=process, temp=temp,
                             models="{models}", subckt=subckt, vdd=vdd,
                             va=bits[0] * vdd, vb=bits[1] * vdd, vc=bits[2] * vdd, end=5 + ramp,
                             middle=5 + ramp / 2, load=row["high_load_pf"],
                             high="y" if majority(*bits) else "y_n")
    share = measured(tmp_path, deck, {"high_least"})["high_least"] / vdd
    print(f"  plain deck {share:.4f} of VDD, sweep {float(row['lowest_high_share']):.4f}")
    assert share == pytest.approx(float(row["lowest_high_share"]), abs=0.005)


# The precharge edge of a clocked cell: CLK rises from the precharged DC point,
# stays high for the Liberty min_pulse_width_high and falls, both ramps with the
# table's slew, here the slowest at the lightest load, where Y_N's level when CLK
# falls matters most
CORNERS = {"typ_1p20V_25C": ("tt", 25, 1.2), "slow_1p08V_125C": ("ss", 125, 1.08)}
PRECHARGE_SLEW_NS = 1.5
PRECHARGE_LOAD_PF = 0.001
# the tolerance of signoff's arcs check: 5% or 2 ps, whichever is larger
ARC_SHARE = 0.05
ARC_PS = 2.0

PRECHARGE_DECK = """* dv_dfcml_maj3_1 precharge of Y after an evaluate of A={a} B={b} C={c}
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
.include {netlist}
xdut a b c clk y y_n vdd vss dv_dfcml_maj3_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {va}
vb b 0 {vb}
vc c 0 {vc}
vclk clk 0 pwl(0 0 {rise:.6f}n 0 {risen:.6f}n {vdd} {fall:.6f}n {vdd} {falln:.6f}n 0)
cy y 0 {load}p
cy_n y_n 0 {load}p
.option reltol=1e-4
.tran 1p {stop:.4f}n
.control
run
meas tran y_before find v(y) at={fall:.6f}n
meas tran clk_at when v(clk)={half} fall=1
meas tran y_at when v(y)={half} rise=1 from={fall:.6f}n
meas tran y_low when v(y)={low} rise=1 from={fall:.6f}n
meas tran y_high when v(y)={high} rise=1 from={fall:.6f}n
.endc
.end
"""


def precharge(folder: Path, corner: str, vector: tuple[int, int, int], high_ns: float) -> dict:
    """Delay from CLK falling through 50% to Y rising through 50%, and Y's
    20 to 80% time, in ns, with Y's level where CLK starts to fall in V"""
    process, temp, vdd = CORNERS[corner]
    a, b, c = vector
    ramp = PRECHARGE_SLEW_NS / 0.6
    rise = 1.0
    # CLK starts to fall on a whole picosecond, at least high_ns after it
    # rose through 50%: a corner between two 1 ps steps stalls ngspice
    fall = math.ceil((rise + ramp / 2 + high_ns - ramp / 2) * 1000) / 1000
    deck = PRECHARGE_DECK.format(a=a, b=b, c=c, models="{models}", process=process, temp=temp, netlist=NETLIST,
                                 vdd=vdd, va=a * vdd, vb=b * vdd, vc=c * vdd, rise=rise, risen=rise + ramp,
                                 fall=fall, falln=fall + ramp, load=PRECHARGE_LOAD_PF, stop=fall + ramp + 2.0,
                                 half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd)
    found = measured(folder, deck, {"y_before", "clk_at", "y_at", "y_low", "y_high"})
    return {"delay_ns": (found["y_at"] - found["clk_at"]) * 1e9,
            "transition_ns": (found["y_high"] - found["y_low"]) * 1e9, "before_v": found["y_before"]}


def within(measured_ns: float, table_ns: float) -> bool:
    return abs(measured_ns - table_ns) <= max(ARC_SHARE * abs(table_ns), ARC_PS * 1e-3)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_precharge_edge_after_an_evaluate(tmp_path, corner):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract"
    voter = liberty.read(ROOT / f"lib/diffvoter_{corner}.lib").child("cell", "dv_dfcml_maj3_1")
    high = float(voter.child("pin", "CLK").attributes["min_pulse_width_high"])
    timing = [timing for timing in voter.child("pin", "Y").children("timing")
              if timing.attributes.get("related_pin") == "CLK"]
    assert len(timing) == 1, f"Y has {len(timing)} CLK arcs"
    table = {key: liberty.entry(timing[0].child(group), PRECHARGE_SLEW_NS, PRECHARGE_LOAD_PF)[2]
             for key, group in (("delay_ns", "cell_rise"), ("transition_ns", "rise_transition"))}

    # every vector in which Y falls, and the slowest of each figure
    runs = {}
    for vector in itertools.product((0, 1), repeat=3):
        if majority(*vector):
            continue
        runs[vector] = precharge(tmp_path / "".join(map(str, vector)), corner, vector, high)
        print(f"  {corner} A B C = {vector}: Y at {runs[vector]['before_v'] * 1e3:.1f} mV when CLK falls, "
              f"delay {runs[vector]['delay_ns'] * 1e3:.1f} ps, transition {runs[vector]['transition_ns'] * 1e3:.1f} ps")
        assert runs[vector]["before_v"] < 0.01 * CORNERS[corner][2], "Y had not settled low in the evaluate"
    for key in table:
        slowest = max(run[key] for run in runs.values())
        print(f"{corner} {key}: plain deck {slowest * 1e3:.1f} ps after {high:.4g} ns high, "
              f"Liberty {table[key] * 1e3:.1f} ps")
        assert within(slowest, table[key]), f"{key}: plain deck {slowest * 1e3:.1f} ps, Liberty {table[key] * 1e3:.1f} ps"
