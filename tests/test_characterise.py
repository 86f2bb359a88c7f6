import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from unripple import cell as cells
from unripple import config
from unripple.characterise import arcs as ch
from unripple import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TT = next(c for c in config.corners(ROOT) if c.name == "tt")


def table_value(lib, cell, related, key, i, j):
    """One entry of a table in a Liberty file written by the characteriser."""
    text = lib.read_text()
    start = text.index(f'cell ("{cell}")')
    timing = text.index(f'related_pin : "{related}"', start)
    table = re.search(rf'{key} \("[^"]*"\) \{{.*?values\((.*?)\);', text[timing:], re.S)
    rows = re.findall(r'"([^"]*)"', table[1])
    return float(rows[i].split(",")[j])


def pin_value(lib, cell, pin, key):
    text = lib.read_text()
    start = text.index(f'cell ("{cell}")')
    block = text.index(f'pin ("{pin}")', start)
    return float(re.search(rf"{key} : ([-\d.eE+]+);", text[block:])[1])


def leakage(lib, cell):
    text = lib.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.index("pg_pin (", start)
    return {m[0]: float(m[1]) for m in re.findall(r'when : "([^"]*)";\s*value : ([-\d.eE+]+);', text[start:end])}


def extracted(name):
    path = ROOT / "build/extracted" / f"{name}.spice"
    if not path.is_file():
        subprocess.run(["signoff", "extract", "signoff/unripple.toml", name], cwd=ROOT, check=True)
    return path


def ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ch.SPICEINIT)
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    print(done.stdout[-2000:])
    assert done.returncode == 0
    return done.stdout


def test_arc_matches_a_second_simulation(tmp_path):
    deck = (CASES / "inv_1_arc.sp").read_text()
    deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(extracted("unripple_inv_1")))
    out = ngspice(deck, tmp_path)
    delay = float(re.search(r"fall_delay\s*=\s*([-\d.eE+]+)", out)[1]) * 1e9
    slew = float(re.search(r"fall_slew\s*=\s*([-\d.eE+]+)", out)[1]) * 1e9
    lib = ROOT / "lib/unripple__tt_025C_1v80.lib"
    table_delay = table_value(lib, "unripple_inv_1", "A", "cell_fall", 3, 4)
    table_slew = table_value(lib, "unripple_inv_1", "A", "fall_transition", 3, 4)
    print(f"delay {delay:.5f} ns against {table_delay:.5f}, slew {slew:.5f} ns against {table_slew:.5f}")
    assert table_delay == pytest.approx(delay, rel=0.02)
    assert table_slew == pytest.approx(slew, rel=0.02)


def model_parameters(model, width, length=0.15e-6):
    """Parameters of the model bin that holds a device, with sw_func_tox_lv_ratio taken from the tt corner."""
    root = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    corner = (root / "continuous/parameters_fet_tt.spice").read_text() + (root / "corners/tt/nofet.spice").read_text() if (root / "corners/tt/nofet.spice").exists() else (root / "continuous/parameters_fet_tt.spice").read_text()
    ratio = re.search(r"sw_func_tox_lv_ratio\s*=\s*\{?([-\d.eE+]+)", corner)
    ratio = float(ratio[1]) if ratio else 1.0
    text = (root / "continuous/models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.M).end()
    body = text[start:text.index(".ends", start)].replace("\n+", " ")
    for line in re.finditer(r"^\.model\s+\S+\s+[np]mos(.*)$", body, re.M):
        values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[-\d.eE+]+)", line[1]))
        number = lambda key: float(values[key].strip("{}").split("/")[0]) / (ratio if "/" in values[key] else 1)
        if number("lmin") <= length < number("lmax") and number("wmin") <= width < number("wmax"):
            return number
    raise AssertionError(f"no bin of {model} holds W = {width}")


def test_pin_capacitance_against_a_hand_calculation():
    eps0 = 8.854e-12
    total = 0.0
    sizes = cells.load("unripple_inv_1").sizes
    for model, width in (("sky130_fd_pr__nfet_01v8", sizes["wn"] * 1e-6), ("sky130_fd_pr__pfet_01v8", sizes["wp"] * 1e-6)):
        p = model_parameters(model, width)
        cox = p("epsrox") * eps0 / p("toxe")
        gate = cox * width * (0.15e-6 - 2 * p("dlc"))
        source = (p("cgso") + p("cgsl")) * width
        # the drain overlap counts twice, because Y swings against A
        drain = 2 * (p("cgdo") + p("cgdl")) * width
        print(model, f"gate {gate * 1e15:.3f} fF, source overlap {source * 1e15:.3f} fF, drain overlap x2 {drain * 1e15:.3f} fF")
        total += gate + source + drain
    lib = ROOT / "lib/unripple__tt_025C_1v80.lib"
    measured = pin_value(lib, "unripple_inv_1", "A", "capacitance") * 1e-12
    print(f"hand {total * 1e15:.3f} fF, Liberty {measured * 1e15:.3f} fF")
    assert measured == pytest.approx(total, rel=0.15, abs=0)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """The characteriser's own figures of a cell at its reference point alone, run once a cell."""
    done = {}

    def run(name):
        if name not in done:
            cell = cells.load(name)
            index_1, index_2 = ch.kit_grid(cell.kit, TT)
            i, j = ch.reference_point(index_1, index_2)
            grid = ([index_1[i]], [index_2[j]])
            results, leaks = ch.simulate(cell, TT, extracted(name), grid, tmp_path_factory.mktemp(name))
            done[name] = ch.tables(cell, TT, grid, results, leaks, reference=(0, 0))
        return done[name]
    return run


