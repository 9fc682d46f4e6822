"""Entry-by-entry comparison of two Liberty files"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from diffvoter import liberty

# A time entry may move by the larger of these; any other entry by the share alone.
SHARE = 0.02
TIME_NS = 0.002

TIMES = ("delay", "slew", "constraint", "pulse width")
KINDS = TIMES + ("capacitance", "energy", "leakage")


class CompareError(ValueError):
    """A Liberty file that cannot be compared"""


@dataclass(frozen=True)
class Change:
    cell: str
    kind: str
    entry: str
    old: float
    new: float

    @property
    def allowed(self) -> float:
        share = SHARE * abs(self.old)
        return max(share, TIME_NS) if self.kind in TIMES else share

    @property
    def over(self) -> bool:
        return abs(self.new - self.old) > self.allowed

    def text(self, unit: str = "") -> str:
        percent = f"{100 * (self.new - self.old) / abs(self.old):+.2f}%" if self.old else "from zero"
        return (f"{self.cell} {self.kind} {self.entry}: {self.old:.6g} to {self.new:.6g} "
                f"({self.new - self.old:+.4g}{unit}, {percent})")


def table_kind(name: str, timing_type: str | None) -> str | None:
    if name in ("cell_rise", "cell_fall"):
        return "delay"
    if name in ("rise_transition", "fall_transition"):
        return "slew"
    if name in ("rise_constraint", "fall_constraint"):
        return "pulse width" if timing_type == "min_pulse_width" else "constraint"
    if name in ("rise_power", "fall_power"):
        return "energy"
    return None


def entries(library: liberty.Group) -> dict[tuple, tuple[str, dict]]:
    """Every comparable value: key -> (kind, {index point: value})"""
    found = {}

    def add(key, kind, points):
        if key in found:
            raise CompareError(f"{' '.join(map(str, key))} is given twice")
        found[key] = (kind, points)

    for cell in library.children("cell"):
        name = cell.names[0]
        for attribute in ("cell_leakage_power",):
            if attribute in cell.attributes:
                add((name, attribute), "leakage", {(): float(cell.attributes[attribute])})
        for leakage in cell.children("leakage_power"):
            add((name, "leakage_power", leakage.attributes.get("when", "")), "leakage",
                {(): float(leakage.attributes["value"])})
        for pin in cell.children("pin"):
            pin_name = pin.names[0]
            for attribute, kind in (("capacitance", "capacitance"), ("rise_capacitance", "capacitance"),
                                    ("fall_capacitance", "capacitance"), ("min_pulse_width_high", "pulse width"),
                                    ("min_pulse_width_low", "pulse width")):
                if attribute in pin.attributes:
                    add((name, pin_name, attribute), kind, {(): float(pin.attributes[attribute])})
            for group_name in ("timing", "internal_power"):
                for group in pin.children(group_name):
                    timing_type = group.attributes.get("timing_type")
                    base = (name, pin_name, group_name, group.attributes.get("related_pin", ""), timing_type or "",
                            group.attributes.get("when", ""))
                    for table in group.groups:
                        kind = table_kind(table.kind, timing_type)
                        if kind is None:
                            continue
                        add(base + (table.kind,), kind, points(table))
    if not found:
        raise CompareError(f"{library.names[0] if library.names else 'library'}: no cell entries")
    return found


def points(table: liberty.Group) -> dict[tuple, float]:
    values = liberty.values(table)
    rows = liberty.index(table, "index_1")
    if "index_2" not in table.complex:
        if len(values) != 1 or len(values[0]) != len(rows):
            raise CompareError(f"{table.kind}: {len(values[0]) if values else 0} values for {len(rows)} points")
        return {(row,): value for row, value in zip(rows, values[0])}
    columns = liberty.index(table, "index_2")
    if len(values) != len(rows) or any(len(line) != len(columns) for line in values):
        raise CompareError(f"{table.kind}: a table of the wrong shape")
    return {(row, column): values[down][across] for down, row in enumerate(rows)
            for across, column in enumerate(columns)}


def compare(old: liberty.Group, new: liberty.Group) -> tuple[list[Change], list[str]]:
    """Every entry present in both, and what is present in one only"""
    before, after = entries(old), entries(new)
    changes, unmatched = [], []
    for key in sorted(before.keys() | after.keys(), key=str):
        if key not in after or key not in before:
            unmatched.append(f"{' '.join(map(str, key))}: only in the {'old' if key in before else 'new'} file")
            continue
        kind, old_points = before[key]
        new_points = after[key][1]
        for point in sorted(old_points.keys() | new_points.keys()):
            label = " ".join(str(part) for part in key[1:] if part) + (f" at {point}" if point else "")
            if point not in old_points or point not in new_points:
                unmatched.append(f"{key[0]} {label}: index point only in the {'old' if point in old_points else 'new'} file")
                continue
            for value in (old_points[point], new_points[point]):
                if not math.isfinite(value):
                    raise CompareError(f"{key[0]} {label}: {value} is no number")
            changes.append(Change(key[0], kind, label, old_points[point], new_points[point]))
    return changes, unmatched


def largest(changes: list[Change]) -> dict[tuple[str, str], Change]:
    """The largest change of each cell and kind, by its share of the allowance"""
    found = {}
    for change in changes:
        key = (change.cell, change.kind)
        ratio = abs(change.new - change.old) / change.allowed if change.allowed else math.inf
        if key not in found:
            found[key] = change
            continue
        held = found[key]
        held_ratio = abs(held.new - held.old) / held.allowed if held.allowed else math.inf
        if ratio > held_ratio:
            found[key] = change
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="compare every entry of two Liberty files")
    parser.add_argument("old", type=Path)
    parser.add_argument("new", type=Path)
    args = parser.parse_args(argv)
    try:
        changes, unmatched = compare(liberty.read(args.old), liberty.read(args.new))
    except (liberty.LibertyError, CompareError, KeyError, ValueError) as error:
        print(f"libcompare: {error}", file=sys.stderr)
        return 2
    print(f"{len(changes)} entries in both files; a time may move by {100 * SHARE:g}% or "
          f"{1000 * TIME_NS:g} ps, whichever is larger, any other entry by {100 * SHARE:g}%")
    for (cell, kind), change in sorted(largest(changes).items()):
        print(f"largest {change.text()}{'  OVER' if change.over else ''}")
    over = [change for change in changes if change.over]
    for change in over:
        print(f"over: {change.text()}")
    for line in unmatched:
        print(f"unmatched: {line}")
    print(f"{len(over)} of {len(changes)} entries over, {len(unmatched)} unmatched")
    return 1 if over or unmatched else 0


if __name__ == "__main__":
    sys.exit(main())
