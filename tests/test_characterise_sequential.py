"""Flip-flop characterisation"""

import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

import pytest

from unripple import cell as cells
from unripple import config
from unripple.characterise import arcs
from unripple.characterise import liberty
from unripple.characterise import netlist as netlists
from unripple.characterise import sequential as sq
from unripple.layout import views

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sequential"
TT = next(c for c in config.corners(ROOT) if c.name == "tt")
NAME = "unripple_dff_1"
SCHEMATIC_PORTS = ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"]  # the order that the hand decks write


# a simulator made of a function of the offset

def reference(value=1):
    return sq.Try("ref", "reference", value, 0.5, 0.5, 0.0, 0.0)


def bisection(value=1, passing=1e-9, failing=-1e-9):
    return sq.Bisection("setup_rise_c1_d1", "setup", value, 0.5, 0.5, passing, failing, "ref")


def fake(edge, below=None, delay=3e-10):
    """Offsets from edge up give Q the new value on time; below it, below(trial) gives the outcome (by default Q keeps its old value)."""
    rounds = []

    def simulate(k, tries):
        rounds.append(len(tries))
        found = {}
        for trial in tries:
            if trial.kind == "reference" or trial.offset >= edge:
                found[trial.key] = sq.Outcome(trial.value * TT.vdd, delay, f"fake:{k}")
            elif below:
                found[trial.key] = below(trial)
            else:
                found[trial.key] = sq.Outcome((1 - trial.value) * TT.vdd, None, f"fake:{k}")
        return found

    simulate.rounds = rounds
    return simulate


def quiet(text):
    print(text)


def step_of(passing=1e-9, failing=-1e-9, steps=sq.STEPS):
    return (passing - failing) / 2 ** steps


@pytest.mark.parametrize("edge", [-0.7e-9, -3.1e-11, 0.0, 1.234e-10, 0.9e-9])
@pytest.mark.parametrize("value", [1, 0])
def test_bisection_finds_the_edge_within_one_step(edge, value):
    simulate = fake(edge)
    found, delays = sq.search([reference(value)], [bisection(value)], simulate, TT.vdd, report=quiet)
    step = step_of()
    print(f"edge {edge * 1e12:.3f} ps, found {found['setup_rise_c1_d1'] * 1e12:.3f} ps, step {step * 1e12:.3f} ps, rounds {simulate.rounds}")
    assert edge <= found["setup_rise_c1_d1"] < edge + step
    # one process for the bracket and the references, then one a step
    assert simulate.rounds == [3] + [1] * sq.STEPS
    assert delays == {"ref": 3e-10}


@pytest.mark.parametrize("shift,inside", [(-1e-15, True), (1e-15, False)], ids=["edge-just-inside", "edge-just-outside"])
def test_a_grid_offset_one_step_inside_the_edge_passes_and_one_outside_fails(shift, inside):
    # the offset 700 steps above the failing end is a point of the bisection's grid
    grid_point = -1e-9 + 700 * step_of()
    found, _ = sq.search([reference()], [bisection()], fake(grid_point + shift), TT.vdd, report=quiet)
    wanted = grid_point if inside else grid_point + step_of()
    print(f"edge {(grid_point + shift) * 1e12:.6f} ps: found {found['setup_rise_c1_d1'] * 1e12:.6f} ps, wanted {wanted * 1e12:.6f} ps")
    assert found["setup_rise_c1_d1"] == pytest.approx(wanted, abs=1e-18)
    # and the search's criterion takes one step inside as a pass, one step outside as a fail
    simulate = fake(grid_point + shift)
    outcomes = simulate(1, [bisection().trial(found["setup_rise_c1_d1"], "inside"), bisection().trial(found["setup_rise_c1_d1"] - step_of(), "outside")])
    assert sq.CRITERION.passes(outcomes["setup_rise_c1_d1_inside"], 1, 3e-10, TT.vdd)
    assert not sq.CRITERION.passes(outcomes["setup_rise_c1_d1_outside"], 1, 3e-10, TT.vdd)


@pytest.mark.parametrize("factor,passes", [(1.0999, True), (1.1001, False)])
def test_criterion_takes_a_delay_up_to_ten_percent_over_the_reference(factor, passes):
    outcome = sq.Outcome(TT.vdd, factor * 3e-10, "case")
    assert sq.CRITERION.passes(outcome, 1, 3e-10, TT.vdd) is passes


