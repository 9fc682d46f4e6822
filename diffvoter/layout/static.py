"""Static CMOS cells"""

from diffvoter.layout.rowcell import Device, RowCell


def dv_inv_1(sizes: dict) -> RowCell:
    gate = 0.945
    devices = [
        Device("MN0", "n", gate="A", left="VSS", right="Y", width=sizes["MN0"], x=gate),
        Device("MP0", "p", gate="A", left="VDD", right="Y", width=sizes["MP0"], x=gate),
    ]
    cell = RowCell("dv_inv_1", sites=4, devices=devices, ports=["A", "Y"])
    t = cell.template
    source = gate - t.contact_to_gate
    drain = gate + t.contact_to_gate
    nmos, pmos = devices

    # sources to the rails
    low, high = cell.window(nmos)
    cell.diffusion("n", "VSS", source, low, high, metal_bottom=0.0)
    n_drain = cell.diffusion("n", "Y", drain, low, high)
    low, high = cell.window(pmos)
    cell.diffusion("p", "VDD", source, low, high, metal_top=t.row_height)
    p_drain = cell.diffusion("p", "Y", drain, low, high)

    # input column
    n_gate = cell.gate_contact(nmos, x=t.pin_x(1))
    p_gate = cell.gate_contact(pmos, x=t.pin_x(1))
    cell.pin_strip("A", 1, n_gate[0], p_gate[1])

    # output column
    cell.pin_strip("Y", 2, n_drain[0], p_drain[1])
    return cell
