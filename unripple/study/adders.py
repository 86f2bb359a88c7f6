"""The routed adder beside the kit's adders"""

import argparse
import collections
import concurrent.futures
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from ..characterise import arcs as ch
from . import compare
from .. import config
from .. import files
from ..characterise import netlist as netlists
from ..characterise import runner
from ..blocks import spef
from ..blocks import timing

DESIGN = "adder16"
REPORT = "reports/adder16_vs_kit.md"
WIDTH = 16
CORNERS = ("tt", "ss")  # delay at both, energy at tt
RULES = {"tt": "nom", "ss": "max"}
LOAD_PF = timing.LOAD_PF
UTILISATION = 40  # percent, the library block's and the ORFS runs' core utilisation
VARIANTS = ("default", "noabc")  # FLOW_VARIANT of flow/kit_adder/config.mk
FLOW_SEED = 1  # OR_SEED of the ORFS runs
SEED = 1  # the energy run's vectors
VECTORS = 32  # additions in the energy run, after the first vector that sets the start
PERIOD_NS = 7.0  # each vector's hold time, about 1.7 times the slowest STA delay at tt
SETTLED = 0.1  # an output must lie within this share of the supply from its rail at the end of its vector
AREA_TOLERANCE = 0.01  # a cell's LEF area against its Liberty area
# the deck's largest time step. Over three vectors of the library's block, 50 ps read the energy within 0.1% of
# 20 ps (2.882 against 2.881 pJ) in 46 s against 83 s, where 100 ps read it 1.0% higher
MAX_STEP_S = 50e-12
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
PROGRESS_SECONDS = 30
TOOLS = ("make", "openroad", "sta", "ngspice", "signoff")
PAPER = {"bits": 64, "delay_ns": 1.501, "power_mw": 0.350, "frequency_mhz": 100, "transistors": 2535,
         "title": "An Area Efficient 64-bit Square Root Carry-select Adder for Low Power Applications", "where": "Table III"}


class AdderError(RuntimeError):
    pass


# structural Verilog, as OpenROAD and unripple.blocks.adder write it

@dataclasses.dataclass
class Structural:
    name: str
    inputs: list  # bits, such as a[0] or ci
    outputs: list
    instances: list  # (name, cell, {pin: net})


def _identifier(token):
    token = token.strip()
    return token[1:] if token.startswith("\\") else token


def read_structural(path):
    """The ports and instances of a flat structural Verilog module."""
    path = Path(path)
    if not path.is_file():
        raise AdderError(f"{path}: missing")
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    statements = [s.strip() for s in text.split(";")]
    if not statements or statements[-1].strip() != "endmodule":
        raise AdderError(f"{path}: no endmodule at the end (the file is cut short)")
    found = None
    for statement in statements[:-1]:
        words = " ".join(statement.split())
        if found is None:
            header = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", words)
            if not header:
                raise AdderError(f"{path}: expected a module line, found {words[:60]!r}")
            found = Structural(_identifier(header[1]), [], [], [])
            continue
        declared = re.fullmatch(r"(input|output|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", words)
        if declared:
            high, low = (int(declared[2]), int(declared[3])) if declared[2] else (None, None)
            for name in (_identifier(n) for n in declared[4].split(",")):
                bits = [name] if high is None else [f"{name}[{i}]" for i in range(min(low, high), max(low, high) + 1)]
                if declared[1] == "input":
                    found.inputs += bits
                elif declared[1] == "output":
                    found.outputs += bits
            continue
        instance = re.fullmatch(r"(\S+)\s+(\\\S+ |\S+)\s*\((.*)\)", words)
        if not instance or words.startswith(("assign", "module", "endmodule")):
            raise AdderError(f"{path}: unparsed statement {words[:80]!r}")
        pins = {}
        for item in filter(None, (part.strip() for part in _split_pins(instance[3]))):
            connection = re.fullmatch(r"\.(\w+)\s*\(\s*(.*?)\s*\)", item)
            if not connection:
                raise AdderError(f"{path}: unparsed connection {item!r} of {instance[2].strip()}")
            if re.search(r"[{}']", connection[2]):
                raise AdderError(f"{path}: {instance[2].strip()} connects {connection[1]} to a constant or a concatenation "
                                 f"({connection[2]}), which the deck cannot hold")
            if connection[2]:
                pins[connection[1]] = _identifier(connection[2])
        found.instances.append((_identifier(instance[2]), _identifier(instance[1]), pins))
    if found is None:
        raise AdderError(f"{path}: no module")
    return found


def _split_pins(text):
    """The connections of an instance, split at the commas between them."""
    parts, depth, current = [], 0, ""
    for character in text:
        depth += character == "("
        depth -= character == ")"
        if character == "," and depth == 0:
            parts.append(current)
            current = ""
        else:
            current += character
    return parts + [current]


# areas

@dataclasses.dataclass
class Areas:
    cells_um2: float  # every placed cell
    logic_um2: float  # the cells with a signal pin
    physical_um2: float  # taps, fills and decaps
    core_um2: float
    core: tuple  # x0, y0, x1, y1 in um
    masters: dict  # master -> (count, width * height in um2, signal pins)
    instances: dict  # instance -> master


