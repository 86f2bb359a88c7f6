import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from unripple.blocks import adder as block
from unripple import config
from unripple.characterise import arcs as ch
from unripple.blocks import model
from unripple.characterise import runner
from unripple.blocks import spef
from unripple.blocks import timing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/timing"
TT = next(c for c in config.corners(ROOT) if c.name == "tt")


def test_spef_spells_out_the_name_map_and_units():
    nets = spef.read(CASES / "small.spef")
    assert sorted(nets) == ["a", "y"]
    a = nets["a"]
    assert a.pins == [(None, "a"), ("x1", "A")]
    # femtofarads are compared with no absolute tolerance, which would otherwise swallow them whole
    fF = lambda value: pytest.approx(value * 1e-15, rel=1e-9, abs=0)
    assert a.total == fF(3.2)
    assert a.grounded == [("a", fF(1.0)), ("a:1", fF(1.5)), ("x1:A", fF(0.5))]
    assert a.coupled == [("x1:A", "y:1", fF(0.2))]
    assert a.resistors == [("a", "a:1", 10.0), ("a:1", "x1:A", 20.0)]
    # the grounded and coupled capacitance add up to the net's total
    assert sum(c for _, c in a.grounded) + sum(c for _, _, c in a.coupled) == pytest.approx(a.total, rel=1e-9, abs=0)
    assert nets["y"].pins == [("x1", "Y"), ("x2", "A"), (None, "y")]


@pytest.mark.parametrize("case,cause", [("absent.spef", "missing"), ("cut.spef", "has no \\*END"),
                                        ("unknown_name.spef", "\\*9 is not in the name map")])
def test_missing_or_garbled_spef_fails(case, cause):
    with pytest.raises(spef.SpefError, match=cause):
        spef.read(CASES / case)


def test_spice_node_names_are_one_to_one():
    names = ["a[0]:1", "a_0_:1", "a_0__1", "x1:A", "x1_A"]
    assert len({spef.node_name(n) for n in names}) == len(names)
    assert all(re.fullmatch(r"w_[A-Za-z0-9_]+", spef.node_name(n)) for n in names)


def test_sta_log_gives_each_query_its_paths_worst_first():
    found = timing.parse_sta((CASES / "sta_two.out").read_text())
    assert sorted(found) == ["first", "second"]
    first = found["first"][0]
    assert [p.pin for p in first.points] == ["a", "x1/A", "x1/Y", "x2/A", "x2/Y", "y"]
    assert first.end.arrival == pytest.approx(0.0703, abs=1e-9) and first.at("x1/Y").edge == "f"
    assert len(found["second"]) == 2 and found["second"][0].end.arrival == pytest.approx(0.06, abs=1e-9)


@pytest.mark.parametrize("case,cause", [("sta_cut.out", "stops before its last query"), ("sta_nopath.out", "found no path"),
                                        ("sta_garbled.out", r"sta:14: unparsed row '0.03000    0.03O20 v x1/Y \(unripple_inv_1\)'")])
def test_sta_log_that_is_cut_or_empty_fails(case, cause):
    with pytest.raises(timing.TimingError, match=cause):
        timing.parse_sta((CASES / case).read_text())


def test_error_sign_and_size():
    assert timing.error(0.9, 1.0) == pytest.approx(-0.1, abs=1e-12)
    assert timing.error(1.1, 1.0) == pytest.approx(0.1, abs=1e-12)
    with pytest.raises(timing.TimingError):
        timing.error(1.0, 0.0)


@pytest.mark.parametrize("sta,spice,ok", [(1.0999, 1.0, True), (1.1001, 1.0, False), (0.9001, 1.0, True), (0.8999, 1.0, False)])
def test_tolerance_holds_to_ten_percent_either_way(sta, spice, ok):
    row = timing.Compared("tt", "case", "a", "y", "r", sta, spice)
    assert timing.within(row) is ok


