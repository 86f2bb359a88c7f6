"""Add-one carry-select adder netlists"""

import argparse
import collections
import dataclasses
import re
import sys
import tomllib
from pathlib import Path

from . import cell as cells
from . import files

ADDER16 = [2, 2, 3, 4, 5]
ADDER64 = [2, 2, 3, 4, 5, 6, 7, 8, 9, 10, 8]
CONFIG = "signoff/unripple.toml"
PAPER_TRANSISTORS_64 = 2535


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


def check_sizes(sizes):
    if not sizes:
        raise BlockError("an adder needs at least one block")
    for size in sizes:
        if isinstance(size, bool) or not isinstance(size, int) or size < 1:
            raise BlockError(f"block size {size!r} is not a whole number of at least 1")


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


# views of a netlist

def _ports(netlist):
    return {**netlist.inputs, **netlist.outputs}


def _declare(direction, port, width):
    return f"  {direction} {'' if not width else f'[{width - 1}:0] '}{port};"


def verilog(netlist):
    """Structural Verilog of library cells, one flat module."""
    ports = _ports(netlist)
    lines = [f"// {netlist.name}: generated by unripple.block; do not edit", f"module {netlist.name} ({', '.join(ports)});"]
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
    lines = [f"* {netlist.name}: generated by unripple.block; do not edit", f".subckt {netlist.name} {' '.join(ports)}"]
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


def row_cells(root=".", config=CONFIG):
    """The row cells with devices in the sign-off configuration's library."""
    path = Path(root) / config
    try:
        listed = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BlockError(f"{path}: cannot read its [library] cells ({error})") from None
    return [name for name in listed if cells.load(name).devices]


def check_uses(netlist, listed):
    """Stop where a listed row cell with devices is not in the netlist, because the routed check needs every one."""
    missing = [name for name in listed if name not in netlist.counts()]
    if missing:
        raise BlockError(f"{netlist.name} does not use {', '.join(missing)}, which the sign-off configuration lists")


def write(netlist, folder):
    folder = Path(folder)
    fault = files.writable(folder)
    if fault:
        raise BlockError(f"{folder} {fault}")
    written = []
    for suffix, text in ((".v", verilog(netlist)), (".spice", spice(netlist))):
        path = folder / f"{netlist.name}{suffix}"
        files.write_text(path, text)
        written.append(path)
    return written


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unripple.block", description="Write an add-one carry-select adder as Verilog and SPICE.")
    parser.add_argument("--sizes", type=parse_sizes, default=ADDER16, help="block sizes from the least significant (default: 2,2,3,4,5)")
    parser.add_argument("--name", default=None, help="module name (default: adderN)")
    parser.add_argument("--out", default="build/block", help="folder that receives NAME.v and NAME.spice")
    parser.add_argument("--bare", action="store_true", help="leave out the input buffers and output inverters of the routed block")
    args = parser.parse_args(argv)
    name = args.name or f"adder{sum(args.sizes)}"
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        parser.error(f"module name {name!r} is not a Verilog name")
    try:
        netlist = adder(args.sizes, name, wrapped=not args.bare)
        if not args.bare:
            check_uses(netlist, row_cells())
        written = write(netlist, args.out)
    except (BlockError, cells.CellError) as error:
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


if __name__ == "__main__":
    sys.exit(main())
