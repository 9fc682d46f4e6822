"""Storage-node spacing check"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

DOCUMENT = Path(__file__).resolve().parents[2] / "doc" / "spacing.rst"
LIMIT_FIELD = "Minimum spacing"
GROUPS = ("master", "slave", "clock", "reset")
NET_NAME = re.compile(r"[^\s,;=()]+")

DRAWN = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "via2": (29, 0),
    "metal3": (30, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
}
LABELS = {"metal1_text": (8, 25), "metal2_text": (10, 25)}
CONDUCTORS = ("nsd", "psd_sd", "ptap", "ntap", "gatpoly", "cont", "metal1", "metal1_pin",
              "via1", "metal2", "metal2_pin", "via2", "metal3", "pwell", "nwell")
CONNECTIONS = (
    ("nsd", "cont"), ("psd_sd", "cont"), ("ptap", "cont"), ("ntap", "cont"), ("gatpoly", "cont"),
    ("cont", "metal1"), ("metal1", "metal1_pin"), ("metal1", "via1"), ("via1", "metal2"),
    ("metal2", "metal2_pin"), ("metal2", "via2"), ("via2", "metal3"),
    ("pwell", "ptap"), ("nwell", "ntap"),
    ("metal1", "metal1_text"), ("metal2", "metal2_text"),
)
DIFFUSION = ("nsd", "psd_sd")

MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


class SpacingError(ValueError):
    """The check cannot be run on its inputs"""


@dataclass(frozen=True)
class Node:
    name: str
    copy: str
    group: str


@dataclass(frozen=True)
class Measure:
    first: Node
    second: Node
    squared: Fraction           # um^2
    near_first: tuple           # um
    near_second: tuple

    @property
    def key(self):
        return self.squared, self.first.name, self.second.name

    def line(self) -> str:
        return (f"violation {self.first.name} ({self.first.copy}) to {self.second.name} ({self.second.copy}): "
                f"{length(self.squared)} um, closest points {_point(self.near_first)} and "
                f"{_point(self.near_second)}")


def length(squared: Fraction) -> str:
    """The root of an exact squared length in um, rounded down to 1 nm"""
    nanometres = math.isqrt(math.floor(squared * 10**6))
    return f"{nanometres // 1000}.{nanometres % 1000:03d}"


def _count(number: int, noun: str) -> str:
    return f"{number} {noun}{'' if number == 1 else 's'}"


def _point(point: tuple) -> str:
    return f"({float(point[0]):.3f}, {float(point[1]):.3f})"


def read_limit(path: Path = DOCUMENT) -> Fraction:
    """The least distance in um, from the rule's field in the spacing document"""
    try:
        text = path.read_text()
    except OSError as error:
        raise SpacingError(f"{path}: cannot read the rule ({error.strerror})") from None
    fields = re.findall(rf"^:{re.escape(LIMIT_FIELD)}:(.*)$", text, re.MULTILINE)
    if not fields:
        raise SpacingError(f"{path}: no ':{LIMIT_FIELD}:' field")
    if len(fields) > 1:
        raise SpacingError(f"{path}: {len(fields)} ':{LIMIT_FIELD}:' fields, expected one")
    value = fields[0].strip()
    match = re.fullmatch(r"(\d+(?:\.\d+)?) um", value)
    if not match or Fraction(match[1]) <= 0:
        raise SpacingError(f"{path}: ':{LIMIT_FIELD}:' is '{value}', expected a positive length "
                           "such as '2.0 um'")
    return Fraction(match[1])


