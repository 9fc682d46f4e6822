"""Liberty figures against hand calculations and plain decks"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from diffvoter import liberty
from diffvoter.characterise import hand
from diffvoter.characterise.hand import Transistor

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib/diffvoter_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build/extracted/dv_inv_1.spice"
VDD = 1.2


@pytest.fixture(scope="module")
def inverter():
    return liberty.read(TYPICAL).child("cell", "dv_inv_1")


def hand_input_capacitance() -> float:
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make extract first"
    gates = {device: hand.read_gate_parameters(device, "mos_tt", instance={"pre_layout": 0})
             for device in ("sg13_lv_nmos", "sg13_lv_pmos")}
    estimate = hand.input_capacitance(Transistor(0.74e-6, 0.13e-6, gates["sg13_lv_nmos"]),
                                      Transistor(1.12e-6, 0.13e-6, gates["sg13_lv_pmos"]),
                                      hand.read_wiring(EXTRACTED, "dv_inv_1", "A", "Y"))
    return (estimate.rise + estimate.fall) / 2 * 1e12


def test_input_capacitance_against_gate_area(inverter):
    # The estimate takes the channel charge as the whole oxide capacitance and the
    # Miller doubling as complete, so it lands about 20% above the simulation.
    estimate = hand_input_capacitance()
    characterised = float(inverter.child("pin", "A").attributes["capacitance"])
    ratio = estimate / characterised
    print(f"dv_inv_1 pin A: hand {estimate * 1e3:.3f} fF, Liberty {characterised * 1e3:.3f} fF, ratio {ratio:.3f}")
    assert 1.0 <= ratio <= 1.45


def test_switching_energy_at_largest_load(inverter):
    # One rise and one fall of the output draw (C_load + C_self) VDD^2 from the supply.
    # Liberty holds the internal part, with C_load VDD^2 taken off the rise.
    timing = inverter.child("pin", "Y").child("internal_power")
    rise, fall = timing.child("rise_power"), timing.child("fall_power")
    load = max(liberty.index(rise, "index_2"))
    assert load == max(liberty.index(fall, "index_2"))
    column_rise = liberty.index(rise, "index_2").index(load)
    column_fall = liberty.index(fall, "index_2").index(load)
    internal = liberty.values(rise)[0][column_rise] + liberty.values(fall)[0][column_fall]
    supply = (internal + load * VDD ** 2) * 1e3
    self_load_ff = 2.0
    expected = (load * 1e3 + self_load_ff) * VDD ** 2
    print(f"dv_inv_1 at {load * 1e3:g} fF: supply {supply:.1f} fJ, (C_load + C_self) VDD^2 {expected:.1f} fJ")
    assert 0.95 <= supply / expected <= 1.1


def test_rise_energy_charges_the_cell_itself(inverter):
    # With a fast ramp the short-circuit share is small, so rise_power is about the
    # energy that charges the cell's own output, C_self VDD^2, and fall_power is
    # near zero. A swap of the two tables fails here.
    timing = inverter.child("pin", "Y").child("internal_power")
    rise, fall = timing.child("rise_power"), timing.child("fall_power")
    rise_energy = liberty.values(rise)[0][-1] * 1e3
    fall_energy = liberty.values(fall)[0][-1] * 1e3
    self_energy = 2.0 * VDD ** 2
    print(f"dv_inv_1 at 20 ps, 300 fF: rise {rise_energy:.2f} fJ, fall {fall_energy:.2f} fJ, "
          f"C_self VDD^2 {self_energy:.2f} fJ")
    assert 0.5 <= rise_energy / self_energy <= 2.5
    assert abs(fall_energy) < 0.5 * rise_energy


# Constraints and pulse width of the universal gate, from a plain deck written
# apart from the characteriser

GATE = ROOT / "build/extracted/dv_ldcml_ug_1.spice"
RAMP = 0.2 / 0.6
LOAD_PF = 0.001

DECK = """* dv_ldcml_ug_1 {title}
.lib {models} mos_tt
.temp 25
.include {netlist}
xdut a a_n b b_n clk y y_n vdd vss dv_ldcml_ug_1
vvdd vdd 0 1.2
vvss vss 0 0
vb b 0 1.2
vb_n b_n 0 0
va a 0 {a}
va_n a_n 0 {a_n}
vclk clk 0 pwl({clock})
cy y 0 {load}p
cy_n y_n 0 {load}p
.option method=gear reltol=1e-4
.tran 1p {stop}n
.control
run
{measures}
.endc
.end
"""


def run_deck(tmp_path, title, measures, required=True, **values):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert GATE.is_file(), f"{GATE} is missing: run make extract first"
    folder = tmp_path / re.sub(r"\W+", "_", title)
    folder.mkdir()
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = DECK.format(title=title, netlist=GATE, measures="\n".join(measures),
                       models=pdk_root / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", **values)
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", run.stdout, re.MULTILINE))
    names = [line.split()[2] for line in measures]
    missing = [name for name in names if name not in found]
    assert not (missing and required), f"{title}: ngspice printed no {missing}:\n{run.stdout[-2000:]}"
    return {name: float(found[name]) if name in found else None for name in names}


def ramp(start, end, middle, ramp_ns=RAMP):
    """A pwl source from start to end volts, 50% at middle ns"""
    return f"pwl(0 {start} {middle - ramp_ns / 2:.6g}n {start} {middle + ramp_ns / 2:.6g}n {end})"


def pulse(rise, fall, ramp_ns=RAMP):
    knots = [(0, 0), (rise - ramp_ns / 2, 0), (rise + ramp_ns / 2, VDD), (fall - ramp_ns / 2, VDD),
             (fall + ramp_ns / 2, 0)]
    return " ".join(f"{time:.6g}n {volts:g}" for time, volts in knots)


@pytest.fixture(scope="module")
def gate():
    return liberty.read(TYPICAL).child("cell", "dv_ldcml_ug_1")


def centre_constraint(gate, timing_type):
    timing = [timing for timing in gate.child("pin", "A").children("timing")
              if timing.attributes["timing_type"] == timing_type][0]
    table = timing.child("rise_constraint")
    row = liberty.index(table, "index_1").index(0.2)
    column = liberty.index(table, "index_2").index(0.2)
    return liberty.values(table)[row][column]


def setup_run(tmp_path, lead, together):
    # A rises with B high, so Y_N must fall in evaluate and Y stay high; A_N
    # falls with A, or 2 ns before the edge
    edge = 3.0
    found = run_deck(tmp_path, f"setup lead {lead:.4f} {together}", [
        "meas tran delay trig v(clk) val=0.6 rise=1 targ v(y_n) val=0.6 fall=1",
        f"meas tran lowest min v(y) from={edge - RAMP / 2}n to=6n"],
        a=ramp(0, VDD, edge - lead), a_n=ramp(VDD, 0, edge - lead if together else edge - 2.0),
        clock=pulse(edge, 20.0), load=LOAD_PF, stop=6)
    return found["delay"], found["lowest"]


def hold_run(tmp_path, lag, together):
    # A rises after a 3 ns evaluate with B high: Y evaluated low, Y_N must stay
    # high; A_N falls with A, or 1 ns after CLK falls
    rise, fall = 1.0, 4.0
    found = run_deck(tmp_path, f"hold lag {lag:.4f} {together}", [
        "meas tran delay trig v(clk) val=0.6 fall=1 targ v(y) val=0.6 rise=1",
        f"meas tran lowest min v(y_n) from={rise - RAMP / 2}n to=7n"],
        a=ramp(0, VDD, fall + lag), a_n=ramp(VDD, 0, fall + lag if together else fall + 1.0),
        clock=pulse(rise, fall), load=LOAD_PF, stop=7)
    return found["delay"], found["lowest"]


def disturbed(delay, lowest, reference):
    return lowest < VDD / 2 or delay > 1.01 * reference


# two simulations of one point differ by their time steps: 0.5% of the delay
# and 1% of VDD are allowed at the Liberty value itself
DELAY_SLACK = 1.005
LEVEL_SLACK_V = 0.012


@pytest.mark.parametrize("timing_type, run, settled", [
    ("setup_rising", setup_run, 2.0),
    ("hold_falling", hold_run, 1.0),
])
def test_constraint_in_a_plain_deck(gate, tmp_path, timing_type, run, settled):
    # At the Liberty value the cell works, with A_N moving together with A or
    # apart from it: the output that must stay high keeps half the swing and the
    # observed edge (evaluate for setup, precharge for hold) is at most 1% late.
    # Earlier by the largest of 30%, a tenth of the delay and 2 ps, one of the
    # two cases is disturbed.
    value = centre_constraint(gate, timing_type)
    found = []
    for together in (False, True):
        reference, _ = run(tmp_path, settled, together)
        at, at_lowest = run(tmp_path, value, together)
        short = value - max(0.3 * abs(value), 0.1 * reference * 1e9, 0.002)
        early, early_lowest = run(tmp_path, short, together)
        print(f"dv_ldcml_ug_1 A rise {timing_type} {value * 1e3:.1f} ps, A_N "
              f"{'together' if together else 'apart'}: edge {reference * 1e12:.1f} ps settled, "
              f"{at * 1e12:.1f} ps and {at_lowest:.3f} V at the value, {early * 1e12:.1f} ps and "
              f"{early_lowest:.3f} V at {short * 1e3:.1f} ps")
        assert not disturbed(at, at_lowest + LEVEL_SLACK_V, reference * DELAY_SLACK)
        found.append(disturbed(early, early_lowest, reference))
    assert any(found)


def evaluate_run(tmp_path, width):
    # A and B high, so Y_N falls; CLK slew 1.5 ns, 300 fF; None where Y_N never
    # reaches 10% of VDD
    ramp_ns = 1.5 / 0.6
    rise = 0.1 + ramp_ns / 2
    found = run_deck(tmp_path, f"evaluate width {width:.4f}", [
        "meas tran reach when v(y_n)=0.12 fall=1"], required=False,
        a=f"{VDD}", a_n="0", clock=pulse(rise, rise + width, ramp_ns), load=0.3, stop=rise + 2 * width + 5)
    return None if found["reach"] is None else found["reach"] * 1e9 - rise


def test_evaluate_width_in_a_plain_deck(gate, tmp_path):
    # min_pulse_width_high: the shortest CLK pulse after which Y_N reaches 10% of
    # VDD at most 1% later than under a long pulse, at 300 fF and the slowest
    # CLK slew, where the falling ramp starts the precharge early
    width = float(gate.child("pin", "CLK").attributes["min_pulse_width_high"])
    long_pulse = evaluate_run(tmp_path, 100.0)
    at_width = evaluate_run(tmp_path, width)
    print(f"dv_ldcml_ug_1 at 300 fF, CLK slew 1.5 ns: Y_N at 10% after {long_pulse:.4f} ns under a long pulse, "
          f"{at_width:.4f} ns under the Liberty width {width:.4f} ns")
    assert at_width is not None and at_width <= long_pulse * 1.01 * DELAY_SLACK
    shorter = evaluate_run(tmp_path, 0.9 * width)
    print(f"  under 0.9 times the width: {shorter if shorter is None else round(shorter, 4)} ns")
    assert shorter is None or shorter > long_pulse * 1.01
