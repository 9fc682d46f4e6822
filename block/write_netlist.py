#!/usr/bin/env python3
"""Block netlist writer"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from diffvoter import library  # noqa: E402

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class BlockError(Exception):
    """The instance list cannot make a netlist."""


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise BlockError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: is not TOML ({error})") from None


def drawn_cell(name):
    try:
        return library.cell(name)
    except KeyError:
        known = ", ".join(cell.name for cell in library.CELLS)
        raise BlockError(f"unknown cell {name} (the library has {known})") from None


def check(block):
    """Return the block's problems, each as one line."""
    problems = []
    module = block.get("module", "")
    if not isinstance(module, str) or not IDENTIFIER.match(module):
        problems.append(f"module name {module!r} is no Verilog identifier")

    # ports
    ports = block.get("ports", {})
    inputs, outputs = list(ports.get("inputs", [])), list(ports.get("outputs", []))
    for port in inputs + outputs:
        if not isinstance(port, str) or not IDENTIFIER.match(port):
            problems.append(f"port {port!r} is no Verilog identifier")
    for port in sorted(set(inputs) & set(outputs)):
        problems.append(f"port {port} is both an input and an output")
    for ports_of_a_kind in (inputs, outputs):
        for port in sorted({port for port in ports_of_a_kind if ports_of_a_kind.count(port) > 1}):
            problems.append(f"port {port} is listed twice")

    # filler cells
    fillers = block.get("filler", {}).get("cells", [])
    for name in fillers:
        try:
            cell = drawn_cell(name)
        except BlockError as error:
            problems.append(f"filler: {error}")
            continue
        if cell.inputs or cell.outputs:
            problems.append(f"filler: {name} has signal pins and cannot fill a gap")

    # instances
    instances = block.get("instance", [])
    if not instances:
        problems.append("the block has no instance")
    drivers, loads, names = {port: ["input port"] for port in inputs}, {port: ["output port"] for port in outputs}, set()
    for index, instance in enumerate(instances, 1):
        name, pins = instance.get("name"), instance.get("pins", {})
        where = f"instance {name}" if name else f"instance number {index}"
        if not isinstance(name, str) or not IDENTIFIER.match(name):
            problems.append(f"{where}: the name is missing or no Verilog identifier")
        elif name in names:
            problems.append(f"{where}: the name is used twice")
        names.add(name)
        try:
            cell = drawn_cell(instance.get("cell", ""))
        except BlockError as error:
            problems.append(f"{where}: {error}")
            continue
        if not isinstance(pins, dict):
            problems.append(f"{where}: pins must map each pin to a net")
            continue
        for pin, net in pins.items():
            if pin not in cell.inputs + cell.outputs:
                known = ", ".join(cell.inputs + cell.outputs) or "none"
                problems.append(f"{where}: {cell.name} has no pin {pin} (its signal pins: {known})")
            elif not isinstance(net, str) or not IDENTIFIER.match(net):
                problems.append(f"{where}: net {net!r} on pin {pin} is no Verilog identifier")
            else:
                (drivers if pin in cell.outputs else loads).setdefault(net, []).append(f"{name}.{pin}")
        for pin in cell.inputs:
            if pin not in pins:
                problems.append(f"{where}: input {pin} of {cell.name} is not connected")

    # nets
    for net in sorted(set(loads) | set(drivers)):
        if len(drivers.get(net, [])) > 1:
            problems.append(f"net {net} has {len(drivers[net])} drivers ({', '.join(drivers[net])})")
        elif net in loads and net not in drivers:
            problems.append(f"net {net} has no driver (it goes to {', '.join(loads[net])})")
    for port in inputs:
        if port not in loads:
            problems.append(f"input port {port} goes nowhere")

    # library coverage
    used = {instance.get("cell") for instance in instances} | set(fillers)
    for cell in library.CELLS:
        if cell.name not in used:
            problems.append(f"no instance and no filler step uses the row cell {cell.name}; the block must hold every row cell"
                            " (a cell under [filler] counts as used, because the flow places it)")
    return problems


def verilog(block, source):
    """Structural Verilog of a checked block."""
    module, ports = block["module"], block["ports"]
    inputs, outputs = ports.get("inputs", []), ports.get("outputs", [])
    lines = [f"// {module}: generated by block/write_netlist.py from {source}.",
             "// Do not edit; change the instance list and run make block/tmr_slice.v again.",
             "// VDD and VSS are connected by the flow's global connections.",
             "",
             f"module {module} (",
             ",\n".join(f"  {port}" for port in inputs + outputs),
             ");"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]

    # internal nets
    wires = []
    for instance in block["instance"]:
        wires += [net for net in instance["pins"].values() if net not in inputs + outputs and net not in wires]
    if wires:
        lines.append("")
        lines += [f"  wire {net};" for net in wires]

    # instances
    for instance in block["instance"]:
        cell = library.cell(instance["cell"])
        pins = [f"    .{pin}({instance['pins'][pin]})" for pin in cell.inputs + cell.outputs if pin in instance["pins"]]
        lines += ["", f"  {cell.name} {instance['name']} (", ",\n".join(pins), "  );"]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the block's structural Verilog from its instance list.")
    parser.add_argument("--instances", default=str(ROOT / "block/instances.toml"), help="instance list (TOML)")
    parser.add_argument("--output", default=str(ROOT / "block/tmr_slice.v"), help="Verilog to write")
    parser.add_argument("--fillers", action="store_true", help="print the filler cells and write nothing")
    options = parser.parse_args(arguments)

    try:
        block = read(options.instances)
        problems = check(block)
    except BlockError as error:
        problems = [str(error)]
    except (AttributeError, TypeError):
        problems = ["the list is not laid out as module, [ports], [filler] and [[instance]] tables"]
    if problems:
        for problem in problems:
            print(f"write_netlist: {shown(options.instances)}: {problem}", file=sys.stderr)
        return 1

    if options.fillers:
        print(" ".join(block["filler"]["cells"]) if "filler" in block else "")
        return 0

    # write the netlist
    text = verilog(block, shown(options.instances))
    Path(options.output).write_text(text)
    nets = len({net for instance in block["instance"] for net in instance["pins"].values()})
    print(f"write_netlist: {len(block['instance'])} instances, {nets} nets, written to {shown(options.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
