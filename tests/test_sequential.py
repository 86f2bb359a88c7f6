import dataclasses

import pytest

from unripple import cell as cells
from unripple import switch
from unripple.layout import views


@pytest.fixture(scope="module")
def flip_flop():
    return cells.load("unripple_dff_1")


def test_flip_flop_passes_its_sequential_check(flip_flop):
    sequence = cells.clock_sequence(flip_flop)
    print(f"{flip_flop.name}: {len(sequence)} vectors, {len(flip_flop.devices)} devices")
    assert flip_flop.sequential and flip_flop.next_state == "D" and flip_flop.clocked_on == "CLK"
    flip_flop.check()


def test_clock_sequence_covers_every_edge_and_data_change(flip_flop):
    sequence = cells.clock_sequence(flip_flop)
    loaded, moved = set(), set()
    for before, after in zip(sequence, sequence[1:]):
        if before["CLK"] == 0 and after["CLK"] == 1:
            assert after["D"] == before["D"]
            loaded.add(after["D"])
        if before["CLK"] == after["CLK"] and before["D"] != after["D"]:
            moved.add((after["CLK"], after["D"]))
    edges = [after["D"] for before, after in zip(sequence, sequence[1:]) if before["CLK"] == 0 and after["CLK"] == 1]
    pairs = set(zip(edges, edges[1:]))
    print("loaded", sorted(loaded), "pairs", sorted(pairs), "moved", sorted(moved))
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert moved == {(0, 0), (0, 1), (1, 0), (1, 1)}


# the hand-worked sequence: Q is unknown until the first rising edge and then holds the D that the last one loaded
HAND = [
    ({"CLK": 0, "D": 1}, switch.FLOAT),
    ({"CLK": 1, "D": 1}, 1),
    ({"CLK": 1, "D": 0}, 1),
    ({"CLK": 0, "D": 0}, 1),
    ({"CLK": 0, "D": 1}, 1),
    ({"CLK": 0, "D": 0}, 1),
    ({"CLK": 1, "D": 0}, 0),
    ({"CLK": 0, "D": 0}, 0),
    ({"CLK": 0, "D": 1}, 0),
    ({"CLK": 1, "D": 1}, 1),
    ({"CLK": 1, "D": 0}, 1),
    ({"CLK": 0, "D": 0}, 1),
    ({"CLK": 1, "D": 0}, 0),
]


def test_sequence_solve_gives_the_hand_worked_q(flip_flop):
    found = switch.sequence(flip_flop, [vector for vector, _ in HAND])
    for (vector, wanted), values in zip(HAND, found):
        print(vector, "Q", values["Q"], "wanted", wanted, "master", values["m1"], "slave", values["s1"])
    assert [values["Q"] for values in found] == [wanted for _, wanted in HAND]


def test_solve_starts_from_the_state_that_the_last_vector_left(flip_flop):
    loaded = switch.sequence(flip_flop, [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}, {"CLK": 0, "D": 0}])[-1]
    assert loaded["Q"] == 1
    # the same vector from power-up leaves the slave unknown
    assert switch.solve(flip_flop, {"CLK": 0, "D": 0})["Q"] == switch.FLOAT
    assert switch.solve(flip_flop, {"CLK": 0, "D": 0}, loaded)["Q"] == 1
    assert "s1" not in switch.held(flip_flop, {"CLK": 0, "D": 0}, loaded)


def test_combinational_check_finds_q_floating(flip_flop):
    # a flip-flop checked as combinational logic sees the slave loop undriven at CLK = 0
    plain = dataclasses.replace(flip_flop, state="", next_state="", clocked_on="", outputs={"Q": "D"})
    with pytest.raises(cells.CellError) as caught:
        plain.check()
    print(caught.value)
    assert "with CLK=0 D=0, output Q is floating" in str(caught.value)


# each planted fault of tests/cases/descriptions, with what its refusal must say
FAULTS = {
    "dff_open_master_1": ["at step 4 of the clock sequence (CLK=1 D=1), output Q is 1, where its function 'IQ' gives 0",
                          "the state IQ holds 0 from the rising edge of CLK at step 3 (D=0)"],
    "dff_no_feedback_1": ["(CLK=0 D=1), net s1 is floating and keeps its last value",
                          "a static cell drives every gate after the first rising edge of CLK"],
    "dff_q_on_latch_1": ["output Q is a latch node: it lies on the loop Q -> ", "so a load outside the cell would sit on the loop"],
    "dff_stuck_feedback_1": ["(CLK=1 D=1), nets ", "s1", "are driven both ways"],
}


