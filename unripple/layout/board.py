"""The shapes of the cell routers and the board that checks their spacing"""

import dataclasses

import klayout.db as db

from .. import template as t
from ..geometry import Rect

SPACING = {layer: t.nm(t.margin(layer)) for layer in ("li1", "met1", "poly", "licon", "mcon", "diff")}
WIDTH = {layer: t.nm(t.WIDTH[layer]) for layer in ("li1", "met1", "poly", "licon", "mcon")}


@dataclasses.dataclass(frozen=True)
class Shape:
    layer: str
    rect: Rect
    net: str


class Board:
    """Shapes placed so far, with the margin spacing between nets and the side keep-outs."""

    def __init__(self, width, shapes=()):
        self.width = width
        self.shapes = list(shapes)

    def crowds(self, shape):
        """A keep-out or another net's shape that this shape comes too close to."""
        keep = t.KEEPOUT.get(shape.layer)
        if keep is not None and (shape.rect.x0 < t.nm(keep) or shape.rect.x1 > self.width - t.nm(keep)):
            return f"{shape.layer} of {shape.net} inside the side keep-out"
        space = SPACING.get(shape.layer)
        if space is None:
            return None
        for other in self.shapes:
            if other.layer == shape.layer and other.net != shape.net and shape.rect.gap(other.rect) < space:
                return f"{shape.layer} of {shape.net} too close to {other.net}"
        return None

    def own_net_problem(self, shapes):
        """A notch or a neck that new shapes make with their own nets, judged on the merged pieces."""
        groups = {}
        for shape in shapes:
            if shape.layer in SPACING:
                groups.setdefault((shape.layer, shape.net), []).append(shape.rect)
        for (layer, net), rects in groups.items():
            space = SPACING[layer]
            window = db.Box()
            for rect in rects:
                window += db.Box(rect.x0, rect.y0, rect.x1, rect.y1)
            window = window.enlarged(space, space)
            region = db.Region()
            for rect in rects:
                region.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
            reach = window.enlarged(space, space)
            for other in self.shapes:
                if other.layer == layer and other.net == net and reach.overlaps(db.Box(other.rect.x0, other.rect.y0, other.rect.x1, other.rect.y1)):
                    region.insert(db.Box(other.rect.x0, other.rect.y0, other.rect.x1, other.rect.y1))
            region.merge()
            near = [db.Box(r.x0, r.y0, r.x1, r.y1).enlarged(space, space) for r in rects]
            for pair in region.space_check(space, False, db.Metrics.Euclidian).each():
                if any(pair.bbox().overlaps(box) for box in near):
                    return f"{layer} of {net} leaves a notch"
            width = WIDTH.get(layer)
            for pair in (region.width_check(width, False, db.Metrics.Euclidian).each() if width else []):
                if any(pair.bbox().overlaps(box) for box in near):
                    return f"{layer} of {net} leaves a neck"
        return None

    def conflicts(self, shape):
        return self.crowds(shape) or self.own_net_problem([shape])

    def fits(self, shapes):
        return all(self.crowds(shape) is None for shape in shapes) and self.own_net_problem(shapes) is None

    def add(self, shapes):
        self.shapes.extend(shapes)
