import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from unripple import cell as cells
from unripple import config
from unripple.characterise import arcs as ch
from unripple.study import compare
from tests.test_characterise import kit_liberty_value, table_value
from tests.test_characterise_entry import interrupt_once_simulating

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/compare"
TT = next(c for c in config.corners(ROOT) if c.name == "tt")
KIT_LIB = TT.kit_lib()
LIB = ROOT / "lib/unripple__tt_025C_1v80.lib"


def kit(name):
    return compare.kit_cell(f"sky130_fd_sc_hd__{name}", KIT_LIB)[0]


# pairing and function

def test_slices_share_their_kit_cells_function():
    for name in ("unripple_addonel_1", "unripple_addoneh_1", "unripple_fa_1", "unripple_mux2i_1"):
        ours = cells.load(name)
        found = compare.pair(ours, compare.kit_cell(ours.kit, KIT_LIB)[0])
        assert compare.check_function(found)
        print(name, found.inputs, found.outputs, found.unmatched)
    assert compare.pair(cells.load("unripple_fa_1"), kit("fa_1")).unmatched == ["SN"]


def test_pair_of_opposite_sense_stops():
    # Y = !(A & CI) beside Y = A & B: every edge of one is the opposite of the other's
    ours = dataclasses.replace(cells.load("unripple_addonel_1"), kit="sky130_fd_sc_hd__and2_1", kit_pins={"CI": "B", "Y": "X"})
    found = compare.pair(ours, kit("and2_1"))
    with pytest.raises(compare.CompareError, match="does not share a function"):
        compare.check_function(found)


def test_swapped_pins_stop():
    # CI on B and A on A_N gives X = !A & CI, not the slice's A & !CI
    ours = dataclasses.replace(cells.load("unripple_addoneh_1"), kit_pins={"CI": "B", "A": "A_N", "Y": "X"})
    with pytest.raises(compare.CompareError, match="does not share a function"):
        compare.check_function(compare.pair(ours, kit("and2b_1")))


def test_unpaired_pins_stop():
    ours = dataclasses.replace(cells.load("unripple_addoneh_1"), kit_pins={})
    with pytest.raises(compare.CompareError, match="input A has no pin of sky130_fd_sc_hd__and2b_1"):
        compare.pair(ours, kit("and2b_1"))
    ours = dataclasses.replace(cells.load("unripple_fa_1"), kit_pins={"CI": "CIN", "CO": "COUT"})
    with pytest.raises(compare.CompareError, match="output SUM has no pin of unripple_fa_1"):
        compare.pair(ours, kit("fa_1"))


def test_unknown_kit_cell_fails():
    with pytest.raises(compare.CompareError, match="no cell nokit in the kit"):
        compare.kit_cell("nokit", KIT_LIB)
    ours = dataclasses.replace(cells.load("unripple_inv_1"), kit="nokit")
    with pytest.raises(compare.CompareError, match="nokit"):
        compare.kit_cell(ours.kit, KIT_LIB)


def test_missing_or_garbled_kit_liberty_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="missing kit Liberty"):
        compare.kit_cell("sky130_fd_sc_hd__inv_1", tmp_path / "none.lib")
    cut = tmp_path / "cut.lib"
    cut.write_text('library (cut) {\n  cell ("sky130_fd_sc_hd__inv_1") {\n    area : 3.75;\n    pin ("A") {\n')
    with pytest.raises(compare.CompareError, match="unbalanced"):
        compare.kit_cell("sky130_fd_sc_hd__inv_1", cut)
    lacking = tmp_path / "lacking.lib"
    lacking.write_text('library (x) {\n  cell ("sky130_fd_sc_hd__inv_1") {\n    area : 3.75;\n'
                       '    pin ("A") { direction : "input"; }\n    pin ("Y") { direction : "output"; }\n  }\n}\n')
    with pytest.raises(compare.CompareError, match="output Y of sky130_fd_sc_hd__inv_1 has no function"):
        compare.kit_cell("sky130_fd_sc_hd__inv_1", lacking)


def test_unknown_kit_cell_fails_to_extract(tmp_path):
    with pytest.raises(compare.CompareError, match="signoff extract exited"):
        compare.extract(["nokit"], ROOT, tmp_path, 1)


# areas

