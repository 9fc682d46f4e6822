"""Verilog models from Liberty"""

import argparse
import re
import sys
from pathlib import Path

from diffvoter.liberty import Group, LibertyError, entry, pulse_entry, read

GENERATOR = "diffvoter/verilog.py"


def expression(function: str) -> str:
    """A Liberty function as a Verilog expression"""
    text = function.strip()
    if text in ("1", "0"):
        return f"1'b{text}"
    if re.search(r"[^A-Za-z0-9_!&|^()\s]", text):
        raise LibertyError(f"function {function!r} cannot be written in Verilog")
    return text.replace("!", "~")


def edge_of(function: str, what: str) -> tuple[str, str]:
    """The Verilog edge and pin of a Liberty pin or its negation"""
    match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", function)
    if not match:
        raise LibertyError(f"{what} {function!r} cannot be written in Verilog")
    return ("negedge" if match.group(1) else "posedge"), match.group(2)


# each timing check with its partner, as one Verilog task
PAIRS = {"setup": ("hold", "$setuphold"), "recovery": ("removal", "$recrem")}


def flip_flop(cell: Group) -> list[str]:
    """The state and always block of a cell with one ff group"""
    name = cell.names[0]
    state = cell.child("ff")
    if len(state.names) != 2 or "preset" in state.attributes or "next_state" not in state.attributes:
        raise LibertyError(f"{name}: only an ff group with next_state and no preset can be written in Verilog")
    stored = state.names[0]
    clock_edge, clock = edge_of(state.attributes.get("clocked_on", ""), f"{name} clocked_on")
    data = expression(state.attributes["next_state"])
    events, body = [f"{clock_edge} {clock}"], [f"{stored} <= {data};"]
    if "clear" in state.attributes:
        clear_edge, clear = edge_of(state.attributes["clear"], f"{name} clear")
        events.append(f"{clear_edge} {clear}")
        body = [f"if ({expression(state.attributes['clear'])}) {stored} <= 1'b0;", f"else {stored} <= {data};"]
    return [f"  reg {stored};", "", f"  always @({' or '.join(events)})", *[f"    {line}" for line in body], ""]


def timing_checks(cell: Group, slew: float) -> list[str]:
    """Constraints of each input at data and clock slew both equal to slew,
    paired as the Verilog tasks take them, then the pulse widths at slew"""
    name = cell.names[0]
    limits, widths = {}, []
    for pin in cell.children("pin"):
        if pin.attributes.get("direction") != "input":
            continue
        for timing in pin.children("timing"):
            kind = timing.attributes.get("timing_type", "")
            if kind == "min_pulse_width":
                for group, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if timing.children(group):
                        column, width = pulse_entry(timing.child(group), slew)
                        widths += [f"    // min_pulse_width {group}[{column}]",
                                   f"    $width({edge} {pin.names[0]}, {width:.6g});"]
                continue
            check, _, clock_edge = kind.rpartition("_")
            if clock_edge not in ("rising", "falling"):
                continue
            reference = f"{'posedge' if clock_edge == 'rising' else 'negedge'} {timing.attributes['related_pin']}"
            for group, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if timing.children(group):
                    row, column, value = entry(timing.child(group), slew, slew)
                    limits[check, reference, f"{edge} {pin.names[0]}"] = (f"{kind} {group}[{row}][{column}]", value)

    partners = {first: second for first, (second, _) in PAIRS.items()}
    partners |= {second: first for first, second in partners.items()}
    for check, reference, data in limits:
        if check not in partners:
            raise LibertyError(f"{name}: a {check} check cannot be written in Verilog")
        if (partners[check], reference, data) not in limits:
            raise LibertyError(f"{name}: the {check} of {data} against {reference} has no {partners[check]}")
    lines = []
    for (check, reference, data), (claim, value) in limits.items():
        if check in PAIRS:
            second, task = PAIRS[check]
            other_claim, other = limits[second, reference, data]
            # $recrem takes the clear's release as its reference event
            events = f"{reference}, {data}" if task == "$setuphold" else f"{data}, {reference}"
            lines += [f"    // {claim} {other_claim}", f"    {task}({events}, {value:.6g}, {other:.6g});"]
    return lines + widths


