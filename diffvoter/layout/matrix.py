"""Gate-matrix strings and Metal2 tracks"""

from dataclasses import dataclass, field

from diffvoter import template as _tpl
from c4m.pdk.ihpsg13g2 import tech
from pdkmaster.technology import property_ as _prp

from diffvoter.layout.rowcell import Device, RowCell, snap

T = _tpl.TEMPLATE
R = _tpl.RULES

# A contact stands further from its gates than Cnt.f needs, so that a Metal1
# column fits between a gate's Metal1 and the contact's with M1.b to spare,
# even where one of them carries a Via1 pad. A rail contact under a middle
# stripe pad stands further still, to keep the pad M1.b clear of both gates.
TO_GATE = 0.37
TO_GATE_TIE = 0.45
SHARED = 0.48                              # gate to gate across a node with no contact
ACTIV_HALF = T.contact / 2 + R["Cnt.c"]    # half a contact column's Activ
GATE_HALF = T.gate_length / 2
WIRE_HALF = R["M1.a"] / 2
VIA_SIDE = R["V1.a"] / 2 + R["V1.c"]       # Via1 pad, half across
VIA_END = R["V1.a"] / 2 + R["V1.c1"]       # Via1 pad, half along
TRACK_HALF = 0.10                          # half a Metal2 track (M2.a)
TRACK_END = R["V1.a"] / 2 + 0.05           # Metal2 past the last via of a track (M2.c1)
M2_SPACE = 0.21                            # M2.b
V1_SPACE = 0.22                            # V1.b
TIE_CLEAR = T.tie_pad / 2 + R["M1.b"] + VIA_SIDE
WIRE_LENGTH = 0.58                         # a wire of M1.a width with M1.d area
TRACK_LENGTH = 0.74                        # a track of M2.a width with M2.d area

# Metal2 tracks, bottom to top: over the NMOS, across the middle, over the PMOS
TRACKS = tuple(round(0.55 + 0.41 * k, 3) for k in range(10))
CENTRE = (TRACKS[0] + TRACKS[-1]) / 2
OUTER = tuple(sorted(TRACKS, key=lambda y: (-abs(y - CENTRE), y)))
INNER = tuple(sorted(TRACKS, key=lambda y: (abs(y - CENTRE), y)))
LOW = TRACKS
HIGH = tuple(reversed(TRACKS))

RAILS = ("VSS", "VDD")
VIA2 = tech.primitives["Via2"]
METAL3 = tech.primitives["Metal3"]


class RoutingError(_tpl.TemplateError):
    """No track holds a net, or two nets come too close"""


@dataclass(frozen=True)
class Node:
    """Diffusion between gates, or at a string end: the NMOS and PMOS nets,
    and which of them carries a contact column"""
    n: str
    p: str
    contact_n: bool = True
    contact_p: bool = True
    tie: bool = False
    wide: bool = False

    @property
    def contacted(self) -> bool:
        return self.contact_n or self.contact_p


@dataclass(frozen=True)
class Gate:
    """One NMOS over one PMOS: gate nets, schematic names and, where it is
    not the template's, the gate length of both"""
    n: str
    p: str
    n_name: str
    p_name: str
    length: float | None = None

    @property
    def half(self) -> float:
        return (T.gate_length if self.length is None else self.length) / 2


def shared(n: str, p: str) -> Node:
    return Node(n, p, contact_n=False, contact_p=False)


def mirrored(tokens: list) -> list:
    return list(reversed(tokens))


@dataclass
class Column:
    x: float
    token: object


@dataclass
class Placed:
    """A string placed at x: every node and gate with its x"""
    columns: list[Column]

    @property
    def left(self) -> float:
        return self.columns[0].x - ACTIV_HALF

    @property
    def right(self) -> float:
        return self.columns[-1].x + ACTIV_HALF


