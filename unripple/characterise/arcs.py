"""Cell characterisation"""

import argparse
import concurrent.futures
import dataclasses
import functools
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from .. import cell as cells
from ..config import CONFIG, TYPICAL, ConfigError, Corner, configuration, corners, pdk_root
from .. import devices
from .. import files
from . import liberty
from .. import logic
from . import netlist as netlists
from . import runner
from .. import template as t
from ..layout import views
from ..layout import yield_deck

THRESHOLD = {"delay": 0.5, "low": 0.2, "high": 0.8}
SETTLE = 0.02
START = 0.2e-9
PROGRESS_SECONDS = 30
# One thread a run, because ngspice starts more by default, which stalls a full pool. The kit's own
# ngspice set-up selects the HSPICE compatibility mode, which moves a delay by up to 5% at a large load,
# so every run selects it too.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
MAX_STEP_SHARE = 25  # the largest time step, as a share of an edge's window
# The charge tolerance bounds the truncation error on the cells' femtofarad nodes; at 1e-17 C it set
# steps far shorter than the delays and slews need.
OPTIONS = "noinit klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"
TRANSIENTS_PER_PROCESS = 200  # a larger sweep is split over several ngspice processes, each paying its own model load
MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/{process}.spice", "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


class CharacteriseError(RuntimeError):
    pass


@dataclasses.dataclass
class Arc:
    pin: str
    output: str
    states: list  # side states that let the pin steer the output
    sense: str
    partner: str = None  # the pin of a legal pair that switches against this one


def partners(cell):
    """{pin: its complement} for the pairs that the cell's legal condition ties together."""
    if not cell.legal:
        return {}
    pairs = {}

    def walk(node):
        if node[0] == "xor" and node[1][0] == "pin" and node[2][0] == "pin":
            pairs[node[1][1]], pairs[node[2][1]] = node[2][1], node[1][1]
        elif node[0] == "and":
            walk(node[1])
            walk(node[2])
        else:
            raise CharacteriseError(f"{cell.name}: legal condition {cell.legal!r} is not a conjunction of pin pairs")
    walk(logic.parse(cell.legal))
    return pairs


def states(cell):
    """The input vectors that the cell's legal condition allows, in counting order."""
    legal = logic.parse(cell.legal) if cell.legal else None
    return [v for v in logic.vectors(cell.inputs) if legal is None or logic.evaluate(legal, v)]


# read the kit's grids

@functools.lru_cache(maxsize=None)
def _text(path):
    return Path(path).read_text()


def kit_grid(kit_cell, corner, path=None):
    """index_1 (ns) and index_2 (pF) of the first delay table of a kit cell at a corner."""
    try:
        path = Path(path) if path else corner.kit_lib()
    except ConfigError as error:
        raise CharacteriseError(str(error)) from None
    if not path.is_file():
        raise CharacteriseError(f"{path}: missing kit Liberty for corner {corner.name}")
    text = _text(path)
    found = re.search(rf'cell\s*\(\s*"?{re.escape(kit_cell)}"?\s*\)', text)
    if not found:
        raise CharacteriseError(f"{path}: no cell {kit_cell}")
    table = re.search(r'cell_(?:rise|fall)\s*\("[^"]*"\)\s*\{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)', text[found.end():])
    if not table:
        raise CharacteriseError(f"{path}: cell {kit_cell} has no delay table")
    return [float(v) for v in table[1].split(",")], [float(v) for v in table[2].split(",")]


reference_point = liberty.reference_point


# arcs from the function

def arcs(cell):
    found = []
    pairs = partners(cell)
    legal = logic.parse(cell.legal) if cell.legal else None
    for output, function in cell.outputs.items():
        tree = logic.parse(function)
        for pin in cell.inputs:
            partner = pairs.get(pin)
            others = [p for p in cell.inputs if p not in (pin, partner)]
            by_sense = {}
            for state in logic.vectors(others):
                flip = lambda value: {**state, pin: value, **({partner: 1 - value} if partner else {})}
                if legal and not (logic.evaluate(legal, flip(0)) and logic.evaluate(legal, flip(1))):
                    continue
                low, high = logic.evaluate(tree, flip(0)), logic.evaluate(tree, flip(1))
                if low != high:
                    by_sense.setdefault("positive_unate" if high > low else "negative_unate", []).append(state)
            # a pin that is not unate gets one arc for each sense, as the kit's Liberty has
            for sense in ("negative_unate", "positive_unate"):
                if sense in by_sense:
                    found.append(Arc(pin, output, by_sense[sense], sense, partner))
    return found


