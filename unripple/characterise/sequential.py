"""Flip-flop characterisation"""

import dataclasses
import threading
import time

from .. import logic
from ..layout import views
from . import arcs
from . import liberty
from .arcs import CharacteriseError

CONSTRAINT_INDEX = [0.01, 0.5, 1.5]  # ns, the kit's dfxtp_1 setup, hold and pulse width index
# Ten halvings leave steps of 1 to 6 ps. A finer step would be lost in the simulation, where a delay near
# the criterion moves by 0.7 ps from the arcs' tolerance to a tenth of it.
STEPS = 10
NANOSECOND = 1e-9
GAP = 0.5e-9  # quiet time between two edges that must not overlap
# The leakage stretches are long because the nodes inside the off stacks settle through leakage alone;
# after 20 ns the data source still delivers more than the whole cell leaks.
QUIET_SETTLE = 2e-6
QUIET_AVERAGE = 2e-6
QUIET_STEP = 20e-9


@dataclasses.dataclass(frozen=True)
class Criterion:
    """An offset or a width passes when Q ends within settle of the rail that it must take, and its CLK to Q
    delay is at most degrade over the delay with D settled long before."""
    settle: float
    degrade: float

    def passes(self, outcome, wanted, reference, vdd):
        if abs(outcome.end - wanted * vdd) > self.settle * vdd:
            return False
        return outcome.delay is not None and outcome.delay <= (1 + self.degrade) * reference


CRITERION = Criterion(settle=0.1, degrade=0.1)


@dataclasses.dataclass
class Outcome:
    """Q at the end of a try's window (V), and its CLK to Q delay (s), None where Q never crossed."""
    end: float
    delay: float | None
    where: str


@dataclasses.dataclass
class Try:
    """One transient of a search: a reference, or one offset of a setup, hold or pulse width bisection."""
    key: str
    kind: str  # reference, setup, hold, high or low
    value: int  # the value that D brings and Q must take
    clock: float  # CLK transition, ns
    data: float  # D transition, ns
    offset: float  # s: setup tau, hold eta or pulse width w
    reach: float  # s: the largest offset of the bracket, which sets the transient's timing


@dataclasses.dataclass
class Bisection:
    """A search for the least passing offset between a passing and a failing end."""
    key: str
    kind: str
    value: int
    clock: float
    data: float
    passing: float
    failing: float
    reference: str  # key of the reference try whose delay the criterion takes

    def __post_init__(self):
        self.reach = max(abs(self.passing), abs(self.failing))

    @property
    def label(self):
        if self.kind in ("high", "low"):
            return f"the {self.kind} pulse width of CLK that loads {self.value}, at CLK transition {self.clock:g} ns"
        rises = bool(self.value) == (self.kind == "setup")
        return f"{self.kind} of D {'rising' if rises else 'falling'} at CLK transition {self.clock:g} ns and D transition {self.data:g} ns"

    def trial(self, offset, suffix):
        return Try(f"{self.key}_{suffix}", self.kind, self.value, self.clock, self.data, offset, self.reach)

    def middle(self):
        return (self.passing + self.failing) / 2

    def step(self):
        """The width of the bracket left."""
        return abs(self.passing - self.failing)


def worst(values):
    """The largest of several constraint values, which every one of them must meet."""
    values = list(values)
    if not values:
        raise CharacteriseError("no constraint value to choose from")
    return max(values)


# brackets

def ramp(slew):
    """Full ramp in s of an edge with a 20-80% transition in ns."""
    return slew * NANOSECOND / (arcs.THRESHOLD["high"] - arcs.THRESHOLD["low"])