def test_leakage_states_follow_the_off_devices(tmp_path, characterised):
    # each state leaks through the device that is off: the PMOS when A is high, the NMOS when A is low
    sizes = cells.load("unripple_inv_1").sizes
    deck = "\n".join([
        "* off-state currents of the inverter's two devices",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 25",
        f"xn d 0 0 0 sky130_fd_pr__nfet_01v8 w={sizes['wn']:g} l=0.15",
        "vdn d 0 1.8",
        f"xp 0 s s s sky130_fd_pr__pfet_01v8 w={sizes['wp']:g} l=0.15",
        "vsp s 0 1.8",
        ".control", "op", "let nmos = -i(vdn)", "let pmos = -i(vsp)", 'echo "OFF $&nmos $&pmos"', "quit", ".endc", ".end", ""])
    out = ngspice(deck, tmp_path)
    nmos_off, pmos_off = (float(v) for v in re.search(r"^OFF (\S+) (\S+)", out, re.M).groups())
    states = leakage(ROOT / "lib/unripple__tt_025C_1v80.lib", "unripple_inv_1")
    run = {("A" if state["A"] else "!A"): watts * 1e9 for state, watts in characterised("unripple_inv_1")["leakage"].values()}
    print(f"nmos off {nmos_off:.4e} A, pmos off {pmos_off:.4e} A, times 1.8 V: {nmos_off * 1.8e9:.6f} and {pmos_off * 1.8e9:.6f} nW; "
          f"Liberty {states} nW, this run {run} nW")
    assert (states["A"] > states["!A"]) == (pmos_off > nmos_off)
    for found in (states, run):
        assert found["A"] == pytest.approx(pmos_off * 1.8e9, rel=0.02)
        assert found["!A"] == pytest.approx(nmos_off * 1.8e9, rel=0.02)


def kit_liberty_value(path, cell, key, i, j):
    text = Path(path).read_text()
    start = re.search(rf'cell \("{cell}"\)', text).end()
    table = re.search(rf'{key} \("[^"]*"\) \{{.*?values\((.*?)\);', text[start:], re.S)
    rows = re.findall(r'"([^"]*)"', table[1])
    return float(rows[i].split(",")[j])


def kit_inverter_at_reference(folder):
    kit = cells.Cell(name="sky130_fd_sc_hd__inv_1", inputs=["A"], outputs={"Y": "!A"}, kit="sky130_fd_sc_hd__inv_1")
    grid = ch.kit_grid(kit.kit, TT)
    results, leaks = ch.simulate(kit, TT, extracted(kit.name), grid, folder)
    _, table = ch.tables(kit, TT, grid, results, leaks)["arcs"][0]
    i, j = ch.reference_point(*grid)
    return {key: (table[key][i][j], kit_liberty_value(TT.kit_lib(), kit.name, key, i, j))
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


RISING_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss (plan:miss:kit_inverter_rise): with the kit's current pfet_01v8_hvt model the kit inverter "
                                "rises 24% slower (and its output slews 31% slower) than the kit's tt Liberty states")


@pytest.mark.parametrize("keys", [("cell_fall", "fall_transition"),
                                  pytest.param(("cell_rise", "rise_transition"), marks=RISING_MISS)], ids=["falling", "rising"])
def test_bench_on_the_kit_inverter_matches_the_kit_liberty(tmp_path, keys):
    figures = kit_inverter_at_reference(tmp_path)
    for key in keys:
        ours, theirs = figures[key]
        print(f"{key}: ours {ours:.5f} ns, kit {theirs:.5f} ns")
        assert ours == pytest.approx(theirs, rel=0.15)


def test_slowest_picks_the_larger_delay_in_either_order():
    assert ch.slowest([(1.0, 5.0), (2.0, 3.0)]) == (2.0, 3.0)
    assert ch.slowest([(2.0, 3.0), (1.0, 5.0)]) == (2.0, 3.0)
    assert ch.slowest([(2.0, 3.0), (2.0, 4.0)]) == (2.0, 3.0)


def fake_runs(cell, grid, delays):
    """Results as the deck reports them; the first arc's first-edge delay follows its side state."""
    vdd = TT.vdd
    results = {}
    for a, arc in enumerate(ch.arcs(cell)):
        for s, state in enumerate(arc.states):
            for i in range(len(grid[0])):
                for j in range(len(grid[1])):
                    delay = delays[s] if a == 0 else 1e-11
                    high = logic.evaluate(logic.parse(cell.outputs[arc.output]), {**state, arc.pin: 1})
                    values = {"d1": delay * (1 + i + j), "d2": 1e-11, "s1": 1e-11 * (s + 1), "s2": 1e-11,
                              "qp1": -1e-15, "qb1": 0.0, "qp2": -1e-14, "qb2": 0.0, "qi1": -1e-15, "qi2": 1e-15,
                              "v1": high * vdd, "v2": (1 - high) * vdd}
                    values.update({f"ql{edge}_{o.lower()}": 0.0 for o in cell.outputs for edge in "12"})
                    results[f"a{a}s{s}i{i}j{j}"] = (values, 1)
    leaks = {str(k): ({"leak": 1e-10}, 1) for k in range(2 ** len(cell.inputs))}
    return results, leaks


