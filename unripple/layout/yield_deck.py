"""Yield deck: margin spacings, side keep-outs and double contacts"""

import argparse
import dataclasses
import itertools
from pathlib import Path

import klayout.db as db

from .. import cell as cells
from .. import template as t

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "boundary": (235, 4),
}
SPACED = ["difftap", "poly", "licon", "li1", "mcon", "met1", "via", "met2"]
MARGIN_RULE = {"difftap": "diff", "poly": "poly", "licon": "licon", "li1": "li1", "mcon": "mcon",
               "met1": "met1", "via": "via", "met2": "met2"}
KEEPOUT_LAYERS = {"difftap": "diff", "poly": "poly", "li1": "li1", "met1": "met1"}

# cut, spacing rule, and the landing layers that bound it with their enclosures (all round, one direction).
# A diffusion contact is bounded by its source or drain region alone, because the li1 strip over a
# contact column can always be lengthened along it. A poly contact, an mcon and a via are bounded by
# both landings, because a track may have to pass beside them.
CUTS = {
    "licon_diff": ("licon", "licon", [("difftap", (0.04, 0.06)), ("sd", (0.0, 0.0))]),
    "licon_poly": ("licon", "licon", [("poly", (0.05, 0.08)), ("li1", (0.0, 0.08))]),
    "mcon": ("mcon", "mcon", [("li1", (0.0, 0.0)), ("met1", (0.03, 0.06))]),
    "via": ("via", "via", [("met1", (0.055, 0.085)), ("met2", (0.055, 0.085))]),
}
CUT_SIZE = {"licon": 0.17, "mcon": 0.17, "via": 0.15}
HEADER = bytes.fromhex("00060002")
ENDLIB = 0x04


class DeckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Finding:
    rule: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}): {self.text}"