def brackets(index=CONSTRAINT_INDEX):
    """The references and every bisection: setup and hold on each CLK and D transition, pulse widths on each CLK transition."""
    references, bisections = [], []
    for i, clock in enumerate(index):
        for value in (1, 0):
            reference = f"ref_q{value}_c{i}"
            rc = ramp(clock)
            references.append(Try(reference, "reference", value, clock, clock, 0.0, 0.0))
            # keys name the edge of D that each constraint is on: D moves to the value before a setup and away from it after a hold
            toward, away = ("rise", "fall") if value else ("fall", "rise")
            for j, data in enumerate(index):
                rd = ramp(data)
                # setup passes with D there 0.5 ns before CLK's ramp and fails with D coming after CLK is high;
                # hold passes with D leaving 0.5 ns after CLK is high and fails with D gone before CLK starts
                reach = rc / 2 + rd / 2 + GAP
                bisections.append(Bisection(f"setup_{toward}_c{i}_d{j}", "setup", value, clock, data, reach, -reach, reference))
                bisections.append(Bisection(f"hold_{away}_c{i}_d{j}", "hold", value, clock, data, reach, -reach, reference))
            for kind in ("high", "low"):
                # a pulse of no width still swings CLK to half the rail
                bisections.append(Bisection(f"{kind}_q{value}_c{i}", kind, value, clock, clock, rc + 1.5 * NANOSECOND, 0.0, reference))
    return references, bisections


# the search

def search(references, bisections, simulate, vdd, steps=STEPS, criterion=CRITERION, report=print):
    """The least passing offset of every bisection, {key: s}, after a round that checks the references and brackets.

    simulate(round, tries) runs the tries of one round and returns {key: Outcome}.
    """
    tries = list(references) + [t for b in bisections for t in (b.trial(b.passing, "pass"), b.trial(b.failing, "fail"))]
    report(f"round 0 of {steps}: {len(references)} references and both ends of {len(bisections)} brackets")
    outcomes = simulate(0, tries)
    delays = {}
    for reference in references:
        outcome = outcomes[reference.key]
        if outcome.delay is None or abs(outcome.end - reference.value * vdd) > criterion.settle * vdd:
            found = "no crossing" if outcome.delay is None else f"Q ends at {outcome.end:.3f} V"
            raise CharacteriseError(f"{outcome.where}: reference {reference.key} fails ({found})")
        delays[reference.key] = outcome.delay
    for b in bisections:
        for end, must_pass in (("pass", True), ("fail", False)):
            outcome = outcomes[f"{b.key}_{end}"]
            if criterion.passes(outcome, b.value, delays[b.reference], vdd) != must_pass:
                offset = b.passing if must_pass else b.failing
                raise CharacteriseError(f"{outcome.where}: the bracket of {b.label} is wrong: its {'passing' if must_pass else 'failing'} "
                                        f"end {offset * 1e9:.4f} ns {'fails' if must_pass else 'passes'}")
    for k in range(1, steps + 1):
        report(f"round {k} of {steps}: {len(bisections)} bisections open, widest bracket {max(b.step() for b in bisections) * 1e12:.2f} ps")
        middles = {b.key: b.middle() for b in bisections}
        outcomes = simulate(k, [b.trial(middles[b.key], f"r{k}") for b in bisections])
        for b in bisections:
            if criterion.passes(outcomes[f"{b.key}_r{k}"], b.value, delays[b.reference], vdd):
                b.passing = middles[b.key]
            else:
                b.failing = middles[b.key]
    return {b.key: b.passing for b in bisections}, delays


# waveforms of a try

def _pulse(start_level, moments, vdd):
    """PWL points of a signal that starts at a level and moves by ramps [(50% moment, ramp, to level)]."""
    level = start_level
    points = [(0.0, level * vdd)]
    for moment, full, to in moments:
        points += [(moment - full / 2, level * vdd), (moment + full / 2, to * vdd)]
        level = to
    return points


def _clock_pulse(rise, width, full, high, vdd):
    """PWL points of a CLK pulse whose 50% crossings are width apart; a pulse shorter than its ramp peaks short of the rail."""
    first, second = (rise, rise + width)
    start, top = (0.0, 1.0) if high else (1.0, 0.0)
    if width >= full:
        middle = [(first - full / 2, start), (first + full / 2, top), (second - full / 2, top), (second + full / 2, start)]
    else:
        peak = start + (top - start) * (full + width) / (2 * full)
        middle = [(first - full / 2, start), ((first + second) / 2, peak), (second + full / 2, start)]
    return [(0.0, start * vdd)] + [(moment, level * vdd) for moment, level in middle]