def fake_path(start, delay, end="y"):
    return timing.Path_([timing.Point(start, "r", 0.0), timing.Point(end, "r", delay)])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_slowest_true_path_in_any_order(monkeypatch, order):
    # the slowest path (from c) is false; of the two true ones the slower (from b) is taken, in any order
    paths = [fake_path("a", 1.0), fake_path("b", 2.0), fake_path("c", 3.0)]

    def carried(_, start, nets, want=None):
        if start == "c":
            raise timing.TimingError("no vector")
        return {"vector of": start}, {}

    monkeypatch.setattr(timing, "sensitise", carried)
    monkeypatch.setattr(timing, "path_edges", lambda netlist, path, through=None: {})
    found, (vector, _) = timing.slowest_true([paths[i] for i in order], lambda path: path.end.pin, None, None, "of the case")
    assert found.start.pin == "b" and vector == {"vector of": "b"}


def test_no_true_path_fails(monkeypatch):
    def never(*args, **kwargs):
        raise timing.TimingError("no vector")

    monkeypatch.setattr(timing, "sensitise", never)
    monkeypatch.setattr(timing, "path_edges", lambda netlist, path, through=None: {})
    with pytest.raises(timing.TimingError, match="none of STA's 2 slowest paths of the case"):
        timing.slowest_true([fake_path("a", 1.0), fake_path("b", 2.0)], lambda path: path.end.pin, None, None, "of the case")


def test_sta_at_a_grid_point_equals_the_table_entry(tmp_path):
    # a hand reading of the Liberty table: at the reference slew and load STA interpolates nothing
    lib = ROOT / "lib" / f"{TT.lib_name}.lib"
    grid = ch.kit_grid("sky130_fd_sc_hd__buf_2", TT)
    i, j = ch.reference_point(*grid)
    text = lib.read_text()
    start = text.index('cell ("unripple_buf_2")')
    table = re.search(r'cell_rise \("[^"]*"\) \{.*?values\((.*?)\);', text[start:], re.S)
    wanted = float(re.findall(r'"([^"]*)"', table[1])[i].split(",")[j])
    script = "\n".join([f"read_liberty {lib}", f"read_verilog {CASES / 'one_buffer.v'}", "link_design one_buffer",
                        "create_clock -name virtual -period 100", "set_input_delay 0 -clock virtual [all_inputs]",
                        "set_output_delay 0 -clock virtual [all_outputs]", f"set_input_transition {grid[0][i]} [all_inputs]",
                        f"set_load {grid[1][j]} [all_outputs]", 'puts "QUERY rise"',
                        "report_checks -rise_to [get_ports x] -fields {input_pins} -digits 5", 'puts "QUERY end"', "exit", ""])
    path = tmp_path / "sta.tcl"
    path.write_text(script)
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True).stdout
    found = timing.parse_sta(out)["rise"][0]
    print(out[-1500:], wanted)
    assert found.at("u/X").arrival == pytest.approx(wanted, abs=2e-5)


@pytest.mark.parametrize("case, tolerance", [("one_buffer.spef", 0.01), ("one_buffer_long.spef", 0.03)])
def test_deck_delay_matches_sta_on_one_buffer_with_wires(tmp_path, case, tolerance):
    # a second simulation of the check's own kind: STA and the deck on one buf_2 between two routed wires,
    # where STA reads the table that the characteriser wrote from a lone cell. The long output wire (2 kOhm,
    # 17 fF) moves the delay by about 60 ps, so a deck that doubled every wire resistance would read it 10%
    # slower than STA.
    netlist = block.Netlist("one_buffer", {"a": 0}, {"x": 0})
    netlist.add("u", "buf_2", A="a", X="x")
    spef_path = CASES / case
    grid = ch.kit_grid("sky130_fd_sc_hd__buf_2", TT)
    slew = grid[0][ch.reference_point(*grid)[0]]
    asked = [("rise", "-rise_to [get_ports x]", []), ("fall", "-fall_to [get_ports x]", [])]
    paths = timing.run_sta(timing.sta_script(TT, ROOT, CASES / "one_buffer.v", "one_buffer", spef_path, slew, asked), tmp_path / "sta")
    deck = timing.spice_deck(netlist, spef.read(spef_path), TT, ROOT, "build/extracted", {}, "a",
                             [("buf", spef.node_name("a"), spef.node_name("x"), "r", "r")], slew, 2.0)
    measured = timing.run_spice(deck, tmp_path / "spice")
    for label, edge in (("rise", "r"), ("fall", "f")):
        sta = paths[label][0].end.arrival
        print(f"{case}: a to x, x {label}: STA {sta * 1000:.2f} ps, ngspice {measured['buf', edge] * 1000:.2f} ps")
        assert sta == pytest.approx(measured["buf", edge], rel=tolerance)


