"""Library build"""

import argparse
import sys
import time
from pathlib import Path

from .. import cell as cells
from .. import files
from . import place
from . import router
from . import views


class BuildError(RuntimeError):
    pass


def writable(folder, option):
    """Stop unless a file can be written in the folder of an option."""
    fault = files.writable(folder)
    if fault:
        raise BuildError(f"{option} folder {folder} {fault}")


def build(descriptions, root, gds, attempts=None):
    """Draw each described cell and write its GDS and views; attempts is the router's pad placements a width."""
    root, gds = Path(root), Path(gds)

    # check every folder before drawing
    writable(gds, "--gds")
    for folder in (root, root / "cells", root / "lef", root / "verilog"):
        writable(folder, "--views")

    files.write_text(root / "lef/unripple12t.lef", views.site_lef())
    for cell in descriptions:
        start = time.time()
        drawing = place.draw(cell, attempts)
        drawing.gds(gds / f"{cell.name}.gds")
        files.write_text(root / f"cells/{cell.name}.spice", views.spice(cell))
        files.write_text(root / f"lef/{cell.name}.lef", views.lef(cell, drawing))
        files.write_text(root / f"verilog/{cell.name}.v", views.verilog(cell))
        print(f"drew {cell.name}: {drawing.width / 1000:.2f} um wide, {len(drawing.shapes)} shapes, {time.time() - start:.1f} s", flush=True)


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is under 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple draw", description="Draw the cells and write their views.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every described cell)")
    parser.add_argument("--views", default=".", help="folder that receives cells/, lef/ and verilog/ (default: the project)")
    parser.add_argument("--gds", default="build/gds", help="folder that receives the GDS")
    parser.add_argument("--attempts", type=count, default=router.SEARCH_LIMIT, metavar="N",
                        help=f"pad placements the router tries at each width before it widens the cell or stops (default: {router.SEARCH_LIMIT})")
    args = parser.parse_args(argv)
    try:
        chosen = cells.resolve(args.cells) if args.cells else cells.all_cells()
        build(chosen, args.views, args.gds, args.attempts)
    except KeyboardInterrupt:
        print("build interrupted: every view written so far is whole", file=sys.stderr, flush=True)
        return 130
    except (cells.CellError, BuildError, ValueError, RuntimeError, OSError) as error:
        print(f"build failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0