def read_storage(path: Path) -> list[Node]:
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise SpacingError(f"{path}: no such storage file") from None
    except OSError as error:
        raise SpacingError(f"{path}: cannot read the storage file ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpacingError(f"{path}: not a TOML storage file ({error})") from None

    nodes = {}
    for copy, groups in data.items():
        if not isinstance(groups, dict):
            raise SpacingError(f"{path}: '{copy}' is not a table of a copy")
        unknown = sorted(set(groups) - set(GROUPS))
        if unknown:
            raise SpacingError(f"{path}: copy {copy} has the unknown key(s) {', '.join(unknown)}, "
                               f"expected {', '.join(GROUPS)}")
        count = 0
        for group, names in groups.items():
            if not isinstance(names, list) or not all(isinstance(name, str) and NET_NAME.fullmatch(name)
                                                      for name in names):
                raise SpacingError(f"{path}: {copy}.{group} is not a list of net names")
            for name in names:
                # SPICE net names are case-insensitive
                earlier = nodes.get(name.upper())
                if earlier:
                    raise SpacingError(f"{path}: node {name} is listed twice, in {earlier.copy}.{earlier.group} "
                                       f"and {copy}.{group}")
                nodes[name.upper()] = Node(name, copy, group)
                count += 1
        if not count:
            raise SpacingError(f"{path}: copy {copy} lists no node")
    if len(data) < 2:
        raise SpacingError(f"{path}: {len(data)} copy listed, expected two or more")
    return list(nodes.values())


def read_layout(path: Path, cell: str) -> db.Layout:
    if not path.is_file():
        raise SpacingError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"{path}: not a readable GDS file ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SpacingError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].name != cell:
        raise SpacingError(f"{path}: the top cell is {tops[0].name}, expected {cell}")
    return layout


def read_schematic(path: Path, cell: str) -> db.Netlist:
    if not path.is_file():
        raise SpacingError(f"{path}: no such schematic")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise SpacingError(f"{path}: not a readable SPICE netlist ({error})") from None
    if netlist.circuit_by_name(cell) is None:
        raise SpacingError(f"{path}: no subcircuit {cell}")
    return netlist


def extract(layout: db.Layout, path: Path) -> tuple[db.LayoutVsSchematic, dict]:
    """Nets and MOS devices of the layout's only top cell, flattened"""
    top = layout.top_cell()
    top.flatten(True)
    extent = layout.layer()
    top.shapes(extent).insert(top.bbox())

    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: lvs.make_layer(layout.layer(*number), name) for name, number in DRAWN.items()}
    layers |= {name: lvs.make_text_layer(layout.layer(*number), name) for name, number in LABELS.items()}

    # derive wells, gates and diffusion
    activ, gatpoly, psd, nwell = (layers[name] for name in ("activ", "gatpoly", "psd", "nwell"))
    nactiv = activ - psd
    pactiv = activ & psd
    derived = {
        "pwell": lvs.make_layer(extent, "extent") - nwell,
        "ngate": (nactiv & gatpoly) - nwell,
        "pgate": pactiv & gatpoly & nwell,
        "nsd": nactiv - nwell - gatpoly,
        "psd_sd": (pactiv & nwell) - gatpoly,
        "ptap": pactiv - nwell - gatpoly,
        "ntap": (nactiv & nwell) - gatpoly,
    }
    for name, region in derived.items():
        lvs.register(region, name)
    layers |= derived

    # extract transistors
    for model, gate, diffusion, well in (("sg13_lv_nmos", "ngate", "nsd", "pwell"),
                                         ("sg13_lv_pmos", "pgate", "psd_sd", "nwell")):
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                            {"SD": layers[diffusion], "G": layers[gate], "P": gatpoly, "W": layers[well]})

    # connect and extract nets
    # A pair connect() does not join shapes of one layer, so every conductor
    # is also connected to itself, or a gate terminal would float.
    for name in CONDUCTORS:
        lvs.connect(layers[name])
    for first, second in CONNECTIONS:
        lvs.connect(layers[first], layers[second])
    lvs.extract_netlist()

    # A warning of the extractor drops a gate shape, so it fails as an error does
    problems = sorted({entry.to_s() for entry in lvs.each_log_entry()
                       if entry.severity in (db.LogEntryData.Error, db.LogEntryData.Warning)})
    if problems:
        raise SpacingError(f"{path}: extraction failed: {'; '.join(problems)}")
    return lvs, layers


def _name(item) -> str:
    if item is None:
        return "-"
    return item.expanded_name() if hasattr(item, "expanded_name") else item.name