def parse_areas(text, where):
    """Areas from the output of flow/kit_adder/areas.tcl."""
    masters, instances, core, ended = {}, {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("INST", "CORE", "DIE", "END"):
            continue
        try:
            if words[0] == "INST":
                if len(words) != 6:
                    raise ValueError("expected 6 fields")
                name, master, width, height, signals = words[1], words[2], float(words[3]), float(words[4]), int(words[5])
                if width <= 0 or height <= 0:
                    raise ValueError("a cell of no area")
                count, area, _ = masters.get(master, (0, width * height, signals))
                masters[master] = (count + 1, area, signals)
                instances[name] = master
            elif words[0] == "CORE":
                core = tuple(float(w) for w in words[1:5])
                if len(words) != 5 or core[2] <= core[0] or core[3] <= core[1]:
                    raise ValueError("not a box")
            elif words[0] == "END":
                ended = True
        except ValueError as error:
            raise AdderError(f"{where}:{number}: unparsed line {line.strip()!r} ({error})") from None
    if not ended:
        raise AdderError(f"{where}: the area listing stops before its END line")
    if core is None or not instances:
        raise AdderError(f"{where}: no {'CORE line' if core is None else 'instance'}")
    logic = sum(count * area for count, area, signals in masters.values() if signals)
    physical = sum(count * area for count, area, signals in masters.values() if not signals)
    return Areas(logic + physical, logic, physical, (core[2] - core[0]) * (core[3] - core[1]), core, masters, instances)


def run_areas(root, odb, folder, pool):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "areas.out"
    environment = {**os.environ, "AREA_ODB": str(Path(odb).resolve())}
    code = pool.run(["openroad", "-exit", "-no_init", "-no_splash", str((root / "flow/kit_adder/areas.tcl").resolve())],
                    folder, log, environment)
    if code != 0:
        raise AdderError(f"{log}: openroad exited with {code}; {_last_line(log)}")
    return parse_areas(log.read_text(errors="replace"), log)


def liberty_areas(path):
    """{cell: area in um2} of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise AdderError(f"{path}: missing")
    text = path.read_text(errors="replace")
    headers = list(re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text))
    found = {}
    # each cell's own area statement lies before the next cell's header
    for header, following in zip(headers, headers[1:] + [None]):
        body = text[header.end():following.start() if following else len(text)]
        area = re.search(r"^\s*area\s*:\s*([-\d.eE+]+)\s*;", body, re.M)
        if area is None:
            raise AdderError(f"{path}: cell {header[1]} has no area")
        found[header[1]] = float(area[1])
    if not found:
        raise AdderError(f"{path}: no cell with an area")
    return found


def check_areas(areas, library_areas, where):
    """Stop where a logic cell's LEF area is not its Liberty area, or the Liberty lacks the cell."""
    for master, (_, area, signals) in sorted(areas.masters.items()):
        if not signals:
            continue
        if master not in library_areas:
            raise AdderError(f"{where}: the Liberty has no cell {master}")
        if abs(area - library_areas[master]) > AREA_TOLERANCE * library_areas[master]:
            raise AdderError(f"{where}: {master} is {area:.4f} um2 in the layout and {library_areas[master]:.4f} um2 in the Liberty")


def netlist_area(netlist, library_areas):
    """The sum of the Liberty areas of a netlist's instances."""
    total = 0.0
    for name, cell, _ in netlist.instances:
        if cell not in library_areas:
            raise AdderError(f"{netlist.name}: the Liberty has no cell {cell} (instance {name})")
        total += library_areas[cell]
    return total


# STA

def sta_script(liberty, netlist_path, design, spef_path, slew, outputs):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist_path}", f"link_design {design}", f"read_spef {spef_path}",
             "create_clock -name virtual -period 100", "set_input_delay 0 -clock virtual [all_inputs]",
             "set_output_delay 0 -clock virtual [all_outputs]", f"set_input_transition {slew} [all_inputs]",
             f"set_load {LOAD_PF} [all_outputs]", 'puts "ANNOTATION"', "report_parasitic_annotation -report_unannotated"]
    for bit in outputs:
        lines += [f'puts "QUERY to {bit}"', f"report_checks -path_delay max -to [get_ports {{{bit}}}] -fields {{input_pins}} -digits 5"]
    lines += ['puts "QUERY end"', "exit"]
    return "\n".join(lines) + "\n"


def check_annotation(text, where, netlist):
    """Stop unless STA found a parasitic network on every driver of a net that reaches another pin.

    OpenRCX writes no network for a net that only its driver touches, such as the unused sum of a half adder.
    """
    found = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)Found (\d+) partially unannotated drivers", text)
    if not found:
        raise AdderError(f"{where}: no parasitic annotation report")
    if int(found[3]):
        raise AdderError(f"{where}: {found[3]} drivers have partial parasitics from the SPEF")
    listed = found[2].split()
    if len(listed) != int(found[1]):
        raise AdderError(f"{where}: STA counts {found[1]} unannotated drivers and lists {len(listed)}")
    reach = {}
    for name, _, pins in netlist.instances:
        for net in pins.values():
            reach[net] = reach.get(net, 0) + 1
    for net in [*netlist.inputs, *netlist.outputs]:
        reach[net] = reach.get(net, 0) + 1
    pins_of = {(name, pin): net for name, _, pins in netlist.instances for pin, net in pins.items()}
    names = {name for name, _, _ in netlist.instances}
    for item in listed:
        instance, _, pin = item.rpartition("/")
        if instance not in names:
            raise AdderError(f"{where}: the unannotated driver {item} is no instance pin of {netlist.name}")
        net = pins_of.get((instance, pin))
        if net is not None and reach.get(net, 0) > 1:
            raise AdderError(f"{where}: the driver {item} of {net} has no parasitics from the SPEF")


def worst_delay(paths):
    """(label, start, end, end edge, delay in ns) of the slowest of the worst paths of each query."""
    if not paths:
        raise AdderError("no STA path to choose from")
    best = None
    for label, listed in paths.items():
        path = listed[0]
        delay = path.end.arrival - path.start.arrival
        if best is None or delay > best[4]:
            best = (label, path.start.pin, path.end.pin, path.end.edge, delay)
    return best


def run_sta(liberty, netlist_path, spef_path, slew, netlist, folder):
    """(label, start, end, end edge, delay in ns) of the slowest path from an input to an output."""
    outputs = netlist.outputs
    script = sta_script(Path(liberty).resolve(), Path(netlist_path).resolve(), netlist.name, Path(spef_path).resolve(), slew, outputs)
    paths = timing.run_sta(script, folder)
    check_annotation((folder / "sta.out").read_text(errors="replace"), folder / "sta.out", netlist)
    missing = [bit for bit in outputs if f"to {bit}" not in paths]
    if missing:
        raise AdderError(f"{folder / 'sta.out'}: no path to {', '.join(missing)}")
    return worst_delay(paths)


# the energy deck