@pytest.mark.parametrize("away,passes", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("value", [1, 0])
def test_criterion_takes_q_within_ten_percent_of_its_rail(away, passes, value):
    end = value * TT.vdd + (-1 if value else 1) * away * TT.vdd
    assert sq.CRITERION.passes(sq.Outcome(end, 3e-10, "case"), value, 3e-10, TT.vdd) is passes


@pytest.mark.parametrize("end,why", [("passing", "passing end 2.0000 ns fails"), ("failing", "failing end -1.0000 ns passes")])
def test_a_bracket_whose_ends_do_not_hold_stops_naming_the_point(end, why):
    edge = 3e-9 if end == "passing" else -2e-9
    simulate = fake(edge)
    with pytest.raises(arcs.CharacteriseError, match="setup of D rising at CLK transition 0.5 ns and D transition 0.5 ns") as caught:
        sq.search([reference()], [bisection(passing=2e-9)], simulate, TT.vdd, report=quiet)
    print(caught.value)
    assert why in str(caught.value) and str(caught.value).startswith("fake:0:")
    assert simulate.rounds == [3]


@pytest.mark.parametrize("outcome", [
    lambda trial: sq.Outcome((1 - trial.value) * TT.vdd, None, "kept"),
    lambda trial: sq.Outcome(0.5 * TT.vdd, 3.1e-10, "not settled"),
    lambda trial: sq.Outcome(trial.value * TT.vdd, 3.5e-10, "late"),
    lambda trial: sq.Outcome(trial.value * TT.vdd, None, "no crossing"),
], ids=["q-keeps-its-old-value", "q-does-not-settle", "q-is-late", "q-has-no-crossing"])
def test_a_failing_offset_is_an_outcome_not_an_error(outcome):
    edge = 0.2e-9
    found, _ = sq.search([reference()], [bisection()], fake(edge, outcome), TT.vdd, report=quiet)
    assert edge <= found["setup_rise_c1_d1"] < edge + step_of()


def test_a_reference_that_fails_stops():
    def simulate(k, tries):
        return {t.key: sq.Outcome(0.0, None, "round00.out:7") if t.kind == "reference" else sq.Outcome(TT.vdd, 3e-10, "x") for t in tries}
    with pytest.raises(arcs.CharacteriseError, match=r"round00.out:7: reference ref fails \(no crossing\)"):
        sq.search([reference()], [bisection()], simulate, TT.vdd, report=quiet)


MOMENTS = {"setup_rise_c1_d1_r3": 6.0e-9, "hold_fall_c1_d1_r3": 6.0e-9}


def test_a_round_log_reads_into_outcomes():
    found = sq.read_round(CASES / "round_good.out", MOMENTS)
    assert found["setup_rise_c1_d1_r3"].delay == pytest.approx(2.97312e-10, rel=1e-9)
    assert found["setup_rise_c1_d1_r3"].where.endswith("round_good.out:5")
    # a crossing that never came is no delay, which the criterion fails
    assert found["hold_fall_c1_d1_r3"].delay is None
    assert not sq.CRITERION.passes(found["hold_fall_c1_d1_r3"], 0, 3e-10, TT.vdd)


@pytest.mark.parametrize("case,cause", [
    ("round_cut.out", r"round_cut.out:5: measurement delay of setup_rise_c1_d1_r3 is missing"),
    ("round_garbled.out", r"round_garbled.out:7: measurement cross of hold_fall_c1_d1_r3 is missing or garbled"),
    ("round_short.out", r"round_short.out: run hold_fall_c1_d1_r3 reported nothing"),
    ("round_absent.out", r"round_absent.out: ngspice log is missing"),
])
def test_a_cut_garbled_short_or_missing_round_log_stops(case, cause):
    with pytest.raises(arcs.CharacteriseError, match=cause):
        sq.read_round(CASES / case, MOMENTS)


def test_a_main_log_without_a_measurement_stops():
    plan = {"q0_0": (None, None, ["t_r", "s_r", "v_r", "t_f", "s_f", "v_f"])}
    with pytest.raises(arcs.CharacteriseError, match=r"main_cut.out:4: measurement v_f of q0_0 is missing"):
        sq.read_main(CASES / "main_cut.out", plan)


def test_an_ngspice_error_stops(tmp_path):
    deck = "* a deck that cannot run\n.include /nonexistent/models.spice\n.control\nquit\n.endc\n.end\n"
    with pytest.raises(arcs.CharacteriseError, match=r"bad.sp: ngspice exited with 1; .*bad.out:\d+: Error: Could not find include file"):
        arcs.run_deck(tmp_path, "bad", deck, None)


# the worst of several values

@pytest.mark.parametrize("values", [[0.1, 0.25], [0.25, 0.1], [-0.3, 0.25], [0.25, -0.3]])
def test_worst_takes_the_largest_in_either_order(values):
    assert sq.worst(values) == 0.25
    assert sq.worst([-v for v in values]) == -min(values)


def test_worst_of_nothing_stops():
    with pytest.raises(arcs.CharacteriseError, match="no constraint value"):
        sq.worst([])


@pytest.mark.parametrize("order", [(0.11e-9, 0.13e-9), (0.13e-9, 0.11e-9)])
def test_pulse_width_takes_the_larger_of_both_q_values(order):
    found = {f"{kind}_{edge}_c{i}_d{j}": 0.0 for kind in ("setup", "hold") for edge in ("rise", "fall") for i in range(3) for j in range(3)}
    for kind in ("high", "low"):
        for i in range(3):
            found[f"{kind}_q1_c{i}"], found[f"{kind}_q0_c{i}"] = order
    figures = sq.constraint_figures(found)
    assert figures["pulse"] == {"high": [pytest.approx(0.13, rel=1e-12)] * 3, "low": [pytest.approx(0.13, rel=1e-12)] * 3}


@pytest.mark.parametrize("order", [(0.08, 0.12), (0.12, 0.08)])
def test_specify_takes_the_larger_setup_and_hold_at_the_middle_point(order):
    figures = synthetic()
    figures["setup"]["rise"][1][1], figures["setup"]["fall"][1][1] = order
    figures["hold"]["rise"][1][1], figures["hold"]["fall"][1][1] = (-order[0], -order[1] + 0.2)
    rise, fall, setup, hold = sq.specify(figures)
    assert setup == 0.12
    assert hold == max(-order[0], -order[1] + 0.2)
    assert (rise, fall) == (figures["clock_to_q"]["cell_rise"][2][3], figures["clock_to_q"]["cell_fall"][2][3])


@pytest.mark.parametrize("totals,level", [((0.007, 0.0001), 0), ((0.0001, 0.007), 1), ((-0.002, -0.001), 1)])
def test_data_pin_energy_comes_from_the_clock_level_that_draws_more(totals, level):
    by_level = {k: {"rise": [total] * 7, "fall": [-total / 2] * 7} for k, total in enumerate(totals)}
    print({k: sum(v["rise"]) + sum(v["fall"]) for k, v in by_level.items()})
    assert sq.data_level(by_level) == level


# against decks written by hand, on the schematic at tt

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("schematic") / f"{NAME}.spice"
    path.write_text(views.spice(cells.load(NAME)))
    print(path.read_text())
    return path


def hand_deck(case, netlist, folder):
    """A deck of tests/cases/sequential with the kit and the netlist filled in, and the ports it writes checked."""
    ports = netlists.read(netlist, NAME).ports
    assert ports == SCHEMATIC_PORTS, f"the hand decks write the ports as {SCHEMATIC_PORTS}, the netlist has {ports}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(arcs.SPICEINIT)
    text = (CASES / case).read_text().replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(netlist))
    (folder / case).write_text(text)
    return folder / case


