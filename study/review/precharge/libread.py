"""Liberty reader for the review"""

import re
from pathlib import Path

LIB = str(Path(__file__).resolve().parents[3] / "lib/diffvoter_{}.lib")
FILES = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}


def cell_text(corner, cell):
    text = open(LIB.format(FILES[corner])).read()
    start = text.find(f"cell ({cell})")
    end = text.find("\n  cell (", start + 10)
    return text[start:end if end > 0 else None]


def tables(corner, cell, kind):
    """(pin, rise/fall) -> 3x3 values of a constraint kind (hold_falling, setup_rising)"""
    text = cell_text(corner, cell)
    found = {}
    for pin_match in re.finditer(r"pin \((\w+)\) \{", text):
        pin = pin_match.group(1)
        block = text[pin_match.end():text.find("\n    pin (", pin_match.end())]
        for timing in block.split("timing ()")[1:]:
            if f"timing_type : {kind};" not in timing:
                continue
            for edge in ("rise", "fall"):
                m = re.search(edge + r"_constraint \(\w+\) \{.*?values \((.*?)\);", timing, re.S)
                rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', m.group(1))]
                found[pin, edge] = rows
    return found


def largest_hold(corner, cell, clock_slew, slews=(0.02, 0.2, 1.5)):
    holds = tables(corner, cell, "hold_falling")
    return max(rows[1][slews.index(clock_slew)] for rows in holds.values())


def clock_pin(corner, cell):
    text = cell_text(corner, cell)
    block = text[text.find("pin (CLK)"):]
    block = block[:block.find("}")]
    return dict(re.findall(r"(min_pulse_width_\w+) : ([\d.eE+-]+);", block))


if __name__ == "__main__":
    for corner in FILES:
        for cell in ("dv_ldcml_ug_1", "dv_ldcml_maj3_1"):
            print(corner, cell, clock_pin(corner, cell),
                  [round(largest_hold(corner, cell, s), 4) for s in (0.02, 0.2, 1.5)])
