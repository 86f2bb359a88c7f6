"""Switch-level model of the add-one adder"""

import argparse
import collections
import dataclasses
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import adder as block
from .. import cell as cells
from .. import switch

CODE = {0: 0, 1: 1, switch.FLOAT: 2, switch.CLASH: 3}
STATE = {2: "floats", 3: "is driven both ways"}
WIDTHS = range(1, 11)
CHUNK = 1 << 18
SAMPLES = 20000
# the model holds every sample's operands and nets at once
MOST_SAMPLES = 1_000_000
SEED = 1


class ModelError(ValueError):
    pass


# read a structural netlist

DECLARATION = re.compile(r"^(input|output|wire)\s+(?:\[(\d+):0\]\s+)?([A-Za-z_]\w*)\s*;$")
INSTANCE = re.compile(r"^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)\s*;$")
CONNECTION = re.compile(r"^\.([A-Za-z_]\w*)\(([A-Za-z_]\w*(?:\[\d+\])?)\)$")


def read_verilog(path):
    """A flat module of library cells, in the form that unripple.blocks.adder writes."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    netlist, ended, declared = None, False, set()
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        where = f"{path}:{number}"
        if ended:
            raise ModelError(f"{where}: text after endmodule")
        if netlist is None:
            found = re.fullmatch(r"module\s+([A-Za-z_]\w*)\s*\(([\w\s,]*)\)\s*;", line)
            if not found:
                raise ModelError(f"{where}: expected a module line, found {line!r}")
            netlist = block.Netlist(found[1], {}, {})
            order = [p.strip() for p in found[2].split(",") if p.strip()]
            continue
        if line == "endmodule":
            ended = True
            continue
        found = DECLARATION.match(line)
        if found:
            kind, width, name = found[1], int(found[2]) + 1 if found[2] else 0, found[3]
            if name in declared:
                raise ModelError(f"{where}: {name} is declared twice")
            declared.add(name)
            if kind == "input":
                netlist.inputs[name] = width
            elif kind == "output":
                netlist.outputs[name] = width
            continue
        found = INSTANCE.match(line)
        if not found:
            raise ModelError(f"{where}: unparsed line {line!r}")
        pins = {}
        for item in filter(None, (part.strip() for part in found[3].split(","))):
            connection = CONNECTION.match(item)
            if not connection:
                raise ModelError(f"{where}: unparsed connection {item!r} of {found[2]}")
            if connection[1] in pins:
                raise ModelError(f"{where}: pin {connection[1]} of {found[2]} is connected twice")
            pins[connection[1]] = connection[2]
        netlist.instances.append(block.Instance(found[2], found[1], pins))
    if netlist is None:
        raise ModelError(f"{path}: no module")
    if not ended:
        raise ModelError(f"{path}: no endmodule (the file is cut short)")
    if sorted(order) != sorted([*netlist.inputs, *netlist.outputs]):
        raise ModelError(f"{path}: the module's ports {order} are not its inputs and outputs")
    return netlist


# evaluate cells from their transistors

@dataclasses.dataclass
class Table:
    """A cell's nets for every input vector, from the switch-level solve of its description."""
    cell: object
    values: dict  # net -> array of codes, indexed by the inputs read as a binary number, first input lowest

    @classmethod
    def of(cls, cell):
        if cell.sequential:
            raise ModelError(f"{cell.name} is sequential, and the model does not evaluate registers yet")
        count = len(cell.inputs)
        nets = sorted({n for d in cell.devices for n in (d.d, d.g, d.s)} | set(cell.outputs))
        values = {net: np.zeros(1 << count, dtype=np.uint8) for net in nets}
        for index in range(1 << count):
            vector = {pin: (index >> m) & 1 for m, pin in enumerate(cell.inputs)}
            solved = switch.solve(cell, vector)
            for net in nets:
                values[net][index] = CODE[solved[net]]
        return cls(cell, values)


