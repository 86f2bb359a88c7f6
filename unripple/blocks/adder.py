"""Add-one carry-select adder netlists"""

import argparse
import collections
import dataclasses
import random
import re
import sys
from pathlib import Path

from .. import cell as cells
from .. import config
from .. import files

ADDER16 = [2, 2, 3, 4, 5]
ADDER64 = [2, 2, 3, 4, 5, 6, 7, 8, 9, 10, 8]
PAPER_TRANSISTORS_64 = 2535
# An adder has at most 64 bits, in blocks of at most 32, so that the model holds its operands in uint64 and a
# block's sum and carry in int64.
MOST_BITS = 64
MOST_BLOCK_BITS = 32

# a routed block beside its netlist NAME.v, as flow/block.tcl writes it
ROUTED = (".def", ".odb")
ROUTED_ALSO = (".gds", "_final.v", "_*.spef")

# sign-off bench of one add-one block
BENCH = "benches/addone_block.sp"
BENCH_WIDTH = 5
BENCH_SEED = 5
BENCH_OTHERS = 1
# The slowest output settles within 10% of its rail 3.34 ns into its vector at ss, where a carry ripples back down
# through every full adder with C high, so a vector lasts 3.6 ns.
BENCH_PERIOD_PS = 3600
BENCH_RAMP_PS = 50
# Truncation error sets the step on the edges. An 80 ps largest step reads the carry delay within 2% of a 10 ps one
# at every corner, for about a quarter of the cost, so that every corner and 10 mismatch samples fit the CI budget.
BENCH_STEP_PS = 80


class BlockError(ValueError):
    pass


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict  # pin -> net


@dataclasses.dataclass
class Netlist:
    name: str
    inputs: dict  # port -> width in bits, 0 for a scalar
    outputs: dict
    instances: list = dataclasses.field(default_factory=list)

    def add(self, name, cell, **pins):
        self.instances.append(Instance(name, f"unripple_{cell}", pins))

    def counts(self):
        return collections.Counter(i.cell for i in self.instances)


def bit(port, index):
    return f"{port}[{index}]"


def ripple_block(netlist, k, size, first, carry_in, carry_out, a, b, s):
    """A plain ripple-carry adder, the first block of an adder."""
    for j in range(size):
        carry = carry_out if j == size - 1 else f"b{k}_c_{j}"
        netlist.add(f"b{k}_fa_{j}", "fa_1", A=a(first + j), B=b(first + j), CI=carry_in if j == 0 else f"b{k}_c_{j - 1}",
                    CO=carry, S=s(first + j), SN=f"b{k}_sn_{j}")


def addone_block(netlist, k, size, first, carry_in, carry_out, a, b, s):
    """One ripple-carry adder with carry-in 0, corrected by the single-inverter add-one chain."""
    zero, one = f"b{k}_zero", f"b{k}_one"
    netlist.add(f"b{k}_tielo", "tielo_1", LO=zero)
    netlist.add(f"b{k}_tiehi", "tiehi_1", HI=one)

    # ripple-carry adder with carry-in 0: S0, its complement and C0
    s0, s0n = [f"b{k}_s0_{j}" for j in range(size)], [f"b{k}_s0n_{j}" for j in range(size)]
    for j in range(size):
        netlist.add(f"b{k}_fa_{j}", "fa_1", A=a(first + j), B=b(first + j), CI=zero if j == 0 else f"b{k}_c_{j - 1}",
                    CO=f"b{k}_c_{j}", S=s0[j], SN=s0n[j])
    c0 = f"b{k}_c_{size - 1}"

    # first-zero chain: an addonel at odd bits gives S* and an addoneh at even bits gives P
    p = {0: s0[0]}
    for j in range(1, size):
        if j % 2:
            netlist.add(f"b{k}_slice_{j}", "addonel_1", A=s0[j], AN=s0n[j], CI=p[j - 1], Y=f"b{k}_zs_{j}")
            netlist.add(f"b{k}_pinv_{j}", "inv_1", A=f"b{k}_zs_{j}", Y=f"b{k}_p_{j}")
        else:
            netlist.add(f"b{k}_slice_{j}", "addoneh_1", A=s0[j], AN=s0n[j], CI=f"b{k}_zs_{j - 1}", Y=f"b{k}_p_{j}")
        p[j] = f"b{k}_p_{j}"

    # select and sum: S = SELN ? S0 : !S0, with SELN = !(C & P of the bit below)
    for j in range(size):
        netlist.add(f"b{k}_nand_{j}", "nand2_1", A=carry_in, B=one if j == 0 else p[j - 1], Y=f"b{k}_seln_{j}")
        netlist.add(f"b{k}_mux_{j}", "mux2i_1", S=f"b{k}_seln_{j}", A0=s0[j], A1=s0n[j], Y=s(first + j))

    # MSB carry-out mux: CO = SELN ? C0 : !C0, with SELN = !(C & P of the top bit)
    netlist.add(f"b{k}_nand_co", "nand2_1", A=carry_in, B=p[size - 1], Y=f"b{k}_selnco")
    netlist.add(f"b{k}_c0inv", "inv_1", A=c0, Y=f"b{k}_c0n")
    netlist.add(f"b{k}_mux_co", "mux2i_1", S=f"b{k}_selnco", A0=c0, A1=f"b{k}_c0n", Y=carry_out)