def waveforms(trial, vdd, load):
    """CLK and D points of a try, the 50% moment of its measured CLK rise, and the end of its window, in s.

    A previous rising edge leaves Q at the opposite value first.
    """
    rc, rd = ramp(trial.clock), ramp(trial.data)
    settle = 1.5 * NANOSECOND + 60e-9 * load
    # the first edge, which sets Q to the opposite value, is sharp because only the state it leaves matters
    sharp = ramp(CONSTRAINT_INDEX[0])
    first = arcs.START + sharp / 2
    old, new = 1 - trial.value, trial.value
    if trial.kind == "low":
        # CLK stays high after the first edge while D moves, then falls for the pulse
        moved = first + sharp / 2 + settle + rd / 2
        edge = moved + rd / 2 + 4 * GAP + trial.reach + rc / 2
        clock = [(0.0, 0.0), (first - sharp / 2, 0.0), (first + sharp / 2, vdd)]
        clock += [(edge - trial.offset + moment, level) for moment, level in _clock_pulse(0.0, trial.offset, rc, False, vdd)[1:]]
        data = _pulse(old, [(moved, rd, new)], vdd)
        return clock, data, edge, edge + rc / 2 + settle
    fall = first + sharp + settle  # the first edge's CLK fall
    quiet = fall + sharp / 2 + GAP  # CLK is low from here on
    if trial.kind == "reference":
        moved = quiet + rd / 2
        edge = moved + rd / 2 + 4 * GAP + rc / 2
        data = _pulse(old, [(moved, rd, new)], vdd)
        end = edge + rc / 2 + settle
    elif trial.kind == "setup":
        edge = quiet + rd / 2 + trial.reach
        data = _pulse(old, [(edge - trial.offset, rd, new)], vdd)
        end = edge + rc / 2 + settle
    elif trial.kind == "hold":
        moved = quiet + rd / 2
        edge = moved + rd + GAP + trial.reach
        data = _pulse(old, [(moved, rd, new), (edge + trial.offset, rd, old)], vdd)
        end = edge + max(rc / 2, trial.reach + rd / 2) + settle
    elif trial.kind == "high":
        moved = quiet + rd / 2
        edge = moved + rd / 2 + 4 * GAP + rc / 2
        data = _pulse(old, [(moved, rd, new)], vdd)
        end = edge + max(trial.reach, 0.0) + rc / 2 + settle
    else:
        raise CharacteriseError(f"try {trial.key} is of no known kind ({trial.kind!r})")
    clock = _pulse(0, [(first, sharp, 1), (fall, sharp, 0)], vdd)
    if trial.kind == "high":
        clock += [(edge + moment, level) for moment, level in _clock_pulse(0.0, trial.offset, rc, True, vdd)[1:]]
    else:
        clock += [(edge - rc / 2, 0.0), (edge + rc / 2, vdd)]
    return clock, data, edge, end


# decks

def _pwl(points):
    moments = [moment for moment, _ in points]
    if any(b <= a for a, b in zip(moments, moments[1:])):
        raise CharacteriseError(f"PWL moments do not increase: {moments}")
    return arcs._pwl(points)


def bench(cell, corner, netlist, ports, title, saved):
    """The deck's lines up to .control: models, the cell, its supplies, CLK and D sources and Q's load.

    saved: the vectors that the deck measures, the only ones that ngspice keeps.
    """
    vdd = corner.vdd
    clock, data, output = pins(cell)
    lines = arcs.header(corner, title) + [f'.include "{netlist}"', f"xdut {' '.join(p.lower() for p in ports)} {cell.name}"]
    lines += ["vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {vdd:g}", f"vvpwr vpwr 0 {vdd:g}"]
    lines += [f"v{clock} {clock} 0 pwl(0 0 1 0)", f"v{data} {data} 0 pwl(0 0 1 0)"]
    # the load hangs on a source of its own, whose current gives the charge that the load takes
    lines += [f"vload_{output} {output} load_{output} 0", f"cload_{output} load_{output} 0 1f"]
    lines += [f".option {arcs.OPTIONS}", ".control", "set wr_singlescale", f"save {' '.join(saved)}"]
    return lines


