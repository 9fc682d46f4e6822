"""DFCML cells"""

import math

from diffvoter import template as _tpl
from diffvoter.layout.ddsl import (
    ACTIV_HALF, ENDCAP, GATE_HALF, HALF, M1B, ONE, PAD, PIN_HALF, TO_GATE, VIA_END, VIA_SIDE,
    WIRE, _jumper, _output_pin, _string, _two_vias)
from diffvoter.layout.rowcell import POLY, Device, RowCell, contact_to_gate, snap

T = _tpl.TEMPLATE
R = _tpl.RULES

# middle tie pads, clear of the pins and of the CLK and feedback pads
TIE_COLUMN = 7


def dv_dfcml_maj3_1(sizes: dict) -> RowCell:
    # NMOS  n2 [C] Y_N [A] n1 [B] t [B] n2 [A] t [CLK] VSS [CLK] t [Y_N] Y
    # PMOS  Y_N [CLK] VDD [CLK] Y, and Y [CLK] VDD right of the feedback pad
    # The feedback gate's size comes from the table, and the cell widens to
    # the right with its length. Below a contact column's height it is drawn
    # as a dogbone, with its contacts further from the gate.
    lengths = sizes.get("lengths", {})
    length = lengths.get("MN5", T.gate_length)
    to_feedback = contact_to_gate(sizes["MN5"], length)
    c, g = _string(T.device_edge + ACTIV_HALF, "cscccc")
    g.append(round(c[-1] + to_feedback, 6))
    c.append(snap(c[-1] + 2 * to_feedback))
    # The cell is as wide as the NMOS string or MP2's outer VDD contact needs.
    feedback = T.pin_x(TIE_COLUMN + 1)
    y_outer = snap(feedback + PIN_HALF + M1B + HALF + ENDCAP)
    outer_vdd = snap(y_outer + 2 * TO_GATE)
    sites = max(math.ceil((x + ACTIV_HALF + T.device_edge) / T.site_width - 1e-6) for x in (c[-1], outer_vdd))
    last = sites - 1

    names = ["MN2", "MN0", "MN1", "MN4", "MN3", "MN6", "MN7", "MN5"]
    nets = [("C", "n2", "Y_N"), ("A", "Y_N", "n1"), ("B", "n1", "t"), ("B", "t", "n2"),
            ("A", "n2", "t"), ("CLK", "t", "VSS"), ("CLK", "VSS", "t"), ("Y_N", "t", "Y")]
    nmos = [Device(name, "n", gate=gate, left=west, right=east, width=sizes[name], x=x,
                   length=lengths.get(name))
            for name, (gate, west, east), x in zip(names, nets, g)]

    # Stand the PMOS string left of the middle tie pad, Gat.d clear of its
    # ntap. Y's second precharge finger, MP2, stands right of the feedback
    # pad, so that no wire of Y runs beside Y_N's: Y falls while Y_N must
    # hold, and the coupling of such a pair pulls Y_N down.
    tie = T.pin_x(TIE_COLUMN)
    vdd = snap(tie - T.tie_pad / 2 - R["Gat.d"] - GATE_HALF - TO_GATE)
    pmos = [
        Device("MP1", "p", gate="CLK", left="Y_N", right="VDD", width=sizes["MP1"],
               x=snap(vdd - TO_GATE)),
        Device("MP0", "p", gate="CLK", left="VDD", right="Y", width=sizes["MP0"],
               x=snap(vdd + TO_GATE)),
        Device("MP2", "p", gate="CLK", left="Y", right="VDD", width=sizes["MP2"],
               x=snap(y_outer + TO_GATE)),
    ]
    cell = RowCell("dv_dfcml_maj3_1", sites=sites, devices=nmos + pmos,
                   ports=["A", "B", "C", "CLK", "Y", "Y_N"],
                   ties=[T.pin_x(0), tie, T.pin_x(last)])

    n_low, n_high = cell.window(nmos[0])
    nt = (snap(n_high - R["Cnt.c"] + ENDCAP - WIRE), snap(n_high - R["Cnt.c"] + ENDCAP))
    band = (T.ngate_contact, snap(T.ngate_contact + T.contact))
    pad_rows = (snap(band[0] - R["Cnt.d"]), snap(band[1] + R["Cnt.d"]))
    p_band = (T.pgate_contact, snap(T.pgate_contact + T.contact))
    mid_top = _two_vias(T.ngate_contact)
    join = (snap(mid_top + M1B), snap(mid_top + M1B + WIRE))

    # join n2 along the bottom
    n2 = [cell.diffusion("n", "n2", c[index], n_low, n_low + ONE) for index in (0, 3)]
    cell.metal("n2", c[0] - HALF, n2[0][0], c[3] + HALF, snap(n2[0][0] + WIRE))

    # Join t along the top. The t contact between the footer and the feedback
    # device holds one Cont at the top only, so the footer's Activ below it
    # ends where the footer's own Activ does and the narrow device's poly
    # clears it by Gat.d without a wider gap.
    cell.diffusion("n", "t", c[2], n_high - ONE, n_high)
    cell.diffusion("n", "t", c[4], n_low, n_high)
    cell.diffusion("n", "t", c[6], n_high - ONE, n_high)
    cell.metal("t", c[2] - HALF, nt[0], c[6] + HALF, nt[1])

    # tie the footer to VSS
    cell.diffusion("n", "VSS", c[5], n_low, n_low + ONE, metal_bottom=0.0)

    # Take the outputs to the edge columns. Y's wire is as tall as its
    # contact's Metal1, because its Via1 pad can stand less than M1.b away.
    for index, net, column, trim in ((1, "Y_N", 0, ENDCAP), (7, "Y", last, 0.0)):
        top = cell.diffusion("n", net, c[index], n_high - ONE, n_high)
        x = T.pin_x(column)
        cell.metal(net, min(x, c[index]) - VIA_SIDE, snap(top[0] + trim),
                   max(x, c[index]) + VIA_SIDE, snap(top[1] - trim))
    out_via = snap(n2[0][1] + M1B + VIA_END)

    # place the input gate pads
    tie_pad_right = T.pin_x(0) + T.tie_pad / 2
    edge_pad = snap(tie_pad_right + M1B + HALF)
    inner_pad = snap(g[2] - GATE_HALF - R["Gat.b"] - PAD)
    for index, x, narrow in ((0, edge_pad, True), (1, inner_pad, False), (2, T.pin_x(3), False),
                             (4, T.pin_x(5), False)):
        cell.gate_contact(nmos[index], x, narrow=narrow)

    # share the B pad
    cell.rect("B", POLY, g[2] - GATE_HALF, pad_rows[0], g[3] + GATE_HALF, pad_rows[1])
    cell.rect("B", POLY, g[3] - GATE_HALF, n_high, g[3] + GATE_HALF, band[0])

    # Join the CLK gates with a strap as low as the pads' poly, which passes
    # Gat.d clear under the middle tie pad.
    strap = (pad_rows[0], snap(pad_rows[0] + T.gate_length))
    clk = T.pin_x(6)
    for index in (5, 6):
        cell.rect("CLK", POLY, g[index] - GATE_HALF, n_high, g[index] + GATE_HALF, strap[1])
    cell.rect("CLK", POLY, min(clk, g[5] - GATE_HALF), strap[0], g[6] + GATE_HALF, strap[1])
    cell.poly_contact("CLK", clk, snap(band[0] + HALF))

    # contact the feedback gate beyond the tie pad
    cell.gate_contact(nmos[-1], feedback)

    # draw the input pins
    cell.pin_strip("C", 1, band[0], mid_top)
    cell.pin_strip("B", 3, band[0], mid_top)
    for column in (2, 5):
        cell.pin_strip("A", column, band[0], join[1])
    cell.metal("A", T.pin_x(2) - PIN_HALF, join[0], T.pin_x(5) + PIN_HALF, join[1])
    cell.pin_strip("CLK", 6, band[0], p_band[1])

    # draw the PMOS drains and raise the contacts that Y_N passes under
    mp1, mp0, mp2 = pmos
    p_low, p_high = cell.window(mp1)
    under = (p_low, snap(p_low + WIRE))
    raised = snap(under[1] + M1B + ENDCAP - R["Cnt.c"])
    y_drain = snap(vdd + 2 * TO_GATE)
    cell.diffusion("p", "Y_N", snap(vdd - 2 * TO_GATE), p_low, p_high)
    for net, x in (("VDD", vdd), ("Y", y_drain), ("VDD", outer_vdd)):
        cell.diffusion_fill("p", net, x - ACTIV_HALF, p_low, x + ACTIV_HALF, p_high)
    cell.diffusion("p", "VDD", vdd, raised, p_high, metal_top=T.row_height)
    cell.diffusion("p", "VDD", outer_vdd, raised, p_high, metal_top=T.row_height)
    y_metal = cell.diffusion("p", "Y", y_drain, raised, p_high)
    cell.diffusion("p", "Y", y_outer, p_low, p_high)

    # Contact the precharge gates under the CLK pin. MP2's gate joins them
    # in poly, Gat.d above the middle tie pad and below the PMOS Activ.
    cell.rect("CLK", POLY, mp1.x - GATE_HALF, p_band[0] - R["Cnt.d"], mp0.x + GATE_HALF,
              p_band[1] + R["Cnt.d"])
    cell.rect("CLK", POLY, mp0.x - GATE_HALF, snap(T.ntap_pad_top + R["Gat.d"]), mp2.x + GATE_HALF,
              p_band[1] + R["Cnt.d"])
    cell.poly_contact("CLK", clk, snap(p_band[0] + HALF))

    # run Y_N under the PMOS to the feedback pad
    cell.metal("Y_N", T.pin_x(0) - PIN_HALF, under[0], feedback + PIN_HALF, under[1])
    cell.metal("Y_N", feedback - PIN_HALF, band[0], feedback + PIN_HALF, under[1])

    # Run Y over the PMOS drain to MP2's drain, and from there under the
    # outer VDD contact to its edge column.
    cell.metal("Y", y_drain - HALF, snap(y_metal[1] - WIRE), y_outer + HALF, y_metal[1])
    cell.metal("Y", y_outer - HALF, under[0], T.pin_x(last) + PIN_HALF, under[1])

    # jump the outputs up the edge columns
    for net, column in (("Y_N", 0), ("Y", last)):
        _jumper(cell, net, column, out_via, _output_pin(cell, net, column))
    return cell