# write the deck

def header(corner, title):
    try:
        models = pdk_root() / "sky130A/libs.tech/combined"
    except ConfigError as error:
        raise CharacteriseError(str(error)) from None
    lines = [f"* {title}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {models / f.format(process=corner.process)}" for f in MODEL_FILES]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def _pwl(points):
    return "[ " + " ".join(f"{moment:.6e} {v:.6g}" for moment, v in points) + " ]"


def window(slew, load, settle=3.0):
    """Input ramp and the span of one edge, in seconds, for a slew in ns, a load in pF and a settling time in ns."""
    ramp = slew * 1e-9 / (THRESHOLD["high"] - THRESHOLD["low"])
    return ramp, ramp + settle * 1e-9 + 60e-9 * load


def runs(cell, corner, grid):
    """Every measured arc point of a cell at a corner: (id, arc index, state index, i, j)."""
    return [run for transient in transients(cell, corner, grid) for run in transient.runs]


@dataclasses.dataclass
class Transient:
    """One simulation: a pin toggled in one side state at one grid point, measuring every arc that it serves."""
    pin: str
    state: dict
    i: int
    j: int
    runs: list  # (id, arc index, state index, i, j) of each arc that the transient measures
    group: tuple  # the outputs at the grid's load; every other output carries the grid's least load


def transients(cell, corner, grid):
    """Every transient of a cell at a corner, one for each input pin, side state, group of outputs and grid point.

    Arcs of one pin and side state share a transient where the description puts their outputs together.
    The outputs of the group carry the grid's load and every other output the grid's least load. Where one
    output's delay moves with another's load, its table holds only while both carry about the same load: the
    S and SN tables of unripple_fa_1 read fast where CO carries much more load than they do.
    """
    index_1, index_2 = grid
    served = {}
    for a, arc in enumerate(arcs(cell)):
        for s, state in enumerate(arc.states):
            served.setdefault((arc.pin, tuple(state.items()), cell.group_of(arc.output)), []).append((a, s))
    plan = []
    for (pin, state, group), arcs_served in served.items():
        for i in range(len(index_1)):
            for j in range(len(index_2)):
                plan.append(Transient(pin, dict(state), i, j, [(f"a{a}s{s}i{i}j{j}", a, s, i, j) for a, s in arcs_served], group))
    return plan


@dataclasses.dataclass
class Part:
    index: int
    count: int
    transients: list
    leakage: bool

    @property
    def runs(self):
        return [run for transient in self.transients for run in transient.runs]


def parts(cell, corner, grid, size=TRANSIENTS_PER_PROCESS):
    """The transients of a cell at a corner split into parts of at most size transients each, in order.

    The first part holds the leakage states.
    """
    plan = transients(cell, corner, grid)
    count = max(1, math.ceil(len(plan) / size))
    share = math.ceil(len(plan) / count) if plan else 0
    return [Part(k, count, plan[k * share:(k + 1) * share], k == 0) for k in range(count)]