@pytest.fixture(scope="module")
def adder():
    netlist = block.adder(block.ADDER16, "adder16", wrapped=True)
    return netlist, model.Model(netlist)


def test_carry_paths_name_every_block_driver(adder):
    netlist, _ = adder
    assert timing.carry_paths(netlist) == [(1, "b0_fa_1/CO", "b1_mux_co/Y"), (2, "b1_mux_co/Y", "b2_mux_co/Y"),
                                           (3, "b2_mux_co/Y", "b3_mux_co/Y"), (4, "b3_mux_co/Y", "b4_mux_co/Y")]


def test_sensitised_vector_carries_the_edge_along_the_chain(adder):
    netlist, switches = adder
    chain = ["b1_cin", "b2_cin", "b3_cin", "b4_cin", "co_core"]
    vector, senses = timing.sensitise(switches, "ci", chain, count=50)
    assert senses == {net: "r" for net in chain}
    for level in (0, 1):
        values = {bit: np.array([value], dtype=np.uint8) for bit, value in vector.items()}
        values["ci"] = np.array([level], dtype=np.uint8)
        nets = switches.run(values)
        assert all(int(nets[net][0]) == level for net in chain)


def test_false_path_finds_no_vector_within_its_count(adder):
    # b[2] through its own full adder's carry and the block's P cannot move the carry-out: the sum of the
    # block's S0 and one is the same whichever way b[2] goes
    _, switches = adder
    with pytest.raises(timing.TimingError, match="no vector in 200 tries"):
        timing.sensitise(switches, "b[2]", ["b_buf_2", "b1_c_0", "b1_s0n_1", "b1_zs_1", "b1_p_1", "b1_selnco", "b2_cin"], count=200)


def test_deck_puts_every_wire_element_and_pin_node(tmp_path):
    netlist = block.Netlist("case", {"a": 0}, {"y": 0})
    netlist.add("x1", "inv_1", A="a", Y="y")
    netlist.add("x2", "inv_1", A="y", Y="z")
    nets = spef.read(CASES / "small.spef")
    deck = timing.spice_deck(netlist, nets, TT, ROOT, "build/extracted", {}, "a", [("p", spef.node_name("a"), spef.node_name("x2:Y") , "r", "r")],
                             0.05, 1.0)
    print(deck[-2500:])
    assert f"xx1 {spef.node_name('x1:A')} 0 0 vdd vdd {spef.node_name('x1:Y')} unripple_inv_1" in deck
    resistors = re.findall(r"^rw\d+ (\S+) (\S+) (\S+)$", deck, re.M)
    assert (spef.node_name("a:1"), spef.node_name("x1:A"), "20") in resistors and len(resistors) == 5
    grounded = re.findall(r"^cw\d+ (\S+) 0 (\S+)$", deck, re.M)
    coupled = re.findall(r"^cw\d+ (\S+) (w_\S+) (\S+)$", deck, re.M)
    # the coupling capacitor that both nets list is in the deck once: 4.6 fF grounded and 0.2 fF coupled
    assert coupled == [(spef.node_name("x1:A"), spef.node_name("y:1"), "2e-16")]
    assert sum(float(c) for _, c in grounded) + sum(float(c) for _, _, c in coupled) == pytest.approx(4.8e-15, rel=1e-6, abs=0)