def adder(sizes, name, ripple_first=True, wrapped=False):
    """An adder of blocks listed from the least significant; the first is a plain ripple-carry adder where ripple_first.

    wrapped: every operand and carry-in bit comes through unripple_buf_2 and every output goes out through
    unripple_inv_2 and unripple_inv_4, as the routed block is driven.
    """
    check_sizes(sizes)
    width = sum(sizes)
    netlist = Netlist(name, {"a": width, "b": width, "ci": 0}, {"s": width, "co": 0})
    if wrapped:
        a, b, carry_in = (lambda i: f"a_buf_{i}"), (lambda i: f"b_buf_{i}"), "ci_buf"
        s, carry_out = (lambda i: f"s_core_{i}"), "co_core"
    else:
        a, b, carry_in = (lambda i: bit("a", i)), (lambda i: bit("b", i)), "ci"
        s, carry_out = (lambda i: bit("s", i)), "co"

    first = 0
    for k, size in enumerate(sizes):
        last = k == len(sizes) - 1
        block_out = carry_out if last else f"b{k + 1}_cin"
        build = ripple_block if k == 0 and ripple_first else addone_block
        build(netlist, k, size, first, carry_in, block_out, a, b, s)
        carry_in = block_out
        first += size

    if wrapped:
        # drive the inputs and load the outputs as the paper's testbench does
        for i in range(width):
            netlist.add(f"w_bufa_{i}", "buf_2", A=bit("a", i), X=a(i))
            netlist.add(f"w_bufb_{i}", "buf_2", A=bit("b", i), X=b(i))
        netlist.add("w_bufci", "buf_2", A="ci", X="ci_buf")
        for core, port, label in [(s(i), bit("s", i), f"s_{i}") for i in range(width)] + [("co_core", "co", "co")]:
            netlist.add(f"w_inv2_{label}", "inv_2", A=core, Y=f"{label}_mid")
            netlist.add(f"w_inv4_{label}", "inv_4", A=f"{label}_mid", Y=port)
    return netlist


def check_sizes(sizes):
    if not sizes:
        raise BlockError("an adder needs at least one block")
    if len(sizes) > MOST_BITS:
        raise BlockError(f"{len(sizes)} blocks of a bit or more make more than {MOST_BITS} bits, the most an adder may have")
    for size in sizes:
        if isinstance(size, bool) or not isinstance(size, int) or not 1 <= size <= MOST_BLOCK_BITS:
            raise BlockError(f"block size {size!r} is not a whole number from 1 to {MOST_BLOCK_BITS}")
    if sum(sizes) > MOST_BITS:
        raise BlockError(f"{len(sizes)} blocks make {sum(sizes)} bits, more than {MOST_BITS}, the most an adder may have")


# views of a netlist

def _ports(netlist):
    return {**netlist.inputs, **netlist.outputs}


def _declare(direction, port, width):
    return f"  {direction} {'' if not width else f'[{width - 1}:0] '}{port};"


def verilog(netlist):
    """Structural Verilog of library cells, one flat module."""
    ports = _ports(netlist)
    lines = [f"// {netlist.name}: generated by unripple.blocks.adder; do not edit", f"module {netlist.name} ({', '.join(ports)});"]
    lines += [_declare("input", p, w) for p, w in netlist.inputs.items()]
    lines += [_declare("output", p, w) for p, w in netlist.outputs.items()]
    wires = sorted({net for i in netlist.instances for net in i.pins.values() if "[" not in net and net not in ports})
    lines += [f"  wire {net};" for net in wires]
    for instance in netlist.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def _port_bits(ports):
    return [bit(p, i) if w else p for p, w in ports.items() for i in (range(w) if w else [None])]


