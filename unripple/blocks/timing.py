"""Timing of a routed block: OpenSTA against ngspice"""

import argparse
import concurrent.futures
import dataclasses
import functools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import adder as block
from .. import cell as cells
from .. import config
from ..characterise import arcs as ch
from .. import files
from . import model
from ..characterise import netlist as netlists
from ..characterise import runner
from . import spef

RULES = {"tt": "nom", "ss": "max", "ff": "min"}  # the routed wires' RC at each corner
LOAD_PF = 0.005  # on every output port, in STA and in ngspice
TOLERANCE = 0.10  # STA against ngspice
SENSITISE_COUNT = 2000
SEED = 1
EDGE_MARGIN = 1.5  # each edge of the toggled input is given this many times STA's slowest path, and half a ns more
WORST_PATHS = 20  # the slowest paths from each input that STA lists, in which the slowest true one is sought
READY_PATHS = 4  # the slowest paths into a block's P from each of its operand bits
# the deck's largest time step; the truncation error sets the step on the edges themselves. Against 5 ps, 20 ps
# took the tt carry deck from 292 s to 240 s with its eight delays within 0.02%
MAX_STEP_S = 20e-12
# ngspice's relative tolerance in the decks; see the README's timing section for what 1e-3 moves against 1e-4
RELTOL = 1e-3


class TimingError(RuntimeError):
    pass


@dataclasses.dataclass
class Point:
    pin: str
    edge: str  # "r" or "f"
    arrival: float  # ns


@dataclasses.dataclass
class Path_:
    points: list

    @property
    def start(self):
        return self.points[0]

    @property
    def end(self):
        return self.points[-1]

    def at(self, pin):
        found = [p for p in self.points if p.pin == pin]
        if not found:
            raise TimingError(f"the path from {self.start.pin} to {self.end.pin} does not pass {pin}")
        return found[-1]


# the block's structure

@functools.lru_cache(maxsize=None)
def _cell(name):
    """A cell's description, loaded and checked once a run."""
    return cells.load(name)


def driver(netlist, net):
    """INSTANCE/PIN of the cell output that drives a net."""
    for instance in netlist.instances:
        outputs = _cell(instance.cell).outputs
        for pin, connected in instance.pins.items():
            if connected == net and pin in outputs:
                return f"{instance.name}/{pin}"
    raise TimingError(f"{netlist.name}: nothing drives {net}")


def carry_paths(netlist):
    """For every add-one block: (block, pin driving its carry-in C, pin driving its carry-out)."""
    found = []
    for instance in netlist.instances:
        matched = re.fullmatch(r"b(\d+)_mux_co", instance.name)
        if matched:
            k = int(matched[1])
            carry_in = next(i.pins["A"] for i in netlist.instances if i.name == f"b{k}_nand_co")
            found.append((k, driver(netlist, carry_in), f"{instance.name}/Y"))
    if not found:
        raise TimingError(f"{netlist.name}: no carry-out mux b<k>_mux_co")
    return sorted(found)


# OpenSTA

def sta_script(corner, root, netlist_path, design, spef_path, slew, queries):
    lib = root / "lib" / f"{corner.lib_name}.lib"
    lines = [f"read_liberty {lib}", f"read_verilog {netlist_path}", f"link_design {design}", f"read_spef {spef_path}",
             "create_clock -name virtual -period 100", "set_input_delay 0 -clock virtual [all_inputs]",
             "set_output_delay 0 -clock virtual [all_outputs]", f"set_input_transition {slew} [all_inputs]",
             f"set_load {LOAD_PF} [all_outputs]"]
    for label, options, _ in queries:
        lines += [f'puts "QUERY {label}"', f"report_checks -path_delay max -fields {{input_pins}} -digits 5 {options}"]
    lines += ['puts "QUERY end"', "exit"]
    return "\n".join(lines) + "\n"


