"""Static CMOS cells"""

import math

from diffvoter import template as _tpl
from diffvoter.layout import matrix as m
from diffvoter.layout.rowcell import Device, RowCell, snap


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


def dv_maj3_1(sizes: dict) -> RowCell:
    # Mirror carry gate to YN, then an inverter. Both regions hold one string:
    #   NMOS  Y [YN] VSS [B] n1 [A] YN [C] n2 [A] VSS [B] n2
    #   PMOS  Y [YN] VDD [B] p1 [A] YN [C] p2 [A] VDD [B] p2
    # The gate pad rows leave no room for Metal1 to pass, so Y crosses the middle
    # and A crosses the C strip on Metal2 jumpers.
    t = _tpl.TEMPLATE
    sites = 8
    width = t.width(sites)
    step = 2 * t.contact_to_gate                 # gate to gate across a contact
    shared = t.gate_length + _tpl.RULES["Gat.b"]  # gate to gate across n1
    span = 4 * step + shared
    first = snap((width - span) / 2)
    gx = [first, first + step, first + step + shared]
    gx += [gx[-1] + step * k for k in (1, 2, 3)]
    gx = [snap(x) for x in gx]
    cx = [snap(gx[0] - step / 2)] + [snap(x + step / 2) for x in gx]
    # contact columns: Y, VSS, (n1 has none), YN, n2, VSS, n2
    c_y, c_rail, c_yn, c_n2, c_rail2, c_n2b = cx[0], cx[1], cx[3], cx[4], cx[5], cx[6]

    order = [("YN", "Y", "{rail}"), ("B", "{rail}", "{mid}1"), ("A", "{mid}1", "YN"),
             ("C", "YN", "{mid}2"), ("A", "{mid}2", "{rail}"), ("B", "{rail}", "{mid}2")]
    names = {"n": ["MN5", "MN1", "MN0", "MN2", "MN3", "MN4"],
             "p": ["MP5", "MP1", "MP0", "MP2", "MP3", "MP4"]}
    devices = []
    for kind, rail, mid in (("n", "VSS", "n"), ("p", "VDD", "p")):
        for name, (gate, left, right), x in zip(names[kind], order, gx):
            devices.append(Device(name, kind, gate=gate,
                                  left=left.format(rail=rail, mid=mid),
                                  right=right.format(rail=rail, mid=mid),
                                  width=sizes[name], x=x))
    cell = RowCell("dv_maj3_1", sites=sites, devices=devices, ports=["A", "B", "C", "Y"])
    nmos, pmos = devices[:6], devices[6:]

    half = t.contact / 2
    m1b = _tpl.RULES["M1.b"]
    wire = _tpl.RULES["M1.a"]
    endcap = _tpl.RULES["M1.c1"]
    one = t.contact + 2 * _tpl.RULES["Cnt.c"]    # Activ height that holds one contact
    pin_half = 0.21 / 2                          # half a pin strip (RowCell.pin_strip)
    via_side = _tpl.RULES["V1.a"] / 2 + _tpl.RULES["V1.c"]   # Via1 pad, half across
    via_end = _tpl.RULES["V1.a"] / 2 + _tpl.RULES["V1.c1"]   # Via1 pad, half along

    # gate pads: YN beside the left tie pads, B midway between its neighbours,
    # the others on routing columns 3 to 6
    tie_pad_right = t.tie_pad_centres(sites)[0] + t.tie_pad / 2
    pad_x = [snap(tie_pad_right + m1b + half), snap((gx[0] + gx[2]) / 2)]
    pad_x += [t.pin_x(k) for k in (3, 4, 5, 6)]

    # --- NMOS ---
    n_low, n_high = cell.window(nmos[0])
    # Nt, the wire along the top of the NMOS, level with a top contact's Metal1
    nt_top = snap(n_high - _tpl.RULES["Cnt.c"] + endcap)
    nt = (snap(nt_top - wire), nt_top)
    # sources to VSS, one contact at the bottom so the Nt wires pass above
    cell.diffusion("n", "VSS", c_rail, n_low, n_low + one, metal_bottom=0.0)
    cell.diffusion("n", "VSS", c_rail2, n_low, n_low + one, metal_bottom=0.0)
    # YN and n2, whole columns, joined along Nt
    cell.diffusion("n", "YN", c_yn, n_low, n_high)
    cell.diffusion("n", "n2", c_n2, n_low, n_high)
    cell.diffusion("n", "n2", c_n2b, n_low, n_high)
    cell.metal("n2", c_n2 - half, nt[0], c_n2b + half, nt[1])
    # Y, one contact at the bottom, landing for the output jumper in column 0
    y_low, y_high = cell.diffusion("n", "Y", c_y, n_low, n_low + one)
    jumper_x = t.pin_x(0)
    n_via = snap((y_low + y_high) / 2)
    cell.metal("Y", jumper_x - via_side, n_via - via_end, c_y + half, n_via + via_end)

    # --- PMOS ---
    p_low, p_high = cell.window(pmos[0])
    pb = (p_low, snap(p_low + wire))                          # free track, joins B
    pm_bottom = snap(pb[1] + m1b + endcap)                    # lowest Cont above Pb
    pm = (snap(pm_bottom - endcap), snap(pm_bottom - endcap + wire))  # YN and p2 wires
    p_top_contact = snap(p_high - one)
    # sources to VDD, one contact at the top so the Pm wires pass below
    cell.diffusion("p", "VDD", c_rail, p_top_contact, p_high, metal_top=t.row_height)
    cell.diffusion("p", "VDD", c_rail2, p_top_contact, p_high, metal_top=t.row_height)
    # YN and p2 from Pm up, joined along Pm
    cell.diffusion("p", "YN", c_yn, pm_bottom - _tpl.RULES["Cnt.c"], p_high)
    cell.diffusion("p", "p2", c_n2, pm_bottom - _tpl.RULES["Cnt.c"], p_high)
    cell.diffusion("p", "p2", c_n2b, pm_bottom - _tpl.RULES["Cnt.c"], p_high)
    cell.metal("p2", c_n2 - half, pm[0], c_n2b + half, pm[1])
    # Y, one contact at the top, clear of the YN strip below it
    cell.diffusion("p", "Y", c_y, p_top_contact, p_high)

    # --- YN: gate pads of the inverter, the strip between them and the wires
    # to both YN contacts ---
    n_pad = cell.gate_contact(nmos[0], pad_x[0], narrow=True)
    p_pad = cell.gate_contact(pmos[0], pad_x[0], narrow=True)
    yn_left, yn_right = pad_x[0] - half, pad_x[0] + half
    cell.metal("YN", yn_left, nt[0], yn_right, pm[1])
    cell.metal("YN", yn_left, nt[0], c_yn + half, nt[1])
    cell.metal("YN", yn_left, pm[0], c_yn + half, pm[1])

    # --- inputs: every pad, then a strip across the band for each column ---
    for k in range(1, 6):
        cell.gate_contact(nmos[k], pad_x[k])
        cell.gate_contact(pmos[k], pad_x[k])
    band = (n_pad[0], p_pad[1])
    # B: left column is a plain strip, the right column is the pin; both run
    # up to Pb, which joins them over the A and C pads
    cell.metal("B", pad_x[1] - wire / 2, band[0], pad_x[1] + wire / 2, pb[1])
    cell.metal("B", pad_x[1] - wire / 2, pb[0], pad_x[5] + pin_half, pb[1])
    cell.pin_strip("B", 6, band[0], pb[1])
    # A: left column is the pin, right column a plain strip; the jumper on the
    # NMOS pad row joins them across the C strip
    # (the via's Metal1 stays M1.b clear of the Nt wires below)
    a_via = snap(nt[1] + m1b + via_side)
    m2_left = cell.via1("A", pad_x[2], a_via, endcap="x")
    m2_right = cell.via1("A", pad_x[4], a_via, endcap="x")
    cell.metal2("A", m2_left.left, m2_left.bottom, m2_right.right, m2_right.top)
    cell.pin_strip("A", 3, band[0], band[1])
    cell.metal("A", pad_x[4] - wire / 2, band[0], pad_x[4] + wire / 2, band[1])
    # C
    cell.pin_strip("C", 4, band[0], band[1])

    # --- Y: output jumper up column 0 to the pin strip beside the PMOS ---
    y_bottom = snap(t.ntap_pad_top + m1b)        # clear of the ntap pad below
    p_via = snap(y_bottom + via_end)
    m2_low = cell.via1("Y", jumper_x, n_via)
    m2_high = cell.via1("Y", jumper_x, p_via)
    cell.metal2("Y", m2_low.left, m2_low.bottom, m2_high.right, m2_high.top)
    y_top = snap(t.via_heights[-1] + via_end)
    cell.pin_strip("Y", 0, y_bottom, y_top)
    cell.metal("Y", jumper_x, p_top_contact + _tpl.RULES["Cnt.c"] - endcap,
               c_y + half, p_high - _tpl.RULES["Cnt.c"] + endcap)
    return cell