def test_deck_stops_where_the_two_nets_disagree_on_a_coupling_capacitor(tmp_path):
    netlist = block.Netlist("case", {"a": 0}, {"y": 0})
    netlist.add("x1", "inv_1", A="a", Y="y")
    netlist.add("x2", "inv_1", A="y", Y="z")
    text = (CASES / "small.spef").read_text().replace("3 *2:1 *3:A 0.2", "3 *2:1 *3:A 0.3")
    (tmp_path / "disagree.spef").write_text(text)
    nets = spef.read(tmp_path / "disagree.spef")
    with pytest.raises(timing.TimingError, match="coupling capacitor between x1:A and y:1"):
        timing.spice_deck(netlist, nets, TT, ROOT, "build/extracted", {}, "a", [("p", spef.node_name("a"), spef.node_name("x2:Y"), "r", "r")],
                          0.05, 1.0)


def test_coupling_to_a_net_outside_the_deck_goes_to_ground():
    nets = spef.read(CASES / "small.spef")
    lines = spef.deck_lines({"a": nets["a"]})
    grounded = [line.split() for line in lines if line.startswith("cw")]
    # net a alone: its three grounded capacitors, and its coupling capacitor to y held at ground
    assert [g[2] for g in grounded] == ["0"] * 4
    assert [spef.node_name("x1:A"), "0", "2e-16"] in [g[1:] for g in grounded]
    assert sum(float(g[3]) for g in grounded) == pytest.approx(3.2e-15, rel=1e-6, abs=0)
    # both nets: the same capacitor once, between them
    both = spef.deck_lines(nets)
    assert sum(1 for line in both if line.endswith(" 2e-16")) == 1


def small_block(side_from_start):
    """a drives x1 into the nand x2, whose side input n2 comes from b through x3, or from a through x7 and x3."""
    netlist = block.Netlist("case", {"a": 0, "b": 0}, {"y": 0})
    netlist.add("x1", "inv_1", A="a", Y="n1")
    if side_from_start:
        netlist.add("x7", "inv_1", A="a", Y="n3")
        netlist.add("x3", "inv_1", A="n3", Y="n2")
    else:
        netlist.add("x3", "inv_1", A="b", Y="n2")
    netlist.add("x2", "nand2_1", A="n1", B="n2", Y="y")
    netlist.add("x4", "inv_1", A="n1", Y="z")
    netlist.add("x6", "inv_1", A="z", Y="w")
    netlist.add("x8", "inv_1", A="b", Y="v")
    return netlist


def test_path_deck_holds_the_path_its_loads_and_the_side_input_drivers():
    netlist = small_block(side_from_start=False)
    cut = timing.deck_cells(netlist, model.Model(netlist), {"b": 0}, "a", ["a", "x1/A", "x1/Y", "x2/A", "x2/Y"])
    # x1 and x2 on the path, x4 on its net n1 with its own load x6, x3 holding the side input n2; nothing
    # beyond, and not the load x8 of the held input b
    assert cut.instances == {"x1", "x2", "x3", "x4", "x6"}
    assert cut.held == {"b": 0}
    netlist = small_block(side_from_start=False)
    cut = timing.deck_cells(netlist, model.Model(netlist), {"b": 1}, "a", ["a", "x1/A", "x1/Y", "x2/A", "x2/Y"])
    assert cut.held == {"b": 1}


def test_side_input_that_the_start_moves_is_driven_by_its_cone():
    netlist = small_block(side_from_start=True)
    cut = timing.deck_cells(netlist, model.Model(netlist), {"b": 0}, "a", ["a", "x1/A", "x1/Y", "x2/A", "x2/Y"])
    assert cut.instances == {"x1", "x2", "x3", "x4", "x6", "x7"}
    assert cut.held == {}


def test_path_deck_names_a_cell_that_the_netlist_lacks():
    netlist = small_block(side_from_start=False)
    with pytest.raises(timing.TimingError, match="passes x9"):
        timing.deck_cells(netlist, model.Model(netlist), {"b": 0}, "a", ["a", "x9/A", "x9/Y"])


