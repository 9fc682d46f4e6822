"""Liberty figures against hand calculations"""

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
