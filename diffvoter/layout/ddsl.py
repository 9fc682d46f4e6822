"""DCML cells, latched and plain"""

from dataclasses import dataclass

from diffvoter import template as _tpl
from diffvoter.layout.rowcell import POLY, Device, RowCell, snap

T = _tpl.TEMPLATE
R = _tpl.RULES

HALF = T.contact / 2
GATE_HALF = T.gate_length / 2
TO_GATE = T.contact_to_gate
SHARED = T.gate_length + R["Gat.b"]        # gate to gate across a node with no contact
ONE = T.contact + 2 * R["Cnt.c"]           # Activ height that holds one contact
ACTIV_HALF = HALF + R["Cnt.c"]             # half a contact column's Activ
WIRE = R["M1.a"]
M1B = R["M1.b"]
ENDCAP = R["M1.c1"]
PAD = HALF + R["Cnt.d"]                    # half a poly pad
PAD_METAL = HALF + ENDCAP                  # half a gate pad's Metal1, along x
PIN_HALF = 0.21 / 2                        # half a pin strip (RowCell.pin_strip)
VIA_SIDE = R["V1.a"] / 2 + R["V1.c"]       # Via1 pad, half across
VIA_END = R["V1.a"] / 2 + R["V1.c1"]       # Via1 pad, half along
JUMPER_HALF = 0.10                         # half a Metal2 jumper (M2.a)

# A keeper gate stands 0.03 um further from its source than a contact needs.
# The source column is as tall as the precharge device beside it, and its
# Activ must stay Gat.d clear of the keeper's poly above the short channel.
STEPPED = ACTIV_HALF + R["Gat.d"] + GATE_HALF


@dataclass(frozen=True)
class Cluster:
    """x of the contacts and gates of the two PMOS strings, left to right:
    Y_N [Y] VDD [CLK] Y_N and Y [Y_N] VDD [CLK] Y"""
    first: float

    @property
    def yn_keeper(self):
        return snap(self.first)

    @property
    def mp3(self):
        return snap(self.yn_keeper + TO_GATE)

    @property
    def vdd_n(self):
        return snap(self.mp3 + STEPPED)

    @property
    def mp1(self):
        return snap(self.vdd_n + TO_GATE)

    @property
    def yn_pre(self):
        return snap(self.mp1 + TO_GATE)

    @property
    def y_keeper(self):
        return snap(self.yn_pre + 2 * ACTIV_HALF + R["Act.b"])

    @property
    def mp2(self):
        return snap(self.y_keeper + TO_GATE)

    @property
    def vdd_y(self):
        return snap(self.mp2 + STEPPED)

    @property
    def mp0(self):
        return snap(self.vdd_y + TO_GATE)

    @property
    def y_pre(self):
        return snap(self.mp0 + TO_GATE)

    def devices(self, sizes: dict) -> list[Device]:
        return [
            Device("MP3", "p", gate="Y", left="Y_N", right="VDD", width=sizes["MP3"], x=self.mp3),
            Device("MP1", "p", gate="CLK", left="VDD", right="Y_N", width=sizes["MP1"], x=self.mp1),
            Device("MP2", "p", gate="Y_N", left="Y", right="VDD", width=sizes["MP2"], x=self.mp2),
            Device("MP0", "p", gate="CLK", left="VDD", right="Y", width=sizes["MP0"], x=self.mp0),
        ]


def _string(first: float, gaps: str) -> tuple[list[float], list[float]]:
    """Contacts and gates of a diffusion string from its first contact, with a
    letter for each gap between gates: "c" across a contact, "s" across a
    node shared without one"""
    contacts, gates = [snap(first)], [snap(first + TO_GATE)]
    for gap in gaps:
        if gap == "s":
            gates.append(snap(gates[-1] + SHARED))
        else:
            contacts.append(snap(gates[-1] + TO_GATE))
            gates.append(snap(contacts[-1] + TO_GATE))
    contacts.append(snap(gates[-1] + TO_GATE))
    return contacts, gates


