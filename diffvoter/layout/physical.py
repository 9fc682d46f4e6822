"""Tie and fill cells"""

from diffvoter.layout.rowcell import Device, RowCell


def dv_tie_1(sizes: dict) -> RowCell:
    gate = 0.945
    devices = [
        Device("MN0", "n", gate="HI", left="VSS", right="LO", width=sizes["MN0"], x=gate),
        Device("MP0", "p", gate="LO", left="HI", right="VDD", width=sizes["MP0"], x=gate),
    ]
    cell = RowCell("dv_tie_1", sites=4, devices=devices, ports=["HI", "LO"])
    t = cell.template
    left = gate - t.contact_to_gate
    right = gate + t.contact_to_gate
    nmos, pmos = devices

    low, high = cell.window(nmos)
    cell.diffusion("n", "VSS", left, low, high, metal_bottom=0.0)
    n_drain = cell.diffusion("n", "LO", right, low, high)
    low, high = cell.window(pmos)
    p_drain = cell.diffusion("p", "HI", left, low, high)
    cell.diffusion("p", "VDD", right, low, high, metal_top=t.row_height)

    # each output drives the other device's gate
    n_gate = cell.gate_contact(nmos, x=t.pin_x(1))
    p_gate = cell.gate_contact(pmos, x=t.pin_x(2))
    cell.pin_strip("HI", 1, n_gate[0], p_drain[1], left=left - t.contact / 2)
    cell.pin_strip("LO", 2, n_drain[0], p_gate[1])
    return cell


def dv_fill_1(sizes: dict) -> RowCell:
    return RowCell("dv_fill_1", sites=1, devices=[], ports=[])