@pytest.mark.parametrize("order", [(1e-11, 3e-11), (3e-11, 1e-11)])
def test_tables_take_the_slowest_side_state(order):
    cell = cells.Cell(name="case", inputs=["A", "B", "C"], outputs={"Y": "!(A & (B | C))"}, kit="sky130_fd_sc_hd__nand2_1")
    grid = ([0.01, 0.02], [0.001, 0.002])
    arc = ch.arcs(cell)[0]
    assert arc.pin == "A" and len(arc.states) == 3
    delays = [order[0], order[1], order[0] / 2]
    results, leaks = fake_runs(cell, grid, delays)
    figures = ch.tables(cell, TT, grid, results, leaks, reference=(0, 0))
    _, table = figures["arcs"][0]
    slow = max(range(3), key=lambda s: delays[s])
    assert table["cell_fall"][1][1] == pytest.approx(delays[slow] * 3 * 1e9, rel=1e-9)
    # the slew comes from the same side state as the delay
    assert table["fall_transition"][1][1] == pytest.approx(1e-11 * (slow + 1) * 1e9, rel=1e-9)


def nand_figures():
    cell = cells.Cell(name="case", inputs=["A", "B"], outputs={"Y": "!(A & B)"}, kit="sky130_fd_sc_hd__nand2_1")
    grid = ([0.01, 0.02], [0.001, 0.002])
    results, leaks = fake_runs(cell, grid, [1e-11])
    return ch.tables(cell, TT, grid, results, leaks, reference=(0, 0)), ch.tables(cell, TT, grid, results, leaks, reference=(0, 0))


@pytest.mark.parametrize("key,kind", [("cell_fall", "delay"), ("fall_transition", "slew")])
@pytest.mark.parametrize("step,passes", [(0.999, True), (1.001, False)])
def test_drift_stops_just_past_each_limit(key, kind, step, passes):
    before, after = nand_figures()
    table = after["arcs"][1][1][key]
    table[1][0] *= 1 + ch.DRIFT_LIMITS[kind] * step
    worst = ch.drift(before, after)
    assert worst[kind][0] == pytest.approx(ch.DRIFT_LIMITS[kind] * step, rel=1e-6)
    assert worst[kind][1] == f"B to Y (negative_unate) {key}[1][0]"
    other = "slew" if kind == "delay" else "delay"
    assert worst[other] == (0.0, None)
    if passes:
        ch.check_drift(worst)
    else:
        with pytest.raises(ch.CharacteriseError, match=rf"a {kind} moved by .* at B to Y .*{key}\[1\]\[0\], over the"):
            ch.check_drift(worst)


@pytest.mark.parametrize("damage,cause", [
    (lambda figures: figures["arcs"][0][1]["cell_rise"][0].__setitem__(1, None), r"cell_rise\[0\]\[1\]: None is not a positive time"),
    (lambda figures: figures["arcs"][0][1]["rise_transition"][1].__setitem__(0, math.nan), r"rise_transition\[1\]\[0\]: nan is not"),
    (lambda figures: figures["arcs"][0][1]["cell_fall"][1].__setitem__(1, 0.0), r"cell_fall\[1\]\[1\]: 0.0 is not"),
    (lambda figures: figures["arcs"][0][1]["cell_fall"].pop(), r"cell_fall tables differ in size"),
    (lambda figures: figures["arcs"].pop(), r"do not hold the same arcs"),
    (lambda figures: figures["arcs"].clear(), r"hold no arc to compare"),
])
def test_drift_of_missing_or_garbled_tables_stops(damage, cause):
    before, after = nand_figures()
    damage(after)
    if not after["arcs"]:
        before["arcs"].clear()
    with pytest.raises(ch.CharacteriseError, match=cause):
        ch.drift(before, after)


SETTLE_MARGIN = 0.02  # a share of VDD


