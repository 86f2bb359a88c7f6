"""Transistor primitives"""

import functools
import math
import os
import re
from pathlib import Path

from . import template as t
from .geometry import Rect

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
ZONE = {"nfet": t.NMOS_ZONE, "pfet": t.PMOS_ZONE}


class DeviceError(ValueError):
    pass


class SizeError(DeviceError):
    """A width that the kit's model does not take; reason leaves out the model, for a caller that names it."""

    def __init__(self, kind, reason):
        self.kind = kind
        self.reason = reason
        super().__init__(f"{MODELS[kind]} {reason}")


def um(value):
    """A length in um with at least two decimals."""
    text = f"{value:.3f}".rstrip("0")
    return text + "0" * (2 - len(text.split(".")[1]))


def model_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set, so the model bins of sky130A cannot be read")
    return Path(root) / "sky130A/libs.tech/combined/continuous/models_fet.spice"


@functools.lru_cache(maxsize=None)
def model_bins(model, path=None):
    """The (lmin, lmax, wmin, wmax) of every bin of a subcircuit model, in um."""
    path = Path(path) if path else model_file()
    if not path.is_file():
        raise DeviceError(f"model file {path} is missing")
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(model)}\s", text, re.M)
    if not start:
        raise DeviceError(f"model {model} is not in {path}")
    end = text.index(".ends", start.end())
    body = text[start.end():end].replace("\n+", " ")
    bins = []
    for line in re.finditer(r"^\.model\s+\S+\s+[np]mos(.*)$", body, re.M):
        values = dict(re.findall(r"(\w+)\s*=\s*([-0-9.eE+]+)", line.group(1)))
        bins.append(tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
    if not bins:
        raise DeviceError(f"model {model} in {path} has no bins")
    return tuple(bins)


def least_width(kind, l=t.GATE_LENGTH, path=None):
    """The least width of any bin of a kind's model that covers the length l, in um."""
    widths = [wmin for lmin, lmax, wmin, _ in model_bins(MODELS[kind], path) if lmin - 1e-6 <= l < lmax - 1e-6]
    if not widths:
        raise DeviceError(f"{MODELS[kind]} has no model bin for L = {um(l)} um")
    return round(min(widths), 3)


def check_width(kind, w):
    """Stop on a width that is zero or negative, or off the 0.01 um grid."""
    if kind not in MODELS:
        raise DeviceError(f"unknown device kind {kind!r}; the library uses nfet and pfet")
    if not (w > 0 and math.isfinite(w)):
        raise SizeError(kind, f"W = {um(w) if math.isfinite(w) else w} um is not a width: a width must be above zero")
    if abs(w * 100 - round(w * 100)) > 1e-6:
        raise SizeError(kind, f"W = {w:g} um is not on the 0.01 um grid")


def check_size(kind, w, l=t.GATE_LENGTH):
    """Stop on a size that no bin of the kit's model covers."""
    check_width(kind, w)
    least = least_width(kind, l)
    if w < least - 1e-6:
        raise SizeError(kind, f"W = {um(w)} um is under the least width {um(least)} um at L = {um(l)} um")
    for lmin, lmax, wmin, wmax in model_bins(MODELS[kind]):
        if lmin - 1e-6 <= l < lmax - 1e-6 and wmin - 1e-6 <= w < wmax - 1e-6:
            return
    raise SizeError(kind, f"W = {um(w)} um lies in no model bin at L = {um(l)} um")


def zone_width(kind):
    low, high = ZONE[kind]
    return round(high - low, 3)


def fold(kind, w, fingers=None):
    """Split a total width into equal fingers that fit the zone and lie in a bin."""
    check_width(kind, w)
    limit = zone_width(kind)
    total = t.nm(w)
    first = fingers or max(1, math.ceil(total / t.nm(limit) - 1e-9))
    for count in range(first, (fingers or first + 16) + 1):
        if total % (10 * count):
            continue
        finger = total / count / 1000
        if finger > limit + 1e-9:
            continue
        try:
            check_size(kind, finger)
        except SizeError as error:
            if count == 1:
                raise
            raise SizeError(kind, f"W = {um(w)} um in {count} fingers: a finger's {error.reason}") from None
        return count, finger
    if fingers == 1:
        raise SizeError(kind, f"W = {um(w)} um is wider than one finger of at most {um(limit)} um")
    count = f"{fingers} " if fingers else ""
    raise SizeError(kind, f"W = {um(w)} um cannot be folded into {count}equal fingers of at most {um(limit)} um on the 0.01 um grid")


def contacts_across(w, end=True):
    """Diffusion licons that fit across a finger of width w at the margin spacing.

    At the end of a diffusion the licon has only 0.04 um beside it, so it needs 0.06 um above and below.
    """
    size, space = t.WIDTH["licon"], t.margin("licon")
    edge = t.ENCLOSURE["diff_licon_one"] if end else t.ENCLOSURE["diff_licon"]
    return max(1, int(math.floor((t.nm(w) - 2 * t.nm(edge) + t.nm(space)) / (t.nm(size) + t.nm(space)) + 1e-9)))


def diff_span(kind, w):
    """Lower and upper y of a finger's diffusion in nm, aligned to the rail side of its zone."""
    low, high = ZONE[kind]
    if kind == "nfet":
        return t.nm(low), t.nm(low) + t.nm(w)
    return t.nm(high) - t.nm(w), t.nm(high)


def contact_column(x, y0, y1, end=True):
    """Licons centred on x across the diffusion from y0 to y1 (nm)."""
    count = contacts_across((y1 - y0) / 1000, end)
    size, space = t.nm(t.WIDTH["licon"]), t.nm(t.margin("licon"))
    span = count * size + (count - 1) * space
    bottom = (y0 + y1 - span) // 2
    bottom -= bottom % 5
    return [Rect(x - size // 2, bottom + i * (size + space), x + size // 2, bottom + i * (size + space) + size) for i in range(count)]
