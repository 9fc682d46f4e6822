"""Cell generators"""

import klayout.db as db
import pytest

from diffvoter import library
from diffvoter.layout import export
from diffvoter.layout.rowcell import Device, RowCell
from diffvoter.template import TemplateError, with_values


@pytest.mark.parametrize("name", [cell.name for cell in library.CELLS])
def test_cell_draws_with_labels(name, tmp_path):
    print(f"drawing {name}")
    path = export.write_gds(name, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {shape.text.string for shape in top.shapes(layout.layer(8, 25)).each()}
    cell = library.cell(name)
    assert labels == set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
    boundary = top.shapes(layout.layer(189, 4))
    assert boundary.size() == 1
    box = next(iter(boundary.each())).bbox()
    assert (box.width(), box.height()) == (round(cell.sites * 480), 5040)


def test_nmos_too_wide_refused():
    table = export.sizes()
    table["dv_inv_1"] = dict(table["dv_inv_1"], MN0=0.795)
    with pytest.raises(TemplateError, match="dv_inv_1: MN0 .* NMOS window"):
        export.build("dv_inv_1", table)


def test_pmos_too_wide_refused():
    table = export.sizes()
    table["dv_inv_1"] = dict(table["dv_inv_1"], MP0=1.525)
    with pytest.raises(TemplateError, match="dv_inv_1: MP0 .* PMOS window"):
        export.build("dv_inv_1", table)


def test_widest_devices_accepted():
    table = export.sizes()
    table["dv_inv_1"] = {"MN0": 0.79, "MP0": 1.52}
    export.build("dv_inv_1", table)


def test_gate_near_edge_refused():
    device = Device("MN0", "n", gate="A", left="VSS", right="Y", width=0.5, x=0.45)
    with pytest.raises(TemplateError, match="dv_edge_1: gate of MN0 .* pSD.j"):
        RowCell("dv_edge_1", sites=4, devices=[device], ports=["A", "Y"])


def test_broken_template_refused_before_drawing():
    with pytest.raises(TemplateError, match="dv_bad_1: rule pSD.j"):
        RowCell("dv_bad_1", sites=1, devices=[], ports=[], template=with_values(nmos_top=1.30))


def test_unknown_cell_refused():
    with pytest.raises(KeyError, match="dv_nokit_1"):
        export.build("dv_nokit_1")


@pytest.mark.parametrize("name", [cell.name for cell in library.CELLS])
def test_every_edge_on_the_grid(name, tmp_path):
    print(f"checking the 5 nm grid in {name}")
    layout = db.Layout()
    layout.read(str(export.write_gds(name, tmp_path)))
    off = []
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                if point.x % 5 or point.y % 5:
                    off.append((layout.get_info(index).to_s(), point.x, point.y))
    assert off == []
