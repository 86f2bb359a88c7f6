"""Cell descriptions and column placement"""

import dataclasses
import importlib
import math
import pkgutil

from . import devices
from . import template as t

RAILS = {"nfet": "VGND", "pfet": "VPWR"}
BODIES = {"nfet": "VNB", "pfet": "VPB"}
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
BRIDGE = ""  # a gate slot with diffusion and no gate, in a widened source or drain


class CellError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    w: str
    fingers: int = None


@dataclasses.dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    sizes: dict = dataclasses.field(default_factory=dict)
    devices: list = dataclasses.field(default_factory=list)
    nmos_order: list = dataclasses.field(default_factory=list)
    pmos_order: list = dataclasses.field(default_factory=list)
    kit: str = ""
    role: str = "logic"
    sites: int = None
    weights: dict = dataclasses.field(default_factory=lambda: {"delay": 1.0, "energy": 1.0, "area": 1.0})
    start: dict = dataclasses.field(default_factory=dict)
    legal: str = ""
    wide: list = dataclasses.field(default_factory=list)  # nets whose shared diffusion is widened to let li1 cross
    settle_ns: float = 3.0  # time an output is given to settle after an edge, beyond its load's share
    pads: list = None  # (y, x) in um of each gate group's contact, left to right, where the search is not left to the router

    @property
    def ports(self):
        return sorted([*self.inputs, *self.outputs, *SUPPLIES])

    def width_of(self, device):
        try:
            value = eval(str(device.w), {"__builtins__": {}}, dict(self.sizes))
        except Exception as error:
            raise CellError(f"{self.name}: width {device.w!r} of {device.name} cannot be evaluated: {error}") from None
        return round(float(value), 3)

    def fingers(self):
        """{device name: (finger count, finger width)}"""
        return {d.name: devices.fold(d.kind, self.width_of(d), d.fingers) for d in self.devices}

    def check(self):
        names = [d.name for d in self.devices]
        if len(set(names)) != len(names):
            raise CellError(f"{self.name}: device names repeat")
        for order, kind in ((self.nmos_order, "nfet"), (self.pmos_order, "pfet")):
            wanted = sorted(d.name for d in self.devices if d.kind == kind)
            if sorted(order) != wanted:
                raise CellError(f"{self.name}: the {kind} order {order} does not list exactly the {kind} devices {wanted}")
        nets = {n for d in self.devices for n in (d.d, d.g, d.s)}
        for port in [*self.inputs, *self.outputs]:
            if self.devices and port not in nets:
                raise CellError(f"{self.name}: port {port} touches no device")


@dataclasses.dataclass
class Column:
    """One place of the column grid: diffusion (even j) or gate (odd j)."""
    j: int
    nets: dict  # kind -> net name, or None where the row has nothing
    widths: dict = dataclasses.field(default_factory=dict)  # gate columns: kind -> finger width
    ends: dict = dataclasses.field(default_factory=dict)  # diffusion columns: kind -> True at a diffusion end

    @property
    def x(self):
        return t.nm(t.column_x(self.j))


def _orientations(cell, order, fingers):
    """The first net of each device that gives the row the fewest diffusion breaks.

    Among equal rows the one that keeps each device source first, earliest devices first, wins.
    """
    by_name = {d.name: d for d in cell.devices}
    best = {(None, None): (0, ())}  # (last net, last width) -> (breaks, flips)
    for name in order:
        device = by_name[name]
        count, width = fingers[name]
        following = {}
        for flip, first in enumerate((device.s, device.d)):
            second = device.d if first == device.s else device.s
            last = second if count % 2 else first
            for (previous, previous_width), (breaks, flips) in best.items():
                joined = previous is None or (previous == first and previous_width == width)
                option = (breaks + (not joined), flips + (flip,))
                key = (last, width)
                if key not in following or option < following[key]:
                    following[key] = option
        best = following
    _, flips = min(best.values())
    return [by_name[name].d if flip else by_name[name].s for name, flip in zip(order, flips)]