def place(tokens: list, first: float) -> Placed:
    """x of every node and gate of a string whose first node is at `first`"""
    if not tokens or not isinstance(tokens[0], Node) or not isinstance(tokens[-1], Node):
        raise _tpl.TemplateError("a string begins and ends with a node")
    for left, right in zip(tokens, tokens[1:]):
        if isinstance(left, Gate) == isinstance(right, Gate):
            raise _tpl.TemplateError("nodes and gates of a string alternate")
    columns = [Column(snap(first), tokens[0])]
    x = first
    for index in range(1, len(tokens)):
        token = tokens[index]
        if isinstance(token, Gate):
            node, gate = tokens[index - 1], token
        else:
            node, gate = token, tokens[index - 1]
        if not node.contacted:
            step = SHARED / 2
        elif node.tie or node.wide:
            step = TO_GATE_TIE
        else:
            step = TO_GATE
        # a long gate keeps its edge where a gate of the template's length has it
        x = snap(x + step + gate.half - GATE_HALF)
        columns.append(Column(x, token))
    return Placed(columns)


def devices(placed: Placed, sizes: dict) -> list[Device]:
    found = []
    columns = placed.columns
    for index in range(1, len(columns) - 1, 2):
        gate = columns[index].token
        left, right = columns[index - 1].token, columns[index + 1].token
        found.append(Device(gate.n_name, "n", gate=gate.n, left=left.n, right=right.n,
                            width=sizes[gate.n_name], x=columns[index].x, length=gate.length))
        found.append(Device(gate.p_name, "p", gate=gate.p, left=left.p, right=right.p,
                            width=sizes[gate.p_name], x=columns[index].x, length=gate.length))
    return found


@dataclass
class Shape:
    net: str
    left: float
    bottom: float
    right: float
    top: float

    def gap(self, other: "Shape") -> float:
        dx = max(other.left - self.right, self.left - other.right, 0.0)
        dy = max(other.bottom - self.top, self.bottom - other.top, 0.0)
        return (dx * dx + dy * dy) ** 0.5


@dataclass
class Terminal:
    """Metal1 of a net in one column that a track can reach: its x, the
    Metal1 it already has, and how far up or down it may be stretched"""
    net: str
    x: float
    bottom: float
    top: float
    low: float = 0.0
    high: float = T.row_height