def deck(cell, corner, netlist, grid, ports=None, part=None):
    """One ngspice deck that steps through every arc, side state and grid point, and every leakage state.

    ports: the order of the netlist's .subckt line; each port is joined to the node of its own name.
    part: a Part of the runs, where the sweep is split over several processes; only the first holds the
    leakage states.
    """
    vdd = corner.vdd
    index_1, index_2 = grid
    found = arcs(cell)
    lines = header(corner, f"characterisation of {cell.name} at {corner.name}")
    lines += [f'.include "{netlist}"']
    pins = " ".join(p.lower() for p in (ports or cell.ports))
    lines.append(f"xdut {pins} {cell.name}")
    lines += ["vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {vdd:g}", f"vvpwr vpwr 0 {vdd:g}"]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        # each load hangs on a source of its own, whose current gives the charge that the load takes
        lines += [f"vload_{output.lower()} {output.lower()} load_{output.lower()} 0", f"cload_{output.lower()} load_{output.lower()} 0 1f"]
    lines.append(f".option {OPTIONS}")
    lines += [".control", "set wr_singlescale"]

    # step through the leakage states
    for k, state in enumerate(states(cell) if part is None or part.leakage else []):
        for pin, value in state.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl([(0, value * vdd), (1, value * vdd)])}")
        # leakage is the power that every source delivers, inputs included
        delivered = " + ".join([f"i(vvpwr) * {vdd:g}", f"i(vvpb) * {vdd:g}"] + [f"i(v{p.lower()}) * {v * vdd:g}" for p, v in state.items() if v])
        lines += ["op", f"let leak = -({delivered})", f'echo "LEAK {k} leak=$&leak"', "destroy all"]

    # step through the transients
    chosen = transients(cell, corner, grid) if part is None else part.transients
    half, low, high = THRESHOLD["delay"] * vdd, THRESHOLD["low"] * vdd, THRESHOLD["high"] * vdd
    for transient in chosen:
        pin, partner = transient.pin.lower(), found[transient.runs[0][1]].partner
        ramp, span = window(index_1[transient.i], index_2[transient.j], cell.settle_ns)
        t0, t1 = START, START + span
        end = t1 + span
        for other, value in transient.state.items():
            lines.append(f"alter @v{other.lower()}[pwl] = {_pwl([(0, value * vdd), (1, value * vdd)])}")
        lines.append(f"alter @v{pin}[pwl] = {_pwl([(0, 0), (t0, 0), (t0 + ramp, vdd), (t1, vdd), (t1 + ramp, 0)])}")
        if partner:
            lines.append(f"alter @v{partner.lower()}[pwl] = {_pwl([(0, vdd), (t0, vdd), (t0 + ramp, 0), (t1, 0), (t1 + ramp, vdd)])}")
        for output in cell.outputs:
            load = index_2[transient.j] if output in transient.group else index_2[0]
            lines.append(f"alter cload_{output.lower()} = {load * 1e-12:.6e}")
        # The maximum step only bounds the quiet stretches, because breakpoints and the truncation error
        # set the step on the edges.
        lines.append(f"tran {ramp / 50:.4e} {end + 10e-12:.6e} 0 {span / MAX_STEP_SHARE:.4e}")
        shared = {
            "qp1": f"integ i(vvpwr) from={t0:.6e} to={t1:.6e}",
            "qb1": f"integ i(vvpb) from={t0:.6e} to={t1:.6e}",
            "qp2": f"integ i(vvpwr) from={t1:.6e} to={end:.6e}",
            "qb2": f"integ i(vvpb) from={t1:.6e} to={end:.6e}",
            "qi1": f"integ i(v{pin}) from={t0:.6e} to={t1:.6e}",
            "qi2": f"integ i(v{pin}) from={t1:.6e} to={end:.6e}",
        }
        for output in cell.outputs:
            out = output.lower()
            shared[f"ql1_{out}"] = f"integ i(vload_{out}) from={t0:.6e} to={t1:.6e}"
            shared[f"ql2_{out}"] = f"integ i(vload_{out}) from={t1:.6e} to={end:.6e}"
        lines += [f"meas tran {name} {text}" for name, text in shared.items()]
        for k, (run_id, a, _, _, _) in enumerate(transient.runs):
            arc = found[a]
            out = arc.output.lower()
            up = arc.sense == "positive_unate"
            first, second = ("rise", "fall") if up else ("fall", "rise")
            measures = {
                "d1": f"trig v({pin}) val={half:g} rise=1 targ v({out}) val={half:g} {first}=1",
                "d2": f"trig v({pin}) val={half:g} fall=1 targ v({out}) val={half:g} {second}=1",
                "s1": (f"trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1" if up
                       else f"trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1"),
                "s2": (f"trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1" if up
                       else f"trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1"),
                "v1": f"find v({out}) at={t1:.6e}",
                "v2": f"find v({out}) at={end:.6e}",
            }
            lines += [f"meas tran {name}_{k} {text}" for name, text in measures.items()]
            values = " ".join([f"{name}=$&{name}_{k}" for name in measures] + [f"{name}=$&{name}" for name in shared])
            lines.append(f'echo "RUN {run_id} {values}"')
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# run and read

