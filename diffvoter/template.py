"""Row template"""

from dataclasses import dataclass, fields, replace

GRID = 0.005

# kit rules used by the template, in um (SG13G2 layout rules)
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "NW.a": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "LU.d": 6.0,
}

# contacted stripes of the ring, at most this far apart (the latch-up rules
# LU.c and LU.d measure further than the drawn rule says on a long stripe)
TIE_CONTACT_PITCH_MAX = 3.5


class TemplateError(ValueError):
    """A template number breaks a kit rule"""


@dataclass(frozen=True)
class Template:
    row_height: float = 5.04
    site_width: float = 0.48
    rail_width: float = 0.44

    # routing grid
    m1_pitch: float = 0.42
    m2_pitch: float = 0.48
    m2_offset: float = 0.24
    via_rows: tuple[int, int] = (2, 10)

    # ring: stripes under the rails
    rail_tap_half: float = 0.15
    rail_psd_half: float = 0.18

    # ring: stripes on the cell sides, centred on the edge
    side_tap_half: float = 0.075
    side_psd_half: float = 0.155

    # ring: middle stripes
    ptap_bottom: float = 1.75
    ptap_top: float = 1.90
    ptap_psd_bottom: float = 1.72
    ptap_psd_top: float = 2.03
    nwell_bottom: float = 2.14
    ntap_bottom: float = 2.38
    ntap_top: float = 2.53

    # contacted pads on the middle stripes
    tie_pad: float = 0.30
    tie_pad_edge: float = 0.09

    # transistor windows
    nmos_bottom: float = 0.48
    nmos_top: float = 1.27
    pmos_bottom: float = 3.01
    pmos_top: float = 4.53
    pmos_psd_bottom: float = 2.71
    pmos_psd_top: float = 4.86

    # gate contact bands, Cont bottom edge
    ngate_contact: float = 1.45
    pgate_contact: float = 2.67

    # device sizes
    gate_length: float = 0.13
    contact: float = 0.16

    # --- derived numbers ---

    @property
    def tie_contact_enclosure(self) -> float:
        return (self.tie_pad - self.contact) / 2

    @property
    def ptap_pad_bottom(self) -> float:
        return self.ptap_top - self.tie_pad

    @property
    def ntap_pad_top(self) -> float:
        return self.ntap_bottom + self.tie_pad

    @property
    def top_tap_bottom(self) -> float:
        return self.row_height - self.rail_tap_half

    @property
    def nwell_top(self) -> float:
        return self.row_height + self.rail_tap_half + RULES["NW.e"]

    @property
    def nwell_side(self) -> float:
        return self.side_tap_half + RULES["NW.e"]

    @property
    def device_edge(self) -> float:
        """Least distance from a cell edge to a transistor's Activ"""
        return max(self.side_psd_half + RULES["pSD.d"],
                   self.side_tap_half + RULES["Act.b"])

    @property
    def gate_edge(self) -> float:
        """Least distance from a cell edge to a gate"""
        return self.side_psd_half + max(RULES["pSD.j"], RULES["pSD.i"])

    @property
    def contact_to_gate(self) -> float:
        """Centre of a diffusion contact to the centre of the next gate"""
        return self.gate_length / 2 + RULES["Cnt.f"] + self.contact / 2

    @property
    def via_heights(self) -> tuple[float, ...]:
        low, high = self.via_rows
        return tuple(round(k * self.m1_pitch, 3) for k in range(low, high + 1))

    def pin_x(self, column: int) -> float:
        return round(self.m2_offset + column * self.m2_pitch, 3)

    def width(self, sites: int) -> float:
        return round(sites * self.site_width, 3)

    def tie_pad_centres(self, sites: int) -> list[float]:
        """x of the contacted pads on each middle stripe"""
        width = self.width(sites)
        first = self.tie_pad_edge + self.tie_pad / 2
        last = width - first
        if last - first < 1e-6:
            return [round(width / 2, 3)]
        spans = 1
        while (last - first) / spans > TIE_CONTACT_PITCH_MAX:
            spans += 1
        return [round(first + k * (last - first) / spans, 3) for k in range(spans + 1)]


TEMPLATE = Template()


