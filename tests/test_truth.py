"""Logic of a layout from its own extraction"""

import os
from pathlib import Path

import klayout.db as db
import pytest

from diffvoter.characterise import truth
from diffvoter.characterise.truth import TruthError

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
VDD = 1.2


@pytest.mark.parametrize("level, expected, matched", [
    (0.9 * VDD, 1, True),           # at the limit
    (0.8999 * VDD, 1, False),       # just under it
    (1.34, 1, True),                # a floating output coupled over VDD
    (0.1 * VDD, 0, True),
    (0.1001 * VDD, 0, False),
    (-0.05, 0, True),
])
def test_matches(level, expected, matched):
    print(f"judging {level:.4f} V against {expected}")
    assert truth.matches(level, expected, VDD) is matched


@pytest.mark.parametrize("count", [1, 2, 4, 8])
def test_sequence_holds_every_pair_once(count):
    order = truth.pairs_sequence(count)
    print(f"{count} vectors: a sequence of {len(order)}")
    pairs = list(zip(order, order[1:]))
    assert len(pairs) == count * count
    assert sorted(pairs) == [(first, second) for first in range(count) for second in range(count)]


def test_sequence_of_nothing_fails():
    with pytest.raises(TruthError, match="no vector"):
        truth.pairs_sequence(0)


def test_missing_layout_fails(tmp_path):
    print("extracting a layout that is not there")
    with pytest.raises(TruthError, match="no layout"):
        truth.extract(tmp_path / "absent.gds", "dv_inv_1", tmp_path, PDK_ROOT)


def test_layout_of_another_cell_fails(tmp_path):
    print("extracting dv_maj3_1 from the GDS of dv_inv_1")
    gds = GDS / "dv_inv_1.gds"
    assert gds.is_file(), f"{gds} is missing: run make cells"
    with pytest.raises(TruthError, match="dv_maj3_1"):
        truth.extract(gds, "dv_maj3_1", tmp_path, PDK_ROOT)


def test_flip_flop_refused(tmp_path):
    print("asking for the truth table of the flip-flop")
    with pytest.raises(TruthError, match="only combinational and precharged cells"):
        truth.check("dv_tmrdff_1", GDS / "dv_tmrdff_1.gds", tmp_path, PDK_ROOT)


def test_inverter_does_what_it_says(tmp_path):
    gds = GDS / "dv_inv_1.gds"
    assert gds.is_file(), f"{gds} is missing: run make cells"
    print("simulating both vectors of dv_inv_1 on its own extraction")
    assert truth.check("dv_inv_1", gds, tmp_path, PDK_ROOT) == []


def test_exchanged_labels_are_found(tmp_path):
    print("exchanging the A and Y labels of dv_inv_1")
    layout = db.Layout()
    layout.read(str(GDS / "dv_inv_1.gds"))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string in ("A", "Y"):
                text = shape.text
                text.string = "Y" if text.string == "A" else "A"
                shape.text = text
    swapped = tmp_path / "dv_inv_1.gds"
    layout.write(str(swapped))
    mismatches = truth.check("dv_inv_1", swapped, tmp_path / "run", PDK_ROOT)
    print("\n".join(f"  {line}" for line in mismatches))
    assert mismatches


def test_command_line_fails_on_a_difference(tmp_path, capsys):
    print("running the command on a layout folder without dv_inv_1")
    assert truth.main(["dv_inv_1", "--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no layout" in capsys.readouterr().err
