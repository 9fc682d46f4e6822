#!/usr/bin/env python3
"""Block GDS streaming"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001


class StreamError(Exception):
    """The block cannot be streamed."""


def def_pins(path):
    """The DEF's pin names with the metal each sits on."""
    text = Path(path).read_text()
    section = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.M | re.S)
    if not section:
        raise StreamError(f"{path} has no PINS section")
    pins = {}
    for entry in section[1].split(";"):
        name, layer = re.search(r"^\s*-\s+(\S+)", entry), re.search(r"\+ LAYER (\S+)", entry)
        if name and layer:
            pins[name[1]] = layer[1]
    return pins


def layer_map(path):
    """The drawing and label layers of each routing layer in the map file."""
    layers = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or line.startswith("#"):
            continue
        name, purposes, number, datatype = fields
        if name == "NAME" and purposes.endswith("/PIN"):
            layers.setdefault(purposes[:-4], {})["label"] = (int(number), int(datatype))
        elif "NET" in purposes.split(","):
            layers.setdefault(name, {})["drawing"] = (int(number), int(datatype))
    return layers


def read_def(def_path, lefs, map_path):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_path)
    # The reader looks for relative LEF paths beside the DEF, so give them whole.
    for lef in lefs:
        if not Path(lef).is_file():
            raise StreamError(f"{lef} does not exist")
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    config.read_lef_with_def = False
    config.dbu = DBU
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def replace_macros(layout, top, gds_files):
    """Put each cell's own GDS in place of the LEF abstract that the DEF reader made."""
    placed = {layout.cell(index).name for index in top.each_child_cell()}
    macros = {name for name in placed if not name.startswith("VIA_")}
    found = {}
    for path in gds_files:
        source = db.Layout()
        source.read(str(path))
        if abs(source.dbu - DBU) > 1e-9:
            raise StreamError(f"{path} has a database unit of {source.dbu} um, not {DBU} um")
        name = Path(path).stem
        if not source.has_cell(name):
            raise StreamError(f"{path} holds no cell {name}")
        if name not in macros:
            print(f"stream_gds: {name} is not placed in {top.name}, skipped")
            continue
        target = layout.cell(name)
        target.clear()
        target.copy_tree(source.cell(name))
        found[name] = path
    if missing := sorted(macros - set(found)):
        raise StreamError(f"no GDS for the placed cells {', '.join(missing)}")
    for name in sorted(found):
        print(f"stream_gds: {name} from {found[name]}")


def check_labels(layout, top, pins, layers):
    """Fail unless every DEF pin is labelled on its own metal in the top cell."""
    for pin, metal in sorted(pins.items()):
        if metal not in layers or {"drawing", "label"} - set(layers[metal]):
            raise StreamError(f"the layer map has no drawing or label layer for {metal}, the layer of pin {pin}")
        label = layout.find_layer(*layers[metal]["label"])
        drawing = layout.find_layer(*layers[metal]["drawing"])
        texts = [] if label is None else [text for text in db.Texts(top.shapes(label)).each() if text.string == pin]
        if not texts:
            raise StreamError(f"pin {pin} has no label on {metal}")
        metal_region = db.Region(top.begin_shapes_rec(drawing)) if drawing is not None else db.Region()
        for text in texts:
            if not metal_region.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1))):
                raise StreamError(f"the label of pin {pin} at {text.position()} is not on {metal}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Stream the routed block's GDS from its DEF and the cells' GDS.")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF")
    parser.add_argument("--lef", action="append", required=True, help="technology, site and cell LEF, in that order")
    parser.add_argument("--layer-map", required=True, help="LEF/DEF layer map of the kit")
    parser.add_argument("--top", default="tmr_slice", help="top cell")
    parser.add_argument("--output", required=True, help="GDS to write")
    parser.add_argument("gds", nargs="+", help="cell GDS files, each named after its cell")
    options = parser.parse_args(arguments)

    try:
        # read the routed design
        print(f"stream_gds: reading {options.def_path}")
        if not re.search(r"^\s*END DESIGN\b", Path(options.def_path).read_text(errors="replace"), re.M):
            raise StreamError(f"{options.def_path} is cut off or is not DEF")
        layout = read_def(options.def_path, options.lef, options.layer_map)
        if not layout.has_cell(options.top):
            raise StreamError(f"{options.def_path} holds no design {options.top}")

        # swap in the drawn cells
        replace_macros(layout, layout.cell(options.top), options.gds)

        # copy the top tree alone, so that no LEF leftovers remain
        result = db.Layout()
        result.dbu = layout.dbu
        top = result.create_cell(options.top)
        top.copy_tree(layout.cell(options.top))
        if empty := sorted(cell.name for cell in result.each_cell() if cell.is_empty() and cell.name != options.top):
            raise StreamError(f"empty cells in the stream: {', '.join(empty)}")

        # check the pin labels
        pins = def_pins(options.def_path)
        check_labels(result, top, pins, layer_map(options.layer_map))
    except (StreamError, OSError, RuntimeError) as error:
        print(f"stream_gds: {error}", file=sys.stderr)
        return 1

    # write the stream
    # Time stamps are left out, so that a rerun gives the same file.
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    saving = db.SaveLayoutOptions()
    saving.gds2_write_timestamps = False
    result.write(options.output, saving)
    box = top.dbbox()
    print(f"stream_gds: {len(pins)} pins labelled, {box.width():.2f} um by {box.height():.2f} um, written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