def test_path_deck_drives_held_nets_at_their_drivers_and_loads_only_its_outputs(tmp_path):
    netlist = block.Netlist("case", {"a": 0}, {"y": 0})
    netlist.add("x1", "inv_1", A="a", Y="y")
    netlist.add("x2", "inv_1", A="y", Y="z")
    nets = spef.read(CASES / "small.spef")
    cut = timing.Cut({"x2"}, {"y": 1})
    deck = timing.spice_deck(netlist, nets, TT, ROOT, "build/extracted", {}, "a", [("p", spef.node_name("y"), spef.node_name("x2:Y"), "f", "r")],
                             0.05, 1.0, cut)
    print(deck[-1500:])
    assert "xx1 " not in deck and f"xx2 {spef.node_name('x2:A')} " in deck
    # y is held high at its driver's pin, and nothing drives a, which no cell of the deck reads
    sources = re.findall(r"^vin_\d+ (\S+) 0 (.*)$", deck, re.M)
    assert sources == [(spef.node_name("x1:Y"), f"{TT.vdd:g}")]
    # the output y is in the deck through its wire, so it carries its load
    assert re.search(rf"^cout_\d+ {re.escape(spef.node_name('y'))} 0 5\.0+e-15$", deck, re.M)
    # net a is not in the deck, so y's coupling capacitor to it goes to ground
    assert f"{spef.node_name('x1:A')} {spef.node_name('y:1')} 2e-16" not in deck
    assert re.search(rf"^cw\d+ {re.escape(spef.node_name('y:1'))} 0 2e-16$", deck, re.M)


def test_path_deck_agrees_with_the_whole_block_deck(tmp_path):
    # block 4's carry-in to carry-out of the routed block at tt, both edges, in the carry chain's path deck
    # and in the deck of the whole block, with the same vector and window
    block_folder = ROOT / "build/block"
    netlist = model.read_verilog(block_folder / "adder16.v")
    switches = model.Model(netlist)
    spef_path = block_folder / f"adder16_{timing.RULES['tt']}.spef"
    nets = spef.read(spef_path)
    grid = ch.kit_grid("sky130_fd_sc_hd__buf_2", TT)
    slew = grid[0][ch.reference_point(*grid)[0]]
    chain = timing.carry_paths(netlist)
    k, carry_in, carry_out = chain[-1]
    assert k == 4
    asked = [query for query in timing.queries(netlist) if query[0] == "chain"]
    script = timing.sta_script(TT, ROOT, block_folder / "adder16.v", "adder16", spef_path, slew, asked)
    path = timing.run_sta(script, tmp_path / "sta")["chain"][0]
    end = path.at(carry_out)
    assert path.start.pin == "ci" and [p.pin for p in path.points if p.pin in {c for _, c, _ in chain}] == [c for _, c, _ in chain]
    vector, senses = timing.sensitise(switches, "ci", [timing.net_of(netlist, pin) for _, *pins in chain for pin in pins])
    pair = (f"carry{k}", spef.node_name(carry_in.replace("/", ":")), spef.node_name(carry_out.replace("/", ":")),
            senses[timing.net_of(netlist, carry_in)], senses[timing.net_of(netlist, carry_out)])
    cut = timing.deck_cells(netlist, switches, vector, "ci", [p.pin for p in path.points[:path.points.index(end) + 1]])
    print(f"path deck: {len(cut.instances)} of {len(netlist.instances)} cells")
    assert len(cut.instances) < len(netlist.instances) / 2
    window = timing.window_ns(end.arrival - path.start.arrival)
    decks = {name: timing.spice_deck(netlist, nets, TT, ROOT, "build/extracted", vector, "ci", [pair], slew, window, part)
             for name, part in (("path", cut), ("whole", None))}
    with runner.Pool(2) as pool:
        futures = {name: pool.submit(timing.run_spice, deck, tmp_path / name, pool) for name, deck in decks.items()}
        measured = {name: future.result() for name, future in futures.items()}
    for edge in ("r", "f"):
        found, wanted = measured["path"][f"carry{k}", edge], measured["whole"][f"carry{k}", edge]
        print(f"block {k} C to CO, {edge}: path deck {found * 1000:.1f} ps, whole-block deck {wanted * 1000:.1f} ps")
        assert found == pytest.approx(wanted, rel=0.01)


