"""Yield deck test layouts"""

import gdstk

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "boundary": (235, 4),
}
WIDTH = {"diff": 0.42, "tap": 0.42, "poly": 0.15, "licon": 0.17, "li1": 0.17, "mcon": 0.17, "met1": 0.14, "via": 0.15, "met2": 0.14}


def write(path, rects, boundary=(0.0, 0.0, 4.6, 4.08)):
    """Write rectangles [(layer, x0, y0, x1, y1)] and a cell boundary to a GDS file."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    if boundary:
        cell.add(gdstk.rectangle(boundary[:2], boundary[2:], layer=235, datatype=4))
    for layer, x0, y0, x1, y1 in rects:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def pair(layer, gap):
    """Two shapes of one layer side by side, gap um apart, in the middle of the cell."""
    w = WIDTH[layer]
    x0 = 1.5
    if layer in ("licon", "mcon", "via"):
        return [(layer, x0, 1.8, x0 + w, 1.8 + w), (layer, x0 + w + gap, 1.8, x0 + 2 * w + gap, 1.8 + w)]
    return [(layer, x0, 1.5, x0 + w, 2.5), (layer, x0 + w + gap, 1.5, x0 + 2 * w + gap, 2.5)]


def poly_to_diff(gap):
    """Field poly running beside a diffusion."""
    return [("diff", 1.5, 1.5, 2.2, 2.2), ("poly", 2.2 + gap, 1.3, 2.35 + gap, 2.4)]


def licon_to_gate(gap):
    """A diffusion contact beside a gate."""
    gate_x = 1.5 + 0.04 + 0.17 + gap
    return [("diff", 1.5, 1.5, gate_x + 0.15 + 0.3, 2.15), ("poly", gate_x, 1.37, gate_x + 0.15, 2.28),
            ("licon", 1.54, 1.74, 1.71, 1.91), ("li1", 1.54, 1.66, 1.71, 1.99)]


def side(layer, distance, right=False, width=4.6):
    """A shape whose nearest edge lies distance um from a side of the cell."""
    w = max(WIDTH[layer], 0.3)
    if right:
        return [(layer, width - distance - w, 1.5, width - distance, 2.5)]
    return [(layer, distance, 1.5, distance + w, 2.5)]


def diff_contacts(height, cuts):
    """A source strip on a diffusion of the given height with one or two licons."""
    y0 = 0.5
    rects = [("diff", 1.0, y0, 1.45, y0 + height)]
    if cuts == 1:
        centre = y0 + height / 2
        rects.append(("licon", 1.2, round(centre - 0.085, 3), 1.37, round(centre + 0.085, 3)))
        rects.append(("li1", 1.2, round(centre - 0.165, 3), 1.37, round(centre + 0.165, 3)))
    else:
        rects += [("licon", 1.2, y0 + 0.06, 1.37, y0 + 0.23), ("licon", 1.2, y0 + 0.42, 1.37, y0 + 0.59)]
        rects.append(("li1", 1.2, y0 - 0.02, 1.37, y0 + 0.67))
    return rects


def rail_contacts(width=4.6):
    """The rails with one mcon a site, which the deck must not count as groups."""
    rects = [("li1", 0.0, -0.085, width, 0.085), ("met1", 0.0, -0.24, width, 0.24)]
    x = 0.23
    while x < width:
        rects.append(("mcon", round(x - 0.085, 3), -0.085, round(x + 0.085, 3), 0.085))
        x += 0.46
    return rects


def routed_mcon(length, cuts):
    """An mcon landing where li1 and met1 overlap over the given length."""
    rects = [("li1", 1.0, 1.5, 1.0 + length, 1.67), ("met1", 0.94, 1.47, 1.06 + length, 1.70)]
    rects.append(("mcon", 1.0, 1.5, 1.17, 1.67))
    if cuts == 2:
        rects.append(("mcon", 1.38, 1.5, 1.55, 1.67))
    return rects


def between_gates(height, cuts):
    """A drain region between two gates 0.46 um apart, with one or two licons."""
    rects = [("diff", 1.0, 0.5, 2.3, 0.5 + height), ("poly", 1.345, 0.37, 1.495, 0.63 + height),
             ("poly", 1.805, 0.37, 1.955, 0.63 + height)]
    x0 = 1.565
    if cuts == 1:
        centre = 0.5 + height / 2
        rects += [("licon", x0, round(centre - 0.085, 3), x0 + 0.17, round(centre + 0.085, 3)),
                  ("li1", x0, round(centre - 0.165, 3), x0 + 0.17, round(centre + 0.165, 3))]
    else:
        rects += [("licon", x0, 0.56, x0 + 0.17, 0.73), ("licon", x0, 0.92, x0 + 0.17, 1.09), ("li1", x0, 0.48, x0 + 0.17, 1.17)]
    return rects


def poly_pad(length, cuts):
    """A poly pad in the channel under a li1 bar, with one or two licons along it."""
    rects = [("poly", 1.0, 1.635, 1.0 + length, 1.965), ("li1", 0.97, 1.715, 1.03 + length, 1.885)]
    rects.append(("licon", 1.05, 1.715, 1.22, 1.885))
    if cuts == 2:
        rects.append(("licon", 1.41, 1.715, 1.58, 1.885))
    return rects


def routed_via(length, cuts, space=0.19, bound="met2"):
    """A via landing where met1 and met2 overlap over the given length, 0.26 um tall.

    The bound metal ends with the overlap; the other runs on 0.2 um past both ends.
    """
    other = {"met1": "met2", "met2": "met1"}[bound]
    x0, y0, height = 1.0, 1.5, 0.26
    rects = [(bound, x0, y0, round(x0 + length, 3), y0 + height),
             (other, x0 - 0.2, y0, round(x0 + length + 0.2, 3), y0 + height)]
    left = x0 + 0.085
    rects.append(("via", left, y0 + 0.055, round(left + 0.15, 3), y0 + 0.205))
    if cuts == 2:
        right = round(left + 0.15 + space, 3)
        rects.append(("via", right, y0 + 0.055, round(right + 0.15, 3), y0 + 0.205))
    return rects