def pins(cell):
    """The clock, data and output pins of a flip-flop, lower case."""
    if not cell.clocked_on or cell.next_state not in cell.inputs:
        raise CharacteriseError(f"{cell.name}: not a flip-flop whose next state is one data pin")
    data = [p for p in cell.inputs if p != cell.clocked_on]
    if len(data) != 1 or data[0] != cell.next_state or len(cell.outputs) != 1 or list(cell.outputs.values()) != [cell.state]:
        raise CharacteriseError(f"{cell.name}: the sequential characteriser takes one clock, one data pin and one output that is the state")
    return cell.clocked_on.lower(), data[0].lower(), next(iter(cell.outputs)).lower()


def round_deck(cell, corner, netlist, ports, tries, load, title):
    """One deck that runs every try of a round; each prints Q's end value, its crossing moment (-1 for none) and its delay."""
    vdd = corner.vdd
    clock, data, output = pins(cell)
    lines = bench(cell, corner, netlist, ports, title, [output])
    lines.append(f"alter cload_{output} = {load * 1e-12:.6e}")
    moments = {}
    for trial in tries:
        clock_points, data_points, edge, end = waveforms(trial, vdd, load)
        moments[trial.key] = edge
        full = ramp(min(trial.clock, trial.data))
        lines += [f"alter @v{clock}[pwl] = {_pwl(clock_points)}", f"alter @v{data}[pwl] = {_pwl(data_points)}"]
        lines.append(f"tran {full / 50:.4e} {end + 10e-12:.6e} 0 {(end - edge + ramp(trial.clock)) / arcs.MAX_STEP_SHARE:.4e}")
        sense = "rise" if trial.value else "fall"
        # a crossing that never comes leaves the value set before the measurement
        lines += ["let cross = -1", f"meas tran cross when v({output})={vdd / 2:g} {sense}=1 td={edge - ramp(trial.clock) / 2:.6e}",
                  f"let delay = cross - {edge:.9e}", f"meas tran end find v({output}) at={end:.6e}",
                  f'echo "RUN {trial.key} end=$&end cross=$&cross delay=$&delay"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), moments


def outcomes_of(results, moments):
    """Outcomes of a round's tries from its parsed log."""
    found = {}
    for key in moments:
        values, where = results[key]
        found[key] = Outcome(values["end"], None if values["cross"] < 0 else values["delay"], where)
    return found


ROUND_MEASURES = {"RUN": ("end", "cross", "delay"), "LEAK": ()}


# the main deck: CLK to Q, pin energies and leakage

LEVELS = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]  # (CLK, D, Q) of each leakage state


def states(cell):
    """The leakage states, {pin: level} with the cell's own pin names."""
    names = [cell.clocked_on, cell.next_state, next(iter(cell.outputs))]
    return [dict(zip(names, levels)) for levels in LEVELS]