def _chain(cell, kind, order, fingers):
    """The diffusion and gate sequence of one row: [net, gate, net, gate, ..., net], None for a break.

    Fingers of unequal width never share a diffusion: at a 0.46 um gate pitch the step would sit
    closer than 0.25 um to the wider gate or 0.085 um to the narrower one.
    """
    sequence, widths = [], []
    by_name = {d.name: d for d in cell.devices}
    for name, first in zip(order, _orientations(cell, order, fingers)):
        device = by_name[name]
        count, width = fingers[name]
        second = device.d if first == device.s else device.s
        if sequence and (sequence[-1] != first or widths[-1] != width):
            sequence += [None, None, None]
            widths += [None, None]
        if not sequence or sequence[-1] != first:
            sequence.append(first)
        for finger in range(count):
            sequence += [device.g, second if finger % 2 == 0 else first]
            widths.append(width)
    return sequence, widths


def place(cell):
    """Columns of a cell, from its device orders."""
    fingers = cell.fingers()
    rows = {kind: _chain(cell, kind, order, fingers) for kind, order in (("nfet", cell.nmos_order), ("pfet", cell.pmos_order))}
    rows = _widen(cell, rows)
    length = max(len(sequence) for sequence, _ in rows.values())
    columns = []
    for j in range(length):
        nets, widths = {}, {}
        for kind, (sequence, finger_widths) in rows.items():
            nets[kind] = sequence[j] if j < len(sequence) else None
            if j % 2 and j < len(sequence) and sequence[j] is not None:
                widths[kind] = finger_widths[j // 2]
        columns.append(Column(j, nets, widths))
    for column in columns:
        if column.j % 2 == 0:
            for kind in ("nfet", "pfet"):
                left = column.j > 0 and columns[column.j - 1].nets.get(kind) is not None
                right = column.j + 1 < length and columns[column.j + 1].nets.get(kind) is not None
                column.ends[kind] = column.nets.get(kind) is not None and not (left and right)
    return columns


def _widen(cell, rows):
    """Open a gate slot without a gate beside each shared diffusion of a wide net, in both rows.

    The slot gives li1 a column 0.46 um from each gate, where it can cross the channel between the
    gate pads beside it.
    """
    if not cell.wide:
        return rows
    sequences = {kind: list(sequence) for kind, (sequence, _) in rows.items()}
    widths = {kind: list(w) for kind, (_, w) in rows.items()}
    j = 0
    while j < max(len(s) for s in sequences.values()):
        here = {kind: s[j] if j < len(s) else None for kind, s in sequences.items()}
        if j % 2 == 0 and any(net in cell.wide for net in here.values()):
            for kind, sequence in sequences.items():
                if j >= len(sequence):
                    continue
                if here[kind] is None:
                    sequence[j + 1:j + 1] = [None, None]
                    widths[kind].insert(min(j // 2, len(widths[kind])), None)
                    continue
                # the diffusion runs on over the slot, whether the column is inside a run or at its end
                beside = [w for w in widths[kind][max(j // 2 - 1, 0):j // 2 + 1] if w is not None]
                sequence[j + 1:j + 1] = [BRIDGE, here[kind]]
                widths[kind].insert(j // 2, beside[-1])
            j += 2
        j += 1
    return {kind: (sequences[kind], widths[kind]) for kind in rows}


def sites_for(cell, columns):
    if cell.sites:
        return cell.sites
    last = max((c.x for c in columns), default=0)
    right = last + t.nm(t.WIDTH["licon"]) // 2 + t.nm(t.ENCLOSURE["diff_licon"]) + t.nm(t.keepout("diff"))
    return max(1, math.ceil(right / t.nm(t.SITE_WIDTH) - 1e-9))


def load(name):
    """The description of a cell by its full name."""
    short = name.removeprefix("unripple_")
    try:
        module = importlib.import_module(f"unripple.cells.{short}")
    except ModuleNotFoundError:
        raise CellError(f"no description of cell {name} in unripple/cells") from None
    cell = module.CELL
    cell.check()
    return cell


def all_cells():
    import unripple.cells as package
    names = sorted(m.name for m in pkgutil.iter_modules(package.__path__))
    return [load(f"unripple_{n}") for n in names]