def _copy(k: int) -> list[list]:
    """Strings of one flip-flop, left to right, with s2 on the left:
    slave NOR, slave and master latches with the master NOR, clock buffers,
    reset buffer"""
    def net(name):
        return f"{name}_{k}"

    def gate(n, p, index):
        return m.Gate(n, p, f"MN{k}_{index}", f"MP{k}_{index}")

    rail = m.Node("VSS", "VDD")
    tie = m.Node("VSS", "VDD", tie=True)
    ckn, ckp, r = net("ckn"), net("ckp"), net("r")
    s1, s2, m1, m2 = net("s1"), net("s2"), net("m1"), net("m2")
    slave_nor = [rail, gate(r, r, 0), m.Node(s2, net("ps"), contact_p=False),
                 gate(s1, s1, 1), m.Node("VSS", s2)]
    latches = [rail, gate(s2, s2, 2), m.shared(net("sfn"), net("sfp")), gate(ckn, ckp, 3),
               m.Node(s1, s1), gate(ckp, ckn, 4), m.shared(net("sdn"), net("sdp")), gate(m2, m2, 5),
               tie, gate(m2, m2, 6), m.shared(net("mfn"), net("mfp")), gate(ckp, ckn, 7),
               m.Node(m1, m1), gate(ckn, ckp, 8), m.shared(net("mdn"), net("mdp")), gate("D", "D", 9),
               tie, gate(r, r, 10), m.Node(m2, net("pm"), contact_p=False), gate(m1, m1, 11),
               m.Node("VSS", m2)]
    clock = [m.Node(ckn, ckn), gate("CLK", "CLK", 12), rail, gate(ckn, ckn, 13), m.Node(ckp, ckp)]
    reset = [m.Node(r, r), gate("RESET_B", "RESET_B", 14), rail]
    return [slave_nor, latches, clock, reset]


