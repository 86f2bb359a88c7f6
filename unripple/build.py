"""Library build"""

import argparse
import sys
import time
from pathlib import Path

from . import cell as cells
from . import layout
from . import views


def build(names, root, gds):
    root, gds = Path(root), Path(gds)
    gds.mkdir(parents=True, exist_ok=True)
    for folder in ("cells", "lef", "verilog"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    (root / "lef/unripple12t.lef").write_text(views.site_lef())
    for name in names:
        start = time.time()
        cell = cells.load(name)
        drawing = layout.draw(cell)
        drawing.gds(gds / f"{cell.name}.gds")
        (root / f"cells/{cell.name}.spice").write_text(views.spice(cell))
        (root / f"lef/{cell.name}.lef").write_text(views.lef(cell, drawing))
        (root / f"verilog/{cell.name}.v").write_text(views.verilog(cell))
        print(f"drew {cell.name}: {drawing.width / 1000:.2f} um wide, {len(drawing.shapes)} shapes, {time.time() - start:.1f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unripple.build", description="Draw the cells and write their views.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every described cell)")
    parser.add_argument("--views", default=".", help="folder that receives cells/, lef/ and verilog/ (default: the project)")
    parser.add_argument("--gds", default="build/gds", help="folder that receives the GDS")
    args = parser.parse_args(argv)
    names = args.cells or [c.name for c in cells.all_cells()]
    try:
        build(names, args.views, args.gds)
    except (cells.CellError, ValueError, RuntimeError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
