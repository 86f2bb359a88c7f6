"""Grid maze router for nets that no straight pattern can carry"""

import heapq

from .. import template as t
from ..geometry import Rect
from .board import Board, Shape

HALF_LI1 = t.nm(t.WIDTH["li1"]) // 2
HALF_MCON = t.nm(t.WIDTH["mcon"]) // 2
HALF_MET1 = t.nm(t.WIDTH["met1"]) // 2
MET1_PAD = (HALF_MCON + t.nm(t.ENCLOSURE["met1_mcon_one"]), HALF_MCON + t.nm(t.ENCLOSURE["met1_mcon"]))
COST = {"li1": 1.0, "met1": 0.7, "mcon": 4.0}
RETRIES = 24


def levels():
    """li1 levels: every half track, with the rows of poly contacts in place of the levels beside them."""
    rows = [t.nm(y) for y in t.CONTACT_ROWS]
    found = set(rows)
    for k in range(20):
        y = t.nm(t.MET1_TRACK_Y0) + k * t.nm(t.TRACK_PITCH) // 2
        if y <= t.nm(t.met1_tracks()[-1]) and all(abs(y - row) > 100 for row in rows):
            found.add(y)
    return sorted(found)


LI1_LEVELS = levels()
MET1_LEVELS = [y for y in (t.nm(v) for v in t.met1_tracks()) if y in LI1_LEVELS]


def columns(width):
    step, first = t.nm(t.COLUMN_STEP), t.nm(t.FIRST_COLUMN_X)
    keep = t.nm(t.keepout("li1")) + HALF_LI1
    xs = []
    x = first
    while x <= width - keep:
        xs.append(x)
        x += step
    return xs


def _node_shapes(node, net):
    layer, x, y = node
    half = HALF_LI1 if layer == "li1" else HALF_MET1
    return [Shape(layer, Rect(x - half, y - half, x + half, y + half), net)]


def _contact_shapes(x, y, net):
    return [Shape("met1", Rect(x - MET1_PAD[0], y - MET1_PAD[1], x + MET1_PAD[0], y + MET1_PAD[1]), net),
            Shape("mcon", Rect(x - HALF_MCON, y - HALF_MCON, x + HALF_MCON, y + HALF_MCON), net),
            Shape("li1", Rect(x - HALF_LI1, y - HALF_LI1, x + HALF_LI1, y + HALF_LI1), net)]


def _move_shapes(a, b, net):
    """Wire between two neighbouring nodes of one layer, or the contact of a layer change."""
    if a[0] != b[0]:
        return _contact_shapes(a[1], a[2], net)
    layer, x0, y0 = a
    _, x1, y1 = b
    half = HALF_LI1 if layer == "li1" else HALF_MET1
    return [Shape(layer, Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net)]


def _neighbours(node, xs, via_ok):
    layer, x, y = node
    i = xs.index(x)
    if layer == "li1":
        k = LI1_LEVELS.index(y)
        if i > 0:
            yield ("li1", xs[i - 1], y)
        if i + 1 < len(xs):
            yield ("li1", xs[i + 1], y)
        if k > 0:
            yield ("li1", x, LI1_LEVELS[k - 1])
        if k + 1 < len(LI1_LEVELS):
            yield ("li1", x, LI1_LEVELS[k + 1])
        if y in MET1_LEVELS and via_ok:
            yield ("met1", x, y)
    else:
        if i > 0:
            yield ("met1", xs[i - 1], y)
        if i + 1 < len(xs):
            yield ("met1", xs[i + 1], y)
        if via_ok:
            yield ("li1", x, y)


def _step_cost(a, b):
    if a[0] != b[0]:
        return COST["mcon"]
    return COST[a[0]] * (abs(a[1] - b[1]) + abs(a[2] - b[2])) / t.nm(t.COLUMN_STEP)


def _covered_nodes(rect, xs):
    """li1 nodes whose whole square lies on a terminal's li1."""
    found = []
    for x in xs:
        if rect.x0 <= x - HALF_LI1 and x + HALF_LI1 <= rect.x1:
            for y in LI1_LEVELS:
                if rect.y0 <= y - HALF_LI1 and y + HALF_LI1 <= rect.y1:
                    found.append(("li1", x, y))
    return found


def _search(board, net, sources, targets, xs, blocked):
    """Least-cost path from any source node to any target node, each step clear of other nets."""
    targets = set(targets)
    queue = [(0.0, n, None) for n in sorted(sources)]
    heapq.heapify(queue)
    came, best = {}, {n: 0.0 for n in sources}
    while queue:
        cost, node, parent = heapq.heappop(queue)
        if node in came:
            continue
        came[node] = parent
        if node in targets:
            path = [node]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        for following in _neighbours(node, xs, True):
            if following in came or following in blocked:
                continue
            shapes = _move_shapes(node, following, net) + _node_shapes(following, net)
            if any(_other_net_conflict(board, s) for s in shapes):
                continue
            total = cost + _step_cost(node, following)
            if total < best.get(following, float("inf")):
                best[following] = total
                heapq.heappush(queue, (total, following, node))
    return None


def _other_net_conflict(board, shape):
    return board.crowds(shape) is not None


def _path_shapes(path, net):
    shapes = []
    for a, b in zip(path, path[1:]):
        shapes += _move_shapes(a, b, net)
    return shapes


def route_net(board, net, terminals, width):
    """Shapes that join every terminal of one net, or None where the grid holds no clean path."""
    xs = columns(width)
    terms = sorted(terminals, key=lambda term: (term.rect.x0, term.rect.y0))
    tree = set(_covered_nodes(terms[0].rect, xs))
    if not tree:
        return None
    trial = Board(board.width, board.shapes)
    added = []
    for term in terms[1:]:
        goal = set(_covered_nodes(term.rect, xs))
        if not goal:
            return None
        if goal & tree:
            tree |= goal
            continue
        blocked = set()
        for _ in range(RETRIES):
            path = _search(trial, net, tree, goal, xs, blocked)
            if path is None:
                return None
            shapes = _path_shapes(path, net)
            failed = _first_failure(trial, shapes)
            if failed is None:
                trial.add(shapes)
                added += shapes
                tree |= set(path) | goal
                break
            # block the node nearest the failing shape and look again
            rect = shapes[failed].rect
            blocked.add(min(path[1:-1] or path, key=lambda n: abs(n[1] - (rect.x0 + rect.x1) // 2) + abs(n[2] - (rect.y0 + rect.y1) // 2)))
        else:
            return None
    return added


def _first_failure(board, shapes):
    """Index of a shape that crowds another net, or of one beside a notch or neck of the whole path."""
    for index, shape in enumerate(shapes):
        if board.crowds(shape):
            return index
    if board.own_net_problem(shapes) is None:
        return None
    for index, shape in enumerate(shapes):
        if board.own_net_problem([shape]):
            return index
    return len(shapes) // 2