def spice(netlist):
    """A SPICE netlist of the same instances, each cell's pins in the order of its schematic."""
    descriptions = {name: cells.load(name) for name in sorted(netlist.counts())}
    ports = _port_bits(netlist.inputs) + _port_bits(netlist.outputs) + cells.SUPPLIES
    lines = [f"* {netlist.name}: generated by unripple.blocks.adder; do not edit", f".subckt {netlist.name} {' '.join(ports)}"]
    for instance in netlist.instances:
        description = descriptions[instance.cell]
        nets = [instance.pins.get(pin, pin if pin in cells.SUPPLIES else None) for pin in description.ports]
        missing = [pin for pin, net in zip(description.ports, nets) if net is None]
        if missing:
            raise BlockError(f"{instance.name} ({instance.cell}) leaves pins {', '.join(missing)} unconnected")
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.cell}")
    lines += [f".ends {netlist.name}", ""]
    return "\n".join(lines)


def transistors(netlist):
    """Devices of every instance, as the cells' descriptions list them."""
    return sum(len(cells.load(name).devices) * count for name, count in netlist.counts().items())


def row_cells(root=".", config_path=config.CONFIG):
    """The row cells with devices in the sign-off configuration's library."""
    path = Path(root) / config_path
    try:
        listed = config.read_toml(path)["library"]["cells"]
    except (config.ConfigError, KeyError) as error:
        raise BlockError(f"{path}: cannot read its [library] cells ({error})") from None
    return [name for name in listed if cells.load(name).devices]


def check_uses(netlist, listed):
    """Stop where a listed row cell with devices is not in the netlist, because the routed check needs every one."""
    missing = [name for name in listed if name not in netlist.counts()]
    if missing:
        raise BlockError(f"{netlist.name} does not use {', '.join(missing)}, which the sign-off configuration lists")


def routed_files(folder, name):
    """The files of a routed block named name in folder, or [] where it holds none beside NAME.v."""
    folder = Path(folder)
    routed = [folder / f"{name}{suffix}" for suffix in ROUTED if (folder / f"{name}{suffix}").exists()]
    if not routed or not (folder / f"{name}.v").is_file():
        return []
    also = sorted(path for pattern in ROUTED_ALSO for path in folder.glob(f"{name}{pattern}"))
    return routed + also


def _same_text(path, text):
    try:
        return path.read_text() == text
    except (OSError, UnicodeDecodeError):
        return False


def check_routed(folder, name, texts):
    """Stop where folder holds a routed block named name and a text of texts ({suffix: text}) differs from its file.

    The same text may be written again, so that an unchanged generator runs again beside its routed block.
    """
    folder = Path(folder)
    routed = routed_files(folder, name)
    if not routed:
        return
    differ = [folder / f"{name}{suffix}" for suffix, text in texts.items()
              if (folder / f"{name}{suffix}").exists() and not _same_text(folder / f"{name}{suffix}", text)]
    if differ:
        raise BlockError(f"{folder} holds the routed block {name} ({', '.join(map(str, routed))}), and "
                         f"{' and '.join(map(str, differ))} would be replaced by a different netlist that was never routed; "
                         f"remove the routed block or give another --out")


def write(netlist, folder):
    folder = Path(folder)
    fault = files.writable(folder)
    if fault:
        raise BlockError(f"{folder} {fault}")
    texts = {".v": verilog(netlist), ".spice": spice(netlist)}
    check_routed(folder, netlist.name, texts)
    written = []
    for suffix, text in texts.items():
        path = folder / f"{netlist.name}{suffix}"
        files.write_text(path, text)
        written.append(path)
    return written


# the sign-off bench

def bench_vectors(width=BENCH_WIDTH, others=BENCH_OTHERS, seed=BENCH_SEED):
    """(a, b, ci) of each vector: the carry-select cases with C toggling, the longest ripple, and seeded others."""
    draw = random.Random(seed)
    top = 1 << width
    ones = top - 1

    # C rises while S0 is all ones, a carry ripples up through every full adder and back, and C falls
    vectors = [(ones, 0, 0), (ones, 0, 1), (ones, 1, 1), (ones, 0, 1), (ones, 0, 0)]

    # C toggles while the first zero of S0 is at each bit, with the bits above it drawn
    for zero in range(width):
        s0 = draw.randrange(top >> (zero + 1)) << (zero + 1) | (1 << zero) - 1
        a = draw.randrange(top)
        b = (s0 - a) % top
        carry = vectors[-1][2]
        vectors += [(a, b, carry), (a, b, 1 - carry)]

    # seeded others
    vectors += [(draw.randrange(top), draw.randrange(top), draw.randrange(2)) for _ in range(others)]
    return vectors