def _pmos(cell: RowCell, at: Cluster, clk_pads: tuple[float, float], yn_left: float,
          y_right: float) -> tuple[tuple[float, float], tuple[float, float]]:
    """Both PMOS strings. Each string has an output at both ends, joined by a
    wire under its precharge device, whose contacts sit above the wire. MP2
    takes Y_N on a pad over its own drain, and MP3 takes Y on a poly line
    over both precharge devices to a pad beyond the Y drain. The caller puts
    the Cont on MP3's pad. Returns the bottom and top of the wires and the
    centre of MP3's pad."""
    mp3, mp1, mp2, mp0 = (device for device in cell.devices if device.kind == "p")
    p_low, short_top = cell.window(mp3)
    tall_top = cell.window(mp1)[1]
    under = (p_low, snap(p_low + WIRE))
    raised = snap(under[1] + M1B + ENDCAP - R["Cnt.c"])
    line = snap(tall_top + R["Gat.c"] + R["Gat.b"])
    mp3_pad = (snap(at.y_pre + ACTIV_HALF + PAD),
               snap(T.row_height - T.rail_width / 2 - M1B - HALF))

    # draw the drains
    keeper_metal = cell.diffusion("p", "Y_N", at.yn_keeper, p_low, short_top)
    cell.diffusion("p", "Y_N", at.yn_pre, p_low, tall_top)
    cell.diffusion("p", "Y", at.y_keeper, p_low, short_top)
    cell.diffusion("p", "Y", at.y_pre, p_low, tall_top, metal_top=mp3_pad[1] + HALF)

    # raise the source contacts over the wires
    for x in (at.vdd_n, at.vdd_y):
        cell.diffusion_fill("p", "VDD", x - ACTIV_HALF, p_low, x + ACTIV_HALF, tall_top)
        cell.diffusion("p", "VDD", x, raised, tall_top, metal_top=T.row_height)

    # join each string's ends
    cell.metal("Y_N", yn_left, under[0], at.yn_pre + HALF, under[1])
    cell.metal("Y_N", yn_left, under[0], at.yn_keeper + HALF, keeper_metal[1])
    cell.metal("Y", at.y_keeper - HALF, under[0], y_right, under[1])

    # contact the precharge gates
    cell.gate_contact(mp1, clk_pads[0])
    cell.gate_contact(mp0, clk_pads[1])

    # take Y_N to MP2 over its drain
    mp2_pad = snap(short_top - R["Cnt.c"] + ENDCAP + M1B + HALF)
    cell.rect("Y_N", POLY, mp2.x - GATE_HALF, short_top, mp2.x + GATE_HALF, mp2_pad + PAD)
    cell.rect("Y_N", POLY, at.y_keeper, mp2_pad - PAD, mp2.x + GATE_HALF, mp2_pad + PAD)
    low, high = cell.poly_contact("Y_N", at.y_keeper, mp2_pad)
    cell.metal("Y_N", at.yn_pre - HALF, low, at.y_keeper + PAD_METAL, high)

    # take MP3's poly over the precharge gates
    cell.rect("Y", POLY, mp3.x - GATE_HALF, short_top, mp3.x + GATE_HALF, line + T.gate_length)
    cell.rect("Y", POLY, mp3.x - GATE_HALF, line, mp3_pad[0], line + T.gate_length)
    cell.rect("Y", POLY, mp3_pad[0] - PAD, mp3_pad[1] - PAD, mp3_pad[0] + PAD, mp3_pad[1] + PAD)
    cell.metal("Y", at.y_pre - HALF, mp3_pad[1] - HALF, mp3_pad[0] + PAD_METAL,
               mp3_pad[1] + HALF)
    return under, mp3_pad


def _two_vias(bottom: float) -> float:
    """Top of a pin strip from bottom that holds two Via1 positions"""
    heights = [y for y in T.via_heights if y - VIA_END >= bottom - 1e-9]
    return snap(heights[1] + VIA_END)


def _jumper(cell: RowCell, net: str, column: int, low: float, high: float, endcap: str = "y"):
    """Via1 at both ends and the Metal2 between them, on a routing column"""
    x = T.pin_x(column)
    cell.via1(net, x, low, endcap=endcap)
    cell.via1(net, x, high, endcap=endcap)
    cell.metal2(net, x - JUMPER_HALF, low, x + JUMPER_HALF, high)