class Timeline:
    """Edges of CLK and D laid out in turn, with windows that measure what an edge draws."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.moment = arcs.START
        self.levels = {"clk": 0, "d": 0}
        self.points = {"clk": [(0.0, 0.0)], "d": [(0.0, 0.0)]}
        self.windows = []  # (name, pin, start, end, state after)

    def edge(self, pin, full, span, window=None, state=None):
        """Move a pin by a ramp at the cursor, then let span pass."""
        start, level = self.moment, 1 - self.levels[pin]
        self.points[pin] += [(start, self.levels[pin] * self.vdd), (start + full, level * self.vdd)]
        self.levels[pin] = level
        if window:
            self.windows.append((window, pin, start, start + span, state))
        self.moment += span

    def wait(self, span):
        self.moment += span


def clock_to_q_timeline(vdd, slew, span):
    """A first edge sets Q to 0; D rises; the measured CLK rise sets Q to 1; CLK falls, D falls; the next CLK rise sets Q to 0."""
    full = ramp(slew)
    line = Timeline(vdd)
    line.edge("clk", full, span)
    line.edge("clk", full, span)
    line.edge("d", full, span)
    line.edge("clk", full, span, "r", (1, 1, 1))
    line.edge("clk", full, span)
    line.edge("d", full, span)
    line.edge("clk", full, span, "f", (1, 0, 0))
    return line


def pin_timeline(vdd, slew, span):
    """CLK edges with D equal to Q, and D edges with CLK held low and held high, for Q at 0 and at 1."""
    full = ramp(slew)
    line = Timeline(vdd)
    line.edge("clk", full, span)  # Q to 0
    line.edge("clk", full, span)
    line.edge("clk", full, span, "clk_rise_q0", (1, 0, 0))
    line.edge("d", full, span, "d_rise_clk1", (1, 1, 0))
    line.edge("d", full, span, "d_fall_clk1", (1, 0, 0))
    line.edge("clk", full, span, "clk_fall_q0", (0, 0, 0))
    line.edge("d", full, span, "d_rise_clk0", (0, 1, 0))
    line.edge("clk", full, span)  # Q to 1
    line.edge("clk", full, span, "clk_fall_q1", (0, 1, 1))
    line.edge("clk", full, span, "clk_rise_q1", (1, 1, 1))
    line.edge("clk", full, span)
    line.edge("d", full, span, "d_fall_clk0", (0, 0, 1))
    return line


def leakage_timeline(vdd):
    """Every state of (CLK, D, Q) in turn, each reached by a clock edge that loads Q and held quiet at its end.

    Returns the timeline and [(state index, start, end)] of the averaged stretches.
    """
    full, span = ramp(CONSTRAINT_INDEX[0]), 2 * NANOSECOND
    line = Timeline(vdd)
    stretches = []
    for k, (clock, data, output) in enumerate(LEVELS):
        if line.levels["clk"]:
            line.edge("clk", full, span)
        if line.levels["d"] != output:
            line.edge("d", full, span)
        line.edge("clk", full, span)
        if not clock:
            line.edge("clk", full, span)
        if line.levels["d"] != data:
            line.edge("d", full, span)
        line.wait(QUIET_SETTLE)
        stretches.append((k, line.moment, line.moment + QUIET_AVERAGE))
        line.wait(QUIET_AVERAGE)
    return line, stretches


def main_deck(cell, corner, netlist, ports, grid):
    """One deck: CLK to Q at every grid point and both edges, the pins' energies on each transition, and leakage."""
    vdd = corner.vdd
    clock, data, output = pins(cell)
    index_1, index_2 = grid
    half, low, high = (arcs.THRESHOLD[k] * vdd for k in ("delay", "low", "high"))
    saved = [output] + [f"{source}#branch" for source in ("vvpwr", "vvpb", f"v{clock}", f"v{data}", f"vload_{output}")]
    lines = bench(cell, corner, netlist, ports, f"sequential characterisation of {cell.name} at {corner.name}", saved)
    names = {"clk": clock, "d": data}
    plan = {}

    def transient(line, end, largest_step):
        lines.extend(f"alter @v{names[pin]}[pwl] = {_pwl(points)}" for pin, points in line.points.items())
        lines.append(f"tran {ramp(index_1[0]) / 50:.4e} {end + 10e-12:.6e} 0 {largest_step:.4e}")

    def charges(name, start, end, pin):
        found = {f"qp_{name}": "i(vvpwr)", f"qb_{name}": "i(vvpb)", f"qs_{name}": f"i(v{names[pin]})", f"ql_{name}": f"i(vload_{output})"}
        lines.extend(f"meas tran {key} integ {current} from={start:.6e} to={end:.6e}" for key, current in found.items())
        lines.append(f"meas tran v_{name} find v({output}) at={end:.6e}")
        return list(found) + [f"v_{name}"]

    # CLK to Q at every grid point
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            full, span = arcs.window(slew, load, cell.settle_ns)
            line = clock_to_q_timeline(vdd, slew, span)
            lines.append(f"alter cload_{output} = {load * 1e-12:.6e}")
            transient(line, line.moment, span / arcs.MAX_STEP_SHARE)
            measured = []
            for name, _, start, end, _ in line.windows:
                sense = "rise" if name == "r" else "fall"
                first, second = (low, high) if name == "r" else (high, low)
                lines += [f"meas tran t_{name} when v({output})={half:g} {sense}=1 td={start:.6e}",
                          f"meas tran s_{name} trig v({output}) val={first:g} {sense}=1 td={start:.6e} targ v({output}) val={second:g} {sense}=1 td={start:.6e}"]
                measured += [f"t_{name}", f"s_{name}"] + charges(name, start, end, "clk")
            key = f"q{i}_{j}"
            plan[key] = (line, span, measured)
            lines += [f'echo "RUN {key} {" ".join(f"{m}=$&{m}" for m in measured)}"', "destroy all"]

    # pin energies on each transition, with the least load on Q
    for i, slew in enumerate(index_1):
        full, span = arcs.window(slew, index_2[0], cell.settle_ns)
        line = pin_timeline(vdd, slew, span)
        lines.append(f"alter cload_{output} = {index_2[0] * 1e-12:.6e}")
        transient(line, line.moment, span / arcs.MAX_STEP_SHARE)
        measured = []
        for name, pin, start, end, _ in line.windows:
            measured += charges(name, start, end, pin)
        key = f"p{i}"
        plan[key] = (line, span, measured)
        lines += [f'echo "RUN {key} {" ".join(f"{m}=$&{m}" for m in measured)}"', "destroy all"]

    # leakage of every state
    line, stretches = leakage_timeline(vdd)
    transient(line, line.moment, QUIET_STEP)
    for k, start, end in stretches:
        clock_level, data_level, _ = LEVELS[k]
        lines += [f"meas tran ip_{k} avg i(vvpwr) from={start:.6e} to={end:.6e}", f"meas tran ib_{k} avg i(vvpb) from={start:.6e} to={end:.6e}",
                  f"meas tran ic_{k} avg i(v{clock}) from={start:.6e} to={end:.6e}", f"meas tran id_{k} avg i(v{data}) from={start:.6e} to={end:.6e}",
                  f"meas tran vq_{k} find v({output}) at={end:.6e}"]
        # leakage is the power that every source delivers, inputs included
        lines += [f"let leak_{k} = -((ip_{k} + ib_{k}) * {vdd:g} + ic_{k} * {clock_level * vdd:g} + id_{k} * {data_level * vdd:g})",
                  f'echo "LEAK {k} leak=$&leak_{k} q=$&vq_{k}"']
    lines += ["destroy all", "quit", ".endc", ".end", ""]
    return "\n".join(lines), plan


