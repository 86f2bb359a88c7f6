"""Block GDS from the routed DEF and the cells' GDS"""

import argparse
import sys
from pathlib import Path

import klayout.db as db


def merge(definition, technology, lefs, cell_gds, design, out):
    """Read the DEF with the technology's LEF and DEF map, put each cell's own GDS under it, and write the block."""
    tech = db.Technology()
    tech.load(str(technology))
    options = tech.load_layout_options
    options.lefdef_config.lef_files = [str(Path(p).resolve()) for p in lefs]
    options.lefdef_config.macro_resolution_mode = 1

    # read the routing, then drop the LEF views of the cells in favour of their drawn GDS
    layout = db.Layout()
    layout.read(str(definition), options)
    top = layout.cell(design)
    if top is None:
        raise RuntimeError(f"{definition}: no design {design}")
    used = {layout.cell(i).name for i in top.called_cells()}
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    drawn = {}
    for path in cell_gds:
        layout.read(str(path))
        drawn[Path(path).stem] = path

    # every cell that the block uses must have come with shapes
    missing = sorted(name for name in used if not name.startswith("VIA_") and layout.cell(name).is_empty())
    if missing:
        raise RuntimeError(f"no drawn GDS for {', '.join(missing)}")

    # keep only what the block calls
    result = db.Layout()
    result.dbu = layout.dbu
    copy = result.create_cell(design)
    copy.copy_tree(top)
    partial = Path(out).with_name(f".{Path(out).stem}.partial{Path(out).suffix}")
    result.write(str(partial))
    partial.replace(out)
    return sorted(used)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge a routed DEF with the cells' GDS into the block's GDS.")
    parser.add_argument("def_file")
    parser.add_argument("out")
    parser.add_argument("--design", required=True)
    parser.add_argument("--tech", required=True, help="KLayout technology file with the LEF and DEF layer map")
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the cells' LEF")
    parser.add_argument("--gds", nargs="+", required=True, help="the cells' GDS")
    args = parser.parse_args(argv)
    for path in [args.def_file, args.tech, *args.lef, *args.gds]:
        if not Path(path).is_file():
            print(f"merge failed: {path} is missing", file=sys.stderr)
            return 1
    try:
        used = merge(args.def_file, args.tech, args.lef, args.gds, args.design, args.out)
    except RuntimeError as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} with {len(used)} cells and vias", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