LINE = re.compile(r"^(RUN|LEAK) (\S+)(.*)$")


def measured(cell):
    """The values that every result line of a cell's deck carries."""
    loads = tuple(f"ql{edge}_{output.lower()}" for output in cell.outputs for edge in "12")
    return {"RUN": ("d1", "d2", "s1", "s2", "v1", "v2", "qp1", "qb1", "qp2", "qb2", "qi1", "qi2") + loads, "LEAK": ("leak",)}


def parse(path, expected_runs, expected_leaks, measured=None):
    """Results of one deck's log; stops on a missing or garbled value, naming the file and line.

    measured: {kind: names} that every RUN or LEAK line must carry; a line with no values always stops.
    """
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: ngspice log is missing")
    results, leaks = {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line)
        if not match:
            if line.startswith(("RUN", "LEAK")):
                raise CharacteriseError(f"{path}:{number}: unparsed line {line!r}")
            continue
        kind, key, rest = match.groups()
        values = {}
        for item in rest.split():
            name, _, text = item.partition("=")
            try:
                values[name] = float(text)
            except ValueError:
                raise CharacteriseError(f"{path}:{number}: measurement {name} of {key} is missing or garbled ({text!r})") from None
            if not math.isfinite(values[name]):
                raise CharacteriseError(f"{path}:{number}: measurement {name} of {key} is not finite")
        if not values:
            raise CharacteriseError(f"{path}:{number}: {kind} line of {key} has no values")
        for name in (measured or {}).get(kind, ()):
            if name not in values:
                raise CharacteriseError(f"{path}:{number}: measurement {name} of {key} is missing")
        (results if kind == "RUN" else leaks)[key] = (values, f"{path}:{number}")
    for key in expected_runs:
        if key not in results:
            raise CharacteriseError(f"{path}: run {key} reported nothing")
    for key in expected_leaks:
        if key not in leaks:
            raise CharacteriseError(f"{path}: leakage state {key} reported nothing")
    return results, leaks


ERROR_LINE = re.compile(r"error|could not find|unknown|no such|cannot", re.I)


def ngspice_error(log):
    """The first line of an ngspice log that reports an error, with its number."""
    lines = Path(log).read_text(errors="replace").splitlines() if Path(log).is_file() else []
    for number, line in enumerate(lines, 1):
        if ERROR_LINE.search(line):
            return f"{log}:{number}: {line.strip()}"
    last = next((line.strip() for line in reversed(lines) if line.strip()), "nothing")
    return f"{log}: no error line; its last line reads {last!r}"


def run_deck(folder, name, text, pool=None):
    """Write a deck as NAME.sp in folder and run ngspice on it there; returns its log, and stops on a failed run."""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    log = folder / f"{name}.out"
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    command = ["ngspice", "-b", deck_path.name]
    try:
        if pool is None:
            with open(log, "w") as out:
                code = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environment).returncode
        else:
            code = pool.run(command, folder, log, environment)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    if code != 0:
        raise CharacteriseError(f"{deck_path}: ngspice exited with {code}; {ngspice_error(log)}")
    return log