@pytest.mark.parametrize("step,settles", [(0.99, True), (1.01, False)], ids=["just-inside", "just-past"])
@pytest.mark.parametrize("away", [1, -1], ids=["short-of-the-rail", "past-the-rail"])
@pytest.mark.parametrize("name", ["v1", "v2"])
def test_unsettled_output_stops_the_run(name, away, step, settles):
    # A rising with B high: Y ends the first edge low (v1) and the second high (v2)
    cell = cells.Cell(name="case", inputs=["A", "B"], outputs={"Y": "!(A & B)"}, kit="sky130_fd_sc_hd__nand2_1")
    grid = ([0.01], [0.001])
    results, leaks = fake_runs(cell, grid, [1e-11])
    values, _ = results["a0s0i0j0"]
    target = values[name]
    inward = 1 if target < TT.vdd / 2 else -1
    values[name] = target + away * inward * SETTLE_MARGIN * step * TT.vdd
    print(f"{name} = {values[name]:.6f} V against {target:.3f} V, {100 * abs(values[name] - target) / TT.vdd:.3f}% of VDD")
    if settles:
        ch.tables(cell, TT, grid, results, leaks, "case.out", reference=(0, 0))
    else:
        with pytest.raises(ch.CharacteriseError, match=r"case.out:1: Y did not settle within [\d.]+ ns in run a0s0i0j0"):
            ch.tables(cell, TT, grid, results, leaks, "case.out", reference=(0, 0))


def test_garbled_output_names_the_file_and_line():
    with pytest.raises(ch.CharacteriseError, match=r"char_garbled.out:3: .*d1"):
        ch.parse(CASES / "char_garbled.out", ["a0s0i0j0"], ["0", "1"])


def test_missing_measurement_names_the_file_and_line():
    with pytest.raises(ch.CharacteriseError, match=r"char_missing.out:4: measurement s2"):
        ch.parse(CASES / "char_missing.out", ["a0s0i0j0"], ["0", "1"])


def test_missing_run_names_the_file():
    with pytest.raises(ch.CharacteriseError, match=r"char_short.out: run a0s0i0j1 reported nothing"):
        ch.parse(CASES / "char_short.out", ["a0s0i0j0", "a0s0i0j1"], ["0", "1"])


def test_result_line_without_values_names_the_file_and_line():
    with pytest.raises(ch.CharacteriseError, match=r"char_novalues.out:4: RUN line of a0s0i0j0 has no values"):
        ch.parse(CASES / "char_novalues.out", ["a0s0i0j0"], ["0", "1"])


@pytest.mark.parametrize("line,cause", [
    ("LEAK 1 ", r":3: LEAK line of 1 has no values"),
    ("LEAK 1 other=1e-10", r":3: measurement leak of 1 is missing"),
])
def test_leakage_line_without_its_value_names_the_line(tmp_path, line, cause):
    text = (CASES / "char_short.out").read_text().splitlines()
    assert text[2].startswith("LEAK 1 ")
    text[2] = line
    path = tmp_path / "char.out"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ch.CharacteriseError, match=cause):
        ch.parse(path, ["a0s0i0j0"], ["0", "1"], ch.measured(cells.load("unripple_inv_1")))


@pytest.mark.parametrize("gone", ["v2", "ql2_y"])
def test_run_line_without_one_measurement_names_it(tmp_path, gone):
    measured = ch.measured(cells.load("unripple_inv_1"))
    whole = (CASES / "char_short.out").read_text().replace(" v2=1.8", " v2=1.8 ql1_y=-5.1E-16 ql2_y=1.7E-14")
    path = tmp_path / "char.out"
    path.write_text(whole)
    results, _ = ch.parse(path, ["a0s0i0j0"], ["0", "1"], measured)
    assert set(results["a0s0i0j0"][0]) == set(measured["RUN"])
    path.write_text(re.sub(rf" {gone}=\S+", "", whole))
    with pytest.raises(ch.CharacteriseError, match=rf"char.out:4: measurement {gone} of a0s0i0j0 is missing"):
        ch.parse(path, ["a0s0i0j0"], ["0", "1"], measured)


def test_missing_log_and_netlist_fail(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="log is missing"):
        ch.parse(tmp_path / "absent.out", [], [])
    cell = cells.load("unripple_inv_1")
    with pytest.raises(ch.CharacteriseError, match="absent.spice: extracted netlist is missing"):
        ch.simulate(cell, TT, tmp_path / "absent.spice", ([0.01], [0.001]), tmp_path / "run")


def test_corner_names_follow_the_kit():
    names = {c.name: c.lib_name for c in config.corners(ROOT)}
    assert names == {"tt": "unripple__tt_025C_1v80", "ss": "unripple__ss_100C_1v60", "ff": "unripple__ff_n40C_1v95"}
    assert all(c.kit_lib().is_file() for c in config.corners(ROOT))


def test_wrong_kit_cell_fails():
    with pytest.raises(ch.CharacteriseError, match="no cell sky130_fd_sc_hd__nokit_1"):
        ch.kit_grid("sky130_fd_sc_hd__nokit_1", TT)


@pytest.mark.parametrize("name", ["unripple_inv_1", "unripple_nand2_1"])
def test_verilog_delays_are_the_typical_tables_at_the_reference_point(name):
    text = (ROOT / f"verilog/{name}.v").read_text()
    lib = ROOT / "lib/unripple__tt_025C_1v80.lib"
    i, j = ch.reference_point(*ch.kit_grid(cells.load(name).kit, TT))
    paths = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
    assert {p[0] for p in paths} == set(cells.load(name).inputs)
    for pin, output, rise, fall in paths:
        assert float(rise) == pytest.approx(table_value(lib, name, pin, "cell_rise", i, j), abs=6e-5)
        assert float(fall) == pytest.approx(table_value(lib, name, pin, "cell_fall", i, j), abs=6e-5)


