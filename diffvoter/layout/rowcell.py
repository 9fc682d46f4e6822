"""Ringed row cell on PDKMaster"""

from dataclasses import dataclass

from c4m.pdk.ihpsg13g2 import cktfab, layoutfab, tech
from pdkmaster.design import cell as _cell
from pdkmaster.technology import geometry as _geo
from pdkmaster.technology import property_ as _prp

from diffvoter import template as _tpl

PRIMS = tech.primitives
ACTIV = PRIMS["Activ"]
POLY = PRIMS["GatPoly"]
CONT = PRIMS["Cont"]
METAL1 = PRIMS["Metal1"]
METAL1_PIN = PRIMS["Metal1.pin"]
PSD = PRIMS["pSD"]
NWELL = PRIMS["NWell"]
NMOS = PRIMS["sg13g2_lv_nmos"]
PMOS = PRIMS["sg13g2_lv_pmos"]
VIA1 = PRIMS["Via1"]
METAL2 = PRIMS["Metal2"]

# Metal2 enclosure of Via1 (M2.c, and M2.c1 at an endcap), in um
M2_ENCLOSURE = 0.005
M2_ENDCAP = 0.05


def snap(value: float) -> float:
    return round(round(value / _tpl.GRID) * _tpl.GRID, 4)


def column_height(template: _tpl.Template = _tpl.TEMPLATE) -> float:
    """Activ height of a diffusion contact column that holds one Cont"""
    return template.contact + 2 * _tpl.RULES["Cnt.c"]


def contact_to_gate(width: float, length: float,
                    template: _tpl.Template = _tpl.TEMPLATE) -> float:
    """Centre of a diffusion contact to the centre of a gate of this size"""
    reach = length / 2 + template.contact / 2
    if width < column_height(template) - 1e-9:
        # A device narrower than a contact column is drawn as a dogbone, as in
        # the kit's PCell. Its Activ widens to the column only Gat.d clear of
        # the gate, because the poly end cap runs down beside the column.
        return reach + _tpl.RULES["Cnt.c"] + _tpl.RULES["Gat.d"]
    return reach + _tpl.RULES["Cnt.f"]


@dataclass(frozen=True)
class Device:
    """One transistor finger, named as in the schematic"""
    name: str
    kind: str          # "n" or "p"
    gate: str
    left: str
    right: str
    width: float
    x: float           # gate centre
    length: float | None = None    # the template's gate length unless given


