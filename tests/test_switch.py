import pytest

from unripple import cell as cells
from unripple import logic
from unripple import switch

# the flip-flop has tests of its own, over a clock sequence
LOGIC = [c for c in cells.all_cells() if c.outputs and not c.sequential]


def legal_vectors(description):
    legal = logic.parse(description.legal) if description.legal else None
    return [v for v in logic.vectors(description.inputs) if legal is None or logic.evaluate(legal, v)]


@pytest.mark.parametrize("description", LOGIC, ids=lambda c: c.name)
def test_switch_level_truth_table_equals_the_function(description):
    for vector in legal_vectors(description):
        found = switch.outputs(description, vector)
        for pin, function in description.outputs.items():
            wanted = logic.evaluate(logic.parse(function), vector)
            print(description.name, vector, pin, found[pin], wanted)
            assert found[pin] == wanted


def test_slice_pass_node_follows_its_select():
    for name, idle in (("unripple_addonel_1", 0), ("unripple_addoneh_1", 1)):
        description = cells.load(name)
        for vector in legal_vectors(description):
            x = switch.solve(description, vector)["X"]
            assert x == (vector["CI"] if vector["A"] else idle), (name, vector)


def test_nand2_inner_node_may_float():
    # with both inputs low the node between the series NMOS is driven by nothing
    values = switch.solve(cells.load("unripple_nand2_1"), {"A": 0, "B": 0})
    assert values["n1"] == switch.FLOAT and values["Y"] == 1


def test_clash_and_missing_input_are_reported():
    description = cells.load("unripple_addonel_1")
    # A and AN both high is illegal: the gate passes CI while the pull-down holds X low
    assert switch.solve(description, {"A": 1, "AN": 1, "CI": 1})["X"] == switch.CLASH
    with pytest.raises(switch.SwitchError, match="no value for inputs CI"):
        switch.solve(description, {"A": 1, "AN": 0})


def test_tie_cells_need_their_power_up_value():
    for name, pin, level in (("unripple_tiehi_1", "HI", 1), ("unripple_tielo_1", "LO", 0)):
        description = cells.load(name)
        assert switch.outputs(description, {})[pin] == level
        assert switch.solve(description, {}, start={})[pin] == switch.FLOAT