def run_folder(cell, netlist, folder, ports=None):
    """The netlist's full path, its port order and the run folder with its .spiceinit, checked and made ready."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: extracted netlist is missing (run signoff extract first)")
    if ports is None:
        try:
            ports = netlists.read(netlist, cell.name).ports
        except netlists.NetlistError as error:
            raise CharacteriseError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return netlist, ports, folder


def simulate(cell, corner, netlist, grid, folder, pool=None, ports=None, part=None):
    """Run one cell at one corner, or a part of its runs, in its own folder; returns the parsed results."""
    netlist, ports, folder = run_folder(cell, netlist, folder, ports)
    log = run_deck(folder, "char", deck(cell, corner, netlist, grid, ports, part), pool)
    expected = [r[0] for r in (runs(cell, corner, grid) if part is None else part.runs)]
    leakage_states = [str(k) for k, _ in enumerate(states(cell))] if part is None or part.leakage else []
    return parse(log, expected, leakage_states, measured(cell))


# turn runs into tables

def slowest(candidates):
    """The (delay, slew) with the largest delay; the first wins a tie."""
    best = None
    for delay, slew in candidates:
        if best is None or delay > best[0]:
            best = (delay, slew)
    return best


def tables(cell, corner, grid, results, leaks, log="results", reference=None):
    """Liberty figures of one cell at one corner from its runs."""
    vdd = corner.vdd
    index_1, index_2 = grid
    reference = reference or reference_point(index_1, index_2)
    found = arcs(cell)
    functions = {o: logic.parse(f) for o, f in cell.outputs.items()}
    leakage = {}
    for k, state in enumerate(states(cell)):
        leakage[k] = (state, leaks[str(k)][0]["leak"])
    figures = {"arcs": [], "leakage": leakage, "capacitance": {}}
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for a, arc in enumerate(found):
        up = arc.sense == "positive_unate"
        table = {key: [[None] * len(index_2) for _ in index_1] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for i in range(len(index_1)):
            for j in range(len(index_2)):
                rises, falls, energy = [], [], {"rise": [], "fall": []}
                for s, state in enumerate(arc.states):
                    key = f"a{a}s{s}i{i}j{j}"
                    values, number = results[key]
                    ramp, span = window(index_1[i], index_2[j], cell.settle_ns)
                    with_pin = lambda value: {**state, arc.pin: value, **({arc.partner: 1 - value} if arc.partner else {})}
                    out_high = logic.evaluate(functions[arc.output], with_pin(1))
                    for name, target in (("v1", out_high), ("v2", 1 - out_high)):
                        if abs(values[name] - target * vdd) > SETTLE * vdd:
                            where = number if isinstance(number, str) else f"{log}:{number}"
                            raise CharacteriseError(f"{where}: {arc.output} did not settle within {span * 1e9:.1f} ns in run {key}")
                    first = (values["d1"], values["s1"])
                    second = (values["d2"], values["s2"])
                    (rises if up else falls).append(first)
                    (falls if up else rises).append(second)
                    end_state = lambda pin_value: next(k for k, (st, _) in leakage.items() if st == with_pin(pin_value))
                    # The supplies charge the load of every output that rises. Its charge is taken on the same
                    # time points as theirs, so that the error of the sum cancels where the load takes most of it.
                    levels = {value: {o: logic.evaluate(functions[o], with_pin(value)) for o in cell.outputs} for value in (0, 1)}
                    for edge, charge, pin_value in (("1", values["qp1"] + values["qb1"], 1), ("2", values["qp2"] + values["qb2"], 0)):
                        supplied = -charge * vdd - leakage[end_state(pin_value)][1] * span
                        for o in cell.outputs:
                            if levels[pin_value][o] and not levels[1 - pin_value][o]:
                                supplied -= values[f"ql{edge}_{o.lower()}"] * vdd
                        output_rises = (edge == "1") == up
                        energy["rise" if output_rises else "fall"].append(supplied)
                    if (i, j) == reference:
                        charges[arc.pin]["rise"].append(abs(values["qi1"]) / vdd)
                        charges[arc.pin]["fall"].append(abs(values["qi2"]) / vdd)
                for edge, candidates in (("rise", rises), ("fall", falls)):
                    delay, slew = slowest(candidates)
                    table[f"cell_{edge}"][i][j] = delay * 1e9
                    table[f"{edge}_transition"][i][j] = slew * 1e9
                    table[f"{edge}_power"][i][j] = max(energy[edge]) * 1e12
        figures["arcs"].append((arc, table))
    for pin, charge in charges.items():
        rise = max(charge["rise"]) * 1e12
        fall = max(charge["fall"]) * 1e12
        figures["capacitance"][pin] = (rise, fall)
    return figures


# compare two sets of tables

DRIFT_LIMITS = {"delay": 0.005, "slew": 0.02}
DRIFT_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


def drift(before, after):
    """The largest relative change of a delay and of a slew between two figures of one cell at one corner.

    Returns {"delay": (change, where), "slew": (change, where)}; stops where the arcs or the tables differ
    in shape, or an entry is not a positive finite time.
    """
    named = [[(arc.pin, arc.output, arc.sense, arc.states, arc.partner) for arc, _ in figures["arcs"]] for figures in (before, after)]
    if named[0] != named[1]:
        raise CharacteriseError("the two sets of tables do not hold the same arcs")
    if not named[0]:
        raise CharacteriseError("the two sets of tables hold no arc to compare")
    worst = {kind: (0.0, None) for kind in DRIFT_LIMITS}
    for (arc, old), (_, new) in zip(before["arcs"], after["arcs"]):
        for key, kind in DRIFT_TABLES.items():
            if len(old[key]) != len(new[key]) or any(len(a) != len(b) for a, b in zip(old[key], new[key])):
                raise CharacteriseError(f"{arc.pin} to {arc.output} ({arc.sense}): {key} tables differ in size")
            for i, (row, other) in enumerate(zip(old[key], new[key])):
                for j, (value, changed) in enumerate(zip(row, other)):
                    where = f"{arc.pin} to {arc.output} ({arc.sense}) {key}[{i}][{j}]"
                    for entry in (value, changed):
                        if isinstance(entry, bool) or not isinstance(entry, (int, float)) or not math.isfinite(entry) or entry <= 0:
                            raise CharacteriseError(f"{where}: {entry!r} is not a positive time")
                    change = abs(changed - value) / value
                    if change > worst[kind][0]:
                        worst[kind] = (change, where)
    return worst


def check_drift(worst, limits=DRIFT_LIMITS):
    """Stops where a delay or a slew moved by more than its limit."""
    for kind, limit in limits.items():
        change, where = worst[kind]
        if change > limit:
            raise CharacteriseError(f"a {kind} moved by {100 * change:.3f}% at {where}, over the {100 * limit:g}% allowed")


# check the inputs

def layout_area(path, cell):
    """The area in um2 inside the boundary of a cell's drawn GDS."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no layout of {cell.name} (run make draw)")
    try:
        layout, top = yield_deck.read(path, cell.name)
    except yield_deck.DeckError as error:
        raise CharacteriseError(str(error)) from None
    index = layout.find_layer(235, 4)
    if index is None or top.bbox_per_layer(index).empty():
        raise CharacteriseError(f"{path}: no boundary of {cell.name} on 235/4")
    box = top.bbox_per_layer(index)
    width, height = box.width() * layout.dbu, box.height() * layout.dbu
    if t.nm(height) != t.nm(t.CELL_HEIGHT) or t.nm(width) % t.nm(t.SITE_WIDTH):
        raise CharacteriseError(f"{path}: boundary {width:.3f} by {height:.3f} um is not a whole number of {t.SITE_NAME} sites")
    return t.nm(width) / 1000 * t.CELL_HEIGHT