@pytest.fixture(scope="module")
def mux_deck(tmp_path_factory):
    deck = (CASES / "mux2i_1_arcs.sp").read_text()
    deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(extracted("unripple_mux2i_1")))
    return ngspice(deck, tmp_path_factory.mktemp("mux"))


def test_mux_data_arcs_match_a_second_simulation(mux_deck):
    out = mux_deck
    found = {}
    for pin, other, fall, rise in re.findall(r"^ARC (\w+) (\S+) (\S+) (\S+)$", out, re.M):
        found.setdefault(pin, []).append((float(fall) * 1e9, float(rise) * 1e9))
    lib = ROOT / "lib/unripple__tt_025C_1v80.lib"
    for pin in ("A0", "A1"):
        assert len(found[pin]) == 2
        fall = max(f for f, _ in found[pin])
        rise = max(r for _, r in found[pin])
        table_fall = table_value(lib, "unripple_mux2i_1", pin, "cell_fall", 3, 4)
        table_rise = table_value(lib, "unripple_mux2i_1", pin, "cell_rise", 3, 4)
        print(pin, f"fall {fall:.5f} against {table_fall:.5f}, rise {rise:.5f} against {table_rise:.5f}")
        assert table_fall == pytest.approx(fall, rel=0.02)
        assert table_rise == pytest.approx(rise, rel=0.02)


MUX_CHARGE_BOUND = 0.02


def test_mux_data_capacitance_is_its_charge_at_either_select_level(mux_deck):
    # a data pin drives only the gates of its clocked inverter, so its charge does not follow the select
    out = mux_deck
    charge = {float(level): abs(float(q)) / 1.8 * 1e12 for level, q in re.findall(r"^CHARGE (\S+) (\S+)$", out, re.M)}
    assert sorted(charge) == [0.0, 1.8]
    # S low passes A0 to Y
    passing, blocking = charge[0.0], charge[1.8]
    lib = ROOT / "lib/unripple__tt_025C_1v80.lib"
    rise = pin_value(lib, "unripple_mux2i_1", "A0", "rise_capacitance")
    print(f"A0 rising: charge {passing:.7f} pF with S passing it, {blocking:.7f} pF with S blocking it "
          f"({100 * (blocking / passing - 1):+.3f}%), Liberty {rise:.7f} pF ({100 * (rise / passing - 1):+.3f}%)")
    assert rise == pytest.approx(passing, rel=0.02)
    assert blocking == pytest.approx(passing, rel=MUX_CHARGE_BOUND)


