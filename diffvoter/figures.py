"""Liberty figures of the characterisation document"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from diffvoter import document, liberty
from diffvoter.liberty import Group

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
PRECHARGED = ("dv_ldcml_ug_1", "dv_ldcml_maj3_1", "dv_dcml_maj3_1", "dv_dfcml_maj3_1")

# index points of the flip-flop table
DELAY_SLEW_NS = 0.2
DELAY_LOAD_PF = 0.04
CONSTRAINT_SLEW_NS = 0.2
WIDTH_SLEW_NS = 0.2

# index point of the inverter's energies
ENERGY_SLEW_NS = 0.02
ENERGY_LOAD_PF = 0.3

GENERATOR = "diffvoter.figures"
SOURCE = "the committed Liberty files"


class FigureError(ValueError):
    """A figure that cannot be read or a document that cannot be rewritten"""


@dataclass(frozen=True)
class Entry:
    """One value of a Liberty table at a named index point"""
    cell: str
    pin: str
    group: str
    related: str
    table: str
    point: tuple[float, ...]
    timing_type: str | None = None

    def read(self, library: Group) -> float:
        where = f"{library.names[0]}: {self.cell} pin {self.pin} {self.group} from {self.related}"
        if self.timing_type:
            where += f" ({self.timing_type})"
        pin = find(library, self.cell, self.pin)
        groups = [group for group in pin.children(self.group)
                  if group.attributes.get("related_pin") == self.related
                  and (self.timing_type is None or group.attributes.get("timing_type") == self.timing_type)]
        if len(groups) != 1:
            raise FigureError(f"{where}: {len(groups)} groups, expected one")
        tables = groups[0].children(self.table)
        if len(tables) != 1:
            raise FigureError(f"{where}: {len(tables)} {self.table} tables, expected one")
        try:
            if len(self.point) == 1:
                return liberty.pulse_entry(tables[0], *self.point)[-1]
            return liberty.entry(tables[0], *self.point)[-1]
        except liberty.LibertyError as error:
            raise FigureError(f"{where}: {error}") from None


@dataclass(frozen=True)
class Attribute:
    """A number held in a pin's attribute"""
    cell: str
    pin: str
    name: str

    def read(self, library: Group) -> float:
        attributes = find(library, self.cell, self.pin).attributes
        where = f"{library.names[0]}: {self.cell} pin {self.pin}"
        if self.name not in attributes:
            raise FigureError(f"{where} has no {self.name}")
        try:
            return float(attributes[self.name])
        except ValueError:
            raise FigureError(f"{where}: {self.name} is {attributes[self.name]!r}, not a number") from None


def find(library: Group, cell: str, pin: str) -> Group:
    cells = library.children("cell", cell)
    if len(cells) != 1:
        raise FigureError(f"{' '.join(library.names)}: {len(cells)} cells {cell}, expected one")
    pins = cells[0].children("pin", pin)
    if len(pins) != 1:
        raise FigureError(f"{' '.join(library.names)}: {cell} has {len(pins)} pins {pin}, expected one")
    return pins[0]


def picoseconds(value: float) -> str:
    return number(value * 1e3, 1)


def femtofarads(value: float) -> str:
    return number(value * 1e3, 1)


def number(value: float, decimals: int) -> str:
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-0\.0*", text) else text


def row(libraries: dict[str, Group], label: str, entries: list, unit=picoseconds) -> list[str]:
    return [label] + [", ".join(unit(entry.read(libraries[corner])) for entry in entries) for corner in CORNERS]


# --- blocks ---

def flip_flop(libraries: dict[str, Group]) -> list[list[str]]:
    cell = "dv_tmrdff_1"
    delay = (DELAY_SLEW_NS, DELAY_LOAD_PF)
    constraint = (CONSTRAINT_SLEW_NS, CONSTRAINT_SLEW_NS)

    def arc(related, timing_type, table):
        return Entry(cell, "Q", "timing", related, table, delay, timing_type)

    def check(pin, timing_type, table):
        return Entry(cell, pin, "timing", "CLK", table, constraint, timing_type)

    def width(pin, table):
        return Entry(cell, pin, "timing", pin, table, (WIDTH_SLEW_NS,), "min_pulse_width")

    def at_delay(pin):
        return f"at {pin} slew {DELAY_SLEW_NS:g} ns and {DELAY_LOAD_PF:g} pF"

    def at_constraint(pin):
        return f"at {pin} and CLK slew {CONSTRAINT_SLEW_NS:g} ns"

    return [
        ["figure", *CORNERS],
        row(libraries, f"CLK to Q rise, fall (ps) {at_delay('CLK')}",
            [arc("CLK", "rising_edge", "cell_rise"), arc("CLK", "rising_edge", "cell_fall")]),
        row(libraries, f"RESET_B to Q fall (ps) {at_delay('RESET_B')}", [arc("RESET_B", "clear", "cell_fall")]),
        row(libraries, f"setup, D rising and falling (ps) {at_constraint('D')}",
            [check("D", "setup_rising", "rise_constraint"), check("D", "setup_rising", "fall_constraint")]),
        row(libraries, f"hold, D rising and falling (ps) {at_constraint('D')}",
            [check("D", "hold_rising", "rise_constraint"), check("D", "hold_rising", "fall_constraint")]),
        row(libraries, f"recovery, removal (ps) {at_constraint('RESET_B')}",
            [check("RESET_B", "recovery_rising", "rise_constraint"),
             check("RESET_B", "removal_rising", "rise_constraint")]),
        row(libraries, f"CLK high, CLK low, RESET_B low pulse width (ps) at a slew of {WIDTH_SLEW_NS:g} ns "
            "on the pulsed pin",
            [width("CLK", "rise_constraint"), width("CLK", "fall_constraint"), width("RESET_B", "fall_constraint")]),
        row(libraries, "capacitance attribute of D, CLK, RESET_B (fF)",
            [Attribute(cell, pin, "capacitance") for pin in ("D", "CLK", "RESET_B")], femtofarads),
    ]


