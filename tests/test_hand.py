"""Hand estimate of input capacitance"""

import shutil
from pathlib import Path

import pytest

from diffvoter.characterise import hand
from diffvoter.characterise.hand import ModelError, Transistor

CASES = Path(__file__).resolve().parent / "cases/hand"

# ngspice, tt 1.2 V 25 C, pin A of the extracted dv_inv_1 integrated until the
# output had settled (build/hand/dv_inv_1_tt/input_charge.sp)
SIMULATED_F = 3.53e-15


def inverter(corner="mos_tt", scale=1.0):
    gates = {device: hand.read_gate_parameters(device, corner, instance={"pre_layout": 0})
             for device in ("sg13_lv_nmos", "sg13_lv_pmos")}
    return (Transistor(0.74e-6 * scale, 0.13e-6, gates["sg13_lv_nmos"]),
            Transistor(1.12e-6 * scale, 0.13e-6, gates["sg13_lv_pmos"]))


def test_dv_inv_1_near_simulation():
    print("estimating pin A of dv_inv_1 at mos_tt")
    wiring = hand.read_wiring(CASES / "dv_inv_1.spice", "dv_inv_1", "A", "Y")
    assert wiring.fixed == pytest.approx(4.5e-16)
    assert wiring.to_output == pytest.approx(2e-16)
    estimate = hand.input_capacitance(*inverter(), wiring)
    print(f"  rise {estimate.rise * 1e15:.3f} fF, fall {estimate.fall * 1e15:.3f} fF")
    assert estimate.rise > 0 and estimate.fall > 0
    assert 0.65 < estimate.rise / SIMULATED_F < 1.35
    assert 0.65 < estimate.fall / SIMULATED_F < 1.35


def test_ss_oxide_thicker():
    print("comparing mos_ss with mos_tt")
    typical, slow = inverter("mos_tt")[0].gate, inverter("mos_ss")[0].gate
    assert slow.values["toxo"] == pytest.approx(1.04 * typical.values["toxo"])
    assert slow.oxide < typical.oxide


def test_width_doubles_estimate():
    print("doubling both widths")
    single = hand.input_capacitance(*inverter()).rise
    double = hand.input_capacitance(*inverter(scale=2.0)).rise
    print(f"  {single * 1e15:.3f} fF to {double * 1e15:.3f} fF")
    assert 1.95 < double / single < 2.05


def test_missing_parameter_named():
    print("reading a model card without lov")
    with pytest.raises(ModelError, match="parameter lov is missing"):
        hand.read_gate_parameters("sg13_lv_nmos", "mos_tt", models=CASES)


def test_garbled_value(tmp_path):
    print("reading a garbled toxo")
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    card = tmp_path / "sg13g2_moslv_parm.lib"
    card.write_text(card.read_text().replace("2.2404e-09*sg13g2_lv_nmos_toxo'", "2.24o4e-09*sg13g2_lv_nmos_toxo'")
                    + "+ lov = 2.9423e-08\n")
    with pytest.raises(ModelError, match="toxo: cannot parse"):
        hand.read_gate_parameters("sg13_lv_nmos", "mos_tt", models=tmp_path)


def test_missing_files(tmp_path):
    print("reading from nokit")
    with pytest.raises(ModelError, match="nokit/cornerMOSlv.lib: no such file"):
        hand.read_gate_parameters("sg13_lv_nmos", "mos_tt", models=tmp_path / "nokit")

    print("reading without the model card file")
    shutil.copytree(CASES, tmp_path / "models")
    (tmp_path / "models/sg13g2_moslv_parm.lib").unlink()
    with pytest.raises(ModelError, match="sg13g2_moslv_parm.lib: no such file"):
        hand.read_gate_parameters("sg13_lv_nmos", "mos_tt", models=tmp_path / "models")

    print("reading an unknown corner")
    with pytest.raises(ModelError, match="no section mos_xx"):
        hand.read_gate_parameters("sg13_lv_nmos", "mos_xx", models=CASES)


def test_no_pdk_root(monkeypatch):
    print("reading with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        hand.read_gate_parameters("sg13_lv_nmos", "mos_tt")
