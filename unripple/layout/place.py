"""Cell layout"""

import datetime
import time

import gdstk

from .. import cell as cells
from .. import devices
from .. import files
from . import router
from .. import template as t
from ..geometry import Rect
from .router import Shape

LAYERS = {
    "nwell": (64, 20), "nwell_label": (64, 5), "pwell_label": (64, 59),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "li1_label": (67, 5), "li1_pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4),
}
HALF_LICON = t.nm(t.WIDTH["licon"]) // 2
EXTRA_SITES = 3
PROGRESS_EVERY = 10  # pad placements between progress lines
PROGRESS_QUIET = 3.0  # seconds of routing after which a progress line is printed in any case
ROUTED_LAYERS = ("li1", "poly", "licon", "mcon", "met1")  # what the router must keep clear of
LI1_EXT = t.nm(t.ENCLOSURE["li1_licon_one"])


class Drawing:
    """A cell drawn as named rectangles, with its pins and labels."""

    def __init__(self, name, width, ports):
        self.name = name
        self.width = width
        self.ports = ports
        self.shapes = []
        self.labels = []

    def add(self, layer, rect, net=None):
        self.shapes.append(Shape(layer, rect, net))

    def of(self, layer, net=None):
        return [s.rect for s in self.shapes if s.layer == layer and (net is None or s.net == net)]

    def gds(self, path=None):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        for shape in self.shapes:
            layer, datatype = LAYERS[shape.layer]
            x0, y0, x1, y1 = shape.rect.um()
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        for text, layer, x, y in self.labels:
            number, datatype = LAYERS[layer]
            top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        if path:
            # a fixed timestamp keeps the file the same from run to run
            files.replace(path, lambda partial: library.write_gds(str(partial), timestamp=datetime.datetime(2026, 1, 1)))
        return library


class SearchReport:
    """Progress lines of the router's pad search at one width, on stdout.

    A line follows the first placement, every PROGRESS_EVERY-th and the last, and any routing pass that
    ends more than PROGRESS_QUIET seconds after the line before, because one placement of a large cell
    can take many seconds.
    """

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.last = time.monotonic()

    def __call__(self, tried, limit, failing, routing_pass):
        now = time.monotonic()
        counted = routing_pass is None and (tried == 1 or tried % PROGRESS_EVERY == 0 or tried == limit)
        if not counted and now - self.last < PROGRESS_QUIET:
            return
        self.last = now
        nets = ", ".join(failing)
        if routing_pass is None:
            print(f"{self.name} at {self.sites} sites: {tried} of {limit} pad placements tried, "
                  f"the best leaves {nets} unrouted", flush=True)
        else:
            print(f"{self.name} at {self.sites} sites: placement {tried} of {limit}, routing pass {routing_pass} "
                  f"of {router.ORDER_PASSES}, the best so far leaves {nets} unrouted", flush=True)


