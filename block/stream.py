#=======================================================================
# stream.py    GDS of the routed processing element
#=======================================================================

# Run from the repository root as
#   $PYTHON_EXE block/stream.py [DEF [GDS]]

import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "egal_pe"
CELLS = ("egal_buf", "egal_and2", "egal_or2", "egal_xor2", "egal_nand3")
# GDS property of an instance's DEF name; Magic reads 61 as the use name
INSTANCE_NAME = 61


class StreamError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise StreamError(f"{path}: no such file")
    return path


#-----------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------

def kit_paths():
    kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2")
    stdcell = os.path.join(kit, "libs.ref", "sg13g2_stdcell")
    return {
        "lef": [os.path.join(stdcell, "lef", "sg13g2_tech.lef"),
                os.path.join(stdcell, "lef", "sg13g2_stdcell.lef")],
        "gds": [os.path.join(stdcell, "gds", "sg13g2_stdcell.gds")],
        "map": os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.map"),
    }


def section(text, name, path):
    match = re.search(rf"^{name}\s+(\d+)\s*;(.*?)^END {name}\b", text, re.M | re.S)
    if not match:
        raise StreamError(f"{path}: no {name} section")
    return int(match.group(1)), match.group(2)


# Returns the DEF's instances as {name: macro} and its pin names.
def read_def(path):
    with open(path) as file:
        text = file.read()
    count, body = section(text, "COMPONENTS", path)
    instances = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", body, re.M))
    if len(instances) != count:
        raise StreamError(f"{path}: COMPONENTS declares {count} instances, lists {len(instances)}")
    count, body = section(text, "PINS", path)
    pins = re.findall(r"^\s*-\s+(\S+)\s+\+\s+NET\b", body, re.M)
    if len(pins) != count:
        raise StreamError(f"{path}: PINS declares {count} pins, lists {len(pins)}")
    return instances, pins


# Returns the layouts of the GDS files and {cell: file} over all of them.
def read_sources(paths):
    layouts, origin = [], {}
    for path in paths:
        layout = db.Layout()
        layout.read(need(path))
        for cell in layout.each_cell():
            if cell.name in origin:
                raise StreamError(f"cell {cell.name} is in both {origin[cell.name]} and {path}")
            origin[cell.name] = path
        layouts.append(layout)
    return layouts, origin


#-----------------------------------------------------------------------
# Stream
#-----------------------------------------------------------------------

def stream(def_path, gds_path):
    kit = kit_paths()
    lefs = [need(path) for path in kit["lef"]]
    lefs += [need(os.path.join(ROOT, "lef", f"{cell}.lef")) for cell in CELLS]
    sources = [os.path.join(ROOT, "build", "gds", f"{cell}.gds") for cell in CELLS] + kit["gds"]
    map_path = need(kit["map"])
    instances, pins = read_def(need(def_path))
    layouts, origin = read_sources(sources)

    dbu = layouts[-1].dbu
    for layout, path in zip(layouts, sources):
        if abs(layout.dbu - dbu) > 1e-9:
            raise StreamError(f"{path}: database unit {layout.dbu} um, the kit's is {dbu} um")
    for macro in sorted(set(instances.values())):
        if macro not in origin:
            raise StreamError(f"cell {macro} is used by {def_path} but has no GDS")

    # macros always from the GDS layouts, never from LEF geometry
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = map_path
    config.lef_files = lefs
    config.read_lef_with_def = False
    config.macro_layouts = layouts
    config.macro_resolution_mode = 2
    config.instance_property_name = INSTANCE_NAME
    config.dbu = dbu
    layout = db.Layout()
    try:
        layout.read(def_path, options)
    except RuntimeError as error:
        raise StreamError(f"{def_path}: {error}")

    top = layout.cell(TOP)
    if top is None:
        raise StreamError(f"{def_path}: no top cell {TOP}")
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)
    if top.bbox().empty() or top.child_instances() == 0:
        raise StreamError(f"{def_path}: empty layout")

    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    partial = gds_path + ".partial"
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    layout.write(partial, save)
    os.replace(partial, gds_path)
    return len(instances), len(pins)


def main():
    parser = argparse.ArgumentParser(description="GDS of the routed processing element")
    parser.add_argument("def_path", nargs="?", metavar="DEF",
                        default=os.path.join(ROOT, "build", "block", "pe.def"))
    parser.add_argument("gds_path", nargs="?", metavar="GDS",
                        default=os.path.join(ROOT, "build", "block", "pe.gds"))
    args = parser.parse_args()
    try:
        count, pins = stream(args.def_path, args.gds_path)
    except (StreamError, RuntimeError) as error:
        # a failed run leaves no GDS that could pass for its result
        for path in (args.gds_path, args.gds_path + ".partial"):
            if os.path.isfile(path):
                os.remove(path)
        print(f"stream.py: {error}", file=sys.stderr)
        return 1
    print(f"stream.py: {args.gds_path}: {TOP} with {count} instances, {pins} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