def vectors(count=VECTORS, seed=SEED, width=WIDTH):
    """count + 1 seeded additions (a, b, ci); the first sets the start and is not counted."""
    draw = np.random.default_rng(seed)
    a = draw.integers(0, 1 << width, count + 1)
    b = draw.integers(0, 1 << width, count + 1)
    ci = draw.integers(0, 2, count + 1)
    return [(int(x), int(y), int(z)) for x, y, z in zip(a, b, ci)]


def adder_bits(addition, width=WIDTH):
    """({input bit: value}, {output bit: value}) of one addition."""
    a, b, ci = addition
    total = a + b + ci
    inputs = {f"a[{i}]": (a >> i) & 1 for i in range(width)}
    inputs.update({f"b[{i}]": (b >> i) & 1 for i in range(width)})
    inputs["ci"] = ci
    outputs = {f"s[{i}]": (total >> i) & 1 for i in range(width)}
    outputs["co"] = (total >> width) & 1
    return inputs, outputs


@dataclasses.dataclass
class Deck:
    text: str
    outputs: list  # output bits in the order of the waveform file's columns
    expected: list  # {output bit: value} at the end of each vector
    starts: list  # each vector's start, s
    ramp: float  # s
    vdd: float
    additions: int


def cell_ports(cells, folders):
    """{cell: (extracted netlist, its ports)} from the first folder that holds CELL.spice."""
    found = {}
    for cell in sorted(cells):
        path = next((Path(f) / f"{cell}.spice" for f in folders if (Path(f) / f"{cell}.spice").is_file()), None)
        if path is None:
            raise AdderError(f"{cell}.spice: no extracted netlist in {', '.join(str(f) for f in folders)}")
        try:
            found[cell] = (path, netlists.read(path, cell).ports)
        except netlists.NetlistError as error:
            raise AdderError(str(error)) from None
    return found


def wire_lines(nets):
    """The routed wires' resistors and capacitors, each coupling capacitor once though SPEF lists it under both nets."""
    try:
        return spef.deck_lines(nets)
    except spef.SpefError as error:
        raise AdderError(str(error)) from None


def energy_deck(netlist, nets, ports, corner, steps, period_ns, slew_ns, load_pf=LOAD_PF, title=None):
    """A deck of a routed block that applies steps, a list of ({input bit: value}, {output bit: value}), one a
    period; the first sets the start. It prints the charge drawn from the supply over every later step and
    writes every output's waveform."""
    vdd = corner.vdd
    lines = ch.header(corner, title or f"{netlist.name}: energy over {len(steps) - 1} vectors at {corner.name}")
    for cell, (path, _) in sorted(ports.items()):
        lines.append(f'.include "{Path(path).resolve()}"')
    lines.append(f"vvdd vdd 0 {vdd:g}")

    # instances, each pin on its own node of the routed net, which must reach it
    reached = {name: set(net.pins) for name, net in nets.items()}

    def pin_node(instance, pin, net):
        if pin in SUPPLY_PINS:
            return "vdd" if pin in ("VPWR", "VPB") else "0"
        if net is None:
            return f"open_{instance}_{pin}".replace("[", "_").replace("]", "_")
        if net not in nets:
            return spef.node_name(net)
        if (instance, pin) not in reached[net]:
            raise AdderError(f"{netlist.name}: the routed net {net} does not reach {instance}/{pin}")
        return spef.node_name(f"{instance}:{pin}")

    for bit in [*netlist.inputs, *netlist.outputs]:
        if bit in nets and (None, bit) not in reached[bit]:
            raise AdderError(f"{netlist.name}: the routed net {bit} does not reach its port")

    for name, cell, pins in netlist.instances:
        if cell not in ports:
            raise AdderError(f"{netlist.name}: no extracted netlist for {cell} (instance {name})")
        unknown = sorted(set(pins) - set(ports[cell][1]))
        if unknown:
            raise AdderError(f"{netlist.name}: instance {name} connects {', '.join(unknown)}, which {cell} does not have")
        nodes = [pin_node(name, pin, pins.get(pin)) for pin in ports[cell][1]]
        lines.append(f"x{len(lines)} {' '.join(nodes)} {cell}")
    lines += wire_lines(nets)

    # the inputs step from vector to vector, each edge a straight ramp at the slew
    ramp = slew_ns * 1e-9 / (ch.THRESHOLD["high"] - ch.THRESHOLD["low"])
    period = period_ns * 1e-9
    starts = [k * period for k in range(len(steps))]
    for bit in netlist.inputs:
        if any(bit not in inputs for inputs, _ in steps):
            raise AdderError(f"{netlist.name}: no value for the input {bit} in every vector")
        points = [(0.0, steps[0][0][bit] * vdd)]
        for k in range(1, len(steps)):
            points += [(starts[k], steps[k - 1][0][bit] * vdd), (starts[k] + ramp, steps[k][0][bit] * vdd)]
        lines.append(f"vin{len(lines)} {_port_node(bit, nets)} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")")
    for bit in netlist.outputs:
        lines.append(f"cout{len(lines)} {_port_node(bit, nets)} 0 {load_pf * 1e-12:.6e}")
    if any(set(expected) != set(netlist.outputs) for _, expected in steps):
        raise AdderError(f"{netlist.name}: a vector does not give every output's expected value")

    # the charge drawn from the supply after the start, and the outputs
    end = starts[-1] + period
    lines += [".option noinit klu method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1e-12 {end:.6e} 0 {MAX_STEP_S:g}",
              f"meas tran charge integ i(vvdd) from={starts[1]:.6e} to={end:.6e}", 'echo "CHARGE $&charge"',
              "wrdata outputs.txt " + " ".join(f"v({_port_node(bit, nets)})" for bit in netlist.outputs),
              'echo "DONE"', "quit", ".endc", ".end", ""]
    return Deck("\n".join(lines), list(netlist.outputs), [expected for _, expected in steps], starts, ramp, vdd,
                len(steps) - 1)


def _port_node(bit, nets):
    return spef.node_name(bit)


@dataclasses.dataclass
class Energy:
    energy_pj: float  # per addition
    charge_pc: float  # over every counted addition
    settle_ns: float  # the slowest last crossing of half the supply by any output, from its vector's input edge
    settle_vector: int