def test_areas_against_a_second_source():
    assert compare.lef_area(compare.kit_lef(), "sky130_fd_sc_hd__inv_1") == pytest.approx(
        compare.kit_cell("sky130_fd_sc_hd__inv_1", KIT_LIB)[1], rel=1e-6)
    gds = ROOT / "build/gds/unripple_inv_1.gds"
    assert compare.lef_area(ROOT / "lef/unripple_inv_1.lef", "unripple_inv_1") == pytest.approx(
        ch.layout_area(gds, cells.load("unripple_inv_1")), rel=1e-6)


def test_missing_macro_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no macro nokit"):
        compare.lef_area(compare.kit_lef(), "nokit")
    with pytest.raises(compare.CompareError, match="missing LEF"):
        compare.lef_area(tmp_path / "none.lef", "unripple_inv_1")


# reading the bench

def inverter_bench(netlist=Path("/none.spice"), driver=Path("/none.spice")):
    cell = cells.load("unripple_inv_1")
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    return compare.Bench(cell, TT, netlist, ports, 0.0531329, 0.00952062, ["A"], driver, ports)


@pytest.mark.parametrize("case, message", [
    pytest.param("inv_1_garbled.out", "d1r0 of t0 is missing or garbled", id="inv_1_garbled.out"),
    pytest.param("inv_1_cut.out", "run t0 reported nothing", id="inv_1_cut.out"),
    pytest.param("inv_1_empty.out", r"/inv_1_empty\.out:4: RUN line of t0 has no values", id="inv_1_empty.out"),
    pytest.param("inv_1_lacking.out", r"/inv_1_lacking\.out:4: run t0 lacks d1d0, d1r0$", id="inv_1_lacking.out"),
    pytest.param("inv_1_absent.out", r"/inv_1_absent\.out: ngspice log is missing", id="inv_1_absent.out"),
])
def test_garbled_or_cut_log_fails(case, message):
    with pytest.raises(compare.CompareError, match=message) as raised:
        compare.read(CASES / case, inverter_bench())
    print(raised.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="extracted netlist is missing"):
        compare.simulate(inverter_bench(tmp_path / "gone.spice"), tmp_path / "run")


def nand_results(delays, energies, charges):
    """Results of the two toggles of a NAND2 (A with B high, then B with A high)."""
    results = {}
    for t, (delay, energy, charge) in enumerate(zip(delays, energies, charges)):
        values = {"qi1": -charge, "qi2": charge, "qd1": 0.0, "qd2": 0.0, "dp1": 1e-11, "dp2": 1e-11}
        for mode in "rd":
            values.update({f"qp{mode}1": -energy / 1.8, f"qp{mode}2": 0.0, f"qb{mode}1": 0.0, f"qb{mode}2": 0.0,
                           f"d1{mode}0": delay, f"d2{mode}0": delay / 2, f"s1{mode}0": delay / 4, f"s2{mode}0": 1e-11,
                           f"v1{mode}0": 0.0, f"v2{mode}0": 1.8})
        results[f"t{t}"] = (values, f"case:{t}")
    leaks = {str(k): ({"leak": 1e-9 * (k + 1), "vY": 0.0 if k == 3 else 1.8}, f"case:l{k}") for k in range(4)}
    return results, leaks