@dataclass
class Matrix:
    """Metal1 columns of a cell, joined along Metal2 tracks"""
    cell: RowCell
    metal1: list[Shape] = field(default_factory=list)
    metal2: list[Shape] = field(default_factory=list)
    vias: list[Shape] = field(default_factory=list)
    metal3: list[Shape] = field(default_factory=list)
    vias2: list[Shape] = field(default_factory=list)
    terminals: dict[str, list[Terminal]] = field(default_factory=dict)

    def block(self, net, left, bottom, right, top):
        self.metal1.append(Shape(net, left, bottom, right, top))

    def draw_metal1(self, net, left, bottom, right, top, pin=False):
        self.cell.metal(net, left, bottom, right, top, pin=pin)
        self.block(net, snap(left), snap(bottom), snap(right), snap(top))

    def terminal(self, net, x, bottom, top, low=0.0, high=T.row_height):
        self.terminals.setdefault(net, []).append(Terminal(net, x, bottom, top, low, high))

    # --- strings ---

    def draw(self, placed: Placed):
        """Diffusion, contacts, gate pads and the Metal1 that joins the
        NMOS and PMOS of one net in one column"""
        cell = self.cell
        columns = placed.columns
        by_name = {device.name: device for device in cell.devices}
        windows = set()
        for index in range(1, len(columns), 2):
            gate = columns[index]
            n_device, p_device = by_name[gate.token.n_name], by_name[gate.token.p_name]
            windows.add((cell.window(n_device), cell.window(p_device)))
            self._gate(gate, n_device, p_device)
        if len(windows) != 1:
            raise _tpl.TemplateError(f"{cell.name}: the devices of one string differ in width")
        n_window, p_window = windows.pop()

        for index, column in enumerate(columns):
            if isinstance(column.token, Gate):
                continue
            node = column.token
            left = (columns[index - 1].x + columns[index - 1].token.half if index > 0
                    else column.x - ACTIV_HALF)
            right = (columns[index + 1].x - columns[index + 1].token.half if index + 1 < len(columns)
                     else column.x + ACTIV_HALF)
            cell.diffusion_fill("n", node.n, left, n_window[0], right, n_window[1])
            cell.diffusion_fill("p", node.p, left, p_window[0], right, p_window[1])
            self._node(column.x, node, n_window, p_window)

    def _node(self, x, node: Node, n_window, p_window):
        cell = self.cell
        metal = {}
        if node.contact_n:
            low = 0.0 if node.n == "VSS" else None
            metal["n"] = cell.diffusion("n", node.n, x, n_window[0], n_window[1], metal_bottom=low)
        if node.contact_p:
            high = T.row_height if node.p == "VDD" else None
            metal["p"] = cell.diffusion("p", node.p, x, p_window[0], p_window[1], metal_top=high)
        half = WIRE_HALF
        if "n" in metal and "p" in metal and node.n == node.p:
            self.draw_metal1(node.n, x - half, metal["n"][0], x + half, metal["p"][1])
            self.terminal(node.n, x, metal["n"][0], metal["p"][1])
            return
        if "n" in metal:
            self.block(node.n, x - half, metal["n"][0], x + half, metal["n"][1])
            if node.n not in RAILS:
                self.terminal(node.n, x, *metal["n"], high=p_window[0] - R["M1.b"])
        if "p" in metal:
            self.block(node.p, x - half, metal["p"][0], x + half, metal["p"][1])
            if node.p not in RAILS:
                self.terminal(node.p, x, *metal["p"], low=n_window[1] + R["M1.b"])

    def _gate(self, column: Column, n_device: Device, p_device: Device):
        cell = self.cell
        x = column.x
        n_pad = cell.gate_contact(n_device, x, narrow=True)
        p_pad = cell.gate_contact(p_device, x, narrow=True)
        endcap = R["M1.c1"]
        n_metal = (snap(n_pad[0] - endcap), snap(n_pad[1] + endcap))
        p_metal = (snap(p_pad[0] - endcap), snap(p_pad[1] + endcap))
        half = WIRE_HALF
        if n_device.gate == p_device.gate:
            self.draw_metal1(n_device.gate, x - half, n_metal[0], x + half, p_metal[1])
            self.terminal(n_device.gate, x, n_metal[0], p_metal[1])
            return
        self.block(n_device.gate, x - half, *n_metal[:1], x + half, n_metal[1])
        self.block(p_device.gate, x - half, p_metal[0], x + half, p_metal[1])
        self.terminal(n_device.gate, x, *n_metal, high=p_metal[0] - R["M1.b"])
        self.terminal(p_device.gate, x, *p_metal, low=n_metal[1] + R["M1.b"])

    # --- fixed Metal1 of the ring ---

    def ring(self):
        t = T
        half = t.rail_width / 2
        self.block("VSS", 0.0, -half, self.cell.width, half)
        self.block("VDD", 0.0, t.row_height - half, self.cell.width, t.row_height + half)
        pad = t.tie_pad / 2
        for x in self.cell.ties:
            self.block("VSS", x - pad, t.ptap_pad_bottom, x + pad, t.ptap_top)
            self.block("VDD", x - pad, t.ntap_bottom, x + pad, t.ntap_pad_top)

    def pin(self, net: str, column: int, bottom: float, top: float):
        x = T.pin_x(column)
        self.cell.pin_strip(net, column, bottom, top)
        half = 0.21 / 2
        self.block(net, x - half, bottom, x + half, top)
        self.terminal(net, x, bottom, top, low=bottom, high=top)

    # --- tracks ---

    def _stretch(self, terminal: Terminal, y: float) -> list[Shape] | None:
        """Metal1 from a terminal to a via on track y, and the via's pad, or
        None where the terminal may not reach it"""
        bottom = min(terminal.bottom, y - VIA_END)
        top = max(terminal.top, y + VIA_END)
        if top - bottom < WIRE_LENGTH:
            if top - WIRE_LENGTH >= terminal.low - 1e-9:
                bottom = top - WIRE_LENGTH
            else:
                top = bottom + WIRE_LENGTH
        if bottom < terminal.low - 1e-9 or top > terminal.high + 1e-9:
            return None
        wire = Shape(terminal.net, snap(terminal.x - WIRE_HALF), snap(bottom),
                     snap(terminal.x + WIRE_HALF), snap(top))
        pad = Shape(terminal.net, snap(terminal.x - VIA_SIDE), snap(y - VIA_END),
                    snap(terminal.x + VIA_SIDE), snap(y + VIA_END))
        return [wire, pad]

    def _fits(self, shape: Shape, shapes: list[Shape], space: float) -> bool:
        return all(other.net == shape.net or shape.gap(other) >= space - 1e-9 for other in shapes)

    def route(self, net: str, groups: list[list[int]] | None = None, tracks=INNER, metal3=False):
        """Join the terminals of a net along the first track that holds them;
        groups name terminals by index, each group on its own track"""
        terminals = self.terminals.get(net, [])
        if len(terminals) < 2:
            raise RoutingError(f"{self.cell.name}: net {net} has {len(terminals)} terminal(s) to join")
        groups = [list(range(len(terminals)))] if groups is None else groups
        orders = tracks if isinstance(tracks, list) else [tracks] * len(groups)
        for group, order in zip(groups, orders):
            self._route_group(net, [terminals[index] for index in group], order, metal3)

    def _route_group(self, net, terminals: list[Terminal], tracks, metal3=False):
        xs = sorted({t.x for t in terminals})
        for y in tracks:
            stretched = [self._stretch(t, y) for t in terminals]
            if any(shapes is None for shapes in stretched):
                continue
            if not all(self._fits(shape, self.metal1, R["M1.b"])
                       for shapes in stretched for shape in shapes):
                continue
            left, right = xs[0] - TRACK_END, xs[-1] + TRACK_END
            if right - left < TRACK_LENGTH:
                middle = (left + right) / 2
                left, right = middle - TRACK_LENGTH / 2, middle + TRACK_LENGTH / 2
            track = Shape(net, snap(left), snap(y - TRACK_HALF), snap(right), snap(y + TRACK_HALF))
            pads = [Shape(net, snap(x - TRACK_LENGTH / 2), snap(y - TRACK_HALF),
                          snap(x + TRACK_LENGTH / 2), snap(y + TRACK_HALF)) for x in xs]
            vias = [Shape(net, snap(x - R["V1.a"] / 2), snap(y - R["V1.a"] / 2),
                          snap(x + R["V1.a"] / 2), snap(y + R["V1.a"] / 2)) for x in xs]
            if not all(self._fits(via, self.vias, V1_SPACE) for via in vias):
                continue
            if metal3:
                if not all(self._fits(pad, self.metal2, M2_SPACE) for pad in pads):
                    continue
                if not all(self._fits(via, self.vias2, V1_SPACE) for via in vias):
                    continue
                if not self._fits(track, self.metal3, M2_SPACE):
                    continue
            elif not self._fits(track, self.metal2, M2_SPACE):
                continue
            self._commit(net, terminals, stretched, track, y, pads if metal3 else None)
            return y
        places = ", ".join(f"{t.x:.3f}" for t in terminals)
        raise RoutingError(f"{self.cell.name}: no track joins net {net} at x = {places}")

    def _commit(self, net, terminals, stretched, track, y, pads=None):
        for wire, pad in stretched:
            self.cell.metal(net, wire.left, wire.bottom, wire.right, wire.top)
            self.metal1 += [wire, pad]
        done = set()
        for terminal in terminals:
            if terminal.x in done:
                continue
            done.add(terminal.x)
            self.cell.via1(net, terminal.x, y, endcap="y", metal2_endcap="x")
            via = Shape(net, terminal.x - R["V1.a"] / 2, y - R["V1.a"] / 2,
                        terminal.x + R["V1.a"] / 2, y + R["V1.a"] / 2)
            self.vias.append(via)
            if pads is not None:
                endcap = _prp.Enclosure((R["M1.c1"], 0.005))
                self.cell.layouter.add_wire(
                    net=self.cell.nets[net], wire=VIA2, x=snap(terminal.x), y=snap(y),
                    bottom_enclosure=endcap, top_enclosure=endcap)
                self.vias2.append(via)
        if pads is None:
            self.cell.metal2(net, track.left, track.bottom, track.right, track.top)
            self.metal2.append(track)
            return
        for pad in pads:
            self.cell.metal2(net, pad.left, pad.bottom, pad.right, pad.top)
        self.metal2 += pads
        self.cell.rect(net, METAL3, track.left, track.bottom, track.right, track.top)
        self.metal3.append(track)
