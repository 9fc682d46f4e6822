"""Characterise cells at the locked corners"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from diffvoter import library
from diffvoter.characterise.cell import Characteriser, CharacteriseError, corners
from diffvoter.characterise.dynamic import DynamicCharacteriser
from diffvoter.characterise.logic import FunctionError
from diffvoter.characterise.sequential import SequentialCharacteriser
from diffvoter.characterise.session import SpiceError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="characterise one cell at one corner in ngspice")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", type=Path, help="default: build/extracted/CELL.spice")
    parser.add_argument("--out", type=Path, default=Path("build/char"))
    args = parser.parse_args(argv)

    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    if not os.environ.get("PDK_ROOT"):
        print("characterise: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        cell = library.kit_cell(args.cell) if args.cell.startswith("sg13g2_") else library.cell(args.cell)
        if not cell.logic:
            raise CharacteriseError(f"{cell.name} has no logic to characterise")
        known = corners()
        if args.corner not in known:
            raise CharacteriseError(f"unknown corner {args.corner} (the specification has {', '.join(known)})")
        netlist = args.netlist or Path(f"build/extracted/{cell.name}.spice")
        folder = args.out / args.corner / cell.name
        started = time.monotonic()
        print(f"characterise {cell.name} at {args.corner}", flush=True)
        kind = SequentialCharacteriser if cell.sequential else DynamicCharacteriser if cell.dynamic else Characteriser
        result = kind(cell, known[args.corner], netlist, folder, pdk_root).characterise()
    except (KeyError, CharacteriseError, FunctionError, SpiceError) as error:
        print(f"characterise: {str(error).strip(chr(39))}", file=sys.stderr)
        return 1

    target = args.out / args.corner / f"{cell.name}.json"
    target.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {target}: {result['runs']} transients in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