def _output_pin(cell: RowCell, net: str, column: int) -> float:
    """Landing of an output jumper beside the PMOS, M1.b above the ntap pad
    at the cell edge, and a pin strip up from it; returns the landing's y"""
    bottom = snap(T.ntap_pad_top + M1B)
    cell.pin_strip(net, column, bottom, snap(T.via_heights[-1] + VIA_END))
    return snap(bottom + VIA_END)


def dv_ldcml_ug_1(sizes: dict) -> RowCell:
    # NMOS  Y_N [A] n1 [B] t [A_N] Y [B_N] t [CLK] VSS [CLK] t
    # The gate pads fill the band and the tie pads close its ends, so Y_N and
    # Y cross to the PMOS on Metal2 jumpers in columns 0 and 4.
    sites = 8
    width = T.width(sites)
    gaps = "scccc"
    c, g = _string(snap((width - _string(0.0, gaps)[0][-1]) / 2), gaps)
    nmos = [
        Device("MN0", "n", gate="A", left="Y_N", right="n1", width=sizes["MN0"], x=g[0]),
        Device("MN1", "n", gate="B", left="n1", right="t", width=sizes["MN1"], x=g[1]),
        Device("MN2", "n", gate="A_N", left="t", right="Y", width=sizes["MN2"], x=g[2]),
        Device("MN3", "n", gate="B_N", left="Y", right="t", width=sizes["MN3"], x=g[3]),
        Device("MN4", "n", gate="CLK", left="t", right="VSS", width=sizes["MN4"], x=g[4]),
        Device("MN5", "n", gate="CLK", left="VSS", right="t", width=sizes["MN5"], x=g[5]),
    ]
    at = Cluster(T.device_edge + ACTIV_HALF)
    cell = RowCell("dv_ldcml_ug_1", sites=sites, devices=nmos + at.devices(sizes),
                   ports=["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N"])
    n_low, n_high = cell.window(nmos[0])
    nt = (snap(n_high - R["Cnt.c"] + ENDCAP - WIRE), snap(n_high - R["Cnt.c"] + ENDCAP))
    band = (T.ngate_contact, snap(T.ngate_contact + T.contact))
    p_band_top = snap(T.pgate_contact + T.contact)
    mid_top = _two_vias(T.ngate_contact)

    # land the outputs beside their contacts
    yn = cell.diffusion("n", "Y_N", c[0], n_low, n_low + ONE)
    yn_via = snap((yn[0] + yn[1]) / 2)
    cell.metal("Y_N", T.pin_x(0) - VIA_SIDE, yn_via - VIA_END, c[0] + HALF, yn_via + VIA_END)
    y = cell.diffusion("n", "Y", c[2], n_low, n_low + ONE)
    y_via = snap((y[0] + y[1]) / 2)
    cell.metal("Y", c[2] - HALF, y_via - VIA_SIDE, T.pin_x(4) + VIA_END, y_via + VIA_SIDE)

    # tie the footer to VSS
    cell.diffusion("n", "VSS", c[4], n_low, n_low + ONE, metal_bottom=0.0)

    # join t along the top
    cell.diffusion("n", "t", c[1], n_low, n_high)
    cell.diffusion("n", "t", c[3], n_high - ONE, n_high)
    cell.diffusion("n", "t", c[5], n_low, n_high)
    cell.metal("t", c[1] - HALF, nt[0], c[5] + HALF, nt[1])

    # place the gate pads
    tie_pad_right = T.tie_pad_centres(sites)[0] + T.tie_pad / 2
    cell.gate_contact(nmos[0], snap(tie_pad_right + M1B + HALF), narrow=True)
    cell.gate_contact(nmos[1], snap(g[2] - GATE_HALF - R["Gat.b"] - PAD))
    cell.gate_contact(nmos[2], T.pin_x(3))
    cell.gate_contact(nmos[3], T.pin_x(4))
    cell.gate_contact(nmos[4], T.pin_x(6))
    cell.rect("CLK", POLY, g[5] - GATE_HALF, n_high, g[5] + GATE_HALF, band[0])

    # draw the input pins
    cell.pin_strip("A", 1, band[0], mid_top)
    cell.pin_strip("B", 2, band[0], mid_top)
    cell.pin_strip("A_N", 3, band[0], mid_top)
    cell.metal("B_N", T.pin_x(4) - PAD_METAL, band[0], T.pin_x(5) + PIN_HALF, band[1])
    cell.pin_strip("B_N", 5, band[0], mid_top)
    cell.pin_strip("CLK", 6, band[0], p_band_top)

    # draw the PMOS and join CLK along the band
    y_pin_right = snap(T.pin_x(6) + PIN_HALF)
    under, mp3_pad = _pmos(cell, at, (at.mp1, at.mp0), snap(T.pin_x(0) - PIN_HALF),
                           y_pin_right)
    cell.metal("CLK", at.mp1 - PAD_METAL, T.pgate_contact, y_pin_right, p_band_top)

    # contact MP3's gate
    cell.poly_contact("Y", *mp3_pad)

    # jump Y_N up column 0
    _jumper(cell, "Y_N", 0, yn_via, _output_pin(cell, "Y_N", 0))

    # jump Y up column 4
    _jumper(cell, "Y", 4, y_via, snap(under[0] + VIA_SIDE), endcap="x")
    cell.pin_strip("Y", 6, under[0], snap(mp3_pad[1] + HALF))
    return cell


