"""Cell characterisation"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import cell as cells
from . import logic
from . import template as t

THRESHOLD = {"delay": 0.5, "low": 0.2, "high": 0.8}
SETTLE = 0.02
START = 0.2e-9
MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/{process}.spice", "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


class CharacteriseError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def suffix(self):
        return f"{self.name}_{int(self.temp):03d}C_{self.vdd:.2f}".replace(".", "v").replace("-", "n")

    @property
    def lib_name(self):
        return f"unripple__{self.suffix}"

    def kit_lib(self):
        return pdk_root() / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{self.suffix}.lib"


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


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    return Path(root)


def corners(root="."):
    """The corners of the specification, from the locked limits file."""
    path = Path(root) / "signoff/unripple.limits.toml"
    if not path.is_file():
        raise CharacteriseError(f"{path}: missing, so the corners are unknown")
    data = tomllib.loads(path.read_text())
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]


# read the kit's grids

def kit_grid(kit_cell, corner, path=None):
    """index_1 (ns) and index_2 (pF) of the first delay table of a kit cell at a corner."""
    path = Path(path) if path else corner.kit_lib()
    if not path.is_file():
        raise CharacteriseError(f"{path}: missing kit Liberty for corner {corner.name}")
    text = path.read_text()
    found = re.search(rf'cell\s*\(\s*"?{re.escape(kit_cell)}"?\s*\)', text)
    if not found:
        raise CharacteriseError(f"{path}: no cell {kit_cell}")
    table = re.search(r'cell_(?:rise|fall)\s*\("[^"]*"\)\s*\{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)', text[found.end():])
    if not table:
        raise CharacteriseError(f"{path}: cell {kit_cell} has no delay table")
    return [float(v) for v in table[1].split(",")], [float(v) for v in table[2].split(",")]


def reference_point(index_1, index_2):
    """The kit cell's third input transition and fourth load."""
    return 2, 3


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
    models = pdk_root() / "sky130A/libs.tech/combined"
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
    """Every transient of a cell at a corner: (id, arc index, state index, i, j)."""
    index_1, index_2 = grid
    plan = []
    for a, arc in enumerate(arcs(cell)):
        for s, _ in enumerate(arc.states):
            for i in range(len(index_1)):
                for j in range(len(index_2)):
                    plan.append((f"a{a}s{s}i{i}j{j}", a, s, i, j))
    return plan


