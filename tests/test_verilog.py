"""Verilog models against Liberty"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from diffvoter import library, liberty, verilog
from diffvoter.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib/diffvoter_typ_1p20V_25C.lib"
CLAIM = re.compile(r"//\s*(\w+)\[(\d+)\]\[(\d+)\]\s+(\w+)\[(\d+)\]\[(\d+)\]\s*\n"
                   r"\s*(?:if\s*\((.+?)\)\s+)?\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^,]+),\s*([^)]+)\);")


# a flip-flop's clock and clear paths, paired constraints and pulse widths
EDGE_CLAIM = re.compile(r"//\s*cell_rise\[(\d+)\]\[(\d+)\]\s+cell_fall\[(\d+)\]\[(\d+)\]\s*\n"
                        r"\s*\((posedge|negedge)\s+(\w+)\s*=>\s*\((\w+)\s*:\s*\w+\)\)\s*=\s*\(([^,]+),\s*([^)]+)\);")
CLEAR_CLAIM = re.compile(r"//\s*cell_fall\[(\d+)\]\[(\d+)\]\s*\n"
                         r"\s*\((?:posedge|negedge)\s+(\w+)\s*=>\s*\((\w+)\s*\+:\s*1'b0\)\)\s*=\s*([^;]+);")
CHECK_CLAIM = re.compile(r"//\s*(\w+)\s+(\w+)\[(\d+)\]\[(\d+)\]\s+(\w+)\s+(\w+)\[(\d+)\]\[(\d+)\]\s*\n"
                         r"\s*\$(setuphold|recrem)\((posedge|negedge)\s+(\w+),\s*(posedge|negedge)\s+(\w+),"
                         r"\s*([^,]+),\s*([^)]+)\);")
WIDTH_CLAIM = re.compile(r"//\s*min_pulse_width\s+(\w+)\[(\d+)\]\s*\n"
                         r"\s*\$width\((posedge|negedge)\s+(\w+),\s*([^)]+)\);")
GROUP_EDGE = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


def near(value: str, expected: float) -> bool:
    return abs(float(value) - expected) <= 1e-6 * max(1.0, abs(expected))


def timing_of(cell: liberty.Group, pin: str, related: str, timing_type: str) -> liberty.Group | None:
    found = [timing for timing in cell.child("pin", pin).children("timing")
             if timing.attributes["related_pin"] == related and timing.attributes["timing_type"] == timing_type]
    return found[0] if len(found) == 1 else None


def flip_flop_problems(text: str, cell: liberty.Group) -> list[str]:
    """Each clock and clear path, constraint and pulse width against the Liberty entry its comment names"""
    module = cell.names[0]
    problems = []
    paths = EDGE_CLAIM.findall(text) + CLEAR_CLAIM.findall(text)
    if text.count("=>") != len(paths):
        problems.append(f"{module}: {text.count('=>')} paths, {len(paths)} with a readable claim")
    checks = CHECK_CLAIM.findall(text) + WIDTH_CLAIM.findall(text)
    if text.count("$") != len(checks):
        problems.append(f"{module}: {text.count('$')} timing checks, {len(checks)} with a readable claim")
    for rise_row, rise_column, fall_row, fall_column, edge, related, output, rise, fall in EDGE_CLAIM.findall(text):
        timing = timing_of(cell, output, related, "rising_edge" if edge == "posedge" else "falling_edge")
        if timing is None:
            problems.append(f"{module} {edge} {related}=>{output}: no single Liberty arc")
            continue
        for kind, row, column, value in (("cell_rise", rise_row, rise_column, rise),
                                         ("cell_fall", fall_row, fall_column, fall)):
            expected = liberty.values(timing.child(kind))[int(row)][int(column)]
            if not near(value, expected):
                problems.append(f"{module} {related}=>{output}: {value} is not {kind}[{row}][{column}] = {expected}")
    for row, column, related, output, value in CLEAR_CLAIM.findall(text):
        timing = timing_of(cell, output, related, "clear")
        expected = timing and liberty.values(timing.child("cell_fall"))[int(row)][int(column)]
        if timing is None or not near(value, expected):
            problems.append(f"{module} {related}=>{output}: {value} is not the clear's cell_fall[{row}][{column}]")
    for (first_kind, first_group, first_row, first_column, second_kind, second_group, second_row, second_column,
         task, first_edge, first_pin, second_edge, second_pin, first_value, second_value) in CHECK_CLAIM.findall(text):
        # $setuphold names the clock first, $recrem the clear's release
        (clock_edge, clock), (edge, pin) = (((first_edge, first_pin), (second_edge, second_pin)) if task == "setuphold"
                                           else ((second_edge, second_pin), (first_edge, first_pin)))
        for kind, group, row, column, value in ((first_kind, first_group, first_row, first_column, first_value),
                                                (second_kind, second_group, second_row, second_column, second_value)):
            timing = timing_of(cell, pin, clock, kind)
            where = f"{module} ${task} {pin} {kind} {group}[{row}][{column}]"
            if timing is None or GROUP_EDGE.get(group) != edge or not kind.endswith(
                    "_rising" if clock_edge == "posedge" else "_falling"):
                problems.append(f"{where}: no such entry for {edge} {pin} against {clock_edge} {clock}")
                continue
            expected = liberty.values(timing.child(group))[int(row)][int(column)]
            if not near(value, expected):
                problems.append(f"{where}: {value} is not {expected}")
        if (task, first_kind.split("_")[0], second_kind.split("_")[0]) not in (("setuphold", "setup", "hold"),
                                                                               ("recrem", "recovery", "removal")):
            problems.append(f"{module} ${task}: claims {first_kind} and {second_kind}")
    for group, column, edge, pin, value in WIDTH_CLAIM.findall(text):
        timing = timing_of(cell, pin, pin, "min_pulse_width")
        if timing is None or GROUP_EDGE.get(group) != edge or not timing.children(group):
            problems.append(f"{module} $width {edge} {pin}: no {group}")
            continue
        expected = liberty.values(timing.child(group))[0][int(column)]
        if not near(value, expected):
            problems.append(f"{module} $width {edge} {pin}: {value} is not {group}[{column}] = {expected}")
    return problems


def specify_problems(text: str, top: liberty.Group) -> list[str]:
    """Each specify delay against the Liberty entry its comment names"""
    module = re.search(r"module\s+(\w+)", text).group(1)
    cell = top.child("cell", module)
    if cell.children("ff"):
        return flip_flop_problems(text, cell)
    problems = []
    claims = CLAIM.findall(text)
    if text.count("=>") != len(claims):
        problems.append(f"{module}: {text.count('=>')} paths, {len(claims)} with a readable claim")
    for (rise_kind, rise_row, rise_column, fall_kind, fall_row, fall_column, condition, related, output,
         rise, fall) in claims:
        if (rise_kind, fall_kind) != ("cell_rise", "cell_fall"):
            problems.append(f"{module} {related}=>{output}: claims {rise_kind}, {fall_kind}")
            continue
        timing = [timing for timing in cell.child("pin", output).children("timing")
                  if timing.attributes["related_pin"] == related]
        if len(timing) != 1:
            problems.append(f"{module} {related}=>{output}: no single Liberty arc")
            continue
        when = timing[0].attributes.get("when")
        if (verilog.expression(when) if when else "") != condition:
            problems.append(f"{module} {related}=>{output}: condition {condition!r} is not Liberty's when {when!r}")
        for kind, row, column, value in ((rise_kind, rise_row, rise_column, rise),
                                         (fall_kind, fall_row, fall_column, fall)):
            expected = liberty.values(timing[0].child(kind))[int(row)][int(column)]
            if abs(float(value) - expected) > 1e-6 * max(1.0, abs(expected)):
                problems.append(f"{module} {related}=>{output}: {value} is not {kind}[{row}][{column}] = {expected}")
    return problems


@pytest.fixture(scope="module")
def typical():
    return liberty.read(TYPICAL)


@pytest.mark.parametrize("name", [cell.name for cell in library.CELLS if cell.logic])
def test_committed_delays_are_liberty_entries(name, typical):
    print(f"holding verilog/{name}.v to {TYPICAL.name}")
    text = (ROOT / f"verilog/{name}.v").read_text()
    assert text.startswith(f"// {name}: generated by diffvoter/verilog.py")
    assert specify_problems(text, typical) == []


def test_swapped_rise_and_fall_caught(typical):
    print("swapping the rise and fall delays of dv_inv_1")
    text = (ROOT / "verilog/dv_inv_1.v").read_text()
    swapped = re.sub(r"=\s*\(([^,]+),\s*([^)]+)\);", r"= (\2, \1);", text)
    assert swapped != text
    assert any("is not cell_rise" in problem for problem in specify_problems(swapped, typical))


def test_wrong_table_caught(typical):
    print("pointing dv_maj3_1's A=>Y delays at the B=>Y arc")
    text = (ROOT / "verilog/dv_maj3_1.v").read_text()
    moved = text.replace("(A => Y)", "(B => Q)").replace("(B => Y)", "(A => Y)").replace("(B => Q)", "(B => Y)")
    assert moved != text
    assert specify_problems(moved, typical) != []


def test_wrong_entry_caught(typical):
    print("claiming another table point")
    text = (ROOT / "verilog/dv_inv_1.v").read_text()
    moved = re.sub(r"cell_rise\[(\d+)\]\[(\d+)\]", lambda match: f"cell_rise[{match.group(1)}][0]", text)
    assert any("is not cell_rise" in problem for problem in specify_problems(moved, typical))


def test_wrong_condition_caught(typical):
    print("exchanging the conditions of dv_ldcml_ug_1's two CLK paths")
    text = (ROOT / "verilog/dv_ldcml_ug_1.v").read_text()
    swapped = text.replace("if (~(A & B))", "if (Q)").replace("if (A & B)", "if (~(A & B))").replace("if (Q)", "if (A & B)")
    assert swapped != text
    assert any("is not Liberty's when" in problem for problem in specify_problems(swapped, typical))


@pytest.mark.parametrize("function, expected", [
    ("!A", "~A"),
    ("(A & B) | (B & C) | (A & C)", "(A & B) | (B & C) | (A & C)"),
    ("1", "1'b1"),
    ("0", "1'b0"),
])
def test_expression(function, expected):
    assert verilog.expression(function) == expected


def test_expression_refused():
    with pytest.raises(LibertyError, match="cannot be written"):
        verilog.expression("A + B'")


def test_point_not_in_table(typical):
    print("asking for a delay between index points")
    cell = typical.child("cell", "dv_inv_1")
    with pytest.raises(LibertyError, match="no point at slew 0.1 ns"):
        verilog.module(cell, "typ_1p20V_25C", 0.1, 0.04)


# Flip-flop model

FLIP_FLOP = ROOT / "tests/cases/liberty/dv_tmrdff_1.json"

FLIP_FLOP_BENCH = """
`timescale 1ns/1ps
module bench;
  reg d, clk, reset_b;
  wire q;
  dv_tmrdff_1 dut (.D(d), .CLK(clk), .RESET_B(reset_b), .Q(q));
  initial begin
    d = 1; clk = 0; reset_b = 0;
    #5 $display("reset %b", q);
    reset_b = 1;
    #5 clk = 1;
    #5 $display("capture %b", q);
    clk = 0; d = 0;
    #5 $display("hold %b", q);
    clk = 1;
    #5 $display("capture %b", q);
    clk = 0; d = 1;
    #5 clk = 1;
    #5 reset_b = 0;
    #1 $display("clear %b", q);
    clk = 0;
    #5 clk = 1;
    #5 $display("clock in reset %b", q);
  end
endmodule
"""


@pytest.fixture(scope="module")
def flip_flop_library():
    return liberty.parse(liberty.write([json.loads(FLIP_FLOP.read_text())]))


@pytest.fixture(scope="module")
def flip_flop_model(flip_flop_library):
    return verilog.module(flip_flop_library.child("cell", "dv_tmrdff_1"), "typ_1p20V_25C", 0.2, 0.04)


def test_flip_flop_specify_is_liberty(flip_flop_library, flip_flop_model):
    print("holding the flip-flop's specify block to its Liberty")
    assert "always @(posedge CLK or negedge RESET_B)" in flip_flop_model
    assert flip_flop_model.count("$setuphold") == 2 and flip_flop_model.count("$recrem") == 1
    assert flip_flop_model.count("$width") == 3
    assert specify_problems(flip_flop_model, flip_flop_library) == []


@pytest.mark.parametrize("old, new, words", [
    ("$setuphold(posedge CLK, posedge D, 0.039, 0.076)", "$setuphold(posedge CLK, posedge D, 0.076, 0.039)",
     "is not"),
    ("$setuphold(posedge CLK, posedge D,", "$setuphold(posedge CLK, negedge D,", "no such entry"),
    ("(posedge CLK => (Q : D)) = (0.46, 0.374)", "(posedge CLK => (Q : D)) = (0.374, 0.46)", "is not cell_rise"),
    ("(negedge RESET_B => (Q +: 1'b0)) = 0.333", "(negedge RESET_B => (Q +: 1'b0)) = 0.3", "clear's cell_fall"),
    ("$width(negedge CLK, 0.337)", "$width(negedge CLK, 0.07)", "is not fall_constraint[1]"),
    ("// min_pulse_width fall_constraint[1]\n    $width(negedge RESET_B", "$width(negedge RESET_B", "timing checks"),
])
def test_flip_flop_specify_faults_caught(flip_flop_library, flip_flop_model, old, new, words):
    print(f"replacing {old!r} in the flip-flop model")
    assert old in flip_flop_model
    problems = specify_problems(flip_flop_model.replace(old, new), flip_flop_library)
    print(f"  {problems}")
    assert any(words in problem for problem in problems)


def test_flip_flop_model_runs(tmp_path, flip_flop_model):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on the PATH"
    print("simulating the flip-flop model with iverilog")
    (tmp_path / "dv_tmrdff_1.v").write_text(flip_flop_model)
    (tmp_path / "bench.v").write_text(FLIP_FLOP_BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench"), str(tmp_path / "bench.v"),
                    str(tmp_path / "dv_tmrdff_1.v")], check=True, timeout=60)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], check=True, capture_output=True, text=True,
                           timeout=60).stdout.strip().splitlines()
    print("  " + "; ".join(lines))
    assert lines == ["reset 0", "capture 1", "hold 1", "capture 0", "clear 0", "clock in reset 0"]


@pytest.mark.parametrize("pin, timing_type, message", [
    ("D", "hold_rising", "the setup of posedge D against posedge CLK has no hold"),
    ("RESET_B", "recovery_rising", "the removal of posedge RESET_B against posedge CLK has no recovery"),
])
def test_flip_flop_constraint_without_its_pair(pin, timing_type, message):
    print(f"writing a flip-flop model with no {timing_type} on {pin}")
    cell = liberty.parse(liberty.write([json.loads(FLIP_FLOP.read_text())])).child("cell", "dv_tmrdff_1")
    group = cell.child("pin", pin)
    group.groups = [timing for timing in group.groups if timing.attributes.get("timing_type") != timing_type]
    with pytest.raises(LibertyError, match=message):
        verilog.module(cell, "typ_1p20V_25C", 0.2, 0.04)