def compare(lvs: db.LayoutVsSchematic, reference: db.Netlist, gds: Path, schematic: Path) -> None:
    """Compare device topology only, since sizes are not needed to map nets"""
    for netlist in (lvs.netlist(), reference):
        for device_class in netlist.each_device_class():
            ignored = None
            for parameter in device_class.parameter_definitions():
                ignore = db.EqualDeviceParameters.ignore(parameter.id())
                ignored = ignore if ignored is None else ignored + ignore
            device_class.equal_parameters = ignored
        netlist.simplify()

    lvs.reference = reference
    if lvs.compare(db.NetlistComparer()):
        return

    xref = lvs.xref()
    differences = []
    for circuit in xref.each_circuit_pair():
        if circuit.first() is None or circuit.second() is None:
            differences.append(f"circuit {_name(circuit.first())}/{_name(circuit.second())}")
            continue
        for kind, pairs in (("net", xref.each_net_pair(circuit)), ("device", xref.each_device_pair(circuit)),
                            ("pin", xref.each_pin_pair(circuit))):
            differences += [f"{kind} {_name(pair.first())}/{_name(pair.second())}"
                            for pair in pairs if pair.status() not in MATCHED]
    shown = ", ".join(differences[:8]) + (f" and {len(differences) - 8} more" if len(differences) > 8 else "")
    raise SpacingError(f"{gds} does not match its schematic {schematic} "
                       f"(layout/schematic: {shown or 'the comparer names no item'})")


def layout_nets(lvs: db.LayoutVsSchematic, reference: db.Netlist, cell: str, nodes: list[Node],
                schematic: Path) -> dict:
    """The layout net of every storage node, through the comparer's cross-reference"""
    circuit = reference.circuit_by_name(cell)
    xref = lvs.xref()
    pairs = {}
    for circuit_pair in xref.each_circuit_pair():
        if circuit_pair.second() is not None and circuit_pair.second().name == circuit.name:
            for pair in xref.each_net_pair(circuit_pair):
                if pair.second() is not None:
                    pairs[pair.second().expanded_name()] = pair

    nets = {}
    for node in nodes:
        net = circuit.net_by_name(node.name)
        if net is None:
            raise SpacingError(f"storage node {node.name} ({node.copy}) is not a net of {cell} in {schematic}")
        pair = pairs.get(net.expanded_name())
        if pair is None or pair.first() is None or pair.status() not in MATCHED:
            raise SpacingError(f"storage node {node.name} ({node.copy}) has no matching layout net")
        # An ambiguous pairing is one guess among symmetric nets, and a guess
        # could place the node on the wrong copy's diffusion.
        if pair.status() == db.NetlistCrossReference.MatchWithWarning:
            raise SpacingError(f"storage node {node.name} ({node.copy}) was matched ambiguously to "
                               f"layout net {_name(pair.first())}, so label that net in the layout")
        nets[node] = pair.first()
    return nets


def _nearest(point: tuple, start: tuple, end: tuple) -> tuple:
    """Exact squared distance from a point to a segment, and the segment's nearest point"""
    dx, dy = end[0] - start[0], end[1] - start[1]
    along = (point[0] - start[0]) * dx + (point[1] - start[1]) * dy
    span = dx * dx + dy * dy
    if along <= 0 or span == 0:
        nearest = (Fraction(start[0]), Fraction(start[1]))
    elif along >= span:
        nearest = (Fraction(end[0]), Fraction(end[1]))
    else:
        nearest = (start[0] + Fraction(along * dx, span), start[1] + Fraction(along * dy, span))
    return (nearest[0] - point[0]) ** 2 + (nearest[1] - point[1]) ** 2, nearest