def ngspice(path):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    print(done.stdout[-3000:])
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout


def test_slow_setup_and_hold_match_a_bisection_by_hand(schematic, tmp_path):
    # slow: about 15 s, with three ngspice processes at once
    references, bisections = sq.brackets()
    chosen = [b for b in bisections if b.key in ("setup_fall_c1_d1", "hold_rise_c1_d1")]
    kept = [r for r in references if r.key in {b.reference for b in chosen}]
    assert [b.key for b in chosen] == ["setup_fall_c1_d1", "hold_rise_c1_d1"] and len(kept) == 1
    for b in chosen:
        # the hand decks bisect the same bracket, so both searches visit the same offsets
        assert (b.passing, b.failing) == (pytest.approx(1.3333333e-9, rel=1e-7), pytest.approx(-1.3333333e-9, rel=1e-7))
        assert (b.clock, b.data, b.value) == (0.5, 0.5, 0)
    step = chosen[0].step() / 2 ** sq.STEPS
    grid = arcs.kit_grid(cells.load(NAME).kit, TT)
    assert sq.constraint_load(grid) == pytest.approx(0.00900162, rel=1e-6)
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        hands = {kind: pool.submit(ngspice, hand_deck(f"{kind}_by_hand.sp", schematic, tmp_path / kind)) for kind in ("setup", "hold")}
        found, _ = sq.run_constraints(cells.load(NAME), TT, schematic, tmp_path / "characteriser", None, None, sq.constraint_load(grid),
                                      kept, chosen)
        outputs = {kind: future.result() for kind, future in hands.items()}
    for kind, key in (("setup", "setup_fall_c1_d1"), ("hold", "hold_rise_c1_d1")):
        tries = re.findall(r"^TRY (\d+) \w+=(\S+) .* passes=(\d)$", outputs[kind], re.M)
        assert len(tries) == sq.STEPS + 2 and tries[0][2] == "1" and tries[1][2] == "0"
        hand = float(re.search(rf"^HAND {kind}=(\S+) ", outputs[kind], re.M)[1]) * 1e-9
        print(f"{kind}: characteriser {found[key] * 1e12:.3f} ps, by hand {hand * 1e12:.3f} ps, step {step * 1e12:.3f} ps")
        # the hand deck prints its offset in six digits, which adds up to 0.001 ps
        assert abs(found[key] - hand) <= step + 1e-15