def parse_charge(text, where):
    found = [line for line in text.splitlines() if line.startswith("CHARGE")]
    if len(found) != 1:
        raise AdderError(f"{where}: {'no' if not found else 'more than one'} CHARGE line")
    try:
        return float(found[0].split()[1])
    except (IndexError, ValueError):
        raise AdderError(f"{where}: unparsed or failed measurement {found[0].strip()!r}") from None


def read_waveforms(path, outputs):
    """(time, {output bit: values}) of a wrdata file with one time column and a header."""
    path = Path(path)
    if not path.is_file():
        raise AdderError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise AdderError(f"{path}: unparsed waveform file ({error})") from None
    if data.shape[1] != len(outputs) + 1 or data.shape[0] < 2:
        raise AdderError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, not a time and {len(outputs)} outputs")
    return data[:, 0], {bit: data[:, k + 1] for k, bit in enumerate(outputs)}


def settle(deck, time_s, waves, where):
    """Check that every output reaches its expected value at the end of each vector; returns (slowest settle in
    ns, its vector), the settle of a vector being the last crossing of half the supply by any output after its
    input edge's midpoint."""
    vdd, half = deck.vdd, deck.vdd / 2
    if time_s[-1] < deck.starts[-1] + (deck.starts[1] - deck.starts[0]) * 0.999:
        raise AdderError(f"{where}: the waveforms stop at {time_s[-1] * 1e9:.3f} ns, before the last vector ends")
    ends = list(deck.starts[1:]) + [time_s[-1]]
    slowest, at = None, None
    for k, expected in enumerate(deck.expected):
        for bit, want in expected.items():
            value = float(np.interp(ends[k] - 1e-12, time_s, waves[bit]))
            if abs(value - want * vdd) > SETTLED * vdd:
                raise AdderError(f"{where}: {bit} is {value:.3f} V at the end of vector {k}, not within {SETTLED:.0%} of "
                                 f"{want * vdd:g} V")
        if k == 0:
            continue
        begin = deck.starts[k] + deck.ramp / 2
        window = (time_s >= deck.starts[k]) & (time_s <= ends[k])
        last = None
        for bit in expected:
            t, v = time_s[window], waves[bit][window] - half
            crossings = np.flatnonzero(np.sign(v[:-1]) * np.sign(v[1:]) < 0)
            if crossings.size:
                i = crossings[-1]
                moment = t[i] + (t[i + 1] - t[i]) * v[i] / (v[i] - v[i + 1])
                last = moment if last is None else max(last, moment)
        if last is not None and (slowest is None or last - begin > slowest):
            slowest, at = last - begin, k
    if slowest is None:
        raise AdderError(f"{where}: no output crossed half the supply in any vector")
    return slowest * 1e9, at


