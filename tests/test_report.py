"""Run-time profile report"""

import json
from pathlib import Path

import pytest

from diffvoter import document
from diffvoter.characterise import report
from diffvoter.characterise.report import ReportError

CASES = Path(__file__).resolve().parent / "cases/report"
FILES = ["inv_typ.json", "inv_slow.json", "ff_typ.json", "ff_slow.json"]


@pytest.mark.parametrize("order", [FILES, FILES[::-1]])
def test_slowest_cell_first_in_either_order(order):
    print(f"reporting {order}")
    lines = report.table(report.read([CASES / name for name in order]), "a test run")
    cells = [line.split("- ")[1] for line in lines if line.startswith("   * - dv_")]
    assert cells[0] == "dv_tmrdff_1" and cells[-1] == "dv_inv_1"
    assert lines[0].startswith(".. list-table::") and "a test run" in lines[0]


def test_parts_and_totals():
    print("reading the parts of the inverter at both corners")
    lines = report.table(report.read([CASES / name for name in FILES]), "a test run")
    text = "\n".join(lines)
    assert "   * - dv_inv_1\n     - grid\n     - 41, 3 s\n     - 41, 3 s" in text
    assert "   * - dv_inv_1\n     - total\n     - 61, 5 s\n     - 59, 5 s" in text
    # a part run at one corner only shows zero at the other
    assert "   * - dv_tmrdff_1\n     - hold\n     - 0, 0 s\n     - 61, 41 s" in text


def test_missing_corner_fails():
    print("reporting the flip-flop at one corner only")
    with pytest.raises(ReportError, match="no profile of dv_tmrdff_1 slow_1p08V_125C"):
        report.table(report.read([CASES / name for name in FILES[:3]]), "a test run")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("profile"), "no profile"),
    (lambda data: data["profile"]["grid"].pop("cpu_s"), "garbled profile entry 'grid'"),
    (lambda data: data.update(runs=data["runs"] + 1), "the profile counts 61 transients, the run 62"),
])
def test_garbled_result_fails(tmp_path, change, message):
    print(f"reading a result that should fail with {message!r}")
    data = json.loads((CASES / "inv_typ.json").read_text())
    change(data)
    path = tmp_path / "result.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=message):
        report.read([path])


def test_missing_file_and_block_fail(tmp_path):
    print("reading a missing result and a document with no profile block")
    with pytest.raises(ReportError, match="no profile"):
        report.read([tmp_path / "absent.json"])
    with pytest.raises(document.DocumentError, match="no markers for blocks profile"):
        document.replace("no block here\n", report.GENERATOR, report.SOURCE, {report.BLOCK: []}, "doc.rst")


def document_block(body):
    return document.block(report.BLOCK, report.GENERATOR, report.SOURCE, body)


def test_document_block_replaced(tmp_path):
    print("rewriting the profile block of a document")
    stale = document_block(["stale lines"])
    path = tmp_path / "doc.rst"
    path.write_text("Title\n\n" + "\n".join(stale) + "\n\nAfter\n")
    status = report.main([str(CASES / name) for name in FILES] + ["--run", "a test run", "--document", str(path)])
    text = path.read_text()
    assert status == 0
    assert "stale lines" not in text and text.startswith("Title\n\n") and text.endswith("\n\nAfter\n")


def test_other_generators_block_left_alone(tmp_path):
    print("rewriting the profile block of a document that also holds a Liberty figure block")
    figures = document.block("tmrdff", "diffvoter.figures", "the committed Liberty files", ["kept as it is"])
    path = tmp_path / "doc.rst"
    path.write_text("\n".join(figures + [""] + document_block(["stale lines"])) + "\n")
    assert report.main([str(CASES / name) for name in FILES] + ["--run", "a test run", "--document", str(path)]) == 0
    text = path.read_text()
    assert "kept as it is" in text and "stale lines" not in text