def frame(drawing, implants=True, npc=True):
    """Rails, rail contacts, well, implants and boundary common to every row cell."""
    width = drawing.width
    height = t.nm(t.CELL_HEIGHT)

    # draw the rails
    for net, met1, li1, y in (("VGND", t.VGND_MET1, t.VGND_LI1, 0), ("VPWR", t.VPWR_MET1, t.VPWR_LI1, height)):
        drawing.add("met1", Rect(0, t.nm(met1[0]), width, t.nm(met1[1])), net)
        drawing.add("li1", Rect(0, t.nm(li1[0]), width, t.nm(li1[1])), net)
        for x in t.rail_mcon_x(width / 1000):
            x = t.nm(x)
            half = t.nm(t.WIDTH["mcon"]) // 2
            drawing.add("mcon", Rect(x - half, y - half, x + half, y + half), net)
        drawing.labels.append((net, "met1_label", width // 2, y))

    # draw the well and implants
    over = t.nm(t.NWELL_OVERHANG)
    drawing.add("nwell", Rect(-over, t.nm(t.NWELL[0]), width + over, t.nm(t.NWELL[1])), "VPB")
    if implants:
        over = t.nm(t.IMPLANT_OVERHANG)
        drawing.add("nsdm", Rect(0, -over, width, t.nm(t.NWELL[0])))
        drawing.add("psdm", Rect(0, t.nm(t.NWELL[0]), width, height + over))
    if npc:
        # one band over every row that a poly contact may sit on
        low = t.nm(t.CONTACT_ROWS[0]) - HALF_LICON - t.nm(t.ENCLOSURE["npc_licon"])
        high = t.nm(t.CONTACT_ROWS[-1]) + HALF_LICON + t.nm(t.ENCLOSURE["npc_licon"])
        drawing.add("npc", Rect(0, low, width, high))
    drawing.add("boundary", Rect(0, 0, width, height))
    drawing.labels.append(("VPB", "nwell_label", width // 2, t.nm(t.NWELL[0]) + 200))
    drawing.labels.append(("VNB", "pwell_label", width // 2, t.nm(t.NWELL[0]) - 200))


def needs_contact(cell, columns, column, kind):
    """A diffusion column needs a contact unless it only joins two fingers of a stack."""
    net = column.nets[kind]
    if net in cells.RAILS.values() or net in cell.inputs or net in cell.outputs:
        return True
    places = [(c.j, k) for c in columns if c.j % 2 == 0 for k in ("nfet", "pfet") if c.nets.get(k) == net]
    gates = sum(1 for d in cell.devices if d.g == net)
    # a stack node that a widened diffusion carries over a gate slot is one diffusion, so it needs no wire
    bridged = len({k for _, k in places}) == 1 and all(
        columns[j + 1].nets.get(kind) == cells.BRIDGE for j, _ in sorted(places)[:-1]) and all(
        b - a == 2 for (a, _), (b, _) in zip(sorted(places), sorted(places)[1:]))
    return (len(places) > 1 and not bridged) or gates > 0 or column.ends[kind]


def draw_devices(drawing, cell, columns):
    """Diffusion, gates and diffusion contacts; returns the contact terminals and gate groups."""
    terminals = {}
    half_gate = t.nm(t.GATE_LENGTH) // 2
    end = HALF_LICON + t.nm(t.ENCLOSURE["diff_licon"])
    endcap = t.nm(t.POLY_ENDCAP)

    for kind in ("nfet", "pfet"):
        # draw the fingers
        for column in columns:
            if column.j % 2 == 0 or column.nets[kind] is None:
                continue
            left, right = columns[column.j - 1], columns[column.j + 1]
            y0, y1 = devices.diff_span(kind, column.widths[kind])
            x0 = left.x - (end if left.ends[kind] else 0)
            x1 = right.x + (end if right.ends[kind] else 0)
            drawing.add("diff", Rect(x0, y0, x1, y1), f"{kind}:{column.j}")

        # draw the diffusion contacts
        for column in columns:
            net = column.nets.get(kind)
            if column.j % 2 or net is None or not needs_contact(cell, columns, column, kind):
                continue
            widths = [columns[k].widths.get(kind) for k in (column.j - 1, column.j + 1) if 0 <= k < len(columns)]
            w = min(x for x in widths if x)
            y0, y1 = devices.diff_span(kind, w)
            cuts = devices.contact_column(column.x, y0, y1, column.ends[kind])
            for cut in cuts:
                drawing.add("licon", cut, net)
            strip = Rect(column.x - HALF_LICON, cuts[0].y0 - LI1_EXT, column.x + HALF_LICON, cuts[-1].y1 + LI1_EXT)
            if net == cells.RAILS[kind]:
                if kind == "nfet":
                    strip = Rect(strip.x0, 0, strip.x1, strip.y1)
                else:
                    strip = Rect(strip.x0, strip.y0, strip.x1, t.nm(t.CELL_HEIGHT))
            else:
                terminals.setdefault(net, []).append(router.Terminal(net, strip, kind))
            drawing.add("li1", strip, net)

    # draw the gates
    groups = []
    for column in columns:
        if column.j % 2 == 0:
            continue
        nets = {kind: column.nets.get(kind) for kind in ("nfet", "pfet")}
        present = [k for k in nets if nets[k]]
        if not present:
            continue
        if len(set(nets[k] for k in present)) > 1:
            # split column: each half runs from its diffusion to its own pad row
            for kind, pad_y in (("nfet", t.nm(t.SPLIT_ROWS[0])), ("pfet", t.nm(t.SPLIT_ROWS[1]))):
                low, high = devices.diff_span(kind, column.widths[kind])
                y0, y1 = (low - endcap, pad_y) if kind == "nfet" else (pad_y, high + endcap)
                drawing.add("poly", Rect(column.x - half_gate, y0, column.x + half_gate, y1), nets[kind])
                groups.append(router.GateGroup(nets[kind], [column.x], y0, y1, (pad_y,)))
            continue
        net = nets[present[0]]
        spans = [devices.diff_span(k, column.widths[k]) for k in present]
        y0 = min(s[0] for s in spans) - endcap
        y1 = max(s[1] for s in spans) + endcap
        if "pfet" not in present:
            y1 = router.ROW_Y[1] + router.POLY_PAD_HALF[1]
        if "nfet" not in present:
            y0 = router.ROW_Y[0] - router.POLY_PAD_HALF[1]
        drawing.add("poly", Rect(column.x - half_gate, y0, column.x + half_gate, y1), net)
        last = groups[-1] if groups else None
        if last and last.net == net and len(last.rows) > 1 and last.xs[-1] == columns[column.j - 2].x:
            last.xs.append(column.x)
        else:
            groups.append(router.GateGroup(net, [column.x], y0, y1))
    return terminals, groups


def draw(cell, attempts=None):
    """The whole layout of a described cell, widened a site at a time where its channel cannot be routed.

    attempts: pad placements that the router tries at each width, router.SEARCH_LIMIT unless given.
    """
    if cell.role in ("tap", "fill"):
        return draw_special(cell)
    columns = cells.place(cell)
    least = cells.sites_for(cell, columns)
    for sites in range(least, least + EXTRA_SITES + 1):
        try:
            return _draw_at(cell, columns, sites * t.nm(t.SITE_WIDTH), attempts, SearchReport(cell.name, sites))
        except router.RouteError as error:
            failure = error
        if sites < least + EXTRA_SITES:
            print(f"{cell.name} at {sites} sites: {failure}; widening to {sites + 1} sites", flush=True)
    raise router.RouteError(f"{cell.name}: {failure} (tried {least} to {least + EXTRA_SITES} sites)")


def prepare(cell, columns, width):
    """The frame and devices of a cell at a width, before routing: (drawing, terminals, gate groups, fixed shapes)."""
    drawing = Drawing(cell.name, width, cell.ports)
    frame(drawing)
    terminals, groups = draw_devices(drawing, cell, columns)
    fixed = [s for s in drawing.shapes if s.layer in ROUTED_LAYERS]
    return drawing, terminals, groups, fixed


def _draw_at(cell, columns, width, attempts=None, progress=None):
    drawing, terminals, groups, fixed = prepare(cell, columns, width)
    pins = [*cell.inputs, *cell.outputs]
    shapes, pads = router.route(width, fixed, groups, terminals, pins, cell.pads, attempts, progress)
    for shape in shapes:
        drawing.add(shape.layer, shape.rect, shape.net)

    # label the pins
    for port in pins:
        points = router.covered(drawing.shapes, port, width)
        x, y = points[0]
        drawing.labels.append((port, "li1_label", x, y))
    return drawing


def draw_special(cell):
    sites = cell.sites
    width = sites * t.nm(t.SITE_WIDTH)
    drawing = Drawing(cell.name, width, cell.ports)
    frame(drawing, implants=False, npc=False)
    if cell.role == "fill":
        return drawing

    # draw the substrate and well ties
    inset = t.nm(t.TAP_INSET)
    height = t.nm(t.CELL_HEIGHT)
    size, space = t.nm(t.WIDTH["licon"]), t.nm(t.margin("licon"))
    for net, kind, implant, other in (("VGND", "nfet", "psdm", "nsdm"), ("VPWR", "pfet", "nsdm", "psdm")):
        y0, y1 = devices.diff_span(kind, t.TAP_HEIGHT)
        tie = Rect(inset, y0, width - inset, y1)
        drawing.add("tap", tie, net)
        low, high = (t.nm(y) for y in t.TAP_IMPLANT[kind])
        over, split = t.nm(t.IMPLANT_OVERHANG), t.nm(t.NWELL[0])
        drawing.add(implant, Rect(0, low, width, high))
        if kind == "nfet":
            drawing.add(other, Rect(0, -over, width, low))
            drawing.add(other, Rect(0, high, width, split))
        else:
            drawing.add(other, Rect(0, split, width, low))
            drawing.add(other, Rect(0, high, width, height + over))
        cuts = devices.contact_column(width // 2, y0, y1)
        for cut in cuts:
            drawing.add("licon", cut, net)
        if net == "VGND":
            drawing.add("li1", Rect(cuts[0].x0, 0, cuts[0].x1, cuts[-1].y1 + LI1_EXT), net)
        else:
            drawing.add("li1", Rect(cuts[0].x0, cuts[0].y0 - LI1_EXT, cuts[0].x1, height), net)
    return drawing
