"""Cell generators"""

from pathlib import Path

import klayout.db as db
import pytest

from diffvoter import library
from diffvoter.layout import export
from diffvoter.layout.rowcell import Device, RowCell
from diffvoter.template import TemplateError, with_values

SCHEMATICS = Path(__file__).resolve().parents[1] / "cells"


def _ports(name):
    """Ports on the .SUBCKT line of a cell's schematic"""
    for line in (SCHEMATICS / f"{name}.cdl").read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            return set(line.split()[2:])
    raise AssertionError(f"{name}: no .SUBCKT line")


def test_every_cell_has_a_generator():
    assert sorted(export.GENERATORS) == sorted(cell.name for cell in library.CELLS)


@pytest.mark.parametrize("name", [cell.name for cell in library.CELLS])
def test_cell_draws_with_labels(name, tmp_path):
    print(f"drawing {name}")
    path = export.write_gds(name, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {shape.text.string for shape in top.shapes(layout.layer(8, 25)).each()}
    cell = library.cell(name)
    assert labels == set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"} == _ports(name)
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


def _drawn(row_cell, tmp_path):
    """GDS layout of a RowCell drawn in a test"""
    from c4m.pdk.ihpsg13g2 import gds_layers, textgds_layers
    from pdkmaster.io.klayout import export2db

    layout = export2db(row_cell.cell, gds_layers=gds_layers, textgds_layers=textgds_layers,
                       add_pin_label=True, merge=True)
    path = tmp_path / f"{row_cell.name}.gds"
    layout.cell(row_cell.name).write(str(path))
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def _boxes(layout, layer):
    return sorted((box.left, box.bottom, box.right, box.top) for box in
                  (polygon.bbox() for polygon in
                   db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).each()))


def test_via1_pads_and_jumper(tmp_path):
    device = Device("MN0", "n", gate="A", left="VSS", right="Y", width=0.5, x=0.945)
    cell = RowCell("dv_jumper_1", sites=4, devices=[device], ports=["A", "Y"])
    low = cell.via1("Y", 0.72, 0.84)
    high = cell.via1("Y", 0.72, 2.52, endcap="x")
    cell.metal2("Y", low.left, low.bottom, low.right, high.top)
    layout = _drawn(cell, tmp_path)
    # Via1 0.19 um; Metal1 0.01 and 0.05 around it, Metal2 0.005 and 0.05
    assert _boxes(layout, (19, 0)) == [(625, 745, 815, 935), (625, 2425, 815, 2615)]
    metal1 = _boxes(layout, (8, 0))
    assert (615, 695, 825, 985) in metal1 and (575, 2415, 865, 2625) in metal1
    # one Metal2 piece: the jumper, 0.2 um wide, and the wider pad of the second via
    metal2 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(10, 0)))
    assert metal2.count() == 1
    assert metal2.bbox() == db.Box(575, 695, 865, 2620)
    assert (db.Region(db.Box(620, 695, 820, 2620)) - metal2).is_empty()
    assert (db.Region(db.Box(575, 2420, 865, 2620)) - metal2).is_empty()


def test_diffusion_fill_kind_refused():
    cell = RowCell("dv_step_1", sites=2, devices=[], ports=[])
    with pytest.raises(ValueError, match="dv_step_1: kind must be 'n' or 'p', not 'N'"):
        cell.diffusion_fill("N", "VSS", 0.3, 0.5, 0.6, 1.2)


def test_via1_endcap_refused():
    cell = RowCell("dv_jumper_1", sites=1, devices=[], ports=[])
    with pytest.raises(ValueError, match="dv_jumper_1: endcap must be 'x' or 'y'"):
        cell.via1("VDD", 0.24, 5.04, endcap="z")


def test_narrow_gate_contact(tmp_path):
    device = Device("MN0", "n", gate="A", left="VSS", right="Y", width=0.74, x=0.945)
    cell = RowCell("dv_narrow_1", sites=4, devices=[device], ports=["A", "Y"])
    cell.gate_contact(device, 0.72, narrow=True)
    layout = _drawn(cell, tmp_path)
    # the pad's Metal1 is as wide as the Cont and reaches 0.05 um above and below it
    assert (640, 1400, 800, 1660) in _boxes(layout, (8, 0))
    assert (640, 1450, 800, 1610) in _boxes(layout, (6, 0))


def test_feedback_length_follows_the_table(tmp_path):
    drawn = {}
    for width, length in ((0.30, 0.6), (0.30, 2.0), (0.15, 0.13), (0.15, 0.7), (0.15, 1.0)):
        print(f"drawing dv_dfcml_maj3_1 with MN5 {width} um wide and {length} um long")
        table = export.sizes()
        table["dv_dfcml_maj3_1"]["MN5"] = width
        table["dv_dfcml_maj3_1"]["lengths"]["MN5"] = length
        layout = db.Layout()
        folder = tmp_path / f"{width}_{length}"
        layout.read(str(export.write_gds("dv_dfcml_maj3_1", folder, table)))
        top = layout.top_cell()

        # find the NMOS gates as GatPoly over Activ, the feedback gate rightmost
        gates = (db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
                 & db.Region(top.begin_shapes_rec(layout.layer(1, 0))))
        nmos = [polygon.bbox() for polygon in gates.each() if polygon.bbox().top <= 1270]
        feedback = max(nmos, key=lambda box: box.right)
        assert (feedback.width(), feedback.height()) == (round(length * 1000), round(width * 1000))
        assert {box.width() for box in nmos if box != feedback} == {130}
        drawn[width, length] = next(iter(top.shapes(layout.layer(189, 4)).each())).bbox().width()
    assert drawn[0.30, 2.0] > drawn[0.30, 0.6]
    assert drawn[0.15, 1.0] > drawn[0.15, 0.7] >= drawn[0.15, 0.13]