def _voter() -> list:
    def gate(net, index):
        return m.Gate(net, net, f"MNV{index}", f"MPV{index}")

    a, b, c = "s2_1", "s2_2", "s2_3"
    rail = m.Node("VSS", "VDD", tie=True)
    return [m.Node("Q", "Q", wide=True), gate("qn", 5), rail, gate(b, 1), m.shared("vn1", "vp1"), gate(a, 0),
            m.Node("qn", "qn"), gate(c, 2), m.Node("vn2", "vp2"), gate(a, 3), rail, gate(b, 4),
            m.Node("vn2", "vp2")]


def dv_tmrdff_1(sizes: dict) -> RowCell:
    # Three copies and the voter in one row:
    #   pins D, CLK, RESET_B | copy 1 | copy 2 | voter, pin Q | copy 3
    # Copies 1 and 2 are mirrored, so that every s2 faces the voter. Each copy
    # begins and ends with a rail contact, and the rail contacts of two copies
    # stand copy_gap apart, so their nearest storage diffusions are 2.07 um
    # apart, 0.07 um over the spacing rule.
    t = _tpl.TEMPLATE
    break_tie = 2 * m.TO_GATE_TIE
    copy_gap = 1.20

    pins = {"D": 1, "CLK": 2, "RESET_B": 3}
    ties = [snap(t.tie_pad_edge + t.tie_pad / 2), snap(t.pin_x(3) + m.TIE_CLEAR + 0.105)]
    x = snap(ties[-1] + m.TO_GATE_TIE)
    placed = []

    def lay_copy(k, mirror):
        nonlocal x
        strings = _copy(k)
        if mirror:
            strings = [m.mirrored(tokens) for tokens in reversed(strings)]
        spans = []
        for index, tokens in enumerate(strings):
            if index:
                ties.append(snap(x + m.TO_GATE_TIE))
                x = snap(x + break_tie)
            string = m.place(tokens, x)
            spans.append(string)
            x = string.columns[-1].x
            for column in string.columns:
                if isinstance(column.token, m.Node) and column.token.tie:
                    ties.append(column.x)
        placed.extend(spans)

    lay_copy(1, mirror=True)
    ties.append(snap(x + copy_gap / 2))
    x = snap(x + copy_gap)
    lay_copy(2, mirror=True)

    # voter, with Q on a routing column
    ties.append(snap(x + m.TO_GATE_TIE))
    q_column = math.ceil((x + break_tie - t.m2_offset) / t.m2_pitch - 1e-9)
    x = t.pin_x(q_column)
    voter = m.place(_voter(), x)
    placed.append(voter)
    ties += [column.x for column in voter.columns
             if isinstance(column.token, m.Node) and column.token.tie]
    x = snap(voter.columns[-1].x + break_tie)
    ties.append(snap(x - m.TO_GATE_TIE))
    lay_copy(3, mirror=False)

    sites = math.ceil((x + m.ACTIV_HALF + t.device_edge) / t.site_width - 1e-9)
    ties.append(snap(t.width(sites) - t.tie_pad_edge - t.tie_pad / 2))
    devices = [device for string in placed for device in m.devices(string, sizes)]
    cell = RowCell("dv_tmrdff_1", sites=sites, devices=devices,
                   ports=["D", "CLK", "RESET_B", "Q"], ties=ties)
    matrix = m.Matrix(cell)
    matrix.ring()
    for string in placed:
        matrix.draw(string)

    # pins
    bottom = snap(t.rail_width / 2 + _tpl.RULES["M1.b"])
    top = snap(t.row_height - bottom)
    for net, column in pins.items():
        matrix.pin(net, column, bottom, top)
    q_metal = [s for s in matrix.metal1 if s.net == "Q"]
    q_range = (min(s.bottom for s in q_metal), max(s.top for s in q_metal))
    cell.pin_strip("Q", q_column, *q_range)
    matrix.block("Q", t.pin_x(q_column) - 0.105, q_range[0], t.pin_x(q_column) + 0.105, q_range[1])

    # nets, the longest first
    # the shared inputs and the voter's inputs run on Metal3
    for net in ("D", "CLK", "RESET_B"):
        matrix.route(net, tracks=m.OUTER, metal3=True)
    # each s2 joins its own copy on a middle track, and reaches the voter
    # along an outer one from the copy's s2 gate
    voter_span = (voter.left, voter.right)
    for k in (1, 2, 3):
        net = f"s2_{k}"
        terminals = matrix.terminals[net]
        far = [i for i, term in enumerate(terminals) if voter_span[0] <= term.x <= voter_span[1]]
        near = [i for i in range(len(terminals)) if i not in far]
        gate = [i for i in near if terminals[i].bottom < 1.5 and terminals[i].top > 2.8]
        matrix.route(net, groups=[near], tracks=m.INNER)
        matrix.route(net, groups=[gate + far], tracks=m.OUTER, metal3=True)
    for k in (1, 2, 3):
        for name in ("m1", "s1"):
            matrix.route(f"{name}_{k}", tracks=m.OUTER)
        # a clock net joins its NMOS gate pads on a low track and its PMOS
        # gate pads on a high one, both through the buffer's output column
        for name in ("ckn", "ckp"):
            net = f"{name}_{k}"
            terminals = matrix.terminals[net]
            link = [i for i, term in enumerate(terminals) if term.bottom < 1.3 and term.top > 2.9]
            low = [i for i, term in enumerate(terminals) if term.top < 2.0]
            high = [i for i, term in enumerate(terminals) if term.bottom > 2.0]
            through = [i for i, term in enumerate(terminals)
                       if i not in link and i not in low and i not in high]
            matrix.route(net, groups=[link + low, link + through + high], tracks=[m.LOW, m.HIGH])
        matrix.route(f"m2_{k}")
        matrix.route(f"r_{k}", tracks=m.OUTER)
    matrix.route("qn")
    matrix.route("vn2", tracks=m.LOW)
    matrix.route("vp2", tracks=m.HIGH)
    return cell