def test_clock_to_q_matches_a_deck_by_hand(schematic, tmp_path):
    cell = cells.load(NAME)
    index_1, index_2 = arcs.kit_grid(cell.kit, TT)
    # the grid's first three transitions and four loads hold the reference point and keep the run short
    grid = (index_1[:3], index_2[:4])
    i, j = liberty.reference_point(*grid)
    assert (grid[0][i], grid[1][j]) == (pytest.approx(0.0531329, rel=1e-6), pytest.approx(0.00900162, rel=1e-6))
    figures = sq.run_main(cell, TT, schematic, tmp_path / "characteriser", None, None, grid)
    out = ngspice(hand_deck("clock_to_q_by_hand.sp", schematic, tmp_path / "hand"))
    rise_delay, rise_slew, fall_delay, fall_slew = (float(v) * 1e9 for v in re.search(r"^HAND (.*)$", out, re.M)[1].split())
    table = figures["clock_to_q"]
    for key, hand in (("cell_rise", rise_delay), ("rise_transition", rise_slew), ("cell_fall", fall_delay), ("fall_transition", fall_slew)):
        print(f"{key}: characteriser {table[key][i][j]:.5f} ns, by hand {hand:.5f} ns")
        assert table[key][i][j] == pytest.approx(hand, rel=0.02)


# Liberty and Verilog