def pulse_widths(libraries: dict[str, Group]) -> list[list[str]]:
    rows = [["cell", "corner", "min_pulse_width_high (ps)", "min_pulse_width_low (ps)"]]
    for cell in PRECHARGED:
        for corner in CORNERS:
            rows.append([cell, corner] + [picoseconds(Attribute(cell, "CLK", name).read(libraries[corner]))
                                          for name in ("min_pulse_width_high", "min_pulse_width_low")])
    return rows


def holds(libraries: dict[str, Group]) -> list[list[str]]:
    rows = [["cell", "corner", "smallest hold (ps)", "largest hold (ps)"]]
    for cell in PRECHARGED:
        for corner in CORNERS:
            found = []
            cells = libraries[corner].children("cell", cell)
            if len(cells) != 1:
                raise FigureError(f"diffvoter_{corner}: {len(cells)} cells {cell}, expected one")

            # gather every entry of every hold_falling table
            for pin in cells[0].children("pin"):
                for timing in pin.children("timing"):
                    if timing.attributes.get("timing_type") != "hold_falling":
                        continue
                    tables = timing.children("rise_constraint") + timing.children("fall_constraint")
                    if not tables:
                        raise FigureError(f"diffvoter_{corner}: {cell} pin {pin.names[0]} has a hold_falling group "
                                          "without tables")
                    for table in tables:
                        found += [value for line in liberty.values(table) for value in line]
            if not found:
                raise FigureError(f"diffvoter_{corner}: {cell} has no hold_falling table")
            rows.append([cell, corner, picoseconds(min(found)), picoseconds(max(found))])
    return rows


def inverter(libraries: dict[str, Group]) -> list[list[str]]:
    corner = CORNERS[0]
    library = libraries[corner]
    point = (ENERGY_SLEW_NS, ENERGY_LOAD_PF)
    rise = Entry("dv_inv_1", "Y", "internal_power", "A", "rise_power", point).read(library)
    fall = Entry("dv_inv_1", "Y", "internal_power", "A", "fall_power", point).read(library)
    capacitance = Attribute("dv_inv_1", "A", "capacitance").read(library)
    try:
        vdd = float(library.attributes["nom_voltage"])
    except (KeyError, ValueError):
        raise FigureError(f"diffvoter_{corner}: no nom_voltage") from None
    at = f"at input slew {ENERGY_SLEW_NS:g} ns and {ENERGY_LOAD_PF:g} pF (fJ)"
    return [["figure", corner],
            ["pin A capacitance (fF)", number(capacitance * 1e3, 3)],
            [f"rise_power + fall_power + C_load VDD\\ :sup:`2` {at}",
             number((rise + fall + ENERGY_LOAD_PF * vdd ** 2) * 1e3, 1)],
            [f"rise_power, fall_power {at}", f"{number(rise * 1e3, 2)}, {number(fall * 1e3, 2)}"]]


BLOCKS = {"tmrdff": flip_flop, "precharge-widths": pulse_widths, "precharge-holds": holds,
          "inverter-energy": inverter}


# --- document ---

def read_libraries(folder: Path) -> dict[str, Group]:
    return {corner: liberty.read(folder / f"diffvoter_{corner}.lib") for corner in CORNERS}


def rewrite(text: str, libraries: dict[str, Group], source: str) -> tuple[str, list[str]]:
    """The document with every block regenerated, and the names of those that changed"""
    bodies = {name: document.list_table(rows(libraries)) for name, rows in BLOCKS.items()}
    return document.replace(text, GENERATOR, SOURCE, bodies, source)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write the Liberty figure tables of the characterisation document")
    parser.add_argument("--check", action="store_true", help="only compare, exit 1 when a block differs")
    parser.add_argument("--document", type=Path, default=ROOT / "doc/characterisation.rst")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib", help="folder of diffvoter_CORNER.lib")
    args = parser.parse_args(argv)

    # read both corners, then regenerate every block
    try:
        libraries = read_libraries(args.lib)
        if not args.document.is_file():
            raise FigureError(f"{args.document}: no such document")
        text, changed = rewrite(args.document.read_text(), libraries, str(args.document))
    except ValueError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2

    # report the blocks that differ
    if args.check:
        for name in changed:
            print(f"figures: {args.document}: block {name} differs from the Liberty files", file=sys.stderr)
        if not changed:
            print(f"{args.document}: {len(BLOCKS)} blocks agree with the Liberty files")
        return 1 if changed else 0

    # write only a changed document
    if changed:
        args.document.write_text(text)
        print(f"wrote {args.document}: blocks {', '.join(changed)}")
    else:
        print(f"{args.document}: {len(BLOCKS)} blocks unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