class RowCell:
    """A cell on the ring template: rails, tap rings, wells and implants"""

    def __init__(self, name: str, sites: int, devices: list[Device],
                 ports: list[str], template: _tpl.Template = _tpl.TEMPLATE,
                 ties: list[float] | None = None):
        _tpl.check(template, cell=name)
        self.name = name
        self.template = template
        self.sites = sites
        self.width = template.width(sites)
        self.devices = devices
        self.ties = template.tie_pad_centres(sites) if ties is None else sorted(ties)
        self._check_ties()
        self._check_devices()

        self.cell = _cell.Cell(name=name, tech=tech, cktfab=cktfab, layoutfab=layoutfab)
        circuit = self.cell.new_circuit()
        self.instances = {}
        for device in devices:
            prim = NMOS if device.kind == "n" else PMOS
            self.instances[device.name] = circuit.instantiate(
                prim, name=device.name, l=self.gate_length(device), w=device.width)

        # nets from the device terminals
        connections: dict[str, list] = {}
        for device in devices:
            inst = self.instances[device.name]
            bulk = "VSS" if device.kind == "n" else "VDD"
            for port, net in (("sourcedrain1", device.left), ("sourcedrain2", device.right),
                              ("gate", device.gate), ("bulk", bulk)):
                connections.setdefault(net, []).append(inst.ports[port])
        for port in ("VDD", "VSS"):
            connections.setdefault(port, [])
        self.nets = {}
        for net, childports in connections.items():
            self.nets[net] = circuit.new_net(
                name=net, external=net in ports or net in ("VDD", "VSS"),
                childports=childports)
        self.layouter = self.cell.new_circuitlayouter()

        self._draw_ring()
        for device in devices:
            self._draw_device(device)
        self.layouter.layout.boundary = _geo.Rect(
            left=0.0, bottom=0.0, right=self.width, top=template.row_height)

    def gate_length(self, device: Device) -> float:
        return self.template.gate_length if device.length is None else device.length

    def contact_to_gate(self, device: Device) -> float:
        """Centre of a diffusion contact to the centre of the device's gate"""
        return contact_to_gate(device.width, self.gate_length(device), self.template)

    # --- checks before drawing ---

    def _check_ties(self):
        """Contacted pads on the middle stripes close enough for LU.c and LU.d"""
        half = self.template.tie_pad / 2
        edge = _tpl.TIE_CONTACT_PITCH_MAX / 2
        if not self.ties:
            raise _tpl.TemplateError(f"{self.name}: no contacted pads on the middle stripes")
        if self.ties[0] - half < self.template.side_tap_half - 1e-9 or \
                self.ties[-1] + half > self.width - self.template.side_tap_half + 1e-9:
            raise _tpl.TemplateError(f"{self.name}: a middle-stripe pad lies beyond the side stripes")
        if self.ties[0] > edge + 1e-9 or self.width - self.ties[-1] > edge + 1e-9:
            raise _tpl.TemplateError(
                f"{self.name}: the first or last middle-stripe pad is more than {edge} um from a cell edge")
        for left, right in zip(self.ties, self.ties[1:]):
            if right - left > _tpl.TIE_CONTACT_PITCH_MAX + 1e-9:
                raise _tpl.TemplateError(
                    f"{self.name}: middle-stripe pads at x = {left} and {right} are more than "
                    f"{_tpl.TIE_CONTACT_PITCH_MAX} um apart")

    def _check_devices(self):
        t = self.template
        for device in self.devices:
            low, high = ((t.nmos_bottom, t.nmos_top) if device.kind == "n"
                         else (t.pmos_bottom, t.pmos_top))
            if device.width > high - low + 1e-9:
                raise _tpl.TemplateError(
                    f"{self.name}: {device.name} is {device.width} um wide, the "
                    f"{'NMOS' if device.kind == 'n' else 'PMOS'} window holds {high - low:.2f} um")
            if device.width < _tpl.RULES["Act.a"] - 1e-9:
                raise _tpl.TemplateError(
                    f"{self.name}: {device.name} is {device.width} um wide, less than Act.a allows "
                    f"({_tpl.RULES['Act.a']} um)")
            length = self.gate_length(device)
            if length < _tpl.RULES["Gat.a"] - 1e-9:
                raise _tpl.TemplateError(
                    f"{self.name}: {device.name} is {length} um long, less than Gat.a allows "
                    f"({_tpl.RULES['Gat.a']} um)")
            if abs(round(length / _tpl.GRID) * _tpl.GRID - length) > 1e-9:
                raise _tpl.TemplateError(
                    f"{self.name}: {device.name} is {length} um long, off the 5 nm grid")
            half = length / 2
            if device.x - half < t.gate_edge - 1e-9 or device.x + half > self.width - t.gate_edge + 1e-9:
                raise _tpl.TemplateError(
                    f"{self.name}: gate of {device.name} at x = {device.x} is nearer a cell edge "
                    f"than pSD.j allows ({t.gate_edge:.3f} um)")
            reach = self.contact_to_gate(device) + t.contact / 2 + _tpl.RULES["Cnt.c"]
            if device.x - reach < t.device_edge - 1e-9 or device.x + reach > self.width - t.device_edge + 1e-9:
                raise _tpl.TemplateError(
                    f"{self.name}: diffusion of {device.name} is nearer a cell edge than "
                    f"pSD.d allows ({t.device_edge:.3f} um)")

    # --- ring ---

    def rect(self, net, layer, left, bottom, right, top, pin=False):
        shape = _geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))
        if net is None:
            self.layouter.add_portless(prim=layer, shape=shape)
        elif pin:
            self.layouter.add_wire(net=self.nets[net], wire=layer, pin=METAL1_PIN, shape=shape)
        else:
            self.layouter.add_wire(net=self.nets[net], wire=layer, shape=shape)

    def _draw_ring(self):
        t = self.template
        w = self.width
        h = t.row_height
        vss, vdd = "VSS", "VDD"
        rail = t.rail_width / 2

        # rails
        self.rect(vss, METAL1, 0, -rail, w, rail, pin=True)
        self.rect(vdd, METAL1, 0, h - rail, w, h + rail, pin=True)

        # ptap ring and its implant
        side = t.side_tap_half
        for left, right in ((-side, side), (w - side, w + side)):
            self.tap(vss, left, -t.rail_tap_half, right, t.ptap_top)
        self.tap(vss, -side, -t.rail_tap_half, w + side, t.rail_tap_half)
        self.tap(vss, -side, t.ptap_bottom, w + side, t.ptap_top)
        psd = t.side_psd_half
        for left, right in ((-psd, psd), (w - psd, w + psd)):
            self.rect(None, PSD, left, -t.rail_psd_half, right, t.ptap_psd_top)

        # with no NMOS the ring's implant is one block, so no narrow hole is left
        if not any(device.kind == "n" for device in self.devices):
            self.rect(None, PSD, -psd, -t.rail_psd_half, w + psd, t.ptap_psd_top)
        self.rect(None, PSD, -psd, -t.rail_psd_half, w + psd, t.rail_psd_half)
        self.rect(None, PSD, -psd, t.ptap_psd_bottom, w + psd, t.ptap_psd_top)

        # ntap ring and the well
        for left, right in ((-side, side), (w - side, w + side)):
            self.tap(vdd, left, t.ntap_bottom, right, h + t.rail_tap_half)
        self.tap(vdd, -side, t.ntap_bottom, w + side, t.ntap_top)
        self.tap(vdd, -side, t.top_tap_bottom, w + side, h + t.rail_tap_half)
        self.rect(vdd, NWELL, -t.nwell_side, t.nwell_bottom, w + t.nwell_side, t.nwell_top)

        # implant over the PMOS window, clear of the ntap by pSD.d1
        if any(device.kind == "p" for device in self.devices):
            self.rect(None, PSD, psd, t.pmos_psd_bottom, w - psd, t.pmos_psd_top)

        # contacts under the rails
        for column in range(self.sites):
            x = t.pin_x(column)
            self.contact(vss, x, 0.0)
            self.contact(vdd, x, h)

        # contacted pads on the middle stripes
        pad = t.tie_pad / 2
        for x in self.ties:
            # a pad nearer a side stripe than Act.b joins it, so no notch is left
            left, right = x - pad, x + pad
            if left - side < _tpl.RULES["Act.b"]:
                left = -side
            if w - side - right < _tpl.RULES["Act.b"]:
                right = w + side
            self.tap(vss, left, t.ptap_pad_bottom, right, t.ptap_top)
            self.rect(None, PSD, x - pad - _tpl.RULES["pSD.c1"],
                      t.ptap_pad_bottom - _tpl.RULES["pSD.c1"],
                      x + pad + _tpl.RULES["pSD.c1"], t.ptap_psd_top)
            self.contact(vss, x, t.ptap_pad_bottom + pad, metal=t.tie_pad)
            self.tap(vdd, left, t.ntap_bottom, right, t.ntap_pad_top)
            self.contact(vdd, x, t.ntap_bottom + pad, metal=t.tie_pad)

    def _tap_params(self, net):
        """ptap in pSD outside the well, ntap inside the well without pSD"""
        if net == "VSS":
            return {"implant": PSD, "implant_enclosure": _prp.Enclosure(_tpl.RULES["pSD.c1"])}
        return {"well": NWELL, "well_net": self.nets["VDD"],
                "well_enclosure": _prp.Enclosure(_tpl.RULES["NW.e"])}

    def tap(self, net, left, bottom, right, top):
        shape = _geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))
        self.layouter.add_wire(net=self.nets[net], wire=ACTIV, shape=shape,
                               **self._tap_params(net))

    def contact(self, net, x, y, metal=None):
        """One Cont on a tap, with a square Metal1 pad where asked"""
        params = {("bottom_" + key if key != "well_net" else key): value
                  for key, value in self._tap_params(net).items()}
        size = {} if metal is None else {"top_width": metal, "top_height": metal}
        pad = self.template.tie_pad
        self.layouter.add_wire(net=self.nets[net], wire=CONT, x=snap(x), y=snap(y),
                               bottom=ACTIV, bottom_width=pad, bottom_height=pad,
                               **params, **size)

    # --- transistors ---

    def window(self, device: Device) -> tuple[float, float]:
        """Bottom and top of a device's Activ: NMOS hangs from the top of its
        window and PMOS stands on the bottom of its, next to the gate contacts"""
        t = self.template
        if device.kind == "n":
            return snap(t.nmos_top - device.width), t.nmos_top
        return t.pmos_bottom, snap(t.pmos_bottom + device.width)

    def _draw_device(self, device: Device):
        bottom, top = self.window(device)
        inst = self.instances[device.name]

        # Snap the gate's edge, not its centre, so a length of an odd number of
        # grid steps still puts both edges on the grid.
        half = self.gate_length(device) / 2
        self.layouter.place(inst, x=round(snap(device.x - half) + half, 6), y=snap((bottom + top) / 2))

    def diffusion(self, kind: str, net: str, x: float, bottom: float, top: float,
                  metal_bottom: float | None = None, metal_top: float | None = None):
        """Activ with a column of Cont from bottom to top, and its Metal1"""
        t = self.template
        half = t.contact / 2 + _tpl.RULES["Cnt.c"]
        params = {}
        if kind == "p":
            params = {"bottom_implant": PSD, "bottom_well": NWELL, "well_net": self.nets["VDD"]}
        layout = self.layouter.add_wire(
            net=self.nets[net], wire=CONT, bottom=ACTIV,
            bottom_left=snap(x - half), bottom_right=snap(x + half),
            bottom_bottom=snap(bottom), bottom_top=snap(top), **params)
        metal = layout.bounds(mask=METAL1.mask)
        low = metal.bottom if metal_bottom is None else min(metal_bottom, metal.bottom)
        high = metal.top if metal_top is None else max(metal_top, metal.top)
        if (low, high) != (metal.bottom, metal.top):
            self.rect(net, METAL1, metal.left, low, metal.right, high)
        return low, high

    def gate_contact(self, device: Device, x: float, narrow: bool = False):
        """Poly from the gate into the contact band, a poly pad at x and its Cont.
        A narrow pad stands its Metal1 endcap along y, so its Metal1 is only as
        wide as the Cont, for a pad that a strip of its own net covers"""
        t = self.template
        bottom, top = self.window(device)
        half_gate = self.gate_length(device) / 2
        half = t.contact / 2
        poly = _tpl.RULES["Cnt.d"]
        endcap = (0.0, _tpl.RULES["M1.c1"]) if narrow else (_tpl.RULES["M1.c1"], 0.0)
        if device.kind == "n":
            y = t.ngate_contact
            self.rect(device.gate, POLY, device.x - half_gate, top, device.x + half_gate, y)
        else:
            y = t.pgate_contact
            self.rect(device.gate, POLY, device.x - half_gate, y + t.contact,
                      device.x + half_gate, bottom)
        left = min(x - half - poly, device.x - half_gate)
        right = max(x + half + poly, device.x + half_gate)
        self.rect(device.gate, POLY, left, y - poly, right, y + t.contact + poly)
        self.layouter.add_wire(
            net=self.nets[device.gate], wire=CONT, bottom=POLY, x=snap(x),
            y=snap(y + half), top_enclosure=_prp.Enclosure(endcap))
        return y, y + t.contact

    def metal(self, net, left, bottom, right, top, pin=False):
        self.rect(net, METAL1, left, bottom, right, top, pin=pin)

    def pin_strip(self, net: str, column: int, bottom: float, top: float,
                  width: float = 0.21, left: float | None = None):
        """A vertical Metal1 pin on routing column `column`"""
        x = self.template.pin_x(column)
        self.metal(net, x - width / 2 if left is None else left, bottom, x + width / 2, top, pin=True)
        heights = [y for y in self.template.via_heights
                   if bottom + _tpl.RULES["V1.c1"] + _tpl.RULES["V1.a"] / 2 <= y + 1e-9
                   and y + _tpl.RULES["V1.a"] / 2 + _tpl.RULES["V1.c1"] <= top + 1e-9]
        if len(heights) < 2:
            raise _tpl.TemplateError(
                f"{self.name}: pin {net} holds {len(heights)} Via1 position(s), needs 2")
        return heights

    def via1(self, net: str, x: float, y: float, endcap: str = "y", metal2_endcap: str | None = None):
        """One Via1 with its Metal1 and Metal2 pads, their endcaps along
        `endcap` ("x" or "y") unless the Metal2 pad is given its own;
        returns the Metal2 pad"""
        metal2_endcap = endcap if metal2_endcap is None else metal2_endcap
        for direction in (endcap, metal2_endcap):
            if direction not in ("x", "y"):
                raise ValueError(f"{self.name}: endcap must be 'x' or 'y', not {direction!r}")
        m1 = (_tpl.RULES["V1.c1"], _tpl.RULES["V1.c"])
        m2 = (M2_ENDCAP, M2_ENCLOSURE)
        if endcap == "y":
            m1 = m1[::-1]
        if metal2_endcap == "y":
            m2 = m2[::-1]
        layout = self.layouter.add_wire(
            net=self.nets[net], wire=VIA1, x=snap(x), y=snap(y),
            bottom_enclosure=_prp.Enclosure(m1), top_enclosure=_prp.Enclosure(m2))
        return layout.bounds(mask=METAL2.mask)

    def metal2(self, net, left, bottom, right, top):
        """A Metal2 jumper inside the cell; the LEF writes it as an obstruction"""
        self.rect(net, METAL2, left, bottom, right, top)

    # --- diffusion and poly off the contact bands ---

    def diffusion_fill(self, kind: str, net: str, left: float, bottom: float,
                       right: float, top: float):
        """Activ of a transistor's kind with no contact, such as the tall part
        of a column whose contacts sit higher up"""
        if kind not in ("n", "p"):
            raise ValueError(f"{self.name}: kind must be 'n' or 'p', not {kind!r}")
        params = {}
        if kind == "p":
            params = {"implant": PSD, "well": NWELL, "well_net": self.nets["VDD"]}
        shape = _geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))
        self.layouter.add_wire(net=self.nets[net], wire=ACTIV, shape=shape, **params)

    def poly_contact(self, net: str, x: float, y: float) -> tuple[float, float]:
        """A Cont centred on (x, y) in a square GatPoly pad, its Metal1 endcaps
        along x; returns the bottom and top of the Cont"""
        half = self.template.contact / 2
        pad = half + _tpl.RULES["Cnt.d"]
        self.rect(net, POLY, x - pad, y - pad, x + pad, y + pad)
        self.layouter.add_wire(
            net=self.nets[net], wire=CONT, bottom=POLY, x=snap(x), y=snap(y),
            top_enclosure=_prp.Enclosure((_tpl.RULES["M1.c1"], 0.0)))
        return snap(y - half), snap(y + half)