@pytest.mark.parametrize("order", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_figures_take_the_slowest_toggle_in_either_order(order):
    cell = cells.load("unripple_nand2_1")
    bench = compare.Bench(cell, TT, None, [], 0.05, 0.01, ["A", "B"])
    results, leaks = nand_results(order, (1e-14, 3e-14), (2e-15, 2e-15))
    found = compare.figures(bench, results, leaks)
    slow = max(range(2), key=lambda t: order[t])
    assert found["delay"]["ramp"]["Y", "fall"] == pytest.approx((order[slow] * 1e9, order[slow] / 4 * 1e9), rel=1e-6)
    assert found["delay"]["driven"]["Y", "rise"] == pytest.approx((order[slow] / 2 * 1e9, 0.01), rel=1e-6)
    # energy is the mean over toggles of the mean of the two edges: (10 / 2 + 30 / 2) / 2 fJ
    assert found["energy"]["ramp"] == pytest.approx(10.0, rel=1e-6)
    # the supplies deliver only on the rising input edge here: (10 + 30) / 2 fJ, and nothing on the falling one
    print(f"edge energies {found['edge_energy']}")
    for mode in ("ramp", "driven"):
        assert found["edge_energy"][mode] == pytest.approx((20.0, 0.0), rel=1e-6, abs=1e-9)
    assert found["leakage"] == pytest.approx(2.5, rel=1e-6)


def xor_results(charges):
    """Y = A ^ B and results of its four toggles (A with B low, A with B high, B with A low, B with A high), where
    charges[t] is (rising edge, falling edge) in C delivered by the pin's source."""
    cell = cells.Cell(name="case", inputs=["A", "B"], outputs={"Y": "A ^ B"}, kit="sky130_fd_sc_hd__xor2_1")
    found = compare.toggles(cell, ["A", "B"])
    assert [(t.pin, t.state) for t in found] == [("A", {"B": 0}), ("A", {"B": 1}), ("B", {"A": 0}), ("B", {"A": 1})]
    results = {}
    for t, (toggle, (rise, fall)) in enumerate(zip(found, charges, strict=True)):
        (_, follows), = toggle.outputs
        values = {"qi1": -rise, "qi2": fall, "qd1": 0.0, "qd2": 0.0, "dp1": 1e-11, "dp2": 1e-11}
        for mode in "rd":
            values.update({f"qp{mode}1": -1e-14, f"qp{mode}2": -1e-14, f"qb{mode}1": 0.0, f"qb{mode}2": 0.0,
                           f"d1{mode}0": 1e-10, f"d2{mode}0": 1e-10, f"s1{mode}0": 5e-11, f"s2{mode}0": 5e-11,
                           f"v1{mode}0": 1.8 * follows, f"v2{mode}0": 1.8 * (1 - follows)})
        results[f"t{t}"] = (values, f"case:{t}")
    leaks = {str(k): ({"leak": 1e-9, "vY": 1.8 * (state["A"] ^ state["B"])}, f"case:l{k}")
             for k, state in enumerate(ch.states(cell))}
    return cell, results, leaks


@pytest.mark.parametrize("order", [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_capacitance_takes_the_largest_side_state_in_either_order(order):
    low, high = order
    # each pin toggles in two side states: A's largest rising and largest falling charge lie in different
    # states, and both of B's in one state, which order moves
    cell, results, leaks = xor_results([(low, high), (high, low), (2 * low, 2 * low), (2 * high, 2 * high)])
    bench = compare.Bench(cell, TT, None, [], 0.05, 0.01, ["A", "B"])
    found = compare.figures(bench, results, leaks)
    # (3 fC + 3 fC) / 2 / 1.8 V on A and (6 fC + 6 fC) / 2 / 1.8 V on B, in either order
    print(f"capacitance A {found['capacitance']['A']:.4f} fF, B {found['capacitance']['B']:.4f} fF")
    assert found["capacitance"]["A"] == pytest.approx(3 / 1.8, rel=1e-6)
    assert found["capacitance"]["B"] == pytest.approx(6 / 1.8, rel=1e-6)


def test_output_that_does_not_settle_fails():
    cell = cells.load("unripple_nand2_1")
    bench = compare.Bench(cell, TT, None, [], 0.05, 0.01, ["A", "B"])
    results, leaks = nand_results((1e-10, 1e-10), (1e-14, 1e-14), (1e-15, 1e-15))
    results["t1"][0]["v2d0"] = 1.6  # 11% short of VDD, past the 2% margin
    with pytest.raises(compare.CompareError, match="did not settle"):
        compare.figures(bench, results, leaks)
    results["t1"][0]["v2d0"] = 1.8 - 0.019 * 1.8  # just inside
    compare.figures(bench, results, leaks)


def test_wrong_output_level_fails():
    cell = cells.load("unripple_nand2_1")
    bench = compare.Bench(cell, TT, None, [], 0.05, 0.01, ["A", "B"])
    results, leaks = nand_results((1e-10, 1e-10), (1e-14, 1e-14), (1e-15, 1e-15))
    leaks["3"][0]["vY"] = 1.8
    with pytest.raises(compare.CompareError, match="holds Y at 1.800 V in state A&B"):
        compare.figures(bench, results, leaks)


# the bench against a second simulation

@pytest.fixture(scope="module")
def inverters(tmp_path_factory):
    out = tmp_path_factory.mktemp("compare")
    done, pairs = compare.compare_cells(["unripple_inv_1", "unripple_inv_2"], root=ROOT, out=out, workers=2, corners=["tt"])
    return done, pairs, out


def cell_value(cell, key):
    text = LIB.read_text()
    start = text.index(f'cell ("{cell}")')
    return float(re.search(rf"{key} : ([-\d.eE+]+);", text[start:])[1])


def test_ramp_delay_and_slew_match_the_characteriser(inverters):
    found = inverters[0]["unripple_inv_1"]["tt"]["ours"]["delay"]["ramp"]
    for edge in ("rise", "fall"):
        delay, slew = found["Y", edge]
        table_delay = table_value(LIB, "unripple_inv_1", "A", f"cell_{edge}", 2, 3)
        table_slew = table_value(LIB, "unripple_inv_1", "A", f"{edge}_transition", 2, 3)
        print(f"{edge}: delay {delay:.5f} against {table_delay:.5f} ns, slew {slew:.5f} against {table_slew:.5f} ns")
        assert delay == pytest.approx(table_delay, rel=0.02)
        assert slew == pytest.approx(table_slew, rel=0.02)


def test_energy_capacitance_and_leakage_match_the_characteriser(inverters, tmp_path):
    _, _, out = inverters
    ours = inverters[0]["unripple_inv_1"]["tt"]["ours"]
    cell = cells.load("unripple_inv_1")
    slew, load, vdd = 0.0531329, 0.00952062, 1.8
    span = ch.window(slew, load)[1]
    # a second simulation: the characteriser at the reference point alone, on the netlist that the bench ran
    grid = ([slew], [load])
    results, leaks = ch.simulate(cell, TT, out / "extracted/unripple_inv_1.spice", grid, tmp_path / "char")
    fresh = ch.tables(cell, TT, grid, results, leaks, reference=(0, 0))
    (arc, table), = fresh["arcs"]
    assert (arc.pin, arc.output, arc.sense) == ("A", "Y", "negative_unate")
    leak = {state["A"]: power for state, power in fresh["leakage"].values()}
    references = {
        "the characteriser": (table["rise_power"][0][0] * 1e-12, table["fall_power"][0][0] * 1e-12),
        "the Liberty": (table_value(LIB, "unripple_inv_1", "A", "rise_power", 2, 3) * 1e-12,
                        table_value(LIB, "unripple_inv_1", "A", "fall_power", 2, 3) * 1e-12),
    }
    rising, falling = ours["edge_energy"]["ramp"]
    for source, (rise, fall) in references.items():
        # internal energy leaves out the leakage over the window, at the state that the edge ends in, and the
        # load's CV^2 on the edge where Y rises, which is A falling
        expected_rising = (fall + leak[1] * span) * 1e15
        expected_falling = (rise + load * 1e-12 * vdd ** 2 + leak[0] * span) * 1e15
        print(f"A rising: {rising:.3f} fJ against {expected_rising:.3f} fJ from {source}; "
              f"A falling: {falling:.3f} fJ against {expected_falling:.3f} fJ")
        assert rising == pytest.approx(expected_rising, abs=0.05)
        assert falling == pytest.approx(expected_falling, rel=0.01)
    assert ours["energy"]["ramp"] == pytest.approx((rising + falling) / 2, rel=1e-9)
    capacitance = cell_value("unripple_inv_1", "capacitance") * 1e3
    print(f"capacitance {ours['capacitance']['A']:.4f} fF against {capacitance:.4f} fF")
    assert ours["capacitance"]["A"] == pytest.approx(capacitance, rel=0.02)
    leakage = cell_value("unripple_inv_1", "cell_leakage_power")
    print(f"leakage {ours['leakage']:.5f} nW against {leakage:.5f} nW")
    assert ours["leakage"] == pytest.approx(leakage, rel=0.01)


def test_driven_delay_matches_a_hand_written_deck(inverters, tmp_path):
    _, _, out = inverters
    deck = (CASES / "driven_inv_1.sp").read_text().replace("{PDK_ROOT}", os.environ["PDK_ROOT"])
    deck = deck.replace("{NETLIST}", str(out / "extracted/unripple_inv_1.spice"))
    deck = deck.replace("{DRIVER}", str(out / "extracted/sky130_fd_sc_hd__inv_2.spice"))
    (tmp_path / ".spiceinit").write_text(ch.SPICEINIT)
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    found = inverters[0]["unripple_inv_1"]["tt"]["ours"]["delay"]["driven"]
    for edge in ("fall", "rise"):
        hand = float(re.search(rf"{edge}_delay\s*=\s*([-\d.eE+]+)", done.stdout)[1]) * 1e9
        print(f"driven {edge}: bench {found['Y', edge][0]:.5f} ns, hand-written deck {hand:.5f} ns")
        assert found["Y", edge][0] == pytest.approx(hand, rel=0.02)


def test_wider_input_slows_its_driver(inverters):
    small = inverters[0]["unripple_inv_1"]["tt"]["ours"]
    large = inverters[0]["unripple_inv_2"]["tt"]["ours"]
    print(f"driver into inv_1 {small['driver']['A']} ns, into inv_2 {large['driver']['A']} ns; "
          f"capacitance {small['capacitance']['A']:.2f} and {large['capacitance']['A']:.2f} fF")
    assert large["capacitance"]["A"] > 1.5 * small["capacitance"]["A"]
    for edge in range(2):
        assert large["driver"]["A"][edge] > small["driver"]["A"][edge]
    # the driver's energy counts too
    assert large["energy"]["driven"] - large["energy"]["ramp"] > small["energy"]["driven"] - small["energy"]["ramp"]


def test_report_gives_ratios_of_ours_over_the_kit(inverters):
    done, pairs, _ = inverters
    text = compare.report(done, pairs, [TT], "a test run")
    ours, theirs = done["unripple_inv_2"]["tt"]["ours"], done["unripple_inv_2"]["tt"]["kit"]
    slowest = lambda figures, mode: max(figures["delay"][mode]["Y", edge][0] for edge in ("rise", "fall"))
    ratios = [ours["area"] / theirs["area"], slowest(ours, "ramp") / slowest(theirs, "ramp"),
              slowest(ours, "driven") / slowest(theirs, "driven"), ours["energy"]["driven"] / theirs["energy"]["driven"],
              ours["leakage"] / theirs["leakage"]]
    rows = [line for line in text.splitlines() if line.startswith("| `unripple_inv_2`")]
    summary = "| `unripple_inv_2` | `sky130_fd_sc_hd__inv_2` | " + " | ".join(f"{r:.2f}" for r in ratios) + " |"
    print(summary)
    assert summary in rows
    area = next(line for line in rows if "area" in line)
    assert area.endswith(f"| {ours['area'] / theirs['area']:.2f} |")
    assert "## tt: tt, 1.80 V, 25 C" in text and "a test run" in text


def side(area, leakage, capacitance, ramp, driven, energy):
    """One side of an inverter pair: ramp and driven are {edge: (delay ns, slew ns)}, energy (ramp, driven) fJ."""
    return {"area": area, "leakage": leakage, "capacitance": {"A": capacitance},
            "delay": {"ramp": {("Y", e): v for e, v in ramp.items()}, "driven": {("Y", e): v for e, v in driven.items()}},
            "energy": {"ramp": energy[0], "driven": energy[1]}}


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_report_ratios_against_a_hand_calculation(first, second):
    # the five ratios of the summary differ from each other and from their inverses, and the slowest edge of
    # each bench is the first edge on one side and the second on the other
    ours = side(6.0, 30.0, 2.4, {first: (0.27, 0.05), second: (0.10, 0.04)},
                {first: (0.30, 0.06), second: (0.35, 0.03)}, (10.0, 40.0))
    theirs = side(4.8, 0.5, 1.6, {first: (0.09, 0.02), second: (0.15, 0.08)},
                  {first: (0.50, 0.03), second: (0.10, 0.12)}, (20.0, 16.0))
    found = {"unripple_inv_1": compare.pair(cells.load("unripple_inv_1"), kit("inv_1"))}
    text = compare.report({"unripple_inv_1": {"tt": {"ours": ours, "kit": theirs}}}, found, [TT], "a test run")
    rows = [line for line in text.splitlines() if line.startswith("| `unripple_inv_1` | `sky130_fd_sc_hd__inv_1` |")]
    for row in rows:
        print(row)
    head = "| `unripple_inv_1` | `sky130_fd_sc_hd__inv_1` | "
    # area 6 / 4.8, slowest ramp delay 0.27 / 0.15, slowest driven delay 0.35 / 0.50, driven energy 40 / 16,
    # leakage 30 / 0.5
    summary = head + "1.25 | 1.80 | 0.70 | 2.50 | 60.00 |"
    # leakage, then the slowest rising and falling ramp delay: 0.27 / 0.09 on the first edge, 0.10 / 0.15 on the second
    beside = {first: "3.00", second: "0.67"}
    speed = head + f"60.00 | {beside['rise']} | {beside['fall']} |"
    edges = {"ramp": {first: [("270", "90", "3.00"), ("50", "20", "2.50")],
                      second: [("100", "150", "0.67"), ("40", "80", "0.50")]},
             "driven": {first: [("300", "500", "0.60"), ("60", "30", "2.00")],
                        second: [("350", "100", "3.50"), ("30", "120", "0.25")]}}
    energy = {"ramp": ("10", "20", "0.50"), "driven": ("40", "16", "2.50")}
    expected = [("area (um2)", "6", "4.8", "1.25"), ("leakage (nW)", "30", "0.5", "60.00"),
                ("capacitance A / A (fF)", "2.4", "1.6", "1.50")]
    for mode in ("ramp", "driven"):
        for edge in ("rise", "fall"):
            delay, slew = edges[mode][edge]
            expected += [(f"{mode} delay Y {edge} (ps)", *delay), (f"{mode} slew Y {edge} (ps)", *slew)]
        expected.append((f"{mode} energy (fJ)", *energy[mode]))
    corner = [head + f"{figure} | {mine} | {theirs_} | {ratio} |" for figure, mine, theirs_, ratio in expected]
    assert rows == [head + "A on A, Y on Y | none |", summary, speed, *corner]


RISING_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss (plan:miss:kit_inverter_rise): extracted with its wire "
                                "resistance, the kit inverter rises 32% slower (and its output slews 41% slower) than the kit's "
                                "tt Liberty states")


@pytest.mark.parametrize("edge", ["fall", pytest.param("rise", marks=RISING_MISS)])
def test_kit_inverter_matches_the_kit_liberty(inverters, edge):
    delay, slew = inverters[0]["unripple_inv_1"]["tt"]["kit"]["delay"]["ramp"]["Y", edge]
    table_delay = kit_liberty_value(KIT_LIB, "sky130_fd_sc_hd__inv_1", f"cell_{edge}", 2, 3)
    table_slew = kit_liberty_value(KIT_LIB, "sky130_fd_sc_hd__inv_1", f"{edge}_transition", 2, 3)
    print(f"kit inv_1 {edge}: delay {delay:.5f} against {table_delay:.5f} ns, slew {slew:.5f} against {table_slew:.5f} ns")
    assert delay == pytest.approx(table_delay, rel=0.15)
    assert slew == pytest.approx(table_slew, rel=0.15)


@pytest.mark.parametrize("kit_pins", [{"Z": "B"}, {"CI": "B C"}, {"CI": 3}, ["CI", "B"]])
def test_bad_kit_pins_stop_the_description(kit_pins):
    ours = dataclasses.replace(cells.load("unripple_addonel_1"), kit_pins=kit_pins)
    with pytest.raises(cells.CellError, match="kit_pins"):
        ours.check()


def test_one_ctrl_c_stops_every_child_and_writes_no_report(tmp_path):
    out = tmp_path / "run"
    report = tmp_path / "report.md"
    command = [sys.executable, "-m", "unripple", "compare", "unripple_inv_1", "unripple_nand2_1", "unripple_mux2i_1", "--part",
               "cells", "--out", str(out), "--report", str(report), "--workers", "2"]
    interrupt_once_simulating(command, out, polls=1200)
    assert not report.exists()


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(compare.CompareError, match="signoff is not on PATH"):
        compare.extract(["unripple_inv_1"], ROOT, tmp_path / "run", 1)
    netlist = tmp_path / "inv.spice"
    netlist.write_text("* stands in for a netlist\n")
    with pytest.raises(compare.CompareError, match="ngspice is not on PATH"):
        compare.simulate(inverter_bench(netlist, netlist), tmp_path / "bench")


def test_kit_cells_keep_their_wire_resistance(inverters):
    _, _, out = inverters
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "unripple_inv_1"):
        text = (out / "extracted" / f"{name}.spice").read_text()
        resistors = [line for line in text.splitlines() if line[:1] in "Rr"]
        print(f"{name}: {len(resistors)} resistors")
        assert resistors


def test_configuration_without_an_include_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/none.toml").write_text('name = "none"\n[library]\nparasitics = "rc"\n')
    with pytest.raises(compare.CompareError, match="no single include"):
        compare.kit_configuration(["sky130_fd_sc_hd__inv_1"], tmp_path / "kit.toml", tmp_path, "signoff/none.toml")