def _voter_string(sizes: dict, sites: int) -> tuple[list[float], list[float], list[Device]]:
    """Contacts, gates and NMOS of the voters' string, mirrored about the
    footer's VSS contact at the centre of the cell:
      n2 [C] Y_N [A] n1 [B] t [B] n2 [A] t [CLK] VSS
      [CLK] t [A_N] m2 [B_N] t [B_N] m1 [A_N] Y [C_N] m2"""
    width = T.width(sites)
    centre = snap(width / 2)
    left, left_gates = _string(T.device_edge + ACTIV_HALF, "cscc")
    g = left_gates + [snap(centre - TO_GATE)]
    g = g + [snap(width - x) for x in reversed(g)]
    c = left + [centre] + [snap(width - x) for x in reversed(left)]

    left_names = ["MN2", "MN0", "MN1", "MN4", "MN3", "MN10"]
    right_names = ["MN11", "MN8", "MN9", "MN6", "MN5", "MN7"]
    left_nets = [("C", "n2", "Y_N"), ("A", "Y_N", "n1"), ("B", "n1", "t"), ("B", "t", "n2"),
                 ("A", "n2", "t"), ("CLK", "t", "VSS")]
    mirror = {"A": "A_N", "B": "B_N", "C": "C_N", "Y_N": "Y", "n1": "m1", "n2": "m2"}
    nmos = []
    for name, (gate, west, east), x in zip(left_names, left_nets, g[:6]):
        nmos.append(Device(name, "n", gate=gate, left=west, right=east, width=sizes[name], x=x))
    for name, (gate, west, east), x in zip(right_names, reversed(left_nets), g[6:]):
        nmos.append(Device(name, "n", gate=mirror.get(gate, gate), left=mirror.get(east, east),
                           right=mirror.get(west, west), width=sizes[name], x=x))
    return c, g, nmos


