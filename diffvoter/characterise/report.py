"""Run-time profile of the characterisation"""

import argparse
import json
import sys
from pathlib import Path

from diffvoter import document
from diffvoter.characterise.profile import KINDS

ROOT = Path(__file__).resolve().parents[2]
DOCUMENT = ROOT / "doc/characterisation.rst"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
BLOCK = "profile"
GENERATOR = "diffvoter.characterise.report"
SOURCE = "the characteriser's output"


class ReportError(ValueError):
    """A profile that cannot be read or a document that cannot be rewritten"""


def read(paths: list[Path]) -> dict[tuple[str, str], dict]:
    """Profile of each cell and corner from the characteriser's JSON files"""
    found = {}
    for path in paths:
        try:
            result = json.loads(path.read_text())
            cell, corner, profile = result["cell"], result["corner"]["name"], result["profile"]
            runs = result["runs"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ReportError(f"{path}: no profile ({error})") from None
        parts = {}
        for kind, entry in profile.items():
            try:
                parts[kind] = (int(entry["transients"]), float(entry["cpu_s"]))
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path}: garbled profile entry {kind!r}") from None
        if sum(transients for transients, _ in parts.values()) != runs:
            raise ReportError(f"{path}: the profile counts {sum(t for t, _ in parts.values())} transients, "
                              f"the run {runs}")
        found[cell, corner] = parts
    if not found:
        raise ReportError("no characterisation results given")
    return found


def table(profiles: dict[tuple[str, str], dict], run: str) -> list[str]:
    """A list-table by cell and part, with both corners side by side"""
    cells = sorted({cell for cell, _ in profiles}, key=lambda cell: -sum(
        seconds for corner in CORNERS for _, seconds in profiles.get((cell, corner), {}).values()))
    missing = [f"{cell} {corner}" for cell in cells for corner in CORNERS if (cell, corner) not in profiles]
    if missing:
        raise ReportError(f"no profile of {', '.join(missing)}")
    rows = [["cell", "part", *CORNERS]]
    order = {kind: index for index, kind in enumerate(KINDS)}
    for cell in cells:
        kinds = sorted({kind for corner in CORNERS for kind in profiles[cell, corner]},
                       key=lambda kind: (order.get(kind, len(order)), kind))
        for kind in kinds + ["total"]:
            line = [cell, kind]
            for corner in CORNERS:
                parts = profiles[cell, corner]
                if kind == "total":
                    transients = sum(count for count, _ in parts.values())
                    seconds = sum(time for _, time in parts.values())
                else:
                    transients, seconds = parts.get(kind, (0, 0.0))
                line.append(f"{transients}, {seconds:.0f} s")
            rows.append(line)
    total = sum(time for parts in profiles.values() for _, time in parts.values())
    return document.list_table(rows, f"Transients and CPU seconds by part, {run}") + [
        "", f"The {len(profiles)} runs took {total:.0f} CPU seconds in all."]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="report the characterisation profile by cell, corner and part")
    parser.add_argument("results", nargs="+", type=Path, help="characteriser JSON files")
    parser.add_argument("--run", required=True, help="the run that made them, named in the table")
    parser.add_argument("--document", type=Path, help="rewrite its profile block instead of printing")
    args = parser.parse_args(argv)
    try:
        lines = table(read(args.results), args.run)
        if args.document is None:
            print("\n".join(lines))
            return 0
        if not args.document.is_file():
            raise ReportError(f"{args.document}: no such document")
        text, _ = document.replace(args.document.read_text(), GENERATOR, SOURCE, {BLOCK: lines}, str(args.document))
        args.document.write_text(text)
    except (ReportError, document.DocumentError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    print(f"wrote the profile block of {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