@pytest.mark.parametrize("value", ["0", "1", "-1e-3", "tight"])
def test_reltol_outside_zero_to_one_or_garbled_stops(capsys, value):
    with pytest.raises(SystemExit) as stopped:
        timing.main(["--reltol", value, "--out", "nowhere"])
    assert stopped.value.code == 2 and "--reltol" in capsys.readouterr().err


def test_deck_takes_its_relative_tolerance():
    netlist = block.Netlist("case", {"a": 0}, {"y": 0})
    netlist.add("x1", "inv_1", A="a", Y="y")
    netlist.add("x2", "inv_1", A="y", Y="z")
    nets = spef.read(CASES / "small.spef")
    pairs = [("p", spef.node_name("a"), spef.node_name("x2:Y"), "r", "r")]
    assert " reltol=0.001 " in timing.spice_deck(netlist, nets, TT, ROOT, "build/extracted", {}, "a", pairs, 0.05, 1.0)
    assert " reltol=0.0001 " in timing.spice_deck(netlist, nets, TT, ROOT, "build/extracted", {}, "a", pairs, 0.05, 1.0, reltol=1e-4)


# the comparison, the balance and the verdict

def one_block_plan(p_ready, s_ready, data_arrivals=(0.2, 0.3)):
    """A plan of one block (k = 1) whose P reaches its carry-out NAND at p_ready and whose slowest data pin
    at s_ready, with the other data pin at the lesser of data_arrivals."""
    point = timing.Point
    path = lambda *points: timing.Path_([point(*p) for p in points])
    data_pins = ["b1_mux_0/A0", "b1_mux_0/A1"]
    paths = {
        "carry1_r": [path(("ci", "r", 0.0), ("c_in/Y", "r", 0.10), ("b1_mux_co/Y", "r", 0.35))],
        "carry1_f": [path(("ci", "f", 0.0), ("c_in/Y", "f", 0.12), ("b1_mux_co/Y", "f", 0.30))],
        "c1": [path(("ci", "r", 0.0), ("b1_nand_co/A", "r", 0.11))],
        "p1": [path(("a[1]", "r", 0.0), ("b1_nand_co/B", "f", p_ready))],
        "s1": [path(("a[1]", "r", 0.0), ("b1_mux_0/A0", "r", min(data_arrivals)), ("b1_mux_0/A1", "f", s_ready))],
    }
    asked = [("s1", "", data_pins)]
    worst = path(("a[1]", "r", 0.0), ("s[1]", "f", 0.9))
    ready = {1: path(("a[1]", "r", 0.0), ("b1_nand_co/B", "f", 0.4))}
    corner = config.Corner("tt", "tt", 1.8, 25.0)
    return timing.Plan(corner, paths, asked, worst, 0.9, [(1, "c_in/Y", "b1_mux_co/Y")], ready, {})


MEASURED = {("worst", "f"): 0.88, ("carry1", "r"): 0.26, ("carry1", "f"): 0.17, ("ready1", "f"): 0.41}


@pytest.mark.parametrize("p_ready, s_ready", [(0.6, 0.5), (0.5, 0.6)])
def test_balance_takes_the_later_of_p_and_the_data_pins(p_ready, s_ready):
    compared, balance = timing.compare(one_block_plan(p_ready, s_ready), MEASURED)
    ready, carry_in, true_p = balance[1]
    assert ready == pytest.approx(0.6, abs=1e-9) and carry_in == pytest.approx(0.11, abs=1e-9) and true_p == pytest.approx(0.4, abs=1e-9)


def test_compare_sets_each_sta_segment_beside_its_ngspice_edge():
    compared, _ = timing.compare(one_block_plan(0.6, 0.5), MEASURED)
    found = {(row.label, row.edge): (row.sta_ns, row.spice_ns) for row in compared}
    # the carry segment runs from the carry-in pin to the carry-out pin, not from the start
    assert found == {("slowest true path", "f"): pytest.approx((0.9, 0.88), abs=1e-9),
                     ("block 1 C to CO", "r"): pytest.approx((0.25, 0.26), abs=1e-9),
                     ("block 1 C to CO", "f"): pytest.approx((0.18, 0.17), abs=1e-9),
                     ("block 1 P ready", "f"): pytest.approx((0.4, 0.41), abs=1e-9)}