def margins(template: Template = TEMPLATE) -> dict[str, float]:
    """Slack of every template number against the kit rule that sets it"""
    t = template
    enclosure = t.tie_contact_enclosure
    half_rail = t.rail_width / 2
    ngate_poly = (t.ngate_contact - RULES["Cnt.d"],
                  t.ngate_contact + t.contact + RULES["Cnt.d"])
    pgate_poly = (t.pgate_contact - RULES["Cnt.d"],
                  t.pgate_contact + t.contact + RULES["Cnt.d"])
    ptap_pad_psd = t.ptap_pad_bottom - RULES["pSD.c1"]
    ntap_pad_top = t.ntap_pad_top
    checks = {
        # ring stripes
        "Act.a side stripe": 2 * t.side_tap_half - RULES["Act.a"],
        "Act.a middle ptap": t.ptap_top - t.ptap_bottom - RULES["Act.a"],
        "Act.a middle ntap": t.ntap_top - t.ntap_bottom - RULES["Act.a"],
        "Cnt.c rail stripe": t.rail_tap_half - t.contact / 2 - RULES["Cnt.c"],
        "Cnt.c tie pad": enclosure - RULES["Cnt.c"],
        "M1.d tie pad": t.tie_pad * t.tie_pad - RULES["M1.d"],
        "pSD.a side": 2 * t.side_psd_half - RULES["pSD.a"],
        "pSD.a rail": 2 * t.rail_psd_half - RULES["pSD.a"],
        "pSD.a middle": t.ptap_psd_top - t.ptap_psd_bottom - RULES["pSD.a"],
        "pSD.c1 rail": t.rail_psd_half - t.rail_tap_half - RULES["pSD.c1"],
        "pSD.c1 side": t.side_psd_half - t.side_tap_half - RULES["pSD.c1"],
        "pSD.c1 middle": t.ptap_bottom - t.ptap_psd_bottom - RULES["pSD.c1"],
        "pSD.b across cells": 2 * t.side_psd_half - RULES["pSD.b"],
        "NW.f middle ptap": t.nwell_bottom - t.ptap_top - RULES["NW.f"],
        "NW.f ptap pSD": t.nwell_bottom - t.ptap_psd_top,
        "NW.e middle ntap": t.ntap_bottom - t.nwell_bottom - RULES["NW.e"],
        "NW.a": t.nwell_top - t.nwell_bottom - RULES["NW.a"],
        "M1.b rail to tie pad": t.ptap_pad_bottom - half_rail - RULES["M1.b"],
        # NMOS window
        "Act.b NMOS to rail stripe": t.nmos_bottom - t.rail_tap_half - RULES["Act.b"],
        "pSD.j NMOS to rail pSD": t.nmos_bottom - t.rail_psd_half - RULES["pSD.j"],
        "pSD.j NMOS to tie pad": ptap_pad_psd - t.nmos_top - RULES["pSD.j"],
        "pSD.d NMOS to middle pSD": t.ptap_psd_bottom - t.nmos_top - RULES["pSD.d"],
        "Cnt.e NMOS gate contact to NMOS": t.ngate_contact - t.nmos_top - RULES["Cnt.e"],
        "Cnt.e NMOS gate contact to ptap": t.ptap_bottom - (t.ngate_contact + t.contact)
                                          - RULES["Cnt.e"],
        "Gat.d NMOS gate pad to NMOS": ngate_poly[0] - t.nmos_top - RULES["Gat.d"],
        "Gat.d NMOS gate pad to ptap": t.ptap_bottom - ngate_poly[1] - RULES["Gat.d"],
        "M1.b NMOS drain to rail": t.nmos_bottom + RULES["Cnt.c"] - RULES["M1.c1"]
                                   - half_rail - RULES["M1.b"],
        # PMOS window
        "Cnt.e PMOS gate contact to ntap": t.pgate_contact - t.ntap_top - RULES["Cnt.e"],
        "Cnt.e PMOS gate contact to PMOS": t.pmos_bottom - (t.pgate_contact + t.contact)
                                          - RULES["Cnt.e"],
        "Gat.d PMOS gate pad to ntap": pgate_poly[0] - t.ntap_top - RULES["Gat.d"],
        "Gat.d PMOS gate pad to PMOS": t.pmos_bottom - pgate_poly[1] - RULES["Gat.d"],
        "pSD.d1 PMOS pSD to ntap pad": t.pmos_psd_bottom - ntap_pad_top - RULES["pSD.d1"],
        "pSD.d1 PMOS pSD to rail ntap": t.top_tap_bottom - t.pmos_psd_top - RULES["pSD.d1"],
        "pSD.d1 PMOS pSD to side ntap": t.side_psd_half - t.side_tap_half - RULES["pSD.d1"],
        "pSD.i PMOS bottom": t.pmos_bottom - t.pmos_psd_bottom - RULES["pSD.i"],
        "pSD.i PMOS top": t.pmos_psd_top - t.pmos_top - RULES["pSD.i"],
        "pSD.c PMOS top": t.pmos_psd_top - t.pmos_top - RULES["pSD.c"],
        "NW.c PMOS": t.pmos_bottom - t.nwell_bottom - RULES["NW.c"],
        "Act.b PMOS to rail stripe": t.top_tap_bottom - t.pmos_top - RULES["Act.b"],
        "M1.b PMOS drain to rail": t.row_height - half_rail
                                   - (t.pmos_top - RULES["Cnt.c"] + RULES["M1.c1"])
                                   - RULES["M1.b"],
        # sides
        "pSD.d device to side pSD": t.device_edge - t.side_psd_half - RULES["pSD.d"],
        "Act.b device to side stripe": t.device_edge - t.side_tap_half - RULES["Act.b"],
        "pSD.j gate to side pSD": t.gate_edge - t.side_psd_half - RULES["pSD.j"],
        "M1.b tie pads across cells": 2 * t.tie_pad_edge - RULES["M1.b"],
        "LU.d tie contact pitch": RULES["LU.d"] - TIE_CONTACT_PITCH_MAX,
    }
    return {name: round(value, 6) for name, value in checks.items()}


def off_grid(template: Template = TEMPLATE) -> list[str]:
    """Names of template numbers that are not on the 5 nm grid"""
    bad = []
    for field in fields(template):
        value = getattr(template, field.name)
        values = value if isinstance(value, tuple) else (value,)
        for number in values:
            if isinstance(number, float) and abs(round(number / GRID) * GRID - number) > 1e-9:
                bad.append(field.name)
    return bad


def check(template: Template = TEMPLATE, cell: str = "template") -> None:
    """Refuse a template that breaks a kit rule"""
    bad = off_grid(template)
    if bad:
        raise TemplateError(f"{cell}: off the 5 nm grid: {', '.join(bad)}")
    broken = [f"rule {name} broken by {-slack:.3f} um"
              for name, slack in margins(template).items() if slack < -1e-9]
    if broken:
        raise TemplateError(f"{cell}: " + "; ".join(broken))


def with_values(**changes) -> Template:
    return replace(TEMPLATE, **changes)