# turn the main deck into figures

def _settled(values, name, wanted, vdd, where, what):
    if abs(values[f"v_{name}"] - wanted * vdd) > arcs.SETTLE * vdd:
        raise CharacteriseError(f"{where}: Q is {values[f'v_{name}']:.3f} V at the end of {what}, not within "
                                f"{100 * arcs.SETTLE:g}% of {wanted * vdd:g} V")


def main_figures(cell, corner, grid, plan, results, leaks):
    """CLK to Q tables, pin energies, pin capacitances and leakage from the main deck's results."""
    vdd = corner.vdd
    index_1, index_2 = grid
    leakage = {}
    for k, state in enumerate(states(cell)):
        values, where = leaks[str(k)]
        if abs(values["q"] - LEVELS[k][2] * vdd) > arcs.SETTLE * vdd:
            raise CharacteriseError(f"{where}: Q is {values['q']:.3f} V in leakage state {logic.when(state)}")
        leakage[k] = (state, values["leak"])
    by_state = {levels: leakage[k][1] for k, levels in enumerate(LEVELS)}

    def energy(values, name, span, state, output_rises):
        supplied = -(values[f"qp_{name}"] + values[f"qb_{name}"]) * vdd - by_state[state] * span
        if output_rises:
            supplied -= values[f"ql_{name}"] * vdd
        return supplied * 1e12

    keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    table = {key: [[None] * len(index_2) for _ in index_1] for key in keys}
    for i in range(len(index_1)):
        for j in range(len(index_2)):
            key = f"q{i}_{j}"
            line, span, _ = plan[key]
            values, where = results[key]
            for name, _, start, end, state in line.windows:
                rises = name == "r"
                _settled(values, name, int(rises), vdd, where, f"CLK to Q run {key}")
                edge = "rise" if rises else "fall"
                table[f"cell_{edge}"][i][j] = (values[f"t_{name}"] - start - ramp(index_1[i]) / 2) * 1e9
                table[f"{edge}_transition"][i][j] = values[f"s_{name}"] * 1e9
                table[f"{edge}_power"][i][j] = energy(values, name, end - start, state, rises)

    clock_power = {"rise": [], "fall": []}
    data_power = {level: {"rise": [], "fall": []} for level in (0, 1)}
    reference, _ = liberty.reference_point(index_1, index_2)
    pin_names = {"clk": cell.clocked_on, "d": cell.next_state}
    charge = {name: {"rise": [], "fall": []} for name in pin_names.values()}
    for i in range(len(index_1)):
        key = f"p{i}"
        line, span, _ = plan[key]
        values, where = results[key]
        found = {}
        for name, pin, start, end, state in line.windows:
            _settled(values, name, state[2], vdd, where, f"window {name} of pin run {key}")
            found[name] = energy(values, name, end - start, state, False)
            if i == reference:
                edge = "rise" if "rise" in name else "fall"
                charge[pin_names[pin]][edge].append(abs(values[f"qs_{name}"]) / vdd * 1e12)
        for edge in ("rise", "fall"):
            clock_power[edge].append(max(found[f"clk_{edge}_q0"], found[f"clk_{edge}_q1"]))
            for level in (0, 1):
                data_power[level][edge].append(found[f"d_{edge}_clk{level}"])
    capacitance = {pin: (max(c["rise"]), max(c["fall"])) for pin, c in charge.items()}
    level = data_level(data_power)
    return {"clock_to_q": table, "clock_power": clock_power, "data_power": data_power[level], "data_level": level,
            "data_power_by_level": data_power, "capacitance": capacitance, "leakage": leakage}