def deck(cell, corner, netlist, grid):
    """One ngspice deck that steps through every arc, side state and grid point, and every leakage state."""
    vdd = corner.vdd
    index_1, index_2 = grid
    found = arcs(cell)
    lines = header(corner, f"characterisation of {cell.name} at {corner.name}")
    lines += [f'.include "{netlist}"']
    pins = " ".join(p.lower() for p in cell.ports)
    lines.append(f"xdut {pins} {cell.name}")
    lines += ["vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {vdd:g}", f"vvpwr vpwr 0 {vdd:g}"]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
    lines.append(".option noinit klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17")
    lines += [".control", "set wr_singlescale"]

    # step through the leakage states
    for k, state in enumerate(states(cell)):
        for pin, value in state.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl([(0, value * vdd), (1, value * vdd)])}")
        # leakage is the power that every source delivers, inputs included
        delivered = " + ".join([f"i(vvpwr) * {vdd:g}", f"i(vvpb) * {vdd:g}"] + [f"i(v{p.lower()}) * {v * vdd:g}" for p, v in state.items() if v])
        lines += ["op", f"let leak = -({delivered})", f'echo "LEAK {k} leak=$&leak"', "destroy all"]

    # step through the arcs
    for run_id, a, s, i, j in runs(cell, corner, grid):
        arc, state = found[a], found[a].states[s]
        pin, out = arc.pin.lower(), arc.output.lower()
        ramp, span = window(index_1[i], index_2[j], cell.settle_ns)
        t0, t1 = START, START + span
        end = t1 + span
        for other, value in state.items():
            lines.append(f"alter @v{other.lower()}[pwl] = {_pwl([(0, value * vdd), (1, value * vdd)])}")
        lines.append(f"alter @v{pin}[pwl] = {_pwl([(0, 0), (t0, 0), (t0 + ramp, vdd), (t1, vdd), (t1 + ramp, 0)])}")
        if arc.partner:
            lines.append(f"alter @v{arc.partner.lower()}[pwl] = {_pwl([(0, vdd), (t0, vdd), (t0 + ramp, 0), (t1, 0), (t1 + ramp, vdd)])}")
        # the arc's output carries the grid's load and every other output the grid's least load
        for other in cell.outputs:
            load = index_2[j] if other == arc.output else index_2[0]
            lines.append(f"alter cload_{other.lower()} = {load * 1e-12:.6e}")
        lines.append(f"tran {ramp / 50:.4e} {end + 10e-12:.6e} 0 {max(min(ramp / 10, span / 400), 0.5e-12):.4e}")
        up = arc.sense == "positive_unate"
        first, second = ("rise", "fall") if up else ("fall", "rise")
        half, low, high = THRESHOLD["delay"] * vdd, THRESHOLD["low"] * vdd, THRESHOLD["high"] * vdd
        measures = {
            "d1": f"trig v({pin}) val={half:g} rise=1 targ v({out}) val={half:g} {first}=1",
            "d2": f"trig v({pin}) val={half:g} fall=1 targ v({out}) val={half:g} {second}=1",
            "s1": (f"trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1" if up
                   else f"trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1"),
            "s2": (f"trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1" if up
                   else f"trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1"),
            "qp1": f"integ i(vvpwr) from={t0:.6e} to={t1:.6e}",
            "qb1": f"integ i(vvpb) from={t0:.6e} to={t1:.6e}",
            "qp2": f"integ i(vvpwr) from={t1:.6e} to={end:.6e}",
            "qb2": f"integ i(vvpb) from={t1:.6e} to={end:.6e}",
            "qi1": f"integ i(v{pin}) from={t0:.6e} to={t1:.6e}",
            "qi2": f"integ i(v{pin}) from={t1:.6e} to={end:.6e}",
            "v1": f"find v({out}) at={t1:.6e}",
            "v2": f"find v({out}) at={end:.6e}",
        }
        lines += [f"meas tran {name} {text}" for name, text in measures.items()]
        values = " ".join(f"{name}=$&{name}" for name in measures)
        lines += [f'echo "RUN {run_id} {values}"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# run and read

LINE = re.compile(r"^(RUN|LEAK) (\S+) (.*)$")


def parse(path, expected_runs, expected_leaks):
    """Results of one deck's log; stops on a missing or garbled value, naming the file and line."""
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
        (results if kind == "RUN" else leaks)[key] = (values, number)
    for key in expected_runs:
        if key not in results:
            raise CharacteriseError(f"{path}: run {key} reported nothing")
    for key in expected_leaks:
        if key not in leaks:
            raise CharacteriseError(f"{path}: leakage state {key} reported nothing")
    return results, leaks


def simulate(cell, corner, netlist, grid, folder):
    """Run one cell at one corner in its own folder; returns the parsed results."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: extracted netlist is missing (run signoff extract first)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # one thread a run: ngspice starts more by default, which stalls a full pool
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck_path = folder / "char.sp"
    deck_path.write_text(deck(cell, corner, netlist, grid))
    log = folder / "char.out"
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise CharacteriseError(f"{deck_path}: ngspice exited with {done.returncode}; see {log}")
    expected = [r[0] for r in runs(cell, corner, grid)]
    leakage_states = [str(k) for k, _ in enumerate(states(cell))]
    return parse(log, expected, leakage_states)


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
                    out_high = logic.evaluate(logic.parse(cell.outputs[arc.output]), with_pin(1))
                    for name, target in (("v1", out_high), ("v2", 1 - out_high)):
                        if abs(values[name] - target * vdd) > SETTLE * vdd:
                            raise CharacteriseError(f"{log}:{number}: {arc.output} did not settle within {span * 1e9:.1f} ns in run {key}")
                    first = (values["d1"], values["s1"])
                    second = (values["d2"], values["s2"])
                    (rises if up else falls).append(first)
                    (falls if up else rises).append(second)
                    end_state = lambda pin_value: next(k for k, (st, _) in leakage.items() if st == with_pin(pin_value))
                    load_energy = index_2[j] * 1e-12 * vdd * vdd
                    for edge, charge, pin_value in (("1", values["qp1"] + values["qb1"], 1), ("2", values["qp2"] + values["qb2"], 0)):
                        supplied = -charge * vdd - leakage[end_state(pin_value)][1] * span
                        output_rises = (edge == "1") == up
                        if output_rises:
                            supplied -= load_energy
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


# write the Liberty file

def _row(values):
    return ", ".join(f"{v:.7f}" for v in values)


def _table(name, template, grid, values, indent):
    index_1, index_2 = grid
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_row(row)}"' for row in values)
    return [f'{pad}{name} ("{template}") {{', f'{pad}    index_1("{_row(index_1)}");', f'{pad}    index_2("{_row(index_2)}");',
            f"{pad}    values({rows.strip()});", f"{pad}}}"]


def liberty(corner, entries):
    """A whole library; entries are (cell, area, grid, figures)."""
    vdd = corner.vdd
    lines = [f"/* {corner.lib_name}: generated by unripple.characterise from the netlists of signoff extract; do not edit */",
             f'library ("{corner.lib_name}") {{',
             '    technology ("cmos");', '    delay_model : "table_lookup";', '    time_unit : "1ns";', '    voltage_unit : "1V";',
             '    current_unit : "1mA";', '    leakage_power_unit : "1nW";', '    pulling_resistance_unit : "1kohm";',
             '    capacitive_load_unit (1.0, "pf");',
             f"    nom_process : 1.0;", f"    nom_temperature : {corner.temp:.1f};", f"    nom_voltage : {vdd:.2f};",
             f'    operating_conditions ("{corner.suffix}") {{', f"        process : 1.0;", f"        temperature : {corner.temp:.1f};",
             f"        voltage : {vdd:.2f};", "    }", f'    default_operating_conditions : "{corner.suffix}";',
             '    voltage_map ("VPWR", %.2f);' % vdd, '    voltage_map ("VGND", 0.0);', '    voltage_map ("VPB", %.2f);' % vdd,
             '    voltage_map ("VNB", 0.0);',
             "    input_threshold_pct_rise : 50.0;", "    input_threshold_pct_fall : 50.0;",
             "    output_threshold_pct_rise : 50.0;", "    output_threshold_pct_fall : 50.0;",
             "    slew_lower_threshold_pct_rise : 20.0;", "    slew_lower_threshold_pct_fall : 20.0;",
             "    slew_upper_threshold_pct_rise : 80.0;", "    slew_upper_threshold_pct_fall : 80.0;",
             "    slew_derate_from_library : 1.0;",
             "    default_max_transition : 1.5;",
             '    lu_table_template ("delay_7x7") {', '        variable_1 : "input_net_transition";',
             '        variable_2 : "total_output_net_capacitance";', '        index_1("1, 2, 3, 4, 5, 6, 7");',
             '        index_2("1, 2, 3, 4, 5, 6, 7");', "    }",
             '    power_lut_template ("energy_7x7") {', '        variable_1 : "input_transition_time";',
             '        variable_2 : "total_output_net_capacitance";', '        index_1("1, 2, 3, 4, 5, 6, 7");',
             '        index_2("1, 2, 3, 4, 5, 6, 7");', "    }"]
    for cell, area, grid, figures in entries:
        lines += _cell(cell, area, grid, figures, vdd)
    lines += ["}", ""]
    return "\n".join(lines)


def _cell(cell, area, grid, figures, vdd):
    leak = figures["leakage"]
    lines = [f'    cell ("{cell.name}") {{', f"        area : {area:.4f};",
             f"        cell_leakage_power : {sum(v for _, v in leak.values()) / len(leak) * 1e9:.7f};"]
    for state, value in leak.values():
        lines += ["        leakage_power () {"] + ([f'            when : "{logic.when(state)}";'] if state else [])
        lines += [f"            value : {value * 1e9:.7f};", '            related_pg_pin : "VPWR";', "        }"]
    for pin, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines += [f'        pg_pin ("{pin}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{pin}";']
        if kind in ("pwell", "nwell"):
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")
    for pin in cell.inputs:
        rise, fall = figures["capacitance"][pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "input";', f"            capacitance : {(rise + fall) / 2:.7f};",
                  f"            rise_capacitance : {rise:.7f};", f"            fall_capacitance : {fall:.7f};",
                  f"            max_transition : {grid[0][-1]:.7f};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";', "        }"]
    for output, function in cell.outputs.items():
        lines += [f'        pin ("{output}") {{', '            direction : "output";', f'            function : "{function}";',
                  f"            max_capacitance : {grid[1][-1]:.7f};", '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";']
        for arc, table in figures["arcs"]:
            if arc.output != output:
                continue
            lines += ["            timing () {", f'                related_pin : "{arc.pin}";', f'                timing_sense : "{arc.sense}";',
                      '                timing_type : "combinational";']
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(key, "delay_7x7", grid, table[key], 16)
            lines.append("            }")
        # one internal power group for each related pin, the larger energy of its arcs
        for pin in dict.fromkeys(arc.pin for arc, _ in figures["arcs"] if arc.output == output):
            tables_of_pin = [table for arc, table in figures["arcs"] if arc.output == output and arc.pin == pin]
            lines += ["            internal_power () {", f'                related_pin : "{pin}";']
            for key in ("rise_power", "fall_power"):
                merged = [[max(table[key][i][j] for table in tables_of_pin) for j in range(len(grid[1]))] for i in range(len(grid[0]))]
                lines += _table(key, "energy_7x7", grid, merged, 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def specify(entries):
    """{cell: [(pin, output, rise ns, fall ns)]} at the reference point of each cell's grid."""
    delays = {}
    for cell, _, grid, figures in entries:
        i, j = reference_point(*grid)
        paths = {}
        for arc, table in figures["arcs"]:
            rise, fall = paths.get((arc.pin, arc.output), (0.0, 0.0))
            # a pin that is not unate has two arcs; its path takes the slower of each edge
            paths[arc.pin, arc.output] = (max(rise, table["cell_rise"][i][j]), max(fall, table["cell_fall"][i][j]))
        delays[cell.name] = [(pin, output, rise, fall) for (pin, output), (rise, fall) in paths.items()]
    return delays


# the command

def _job(args):
    name, corner, grid, netlist, folder = args
    start = time.time()
    cell = cells.load(name)
    results, leaks = simulate(cell, corner, netlist, grid, folder)
    return name, corner.name, results, leaks, time.time() - start


def characterise(names, root=".", out=None, workers=None, extracted="build/extracted", runs_folder="build/char"):
    from . import layout
    from . import views
    root = Path(root)
    out = Path(out) if out else root
    found = {c.name: c for c in corners(root)}
    jobs = []
    for corner in found.values():
        for name in names:
            cell = cells.load(name)
            grid = kit_grid(cell.kit, corner)
            jobs.append((name, corner, grid, root / extracted / f"{name}.spice", root / runs_folder / corner.name / name))
    # start the cells with the most runs first, so that the pool ends together
    jobs.sort(key=lambda job: -len(runs(cells.load(job[0]), job[1], job[2])))
    done = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        waiting = {pool.submit(_job, job): job for job in jobs}
        for future in concurrent.futures.as_completed(waiting):
            name, corner_name, results, leaks, seconds = future.result()
            print(f"characterised {name} at {corner_name} in {seconds:.1f} s", flush=True)
            done[name, corner_name] = (results, leaks)
    written = {}
    for corner in found.values():
        entries = []
        for name in names:
            cell = cells.load(name)
            grid = kit_grid(cell.kit, corner)
            results, leaks = done[name, corner.name]
            log = root / runs_folder / corner.name / name / "char.out"
            figures = tables(cell, corner, grid, results, leaks, log)
            area = layout.draw(cell).width / 1000 * t.CELL_HEIGHT
            entries.append((cell, area, grid, figures))
        (out / "lib").mkdir(parents=True, exist_ok=True)
        (out / "lib" / f"{corner.lib_name}.lib").write_text(liberty(corner, entries))
        written[corner.name] = entries
    # the Verilog delays are the typical corner's
    typical = specify(written["tt"])
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = cells.load(name)
        (out / "verilog" / f"{name}.v").write_text(views.verilog(cell, typical.get(name)))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unripple.characterise", description="Characterise the cells at every corner of the specification.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell with logic)")
    parser.add_argument("--views", default=".", help="folder that receives lib/ and verilog/ (default: the project)")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    names = args.cells or [c.name for c in cells.all_cells() if c.outputs]
    start = time.time()
    try:
        characterise(names, out=args.views, workers=args.workers)
    except (CharacteriseError, cells.CellError, logic.LogicError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    print(f"characterised {len(names)} cells in {time.time() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