@pytest.mark.parametrize("step,holds", [(0.99, True), (1.01, False)], ids=["just-inside", "just-past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["more", "less"])
def test_mux_charge_bound_just_inside_and_past(step, holds, sign):
    passing = 0.0027064
    blocking = passing * (1 + sign * MUX_CHARGE_BOUND * step)
    print(f"blocking {blocking:.7f} pF against passing {passing:.7f} pF")
    assert (blocking == pytest.approx(passing, rel=MUX_CHARGE_BOUND)) == holds


def energy_value(lib, cell, related, key, i, j):
    text = lib.read_text()
    start = text.index(f'cell ("{cell}")')
    block = text.index("internal_power () {", start)
    while f'related_pin : "{related}"' not in text[block:block + 200]:
        block = text.index("internal_power () {", block + 1)
    table = re.search(rf'{key} \("[^"]*"\) \{{.*?values\((.*?)\);', text[block:], re.S)
    rows = re.findall(r'"([^"]*)"', table[1])
    return float(rows[i].split(",")[j])


@pytest.mark.parametrize("name,pin,case", [("unripple_inv_1", "A", "char_inv_1_energy.sp"), ("unripple_addonel_1", "CI", "char_addonel_1_energy.sp")],
                         ids=["inv_1", "addonel_1"])
def test_internal_energy_of_each_edge_matches_a_second_simulation(tmp_path, characterised, name, pin, case):
    deck = (CASES / case).read_text()
    deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(extracted(name)))
    out = ngspice(deck, tmp_path)
    printed = [float(v) * 1e12 for v in re.search(r"^ENERGY (.*)$", out, re.M)[1].split()]
    simulated = {"rise": printed[0], "fall": printed[1]}
    figures = characterised(name)
    (table,) = [table for arc, table in figures["arcs"] if arc.pin == pin]
    lib = ROOT / "lib/unripple__tt_025C_1v80.lib"
    # both edges of both cells lie well away from zero, so each takes the relative bound
    assert simulated["rise"] > 0.004 and simulated["fall"] < -0.0005
    for edge, energy in simulated.items():
        run = table[f"{edge}_power"][0][0]
        committed = energy_value(lib, name, pin, f"{edge}_power", 2, 3)
        print(f"{name} {pin} output {edge}: deck {energy:.6f} pJ, this run {run:.6f} pJ ({100 * (run / energy - 1):+.2f}%), "
              f"Liberty {committed:.6f} pJ ({100 * (committed / energy - 1):+.2f}%)")
        assert run == pytest.approx(energy, rel=0.03)
        assert committed == pytest.approx(energy, rel=0.03)
    if len(printed) > 2:
        # the CI source's energy on its rise is the pin's rising capacitance times VDD squared
        source = printed[2]
        run = figures["capacitance"][pin][0] * TT.vdd ** 2
        committed = pin_value(lib, name, pin, "rise_capacitance") * TT.vdd ** 2
        print(f"{pin} source on its rise: deck {source:.6f} pJ, this run {run:.6f} pJ ({100 * (run / source - 1):+.2f}%), "
              f"Liberty {committed:.6f} pJ ({100 * (committed / source - 1):+.2f}%)")
        assert run == pytest.approx(source, rel=0.03)
        assert committed == pytest.approx(source, rel=0.03)


def test_slice_pass_node_reaches_the_rails_at_ss(tmp_path):
    ss = next(c for c in config.corners(ROOT) if c.name == "ss")
    for name, idle in (("unripple_addonel_1", 0), ("unripple_addoneh_1", 1)):
        description = cells.load(name)
        lines = ch.header(ss, f"pass node of {name} at ss") + [f'.include "{extracted(name)}"']
        lines += [f"xdut {' '.join(p.lower() for p in description.ports)} {name}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
                  f"vvpb vpb 0 {ss.vdd}", f"vvpwr vpwr 0 {ss.vdd}"]
        lines += [f"v{p.lower()} {p.lower()} 0 0" for p in description.inputs] + [".control"]
        for k, state in enumerate(ch.states(description)):
            lines += [f"alter v{p.lower()} dc = {v * ss.vdd}" for p, v in state.items()]
            lines += ["op", f'echo "NODE {k} $&v(xdut.x)"', "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        out = ngspice("\n".join(lines), tmp_path / name)
        found = {int(k): float(v) for k, v in re.findall(r"^NODE (\d+) (\S+)$", out, re.M)}
        for k, state in enumerate(ch.states(description)):
            wanted = (state["CI"] if state["A"] else idle) * ss.vdd
            print(name, state, f"X = {found[k]:.4f} V, wanted {wanted} V")
            assert abs(found[k] - wanted) <= 0.1 * ss.vdd


def test_mux_select_arc_holds_with_a_driven_data_pin(tmp_path):
    # second review, case 3: the data pins drive only gates, so the select arc holds with a real driver
    deck = (CASES / "mux2i_1_driven_select.sp").read_text()
    deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(extracted("unripple_mux2i_1")))
    deck = deck.replace("{DRIVER}", str(extracted("unripple_inv_1")))
    out = ngspice(deck, tmp_path)
    ideal = float(re.search(r"^IDEAL (\S+) ", out, re.M)[1]) * 1e9
    driven = float(re.search(r"^DRIVEN (\S+) ", out, re.M)[1]) * 1e9
    table = table_value(ROOT / "lib/unripple__tt_025C_1v80.lib", "unripple_mux2i_1", "S", "cell_fall", 2, 3)
    print(f"S to Y fall: table {table:.5f} ns, ideal A1 {ideal:.5f} ns, A1 from unripple_inv_1 {driven:.5f} ns")
    assert table == pytest.approx(ideal, rel=0.02)
    assert table == pytest.approx(driven, rel=0.05)


def sense_table_value(lib, cell, related, sense, key, i, j):
    """One entry of the table of the arc from related with the given timing sense."""
    text = lib.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find('cell ("', start + 1)
    for group in re.finditer(r'timing \(\) \{\s*related_pin : "([^"]*)";\s*timing_sense : "([^"]*)";', text[start:end if end > 0 else None]):
        if group[1] == related and group[2] == sense:
            table = re.search(rf'{key} \("[^"]*"\) \{{.*?values\((.*?)\);', text[start + group.end():], re.S)
            return float(re.findall(r'"([^"]*)"', table[1])[i].split(",")[j])
    raise AssertionError(f"{cell} has no {sense} arc from {related}")


@pytest.fixture(scope="module")
def mux_histories(tmp_path_factory):
    deck = (CASES / "mux2i_1_select_history.sp").read_text()
    deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(extracted("unripple_mux2i_1")))
    out = ngspice(deck, tmp_path_factory.mktemp("mux_history"))
    found = {}
    for a0, a1, edge, output, history, value in re.findall(r"^ARC A0=(\d) A1=(\d) S (\w+) Y (\w+) (\w+) (\S+)$", out, re.M):
        found.setdefault((a0, a1, edge, output), {})[history] = float(value) * 1e9
    return found


# (A0, A1, S edge, Y edge) and the arc of the table that holds it
MUX_SELECT_ARCS = [(("0", "1", "rise", "fall"), "negative_unate", "cell_fall"), (("0", "1", "fall", "rise"), "negative_unate", "cell_rise"),
                   (("1", "0", "rise", "rise"), "positive_unate", "cell_rise"), (("1", "0", "fall", "fall"), "positive_unate", "cell_fall")]