def data_level(by_level):
    """The CLK level at which D's edges draw the more energy, rise and fall together over every transition.

    The data pin's Liberty entry states that level's energy alone, with no condition, because both edges
    must come from one state and the other level's sum is near zero.
    """
    totals = {level: sum(power["rise"]) + sum(power["fall"]) for level, power in by_level.items()}
    return max(sorted(totals), key=lambda level: totals[level])


def constraint_figures(found, index=CONSTRAINT_INDEX):
    """Setup and hold tables [CLK transition][D transition] and pulse widths [CLK transition] in ns, from the bisections."""
    figures = {"setup": {}, "hold": {}, "pulse": {}}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            figures[kind][edge] = [[found[f"{kind}_{edge}_c{i}_d{j}"] * 1e9 for j in range(len(index))] for i in range(len(index))]
    for kind in ("high", "low"):
        figures["pulse"][kind] = [worst(found[f"{kind}_q{value}_c{i}"] for value in (1, 0)) * 1e9 for i in range(len(index))]
    return figures


# run

def constraint_load(grid):
    """The Q load of every constraint try: the grid's load at the reference point."""
    return grid[1][liberty.reference_point(*grid)[1]]


def read_round(log, moments):
    """Outcomes of a round's tries from its log; stops on a missing log or a cut, garbled or missing line."""
    results, _ = arcs.parse(log, list(moments), [], ROUND_MEASURES)
    return outcomes_of(results, moments)


def read_main(log, plan):
    """Results and leakage of the main deck's log, with every measurement of each run present."""
    results, leaks = arcs.parse(log, list(plan), [str(k) for k in range(len(LEVELS))], {"RUN": (), "LEAK": ("leak", "q")})
    for key, (_, _, measured) in plan.items():
        missing = [m for m in measured if m not in results[key][0]]
        if missing:
            raise CharacteriseError(f"{results[key][1]}: measurement {missing[0]} of {key} is missing")
    return results, leaks


def prepare(cell, netlist, folder, ports):
    """The netlist's full path, its port order and the run folder, checked and made ready."""
    pins(cell)
    return arcs.run_folder(cell, netlist, folder, ports)


def run_main(cell, corner, netlist, folder, pool, ports, grid):
    """CLK to Q tables, pin energies, pin capacitances and leakage from one ngspice process."""
    netlist, ports, folder = prepare(cell, netlist, folder, ports)
    text, plan = main_deck(cell, corner, netlist, ports, grid)
    results, leaks = read_main(arcs.run_deck(folder, "main", text, pool), plan)
    return main_figures(cell, corner, grid, plan, results, leaks)


