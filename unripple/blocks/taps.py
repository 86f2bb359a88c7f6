"""Distance from every cell to a tap of its well"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from .. import cell as cells
from . import deffile
from ..layout import place
from .. import template as t

LIMIT_UM = 15.0  # the kit's latch-up distance from any diffusion to a tap of its well
STEP_UM = 0.05
ZONES = {"nwell": t.PMOS_ZONE, "pwell": t.NMOS_ZONE}
TIES = {"nwell": "VPWR", "pwell": "VGND"}


class TapError(ValueError):
    pass


@dataclasses.dataclass
class Worst:
    instance: str
    cell: str
    well: str
    distance: float


def bands(rows, well):
    """The y intervals of one kind of well, where the rows that share it merge theirs."""
    spans = []
    for row in rows:
        y, low = row.y, row.orient in ("N", "FN")
        if (well == "nwell") == low:
            spans.append((y + t.NWELL[0], y + t.CELL_HEIGHT))
        else:
            spans.append((y, y + t.NWELL[0]))
    spans.sort()
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1] + 1e-6:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def _place(rect, component, width):
    """A rectangle (x0, y0, x1, y1) in a cell's own um, placed with the component's orientation."""
    x0, y0, x1, y1 = rect
    if component.orient in ("FN", "S"):
        x0, x1 = width - x1, width - x0
    if component.orient in ("FS", "S"):
        y0, y1 = t.CELL_HEIGHT - y1, t.CELL_HEIGHT - y0
    return component.x + x0, component.y + y0, component.x + x1, component.y + y1


def _band_of(y, intervals):
    for index, (low, high) in enumerate(intervals):
        if low - 1e-6 <= y <= high + 1e-6:
            return index
    return None


def worst(rows, placed, widths, tap_cell, ties):
    """The farthest any point of a cell's diffusion zone lies from the nearest tie of its well, over every cell.

    widths: {cell: width um}; ties: {well: [rect in the tap cell's um]}. A tap of a neighbouring row counts
    where that row shares the well.
    """
    found = None
    for well in ("nwell", "pwell"):
        intervals = bands(rows, well)
        tie_rects = {}
        for component in placed:
            if component.cell == tap_cell:
                for rect in ties[well]:
                    box = _place(rect, component, widths[tap_cell])
                    tie_rects.setdefault(_band_of((box[1] + box[3]) / 2, intervals), []).append(box)
        for component in placed:
            if component.cell not in widths:
                raise TapError(f"{component.name}: no width for cell {component.cell}")
            if component.cell == tap_cell or widths[component.cell] is None:
                continue
            width = widths[component.cell]
            keep = t.keepout("diff")
            zone = _place((keep, ZONES[well][0], width - keep, ZONES[well][1]), component, width)
            band = _band_of((zone[1] + zone[3]) / 2, intervals)
            targets = np.array(tie_rects.get(band, []))
            if not len(targets):
                distance = float("inf")
            else:
                # sample the zone on a fine grid that includes its edges
                xs = np.unique(np.append(np.arange(zone[0], zone[2], STEP_UM), zone[2]))
                ys = np.unique(np.append(np.arange(zone[1], zone[3], STEP_UM), zone[3]))
                px, py = (grid.ravel()[:, None] for grid in np.meshgrid(xs, ys))
                dx = np.maximum(np.maximum(targets[:, 0] - px, px - targets[:, 2]), 0)
                dy = np.maximum(np.maximum(targets[:, 1] - py, py - targets[:, 3]), 0)
                distance = float(np.hypot(dx, dy).min(axis=1).max())
            if found is None or distance > found.distance:
                found = Worst(component.name, component.cell, well, distance)
    if found is None:
        raise TapError("no cell with diffusion is placed")
    return found


def library():
    """{cell: width um, None for cells without diffusion} and the tap cell's ties {well: [rect um]}."""
    widths, tap_cell, ties = {}, None, {}
    for description in cells.all_cells():
        drawing = place.draw_special(description) if description.role != "logic" else None
        if description.role == "tap":
            tap_cell = description.name
            widths[description.name] = drawing.width / 1000
            for well, net in TIES.items():
                ties[well] = [s.rect.um() for s in drawing.shapes if s.layer == "tap" and s.net == net]
        elif description.role == "fill":
            widths[description.name] = None
    return widths, tap_cell, ties


def lef_widths(folder):
    """{cell: width um} from the SIZE of each LEF in a folder."""
    found = {}
    for path in sorted(Path(folder).glob("*.lef")):
        for name, width in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([\d.]+) BY", path.read_text(), re.M):
            found[name] = float(width)
    return found


def check(definition, lef_folder="lef", limit=LIMIT_UM):
    try:
        design = deffile.read(definition)
    except deffile.DefError as error:
        raise TapError(str(error)) from None
    rows, placed = design.rows, design.placed
    widths, tap_cell, ties = library()
    for name, width in lef_widths(lef_folder).items():
        widths.setdefault(name, width)
    return worst(rows, placed, widths, tap_cell, ties)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple taps", description="Measure the worst distance from a cell's diffusion to a tap of its well.")
    parser.add_argument("def_file")
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF (default: lef)")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help=f"largest distance allowed, um (default: {LIMIT_UM})")
    args = parser.parse_args(argv)
    try:
        found = check(args.def_file, args.lef, args.limit)
    except (TapError, cells.CellError) as error:
        print(f"taps failed: {error}", file=sys.stderr, flush=True)
        return 1
    verdict = "within" if found.distance <= args.limit else "beyond"
    print(f"worst tap distance {found.distance:.2f} um ({found.instance}, {found.cell}, {found.well}), {verdict} {args.limit:g} um", flush=True)
    return 0 if found.distance <= args.limit else 1

