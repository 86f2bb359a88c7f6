"""Pad placement search"""

import argparse
import dataclasses
import random
import sys
import time

from .. import cell as cells
from . import place
from . import router
from .. import template as t


def search(name, sites, seed, limit):
    """Gate pad places that let the router wire a cell, from a seeded random order of each group's places.

    Returns (pads in um, attempt) or None after limit attempts.
    """
    cell = dataclasses.replace(cells.load(name), sites=None, pads=None)
    columns = cells.place(cell)
    least = cells.sites_for(cell, columns)
    if sites < least:
        raise ValueError(f"{name} needs at least {least} sites for its diffusion, not {sites}")
    width = sites * t.nm(t.SITE_WIDTH)
    _, terminals, groups, fixed = place.prepare(cell, columns, width)
    options = [router.pad_options(group, t.nm(t.COLUMN_STEP)) for group in groups]
    pins = [*cell.inputs, *cell.outputs]
    draw = random.Random(seed)
    for attempt in range(limit):
        shuffled = [draw.sample(found, len(found)) for found in options]
        choice = next(router._pad_choices(router.Board(width, fixed), groups, shuffled), None)
        if choice is None:
            continue
        _, pads = choice
        pads_um = [(y / 1000, x / 1000) for y, x in pads]
        try:
            router.route(width, fixed, groups, terminals, pins, pads_um)
        except router.RouteError as error:
            print(f"attempt {attempt}: {error}", flush=True)
            continue
        return pads_um, attempt
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple padsearch", description="Search gate pad places that let a cell route.")
    parser.add_argument("cell")
    parser.add_argument("--sites", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--limit", type=int, default=200, help="attempts before giving up")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        found = search(args.cell, args.sites, args.seed, args.limit)
    except (ValueError, cells.CellError) as error:
        print(f"pad search failed: {error}", file=sys.stderr)
        return 1
    if found is None:
        print(f"no routable pad places for {args.cell} at {args.sites} sites in {args.limit} attempts", flush=True)
        return 1
    pads, attempt = found
    print(f"pads for {args.cell} at {args.sites} sites, seed {args.seed}, attempt {attempt}, {time.time() - start:.0f} s:", flush=True)
    print("pads=[" + ", ".join(f"({y:.3f}, {x:.3f})" for y, x in pads) + "]", flush=True)
    return 0