@pytest.mark.parametrize("case,sense,key", MUX_SELECT_ARCS, ids=["rise-fall", "fall-rise", "rise-rise", "fall-fall"])
def test_mux_select_arc_holds_after_any_history(mux_histories, case, sense, key):
    # a select edge 4 ns after the opposite one (as the characteriser runs it), the first edge after the
    # operating point, and an edge after the deselected data pin pulsed: an inner node left floating by an
    # earlier edge would tell them apart
    delays = mux_histories[case]
    table = sense_table_value(ROOT / "lib/unripple__tt_025C_1v80.lib", "unripple_mux2i_1", "S", sense, key, 2, 3)
    print(f"A0={case[0]} A1={case[1]} S {case[2]} to Y {case[3]}: table {table:.5f} ns, simulated {delays}")
    assert sorted(delays) == ["op", "q", "t"]
    for history, delay in delays.items():
        assert delay == pytest.approx(table, rel=0.02), history


@pytest.fixture(scope="module")
def slice_driven_ci(tmp_path_factory):
    deck = (CASES / "addone_driven_ci.sp").read_text()
    deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{ADDONEL}", str(extracted("unripple_addonel_1")))
    deck = deck.replace("{ADDONEH}", str(extracted("unripple_addoneh_1"))).replace("{DRIVER}", str(extracted("unripple_inv_1")))
    out = ngspice(deck, tmp_path_factory.mktemp("slice_driven_ci"))
    names = ["lfall", "lrise", "hrise", "hfall"]
    ideal = dict(zip(names, (float(v) * 1e9 for v in re.search(r"^IDEAL (\S+) (\S+) (\S+) (\S+)$", out, re.M).groups())))
    driven = dict(zip(names, (float(v) * 1e9 for v in re.search(r"^DRIVEN (\S+) (\S+) (\S+) (\S+)$", out, re.M).groups())))
    return ideal, driven


SLICE_DRIVEN_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss (plan:miss:slice_a_arc_driven): a slice's A to Y arc, with CI held by the previous "
                                      "slice's inverter instead of a source, is up to a third slower than its table")


@pytest.mark.parametrize("cell,edge,sense,key", [
    ("unripple_addonel_1", "lfall", "negative_unate", "cell_fall"), ("unripple_addonel_1", "lrise", "negative_unate", "cell_rise"),
    ("unripple_addoneh_1", "hrise", "positive_unate", "cell_rise"), ("unripple_addoneh_1", "hfall", "positive_unate", "cell_fall")],
    ids=["addonel-fall", "addonel-rise", "addoneh-rise", "addoneh-fall"])
def test_slice_a_arc_with_a_driven_ci(slice_driven_ci, cell, edge, sense, key, request):
    # the review's question of the slices: CI is held in the block by the previous slice's output inverter,
    # which must charge the pass node when A opens the gate onto a high CI (addonel) or discharge it onto a low CI (addoneh)
    if edge in ("lfall", "hrise"):
        request.applymarker(SLICE_DRIVEN_MISS)
    ideal, driven = slice_driven_ci
    table = sense_table_value(ROOT / "lib/unripple__tt_025C_1v80.lib", cell, "A", sense, key, 2, 3)
    print(f"{cell} A to Y ({edge}): table {table:.5f} ns, ideal CI {ideal[edge]:.5f} ns, CI from unripple_inv_1 {driven[edge]:.5f} ns")
    assert table == pytest.approx(ideal[edge], rel=0.02)
    assert table == pytest.approx(driven[edge], rel=0.05)


@pytest.mark.parametrize("order", [(1e-11, 4e-11), (4e-11, 1e-11)])
def test_full_adder_worst_side_state_in_either_order(order):
    fa = cells.load("unripple_fa_1")
    found = ch.arcs(fa)
    first = found[0]
    assert (first.pin, first.output, first.sense) == ("A", "CO", "positive_unate")
    assert first.states == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    senses = {(a.pin, a.output): set() for a in found}
    for arc in found:
        senses[arc.pin, arc.output].add(arc.sense)
    assert senses["A", "S"] == {"positive_unate", "negative_unate"}
    grid = ([0.01, 0.02], [0.001, 0.002])
    results, leaks = fake_runs(fa, grid, list(order))
    table = ch.tables(fa, TT, grid, results, leaks, reference=(0, 0))["arcs"][0][1]
    assert table["cell_rise"][1][0] == pytest.approx(max(order) * 2 * 1e9, rel=1e-9)


def test_full_adder_sum_delay_ignores_the_load_on_sn(tmp_path):
    # second review, case 2: SN is restored from S, so a load on SN must not slow S
    deck = (CASES / "fa_1_sn_load.sp").read_text()
    deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(extracted("unripple_fa_1")))
    out = ngspice(deck, tmp_path)
    delays = {load: float(value) * 1e9 for load, value in re.findall(r"^SUM (\S+) (\S+)$", out, re.M)}
    print(f"A to S with SN at 0.5 fF and 20 fF: {delays} ns")
    light, heavy = delays["0.5f"], delays["20f"]
    assert heavy == pytest.approx(light, rel=0.02)