def test_compare_stops_on_an_edge_that_ngspice_did_not_measure():
    measured = {key: value for key, value in MEASURED.items() if key != ("carry1", "f")}
    with pytest.raises(timing.TimingError, match="did not measure carry1 with its output falling"):
        timing.compare(one_block_plan(0.6, 0.5), measured)


@pytest.mark.parametrize("spice_ns, code", [(1.0, 0), (0.9092, 0), (0.909, 1), (1.112, 1)])
def test_main_fails_past_the_tolerance(monkeypatch, tmp_path, capsys, spice_ns, code):
    # STA 1.0 ns against ngspice: 0.9092 ns is +9.99%, 0.909 ns +10.01%, and 1.112 ns -10.07%
    row = timing.Compared("tt", "slowest true path", "a", "y", "r", 1.0, spice_ns)
    monkeypatch.setattr(timing, "check", lambda **options: ([timing.Compared("tt", "block 1 C to CO", "c", "d", "f", 0.5, 0.5), row],
                                                             {"tt": {1: (0.6, 0.5, 0.4)}}, {"tt": 1.0}))
    assert timing.main(["--out", str(tmp_path)]) == code
    printed = capsys.readouterr().out
    assert ("BEYOND 10%" in printed) == bool(code)
    assert f"timing: {2 - code} of 2 within 10%" in printed and (tmp_path / "timing.json").is_file()


def test_queries_name_every_kind_of_path(adder):
    netlist, _ = adder
    asked = {label: options for label, options, _ in timing.queries(netlist)}
    inputs = [f"a[{i}]" for i in range(16)] + [f"b[{i}]" for i in range(16)] + ["ci"]
    assert all(f"from {bit}" in asked for bit in inputs)
    assert asked["chain"] == ("-from [get_ports ci] -through [get_pins b0_fa_1/CO] -through [get_pins b1_mux_co/Y] "
                              "-through [get_pins b2_mux_co/Y] -through [get_pins b3_mux_co/Y] -through [get_pins b4_mux_co/Y]")
    for k, size in ((1, 2), (2, 3), (3, 4), (4, 5)):
        assert {f"carry{k}_r", f"carry{k}_f", f"c{k}", f"p{k}", f"s{k}"} <= set(asked)
        assert sum(label.startswith(f"p{k} from ") for label in asked) == 2 * size


def test_ready_vector_merges_each_blocks_own_bits(adder):
    netlist, switches = adder
    ready = {}
    for k, start in ((1, "a[2]"), (2, "b[4]")):
        want = {f"b{k}_s0_0": "r"}
        found, _ = timing.sensitise(switches, start, list(want), count=50, want=want)
        ready[k] = (timing.Path_([timing.Point(start, "r", 0.0)]), want, found)
    vector = timing.ready_vector(netlist, switches, ready)
    assert "a[2]" not in vector and "b[4]" not in vector
    # each block's own operand bits come from its own vector
    assert vector["b[2]"] == ready[1][2]["b[2]"] == 0 and vector["a[4]"] == ready[2][2]["a[4]"] == 0
    ready[2] = (timing.Path_([timing.Point("a[1]", "r", 0.0)]), *ready[2][1:])
    with pytest.raises(timing.TimingError, match="block 2 starts at a\\[1\\], outside the block's own operand bits"):
        timing.ready_vector(netlist, switches, ready)