# rows of a path's table that carry no pin: the clock's edge and latency, and the port's external delay
TIMING_ROW = re.compile(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+(?:[\^v]\s+)?(?:clock \S+ \((?:rise|fall) edge\)|clock network delay \(\w+\)|input external delay)$")
POINT_ROW = re.compile(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+) \(\S+\)$")


def parse_sta(text, where="sta"):
    """{query label: [Path_]} from a log of report_checks runs, each after a QUERY line, worst path first.

    Every row of a path's table, from its dashed line to its data arrival time, must be a pin or a known row
    without one; any other row stops the reading.
    """
    found, label, paths, points, state = {}, None, [], None, None

    def close(number):
        if points is not None:
            if state != "done":
                raise TimingError(f"{where}:{number}: a path of query {label} has no data arrival time")
            if not points:
                raise TimingError(f"{where}:{number}: a path of query {label} lists no pin")
            paths.append(Path_(points))

    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("QUERY "):
            if label is not None:
                close(number)
                if not paths:
                    raise TimingError(f"{where}:{number}: query {label} reported no path")
                found[label] = paths
            label, paths, points, state = line.split(None, 1)[1], [], None, None
            continue
        if label is None:
            continue
        if line.startswith("Startpoint:"):
            close(number)
            points, state = [], "head"
            continue
        if "No paths found" in line:
            raise TimingError(f"{where}:{number}: query {label} found no path")
        if points is None or state == "done":
            continue
        if state == "head":
            if line.startswith("-----"):
                state = "table"
            continue
        if re.fullmatch(r"\s*-?\d+\.\d+\s+data arrival time", line):
            state = "done"
            continue
        point = POINT_ROW.match(line)
        if point:
            points.append(Point(point[3], "r" if point[2] == "^" else "f", float(point[1])))
        elif not TIMING_ROW.match(line):
            raise TimingError(f"{where}:{number}: unparsed row {line.strip()!r} in a path of query {label}")
    if label != "end":
        raise TimingError(f"{where}: the log stops before its last query")
    return found


def run_sta(script, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sta.tcl"
    path.write_text(script)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True)
    (folder / "sta.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        error = next((l for l in (done.stdout + done.stderr).splitlines() if "Error" in l), f"exit {done.returncode}")
        raise TimingError(f"{folder / 'sta.out'}: {error.strip()}")
    return parse_sta(done.stdout, folder / "sta.out")


# vectors that carry an edge along a path

def sensitise(found, start, nets, count=SENSITISE_COUNT, seed=SEED, want=None):
    """Input values under which an edge on start reaches every one of nets, from seeded, count-limited tries.

    start is one input or a list of inputs that switch together. want, where given, is the value ("r" or
    "f") that each of nets must take after the starts rise, so that the vector carries one path edge for
    edge. Every other try draws a and b so that every add-one block's S0 is all ones, because the carry and
    the last sums follow the carry-in only then, and the rest draw them at random.
    """
    starts = [start] if isinstance(start, str) else list(start)
    netlist = found.netlist
    width = netlist.inputs["a"]
    sizes = [b.size for b in model.blocks(netlist)[0]]
    first = width - sum(sizes)
    draw = np.random.default_rng(seed)
    a = draw.integers(0, 1 << width, count, dtype=np.int64)
    b = draw.integers(0, 1 << width, count, dtype=np.int64)
    structured = np.arange(count) % 2 == 0
    offset = first
    for size in sizes:
        ones = (1 << size) - 1
        part = (a >> offset) & ones
        b = np.where(structured, (b & ~(ones << offset)) | ((ones - part) << offset), b)
        offset += size
    ci = draw.integers(0, 2, count, dtype=np.int64)
    values = model._split(a, b, ci, width)
    low, high = dict(values), dict(values)
    for name in starts:
        low[name], high[name] = np.zeros(count, np.uint8), np.ones(count, np.uint8)
    before, after = found.run(low), found.run(high)
    moves = np.ones(count, dtype=bool)
    for net in nets:
        moves &= before[net] != after[net]
        if want is not None:
            moves &= after[net] == (1 if want[net] == "r" else 0)
    hits = np.flatnonzero(moves)
    if not hits.size:
        raise TimingError(f"no vector in {count} tries carries an edge from {', '.join(starts)} to {', '.join(nets)}"
                          + (" edge for edge" if want is not None else ""))
    k = int(hits[0])
    vector = {bit: int(array[k]) for bit, array in values.items() if bit not in starts}
    senses = {net: ("r" if after[net][k] else "f") for net in nets}
    return vector, senses


# ngspice

@dataclasses.dataclass
class Cut:
    """The instances of a path deck, and the level of every net that a source holds at its edge."""
    instances: set
    held: dict  # net -> 0 or 1


def _inputs(instance):
    return [(pin, net) for pin, net in instance.pins.items() if pin in _cell(instance.cell).inputs]


def _outputs(instance):
    return [(pin, net) for pin, net in instance.pins.items() if pin in _cell(instance.cell).outputs]


def deck_cells(netlist, switches, vector, starts, pins):
    """The cut of the block that a path deck simulates.

    pins are the points (INSTANCE/PIN, or a port) of the paths that the deck measures. The deck holds the
    cells on those paths, every cell that the paths' nets drive, and the cell that drives each side input of
    a path cell, so that the side input is held by its real driver at its level under vector. A net that the
    starts move as well, and that a cell of the deck reads, is driven by its own cone back to the starts, so
    that it switches as it does in the block. Every cell of the deck that is not there only to hold a side
    input drives its own loads, the cells that its outputs reach. Every other input is held by a source.
    """
    starts = [starts] if isinstance(starts, str) else list(starts)
    values = {bit: np.array([value], dtype=np.uint8) for bit, value in vector.items()}
    before = switches.run({**values, **{name: np.zeros(1, np.uint8) for name in starts}})
    after = switches.run({**values, **{name: np.ones(1, np.uint8) for name in starts}})
    moves = lambda net: net not in starts and before[net][0] != after[net][0]
    by_name = {i.name: i for i in netlist.instances}
    drivers, readers = {}, {}
    for instance in netlist.instances:
        for _, net in _outputs(instance):
            drivers[net] = instance.name
        for _, net in _inputs(instance):
            readers.setdefault(net, set()).add(instance.name)
    on_path = {pin.rpartition("/")[0] for pin in pins if "/" in pin}
    unknown = sorted(on_path - set(by_name))
    if unknown:
        raise TimingError(f"{netlist.name}: the path passes {', '.join(unknown)}, which the netlist does not hold")
    path_nets = {net_of(netlist, pin) for pin in pins}

    def add_cones(chosen, queue):
        while queue:
            net = queue.pop()
            owner = drivers.get(net)
            if owner is None or owner in chosen:
                continue
            chosen.add(owner)
            queue += [other for _, other in _inputs(by_name[owner]) if moves(other)]

    # the path, and every cell that its nets drive
    chosen = set(on_path)
    for net in path_nets:
        chosen |= readers.get(net, set())

    # the drivers that hold the path cells' side inputs
    holders = set()
    for name in sorted(on_path):
        for _, net in _inputs(by_name[name]):
            owner = drivers.get(net)
            if net not in path_nets and owner is not None and owner not in chosen:
                holders.add(owner)
    chosen |= holders

    # the cones of inputs that the starts move, then the loads of every switching cell
    add_cones(chosen, [net for name in sorted(chosen) for _, net in _inputs(by_name[name]) if moves(net)])
    for name in sorted(chosen - holders):
        for _, net in _outputs(by_name[name]):
            chosen |= readers.get(net, set())
    add_cones(chosen, [net for name in sorted(chosen) for _, net in _inputs(by_name[name]) if moves(net)])

    # the level of every input that no cell of the deck drives
    driven = {net for name in chosen for _, net in _outputs(by_name[name])}
    held = {}
    for name in chosen:
        for _, net in _inputs(by_name[name]):
            if net not in driven and net not in starts:
                if moves(net):
                    raise TimingError(f"{net} moves with {', '.join(starts)}, but nothing in the deck drives it")
                held[net] = int(before[net][0])
    return Cut(chosen, held)


def spice_deck(netlist, nets, corner, root, extracted, vector, start, pairs, slew, edge_ns, cut=None, reltol=RELTOL):
    """A deck of the block from its extracted cells and routed wires, with start (one input or a list of
    inputs) toggling under vector.

    pairs: (label, from node, to node, from edge, to edge) whose delays it prints. cut: the cells and held
    nets of a path deck (deck_cells); without it the deck holds the whole block.
    """
    chosen = [i for i in netlist.instances if cut is None or i.name in cut.instances]
    used = sorted({i.cell for i in chosen})
    ports = {}
    lines = ch.header(corner, f"{netlist.name} at {corner.name}, routed wires included"
                      + ("" if cut is None else f", {len(chosen)} of its {len(netlist.instances)} cells"))
    for name in used:
        path = root / extracted / f"{name}.spice"
        if not path.is_file():
            raise TimingError(f"{path}: extracted netlist is missing")
        ports[name] = netlists.read(path, name).ports
        lines.append(f'.include "{path.resolve()}"')
    lines += ["vvdd vdd 0 {vdd}".replace("{vdd}", f"{corner.vdd:g}")]

    # instances, each pin on its own node of the routed net
    def pin_node(instance, pin, net):
        if pin in cells.SUPPLIES:
            return "vdd" if pin in ("VPWR", "VPB") else "0"
        if net is None:
            return f"open_{instance}_{pin}"
        return spef.node_name(f"{instance}:{pin}") if net in nets else spef.node_name(net)

    for instance in chosen:
        nodes = [pin_node(instance.name, pin, instance.pins.get(pin)) for pin in ports[instance.cell]]
        lines.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")

    # routed wires of every net that the deck's cells touch, each coupling capacitor once
    touched = {net for i in chosen for net in i.pins.values() if net is not None}
    try:
        lines += spef.deck_lines({name: net for name, net in nets.items() if name in touched})
    except spef.SpefError as error:
        raise TimingError(str(error)) from None

    # drive the inputs: the starts toggle, every other input is held
    vdd = corner.vdd
    starts = [start] if isinstance(start, str) else list(start)
    ramp = slew * 1e-9 / (ch.THRESHOLD["high"] - ch.THRESHOLD["low"])
    t1, t2 = 1e-9, 1e-9 + edge_ns * 1e-9
    port_bits = [bit for port, width in netlist.inputs.items() for bit in model._bits(port, width)]
    driven = {net for i in chosen for pin, net in _outputs(i)}
    read = {net for i in chosen for pin, net in _inputs(i)}
    for bit in [b for b in port_bits if b in read] + sorted(read - driven - set(port_bits)):
        if bit in port_bits:
            node = spef.node_name(bit)
        else:
            owner = driver(netlist, bit)
            node = spef.node_name(owner.replace("/", ":")) if bit in nets else spef.node_name(bit)
        if bit in starts:
            lines.append(f"vin_{len(lines)} {node} 0 pwl(0 0 {t1:.6e} 0 {t1 + ramp:.6e} {vdd:g} {t2:.6e} {vdd:g} {t2 + ramp:.6e} 0)")
        else:
            level = vector[bit] if bit in port_bits else cut.held[bit]
            lines.append(f"vin_{len(lines)} {node} 0 {level * vdd:g}")
    for port, width in netlist.outputs.items():
        for bit in model._bits(port, width):
            if bit in touched:
                lines.append(f"cout_{len(lines)} {spef.node_name(bit)} 0 {LOAD_PF * 1e-12:.6e}")

    # measure the delays
    half = vdd / 2
    lines += [f".option noinit klu method=gear reltol={reltol:g} abstol=1e-13 chgtol=1e-17", ".control",
              f"tran 1e-12 {t2 + edge_ns * 1e-9:.6e} 0 {MAX_STEP_S:g}"]
    for label, source, target, source_edge, target_edge in pairs:
        for k, (from_edge, to_edge) in enumerate(((source_edge, target_edge), (_flip(source_edge), _flip(target_edge)))):
            lines.append(f"meas tran m{k}_{label} trig v({source}) val={half:g} {_word(from_edge)}=1 targ v({target}) val={half:g} {_word(to_edge)}=1")
            lines.append(f'echo "DELAY {label} {to_edge} $&m{k}_{label}"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _flip(edge):
    return "f" if edge == "r" else "r"


def _word(edge):
    return "rise" if edge == "r" else "fall"


def parse_spice(text, where):
    """{(label, output edge): delay ns} from DELAY lines."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("DELAY "):
            words = line.split()
            try:
                found[words[1], words[2]] = float(words[3]) * 1e9
            except (IndexError, ValueError):
                raise TimingError(f"{where}:{number}: unparsed or failed measurement {line.strip()!r}") from None
    return found


def run_spice(deck, folder, pool=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ch.SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    log = folder / "deck.out"
    if pool is None:
        with open(log, "w") as out:
            code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    else:
        code = pool.run(["ngspice", "-b", "deck.sp"], folder, log)
    if code != 0:
        raise TimingError(f"{folder / 'deck.sp'}: ngspice exited with {code}; {ch.ngspice_error(log)}")
    return parse_spice(log.read_text(errors="replace"), log)


# the whole comparison

def error(sta, spice):
    """STA's relative error against ngspice; negative where STA is optimistic."""
    if spice <= 0:
        raise TimingError(f"ngspice delay {spice} ns is not positive")
    return (sta - spice) / spice


def queries(netlist):
    """The STA queries of the check: (label, report_checks options, pins whose arrival counts)."""
    found = [(f"from {bit}", f"-from [get_ports {{{bit}}}] -group_path_count {WORST_PATHS} -endpoint_path_count {WORST_PATHS}", [])
             for port, width in netlist.inputs.items() for bit in model._bits(port, width)]
    chain = carry_paths(netlist)
    # the carry chain from ci through every block's carry-in to the last carry-out, which one path deck holds
    throughs = [f"-through [get_pins {pin}]" for pin in [*(carry_in for _, carry_in, _ in chain), chain[-1][2]]]
    found.append(("chain", f"-from [get_ports ci] {' '.join(throughs)}", []))
    for k, carry_in, carry_out in chain:
        # the carry-out follows the carry-in's edge, because CO = C0 | (C & P)
        for edge in ("rise", "fall"):
            found.append((f"carry{k}_{edge[0]}", f"-{edge}_through [get_pins {carry_in}] -{edge}_through [get_pins {carry_out}]",
                          [carry_in, carry_out]))
        data = [f"{i.name}/{pin}" for i in netlist.instances if re.fullmatch(rf"b{k}_mux_(\d+|co)", i.name) for pin in ("A0", "A1")]
        found.append((f"c{k}", f"-through [get_pins b{k}_nand_co/A]", [f"b{k}_nand_co/A"]))
        found.append((f"p{k}", f"-through [get_pins b{k}_nand_co/B]", [f"b{k}_nand_co/B"]))
        # the slowest paths into P from each of the block's own operand bits, among which the slowest true one is sought
        for bit in _operand_bits(netlist, k):
            found.append((f"p{k} from {bit}", f"-from [get_ports {{{bit}}}] -through [get_pins b{k}_nand_co/B] "
                          f"-group_path_count {READY_PATHS} -endpoint_path_count {READY_PATHS}", [f"b{k}_nand_co/B"]))
        found.append((f"s{k}", f"-through [get_pins {{{' '.join(data)}}}]", data))
    return found


def path_edges(netlist, path, through=None):
    """The nets that a path drives, up to the pin through (default: its end), with the value that each takes
    when the path's start rises."""
    points = path.points[1:]
    if through is not None:
        points = points[:points.index(path.at(through)) + 1]
    flip = path.start.edge == "f"
    want = {}
    for point in points:
        if "/" not in point.pin or _is_output(netlist, point.pin):
            want[net_of(netlist, point.pin)] = _flip(point.edge) if flip else point.edge
    if through is not None:
        want[net_of(netlist, through)] = _flip(path.at(through).edge) if flip else path.at(through).edge
    return want


def _operand_bits(netlist, k):
    owner = next((b for b in model.blocks(netlist)[0] if b.k == k), None)
    if owner is None:
        raise TimingError(f"{netlist.name}: no add-one block {k}")
    return [block.bit(port, i) for port in ("a", "b") for i in range(owner.first, owner.first + owner.size)]


def net_of(netlist, pin):
    instance, _, name = pin.rpartition("/")
    if not instance:
        return pin
    return next(i.pins[name] for i in netlist.instances if i.name == instance)


@dataclasses.dataclass
class Compared:
    corner: str
    label: str
    start: str
    end: str
    edge: str  # the end's edge
    sta_ns: float
    spice_ns: float

    @property
    def error(self):
        return error(self.sta_ns, self.spice_ns)


@dataclasses.dataclass
class Plan:
    """One corner's STA results and the ngspice decks that check them."""
    corner: object
    paths: dict
    asked: list
    worst: Path_
    slowest_ns: float
    chain: list
    ready: dict  # block -> the slowest true path into the P pin of its carry-out NAND
    decks: dict  # name -> deck text


def window_ns(delay_ns):
    """Each edge's time in a deck, for a path whose STA delay is delay_ns."""
    return EDGE_MARGIN * delay_ns + 0.5


def plan_corner(root, netlist, corner, spef_path, folder, extracted="build/extracted", whole=False, reltol=RELTOL):
    """STA at one corner, and decks for its slowest true path, every block's slowest true path into P and
    every block's carry-in to carry-out.

    Each deck holds one path's cut of the block (deck_cells): the slowest true path, each block's P-ready path,
    and the carry chain from ci to the last carry-out, on which every block's carry-in to carry-out is measured.
    With whole every deck holds the whole block: one for the slowest true path, one for the carry chain and
    one for every block's P-ready path together.
    """
    design = netlist.name
    grid = ch.kit_grid("sky130_fd_sc_hd__buf_2", corner)
    slew = grid[0][ch.reference_point(*grid)[0]]
    nets = spef.read(spef_path)
    switches = model.Model(netlist)
    asked = queries(netlist)
    paths = run_sta(sta_script(corner, root.resolve(), (root / "build/block" / f"{design}.v").resolve(), design,
                               Path(spef_path).resolve(), slew, asked), folder / "sta")

    def deck(vector, start, pairs, delay_ns, pins):
        cut = None if whole else deck_cells(netlist, switches, vector, start, pins)
        return spice_deck(netlist, nets, corner, root, extracted, vector, start, pairs, slew, window_ns(delay_ns), cut, reltol)

    # the slowest true path: of each input's slowest STA paths, the slowest that a vector on the switch-level
    # model carries edge for edge
    listed = [path for label, _, _ in asked if label.startswith("from ") for path in paths[label]]
    worst, (vector, _) = slowest_true(listed, lambda path: path.end.pin, switches, netlist, "of the inputs")
    slowest_ns = max(path.end.arrival - path.start.arrival for path in listed)
    whole_ns = slowest_ns if whole else None
    pairs = [("worst", spef.node_name(worst.start.pin), spef.node_name(worst.end.pin), worst.start.edge, worst.end.edge)]
    decks = {"worst": deck(vector, worst.start.pin, pairs, whole_ns or worst.end.arrival - worst.start.arrival,
                           [p.pin for p in worst.points])}

    # every block's P ready: the slowest of STA's paths into the P pin of its carry-out NAND that a vector carries
    # edge for edge
    ready = {}
    for k, _, _ in carry_paths(netlist):
        pin = f"b{k}_nand_co/B"
        listed_p = [path for label, _, _ in asked if label.startswith(f"p{k} from ") for path in paths[label]]
        path, (found, _) = slowest_true(listed_p, lambda path, pin=pin: pin, switches, netlist, f"into {pin}")
        ready[k] = (path, path_edges(netlist, path, through=pin), found)
    for k, (path, _, found) in ready.items():
        end = path.at(f"b{k}_nand_co/B")
        pair = (f"ready{k}", spef.node_name(path.start.pin), spef.node_name(f"b{k}_nand_co:B"), path.start.edge, end.edge)
        if not whole:
            points = [p.pin for p in path.points[:path.points.index(end) + 1]]
            decks[f"ready{k}"] = deck(found, path.start.pin, [pair], end.arrival - path.start.arrival, points)
    if whole:
        # with all blocks' starts switching together, because each block's P follows only its own inputs
        pairs = [(f"ready{k}", spef.node_name(path.start.pin), spef.node_name(f"b{k}_nand_co:B"), path.start.edge,
                  path.at(f"b{k}_nand_co/B").edge) for k, (path, _, _) in ready.items()]
        starts = sorted({path.start.pin for path, _, _ in ready.values()})
        decks["ready"] = deck(ready_vector(netlist, switches, ready), starts, pairs, whole_ns, None)

    # every block's carry-in to carry-out, with the carry running along the whole chain from ci
    chain = carry_paths(netlist)
    chain_nets = [net_of(netlist, pin) for _, carry_in, carry_out in chain for pin in (carry_in, carry_out)]
    vector, senses = sensitise(switches, "ci", chain_nets)
    pairs = {}
    for k, carry_in, carry_out in chain:
        source = spef.node_name(carry_in.replace("/", ":"))
        target = spef.node_name(carry_out.replace("/", ":"))
        pairs[k] = (f"carry{k}", source, target, senses[net_of(netlist, carry_in)], senses[net_of(netlist, carry_out)])
    path = paths["chain"][0]
    end = path.at(chain[-1][2])
    decks["carry"] = deck(vector, "ci", list(pairs.values()), whole_ns or end.arrival - path.start.arrival,
                          [p.pin for p in path.points[:path.points.index(end) + 1]])
    return Plan(corner, paths, asked, worst, slowest_ns, chain, {k: path for k, (path, _, _) in ready.items()}, decks)


def slowest_true(paths, end_of, switches, netlist, what):
    """The slowest of paths (to the pin that end_of gives each) that a vector carries edge for edge, and
    (vector, senses) of that vector."""
    def delay(path):
        end = end_of(path)
        return (path.at(end) if "/" in end else path.end).arrival - path.start.arrival
    for path in sorted(paths, key=lambda path: -delay(path)):
        end = end_of(path)
        want = path_edges(netlist, path, through=end if "/" in end else None)
        try:
            return path, sensitise(switches, path.start.pin, list(want), want=want)
        except TimingError:
            continue
    raise TimingError(f"none of STA's {len(paths)} slowest paths {what} is carried edge for edge by a vector of the model")


def ready_vector(netlist, switches, ready):
    """One vector that carries every block's P-ready path edge for edge, with all their starts switching.

    ready: {block: (STA path, {net: value after the start rises}, the vector found for that path alone)}. Each
    block's own operand bits come from its own vector, and the model checks the merged vector on every path
    together.
    """
    vector = None
    owners = {b.k: b for b in model.blocks(netlist)[0]}
    for k, (path, want, found) in ready.items():
        if vector is None:
            vector = dict(found)
        block_bits = {block.bit(port, i) for port in ("a", "b") for i in range(owners[k].first, owners[k].first + owners[k].size)}
        if path.start.pin not in block_bits:
            raise TimingError(f"the P-ready path of block {k} starts at {path.start.pin}, outside the block's own operand bits")
        vector.update({bit: value for bit, value in found.items() if bit in block_bits})
    starts = sorted({path.start.pin for path, _, _ in ready.values()})
    for name in starts:
        vector.pop(name, None)
    want = {}
    for _, edges, _ in ready.values():
        want.update(edges)
    values = {bit: np.array([value], dtype=np.uint8) for bit, value in vector.items()}
    low = {**values, **{name: np.zeros(1, np.uint8) for name in starts}}
    high = {**values, **{name: np.ones(1, np.uint8) for name in starts}}
    before, after = switches.run(low), switches.run(high)
    wrong = [net for net, edge in want.items() if before[net][0] == after[net][0] or after[net][0] != (edge == "r")]
    if wrong:
        raise TimingError(f"the merged vector of the P-ready paths does not carry {', '.join(wrong)}")
    return vector


def compare(plan, measured):
    """STA against ngspice, edge by edge, and each block's balance, for one corner."""
    worst = plan.worst
    compared = [Compared(plan.corner.name, "slowest true path", worst.start.pin, worst.end.pin, worst.end.edge,
                         worst.end.arrival - worst.start.arrival, _measured(measured, "worst", worst.end.edge))]
    for k, carry_in, carry_out in plan.chain:
        for edge in ("r", "f"):
            path = plan.paths[f"carry{k}_{edge}"][0]
            begin, finish = path.at(carry_in), path.at(carry_out)
            compared.append(Compared(plan.corner.name, f"block {k} C to CO", carry_in, carry_out, finish.edge,
                                     finish.arrival - begin.arrival, _measured(measured, f"carry{k}", finish.edge)))
    for k, _, _ in plan.chain:
        path = plan.ready[k]
        end = path.at(f"b{k}_nand_co/B")
        compared.append(Compared(plan.corner.name, f"block {k} P ready", path.start.pin, f"b{k}_nand_co/B", end.edge,
                                 end.arrival - path.start.arrival, _measured(measured, f"ready{k}", end.edge)))
    balance = {}
    for k, _, _ in plan.chain:
        arrival = lambda label, pins: max(p.arrival for p in plan.paths[label][0].points if p.pin in pins)
        data = [pin for label, _, pins in plan.asked if label == f"s{k}" for pin in pins]
        ready = max(arrival(f"p{k}", [f"b{k}_nand_co/B"]), arrival(f"s{k}", data))
        true_p = plan.ready[k].at(f"b{k}_nand_co/B").arrival
        balance[k] = (ready, arrival(f"c{k}", [f"b{k}_nand_co/A"]), true_p)
    return compared, balance


def _measured(measured, label, edge):
    if (label, edge) not in measured:
        raise TimingError(f"ngspice did not measure {label} with its output {'rising' if edge == 'r' else 'falling'}")
    return measured[label, edge]


def _is_output(netlist, pin):
    instance, _, name = pin.rpartition("/")
    cell = next(i.cell for i in netlist.instances if i.name == instance)
    return name in _cell(cell).outputs


def check(root=".", design="adder16", corners=None, out="build/block/timing", workers=None, extracted="build/extracted",
          whole=False, reltol=RELTOL):
    """Every corner's STA against ngspice; returns (compared, balance by corner, slowest STA path by corner).

    whole: simulate the whole block in each deck rather than one path's cut of it. reltol: ngspice's relative
    tolerance in every deck.
    """
    root, out = Path(root), Path(out)
    if corners is not None and not corners:
        raise TimingError("no corner chosen, so no path would be compared")
    netlist_path = root / "build/block" / f"{design}.v"
    netlist = model.read_verilog(netlist_path)
    found = [c for c in config.corners(root) if corners is None or c.name in corners]
    if corners and len(found) != len(set(corners)):
        raise TimingError(f"corners {', '.join(corners)} are not all in the configuration")
    if not found:
        raise TimingError("the configuration lists no corner, so no path would be compared")
    for corner in found:
        for path in (root / "build/block" / f"{design}_{RULES[corner.name]}.spef", root / "lib" / f"{corner.lib_name}.lib"):
            if not path.is_file():
                raise TimingError(f"{path}: missing (run make block and make characterise)")

    # plan each corner, and run its decks on one pool while the next corner is planned
    plans, futures = [], {}
    pool = runner.Pool(workers)
    try:
        for corner in found:
            print(f"timing: STA at {corner.name}", flush=True)
            plan = plan_corner(root, netlist, corner, root / "build/block" / f"{design}_{RULES[corner.name]}.spef",
                               out / corner.name, extracted, whole, reltol)
            plans.append(plan)
            # the largest decks first, so that the pool ends together
            for name, deck in sorted(plan.decks.items(), key=lambda item: -len(item[1])):
                print(f"timing: ngspice {name} at {corner.name}", flush=True)
                futures[corner.name, name] = pool.submit(run_spice, deck, out / corner.name / name, pool)
        measured = {}
        names = {future: key for key, future in futures.items()}
        for done, future in enumerate(concurrent.futures.as_completed(names), 1):
            corner, name = names[future]
            for key, value in future.result().items():
                measured.setdefault(corner, {})[key] = value
            print(f"timing: ngspice {name} at {corner} done ({done} of {len(futures)})", flush=True)
    except BaseException:
        pool.stop()
        raise
    pool.close()
    compared, balance, slowest = [], {}, {}
    for plan in plans:
        rows, balance[plan.corner.name] = compare(plan, measured[plan.corner.name])
        compared += rows
        slowest[plan.corner.name] = plan.slowest_ns
    return compared, balance, slowest


def within(row):
    """Whether STA agrees with ngspice within the tolerance on one compared path, optimistic or pessimistic."""
    return abs(row.error) <= TOLERANCE


def write_json(path, compared, balance, slowest):
    import json
    data = {"tolerance": TOLERANCE,
            "compared": [{**dataclasses.asdict(c), "error": c.error} for c in compared],
            "balance": {corner: {str(k): {"ready_ns": ready, "carry_in_ns": carry_in, "true_p_ready_ns": true_p}
                                 for k, (ready, carry_in, true_p) in rows.items()}
                        for corner, rows in balance.items()},
            "slowest_sta_ns": slowest}
    files.write_text(path, json.dumps(data, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple timing", description="Check STA of the routed block against ngspice.")
    parser.add_argument("--design", default="adder16")
    parser.add_argument("--corners", nargs="+", default=None, help="corners to run (default: every corner)")
    parser.add_argument("--out", default="build/block/timing", help="run folder (default: build/block/timing)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--whole-block", action="store_true",
                        help="simulate the whole block in three decks a corner rather than each path's cut of it in a deck of its own")
    parser.add_argument("--reltol", type=float, default=RELTOL, help=f"ngspice's relative tolerance in every deck (default: {RELTOL:g})")
    args = parser.parse_args(argv)
    if not 0 < args.reltol < 1:
        parser.error(f"--reltol must lie between 0 and 1, not {args.reltol:g}")
    try:
        runner.workers(args.workers)
    except ValueError as error_text:
        parser.error(str(error_text))
    runner.terminate_as_interrupt()
    try:
        compared, balance, slowest = check(design=args.design, corners=args.corners, out=args.out, workers=args.workers,
                                           whole=args.whole_block, reltol=args.reltol)
        # a result of no path would pass every check, so it never replaces an earlier one
        if not compared:
            raise TimingError(f"no path was compared; {Path(args.out) / 'timing.json'} is left as it was")
        write_json(Path(args.out) / "timing.json", compared, balance, slowest)
    except KeyboardInterrupt:
        print("timing interrupted: every ngspice run that it started was stopped", file=sys.stderr, flush=True)
        return 130
    except (TimingError, spef.SpefError, model.ModelError, ch.CharacteriseError, config.ConfigError, netlists.NetlistError, OSError) as failure:
        print(f"timing failed: {failure}", file=sys.stderr, flush=True)
        return 1
    failed = 0
    for row in compared:
        verdict = "ok" if within(row) else "BEYOND 10%"
        failed += verdict != "ok"
        print(f"{row.corner} {row.label}: {row.start} to {row.end} ({'rising' if row.edge == 'r' else 'falling'}): "
              f"STA {row.sta_ns * 1000:.1f} ps, ngspice {row.spice_ns * 1000:.1f} ps, {100 * row.error:+.1f}% {verdict}", flush=True)
    for corner, rows in balance.items():
        for k, (ready, carry_in, true_p) in rows.items():
            print(f"{corner} block {k}: S0 and P ready at {ready * 1000:.0f} ps, carry-in at {carry_in * 1000:.0f} ps, "
                  f"balance {(ready - carry_in) * 1000:+.0f} ps; P ready on its slowest true path at {true_p * 1000:.0f} ps", flush=True)
    print(f"timing: {len(compared) - failed} of {len(compared)} within {100 * TOLERANCE:.0f}%", flush=True)
    return 1 if failed else 0