def run_energy(deck, folder, pool=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ch.SPICEINIT)
    (folder / "deck.sp").write_text(deck.text)
    for old in ("outputs.txt", "deck.out"):
        (folder / old).unlink(missing_ok=True)
    log = folder / "deck.out"
    argv = ["ngspice", "-b", "deck.sp"]
    if pool is None:
        with open(log, "w") as out:
            code = subprocess.run(argv, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    else:
        code = pool.run(argv, folder, log)
    if code != 0:
        raise AdderError(f"{folder / 'deck.sp'}: ngspice exited with {code}; {ch.ngspice_error(log)}")
    return measure(deck, folder)


def measure(deck, folder):
    log = folder / "deck.out"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if "DONE" not in text.splitlines():
        raise AdderError(f"{log}: ngspice stopped before the end of its control block")
    charge = -parse_charge(text, log)
    if charge <= 0:
        raise AdderError(f"{log}: the supply delivered {charge:.4g} C, not a positive charge")
    time_s, waves = read_waveforms(folder / "outputs.txt", deck.outputs)
    settle_ns, vector = settle(deck, time_s, waves, folder / "outputs.txt")
    return Energy(charge * deck.vdd / deck.additions * 1e12, charge * 1e12, settle_ns, vector)


# the designs

@dataclasses.dataclass
class Design:
    name: str
    label: str
    netlist: Path
    odb: Path
    spefs: dict  # corner -> SPEF
    liberties: dict  # corner -> Liberty
    cells: list  # folders of extracted cell netlists
    utilisation: float
    folder: Path


def check_inputs(root, out):
    """Every tool, setting and file that the comparison needs, before its first step."""
    problems = []
    for tool in TOOLS:
        if shutil.which(tool) is None:
            problems.append(f"{tool}: not on PATH")
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            problems.append(f"{name}: not set")
    if problems:
        raise AdderError("; ".join(problems))
    corners = {c.name: c for c in config.corners(root) if c.name in CORNERS}
    if sorted(corners) != sorted(CORNERS):
        raise AdderError(f"{root / config.CONFIG}: corners {', '.join(CORNERS)} are not all in the configuration")
    needed = [root / "build/block" / f"{DESIGN}.{kind}" for kind in ("v", "odb")]
    needed += [root / "build/block" / f"{DESIGN}_{RULES[c]}.spef" for c in CORNERS]
    needed += [root / "lib" / f"{corners[c].lib_name}.lib" for c in CORNERS] + [corners[c].kit_lib() for c in CORNERS]
    needed += [Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{RULES[c]}.calibre" for c in CORNERS]
    needed += [root / p for p in ("flow/parasitics.tcl", "flow/kit_adder/config.mk", "flow/kit_adder/adder16.v",
                                  "flow/kit_adder/constraint.sdc", "flow/kit_adder/areas.tcl", config.CONFIG)]
    needed.append(Path(os.environ["FLOW_HOME"]) / "Makefile")
    missing = [str(p) for p in needed if not p.is_file()]
    if missing:
        raise AdderError(f"missing: {', '.join(missing)}")
    library = read_structural(root / "build/block" / f"{DESIGN}.v")
    try:
        cell_ports({cell for _, cell, _ in library.instances}, [root / "build/extracted"])
    except AdderError as error:
        raise AdderError(f"{error} (run make extract)") from None
    problem = files.writable(out)
    if problem:
        raise AdderError(f"{out}: {problem}")
    return corners


def run_flow(root, out, variant, cores, pool):
    """The ORFS flow of one variant in its own run folder; returns (final odb, final Verilog, seconds)."""
    folder = (out / variant).resolve()
    for part in ("results", "logs", "objects", "reports"):
        shutil.rmtree(folder / part, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    argv = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={(root / 'flow/kit_adder/config.mk').resolve()}", f"FLOW_VARIANT={variant}",
            f"WORK_HOME={folder}", f"NUM_CORES={cores}", f"OR_SEED={FLOW_SEED}"]
    began = time.monotonic()
    code = pool.run(argv, folder, folder / "flow.log")
    results = folder / "results/sky130hd/kit_adder16" / variant
    if code != 0:
        raise AdderError(f"{folder / 'flow.log'}: the ORFS flow exited with {code}; {_last_line(folder / 'flow.log')}")
    for name in ("6_final.odb", "6_final.v"):
        if not (results / name).is_file():
            raise AdderError(f"{results / name}: missing after the ORFS flow")
    return results / "6_final.odb", results / "6_final.v", time.monotonic() - began


def run_parasitics(root, odb, folder, rules, pool):
    """OpenRCX on a copy of a routed odb, by flow/parasitics.tcl; returns the SPEF.

    Each rules file needs a folder of its own, because the runs of one design go side by side and each copies the odb.
    """
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{DESIGN}.odb"
    if Path(odb).resolve() != copy.resolve():
        shutil.copyfile(odb, copy)
    environment = {**os.environ, "BLOCK_DESIGN": DESIGN, "BLOCK_OUT": str(folder.resolve()), "RCX_RULES": rules}
    log = folder / f"parasitics_{rules}.log"
    code = pool.run(["openroad", "-exit", "-no_init", "-no_splash", str((root / "flow/parasitics.tcl").resolve())],
                    folder, log, environment)
    path = folder / f"{DESIGN}_{rules}.spef"
    if code != 0 or not path.is_file():
        raise AdderError(f"{log}: OpenRCX exited with {code}; {_last_line(log)}")
    return path


def kit_cells(names, liberty):
    """Stop on a name that is not a cell of the kit's Liberty."""
    known = liberty_areas(liberty)
    unknown = sorted(n for n in names if n not in known)
    if unknown:
        raise AdderError(f"{liberty}: no cell {', '.join(unknown)} in the kit")
    return sorted(names)


def extract_kit_cells(root, names, folder, logs, cores, pool):
    """Each kit cell's RC netlist by signoff extract, into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    kit_config = compare.kit_configuration(names, folder / "kit_cells.toml", root)
    argv = ["signoff", "extract", "-j", str(cores), "--to", str(folder.resolve()), "--out", str(logs.resolve()),
            str(kit_config.resolve()), *names]
    log = folder / "extract.log"
    code = pool.run(argv, root, log)
    if code != 0:
        raise AdderError(f"{log}: signoff extract exited with {code}; {_last_line(log)}")
    missing = [n for n in names if not (folder / f"{n}.spice").is_file()]
    if missing:
        raise AdderError(f"{folder}: signoff extract wrote no netlist for {', '.join(missing)}")


def _last_line(path):
    lines = Path(path).read_text(errors="replace").splitlines() if Path(path).is_file() else []
    errors = [l.strip() for l in lines if re.search(r"\berror\b", l, re.I)]
    if errors:
        return errors[0]
    return f"its last line reads {next((l.strip() for l in reversed(lines) if l.strip()), 'nothing')!r}"


def logic_netlist(design, areas):
    """The design's instances that have signal pins, checked against the placed cells."""
    netlist = read_structural(design.netlist)
    if netlist.name != DESIGN:
        raise AdderError(f"{design.netlist}: module {netlist.name}, not {DESIGN}")
    wanted_inputs = [f"{p}[{i}]" for p in ("a", "b") for i in range(WIDTH)] + ["ci"]
    wanted_outputs = [f"s[{i}]" for i in range(WIDTH)] + ["co"]
    if sorted(netlist.inputs) != sorted(wanted_inputs) or sorted(netlist.outputs) != sorted(wanted_outputs):
        raise AdderError(f"{design.netlist}: ports are not a[15:0], b[15:0], ci, s[15:0] and co")
    kept = [i for i in netlist.instances if areas.masters.get(i[1], (0, 0, 1))[2]]
    placed = {name for name, master in areas.instances.items() if areas.masters[master][2]}
    listed = {name for name, _, _ in kept}
    if placed != listed:
        extra = sorted(placed ^ listed)[:5]
        raise AdderError(f"{design.netlist}: its logic instances are not the placed ones ({', '.join(extra)} differ)")
    return Structural(netlist.name, netlist.inputs, netlist.outputs, kept)


# the whole comparison

def collect(futures, what):
    """{key: result} of every future, with a line every PROGRESS_SECONDS on how many are done; the first
    failure raises at once."""
    began = time.monotonic()
    pending = set(futures.values())
    while pending:
        done, pending = concurrent.futures.wait(pending, timeout=PROGRESS_SECONDS,
                                                return_when=concurrent.futures.FIRST_EXCEPTION)
        for future in done:
            future.result()
        if pending:
            print(f"adders: {what}, {len(futures) - len(pending)} of {len(futures)} done after "
                  f"{time.monotonic() - began:.0f} s", flush=True)
    return {key: future.result() for key, future in futures.items()}


def compare_adders(root=".", out="build/compare/adders", workers=None, run_label=None, count=VECTORS, seed=SEED):
    """Run the ORFS flows, extraction, STA and energy; returns the figures as a dict.

    Every failure raises AdderError with the file and cause, and Ctrl-C raises KeyboardInterrupt after every
    child has been stopped.
    """
    try:
        return _compare(root, out, workers, run_label, count, seed)
    except (timing.TimingError, spef.SpefError, ch.CharacteriseError, config.ConfigError, netlists.NetlistError, runner.Interrupted) as error:
        raise AdderError(str(error)) from None


def _compare(root, out, workers, run_label, count, seed):
    root, out = Path(root).resolve(), Path(out)
    if not out.is_absolute():
        out = root / out
    count_workers = runner.workers(workers)
    corners = check_inputs(root, out)
    tt = corners["tt"]
    slews = {name: (lambda g: g[0][ch.reference_point(*g)[0]])(ch.kit_grid("sky130_fd_sc_hd__buf_2", corner))
             for name, corner in corners.items()}
    seconds = {}
    pool = runner.Pool(count_workers)
    try:
        # the ORFS flows, two at once
        began = time.monotonic()
        cores = max(1, count_workers // len(VARIANTS))
        print(f"adders: ORFS flows {', '.join(VARIANTS)} with {cores} core{'s' if cores != 1 else ''} each", flush=True)
        built = collect({v: pool.submit(run_flow, root, out, v, cores, pool) for v in VARIANTS}, "ORFS flows")
        for variant in VARIANTS:
            print(f"adders: ORFS flow {variant} done in {built[variant][2]:.0f} s", flush=True)
        seconds["ORFS flows"] = time.monotonic() - began

        designs = [Design("library", "library add-one adder", root / "build/block" / f"{DESIGN}.v",
                          root / "build/block" / f"{DESIGN}.odb",
                          {c: root / "build/block" / f"{DESIGN}_{RULES[c]}.spef" for c in CORNERS},
                          {c: root / "lib" / f"{corners[c].lib_name}.lib" for c in CORNERS}, [root / "build/extracted"],
                          UTILISATION, out / "library")]
        for variant in VARIANTS:
            designs.append(Design(f"kit {variant}", f"kit, ORFS {'default synthesis' if variant == 'default' else 'SYNTH_ARGS = -noabc'}",
                                  built[variant][1], built[variant][0], {}, {c: corners[c].kit_lib() for c in CORNERS},
                                  [out / "kit_cells"], UTILISATION, out / variant))

        # wires and areas
        began = time.monotonic()
        print("adders: OpenRCX and areas", flush=True)
        jobs = {}
        for design in designs:
            jobs[design.name, "areas"] = pool.submit(run_areas, root, design.odb, design.folder / "areas", pool)
            if design.name != "library":
                for corner in CORNERS:
                    jobs[design.name, corner] = pool.submit(run_parasitics, root, design.odb, design.folder / f"rcx_{RULES[corner]}", RULES[corner], pool)
        areas = {}
        for (name, what), result in collect(jobs, "OpenRCX and areas").items():
            if what == "areas":
                areas[name] = result
            else:
                next(d for d in designs if d.name == name).spefs[what] = result
        netlists_by = {}
        for design in designs:
            library_areas = liberty_areas(design.liberties["tt"])
            check_areas(areas[design.name], library_areas, design.folder / "areas/areas.out")
            netlists_by[design.name] = logic_netlist(design, areas[design.name])
            by_liberty = netlist_area(netlists_by[design.name], library_areas)
            if abs(by_liberty - areas[design.name].logic_um2) > AREA_TOLERANCE * by_liberty:
                raise AdderError(f"{design.netlist}: its cells' Liberty areas add up to {by_liberty:.1f} um2, against "
                                 f"{areas[design.name].logic_um2:.1f} um2 of placed logic cells")
        seconds["OpenRCX and areas"] = time.monotonic() - began

        # the kit's cells as RC netlists
        began = time.monotonic()
        used = sorted({cell for d in designs[1:] for _, cell, _ in netlists_by[d.name].instances})
        kit_cells(used, tt.kit_lib())
        print(f"adders: signoff extract of {len(used)} kit cells", flush=True)
        extract_kit_cells(root, used, out / "kit_cells", out / "signoff", count_workers, pool)
        seconds["kit cell extraction"] = time.monotonic() - began

        # STA
        began = time.monotonic()
        delays = {}
        for design in designs:
            for corner in CORNERS:
                print(f"adders: STA of {design.name} at {corner}", flush=True)
                delays[design.name, corner] = run_sta(design.liberties[corner], design.netlist, design.spefs[corner],
                                                      slews[corner], netlists_by[design.name], design.folder / f"sta_{corner}")
        seconds["STA"] = time.monotonic() - began

        # energy at tt
        began = time.monotonic()
        steps = [adder_bits(v) for v in vectors(count, seed)]
        futures, resistive = {}, {}
        for design in designs:
            netlist = netlists_by[design.name]
            ports = cell_ports({cell for _, cell, _ in netlist.instances}, design.cells)
            resistive[design.name] = (sum(1 for path, _ in ports.values() if re.search(r"^r", path.read_text(), re.M | re.I)),
                                      len(ports))
            deck = energy_deck(netlist, spef.read(design.spefs["tt"]), ports, tt, steps, PERIOD_NS, slews["tt"])
            print(f"adders: ngspice energy of {design.name} over {count} vectors", flush=True)
            futures[design.name] = pool.submit(run_energy, deck, design.folder / "energy", pool)
        energies = collect(futures, "ngspice energy")
        for name, energy in energies.items():
            print(f"adders: ngspice energy of {name}, {energy.energy_pj:.3f} pJ per addition", flush=True)
        seconds["ngspice energy"] = time.monotonic() - began
    except BaseException:
        pool.stop()
        raise
    pool.close()

    # the library block's slowest true path, where make timing has run
    true_paths = {}
    checked = root / "build/block/timing/timing.json"
    if checked.is_file():
        try:
            rows = json.loads(checked.read_text())["compared"]
            true_paths = {row["corner"]: {"ns": row["sta_ns"], "start": row["start"], "end": row["end"]}
                          for row in rows if row["label"] == "slowest true path" and row["corner"] in CORNERS}
        except (ValueError, KeyError, TypeError) as error:
            raise AdderError(f"{checked}: unreadable ({error})") from None
    figures = {"run": run_label, "seed": seed, "library_true_paths": true_paths, "vectors": count, "period_ns": PERIOD_NS, "flow_seed": FLOW_SEED,
               "slews": slews, "load_pf": LOAD_PF, "seconds": seconds, "designs": []}
    for design in designs:
        area = areas[design.name]
        netlist = netlists_by[design.name]
        figures["designs"].append({
            "name": design.name, "label": design.label, "utilisation": design.utilisation,
            "delay": {c: {"ns": delays[design.name, c][4], "start": delays[design.name, c][1],
                          "end": delays[design.name, c][2], "edge": delays[design.name, c][3]} for c in CORNERS},
            "cells_um2": area.cells_um2, "logic_um2": area.logic_um2, "physical_um2": area.physical_um2,
            "core_um2": area.core_um2, "instances": len(netlist.instances),
            "physical_instances": sum(c for c, _, s in area.masters.values() if not s),
            "energy_pj": energies[design.name].energy_pj, "settle_ns": energies[design.name].settle_ns,
            "settle_vector": energies[design.name].settle_vector, "resistive_cells": resistive[design.name],
            "port_buffers": dict(sorted(collections.Counter(cell for name, cell, _ in netlist.instances
                                                            if re.fullmatch(r"(input|output)\d+", name)).items())),
            "masters": {m: c for m, (c, _, s) in sorted(area.masters.items()) if s}})
    return figures


# the report

def _ratio(value, reference):
    return f"{value / reference:.2f}"


def write_report(figures, path, run_label):
    """reports/adder16_vs_kit.md from the figures of compare_adders."""
    designs = figures["designs"]
    library = designs[0]
    names = [d["label"] for d in designs]
    lines = ["<!-- generated by unripple.study.adders from its run folder; do not edit -->",
             "# The 16-bit adder beside the kit's", "",
             f"These figures come from {run_label}. They set the library's routed add-one adder beside the 16-bit adder that "
             "OpenROAD-flow-scripts builds from `assign {co, s} = a + b + ci` on the kit's sky130_fd_sc_hd cells, once with "
             "the platform's default synthesis and once with `SYNTH_ARGS = -noabc`. Each ratio is the figure over the "
             "library adder's.", "",
             "## How they were measured", "",
             "Every design has the same I/O constraints, a virtual clock of 100 ns with input delay 0, an input transition "
             f"at the reference slew of `sky130_fd_sc_hd__buf_2` ({figures['slews']['tt']:g} ns at tt, {figures['slews']['ss']:g} ns "
             f"at ss), and {figures['load_pf'] * 1000:g} fF on every output. The ORFS runs read these constraints from "
             f"`flow/kit_adder/constraint.sdc` and use {designs[1]['utilisation']:g}% core utilisation and a placement density "
             f"of 0.5, as the library's block does, with OR_SEED {figures['flow_seed']}. With a 100 ns clock, ORFS has no "
             "timing to repair, so its adders keep the sizes that synthesis gave them.", "",
             "Each design brings its own port cells. The library's block has `unripple_buf_2` on every input and "
             "`unripple_inv_2` into `unripple_inv_4` on every output. ORFS buffers every port with the cell that "
             "`flow/kit_adder/config.mk` names, because `buffer_ports`, left to choose, put the delay buffer "
             "`sky130_fd_sc_hd__clkdlybuf4s50_1` on every port of this design. That gives "
             + " and ".join(", ".join(f"{n} `{m}`" for m, n in d["port_buffers"].items()) + f" in the {d['label'].removeprefix('kit, ORFS ')} run"
                            for d in designs[1:])
             + "." + (" The kit's `clkdlybuf4s50` cells are delay buffers, with a four-stage chain inside, and they sit "
                      "on every path of the kit adders." if any("clkdlybuf" in m for d in designs[1:] for m in d["port_buffers"]) else ""),
             "",
             "The wires of each routed design are extracted by OpenRCX with the kit's rules (nom at tt, max at ss), through "
             "the project's parasitics script on a copy of the final database. The delay is OpenSTA's largest arrival at any "
             "output, with each design's own Liberty (the kit's for the kit adders, the library's for its own adder) and that "
             "SPEF.", "",
             "The kit's tt Liberty is optimistic on rising edges against its own extracted cells with the kit's current "
             "models. The extracted `sky130_fd_sc_hd__inv_1` rises 24% slower at the reference point than its Liberty states "
             "with its capacitance alone, and 32% slower with its wire resistance too (one of the listed misses in the section \"Listed misses\" of \"unripple\"), so STA favours the kit adders. The settle time in the energy table is a "
             "second delay figure, measured the same way for all three designs from their extracted cells.", "",
             f"Energy comes from ngspice at tt on each routed block. Every instance is its extracted RC cell netlist (the kit's "
             f"from `signoff extract`), every routed wire is its SPEF resistors and capacitors with each coupling capacitor "
             f"once, each input is a straight ramp at the reference slew, and each output carries {figures['load_pf'] * 1000:g} fF. "
             f"Taps, fills and decaps have no signal pin and are left out of the deck. The run applies {figures['vectors'] + 1} "
             f"seeded additions (seed {figures['seed']}), each held {figures['period_ns']:g} ns, and every output must lie within "
             f"{SETTLED:.0%} of the supply from its a + b + ci value at the end of each vector. The energy of one addition is "
             "the supply voltage times the charge drawn from the supply over the last "
             f"{figures['vectors']} vectors, divided by {figures['vectors']}. The settle time is the latest moment at which "
             "any output crosses half the supply in a vector, from the midpoint of that vector's input ramp, and it is the "
             "slowest over the vectors. A few dozen random vectors seldom carry the slowest path, so it is a lower bound "
             "on the true worst delay.", "",
             "Every cell netlist in the decks holds its wire resistance as well as its capacitance. The library's come "
             "from `signoff extract` with the sign-off configuration, and the kit's from a configuration that lists them "
             "as cells of their own with the kit's GDS and SPICE netlist, as the cell comparison extracts them. "
             + ", ".join(f"{d['resistive_cells'][0]} of the {d['resistive_cells'][1]} cells in the deck of the {d['label']}"
                         for d in designs)
             + " hold a resistor.", "",
             "## Delay", "",
             "| corner | design | worst delay (ns) | ratio | from | to |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        for d in designs:
            delay = d["delay"][corner]
            lines.append(f"| {corner} | {d['label']} | {delay['ns']:.3f} | {_ratio(delay['ns'], library['delay'][corner]['ns'])} | "
                         f"`{delay['start']}` | `{delay['end']}` ({'rising' if delay['edge'] == 'r' else 'falling'}) |")
    true_paths = figures.get("library_true_paths") or {}
    if true_paths:
        lines += ["", "STA's slowest path need not be one that any input vector carries, and only the library's adder has been "
                  "searched for its slowest true path (by `make timing`, as the section \"Timing\" of \"unripple\" describes). "
                  "That path is " + ", and ".join(f"{p['ns']:.3f} ns at {c}, from `{p['start']}` to `{p['end']}`"
                                                 for c, p in sorted(true_paths.items(), key=lambda item: CORNERS.index(item[0])))
                  + ". The kit adders' paths are not searched, so the delays above compare STA's slowest paths only."]
    lines += ["", "## Area", "",
              "The cell area is the sum of the placed cells' areas, with and without the taps and fills (and decaps where "
              "there are any). The core area is the floorplan's core box. Both flows fill every free site, so the cell area "
              "with the fills equals the core area. ORFS sets its core from the synthesised cells before it buffers the "
              "ports, so the kit adders' logic takes a larger share of their cores than the utilisation setting.", "",
              "| design | utilisation setting | logic cells | cell area without taps and fills (um2) | ratio | "
              "cell area with them (um2) | ratio | core area (um2) | ratio | logic share of the core |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for d in designs:
        lines.append(f"| {d['label']} | {d['utilisation']:g}% | {d['instances']} | {d['logic_um2']:.1f} | "
                     f"{_ratio(d['logic_um2'], library['logic_um2'])} | {d['cells_um2']:.1f} | {_ratio(d['cells_um2'], library['cells_um2'])} | "
                     f"{d['core_um2']:.1f} | {_ratio(d['core_um2'], library['core_um2'])} | {d['logic_um2'] / d['core_um2']:.0%} |")
    lines += ["", "## Energy at tt", "",
              "| design | energy of one addition (pJ) | ratio | slowest settle (ns) | ratio |",
              "| --- | --- | --- | --- | --- |"]
    for d in designs:
        lines.append(f"| {d['label']} | {d['energy_pj']:.3f} | {_ratio(d['energy_pj'], library['energy_pj'])} | "
                     f"{d['settle_ns']:.3f} | {_ratio(d['settle_ns'], library['settle_ns'])} |")
    lines += ["", "## Cells of the kit adders", "",
              "| design | cells |", "| --- | --- |"]
    for d in designs[1:]:
        cells = ", ".join(f"{m.removeprefix('sky130_fd_sc_hd__')} {c}" for m, c in d["masters"].items())
        lines.append(f"| {d['label']} | {cells} |")
    paper = PAPER
    energy_paper = paper["power_mw"] * 1e-3 / (paper["frequency_mhz"] * 1e6) * 1e12
    lines += ["", "## The paper's figures, as context", "",
              f"{paper['where']} of \"{paper['title']}\" gives its {paper['bits']}-bit adder in a 0.18 um process at 1.8 V. "
              "It is four times as wide and in another process, so it is no measure of these adders.", "",
              "| figure | paper, 64 bits, 0.18 um |", "| --- | --- |",
              f"| worst delay (ns) | {paper['delay_ns']:g} |",
              f"| power at {paper['frequency_mhz']} MHz (mW) | {paper['power_mw']:g} |",
              f"| energy of one addition (pJ), power over frequency | {energy_paper:.2f} |",
              f"| transistors | {paper['transistors']:,} |", "",
              "## Run times", "", "| step | seconds |", "| --- | --- |"]
    for step, value in figures["seconds"].items():
        lines.append(f"| {step} | {value:.0f} |")
    files.write_text(path, "\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple adders",
                                     description="Set the routed add-one adder beside the kit's adders from ORFS.")
    parser.add_argument("--out", default="build/compare/adders", help="run folder (default: build/compare/adders)")
    parser.add_argument("--workers", type=int, default=None, help="processes at once (default: the cores this process may use)")
    parser.add_argument("--report", default=REPORT, help=f"report to write (default: {REPORT})")
    parser.add_argument("--vectors", type=int, default=VECTORS, help=f"additions in the energy run (default {VECTORS})")
    parser.add_argument("--run", default=None, help="what made the figures, for the report (default: this command, commit and date)")
    args = parser.parse_args(argv)
    try:
        runner.workers(args.workers)
    except ValueError as error:
        parser.error(str(error))
    if args.vectors < 1:
        parser.error("--vectors must be at least 1")
    label = args.run or default_label(args)
    runner.terminate_as_interrupt()
    began = time.monotonic()
    try:
        figures = compare_adders(out=args.out, workers=args.workers, run_label=label, count=args.vectors)
        files.write_text(Path(args.out) / "figures.json", json.dumps(figures, indent=1) + "\n")
        write_report(figures, args.report, label)
    except KeyboardInterrupt:
        print("adders interrupted: every process that it started was stopped", file=sys.stderr, flush=True)
        return 130
    except (AdderError, timing.TimingError, spef.SpefError, ch.CharacteriseError, config.ConfigError, runner.Interrupted, OSError) as failure:
        print(f"adders failed: {failure}", file=sys.stderr, flush=True)
        return 1
    for d in figures["designs"]:
        print(f"{d['label']}: tt {d['delay']['tt']['ns']:.3f} ns, ss {d['delay']['ss']['ns']:.3f} ns, cells {d['logic_um2']:.1f} um2 "
              f"({d['cells_um2']:.1f} with taps and fills), core {d['core_um2']:.1f} um2, {d['energy_pj']:.3f} pJ per addition, "
              f"settle {d['settle_ns']:.3f} ns", flush=True)
    print(f"adders: wrote {args.report} in {time.monotonic() - began:.0f} s", flush=True)
    return 0


def default_label(args):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "an unknown commit"
    command = f"unripple adders --out {args.out}" + (f" --workers {args.workers}" if args.workers else "")
    if args.vectors != VECTORS:
        command += f" --vectors {args.vectors}"
    return f"`{command}` on commit {commit}, {time.strftime('%Y-%m-%d')}"