def cell_inputs(cell, netlist, layout):
    """The netlist's port order and the drawn area of a cell, after checking that the netlist is the layout's."""
    netlist, layout = Path(netlist), Path(layout)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: extracted netlist is missing (run signoff extract first)")
    area = layout_area(layout, cell)
    if netlist.stat().st_mtime < layout.stat().st_mtime:
        raise CharacteriseError(f"{netlist}: stale, older than its layout {layout}; run signoff extract again")
    try:
        found = netlists.check(netlist, cell)
    except netlists.NetlistError as error:
        raise CharacteriseError(str(error)) from None
    return found.ports, area


def writable(folder):
    fault = files.writable(folder)
    if fault:
        raise CharacteriseError(f"{folder}: {fault}, so the run cannot write there")


def layout_path(root, library, cell_tables, name):
    template = next((c["layout"] for c in cell_tables if c.get("name") == name and "layout" in c), library.get("layout"))
    if not template:
        raise CharacteriseError(f"the configuration gives no layout for {name}")
    return Path(root) / template.format(cell=name)


@dataclasses.dataclass
class Job:
    cell: object
    corner: Corner
    grid: tuple
    netlist: Path
    ports: list
    folder: Path
    part: Part
    started: float = None
    finished: bool = False

    @property
    def planned(self):
        return len(self.part.runs)

    @property
    def label(self):
        where = f"{self.cell.name} at {self.corner.name}"
        return where if self.part.count == 1 else f"{where}, part {self.part.index + 1} of {self.part.count}"

    def done(self):
        """Transients finished so far, from the log as ngspice writes it."""
        if self.finished:
            return self.planned
        log = self.folder / "char.out"
        if self.started is None or not log.is_file():
            return 0
        return sum(1 for line in log.read_text(errors="replace").splitlines() if line.startswith("RUN "))