def _level(value):
    return "{vdd}" if value else "0"


def _source(name, node, levels, period, ramp):
    """An ideal PWL source that holds each vector's level from the start of its period, with a straight ramp."""
    points = [(0, _level(levels[0]))]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            points += [(i * period, _level(levels[i - 1])), (i * period + ramp, _level(levels[i]))]
    words = [f"{time}p {level}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return lines


def _bench_net(net):
    return re.sub(r"\[(\d+)\]", r"_\1", net)


def bench_deck(width=BENCH_WIDTH, vectors=None, period=BENCH_PERIOD_PS, ramp=BENCH_RAMP_PS, step=BENCH_STEP_PS):
    """An ngspice deck of one add-one block in the routed wrapper, which checks every output after each vector and
    times the carry from ci to co where only ci changes.
    """
    vectors = bench_vectors(width) if vectors is None else vectors
    netlist = adder([width], f"addone{width}", ripple_first=False, wrapped=True)
    descriptions = {name: cells.load(name) for name in sorted(netlist.counts())}
    supplies = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    outputs = [f"s_{i}" for i in range(width)] + ["co"]
    top = (1 << width) - 1
    sums = [a + b + ci for a, b, ci in vectors]
    carries = [n for n in range(1, len(vectors)) if vectors[n][:2] == vectors[n - 1][:2]
               and vectors[n][2] != vectors[n - 1][2] and (sums[n] > top) != (sums[n - 1] > top)]
    if not carries:
        raise BlockError("the bench's vectors hold no change of ci alone that moves co, so no carry delay can be measured")

    lines = [f"addone_block: the width-{width} add-one block in the routed wrapper",
             f"* generated by unripple.blocks.adder (unripple block --bench {BENCH}); do not edit",
             ".param vdd=1.8", "* KLU, because the default solver takes three times as long on the extracted cells",
             ".option reltol=1e-4 klu", "", f"* vectors of {period} ps, each output checked at the end of its period"]
    lines += [f"* {n:2d}: a {a:2d}, b {b:2d}, ci {ci}" for n, (a, b, ci) in enumerate(vectors)]
    lines += ["", "* supply", "vsupply vdd 0 {vdd}", ""]

    # drive every input bit from its own ideal source
    lines.append("* ideal sources, each through its unripple_buf_2")
    for port, shift in [("a", 0), ("b", 1)]:
        for i in range(width):
            levels = [vector[shift] >> i & 1 for vector in vectors]
            lines += _source(f"v{port}_{i}", f"{port}_{i}", levels, period, ramp)
    lines += _source("vci", "ci", [vector[2] for vector in vectors], period, ramp)
    lines.append("")

    # instantiate the block and its wrapper
    lines.append("* the add-one block, its input buffers and its output inverters")
    for instance in netlist.instances:
        pins = descriptions[instance.cell].ports
        nets = [supplies[pin] if pin in supplies else _bench_net(instance.pins[pin]) for pin in pins]
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.cell}")
    saved = " ".join(f"v({node})" for node in ["vdd", *outputs, "ci", "ci_buf", "co_core"])
    # run one ramp past the last check, because a measure at the very end of the run fails
    lines += ["", f".save {saved}", f".tran 1p {len(vectors) * period + ramp}p 0 {step}p", ""]

    # expected outputs at the end of each vector
    wanted = {f"s_{i}": [total >> i & 1 for total in sums] for i in range(width)} | {"co": [total >> width & 1 for total in sums]}
    lines += [".control", "run", "let half = v(vdd)[0] / 2", "",
              "* count the wrong outputs at the end of each vector",
              "compose check_ps values " + " ".join(str((n + 1) * period) for n in range(len(vectors)))]
    lines += [f"compose want_{output} values " + " ".join(map(str, wanted[output])) for output in outputs]
    lines += ["let errors = 0", "let n = 0", f"while n < {len(vectors)}", "  let t = check_ps[n] * 1e-12"]
    for output in outputs:
        lines += [f"  meas tran level_{output} find v({output}) at=$&t",
                  f"  let wrong = (level_{output} gt half) ne want_{output}[n]",
                  "  if wrong", f'    echo "wrong {output} at the end of vector $&n"', "  end",
                  "  let errors = errors + wrong"]
    lines += ["  let n = n + 1", "end", "print errors", ""]

    # worst carry delay where only ci changes and co follows
    lines += ["* worst delay from ci to co where only ci changes and co follows, at the ports and at the block",
              "compose carry_from_ps values " + " ".join(str(n * period) for n in carries),
              "let carry_worst = 0", "let core_worst = 0", "let n = 0", f"while n < {len(carries)}",
              "  let t = carry_from_ps[n] * 1e-12",
              "  meas tran carry trig v(ci) val=$&half td=$&t cross=1 targ v(co) val=$&half td=$&t cross=1",
              "  meas tran carry_core trig v(ci_buf) val=$&half td=$&t cross=1 targ v(co_core) val=$&half td=$&t cross=1",
              "  let carry_worst = carry_worst + (carry gt carry_worst) * (carry - carry_worst)",
              "  let core_worst = core_worst + (carry_core gt core_worst) * (carry_core - core_worst)",
              "  let n = n + 1", "end",
              "let carry_ps = carry_worst * 1e12", "let carry_core_ps = core_worst * 1e12",
              "print carry_ps", "print carry_core_ps", ".endc", ".end", ""]
    return "\n".join(lines)