@pytest.mark.parametrize("case", sorted(FAULTS))
def test_planted_sequential_fault_is_refused_with_its_cause(described, case):
    with pytest.raises(cells.CellError) as caught:
        cells.load(f"unripple_{case}")
    message = str(caught.value)
    print(message)
    assert message.startswith(f"unripple_{case}: ")
    for fragment in FAULTS[case]:
        assert fragment in message


# faulty sequential fields on the flip-flop, with what the refusal must say
FIELDS = {
    "no clock": ({"clocked_on": ""}, "a sequential cell gives state, next_state and clocked_on together, and clocked_on is missing"),
    "no state": ({"state": ""}, "and state is missing"),
    "clock on no input": ({"clocked_on": "CK"}, "clocked_on 'CK' is not one of the inputs CLK, D"),
    "next state on the clock": ({"next_state": "D & CLK"}, "the next state 'D & CLK' names the clock CLK"),
    "next state on no input": ({"next_state": "DE"}, "the next state 'DE' names DE, which is not an input"),
    "state on a net": ({"state": "s1", "outputs": {"Q": "s1"}}, "state s1 is also a pin or net of the cell"),
    "output on no state": ({"outputs": {"Q": "IQN"}}, "the function of Q 'IQN' names IQN, which is not an input or the state IQ"),
    "legal condition": ({"legal": "D | !D"}, "a sequential cell takes no legal condition"),
    "inverted output": ({"outputs": {"Q": "!IQ"}}, "(CLK=1 D=0), output Q is 0, where its function '!IQ' gives 1"),
}


@pytest.mark.parametrize("case", sorted(FIELDS))
def test_faulty_sequential_field_is_refused(flip_flop, case):
    changes, wanted = FIELDS[case]
    with pytest.raises(cells.CellError) as caught:
        dataclasses.replace(flip_flop, **changes).check()
    print(case, caught.value)
    assert str(caught.value).startswith("unripple_dff_1: ")
    assert wanted in str(caught.value)


def test_combinational_descriptions_keep_their_check(monkeypatch):
    def refuse(self):
        raise AssertionError(f"{self.name}: the sequential check ran on a combinational cell")
    names = [c.name for c in cells.all_cells() if c.name != "unripple_dff_1"]
    monkeypatch.setattr(cells.Cell, "_check_sequence", refuse)
    monkeypatch.setattr(cells.Cell, "_check_loops", refuse)
    for description in cells.resolve(names):
        print(description.name, "sequential" if description.sequential else "combinational")
        assert not description.sequential
        description.check()
    with pytest.raises(AssertionError, match="the sequential check ran"):
        cells.load("unripple_dff_1")


def test_views_of_the_flip_flop(flip_flop):
    model = views.verilog(flip_flop)
    print(model)
    assert "  reg IQ;\n  always @(posedge CLK) IQ <= D;\n  assign Q = IQ;" in model
    schematic = views.spice(flip_flop)
    assert schematic.count("\nX") == len(flip_flop.devices)


def test_characteriser_leaves_out_the_flip_flop(monkeypatch, tmp_path):
    from unripple.characterise import arcs
    asked = []
    monkeypatch.setattr(arcs, "characterise", lambda names, **options: asked.extend(names))
    assert arcs.main(["--runs", str(tmp_path)]) == 0
    print(asked)
    assert asked and "unripple_dff_1" not in asked and "unripple_inv_1" in asked
    with pytest.raises(arcs.CharacteriseError, match="unripple_dff_1 is sequential .*sequential characterisation is not built yet"):
        arcs.prepare(["unripple_dff_1"], tmp_path, tmp_path, "extracted", "runs", "signoff/unripple.toml")


def test_comparison_and_model_refuse_the_flip_flop(flip_flop, tmp_path):
    from unripple.blocks import model
    from unripple.study import compare
    with pytest.raises(compare.CompareError, match="the comparison of a sequential cell is not built yet"):
        compare.prepare(["unripple_dff_1"], tmp_path, [])
    with pytest.raises(model.ModelError, match="unripple_dff_1 is sequential, and the model does not evaluate registers yet"):
        model.Table.of(flip_flop)


def test_flip_flop_draws_at_its_stated_width(flip_flop, drawn):
    from unripple import template as t
    drawing = drawn(flip_flop)
    print(f"{flip_flop.name}: {drawing.width / 1000:.2f} um, {flip_flop.sites} sites, {len(drawing.shapes)} shapes")
    assert drawing.width == flip_flop.sites * t.nm(t.SITE_WIDTH)


TARGET_SITES = 17  # the plan's width for the flip-flop, against the kit's 16 for dfxtp_1


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="plan:miss:dff_1_width: the router wires the flip-flop at 24 sites, not at its target of 17")
def test_flip_flop_reaches_its_target_width(flip_flop):
    print(f"{flip_flop.name}: {flip_flop.sites} sites, target {TARGET_SITES}")
    assert flip_flop.sites <= TARGET_SITES