def prepare(names, root, out, extracted, runs_folder, config):
    """Check every input of a run before its first simulation; returns (corners, jobs, areas)."""
    root = Path(root)
    chosen = cells.resolve(names)
    for cell in chosen:
        if cell.role != "logic" or not cell.outputs:
            raise CharacteriseError(f"{cell.name} is a {cell.role} cell and has no logic to characterise")
        if cell.sequential:
            raise CharacteriseError(f"{cell.name} is sequential (next_state {cell.next_state!r} on {cell.clocked_on}), "
                                    f"and sequential characterisation is not built yet")
    try:
        found = corners(root, config)
        library, _, cell_tables = configuration(root, config)
        models = pdk_root() / "sky130A/libs.tech/combined"
    except ConfigError as error:
        raise CharacteriseError(str(error)) from None
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    for corner in found:
        for name in MODEL_FILES:
            model = models / name.format(process=corner.process)
            if not model.is_file():
                raise CharacteriseError(f"{model}: model file of corner {corner.name} is missing")
    areas, ports = {}, {}
    for cell in chosen:
        ports[cell.name], areas[cell.name] = cell_inputs(cell, root / extracted / f"{cell.name}.spice",
                                                         layout_path(root, library, cell_tables, cell.name))
    jobs = []
    for corner in found:
        for cell in chosen:
            grid = kit_grid(cell.kit, corner)
            for part in parts(cell, corner, grid):
                folder = root / runs_folder / corner.name / cell.name
                if part.count > 1:
                    folder = folder / f"part{part.index + 1}"
                jobs.append(Job(cell, corner, grid, root / extracted / f"{cell.name}.spice", ports[cell.name], folder, part))
    for folder in (out / "lib", out / "verilog", root / runs_folder):
        writable(folder)
    for corner in found:
        try:
            liberty.check_merge(out / "lib" / f"{corner.lib_name}.lib", corner, [c.name for c in chosen])
        except liberty.LibertyError as error:
            raise CharacteriseError(str(error)) from None
    return found, jobs, areas


# run the simulations

def _job(job, pool):
    job.started = time.time()
    results, leaks = simulate(job.cell, job.corner, job.netlist, job.grid, job.folder, pool, job.ports, job.part)
    job.finished = True
    return results, leaks, time.time() - job.started


def progress(jobs, began):
    planned = sum(j.planned for j in jobs)
    done = sum(j.done() for j in jobs)
    running = [f"{j.label} {j.done()}/{j.planned}" for j in jobs if j.started and not j.finished]
    elapsed = time.time() - began
    left = f"about {elapsed * (planned - done) / done / 60:.0f} min left" if done else "no estimate yet"
    finished = sum(j.finished for j in jobs)
    return (f"progress: {done} of {planned} arc points ({100 * done / planned:.0f}%), {finished} of {len(jobs)} ngspice processes done, "
            f"{left}; running {', '.join(running) or 'nothing'}")