@pytest.fixture(scope="module")
def fa_output_loads(tmp_path_factory):
    deck = (CASES / "fa_1_output_loads.sp").read_text()
    deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(extracted("unripple_fa_1")))
    out = ngspice(deck, tmp_path_factory.mktemp("fa_loads"))
    found = {}
    for line in re.findall(r"^LOAD (.*)$", out, re.M):
        words = line.split()
        loaded, load = words[0], words[1]
        for output, value in zip(words[2::2], words[3::2]):
            found.setdefault((loaded, output), {})[load] = float(value) * 1e9
    return found


@pytest.mark.parametrize("loaded,output", [("co", "s"), ("co", "sn"), ("s", "co"), ("s", "sn"), ("sn", "co"), ("sn", "s")])
def test_full_adder_output_delay_ignores_another_output_load(fa_output_loads, loaded, output):
    # the characteriser measures CO, S and SN in one transient, each at the grid's load
    delays = fa_output_loads[loaded, output]
    print(f"{output} with {loaded} at 0.5 fF and 156.565 fF: {delays} ns")
    assert delays["156.565f"] == pytest.approx(delays["0.5f"], rel=0.02)


def test_every_transient_sets_the_load_of_every_output():
    fa = cells.load("unripple_fa_1")
    grid = ([0.01, 0.1], [0.0005, 0.01])
    text = ch.deck(fa, TT, Path("fa.spice"), grid)
    blocks = text.split("\ntran ")[:-1]
    plan = ch.transients(fa, TT, grid)
    assert len(blocks) == len(plan)
    measures = text.split("\ntran ")[1:]
    for block, measured, transient in zip(blocks, measures, plan):
        loads = dict(re.findall(r"alter cload_(\w+) = (\S+)", block.split("op\n")[-1].split("destroy all")[-1]))
        assert set(loads) == {o.lower() for o in fa.outputs}, transient
        assert {o.lower() for o in transient.group} == {"co", "s", "sn"}
        for output, value in loads.items():
            assert float(value) == pytest.approx(grid[1][transient.j] * 1e-12, rel=1e-6, abs=0), (transient, output)
            # the charge that each load takes on each edge
            for edge in "12":
                assert re.search(rf"^meas tran ql{edge}_{output} integ i\(vload_{output}\) from=", measured, re.M), (transient, output)


def test_transients_serve_every_arc_point_once():
    fa = cells.load("unripple_fa_1")
    grid = ([0.01, 0.1], [0.0005, 0.01])
    plan = ch.transients(fa, TT, grid)
    served = [run for transient in plan for run in transient.runs]
    found = ch.arcs(fa)
    wanted = [(a, s, i, j) for a, arc in enumerate(found) for s in range(len(arc.states)) for i in range(2) for j in range(2)]
    assert sorted((a, s, i, j) for _, a, s, i, j in served) == sorted(wanted)
    # three pins in four side states each, at every grid point
    assert len(plan) == 3 * 4 * 4
    for transient in plan:
        for _, a, s, _, _ in transient.runs:
            assert found[a].pin == transient.pin and found[a].states[s] == transient.state
            assert found[a].output in transient.group


@pytest.mark.parametrize("size", [1, 7, 1000])
def test_parts_cover_every_transient_once_in_order(size):
    fa = cells.load("unripple_fa_1")
    grid = ch.kit_grid(fa.kit, TT)
    split = ch.parts(fa, TT, grid, size)
    assert [t for part in split for t in part.transients] == ch.transients(fa, TT, grid)
    assert all(len(part.transients) <= size for part in split)
    assert [part.leakage for part in split] == [True] + [False] * (len(split) - 1)


def test_energy_takes_off_the_charge_of_every_output_that_rises():
    # A rising with B and CI apart: CO and SN rise and S falls; A falling: S rises and CO and SN fall
    fa = cells.load("unripple_fa_1")
    grid = ([0.01], [0.01])
    results, leaks = fake_runs(fa, grid, [1e-11, 1e-11])
    # a charge for each output and edge, each sum of them apart from every other
    charges = {"ql1_co": 2e-16, "ql1_s": 3e-16, "ql1_sn": 5e-16, "ql2_co": 7e-16, "ql2_s": 11e-16, "ql2_sn": 13e-16}
    for values, _ in results.values():
        values.update(charges)
    figures = ch.tables(fa, TT, grid, results, leaks, reference=(0, 0))
    leak = 1e-10 * ch.window(0.01, 0.01, fa.settle_ns)[1]
    checked = 0
    for arc, table in figures["arcs"]:
        if (arc.pin, arc.output, arc.sense) == ("A", "CO", "positive_unate"):
            # the pin's rising edge (qp1 = -1 fC) charges the loads of CO and SN
            expected = (1e-15 - charges["ql1_co"] - charges["ql1_sn"]) * TT.vdd - leak
            assert table["rise_power"][0][0] * 1e-12 == pytest.approx(expected, rel=1e-9, abs=0)
            checked += 1
        if (arc.pin, arc.output, arc.sense) == ("A", "S", "negative_unate"):
            # the pin's falling edge (qp2 = -10 fC) charges the load of S alone
            expected = (1e-14 - charges["ql2_s"]) * TT.vdd - leak
            assert table["rise_power"][0][0] * 1e-12 == pytest.approx(expected, rel=1e-9, abs=0)
            checked += 1
    assert checked == 2