class Model:
    """A netlist of library cells, each solved at switch level, evaluated over vectors with numpy."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.tables = {}
        for name in sorted(netlist.counts()):
            try:
                self.tables[name] = Table.of(cells.load(name))
            except cells.CellError as error:
                raise ModelError(f"{netlist.name}: {error}") from None
        self.inputs = [bit for port, width in netlist.inputs.items() for bit in _bits(port, width)]
        self.outputs = [bit for port, width in netlist.outputs.items() for bit in _bits(port, width)]
        self.order = self._order()

    def _order(self):
        """Instances in an order where every input is known before it is read."""
        drivers, readers = {}, collections.defaultdict(list)
        for instance in self.netlist.instances:
            cell = self.tables[instance.cell].cell
            wanted = set(cell.inputs) | set(cell.outputs)
            if set(instance.pins) != wanted:
                raise ModelError(f"{instance.name} ({instance.cell}) connects pins {sorted(instance.pins)}, not {sorted(wanted)}")
            for pin in cell.outputs:
                net = instance.pins[pin]
                if net in drivers or net in self.inputs:
                    other = drivers.get(net, "an input port")
                    raise ModelError(f"net {net} is driven by {instance.name} and by {other}")
                drivers[net] = instance.name
            for pin in cell.inputs:
                readers[instance.pins[pin]].append(instance)
        for net in list(readers) + self.outputs:
            if net not in drivers and net not in self.inputs:
                raise ModelError(f"net {net} has no driver")
        order, known = [], set(self.inputs)
        waiting = list(self.netlist.instances)
        while waiting:
            ready = [i for i in waiting if all(i.pins[p] in known for p in self.tables[i.cell].cell.inputs)]
            if not ready:
                raise ModelError(f"a loop of cells runs through {waiting[0].name}")
            for instance in ready:
                order.append(instance)
                known.update(instance.pins[p] for p in self.tables[instance.cell].cell.outputs)
            waiting = [i for i in waiting if i not in ready]
        return order

    def run(self, values):
        """Every net for arrays of 0 and 1 on the input bits; inner nodes come back as INSTANCE/NET."""
        nets = {bit: np.asarray(values[bit], dtype=np.uint8) for bit in self.inputs}
        for instance in self.order:
            table = self.tables[instance.cell]
            cell = table.cell
            index = np.zeros_like(nets[self.inputs[0]], dtype=np.int64)
            for m, pin in enumerate(cell.inputs):
                index |= nets[instance.pins[pin]].astype(np.int64) << m
            for net, codes in table.values.items():
                found = codes[index]
                if net in cell.outputs:
                    bad = np.flatnonzero(found > 1)
                    if bad.size:
                        vector = self.describe(nets, bad[0])
                        raise ModelError(f"net {instance.pins[net]} ({net} of {instance.name}, {instance.cell}) "
                                         f"{STATE[int(found[bad[0]])]} at {vector}")
                    nets[instance.pins[net]] = found
                elif net not in cell.inputs and net not in cells.SUPPLIES:
                    nets[f"{instance.name}/{net}"] = found
        return nets

    def describe(self, nets, index):
        words = []
        for port, width in self.netlist.inputs.items():
            bits = _bits(port, width)
            words.append(f"{port}={sum(int(nets[b][index]) << i for i, b in enumerate(bits))}")
        return " ".join(words)


def _bits(port, width):
    return [block.bit(port, i) for i in range(width)] if width else [port]


# the equations of the add-one block

@dataclasses.dataclass
class AddOne:
    """The named nets of one add-one block."""
    k: int
    first: int
    size: int
    c0: str  # the ripple carry-out, on CO of the block's top full adder


def blocks(netlist):
    """The add-one blocks of a netlist, from the names of its full adders and its nets."""
    sizes, adders = collections.Counter(), {}
    for instance in netlist.instances:
        found = re.fullmatch(r"b(\d+)_fa_(\d+)", instance.name)
        if found:
            sizes[int(found[1])] += 1
            adders[int(found[1]), int(found[2])] = instance
    if not sizes or sorted(sizes) != list(range(len(sizes))):
        raise ModelError(f"{netlist.name}: its full adders are not named b<block>_fa_<bit> from block 0")
    nets = {n for i in netlist.instances for n in i.pins.values()}
    found, first = [], 0
    for k in range(len(sizes)):
        if f"b{k}_s0_0" in nets:
            top = adders.get((k, sizes[k] - 1))
            if top is None or "CO" not in top.pins:
                raise ModelError(f"{netlist.name}: block {k} has no full adder b{k}_fa_{sizes[k] - 1} with a CO pin")
            found.append(AddOne(k, first, sizes[k], top.pins["CO"]))
        first += sizes[k]
    return found, first


def _net(nets, name):
    if name not in nets:
        raise ModelError(f"the netlist has no net {name}, which the equations read")
    return nets[name].astype(bool)


def equations(model, nets, block_, carry_in, carry_out, sums):
    """{equation: bool array [vector, bit] that holds where it is met} for one add-one block."""
    k, n = block_.k, block_.size
    s0 = np.stack([_net(nets, f"b{k}_s0_{j}") for j in range(n)], axis=1)
    s0n = np.stack([_net(nets, f"b{k}_s0n_{j}") for j in range(n)], axis=1)
    seln = np.stack([_net(nets, f"b{k}_seln_{j}") for j in range(n)], axis=1)
    c0 = _net(nets, block_.c0)
    c = carry_in[:, None]
    s = sums

    # S* from the nets (odd bits from an addonel's Y, even bits from the complement of an addoneh's Y)
    star = np.zeros_like(s0)
    star[:, 0] = ~s0[:, 0]
    for j in range(1, n):
        star[:, j] = _net(nets, f"b{k}_zs_{j}") if j % 2 else ~_net(nets, f"b{k}_p_{j}")
    below = np.concatenate([np.zeros_like(s0[:, :1]), star[:, :-1]], axis=1)  # S*_(i-1), with S*_-1 = 0

    # S* and P from S0 alone, as the paper defines them
    prefix = np.logical_and.accumulate(s0, axis=1)
    star_ref = ~prefix
    weights = 1 << np.arange(n, dtype=np.int64)
    value = lambda bits: (bits.astype(np.int64) * weights).sum(axis=1)
    first_zero = np.where(prefix[:, -1], n, np.argmin(s0, axis=1))
    position = np.arange(n)[None, :]
    selected = carry_in == 1

    every = list(range(n))
    even, odd = list(range(2, n, 2)), list(range(1, n, 2))
    found = {}
    total = value(s) + (carry_out.astype(np.int64) << n)
    plus_one = value(s0) + (c0.astype(np.int64) << n) + 1
    found["(1)"] = (np.where(selected, total == plus_one, True)[:, None], [None])
    found["(2)"] = (np.where(c & (position <= first_zero[:, None]), s == ~s0, True), every)
    found["(3)"] = (np.where(c & (position > first_zero[:, None]), s == s0, True), every)
    found["(4)"] = ((star == (s0 & below | ~s0))[:, 1:], every[1:])
    found["(5)"] = (s == np.where(c, ~(s0 ^ below), s0), every)
    if even:
        y = np.stack([_net(nets, f"b{k}_p_{j}") for j in even], axis=1)
        x = np.stack([_net(nets, f"b{k}_slice_{j}/X") for j in even], axis=1)
        found["(6)"] = (y == ~(s0[:, even] & below[:, even] | ~s0[:, even]), even)
        found["(7)"] = (y == (~below[:, even] & s0[:, even]), even)
        found["(8)"] = (y == ~star_ref[:, even], even)
        found["(10)"] = (x == star_ref[:, even], even)
    if odd:
        y = np.stack([_net(nets, f"b{k}_zs_{j}") for j in odd], axis=1)
        x = np.stack([_net(nets, f"b{k}_slice_{j}/X") for j in odd], axis=1)
        found["(9)"] = ((x == (s0[:, odd] & ~below[:, odd])) & (y == star_ref[:, odd]), odd)
    found["(11)"] = ((seln == ~(c & ~below)) & (s == (s0 ^ (c & ~below))), every)
    found["complement"] = (s0n == ~s0, every)
    found["carry-out"] = ((carry_out == (c0 | (carry_in & prefix[:, -1])))[:, None], [None])
    return found, selected & prefix[:, -1]


def judge(model, values, label, quiet=False, total=None):
    """Evaluate a netlist on vectors and judge the sum and every equation; returns the lines that failed."""
    nets = model.run(values)
    netlist = model.netlist
    width = netlist.inputs["a"]
    s_bits = np.stack([nets[block.bit("s", i)] for i in range(width)], axis=1).astype(bool)
    co = nets["co"].astype(bool)
    count = total or len(values["ci"])
    lines, failed = [], []

    def first(where):
        return model.describe(nets, int(np.flatnonzero(where)[0]))

    wrong = wrong_sums(values, s_bits, co)
    if wrong.any():
        failed.append(f"{label}: sum and carry-out differ from a + b + ci, first at {first(wrong)}")
    else:
        lines.append(f"{label}: sum and carry-out equal a + b + ci over {count} vectors")

    found_blocks, _ = blocks(netlist)
    held = collections.defaultdict(list)
    broken = collections.defaultdict(list)
    all_ones = {}
    for index, block_ in enumerate(found_blocks):
        following = found_blocks[index + 1] if index + 1 < len(found_blocks) else None
        carry_in = _net(nets, f"b{block_.k}_cin") if f"b{block_.k}_cin" in nets else _net(nets, "ci")
        carry_out = _net(nets, f"b{block_.k + 1}_cin") if f"b{block_.k + 1}_cin" in nets else co
        sums = s_bits[:, block_.first:block_.first + block_.size]
        checks, ones = equations(model, nets, block_, carry_in, carry_out, sums)
        for name, (holds, bits) in checks.items():
            for column, j in enumerate(bits):
                miss = ~holds[:, column]
                place = (block_.k, j)
                (broken[name] if miss.any() else held[name]).append((place, miss))
            if name == "carry-out":
                all_ones[block_.k] = ones
    for name in sorted(set(held) | set(broken), key=_equation_order):
        places = len(held[name]) + len(broken[name])
        what = "carry-out" if name == "carry-out" else "S0 and its complement" if name == "complement" else f"equation {name}"
        if not broken[name]:
            unit = "block" if name in ("(1)", "carry-out") else "bit"
            lines.append(f"{label}: {what} holds at {places} {unit}{'s' if places > 1 else ''} over {count} vectors")
            continue
        (k, j), miss = broken[name][0]
        where = ", ".join(f"block {k}" + ("" if j is None else f" bit {j}") for (k, j), _ in broken[name])
        if name == "carry-out" and all(not (miss & ~all_ones[k]).any() for (k, _), miss in broken[name]):
            failed.append(f"{label}: carry-out wrong when C = 1 and S0 is all ones ({where}), first at {first(miss)}")
        elif not held[name]:
            unit = "block" if name in ("(1)", "carry-out") else "bit"
            failed.append(f"{label}: {what} fails on every {unit} ({where}), first at {first(miss)}")
        else:
            failed.append(f"{label}: {what} fails at {where}, first at {first(miss)}")
    for line in lines if not quiet else []:
        print(line, flush=True)
    for line in failed:
        print(line, flush=True)
    return failed


def wrong_sums(values, s_bits, co):
    """Where the sum bits and carry-out differ from a + b + ci, added bit by bit.

    An adder of 64 bits gives a sum of 65, more than an int64 or a uint64 holds.
    """
    carry = values["ci"].astype(bool)
    wrong = np.zeros(len(carry), dtype=bool)
    for i in range(s_bits.shape[1]):
        a, b = values[block.bit("a", i)].astype(bool), values[block.bit("b", i)].astype(bool)
        wrong |= s_bits[:, i] != (a ^ b ^ carry)
        carry = a & b | carry & (a ^ b)
    return wrong | (co != carry)


def _equation_order(name):
    found = re.fullmatch(r"\((\d+)\)", name)
    return (0, int(found[1])) if found else (1, name)


# vectors

def every_vector(width):
    """Every value of a, b and ci for an adder of width bits, as bit arrays."""
    index = np.arange(1 << (2 * width + 1), dtype=np.int64)
    return _split(index & ((1 << width) - 1), (index >> width) & ((1 << width) - 1), index >> (2 * width), width)


def _split(a, b, ci, width):
    values = {"ci": (ci & 1).astype(np.uint8)}
    for i in range(width):
        values[block.bit("a", i)] = ((a >> i) & 1).astype(np.uint8)
        values[block.bit("b", i)] = ((b >> i) & 1).astype(np.uint8)
    return values


def select_cases(sizes, samples, seed):
    """Seeded random operands, and every carry-select case of each add-one block.

    A case sets the block's carry-in C by the bits below it (a all ones and b one, or both zero), and its
    S0 to all ones or to all ones but one bit, on a or on b, with the bits above drawn at random.
    """
    width = sum(sizes)
    if width > block.MOST_BITS:
        raise ModelError(f"{width} bits are more than the {block.MOST_BITS} the seeded cases can hold")
    draw = np.random.default_rng(seed)
    limit = 1 << width
    # uint64 holds a 64-bit operand, and draws the same values as int64 for narrower ones
    a = list(draw.integers(0, limit, samples, dtype=np.uint64))
    b = list(draw.integers(0, limit, samples, dtype=np.uint64))
    ci = list(draw.integers(0, 2, samples, dtype=np.int64))
    first = sizes[0]
    for size in sizes[1:]:
        ones = (1 << size) - 1
        for carry in (0, 1):
            for pattern in [ones] + [ones ^ (1 << z) for z in range(size)]:
                for on_a in (True, False):
                    above = int(draw.integers(0, 1 << (width - first - size))) if width > first + size else 0
                    low_a, low_b = ((1 << first) - 1, 1) if carry else (0, 0)
                    block_a, block_b = (pattern, 0) if on_a else (0, pattern)
                    a.append(low_a | (block_a << first) | (above << (first + size)))
                    b.append(low_b | (block_b << first))
                    ci.append(0)
        first += size
    return _split(np.array(a, dtype=np.uint64), np.array(b, dtype=np.uint64), np.array(ci, dtype=np.int64), width)


# the command

def check_width(width):
    if width not in WIDTHS:
        raise ModelError(f"width {width} is outside {WIDTHS.start} to {WIDTHS.stop - 1}, the widths run over every input")
    return width


def run_width(width, out):
    """One add-one block of a width over every input; returns the failed lines."""
    check_width(width)
    netlist = block.adder([width], f"addone{width}", ripple_first=False)
    path = block.write(netlist, out)[0]
    model = Model(read_verilog(path))
    failed = []
    values = every_vector(width)
    count = len(values["ci"])
    for start in range(0, count, CHUNK):
        chunk = {bit: array[start:start + CHUNK] for bit, array in values.items()}
        failed += judge(model, chunk, f"width {width}", quiet=start + CHUNK < count, total=count)
        if failed:
            break
    return failed


def run_adder(sizes, out, samples=SAMPLES, seed=SEED):
    netlist = block.adder(sizes, f"adder{sum(sizes)}", wrapped=True)
    path = block.write(netlist, out)[0]
    model = Model(read_verilog(path))
    return judge(model, select_cases(sizes, samples, seed), netlist.name)


def run_netlist(path, samples=SAMPLES, seed=SEED):
    """A netlist file of the block's form: over every input up to width 10, else over seeded cases."""
    model = Model(read_verilog(path))
    width = model.netlist.inputs.get("a")
    if not width or set(model.netlist.inputs) != {"a", "b", "ci"} or set(model.netlist.outputs) != {"s", "co"}:
        raise ModelError(f"{path}: ports {sorted(model.netlist.inputs)} and {sorted(model.netlist.outputs)} are not an adder's")
    if width in WIDTHS:
        return judge(model, every_vector(width), model.netlist.name)
    found, _ = blocks(model.netlist)
    sizes = [b.size for b in found]
    if width > block.MOST_BITS or any(size > block.MOST_BLOCK_BITS for size in sizes):
        raise ModelError(f"{path}: an adder of {width} bits with add-one blocks of {sizes} bits is past the model's bounds, "
                         f"{block.MOST_BITS} bits and {block.MOST_BLOCK_BITS} bits a block")
    return judge(model, select_cases([width - sum(sizes)] + sizes, samples, seed), model.netlist.name)


