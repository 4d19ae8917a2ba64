"""Merge a routed DEF with the cells' GDS into one GDS, with the kit's layer map.

    $PYTHON_EXE block/merge.py DEF OUT.gds --map MAP --lef LEF ... --gds CELL.gds ...

Each placed cell is taken from its GDS, never from its LEF. The GDS is written
to OUT.gds.part first and renamed only after every check below has passed.
"""
import argparse
import collections
import os
import re
import sys

import klayout.db as db


class MergeError(Exception):
    pass


def read_def(path):
    """The design's name and its components as {instance: master}."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    body = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not design or not body or not re.search(r"^\s*END DESIGN\b", text, re.M):
        raise MergeError(f"{path} is cut off or is not DEF")
    entries = [entry.split() for entry in body[2].split(";") if entry.strip()]
    if len(entries) != int(body[1]):
        raise MergeError(f"{path} declares {body[1]} components and lists {len(entries)}")
    masters = {}
    for entry in entries:
        if len(entry) < 3 or entry[0] != "-" or entry[1] in masters:
            raise MergeError(f"{path}: unreadable component '{' '.join(entry)}'")
        masters[entry[1]] = entry[2]
    if not masters:
        raise MergeError(f"{path} places no component")
    return design[1], masters


def read_cells(paths):
    """{cell name: (layout, cell)} from the cells' GDS files; a name in two files is an error."""
    found = {}
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise MergeError(f"cannot read {path}: {error}")
        for cell in layout.each_cell():
            if cell.name in found:
                raise MergeError(f"cell {cell.name} is in two GDS files")
            found[cell.name] = (layout, cell)
    return found


def shapes(layout, cell):
    """{(layer, datatype): (region, texts)} of a cell, flattened."""
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            result[(info.layer, info.datatype)] = (region, texts)
    return result


def differs(merged, merged_cell, source, source_cell):
    """Layers on which a merged cell differs from its source, as 'L/D'."""
    ours, theirs = shapes(merged, merged_cell), shapes(source, source_cell)
    changed = []
    for key in sorted(set(ours) | set(theirs)):
        if key not in ours or key not in theirs:
            changed.append(key)
            continue
        (a, a_texts), (b, b_texts) = ours[key], theirs[key]
        if not (a ^ b).is_empty() or a_texts != b_texts:
            changed.append(key)
    return [f"{layer}/{datatype}" for layer, datatype in changed]


def merge(def_path, out, map_file, lefs, gds_files):
    for path in [map_file, *lefs]:
        if not os.path.isfile(path):
            raise MergeError(f"no {path}")
    design, masters = read_def(def_path)
    cells = read_cells(gds_files)
    missing = sorted(set(masters.values()) - set(cells))
    if missing:
        raise MergeError(f"no GDS holds {', '.join(missing)}")

    config = db.LEFDEFReaderConfiguration()
    config.map_file = map_file
    config.lef_files = list(lefs)
    config.read_lef_with_def = False
    config.paths_relative_to_cwd = True
    config.macro_resolution_mode = 2  # always the GDS
    config.macro_layout_files = list(gds_files)
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    try:
        layout.read(def_path, options)
    except RuntimeError as error:
        raise MergeError(f"KLayout cannot read {def_path}: {error}")

    tops = [cell.name for cell in layout.top_cells()]
    if tops != [design]:
        raise MergeError(f"the merged layout's top cells are {tops}, not [{design}]")
    top = layout.cell(design)
    placed = collections.Counter(instance.cell.name for instance in top.each_inst() if instance.cell.name in cells)
    wanted = collections.Counter(masters.values())
    if placed != wanted:
        raise MergeError(f"the merged layout places {dict(sorted(placed.items()))}, the DEF {dict(sorted(wanted.items()))}")
    for master in sorted(wanted):
        changed = differs(layout, layout.cell(master), *cells[master])
        if changed:
            raise MergeError(f"{master} in the merged layout differs from its GDS on {', '.join(changed)}")

    part = out + ".part"
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    layout.write(part, save)
    os.replace(part, out)
    return design, len(masters)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("def_path")
    parser.add_argument("out")
    parser.add_argument("--map", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    args = parser.parse_args(argv)
    for stale in (args.out, args.out + ".part"):
        if os.path.exists(stale):
            os.remove(stale)
    try:
        design, count = merge(args.def_path, args.out, args.map, args.lef, args.gds)
    except MergeError as error:
        print(f"hv: merge: {error}", file=sys.stderr)
        return 1
    print(f"hv: merge: {args.out}: {design}, {count} components, each from its GDS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
