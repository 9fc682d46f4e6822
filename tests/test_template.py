"""Row template arithmetic"""

from dataclasses import fields

import pytest

from diffvoter import template
from diffvoter.template import TEMPLATE, TemplateError, margins, with_values


def test_every_number_on_the_grid():
    print("checking the 5 nm grid")
    assert template.off_grid() == []
    for field in fields(TEMPLATE):
        value = getattr(TEMPLATE, field.name)
        if isinstance(value, float):
            assert round(value / template.GRID) * template.GRID == pytest.approx(value, abs=1e-9)


def test_no_margin_negative():
    print("checking every rule margin")
    negative = {name: slack for name, slack in margins().items() if slack < -1e-9}
    assert negative == {}
    template.check()


@pytest.mark.parametrize("field, value, rule", [
    ("nmos_top", 1.275, "pSD.j NMOS to tie pad"),
    ("nmos_bottom", 0.475, "pSD.j NMOS to rail pSD"),
    ("pmos_bottom", 3.005, "pSD.i PMOS bottom"),
    ("pmos_top", 4.565, "pSD.i PMOS top"),
    ("ptap_psd_bottom", 1.725, "pSD.c1 middle"),
    ("nwell_bottom", 2.135, "NW.f middle ptap"),
    ("ntap_bottom", 2.375, "NW.e middle ntap"),
    ("side_psd_half", 0.150, "pSD.a side"),
    ("ngate_contact", 1.455, "Cnt.e NMOS gate contact to ptap"),
    ("pgate_contact", 2.665, "Cnt.e PMOS gate contact to ntap"),
    ("tie_pad_edge", 0.085, "M1.b tie pads across cells"),
])
def test_one_step_past_a_rule_is_refused(field, value, rule):
    print(f"moving {field} to {value}")
    bad = with_values(**{field: value})
    assert margins(bad)[rule] < 0
    with pytest.raises(TemplateError, match=rule.split()[0].replace(".", r"\.")):
        template.check(bad, cell="dv_test")


def test_refusal_names_the_cell():
    with pytest.raises(TemplateError, match="dv_test"):
        template.check(with_values(nmos_top=1.30), cell="dv_test")


def test_off_grid_number_refused():
    with pytest.raises(TemplateError, match="grid"):
        template.check(with_values(nmos_top=1.2712))


def test_tie_contacts_close_enough():
    print("checking the middle-stripe contact spacing")
    for sites in range(1, 40):
        centres = TEMPLATE.tie_pad_centres(sites)
        width = TEMPLATE.width(sites)
        assert centres[0] <= 1.75 and width - centres[-1] <= 1.75
        assert all(b - a <= template.TIE_CONTACT_PITCH_MAX + 1e-9
                   for a, b in zip(centres, centres[1:]))
        assert centres[0] - TEMPLATE.tie_pad / 2 >= TEMPLATE.tie_pad_edge - 1e-9


def test_area_ratio_to_kit_inverter():
    kit_area = 1.44 * 3.78
    ours = TEMPLATE.width(4) * TEMPLATE.row_height
    assert ours / kit_area == pytest.approx(1.78, abs=0.005)


def test_document_gives_the_template_numbers():
    print("comparing doc/template.rst with the template")
    from pathlib import Path
    lines = (Path(__file__).resolve().parents[1] / "doc" / "template.rst").read_text().splitlines()
    names = {field.name for field in fields(TEMPLATE)}
    compared = 0
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped.startswith("* - "):
            continue
        keys = [key.strip() for key in stripped[4:].split(",")]
        if not all(key in names for key in keys):
            continue
        values = [float(value) for value in lines[index + 1].strip()[2:].split(",")]
        assert len(values) == len(keys)
        for key, value in zip(keys, values):
            assert getattr(TEMPLATE, key) == pytest.approx(value), key
            compared += 1
    assert compared >= 20
