"""Entry-by-entry comparison of Liberty files"""

from pathlib import Path

import pytest

from diffvoter import libcompare
from diffvoter.libcompare import Change

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib/diffvoter_typ_1p20V_25C.lib"


def copy(tmp_path, old, new, name="new.lib"):
    text = TYPICAL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_same_file_has_no_change(capsys):
    print("comparing the typical Liberty with itself")
    assert libcompare.main([str(TYPICAL), str(TYPICAL)]) == 0
    assert "0 of " in capsys.readouterr().out


@pytest.mark.parametrize("change, over", [
    (Change("c", "delay", "e", 0.0500, 0.0521), True),      # 2.1 ps on 50 ps
    (Change("c", "delay", "e", 0.0500, 0.0519), False),     # 1.9 ps
    (Change("c", "constraint", "e", -0.500, -0.5105), True),  # 2.1% of 500 ps
    (Change("c", "constraint", "e", -0.500, -0.5095), False),
    (Change("c", "capacitance", "e", 0.0100, 0.01021), True),
    (Change("c", "capacitance", "e", 0.0100, 0.01019), False),
    (Change("c", "energy", "e", -0.00025, -0.000256), True),  # no floor for energies
])
def test_limits(change, over):
    print(f"judging {change.text()}")
    assert change.over is over


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_in_either_order(order):
    changes = [Change("c", "delay", "small", 0.1, 0.1005), Change("c", "delay", "large", 0.1, 0.1015)]
    changes = [changes[index] for index in order]
    print(f"taking the largest of {[change.entry for change in changes]}")
    assert libcompare.largest(changes)["c", "delay"].entry == "large"


def test_moved_entry_is_named(tmp_path, capsys):
    print("moving the leakage of dv_inv_1 with A low by 10%")
    new = copy(tmp_path, 'when : "!A";\n      value : 37.4812;', 'when : "!A";\n      value : 41.2293;')
    assert libcompare.main([str(TYPICAL), str(new)]) == 1
    out = capsys.readouterr().out
    assert "over: dv_inv_1 leakage leakage_power !A: 37.4812 to 41.2293" in out


def test_index_point_in_one_file_only(tmp_path, capsys):
    print("renaming one index point of a constraint table")
    text = TYPICAL.read_text()
    marker = 'index_1 ("0.02, 0.2, 1.5");\n          index_2 ("0.02, 0.2, 1.5");'
    position = text.index(marker)
    path = tmp_path / "new.lib"
    path.write_text(text[:position] + marker.replace('index_1 ("0.02,', 'index_1 ("0.03,') +
                    text[position + len(marker):])
    assert libcompare.main([str(TYPICAL), str(path)]) == 1
    assert "index point only in the old file" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["truncated", "missing", "not a number"])
def test_garbled_file_fails(tmp_path, capsys, damage):
    print(f"comparing against a {damage} file")
    path = tmp_path / "new.lib"
    if damage == "truncated":
        path.write_text(TYPICAL.read_text()[:5000])
    elif damage == "not a number":
        path = copy(tmp_path, "cell_leakage_power : 57.9978;", "cell_leakage_power : nan;")
    assert libcompare.main([str(TYPICAL), str(path)]) == 2
    assert "libcompare:" in capsys.readouterr().err
