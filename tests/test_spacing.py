"""Storage-node spacing check"""

from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from diffvoter.rules import spacing

CASES = Path(__file__).resolve().parent / "cases/spacing"

# drawn layers and the test transistor, in nm
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, METAL2_TEXT, PSD = \
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (10, 25), (14, 0)
SIDE = 600           # source/drain length on each side of the gate
GATE = 130
BODY = 2 * SIDE + GATE
WIDTH = 500
TRACK_PITCH = 800


class Sketch:
    """NMOS transistors with their own diffusion, each terminal strapped in
    Metal1 up to the Metal2 track of its net, and one ptap on VSS"""

    def __init__(self, name: str):
        self.name = name
        self.transistors = []

    def transistor(self, x: int, y: int, left: str, gate: str, right: str):
        self.transistors.append((x, y, left, gate, right))
        return self

    def write(self, folder: Path, labels=None) -> Path:
        print(f"drawing {self.name} with {len(self.transistors)} transistors")
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)

        def box(layer, left, bottom, right, top):
            cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

        # transistors and their contacts
        contacts = []
        for x, y, left, gate, right in self.transistors:
            box(ACTIV, x, y, x + BODY, y + WIDTH)
            box(GATPOLY, x + SIDE, y - 180, x + SIDE + GATE, y + 1000)
            box(GATPOLY, x + SIDE - 85, y + 700, x + SIDE + GATE + 85, y + 1000)
            contacts += [(x + SIDE // 2, y + WIDTH // 2, left),
                         (x + SIDE + GATE // 2, y + 850, gate),
                         (x + BODY - SIDE // 2, y + WIDTH // 2, right)]

        # ptap on VSS, left of the row
        tap_x = min(x for x, *_ in self.transistors) - 1500
        box(ACTIV, tap_x, 0, tap_x + WIDTH, WIDTH)
        box(PSD, tap_x - 100, -100, tap_x + WIDTH + 100, WIDTH + 100)
        contacts.append((tap_x + WIDTH // 2, WIDTH // 2, "VSS"))

        # one Metal2 track for each net, above everything
        nets = sorted({net for *_, net in contacts})
        first_track = max(y for _, y, *_ in self.transistors) + 1500
        left_edge = tap_x - 300
        right_edge = max(x for x, *_ in self.transistors) + BODY + 300
        tracks = {net: first_track + index * TRACK_PITCH for index, net in enumerate(nets)}
        for net, bottom in tracks.items():
            box(METAL2, left_edge, bottom, right_edge, bottom + 300)
            if labels is None or net in labels:
                text = db.Text(net, db.Trans(db.Point(left_edge + 150, bottom + 150)))
                cell.shapes(layout.layer(*METAL2_TEXT)).insert(text)

        # contacts strapped up to their tracks
        for x, y, net in contacts:
            track = tracks[net]
            box(CONT, x - 80, y - 80, x + 80, y + 80)
            box(METAL1, x - 100, y - 100, x + 100, track + 300)
            box(VIA1, x - 80, track + 70, x + 80, track + 230)

        path = folder / f"{self.name}.gds"
        layout.write(str(path))
        return path


def pair(gap: int, rise: int = 0) -> Sketch:
    """Q1 and Q2 facing each other across the gap, Q2 raised by rise above Q1's top edge"""
    sketch = Sketch("dv_pair").transistor(0, 0, "VSS", "A", "Q1")
    if rise:
        return sketch.transistor(BODY + gap, WIDTH + rise, "Q2", "A", "VSS")
    return sketch.transistor(BODY + gap, 0, "Q2", "A", "VSS")


def run(capsys, cell, gds, storage, schematic=None, out=None):
    arguments = [cell, "--gds", str(gds), "--storage", str(CASES / storage),
                 "--schematic", str(schematic or CASES / f"{cell}.cdl")]
    if out:
        arguments += ["--out", str(out)]
    status = spacing.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def report(text: str) -> list[str]:
    """The violation and summary lines, which name no file"""
    return [line for line in text.splitlines() if line.startswith("violation") or "measured" in line]


# limit

def test_limit_read_from_document():
    assert spacing.read_limit() == Fraction(2)


@pytest.mark.parametrize("field, message", [
    ("", "no ':Minimum spacing:' field"),
    (":Minimum spacing: two um", "is 'two um'"),
    (":Minimum spacing: 2.0", "is '2.0'"),
    (":Minimum spacing: 0.0 um", "positive length"),
    (":Minimum spacing: 2.0 um\n\n:Minimum spacing: 2.5 um", "2 ':Minimum spacing:' fields"),
], ids=["missing", "word", "no unit", "zero", "twice"])
def test_bad_limit_fails(tmp_path, field, message):
    text = spacing.DOCUMENT.read_text()
    assert ":Minimum spacing: 2.0 um\n" in text
    document = tmp_path / "spacing.rst"
    document.write_text(text.replace(":Minimum spacing: 2.0 um", field))
    with pytest.raises(spacing.SpacingError, match=message):
        spacing.read_limit(document)


def test_missing_document_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="cannot read the rule"):
        spacing.read_limit(tmp_path / "spacing.rst")


# distance against the limit

@pytest.mark.parametrize("gap, rise, status, distance", [
    (1995, 0, 1, "1.995"),
    (2000, 0, 0, "2.000"),
    (1195, 1600, 1, "1.997"),
    (1200, 1600, 0, "2.000"),
], ids=["1.995 side", "2.000 side", "1.997 corner", "2.000 corner"])
def test_limit_edge(tmp_path, capsys, gap, rise, status, distance):
    gds = pair(gap, rise).write(tmp_path)
    code, out, err = run(capsys, "dv_pair", gds, "pair.storage")
    assert code == status, out + err
    assert f"1 pair measured, least {distance} um between Q1 and Q2" in out
    assert ("violation Q1 (copy_1) to Q2 (copy_2): " + distance in out) == (status == 1)
    assert "limit 2.000 um" in out


def test_closest_points_reported(tmp_path, capsys):
    gds = pair(1995).write(tmp_path)
    _, out, _ = run(capsys, "dv_pair", gds, "pair.storage")
    assert "closest points (1.330, 0.000) and (3.325, 0.000)" in out


def test_two_violations_in_either_order(tmp_path, capsys):
    rows = [(0, "VSS", "Q1"), (BODY + 1500, "Q2", "VSS"),
            (10000, "VSS", "Q3"), (10000 + BODY + 1000, "Q4", "VSS")]
    reports = []
    for order in (rows, rows[::-1]):
        sketch = Sketch("dv_quad")
        for x, left, right in order:
            sketch.transistor(x, 0, left, "A", right)
        folder = tmp_path / f"drawn_{len(reports)}"
        folder.mkdir()
        code, out, err = run(capsys, "dv_quad", sketch.write(folder), "quad.storage", out=folder / "report.txt")
        assert code == 1, out + err
        assert out.endswith((folder / "report.txt").read_text())
        reports.append(report(out))
    assert reports[0] == reports[1]
    assert reports[0][0].startswith("violation Q3 (copy_1) to Q4 (copy_2): 1.000 um")
    assert reports[0][1].startswith("violation Q1 (copy_1) to Q2 (copy_2): 1.500 um")
    assert reports[0][2].startswith("dv_quad: 4 pairs measured, least 1.000 um between Q3 and Q4, 2 violations")


def test_same_copy_never_reported(tmp_path, capsys):
    sketch = Sketch("dv_quad")
    for x, left, right in ((0, "VSS", "Q1"), (BODY + 200, "Q2", "VSS"),
                           (10000, "VSS", "Q3"), (10000 + BODY + 200, "Q4", "VSS")):
        sketch.transistor(x, 0, left, "A", right)
    code, out, err = run(capsys, "dv_quad", sketch.write(tmp_path), "quad_same_copy.storage")
    assert code == 0, out + err
    assert not any(line.startswith("violation") for line in out.splitlines())
    assert "4 pairs measured, least 8.600 um between Q2 and Q3, 0 violations" in out


# extraction and mapping

def test_gate_apart_from_diffusion(tmp_path):
    gds = pair(2000).write(tmp_path)
    lvs, _ = spacing.extract(spacing.read_layout(gds, "dv_pair"), gds)
    devices = list(lvs.netlist().top_circuit().each_device())
    assert len(devices) == 2
    for device in devices:
        nets = {terminal: device.net_for_terminal(terminal).expanded_name() for terminal in ("S", "G", "D", "B")}
        assert nets["G"] == "A" and nets["B"] == "VSS"
        assert {nets["S"], nets["D"]} in ({"VSS", "Q1"}, {"VSS", "Q2"})


def test_gate_without_two_diffusions_fails(tmp_path, capsys):
    gds = pair(2000).write(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*GATPOLY)).insert(db.Box(BODY - 130, -180, BODY + 70, WIDTH + 180))
    layout.write(str(gds))
    code, _, err = run(capsys, "dv_pair", gds, "pair.storage")
    assert code == 2
    assert "extraction failed" in err and "gate shape ignored" in err


def test_layout_not_matching_schematic_fails(tmp_path, capsys):
    gds = pair(2000).write(tmp_path)
    code, _, err = run(capsys, "dv_pair", gds, "pair.storage", schematic=CASES / "dv_pair_extra.cdl")
    assert code == 2
    assert "does not match its schematic" in err and "dv_pair_extra.cdl" in err


def test_ambiguous_node_fails(tmp_path, capsys):
    sketch = (Sketch("dv_sym").transistor(0, 0, "VSS", "A", "x1").transistor(3000, 0, "x2", "A", "VSS")
              .transistor(6000, 0, "VSS", "x1", "Y").transistor(9000, 0, "Y", "x2", "VSS"))
    gds = sketch.write(tmp_path, labels={"A", "Y", "VSS"})
    code, _, err = run(capsys, "dv_sym", gds, "sym.storage")
    assert code == 2
    assert "matched ambiguously" in err


@pytest.mark.parametrize("storage, message", [
    ("unknown_node.storage", "storage node Q9 (copy_2) is not a net of dv_pair"),
    ("gate_node.storage", "storage node A (copy_2) has no source/drain diffusion"),
    ("missing.storage", "missing.storage: no such storage file"),
])
def test_bad_node_fails(tmp_path, capsys, storage, message):
    gds = pair(2000).write(tmp_path)
    code, _, err = run(capsys, "dv_pair", gds, storage)
    assert code == 2
    assert message in err


def test_missing_gds_fails(tmp_path, capsys):
    code, _, err = run(capsys, "dv_pair", tmp_path / "dv_pair.gds", "pair.storage")
    assert code == 2
    assert "dv_pair.gds: no such GDS file" in err


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "dv_pair.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled, not a stream file" * 4)
    code, _, err = run(capsys, "dv_pair", gds, "pair.storage", out=tmp_path / "report.txt")
    assert code == 2
    assert "dv_pair.gds: not a readable GDS file" in err
    assert "not a readable GDS file" in (tmp_path / "report.txt").read_text()


def test_other_top_cell_fails(tmp_path, capsys):
    gds = pair(2000).write(tmp_path)
    code, _, err = run(capsys, "dv_quad", gds, "quad.storage")
    assert code == 2
    assert "the top cell is dv_pair, expected dv_quad" in err


@pytest.mark.parametrize("schematic, message", [
    ("missing.cdl", "missing.cdl: no such schematic"),
    ("garbled.cdl", "garbled.cdl: not a readable SPICE netlist"),
    ("dv_quad.cdl", "dv_quad.cdl: no subcircuit dv_pair"),
])
def test_bad_schematic_fails(tmp_path, capsys, schematic, message):
    gds = pair(2000).write(tmp_path)
    code, _, err = run(capsys, "dv_pair", gds, "pair.storage", schematic=CASES / schematic)
    assert code == 2
    assert message in err


# storage file

def test_storage_of_the_flip_flop():
    nodes = spacing.read_storage(Path(__file__).resolve().parents[1] / "cells/dv_tmrdff_1.storage")
    assert {node.copy for node in nodes} == {"copy_1", "copy_2", "copy_3"}
    assert len({node.name for node in nodes}) == len(nodes)


@pytest.mark.parametrize("storage, message", [
    ("unknown_key.storage", "copy copy_1 has the unknown key\\(s\\) latch"),
    ("empty_copy.storage", "copy copy_2 lists no node"),
    ("one_copy.storage", "1 copy listed, expected two or more"),
    ("twice.storage", "node q1 is listed twice, in copy_1.master and copy_2.reset"),
    ("not_names.storage", "copy_2.master is not a list of net names"),
    ("not_a_table.storage", "'limit' is not a table of a copy"),
    ("garbled.storage", "not a TOML storage file"),
])
def test_bad_storage_fails(storage, message):
    with pytest.raises(spacing.SpacingError, match=message):
        spacing.read_storage(CASES / storage)