def simulate_all(jobs, workers, progress_seconds=PROGRESS_SECONDS):
    """Every job on a pool; stops every child at the first failure or on Ctrl-C.

    A progress line follows each finished job while others are left, and comes every progress_seconds
    between them, so that a long ngspice process is not silent."""
    # start the cells with the most runs first, so that the pool ends together
    order = sorted(jobs, key=lambda job: -job.planned)
    pool = runner.Pool(workers)
    began = last = time.time()
    done, count = {}, 0
    try:
        futures = {pool.submit(_job, job, pool): job for job in order}
        waiting = set(futures)
        while waiting:
            finished, waiting = concurrent.futures.wait(waiting, timeout=progress_seconds, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                job = futures[future]
                results, leaks, seconds = future.result()
                merged = done.setdefault((job.cell.name, job.corner.name), ({}, {}))
                merged[0].update(results)
                merged[1].update(leaks)
                count += 1
                print(f"characterised {job.label}: {len(job.part.transients)} transients in {seconds:.1f} s ({count} of {len(jobs)})", flush=True)
                if count < len(jobs):
                    print(progress(jobs, began), flush=True)
                    last = time.time()
            if waiting and time.time() - last >= progress_seconds:
                print(progress(jobs, began), flush=True)
                last = time.time()
    except BaseException:
        pool.stop()
        raise
    pool.close()
    return done


# the command

def characterise(names, root=".", out=None, workers=None, extracted="build/extracted", runs_folder="build/char",
                 config=CONFIG, progress_seconds=PROGRESS_SECONDS):
    root = Path(root)
    out = Path(out) if out else root
    count = runner.workers(workers)
    found, jobs, areas = prepare(names, root, out, extracted, runs_folder, config)
    chosen = list(dict.fromkeys(job.cell.name for job in jobs))
    planned = sum(job.planned for job in jobs)
    simulated = sum(len(job.part.transients) for job in jobs)
    print(f"characterising {len(chosen)} cells at {', '.join(c.name for c in found)}: {len(jobs)} ngspice processes, "
          f"{simulated} transients for {planned} arc points, on {count} workers", flush=True)
    done = simulate_all(jobs, count, progress_seconds)

    # turn the runs into views
    written, texts = {}, {}
    for corner in found:
        entries, blocks = [], {}
        for job in jobs:
            if job.corner != corner or job.part.index:
                continue
            results, leaks = done[job.cell.name, corner.name]
            figures = tables(job.cell, corner, job.grid, results, leaks)
            entries.append((job.cell, areas[job.cell.name], job.grid, figures))
            blocks[job.cell.name] = liberty.cell_block(job.cell, areas[job.cell.name], job.grid, figures, corner.vdd)
        path = out / "lib" / f"{corner.lib_name}.lib"
        try:
            texts[path], kept = liberty.merged(path, corner, blocks, [c.name for c in cells.all_cells()])
        except liberty.LibertyError as error:
            raise CharacteriseError(str(error)) from None
        for name in kept:
            print(f"note: {path} keeps {name}, which has no description now", flush=True)
        written[corner.name] = entries
    typical = liberty.specify(written[TYPICAL])
    for job in jobs:
        if job.corner.name == TYPICAL and not job.part.index:
            texts[out / "verilog" / f"{job.cell.name}.v"] = views.verilog(job.cell, typical.get(job.cell.name))

    # write every view, with Ctrl-C held off until the last one is whole
    held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
    try:
        for path, text in texts.items():
            files.write_text(path, text)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)
    for path in texts:
        print(f"wrote {path}", flush=True)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple characterise",
                                     description="Characterise the cells at every corner of the sign-off configuration.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every combinational cell with logic)")
    parser.add_argument("--views", default=".", help="folder that receives lib/ and verilog/ (default: the project's committed views)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--config", default=CONFIG, help=f"sign-off configuration that gives the corners (default: {CONFIG})")
    parser.add_argument("--runs", default="build/char", help="folder of the run folders (default: build/char)")
    args = parser.parse_args(argv)
    try:
        runner.workers(args.workers)
    except ValueError as error:
        parser.error(str(error))
    runner.terminate_as_interrupt()
    start = time.time()
    try:
        # sequential cells are left out until their characterisation is built
        names = args.cells or [c.name for c in cells.all_cells() if c.role == "logic" and c.outputs and not c.sequential]
        characterise(names, out=args.views, workers=args.workers, runs_folder=args.runs, config=args.config)
    except KeyboardInterrupt:
        print("characterisation interrupted: every ngspice run that it started was stopped, and no view is left half-written", file=sys.stderr, flush=True)
        return 130
    except (CharacteriseError, cells.CellError, logic.LogicError, devices.DeviceError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"characterised {len(names)} cells in {time.time() - start:.1f} s", flush=True)
    return 0

