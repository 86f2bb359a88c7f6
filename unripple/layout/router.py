"""Channel router"""

import dataclasses

from . import maze
from .board import Board, Shape
from .. import template as t
from ..geometry import Rect

ROW_Y = [t.nm(y) for y in t.CHANNEL_ROWS]
CHANNEL_TRACKS = [t.nm(y) for y in t.met1_tracks() if t.CHANNEL[0] < y < t.CHANNEL[1]]
ZONE_TRACKS = {
    "nfet": [t.nm(y) for y in t.met1_tracks() if t.NMOS_ZONE[0] < y < t.NMOS_ZONE[1]],
    "pfet": [t.nm(y) for y in t.met1_tracks() if t.PMOS_ZONE[0] < y < t.PMOS_ZONE[1]],
}
HALF = {"li1": t.nm(t.WIDTH["li1"]) // 2, "licon": t.nm(t.WIDTH["licon"]) // 2, "mcon": t.nm(t.WIDTH["mcon"]) // 2}
LI1_PAD_HALF_Y = HALF["licon"] + t.nm(t.ENCLOSURE["li1_licon_one"])
POLY_PAD_HALF = (HALF["licon"] + t.nm(t.ENCLOSURE["poly_licon"]), HALF["licon"] + t.nm(t.ENCLOSURE["poly_licon_one"]))
MET1_PAD_HALF = (HALF["mcon"] + t.nm(t.ENCLOSURE["met1_mcon_one"]), HALF["mcon"] + t.nm(t.ENCLOSURE["met1_mcon"]))
MET1_HALF = t.nm(t.WIDTH["met1"]) // 2
SEARCH_LIMIT = 400
ORDER_PASSES = 4


class RouteError(RuntimeError):
    pass


@dataclasses.dataclass
class Terminal:
    """A li1 piece that a net must reach: a diffusion contact strip or a gate pad."""
    net: str
    rect: Rect
    side: str  # "nfet", "pfet" or "gate"


@dataclasses.dataclass
class GateGroup:
    net: str
    xs: list  # gate column centres in nm, left to right
    y0: int  # lowest poly of the columns
    y1: int
    rows: tuple = tuple(ROW_Y)  # pad centres that the group may use


def li1_box(x0, y0, x1, y1):
    return Rect(min(x0, x1) - HALF["li1"], min(y0, y1), max(x0, x1) + HALF["li1"], max(y0, y1))


def pad_shapes(group, y, x):
    """Poly pad, licon and li1 of a gate group's contact centred at (x, y)."""
    hx, hy = POLY_PAD_HALF
    left, right = min(x - hx, group.xs[0] - t.nm(t.GATE_LENGTH) // 2), max(x + hx, group.xs[-1] + t.nm(t.GATE_LENGTH) // 2)
    poly = Shape("poly", Rect(left, y - hy, right, y + hy), group.net)
    licon = Shape("licon", Rect(x - HALF["licon"], y - HALF["licon"], x + HALF["licon"], y + HALF["licon"]), group.net)
    li1 = Shape("li1", Rect(x - HALF["li1"], y - LI1_PAD_HALF_Y, x + HALF["li1"], y + LI1_PAD_HALF_Y), group.net)
    return [poly, licon, li1]


def pad_options(group, step):
    xs = [group.xs[0] - step, *group.xs, group.xs[-1] + step]
    return [(y, x) for x in xs for y in group.rows]


def _centre_x(rect):
    return (rect.x0 + rect.x1) // 2


def net_options(net, terminals):
    """Candidate wiring of one net, li1 first and then met1 in the channel."""
    xs = sorted({_centre_x(term.rect) for term in terminals})
    options = []
    for row, y in enumerate(ROW_Y):
        shapes = [Shape("li1", Rect(xs[0] - HALF["li1"], y - HALF["li1"], xs[-1] + HALF["li1"], y + HALF["li1"]), net)]
        shapes += [Shape("li1", _stub(term, y, y), net) for term in terminals]
        options.append(("li1", row, [s for s in shapes if s.rect.height > 0]))
    sides = {term.side for term in terminals}
    zone_tracks = ZONE_TRACKS[sides.pop()] if len(sides) == 1 and sides <= {"nfet", "pfet"} else []
    for y in zone_tracks + CHANNEL_TRACKS:
        shapes = []
        for term in terminals:
            x = _centre_x(term.rect)
            shapes.append(Shape("li1", _reach(term, y - HALF["mcon"], y + HALF["mcon"]), net))
            shapes.append(Shape("mcon", Rect(x - HALF["mcon"], y - HALF["mcon"], x + HALF["mcon"], y + HALF["mcon"]), net))
            shapes.append(Shape("met1", Rect(x - MET1_PAD_HALF[0], y - MET1_PAD_HALF[1], x + MET1_PAD_HALF[0], y + MET1_PAD_HALF[1]), net))
        if len(xs) > 1:
            shapes.append(Shape("met1", Rect(xs[0], y - MET1_HALF, xs[-1], y + MET1_HALF), net))
        options.append(("met1", y, [s for s in shapes if s.rect.height > 0]))
    return options


def _reach(term, low, high):
    """li1 from a terminal that covers the band [low, high], for a contact on it."""
    x = _centre_x(term.rect)
    return li1_box(x, min(term.rect.y0, low), x, max(term.rect.y1, high))


def _stub(term, low, high):
    """li1 from a terminal to the band [low, high]."""
    x = _centre_x(term.rect)
    if term.side == "nfet":
        return li1_box(x, term.rect.y0, x, max(term.rect.y1, high + HALF["li1"] * (low == high)))
    if term.side == "pfet":
        return li1_box(x, min(term.rect.y0, low - HALF["li1"] * (low == high)), x, term.rect.y1)
    bottom = min(term.rect.y0, low - HALF["li1"] * (low == high))
    top = max(term.rect.y1, high + HALF["li1"] * (low == high))
    return li1_box(x, bottom, x, top)


def route(width, fixed, groups, terminals, pins, pads=None, limit=None, progress=None):
    """Place gate pads and wire every net; returns (shapes, chosen pads).

    fixed: shapes already drawn (diffusion, gates, contact strips, rails).
    groups: gate groups needing a contact. terminals: {net: [Terminal]} of diffusion contacts.
    pins: port nets that must cover two points of the pin grid.
    limit: pad placements to try, SEARCH_LIMIT unless given.
    progress: called as progress(tried, limit, failing, routing_pass) after every routing pass that leaves
    nets unrouted and with routing_pass None after every placement that fails, where failing lists the nets
    that the best attempt so far leaves unrouted.
    """
    limit = SEARCH_LIMIT if limit is None else limit
    if limit < 1:
        raise RouteError(f"the count of pad placements must be 1 or more, not {limit}")
    step = t.nm(t.COLUMN_STEP)
    options = [pad_options(group, step) for group in groups]
    if pads is not None:
        if len(pads) != len(groups):
            raise RouteError(f"{len(pads)} pads are given for {len(groups)} gate groups")
        options = [[(t.nm(y), t.nm(x))] for y, x in pads]
    best = None
    tried = 0
    for choice in _pad_choices(Board(width, fixed), groups, options):
        tried += 1
        if tried > limit:
            break
        board, pads = choice
        # inputs take their pin shapes first, so that the wiring goes round them
        board = Board(board.width, board.shapes)
        gated = {group.net for group in groups}
        failed = _cover_pins(board, [pin for pin in pins if pin in gated])
        if not failed:
            passed = None
            if progress:
                passed = lambda number, failing: progress(tried, limit, _fewest(best, failing), number)
            failed, board = _route_nets(board, groups, pads, terminals, passed)
        if not failed:
            failed = _cover_pins(board, [pin for pin in pins if pin not in gated])
        if not failed:
            return board.shapes[len(fixed):], pads
        if best is None or len(failed) < len(best):
            best = failed
        if progress:
            progress(tried, limit, sorted(best), None)
    if not tried:
        stuck = _uncontactable(Board(width, fixed), groups, options)
        raise RouteError(f"gates cannot be contacted: no pad fits for {', '.join(stuck)}")
    nets = sorted(best) if best else sorted({g.net for g in groups})
    raise RouteError(f"channel cannot be routed: no room for nets {', '.join(nets)} after {min(tried, limit)} of at most {limit} pad placements")


def _fewest(best, failing):
    """The shorter of two lists of failed nets, the earlier one on a tie, sorted."""
    return sorted(failing if best is None or len(failing) < len(best) else best)


def _uncontactable(board, groups, options):
    """The gate groups with no pad that fits even on its own, or else all of them."""
    alone = [f"{g.net} at x = {g.xs[0] / 1000:.3f} um" for g, opts in zip(groups, options)
             if not any(board.fits(pad_shapes(g, y, x)) for y, x in opts)]
    return alone or [f"{g.net} at x = {g.xs[0] / 1000:.3f} um" for g in groups]


def _pad_choices(board, groups, options, index=0, pads=()):
    if index == len(groups):
        yield board, list(pads)
        return
    for y, x in options[index]:
        shapes = pad_shapes(groups[index], y, x)
        if board.fits(shapes):
            yield from _pad_choices(Board(board.width, board.shapes + shapes), groups, options, index + 1, pads + ((y, x),))


def _route_nets(board, groups, pads, terminals, progress=None):
    """Wire every net; where some fail, route again with the failed nets first, a fixed number of times.

    progress, where given, is called as progress(pass number, failed nets of the best pass so far) after every
    pass that fails.
    """
    by_net = {net: list(terms) for net, terms in terminals.items()}
    for group, (y, x) in zip(groups, pads):
        li1 = pad_shapes(group, y, x)[2]
        by_net.setdefault(group.net, []).append(Terminal(group.net, li1.rect, "gate"))
    order = sorted((n for n in by_net if len(by_net[n]) > 1), key=lambda n: (-len(by_net[n]), n))
    best = None
    for number in range(1, ORDER_PASSES + 1):
        failed, routed = _route_in_order(board, by_net, order)
        if not failed:
            return [], routed
        if best is None or len(failed) < len(best[0]):
            best = (failed, routed)
        if progress:
            progress(number, best[0])
        order = failed + [n for n in order if n not in failed]
    return best


def _route_in_order(board, by_net, order):
    board = Board(board.width, board.shapes)
    failed = []
    for net in order:
        terms = by_net[net]
        for kind, where, shapes in net_options(net, terms):
            if board.fits(shapes):
                board.add(shapes)
                break
        else:
            shapes = maze.route_net(board, net, terms, board.width)
            if shapes is None:
                failed.append(net)
            else:
                board.add(shapes)
    return failed, board


def _cover_pins(board, pins):
    failed = []
    for net in pins:
        if not _extend_pin(board, net):
            failed.append(net)
    return failed


def grid_points(width):
    xs = range(t.nm(t.PIN_GRID_X0), width, t.nm(t.SITE_WIDTH))
    ys = range(t.nm(t.PIN_GRID_Y0), t.nm(t.CELL_HEIGHT), t.nm(t.TRACK_PITCH))
    return [(x, y) for x in xs for y in ys]


def covered(shapes, net, width):
    rects = [s.rect for s in shapes if s.layer == "li1" and s.net == net]
    return [p for p in grid_points(width) if any(r.contains(*p) for r in rects)]


def _extend_pin(board, net):
    """Add li1 so that a port's net covers two points of the pin grid."""
    for _ in range(2):
        points = covered(board.shapes, net, board.width)
        if len(points) >= 2:
            return True
        rects = [s.rect for s in board.shapes if s.layer == "li1" and s.net == net]
        candidates = []
        for (x, y) in grid_points(board.width):
            if (x, y) in points:
                continue
            for r in rects:
                h = HALF["li1"]
                if r.x0 <= x + h and r.x1 >= x - h:
                    ry = min(max(y, r.y0), r.y1)
                    if abs(ry - y) <= 2 * t.nm(t.TRACK_PITCH):
                        x0, x1 = x - h, x + h
                        if r.x1 < x1:
                            x0 = min(x0, r.x1 - 2 * h)
                        if r.x0 > x0:
                            x1 = max(x1, r.x0 + 2 * h)
                        candidates.append((abs(ry - y), x, y, Rect(x0, min(y - h, ry), x1, max(y + h, ry))))
                if r.y0 <= y + h and r.y1 >= y - h:
                    rx = min(max(x, r.x0), r.x1)
                    if abs(rx - x) <= t.nm(t.SITE_WIDTH):
                        y0, y1 = y - h, y + h
                        if r.y1 < y1:
                            y0 = min(y0, r.y1 - 2 * h)
                        if r.y0 > y0:
                            y1 = max(y1, r.y0 + 2 * h)
                        candidates.append((abs(rx - x), x, y, Rect(min(x - h, rx), y0, max(x + h, rx), y1)))
        # prefer an extension near the middle of the channel, then the shortest
        middle = (ROW_Y[0] + ROW_Y[1]) // 2
        for _, _, _, extension in sorted(candidates, key=lambda c: (abs(c[2] - middle), c[0], c[1], c[2])):
            shape = Shape("li1", extension, net)
            if board.fits([shape]):
                board.add([shape])
                break
        else:
            return False
    return len(covered(board.shapes, net, board.width)) >= 2