def synthetic():
    """Figures of the shape that characterise_sequential returns, with every entry telling its place."""
    grid = arcs.kit_grid("sky130_fd_sc_hd__dfxtp_1", TT)
    seven = lambda base: [[base + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]
    three = lambda base: [[base + 0.01 * i + 0.001 * j for j in range(3)] for i in range(3)]
    states = {k: (state, 1e-9 * (1 + k)) for k, state in enumerate(sq.states(cells.load(NAME)))}
    return {
        "clock_to_q": {"cell_rise": seven(0.2), "rise_transition": seven(0.05), "cell_fall": seven(0.3), "fall_transition": seven(0.04),
                       "rise_power": seven(0.02), "fall_power": seven(0.018)},
        "setup": {"rise": three(0.1), "fall": three(0.11)}, "hold": {"rise": three(-0.05), "fall": three(0.02)},
        "pulse": {"high": [0.11, 0.21, 0.3], "low": [0.07, 0.25, 0.41]},
        "clock_power": {"rise": [0.008 + 0.0001 * i for i in range(7)], "fall": [0.012 + 0.0001 * i for i in range(7)]},
        "data_power": {"rise": [-0.0015] * 7, "fall": [0.0088] * 7}, "data_level": 0,
        "capacitance": {"CLK": (0.00137, 0.00138), "D": (0.0031, 0.0032)},
        "leakage": states, "grid": grid, "constraint_grid": list(sq.CONSTRAINT_INDEX), "load": grid[1][3],
    }


@pytest.fixture
def library(tmp_path):
    """The committed tt library with the flip-flop's block and templates added."""
    cell = cells.load(NAME)
    figures = synthetic()
    head, blocks = liberty.read(ROOT / "lib/unripple__tt_025C_1v80.lib")
    assert head == liberty.header(TT)
    block = liberty.sequential_cell_block(cell, 21.27, figures["grid"], figures["constraint_grid"], figures, TT.vdd)
    text = head + liberty.sequential_templates() + "".join(blocks[name] for name in sorted(blocks)) + block + "}\n"
    path = tmp_path / "with_dff.lib"
    path.write_text(text)
    return path, block


def test_block_reads_back_with_its_groups(library):
    path, block = library
    _, blocks = liberty.read(path)
    assert blocks[NAME] == block
    for group in ('ff ("IQ","IQ_N") {', 'clocked_on : "CLK";', 'next_state : "D";', 'clock : "true";', 'timing_type : "rising_edge";',
                  'timing_type : "setup_rising";', 'timing_type : "hold_rising";', 'timing_type : "min_pulse_width";',
                  'when : "CLK&D&!Q";', 'function : "IQ";'):
        assert group in block, group
    assert block.count("internal_power () {") == 3
    # rows go with the CLK transition and columns with D's
    setup = re.search(r'timing_type : "setup_rising";\s*rise_constraint \("constraint_3x3"\) \{.*?values\((.*?)\);', block, re.S)[1]
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', setup)]
    assert rows[2][0] == pytest.approx(0.12, abs=1e-7) and rows[0][2] == pytest.approx(0.102, abs=1e-7)
    assert block.count("leakage_power () {") == 8


def test_opensta_reads_the_library_without_warnings(library, tmp_path):
    path, _ = library
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */{NAME}]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "cells 1" in done.stdout
    assert not re.search(r"warning|error", done.stdout + done.stderr, re.I)


def test_yosys_maps_a_register_onto_the_flip_flop(library, tmp_path):
    path, _ = library
    (tmp_path / "reg.v").write_text("module reg1 (input clk, input d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n")
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog reg.v; synth -top reg1; dfflibmap -liberty {path}; opt_clean; write_verilog -noattr mapped.v"],
                          cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    mapped = (tmp_path / "mapped.v").read_text()
    print(mapped)
    assert re.search(rf"^\s*{NAME} \S+ \(", mapped, re.M)
    assert "$_DFF" not in mapped


def test_verilog_model_captures_on_the_rising_edge(tmp_path):
    text = sq.verilog(cells.load(NAME), synthetic())
    print(text)
    assert "  always @(posedge CLK) Q <= D;" in text
    assert "    (posedge CLK => (Q +: D)) = (0.2230, 0.3230);" in text
    assert "    $setup(D, posedge CLK, 0.1210);" in text and "    $hold(posedge CLK, D, 0.0310);" in text
    (tmp_path / "model.v").write_text(text)
    (tmp_path / "bench.v").write_text(
        "`timescale 1ns / 1ps\nmodule bench;\n  reg clk = 0, d = 1;\n  wire q;\n  unripple_dff_1 dut (.Q(q), .CLK(clk), .D(d));\n"
        "  initial begin\n    #1 clk = 1;\n    #1 $display(\"Q=%b\", q);\n    d = 0;\n    #1 $display(\"Q=%b\", q);\n"
        "    clk = 0;\n    #1 clk = 1;\n    #1 $display(\"Q=%b\", q);\n    $finish;\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-gspecify", "-o", "bench", "bench.v", "model.v"], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "bench"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    print(out)
    assert re.findall(r"Q=(\w)", out) == ["1", "1", "0"]


def test_verilog_model_states_a_negative_hold_with_setuphold():
    figures = synthetic()
    figures["hold"]["rise"][1][1] = figures["hold"]["fall"][1][1] = -0.02
    text = sq.verilog(cells.load(NAME), figures)
    assert "    $setuphold(posedge CLK, D, 0.1210, -0.0200);" in text and "$hold(" not in text
