"""TMR flip-flop layout"""

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from diffvoter import template as _tpl
from diffvoter.layout import matrix as m
from diffvoter.layout.rowcell import Device, RowCell
from diffvoter.rules import spacing

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/dv_tmrdff_1.gds"
CDL = ROOT / "cells/dv_tmrdff_1.cdl"
STORAGE = ROOT / "cells/dv_tmrdff_1.storage"


def pieces(row_y: float) -> list[db.Box]:
    """Source and drain diffusion boxes that cross the line y = row_y, left to right"""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
    line = db.Region(db.Box(0, int(row_y / layout.dbu), int(60 / layout.dbu), int(row_y / layout.dbu) + 1))
    found = [polygon.bbox() for polygon in (activ - poly).each() if not (db.Region(polygon) & line).is_empty()]
    return sorted((box.transformed(db.CplxTrans(layout.dbu)) for box in found), key=lambda box: box.left)


def test_least_distance_against_hand_calculation():
    print("checking the least storage-node distance of dv_tmrdff_1 by hand")
    lines = []
    violations = spacing.check("dv_tmrdff_1", GDS, CDL, STORAGE, spacing.read_limit(), emit=lines.append)
    assert violations == []
    match = re.search(r"least (\d+\.\d+) um between (\w+) and (\w+),", lines[-1])
    assert match, lines[-1]
    reported = float(match.group(1))
    assert {match.group(2), match.group(3)} == {"ps_1", "r_2"}

    # In the PMOS row, copies 1 and 2 meet at the widest gap between diffusion
    # pieces. Left of it lie ps_1 and copy 1's VDD contact, right of it copy 2's
    # VDD contact and r_2.
    row = pieces(3.3)
    gaps = [(right.left - left.right, index) for index, (left, right) in enumerate(zip(row, row[1:]))]
    _, index = max(gaps)
    ps_1, r_2 = row[index - 1], row[index + 2]
    by_hand = r_2.left - ps_1.right
    print(f"ps_1 ends at x = {ps_1.right:.3f}, r_2 begins at {r_2.left:.3f}: {by_hand:.3f} um; "
          f"the check reports {reported:.3f} um")
    assert abs(by_hand - reported) <= 0.01

    # the generator's numbers: rail contacts 1.20 um apart, each storage
    # diffusion one contact-to-gate step and half a gate further
    assert abs(by_hand - (1.20 + 2 * (m.TO_GATE + m.GATE_HALF))) <= 0.01


def test_storage_lists_every_node_of_each_copy():
    text = CDL.read_text()
    nets = set()
    for line in text.splitlines():
        if line.startswith("M"):
            nets.update(line.split()[1:4])
    with open(STORAGE, "rb") as stream:
        storage = tomllib.load(stream)
    for copy in (1, 2, 3):
        listed = {node for group in storage[f"copy_{copy}"].values() for node in group}
        own = {net for net in nets if net.endswith(f"_{copy}")}
        print(f"copy {copy}: {len(own)} nets in the schematic, {len(listed)} listed")
        assert listed == own


def ring_cell(ties):
    devices = [Device("MN0", "n", gate="A", left="VSS", right="Y", width=0.5, x=2.0)]
    return RowCell("dv_probe", sites=16, devices=devices, ports=["A", "Y"], ties=ties)


def test_middle_stripe_pads_at_the_pitch_limit():
    width = _tpl.TEMPLATE.width(16)
    ring_cell([1.75, 5.25, width - 1.75])
    with pytest.raises(_tpl.TemplateError, match="more than 3.5 um apart"):
        ring_cell([1.75, 5.255, width - 1.75])
    with pytest.raises(_tpl.TemplateError, match="from a cell edge"):
        ring_cell([1.755, 5.25, width - 1.75])
    with pytest.raises(_tpl.TemplateError, match="from a cell edge"):
        ring_cell([1.75, 5.25, width - 1.755])
    with pytest.raises(_tpl.TemplateError, match="no contacted pads"):
        ring_cell([])


def test_router_names_a_net_that_no_track_holds():
    cell = ring_cell([1.75, 5.25, _tpl.TEMPLATE.width(16) - 1.75])
    matrix = m.Matrix(cell)
    matrix.ring()
    matrix.terminal("A", 3.0, 1.40, 1.66)
    matrix.terminal("A", 4.0, 1.40, 1.66)
    # a wall of another net between them on every track
    matrix.block("Y", 3.45, 0.0, 3.55, _tpl.TEMPLATE.row_height)
    matrix.metal2.append(m.Shape("Y", 3.4, 0.0, 3.6, _tpl.TEMPLATE.row_height))
    with pytest.raises(m.RoutingError, match="no track joins net A"):
        matrix.route("A")
    with pytest.raises(m.RoutingError, match="net Y has 0 terminal"):
        matrix.route("Y")