def run_constraints(cell, corner, netlist, folder, pool, ports, load, references, bisections, steps=STEPS, report=print):
    """The least passing offset of every bisection and the reference delays, one ngspice process a round."""
    netlist, ports, folder = prepare(cell, netlist, folder, ports)

    def simulate(k, tries):
        text, moments = round_deck(cell, corner, netlist, ports, tries, load, f"round {k} of the constraints of {cell.name} at {corner.name}")
        return read_round(arcs.run_deck(folder, f"round{k:02d}", text, pool), moments)

    return search(references, bisections, simulate, corner.vdd, steps, report=report)


def characterise_sequential(cell, corner, netlist, folder, pool=None, ports=None, steps=STEPS, report=print):
    """Liberty figures of a flip-flop at one corner.

    The main deck and the chain of bisection rounds run side by side where the pool has two workers or more.
    """
    began = time.time()
    netlist, ports, folder = prepare(cell, netlist, folder, ports)
    grid = arcs.kit_grid(cell.kit, corner)
    load = constraint_load(grid)
    where = f"{cell.name} at {corner.name}"

    def main():
        figures = run_main(cell, corner, netlist, folder, pool, ports, grid)
        report(f"{where}: CLK to Q, pin energies and leakage done after {time.time() - began:.1f} s")
        return figures

    def constraints():
        references, bisections = brackets()
        found, delays = run_constraints(cell, corner, netlist, folder, pool, ports, load, references, bisections, steps,
                                        report=lambda text: report(f"{where}: {text} ({time.time() - began:.1f} s)"))
        figures = constraint_figures(found)
        figures["reference_delays"] = {key: delay * 1e9 for key, delay in delays.items()}
        figures["steps"] = {b.key: b.step() * 1e9 for b in bisections}
        return figures

    figures = _side_by_side(main, constraints, pool is not None and pool.count >= 2)
    report(f"{where}: characterised in {time.time() - began:.1f} s")
    return {**figures[0], **figures[1], "grid": grid, "constraint_grid": list(CONSTRAINT_INDEX), "load": load}


def _side_by_side(first, second, together):
    """Both results; the first runs on a thread of its own where together is set."""
    if not together:
        return first(), second()
    found = {}

    def work():
        try:
            found["value"] = first()
        except BaseException as error:
            found["error"] = error

    thread = threading.Thread(target=work, daemon=True)
    thread.start()
    try:
        other = second()
    finally:
        thread.join()
    if "error" in found:
        raise found["error"]
    return found["value"], other


# Verilog

def specify(figures):
    """CLK to Q rise and fall at the reference point, and setup and hold at the middle constraint point, in ns."""
    table = figures["clock_to_q"]
    i, j = liberty.reference_point(*figures["grid"])
    middle = len(figures["constraint_grid"]) // 2
    setup = worst(figures["setup"][edge][middle][middle] for edge in ("rise", "fall"))
    hold = worst(figures["hold"][edge][middle][middle] for edge in ("rise", "fall"))
    return table["cell_rise"][i][j], table["cell_fall"][i][j], setup, hold


def verilog(cell, figures=None):
    """A behavioural model of the flip-flop; figures of the typical corner give its specify block."""
    pins(cell)
    clock, data, output = cell.clocked_on, cell.next_state, next(iter(cell.outputs))
    lines = [views.header(cell, "//"), "`timescale 1ns / 1ps", "`celldefine", f"module {cell.name} ({output}, {clock}, {data});"]
    lines += [f"  output {output};", f"  input {clock};", f"  input {data};", f"  reg {output};"]
    lines += ["`ifdef USE_POWER_PINS", "  supply1 VPWR;", "  supply0 VGND;", "  supply1 VPB;", "  supply0 VNB;", "`endif"]
    lines.append(f"  always @(posedge {clock}) {output} <= {data};")
    if figures:
        rise, fall, setup, hold = specify(figures)
        lines += ["  specify", f"    (posedge {clock} => ({output} +: {data})) = ({rise:.4f}, {fall:.4f});"]
        if setup >= 0 and hold >= 0:
            lines += [f"    $setup({data}, posedge {clock}, {setup:.4f});", f"    $hold(posedge {clock}, {data}, {hold:.4f});"]
        else:
            # $setup and $hold take no negative limit, and $setuphold does
            lines.append(f"    $setuphold(posedge {clock}, {data}, {setup:.4f}, {hold:.4f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