def dv_buf_2(sizes: dict) -> RowCell:
    # One string in each region, the input stage on the left:
    #   NMOS  X [A] VSS [X] Y [X] VSS
    #   PMOS  X [A] VDD [X] Y [X] VDD
    # The shared rail columns carry contacts only at the rail end, so the X
    # drain reaches the X strip along the inner edge of each region.
    t = _tpl.TEMPLATE
    step = 2 * t.contact_to_gate
    y_column = 3
    c_y = t.pin_x(y_column)
    c_x, c_rail, c_rail2 = snap(c_y - 2 * step), snap(c_y - step), snap(c_y + step)
    gx = [snap(c_x + step / 2), snap(c_rail + step / 2), snap(c_y + step / 2)]

    names = {"n": ["MN0", "MN1", "MN2"], "p": ["MP0", "MP1", "MP2"]}
    order = [("A", "X", "{rail}"), ("X", "{rail}", "Y"), ("X", "Y", "{rail}")]
    devices = []
    for kind, rail in (("n", "VSS"), ("p", "VDD")):
        for name, (gate, left, right), x in zip(names[kind], order, gx):
            devices.append(Device(name, kind, gate=gate, left=left.format(rail=rail),
                                  right=right.format(rail=rail), width=sizes[name], x=x))
    cell = RowCell("dv_buf_2", sites=6, devices=devices, ports=["A", "Y"])
    nmos, pmos = devices[:3], devices[3:]

    half = t.contact / 2
    m1b = _tpl.RULES["M1.b"]
    wire = _tpl.RULES["M1.a"]
    enclosure = _tpl.RULES["Cnt.c"]
    endcap = _tpl.RULES["M1.c1"]
    one = t.contact + 2 * enclosure

    # place the X gate pads as near Y as poly spacing from the A pads allows
    pad_half = half + _tpl.RULES["Cnt.d"]
    x_pad = snap(gx[0] + t.gate_length / 2 + _tpl.RULES["Gat.b"] + pad_half)

    # draw the NMOS, with the inner rail column contacted only at the bottom
    n_low, n_high = cell.window(nmos[0])
    x_high = cell.diffusion("n", "X", c_x, n_low, n_high)[1]
    n_y = cell.diffusion("n", "Y", c_y, n_low, n_high)
    cell.diffusion("n", "VSS", c_rail, n_low, n_low + one, metal_bottom=0.0)
    cell.diffusion("n", "VSS", c_rail2, n_low, n_high, metal_bottom=0.0)
    n_wire = (snap(x_high - wire), x_high)
    cell.metal("X", c_x - half, n_wire[0], x_pad + half, n_wire[1])

    # draw the PMOS as its mirror
    p_low, p_high = cell.window(pmos[0])
    x_low = cell.diffusion("p", "X", c_x, p_low, p_high)[0]
    p_y = cell.diffusion("p", "Y", c_y, p_low, p_high)
    p_wire = (x_low, snap(x_low + wire))
    rail_bottom = snap(p_wire[1] + m1b + endcap - enclosure)
    cell.diffusion("p", "VDD", c_rail, rail_bottom, p_high, metal_top=t.row_height)
    cell.diffusion("p", "VDD", c_rail2, p_low, p_high, metal_top=t.row_height)
    cell.metal("X", c_x - half, p_wire[0], x_pad + half, p_wire[1])

    # join the X gate pads to both drains
    for device in nmos[1:] + pmos[1:]:
        cell.gate_contact(device, x_pad, narrow=True)
    cell.metal("X", x_pad - half, n_wire[0], x_pad + half, p_wire[1])

    # add the input pin
    n_gate = cell.gate_contact(nmos[0], x=t.pin_x(1))
    p_gate = cell.gate_contact(pmos[0], x=t.pin_x(1))
    cell.pin_strip("A", 1, n_gate[0], p_gate[1])

    # add the output pin across the bands
    cell.pin_strip("Y", y_column, n_y[0], p_y[1])
    return cell