def closest(first: list[db.Polygon], second: list[db.Polygon]) -> tuple:
    """Least squared distance between two sets of disjoint polygons, in database units,
    with a point of each; among equal distances the smallest points are taken, so that
    the answer does not depend on the order of the shapes"""
    def outline(polygons):
        vertices, edges = [], []
        for polygon in polygons:
            for edge in polygon.each_edge():
                start, end = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
                vertices.append(start)
                edges.append((start, end))
        return vertices, edges

    vertices_first, edges_first = outline(first)
    vertices_second, edges_second = outline(second)
    candidates = []
    for vertex in vertices_first:
        for start, end in edges_second:
            squared, nearest = _nearest(vertex, start, end)
            candidates.append((squared, (Fraction(vertex[0]), Fraction(vertex[1])), nearest))
    for vertex in vertices_second:
        for start, end in edges_first:
            squared, nearest = _nearest(vertex, start, end)
            candidates.append((squared, nearest, (Fraction(vertex[0]), Fraction(vertex[1]))))
    return min(candidates)


def check(cell: str, gds: Path, schematic: Path, storage: Path, limit: Fraction, emit=print) -> list[Measure]:
    """Measure every pair of storage nodes of different copies; returns the violations"""
    nodes = read_storage(storage)
    layout = read_layout(gds, cell)
    reference = read_schematic(schematic, cell)
    dbu = Fraction(layout.dbu).limit_denominator(10**9)

    # extract and map the nodes
    lvs, layers = extract(layout, gds)
    top = lvs.netlist().top_circuit()
    device_count, net_count = len(list(top.each_device())), len(list(top.each_net()))
    emit(f"{cell}: extracted {device_count} devices and {net_count} nets from {gds}")
    compare(lvs, reference, gds, schematic)
    emit(f"{cell}: layout matches {schematic}")
    nets = layout_nets(lvs, reference, cell, nodes, schematic)

    # collect each node's diffusion
    diffusion = {}
    for node, net in nets.items():
        region = db.Region()
        for name in DIFFUSION:
            region += lvs.shapes_of_net(net, layers[name], True)
        if region.is_empty():
            raise SpacingError(f"storage node {node.name} ({node.copy}) has no source/drain diffusion in {gds}")
        diffusion[node] = list(region.merged().each())

    # measure pairs of different copies
    ordered = sorted(nodes, key=lambda node: node.name)
    pairs = [(first, second) for index, first in enumerate(ordered) for second in ordered[index + 1:]
             if first.copy != second.copy]
    copies = len({node.copy for node in nodes})
    emit(f"{cell}: measuring {_count(len(pairs), 'pair')} of {len(nodes)} storage nodes in {copies} copies")
    measures = []
    for first, second in pairs:
        squared, near_first, near_second = closest(diffusion[first], diffusion[second])
        measures.append(Measure(first, second, squared * dbu**2,
                                tuple(value * dbu for value in near_first),
                                tuple(value * dbu for value in near_second)))
    measures.sort(key=lambda measure: measure.key)

    violations = [measure for measure in measures if measure.squared < limit**2]
    for measure in violations:
        emit(measure.line())
    least = measures[0]
    emit(f"{cell}: {_count(len(measures), 'pair')} measured, least {length(least.squared)} um between "
         f"{least.first.name} and {least.second.name}, {_count(len(violations), 'violation')}, "
         f"limit {length(limit**2)} um")
    return violations


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="check that storage nodes of different copies are far enough apart")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default: build/gds/CELL.gds")
    parser.add_argument("--schematic", type=Path, help="default: cells/CELL.cdl")
    parser.add_argument("--storage", type=Path, help="default: cells/CELL.storage")
    parser.add_argument("--out", type=Path, help="also write the report to this file")
    args = parser.parse_args(argv)

    lines = []

    def emit(line):
        print(line, flush=True)
        lines.append(line)

    try:
        violations = check(args.cell,
                           args.gds or Path(f"build/gds/{args.cell}.gds"),
                           args.schematic or Path(f"cells/{args.cell}.cdl"),
                           args.storage or Path(f"cells/{args.cell}.storage"),
                           read_limit(), emit)
        status = 1 if violations else 0
    except SpacingError as error:
        message = f"error: {error}"
        print(message, file=sys.stderr)
        lines.append(message)
        status = 2

    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text("\n".join(lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