def parse_widths(text):
    widths = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        try:
            span = range(int(low), int(high or low) + 1)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a list of widths such as 1-10 or 3,5") from None
        if not span:
            raise argparse.ArgumentTypeError(f"the range {part!r} holds no width, as its low end is above its high end")
        widths += list(span)
    for width in widths:
        try:
            check_width(width)
        except ModelError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return widths


def parse_seed(text):
    try:
        seed = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if seed < 0:
        raise argparse.ArgumentTypeError(f"{seed} is below 0, and a seed is 0 or more")
    return seed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple model",
                                     description="Check the add-one adder's netlists, cell by cell at switch level, against A + B + C and equations (1) to (11).")
    parser.add_argument("--widths", type=parse_widths, default=list(WIDTHS), help="add-one block widths run over every input (default: 1-10)")
    parser.add_argument("--sizes", type=block.parse_sizes, default=block.ADDER16, help="block sizes of the adder run over seeded cases (default: 2,2,3,4,5)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"seeded random vectors of the adder, at most {MOST_SAMPLES:,} (default: {SAMPLES})")
    parser.add_argument("--seed", type=parse_seed, default=SEED, help=f"seed of the adder's random vectors, 0 or more (default: {SEED})")
    parser.add_argument("--netlist", help="judge this netlist file instead of generated ones")
    parser.add_argument("--out", default="build/model", help="folder of the generated netlists (default: build/model)")
    args = parser.parse_args(argv)
    if not 0 <= args.samples <= MOST_SAMPLES:
        parser.error(f"--samples must be 0 to {MOST_SAMPLES:,}")
    start = time.time()
    try:
        if args.netlist:
            failed = run_netlist(args.netlist, args.samples, args.seed)
        else:
            failed = []
            for width in args.widths:
                failed = run_width(width, args.out)
                if failed:
                    break
            if not failed:
                failed = run_adder(args.sizes, args.out, args.samples, args.seed)
    except (ModelError, block.BlockError, cells.CellError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr, flush=True)
        return 1
    except KeyboardInterrupt:
        print("model interrupted", file=sys.stderr, flush=True)
        return 130
    if failed:
        print(f"model: MISMATCH after {time.time() - start:.1f} s", flush=True)
        return 1
    print(f"model: every check holds, {time.time() - start:.1f} s", flush=True)
    return 0