def stream_fault(data):
    """Why the bytes are not one whole GDS stream, or None when they are."""
    if not data:
        return "empty file, not a GDS stream"
    if len(data) < len(HEADER) and HEADER.startswith(data):
        return f"cannot be read as GDS (truncated: the file ends at byte {len(data)}, inside the HEADER record)"
    if data[:len(HEADER)] != HEADER:
        return f"not a GDS stream (it starts with {data[:len(HEADER)].hex(' ')}, where a GDS stream starts with the HEADER record {HEADER.hex(' ')})"

    # walk the records up to ENDLIB
    position = 0
    while position < len(data):
        if position + 4 > len(data):
            return f"cannot be read as GDS (truncated: the file ends at byte {len(data)}, inside the record that starts at byte {position})"
        length = int.from_bytes(data[position:position + 2], "big")
        kind = data[position + 2]
        if length < 4 or length % 2:
            return f"cannot be read as GDS (a record of {length} bytes at byte {position})"
        if position + length > len(data):
            return f"cannot be read as GDS (truncated: the file ends at byte {len(data)}, inside a record of {length} bytes that starts at byte {position})"
        position += length
        if kind == ENDLIB:
            # tape writers pad the last block with zeros
            if any(data[position:]):
                return f"cannot be read as GDS ({len(data) - position} bytes follow the ENDLIB record)"
            return None
    return f"cannot be read as GDS (truncated: the file ends at byte {len(data)} without an ENDLIB record)"


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such GDS file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise DeckError(f"{path}: cannot be opened ({error.strerror or error})") from None
    fault = stream_fault(data)
    if fault:
        raise DeckError(f"{path}: {fault}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DeckError(f"{path}: expected one top cell, found {len(tops)}")
    if name and tops[0].name != name:
        raise DeckError(f"{path}: the top cell is {tops[0].name}, not {name}")
    return layout, tops[0]


def regions(layout, top):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        found[name] = region.merged()
    found["difftap"] = (found["diff"] + found["tap"]).merged()
    return found


def _um(layout, value):
    return int(round(value / layout.dbu))


def _where(layout, box):
    centre = box.center()
    return centre.x * layout.dbu, centre.y * layout.dbu


def check_spacing(layout, layers):
    findings = []
    for name in SPACED:
        space = _um(layout, t.margin(MARGIN_RULE[name]))
        for pair in layers[name].space_check(space, False, db.Metrics.Euclidian).each():
            findings.append(Finding(f"margin.{name}", *_where(layout, pair.bbox()), f"{name} spacing under {space * layout.dbu:.3f} um"))

    # poly to diffusion, and diffusion licon to gate
    gate = layers["poly"] & layers["diff"]
    space = _um(layout, t.margin("poly_diff"))
    field_poly = layers["poly"] - layers["difftap"]
    # parallel edges only, as the kit states this rule
    for pair in field_poly.separation_check(layers["difftap"] - layers["poly"], space, False, db.Metrics.Projection).each():
        findings.append(Finding("margin.poly_diff", *_where(layout, pair.bbox()), f"poly to diffusion under {space * layout.dbu:.3f} um"))
    space = _um(layout, t.margin("licon_gate"))
    diff_licon = layers["licon"].interacting(layers["difftap"])
    for pair in diff_licon.separation_check(gate, space, False, db.Metrics.Euclidian).each():
        findings.append(Finding("margin.licon_gate", *_where(layout, pair.bbox()), f"licon to gate under {space * layout.dbu:.3f} um"))
    return findings


def rail_bands(layout, boundary):
    box = boundary.bbox()
    bands = db.Region()
    for low, high in (t.VGND_MET1, t.VPWR_MET1):
        bands.insert(db.Box(box.left, _um(layout, low), box.right, _um(layout, high)))
    return bands


def check_keepout(layout, layers):
    boundary = layers["boundary"]
    box = boundary.bbox()
    findings = []
    rails = rail_bands(layout, boundary)
    for name, rule in KEEPOUT_LAYERS.items():
        keep = _um(layout, t.keepout(rule))
        zone = db.Region()
        zone.insert(db.Box(box.left, box.bottom - 10000, box.left + keep, box.top + 10000))
        zone.insert(db.Box(box.right - keep, box.bottom - 10000, box.right, box.top + 10000))
        shapes = layers[name]
        if name in ("li1", "met1"):
            # rails run to the sides by design
            shapes = shapes - rails
        for inside in (shapes & zone).each():
            findings.append(Finding(f"keepout.{name}", *_where(layout, inside.bbox()), f"{name} within {keep * layout.dbu:.3f} um of a side"))
    return findings


def could_hold_two(layout, piece, size, space, landings):
    """Whether two cuts at the margin spacing fit in one landing piece, in either direction.

    Each landing needs its larger enclosure on one pair of opposite sides, either pair.
    """
    s, sp = _um(layout, size), _um(layout, space)
    length, width = 2 * s + sp, s
    for along_x in (True, False):
        hx, hy = (length, width) if along_x else (width, length)
        for turns in itertools.product((False, True), repeat=len(landings)):
            room = piece.dup()
            for (region, (least, one)), turned in zip(landings, turns):
                ex, ey = _um(layout, one if turned else least), _um(layout, least if turned else one)
                room &= (region & piece.sized(3 * s, 3 * s)).sized(-ex, -ey, 2)
            # a box fits where the room survives erosion by half its size (less one unit, so an exact fit counts)
            if not room.sized(-(hx // 2 - 1), -(hy // 2 - 1), 2).is_empty():
                return True
    return False


def check_contacts(layout, layers):
    findings = []
    boundary = layers["boundary"]
    rails = rail_bands(layout, boundary) if not boundary.is_empty() else db.Region()
    gate_clear = layers["poly"].sized(_um(layout, t.margin("licon_gate")))
    regions = dict(layers)
    regions["sd"] = layers["difftap"] - gate_clear
    for name, (cut, rule, landings) in CUTS.items():
        cuts = layers[cut]
        if name == "licon_diff":
            cuts = cuts.interacting(layers["difftap"])
            pieces = (layers["difftap"] - layers["poly"]).merged()
        elif name == "licon_poly":
            cuts = cuts.interacting(layers["poly"]).not_interacting(layers["difftap"])
            pieces = (layers["poly"] & layers["li1"]).merged()
        else:
            pieces = (regions[landings[0][0]] & regions[landings[1][0]]).merged()
        if name == "mcon":
            # rail contacts are a fixed array of one cut a site
            cuts = cuts.not_inside(rails)
        bounds = [(regions[layer], enclosure) for layer, enclosure in landings]
        for polygon in pieces.each():
            piece = db.Region(polygon)
            if cuts.interacting(piece).count() != 1:
                continue
            if could_hold_two(layout, piece, CUT_SIZE[cut], t.margin(rule), bounds):
                findings.append(Finding(f"double.{name}", *_where(layout, polygon.bbox()), f"one {cut} where two fit"))
    return findings


def check(path, name=None):
    """The findings in one GDS file, whose top cell must be called name where one is given."""
    layout, top = read(path, name)
    layers = regions(layout, top)
    if layers["boundary"].is_empty():
        raise DeckError(f"{path}: the cell has no boundary on 235/4, so its sides are unknown")
    return check_spacing(layout, layers) + check_keepout(layout, layers) + check_contacts(layout, layers)


def library(folder):
    """(path, cell name) of every described cell in a GDS folder, and the files in it that are no described cell."""
    names = [c.name for c in cells.all_cells()]
    if not names:
        raise cells.CellError("no cell is described")
    folder = Path(folder)
    jobs = [(folder / f"{name}.gds", name) for name in names]
    others = sorted(p for p in folder.glob("*.gds") if p.stem not in names)
    return jobs, others


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple yield", description="Check cells against the margin and double-contact rules.")
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    parser.add_argument("--library", metavar="FOLDER", help="check FOLDER/NAME.gds for every described cell, and fail on a missing one")
    try:
        args = parser.parse_args(argv)
        if bool(args.gds) == (args.library is not None):
            parser.error("give either GDS files or --library FOLDER")
    except SystemExit as stop:
        return stop.code

    # list the files
    if args.library is None:
        jobs = [(path, None) for path in args.gds]
    else:
        try:
            jobs, others = library(args.library)
        except cells.CellError as error:
            print(f"ERROR {Path(cells.__file__).parent / 'cells'}: {error}", flush=True)
            return 1
        if not Path(args.library).is_dir():
            print(f"ERROR {args.library}: no such folder", flush=True)
        for path in others:
            print(f"skip {path}: no described cell of that name", flush=True)

    # check each file
    failed = missing = 0
    for path, name in jobs:
        if name and not Path(path).is_file():
            print(f"ERROR {path}: no GDS for cell {name}", flush=True)
            failed += 1
            missing += 1
            continue
        try:
            findings = check(path, name)
        except DeckError as error:
            print(f"ERROR {error}", flush=True)
            failed += 1
            continue
        for finding in findings:
            print(f"{Path(path).stem}: {finding}", flush=True)
        print(f"{'FAIL' if findings else 'PASS'} {Path(path).stem}: {len(findings)} findings", flush=True)
        failed += bool(findings)
    print(f"yield deck: {len(jobs) - failed} of {len(jobs)} cells clean{f', {missing} missing' if missing else ''}", flush=True)
    return 1 if failed else 0