def module(cell: Group, corner: str, slew: float, load: float) -> str:
    name = cell.names[0]
    pins = cell.children("pin")
    inputs = [pin.names[0] for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin.names[0] for pin in pins if pin.attributes.get("direction") == "output"]
    if not outputs:
        raise LibertyError(f"{name} has no output pin")
    lines = [f"// {name}: generated by {GENERATOR} from the {corner} Liberty; do not edit.",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {name} ({', '.join(inputs + outputs)});",
             *[f"  input {pin};" for pin in inputs],
             *[f"  output {pin};" for pin in outputs],
             ""]
    sequential = bool(cell.children("ff"))
    if sequential:
        lines += flip_flop(cell)
    for pin in pins:
        if pin.names[0] in outputs:
            function = pin.attributes.get("function")
            if function is None:
                raise LibertyError(f"{name}/{pin.names[0]} has no function")
            lines.append(f"  assign {pin.names[0]} = {expression(function)};")

    # delays at one table point: (rise, fall) of the output, as Verilog orders them
    paths = []
    for pin in pins:
        if pin.names[0] not in outputs:
            continue
        for timing in pin.children("timing"):
            related = timing.attributes["related_pin"]
            if sequential:
                paths += edge_path(cell, timing, pin.names[0], slew, load)
                continue
            rise = entry(timing.child("cell_rise"), slew, load)
            fall = entry(timing.child("cell_fall"), slew, load)
            condition = timing.attributes.get("when")
            prefix = f"if ({expression(condition)}) " if condition else ""
            paths += [f"    // cell_rise[{rise[0]}][{rise[1]}] cell_fall[{fall[0]}][{fall[1]}]",
                      f"    {prefix}({related} => {pin.names[0]}) = ({rise[2]:.6g}, {fall[2]:.6g});"]
    if sequential:
        paths += timing_checks(cell, slew)
    if paths:
        lines += ["", "  specify",
                  f"    // {corner}, input slew {slew:g} ns, load {load:g} pF", *paths,
                  "  endspecify"]
    return "\n".join(lines + ["endmodule", "`endcelldefine", ""])


def edge_path(cell: Group, timing: Group, output: str, slew: float, load: float) -> list[str]:
    """The clock edge to the output, carrying the next state, or the clear to it"""
    name = cell.names[0]
    state = cell.child("ff")
    kind = timing.attributes.get("timing_type", "")
    related = timing.attributes["related_pin"]
    if kind in ("rising_edge", "falling_edge"):
        rise = entry(timing.child("cell_rise"), slew, load)
        fall = entry(timing.child("cell_fall"), slew, load)
        edge = "posedge" if kind == "rising_edge" else "negedge"
        return [f"    // cell_rise[{rise[0]}][{rise[1]}] cell_fall[{fall[0]}][{fall[1]}]",
                f"    ({edge} {related} => ({output} : {expression(state.attributes['next_state'])})) = "
                f"({rise[2]:.6g}, {fall[2]:.6g});"]
    if kind == "clear":
        edge, pin = edge_of(state.attributes["clear"], f"{name} clear")
        fall = entry(timing.child("cell_fall"), slew, load)
        return [f"    // cell_fall[{fall[0]}][{fall[1]}]",
                f"    ({edge} {pin} => ({output} +: 1'b0)) = {fall[2]:.6g};"]
    raise LibertyError(f"{name}/{output}: a {kind or 'combinational'} arc cannot be written for a flip-flop")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write Verilog models from a Liberty file")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for CELL.v")
    parser.add_argument("--slew", type=float, required=True, help="table point, ns")
    parser.add_argument("--load", type=float, required=True, help="table point, pF")
    args = parser.parse_args(argv)
    try:
        library = read(args.liberty)
        corner = library.names[0].removeprefix("diffvoter_")
        texts = {cell.names[0]: module(cell, corner, args.slew, args.load) for cell in library.children("cell")}
    except (LibertyError, KeyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (args.out / f"{name}.v").write_text(text)
        print(f"wrote {args.out / name}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
