"""GDS export of the library's cells"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db
from c4m.pdk.ihpsg13g2 import gds_layers, textgds_layers
from pdkmaster.io.klayout import export2db

from diffvoter.layout import ddsl, dfcml, physical, static
from diffvoter.template import TemplateError

PR_BOUNDARY = (189, 4)
SIZING = Path(__file__).resolve().parents[1] / "sizing.toml"

GENERATORS = {
    "dv_inv_1": static.dv_inv_1,
    "dv_maj3_1": static.dv_maj3_1,
    "dv_buf_2": static.dv_buf_2,
    "dv_tie_1": physical.dv_tie_1,
    "dv_fill_1": physical.dv_fill_1,
    "dv_ldcml_ug_1": ddsl.dv_ldcml_ug_1,
    "dv_ldcml_maj3_1": ddsl.dv_ldcml_maj3_1,
    "dv_tmrdff_1": static.dv_tmrdff_1,
    "dv_dcml_maj3_1": ddsl.dv_dcml_maj3_1,
    "dv_dfcml_maj3_1": dfcml.dv_dfcml_maj3_1,
    "dv_setfilter_1": static.dv_setfilter_1,
}


def sizes() -> dict:
    with open(SIZING, "rb") as stream:
        return tomllib.load(stream)


def build(name: str, table: dict | None = None):
    table = sizes() if table is None else table
    if name not in GENERATORS:
        raise KeyError(f"{name}: no generator")
    return GENERATORS[name](table.get(name, {}))


def write_gds(name: str, out_dir: Path, table: dict | None = None) -> Path:
    row_cell = build(name, table)
    layout = export2db(row_cell.cell, gds_layers=gds_layers, textgds_layers=textgds_layers,
                       add_pin_label=True, merge=True)
    cell = layout.cell(name)

    # place-and-route boundary, as in the kit's cells
    bound = row_cell.layouter.layout.boundary
    scale = 1 / layout.dbu
    cell.shapes(layout.layer(*PR_BOUNDARY)).insert(db.Box(
        round(bound.left * scale), round(bound.bottom * scale),
        round(bound.right * scale), round(bound.top * scale)))
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    cell.write(str(path))
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write cell GDS")
    parser.add_argument("cells", nargs="*", default=list(GENERATORS))
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    args = parser.parse_args(argv)
    for name in args.cells:
        try:
            path = write_gds(name, args.out)
        except (TemplateError, KeyError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