def test_plan_of_the_routed_block_gives_one_deck_a_path(tmp_path):
    block_folder = ROOT / "build/block"
    netlist = model.read_verilog(block_folder / "adder16.v")
    plan = timing.plan_corner(ROOT, netlist, TT, block_folder / f"adder16_{timing.RULES['tt']}.spef", tmp_path)
    assert sorted(plan.decks) == ["carry", "ready1", "ready2", "ready3", "ready4", "worst"]
    for name, deck in plan.decks.items():
        cells = int(re.search(r"routed wires included, (\d+) of its 147 cells", deck)[1])
        print(f"{name}: {cells} cells")
        assert cells < 147 / 2
    # the chain deck measures every block's carry-in to carry-out, and each P-ready deck its own block
    labels = lambda deck: sorted({label for label, _ in re.findall(r'echo "DELAY (\w+) (\w)', deck)})
    assert labels(plan.decks["carry"]) == ["carry1", "carry2", "carry3", "carry4"]
    for k in range(1, 5):
        assert labels(plan.decks[f"ready{k}"]) == [f"ready{k}"]


# a run that compares no path

EARLIER = '{"earlier": "result"}\n'


@pytest.mark.parametrize("argv", [["--corners"], ["--corners", "--out", "{out}"], ["--out", "{out}", "--corners"]])
def test_corners_without_a_name_is_a_usage_error(monkeypatch, tmp_path, capsys, argv):
    (tmp_path / "timing.json").write_text(EARLIER)
    monkeypatch.setattr(timing, "check", lambda **options: pytest.fail("timing ran with no corner named"))
    with pytest.raises(SystemExit) as stopped:
        timing.main([word.replace("{out}", str(tmp_path)) for word in argv])
    err = capsys.readouterr().err
    print(err)
    assert stopped.value.code == 2 and "--corners: expected at least one argument" in err
    assert (tmp_path / "timing.json").read_text() == EARLIER


def test_check_with_no_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "read_verilog", lambda path: block.Netlist("case", {}, {}))
    with pytest.raises(timing.TimingError, match="no corner chosen"):
        timing.check(root=ROOT, corners=[], out=tmp_path)
    monkeypatch.setattr(config, "corners", lambda root: [])
    with pytest.raises(timing.TimingError, match="the configuration lists no corner"):
        timing.check(root=ROOT, out=tmp_path)


def test_corner_outside_the_configuration_still_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "read_verilog", lambda path: block.Netlist("case", {}, {}))
    with pytest.raises(timing.TimingError, match="corners tt, xx are not all in the configuration"):
        timing.check(root=ROOT, corners=["tt", "xx"], out=tmp_path)


@pytest.mark.parametrize("count", [0, 1])
def test_result_of_no_path_never_replaces_the_earlier_one(monkeypatch, tmp_path, capsys, count):
    # one compared path writes its result; none fails and leaves the earlier result as it was
    (tmp_path / "timing.json").write_text(EARLIER)
    rows = [timing.Compared("tt", "slowest true path", "a", "y", "r", 1.0, 1.0)][:count]
    monkeypatch.setattr(timing, "check", lambda **options: (rows, {"tt": {1: (0.6, 0.5, 0.4)}} if count else {}, {"tt": 1.0} if count else {}))
    code = timing.main(["--out", str(tmp_path)])
    captured = capsys.readouterr()
    print(count, code, captured.out, captured.err)
    if count:
        assert code == 0 and "timing: 1 of 1 within 10%" in captured.out
        assert (tmp_path / "timing.json").read_text() != EARLIER
    else:
        assert code == 1 and f"timing failed: no path was compared; {tmp_path / 'timing.json'} is left as it was" in captured.err
        assert "0 of 0" not in captured.out and (tmp_path / "timing.json").read_text() == EARLIER


def test_a_corner_named_twice_is_one_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "read_verilog", lambda path: block.Netlist("case", {}, {}))
    with pytest.raises(timing.TimingError, match="corners tt, tt, xx are not all in the configuration"):
        timing.check(root=ROOT, corners=["tt", "tt", "xx"], out=tmp_path)

    class Planned(Exception):
        pass

    def planned(root, netlist, corner, *args, **kwargs):
        raise Planned(corner.name)

    monkeypatch.setattr(timing, "plan_corner", planned)
    with pytest.raises(Planned, match="tt"):
        timing.check(root=ROOT, corners=["tt", "tt"], out=tmp_path)