def _voter_nmos(cell: RowCell, c: list[float], g: list[float],
                pins: dict[str, tuple[int, ...]]) -> float:
    """The voters' NMOS string with its gate pads and the input pins on the
    columns given for each net. Y_N and Y are taken to the edge columns for
    Metal2 jumpers, and a net with two pins other than CLK is joined over the
    pins between them. A poly strap under the middle tie pad joins the two CLK
    gates to the CLK pads. Returns the y of the jumpers' lower Via1."""
    sites = cell.sites
    last = sites - 1
    nmos = [device for device in cell.devices if device.kind == "n"]
    n_low, n_high = cell.window(nmos[0])
    nt = (snap(n_high - R["Cnt.c"] + ENDCAP - WIRE), snap(n_high - R["Cnt.c"] + ENDCAP))
    band = (T.ngate_contact, snap(T.ngate_contact + T.contact))
    pad_rows = (snap(band[0] - R["Cnt.d"]), snap(band[1] + R["Cnt.d"]))
    p_band_top = snap(T.pgate_contact + T.contact)
    mid_top = _two_vias(T.ngate_contact)
    join = (snap(mid_top + M1B), snap(mid_top + M1B + WIRE))

    # join n2 and m2 along the bottom
    singles = [cell.diffusion("n", net, c[index], n_low, n_low + ONE)
               for index, net in ((0, "n2"), (3, "n2"), (7, "m2"), (10, "m2"))]
    low_track = (singles[0][0], snap(singles[0][0] + WIRE))
    cell.metal("n2", c[0] - HALF, low_track[0], c[3] + HALF, low_track[1])
    cell.metal("m2", c[7] - HALF, low_track[0], c[10] + HALF, low_track[1])

    # join t along the top
    for index in (2, 8):
        cell.diffusion("n", "t", c[index], n_high - ONE, n_high)
    for index in (4, 6):
        cell.diffusion("n", "t", c[index], n_low, n_high)
    cell.metal("t", c[2] - HALF, nt[0], c[8] + HALF, nt[1])

    # tie the footer to VSS
    cell.diffusion("n", "VSS", c[5], n_low, n_low + ONE, metal_bottom=0.0)

    # Fill Activ out to the footer gates. The outer parts of the string start
    # at the cell edges and the footer sits at the centre, so the t contacts
    # beside it can be further from its gates than the transistors' Activ reaches.
    cell.diffusion_fill("n", "t", c[4], n_low, g[5] - GATE_HALF, n_high)
    cell.diffusion_fill("n", "t", g[6] + GATE_HALF, n_low, c[6], n_high)

    # take the outputs over n2 and m2 to the edges
    for index, net, column in ((1, "Y_N", 0), (9, "Y", last)):
        top = cell.diffusion("n", net, c[index], n_high - ONE, n_high)
        x = T.pin_x(column)
        cell.metal(net, min(x, c[index]) - VIA_SIDE, snap(top[0] + ENDCAP),
                   max(x, c[index]) + VIA_SIDE, snap(top[1] - ENDCAP))

    # place the gate pads
    tie_pad_right = T.tie_pad_centres(sites)[0] + T.tie_pad / 2
    edge_pad = snap(tie_pad_right + M1B + HALF)
    inner_pad = snap(g[2] - GATE_HALF - R["Gat.b"] - PAD)
    pads = [(0, edge_pad, True), (1, inner_pad, False), (2, T.pin_x(3), False),
            (4, T.pin_x(5), False), (7, T.pin_x(last - 5), False),
            (8, T.pin_x(last - 3), False), (10, snap(cell.width - inner_pad), False),
            (11, snap(cell.width - edge_pad), True)]
    for index, x, narrow in pads:
        cell.gate_contact(nmos[index], x, narrow=narrow)

    # share the B and B_N pads
    for first in (2, 8):
        net = nmos[first].gate
        cell.rect(net, POLY, g[first] - GATE_HALF, pad_rows[0], g[first + 1] + GATE_HALF,
                  pad_rows[1])
        cell.rect(net, POLY, g[first + 1] - GATE_HALF, n_high, g[first + 1] + GATE_HALF,
                  band[0])

    # Join the CLK gates under the tie pad with a strap as low as the pads'
    # poly, which keeps it Gat.d clear of both the NMOS and the tie pad.
    strap = (pad_rows[0], snap(pad_rows[0] + T.gate_length))
    clk_pads = [T.pin_x(column) for column in pins["CLK"]]
    for index in (5, 6):
        cell.rect("CLK", POLY, g[index] - GATE_HALF, n_high, g[index] + GATE_HALF, strap[1])
    cell.rect("CLK", POLY, min(clk_pads + [g[5] - GATE_HALF]), strap[0],
              max(clk_pads + [g[6] + GATE_HALF]), strap[1])
    for x in clk_pads:
        cell.poly_contact("CLK", x, snap(band[0] + HALF))

    # draw the input pins
    for net, columns in pins.items():
        top = p_band_top if net == "CLK" else mid_top if len(columns) == 1 else join[1]
        for column in columns:
            cell.pin_strip(net, column, band[0], top)
        if net != "CLK" and len(columns) == 2:
            cell.metal(net, T.pin_x(columns[0]) - PIN_HALF, join[0],
                       T.pin_x(columns[1]) + PIN_HALF, join[1])
    return snap(singles[0][1] + M1B + VIA_END)