def _filter_strings(lengths: dict) -> list[list]:
    """Strings of the SET filter, left to right: the delay element in two
    strings, the guard gate with the output inverter, and the keeper"""
    def gate(net, index):
        name = f"MN{index}"
        return m.Gate(net, net, name, f"MP{index}", lengths.get(name))

    rail = m.Node("VSS", "VDD")
    first = [m.Node("D1", "D1"), gate("A", 0), rail, gate("D1", 1), m.Node("D2", "D2")]
    second = [m.Node("D3", "D3"), gate("D2", 2), rail, gate("D3", 3), m.Node("D", "D")]
    guard = [m.Node("X", "X"), gate("D", 4), m.shared("NC", "PC"), gate("A", 5), rail, gate("X", 7),
             m.Node("Y", "Y", wide=True)]
    keeper = [m.Node("X", "X"), gate("Y", 6), rail]
    return [first, second, guard, keeper]


def dv_setfilter_1(sizes: dict) -> RowCell:
    # Four strings in one row, with a tie pad in each break:
    #   pin A | D1 [A] rail [D1] D2 | D3 [D2] rail [D3] D | X [D] NC [A] rail [X] Y | X [Y] rail
    # The guard gate's stack has D at X and A at the rail, as the schematic
    # lists it. Y is the pin, on the routing column of the output drain.
    t = _tpl.TEMPLATE
    break_tie = 2 * m.TO_GATE_TIE
    lengths = sizes.get("lengths", {})

    ties = [snap(t.tie_pad_edge + t.tie_pad / 2), snap(t.pin_x(1) + m.TIE_CLEAR + 0.105)]
    x = snap(ties[-1] + m.TO_GATE_TIE)
    placed = []
    for index, tokens in enumerate(_filter_strings(lengths)):
        if index:
            ties.append(snap(x + m.TO_GATE_TIE))
            x = snap(x + break_tie)
        if index == 2:
            # the output drain on a routing column
            guard = m.place(tokens, 0.0)
            column = math.ceil((x + guard.columns[-1].x - t.m2_offset) / t.m2_pitch - 1e-9)
            x = snap(t.pin_x(column) - guard.columns[-1].x)
            y_column = column
        string = m.place(tokens, x)
        placed.append(string)
        x = string.columns[-1].x

    sites = math.ceil((x + m.ACTIV_HALF + t.device_edge) / t.site_width - 1e-9)
    ties.append(snap(t.width(sites) - t.tie_pad_edge - t.tie_pad / 2))
    devices = [device for string in placed for device in m.devices(string, sizes)]
    cell = RowCell("dv_setfilter_1", sites=sites, devices=devices, ports=["A", "Y"], ties=ties)
    matrix = m.Matrix(cell)
    matrix.ring()
    for string in placed:
        matrix.draw(string)

    # pins
    bottom = snap(t.rail_width / 2 + _tpl.RULES["M1.b"])
    matrix.pin("A", 1, bottom, snap(t.row_height - bottom))
    y_metal = [shape for shape in matrix.metal1 if shape.net == "Y" and abs(shape.left + shape.right - 2 * t.pin_x(y_column)) < 1e-6]
    y_range = (min(shape.bottom for shape in y_metal), max(shape.top for shape in y_metal))
    cell.pin_strip("Y", y_column, *y_range)

    # nets, the longest first
    for net in ("X", "Y", "D", "D1", "D2", "D3"):
        matrix.route(net)
    matrix.route("A", tracks=m.OUTER)
    return cell
