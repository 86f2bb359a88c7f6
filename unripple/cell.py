"""Cell descriptions and column placement"""

import ast
import dataclasses
import difflib
import importlib
import importlib.util
import math
import operator
import pkgutil
import re
import traceback
from pathlib import Path

from . import devices
from . import logic
from . import template as t

RAILS = {"nfet": "VGND", "pfet": "VPWR"}
BODIES = {"nfet": "VNB", "pfet": "VPB"}
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
BRIDGE = ""  # a gate slot with diffusion and no gate, in a widened source or drain
ROLES = ("logic", "tap", "fill")
TERMINALS = {"d": "drain", "g": "gate", "s": "source"}
NAME = re.compile(r"unripple_[a-z][a-z0-9]*(?:_[a-z0-9]+)*")
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
PROJECT = Path(__file__).resolve().parents[1]
# the operators of a device width such as "2 * wn"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class CellError(ValueError):
    pass


def arithmetic(text, sizes):
    """The value of a width: numbers and names of sizes joined by + - * / and brackets.

    The width is walked as a syntax tree, not run by eval. Under python -m, CPython 3.11 ends the process by SIGINT,
    in place of its exit status, once a Ctrl-C has landed inside an eval of a string, even where the command caught it.
    """
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in sizes:
                raise ValueError(f"no size is named {node.id}")
            return sizes[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ValueError(f"{ast.unparse(node)!r} is not a number, a size, or + - * / of them")
    return value(ast.parse(text.strip(), mode="eval").body)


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
    together: list = dataclasses.field(default_factory=list)  # groups of outputs measured in one transient, each at the grid's load
    kit_pins: dict = dataclasses.field(default_factory=dict)  # pin -> the nearest kit cell's pin, where its name differs
    state: str = ""  # a sequential cell's stored bit, which its output functions name
    next_state: str = ""  # the stored bit after a rising edge of clocked_on, a function of the other inputs
    clocked_on: str = ""  # the input whose rising edge loads the stored bit

    @property
    def sequential(self):
        return bool(self.next_state or self.clocked_on or self.state)

    def group_of(self, output):
        """The outputs that one transient measures together with output, each at the grid's load."""
        return next((tuple(group) for group in self.together if output in group), (output,))

    @property
    def ports(self):
        return sorted([*self.inputs, *self.outputs, *SUPPLIES])

    def width_of(self, device):
        try:
            return round(float(arithmetic(str(device.w), self.sizes)), 3)
        except Exception as error:
            raise CellError(f"{self.name}: width {device.w!r} of {device.name} cannot be evaluated: {error}") from None

    def fingers(self):
        """{device name: (finger count, finger width)}"""
        found = {}
        for device in self.devices:
            width = self.width_of(device)
            try:
                found[device.name] = devices.fold(device.kind, width, device.fingers)
            except devices.SizeError as error:
                model = devices.MODELS[device.kind].removeprefix("sky130_fd_pr__")
                raise CellError(f"{self.name}: device {device.name} ({model}) {error.reason}") from None
            except devices.DeviceError as error:
                raise CellError(f"{self.name}: device {device.name}: {error}") from None
        return found

    def check(self):
        """Stop on a description that would not draw the cell it means, naming the cause."""
        check_name(self.name)
        self._check_ports()
        self._check_devices()
        self._check_nets()
        self._check_functions()
        self._check_together()
        if self.devices:
            self.fingers()
            if self.sequential:
                self._check_loops()
                self._check_sequence()
            else:
                self._check_switching()

    def _check_ports(self):
        if self.role not in ROLES:
            raise CellError(f"{self.name}: role {self.role!r} is none of {', '.join(ROLES)}")
        if not isinstance(self.inputs, (list, tuple)):
            raise CellError(f"{self.name}: inputs must be a list of pin names")
        if not isinstance(self.outputs, dict):
            raise CellError(f"{self.name}: outputs must map each output pin to its function")
        for field, pins in (("inputs", list(self.inputs)), ("outputs", list(self.outputs))):
            for pin in pins:
                if not isinstance(pin, str) or not NET.fullmatch(pin):
                    raise CellError(f"{self.name}: {field} holds {pin!r}, which is not a pin name")
            repeated = sorted({pin for pin in pins if pins.count(pin) > 1})
            if repeated:
                raise CellError(f"{self.name}: {field} list {', '.join(repeated)} twice")
        both = sorted(set(self.inputs) & set(self.outputs))
        if both:
            raise CellError(f"{self.name}: {', '.join(both)} is both an input and an output")
        supplies = sorted((set(self.inputs) | set(self.outputs)) & set(SUPPLIES))
        if supplies:
            raise CellError(f"{self.name}: supply {', '.join(supplies)} is also given as a signal pin")
        if not isinstance(self.kit_pins, dict):
            raise CellError(f"{self.name}: kit_pins must map a pin to the kit cell's pin")
        for pin, theirs in self.kit_pins.items():
            if pin not in [*self.inputs, *self.outputs] or not isinstance(theirs, str) or not NET.fullmatch(theirs):
                raise CellError(f"{self.name}: kit_pins maps {pin!r} to {theirs!r}, not a signal pin to a pin name")

        # check what each role holds
        if self.role != "logic":
            if self.devices or self.inputs or self.outputs:
                raise CellError(f"{self.name}: a {self.role} cell must have no devices and no signal pins")
            if not self.sites:
                raise CellError(f"{self.name}: a {self.role} cell must give its width in sites")
        elif not self.devices:
            raise CellError(f"{self.name}: a logic cell needs devices")
        elif not self.outputs:
            raise CellError(f"{self.name}: the cell has devices but no outputs")

    def _check_devices(self):
        names = [d.name for d in self.devices]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise CellError(f"{self.name}: device names repeat: {', '.join(repeated)}")
        for device in self.devices:
            if device.kind not in devices.MODELS:
                raise CellError(f"{self.name}: device {device.name} is of kind {device.kind!r}; the library uses nfet and pfet")
            for key, terminal in TERMINALS.items():
                net = getattr(device, key)
                if not isinstance(net, str) or not NET.fullmatch(net):
                    raise CellError(f"{self.name}: the {terminal} of device {device.name} is {net!r}, which is not a net name")
            if device.fingers is not None and (not isinstance(device.fingers, int) or device.fingers < 1):
                raise CellError(f"{self.name}: device {device.name} asks for {device.fingers!r} fingers; a count must be 1 or more")
        for order, kind in ((self.nmos_order, "nfet"), (self.pmos_order, "pfet")):
            wanted = sorted(d.name for d in self.devices if d.kind == kind)
            if sorted(order) != wanted:
                raise CellError(f"{self.name}: the {kind} order {order} does not list exactly the {kind} devices {wanted}")

    def _check_nets(self):
        touches = {}
        for device in self.devices:
            for key, terminal in TERMINALS.items():
                touches.setdefault(getattr(device, key), []).append((device.name, terminal))
        if self.devices:
            for port in [*self.inputs, *self.outputs]:
                if port not in touches:
                    raise CellError(f"{self.name}: port {port} touches no device{self._hint(port, touches)}")

        # check the gates before the other nets, because a net that only gates touch is floating
        for net, places in touches.items():
            gates = [name for name, terminal in places if terminal == "gate"]
            driven = any(terminal != "gate" for _, terminal in places)
            if gates and not driven and net not in self.inputs and net not in SUPPLIES:
                raise CellError(f"{self.name}: the gate of {', '.join(gates)} floats: {net} is no input or supply, "
                                f"and no source or drain drives it{self._hint(net, self.ports)}")
        for net, places in touches.items():
            if net not in self.ports and len(places) < 2:
                name, terminal = places[0]
                raise CellError(f"{self.name}: net {net} touches only the {terminal} of {name}, and a net inside the cell "
                                f"joins at least two device terminals{self._hint(net, self.ports)}")

        # check the nets that other fields name
        for field, named in (("start", self.start), ("wide", self.wide)):
            unknown = sorted(net for net in named if net not in touches)
            if unknown:
                raise CellError(f"{self.name}: {field} names {', '.join(unknown)}, which no device touches")

    @staticmethod
    def _hint(net, known):
        close = difflib.get_close_matches(net, [k for k in known if k != net], n=1, cutoff=0.6)
        return f" (is it a misspelt {close[0]}?)" if close else ""

    def _parse(self, text, what, known=None):
        if not isinstance(text, str):
            raise CellError(f"{self.name}: the {what} is {text!r}, not a function")
        try:
            tree = logic.parse(text)
        except logic.LogicError as error:
            raise CellError(f"{self.name}: the {what} cannot be read: {error}") from None
        known = self.inputs if known is None else known
        others = sorted(logic.pins(tree) - set(known))
        if others:
            what_is = "an input" if known is self.inputs else f"an input or the state {self.state}"
            raise CellError(f"{self.name}: the {what} {text!r} names {', '.join(others)}, which is not {what_is}")
        return tree

    def _check_together(self):
        seen = set()
        for group in self.together:
            if not isinstance(group, (list, tuple)) or len(group) < 2:
                raise CellError(f"{self.name}: together holds {group!r}, not a list of two or more outputs")
            for output in group:
                if output not in self.outputs:
                    raise CellError(f"{self.name}: together names {output!r}, which is not an output")
                if output in seen:
                    raise CellError(f"{self.name}: together names {output} in two groups")
                seen.add(output)

    def _check_functions(self):
        if self.sequential:
            self._check_state()
        known = [*self.inputs, self.state] if self.sequential else None
        for pin, function in self.outputs.items():
            self._parse(function, f"function of {pin}", known)
        if self.legal:
            legal = self._parse(self.legal, "legal condition")
            if not any(logic.evaluate(legal, vector) for vector in logic.vectors(self.inputs)):
                raise CellError(f"{self.name}: the legal condition {self.legal!r} holds for no input vector")

    def _check_switching(self):
        """Solve the devices as switches for every legal input vector; every output must follow its function."""
        from . import switch

        legal = logic.parse(self.legal) if self.legal else None
        functions = {pin: logic.parse(function) for pin, function in self.outputs.items()}
        states = {switch.FLOAT: "floating", switch.CLASH: "driven both ways"}
        for vector in logic.vectors(self.inputs):
            if legal is not None and not logic.evaluate(legal, vector):
                continue
            try:
                values = switch.solve(self, vector)
            except switch.SwitchError as error:
                raise CellError(str(error)) from None
            for pin, tree in functions.items():
                wanted = logic.evaluate(tree, vector)
                if values[pin] != wanted:
                    where = " ".join(f"{k}={v}" for k, v in vector.items()) or "the cell alone"
                    found = states.get(values[pin], values[pin])
                    raise CellError(f"{self.name}: with {where}, output {pin} is {found}, where its function "
                                    f"{self.outputs[pin]!r} gives {wanted}")

    def _check_state(self):
        """Stop on a sequential description whose state, next state or clock cannot be read."""
        fields = {"state": self.state, "next_state": self.next_state, "clocked_on": self.clocked_on}
        missing = [field for field, value in fields.items() if not value]
        if missing:
            raise CellError(f"{self.name}: a sequential cell gives state, next_state and clocked_on together, "
                            f"and {', '.join(missing)} is missing")
        if not isinstance(self.state, str) or not NET.fullmatch(self.state):
            raise CellError(f"{self.name}: state {self.state!r} is not a name")
        nets = {n for d in self.devices for n in (d.d, d.g, d.s)}
        if self.state in self.ports or self.state in nets:
            raise CellError(f"{self.name}: state {self.state} is also a pin or net of the cell")
        if self.clocked_on not in self.inputs:
            raise CellError(f"{self.name}: clocked_on {self.clocked_on!r} is not one of the inputs {', '.join(self.inputs)}")
        tree = self._parse(self.next_state, "next state")
        if self.clocked_on in logic.pins(tree):
            raise CellError(f"{self.name}: the next state {self.next_state!r} names the clock {self.clocked_on}")
        if self.legal:
            raise CellError(f"{self.name}: a sequential cell takes no legal condition, because its check drives every input vector")

    def _check_loops(self):
        """Stop where an output lies on a loop through a gate, because an outside load would then sit on a latch node."""
        driven = set(self.inputs) | set(SUPPLIES)
        edges = {}  # net -> [(next net, device, through its gate)]
        for device in self.devices:
            for net, following, gate in ((device.d, device.s, False), (device.s, device.d, False),
                                         (device.g, device.d, True), (device.g, device.s, True)):
                if net not in driven and following not in driven:
                    edges.setdefault(net, []).append((following, device.name, gate))

        def reach(start):
            seen, waiting = {start}, [start]
            while waiting:
                for following, _, _ in edges.get(waiting.pop(), []):
                    if following not in seen:
                        seen.add(following)
                        waiting.append(following)
            return seen

        def path(start, end):
            before, waiting = {start: None}, [start]
            while waiting and end not in before:
                net = waiting.pop(0)
                for following, _, _ in edges.get(net, []):
                    if following not in before:
                        before[following] = net
                        waiting.append(following)
            found = [end]
            while before[found[-1]] is not None:
                found.append(before[found[-1]])
            return found[::-1]

        for pin in self.outputs:
            loop = {net for net in reach(pin) if pin in reach(net)}
            for net in sorted(loop):
                for following, name, gate in edges.get(net, []):
                    if gate and following in loop:
                        nets = path(pin, net) + path(following, pin)
                        raise CellError(f"{self.name}: output {pin} is a latch node: it lies on the loop {' -> '.join(nets)} "
                                        f"through the gate of {name}, so a load outside the cell would sit on the loop")

    def _check_sequence(self):
        """Solve the devices as switches over the clock sequence, each vector from the state that the one before left.

        Before the first rising edge of the clock an output may be anything but driven both ways. After it,
        every output must follow its function of the stored bit at both clock levels, and every net that
        reaches a gate or an output must be driven, so the cell holds its state without stored charge.
        """
        from . import switch

        clock = self.clocked_on
        functions = {pin: logic.parse(function) for pin, function in self.outputs.items()}
        following = logic.parse(self.next_state)
        reaching = {d.g for d in self.devices} | set(self.outputs)
        states = {switch.FLOAT: "floating", switch.CLASH: "driven both ways"}
        stored, edge, values, previous = None, None, None, None
        for step, vector in enumerate(clock_sequence(self), 1):
            try:
                values = switch.solve(self, vector, values)
            except switch.SwitchError as error:
                raise CellError(str(error)) from None
            if previous is not None and previous[clock] == 0 and vector[clock] == 1:
                stored, edge = logic.evaluate(following, vector), (step, vector)
            previous = vector
            where = f"at step {step} of the clock sequence ({' '.join(f'{k}={v}' for k, v in vector.items())})"
            clashing = sorted(net for net, value in values.items() if value == switch.CLASH)
            if clashing:
                raise CellError(f"{self.name}: {where}, {_nets_are(clashing)} driven both ways")
            if stored is None:
                continue
            sampled = " ".join(f"{k}={v}" for k, v in edge[1].items() if k != clock)
            held = f"the state {self.state} holds {stored} from the rising edge of {clock} at step {edge[0]} ({sampled})"
            for pin, tree in functions.items():
                wanted = logic.evaluate(tree, {**vector, self.state: stored})
                if values[pin] != wanted:
                    found = states.get(values[pin], values[pin])
                    raise CellError(f"{self.name}: {where}, output {pin} is {found}, where its function "
                                    f"{self.outputs[pin]!r} gives {wanted}, because {held}")
            floating = [net for net in switch.held(self, vector, values) if net in reaching]
            if floating:
                raise CellError(f"{self.name}: {where}, {_nets_are(floating)} floating and {'keeps its' if len(floating) == 1 else 'keep their'} "
                                f"last value, where a static cell drives every gate after the first rising edge of {clock}")


def _nets_are(nets):
    return f"net {nets[0]} is" if len(nets) == 1 else f"nets {', '.join(nets)} are"


def clock_sequence(cell):
    """The input vectors that check a sequential cell, in order.

    Every ordered pair of data vectors is loaded by two rising edges in turn, so each data vector is
    sampled after each one. While the clock is high the data runs through every other vector before
    the clock falls, and while it is low it changes at least once before the next vector is set up.
    """
    clock = cell.clocked_on
    data = [pin for pin in cell.inputs if pin != clock]
    choices = list(logic.vectors(data))
    samples = [vector for first in choices for second in choices for vector in (first, second)]
    found = [{clock: 1, **samples[0]}, {clock: 0, **samples[0]}]
    for index, sample in enumerate(samples):
        following = samples[(index + 1) % len(samples)]
        found.append({clock: 1, **sample})
        high = [vector for vector in choices if vector != sample] or [sample]
        found += [{clock: 1, **vector} for vector in high]
        found.append({clock: 0, **high[-1]})
        low = [vector for vector in choices if vector != following and (vector != high[-1] or following == high[-1])]
        found += [{clock: 0, **vector} for vector in low + [following]]
    return [{pin: vector[pin] for pin in cell.inputs} for vector in found]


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


def check_name(name):
    """Stop on a name that is not unripple_ followed by lower-case words."""
    if not isinstance(name, str):
        raise CellError(f"cell name {name!r} is not a string")
    short = name.removeprefix("unripple_")
    if short.startswith("_"):
        raise CellError(f"cell name {name} is refused: {short} begins with _, so it names no description")
    if not NAME.fullmatch(name):
        raise CellError(f"cell name {name} is not unripple_ followed by lower-case words joined by _")


def _shown(path):
    """A file's path from the project, where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(PROJECT)) if path.is_relative_to(PROJECT) else str(path)


def _import_error(name, module, error):
    """A CellError for a description that stops while it is imported, with its file and line."""
    try:
        spec = importlib.util.find_spec(module)
        origin = spec.origin if spec else None
    except Exception:
        origin = None
    if isinstance(error, SyntaxError) and error.filename:
        origin, line = error.filename, error.lineno
    else:
        frames = [f for f in traceback.extract_tb(error.__traceback__) if origin and Path(f.filename) == Path(origin)]
        line = frames[-1].lineno if frames else None
    where = _shown(origin) if origin else f"unripple/cells/{module.rsplit('.', 1)[-1]}.py"
    if line:
        where += f" line {line}"
    cause = error.msg if isinstance(error, SyntaxError) else error
    return CellError(f"{name}: {where} fails to import: {type(error).__name__}: {cause}")


def load(name):
    """The checked description of a cell by its full name."""
    check_name(name)
    module_name = f"unripple.cells.{name.removeprefix('unripple_')}"
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name == module_name:
            raise CellError(f"no description of cell {name} in unripple/cells") from None
        raise _import_error(name, module_name, error) from None
    except Exception as error:
        raise _import_error(name, module_name, error) from None
    source = _shown(module.__file__)
    cell = getattr(module, "CELL", None)
    if cell is None:
        raise CellError(f"{name}: {source} has no CELL")
    if not isinstance(cell, Cell):
        raise CellError(f"{name}: CELL in {source} is a {type(cell).__name__}, not a Cell")
    if cell.name != name:
        raise CellError(f"{name}: {source} describes {cell.name!r}, not {name}")
    cell.check()
    return cell


def resolve(names):
    """The checked descriptions of the named cells, in order; a name given twice is an error."""
    seen = set()
    for name in names:
        if name in seen:
            raise CellError(f"cell {name} is named twice")
        seen.add(name)
    return [load(name) for name in names]


def all_cells():
    """Every description in unripple/cells; a module whose name begins with _ is not one."""
    import unripple.cells as package
    names = sorted(m.name for m in pkgutil.iter_modules(package.__path__) if not m.name.startswith("_"))
    return resolve([f"unripple_{n}" for n in names])