def dv_ldcml_maj3_1(sizes: dict) -> RowCell:
    # The middle tie pads sit over VSS, so the CLK pads go on columns 6 and 8.
    sites = 15
    c, g, nmos = _voter_string(sizes, sites)
    at = Cluster(snap(snap(T.width(sites) / 2) - Cluster(0.0).mp2))
    cell = RowCell("dv_ldcml_maj3_1", sites=sites, devices=nmos + at.devices(sizes),
                   ports=["A", "A_N", "B", "B_N", "C", "C_N", "CLK", "Y", "Y_N"])
    pins = {"C": (1,), "A": (2, 5), "B": (3,), "CLK": (6, 8), "A_N": (9, 12), "B_N": (11,),
            "C_N": (13,)}
    out_via = _voter_nmos(cell, c, g, pins)

    # draw the PMOS
    _, mp3_pad = _pmos(cell, at, (T.pin_x(6), T.pin_x(8)), snap(T.pin_x(0) - PIN_HALF),
                       snap(T.pin_x(sites - 1) + PIN_HALF))

    # contact MP3's gate
    cell.poly_contact("Y", *mp3_pad)

    # jump the outputs up the edge columns
    for net, column in (("Y_N", 0), ("Y", sites - 1)):
        _jumper(cell, net, column, out_via, _output_pin(cell, net, column))
    return cell


def dv_dcml_maj3_1(sizes: dict) -> RowCell:
    # The latched voter's NMOS string fits 14 sites, with the footer's VSS
    # contact between columns 6 and 7. The middle tie pads are moved onto
    # column 7 to keep them clear of the CLK pin on column 6, and the strap
    # reaches the other CLK gate under the ptap pad. The right-hand pins sit
    # one column left of the latched voter's.
    sites = 14
    last = sites - 1
    c, g, nmos = _voter_string(sizes, sites)
    vdd = snap(T.pin_x(6) - TO_GATE)
    pmos = [
        Device("MP1", "p", gate="CLK", left="Y_N", right="VDD", width=sizes["MP1"],
               x=snap(vdd - TO_GATE)),
        Device("MP0", "p", gate="CLK", left="VDD", right="Y", width=sizes["MP0"], x=T.pin_x(6)),
    ]
    ends = T.tie_pad_centres(sites)
    cell = RowCell("dv_dcml_maj3_1", sites=sites, devices=nmos + pmos,
                   ports=["A", "A_N", "B", "B_N", "C", "C_N", "CLK", "Y", "Y_N"],
                   ties=[ends[0], T.pin_x(7), ends[-1]])
    pins = {"C": (1,), "A": (2, 5), "B": (3,), "CLK": (6,), "A_N": (8, 11), "B_N": (10,),
            "C_N": (12,)}
    out_via = _voter_nmos(cell, c, g, pins)
    p_low, p_high = cell.window(pmos[0])

    # draw the drains and the shared source
    y_n = snap(pmos[0].x - TO_GATE)
    y = snap(pmos[1].x + TO_GATE)
    cell.diffusion("p", "Y_N", y_n, p_low, p_high)
    cell.diffusion("p", "VDD", vdd, p_low, p_high, metal_top=T.row_height)
    cell.diffusion("p", "Y", y, p_low, p_high)

    # run the drains out to the edge columns
    cell.metal("Y_N", T.pin_x(0) - PIN_HALF, p_low, y_n + HALF, p_low + WIRE)
    cell.metal("Y", y - HALF, p_low, T.pin_x(last) + PIN_HALF, p_low + WIRE)

    # Contact both precharge gates on column 6. MP0 stands over the pad, so
    # no gate poly comes down beside the ntap tie pad on column 7.
    low, high = cell.gate_contact(pmos[1], T.pin_x(6))
    cell.rect("CLK", POLY, pmos[0].x - GATE_HALF, low - R["Cnt.d"], pmos[1].x, high + R["Cnt.d"])
    cell.rect("CLK", POLY, pmos[0].x - GATE_HALF, low, pmos[0].x + GATE_HALF, p_low)

    # jump the outputs up the edge columns
    for net, column in (("Y_N", 0), ("Y", last)):
        _jumper(cell, net, column, out_via, _output_pin(cell, net, column))
    return cell