def write_bench(path, width=BENCH_WIDTH):
    """Write the deck to path, in a folder that is there already; files.WriteError names the path where it cannot."""
    path = Path(path)
    files.write_text(path, bench_deck(width))
    return path


def parse_sizes(text):
    try:
        sizes = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of block sizes such as 2,2,3,4,5") from None
    try:
        check_sizes(sizes)
    except BlockError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return sizes


def check_name(name, sizes):
    """Why name cannot be the module of an adder of these sizes, or None."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        return f"module name {name!r} is not a Verilog name"
    width = sum(sizes)
    if re.fullmatch(r"adder\d+", name) and name != f"adder{width}":
        return f"module name {name!r} gives a width other than the adder's {width} bits (blocks {','.join(map(str, sizes))})"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple block", description="Write an add-one carry-select adder as Verilog and SPICE.")
    parser.add_argument("--sizes", type=parse_sizes, default=ADDER16,
                        help=f"block sizes from the least significant, each 1 to {MOST_BLOCK_BITS}, at most {MOST_BITS} bits in all (default: 2,2,3,4,5)")
    parser.add_argument("--name", default=None, help="module name (default: adderN); a name adderN must give the adder's width")
    parser.add_argument("--out", default="build/block", help="folder that receives NAME.v and NAME.spice")
    parser.add_argument("--bare", action="store_true", help="leave out the input buffers and output inverters of the routed block")
    parser.add_argument("--bench", metavar="FILE", help=f"write only the sign-off deck of one add-one block of width {BENCH_WIDTH} (as {BENCH})")
    args = parser.parse_args(argv)
    if args.bench:
        try:
            path = write_bench(args.bench)
        except (BlockError, cells.CellError, OSError) as error:
            print(f"block failed: {error}", file=sys.stderr, flush=True)
            return 1
        print(f"wrote {path}: {len(bench_vectors())} vectors of {BENCH_PERIOD_PS} ps", flush=True)
        return 0
    name = args.name or f"adder{sum(args.sizes)}"
    fault = check_name(name, args.sizes)
    if fault:
        parser.error(fault)
    try:
        netlist = adder(args.sizes, name, wrapped=not args.bare)
        if not args.bare:
            check_uses(netlist, row_cells())
        written = write(netlist, args.out)
    except (BlockError, cells.CellError, OSError) as error:
        print(f"block failed: {error}", file=sys.stderr, flush=True)
        return 1
    counts = netlist.counts()
    core = adder(args.sizes, name)
    for path in written:
        print(f"wrote {path}", flush=True)
    print(f"{name}: blocks {','.join(map(str, args.sizes))}, {sum(counts.values())} instances, "
          f"{transistors(core)} transistors in the adder without its buffers", flush=True)
    for cell, count in sorted(counts.items()):
        print(f"  {count:4d} {cell}", flush=True)
    return 0

