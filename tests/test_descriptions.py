import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases.description_variants import VARIANTS
from unripple import cell as cells
from unripple import devices
from unripple.layout import place as layout

ROOT = Path(__file__).resolve().parents[1]


def least(kind):
    return f"the least width {devices.um(devices.least_width(kind))} um at L = 0.15 um"


# each case of tests/cases/descriptions that must be refused, with what its message must say
REFUSED = {
    "no_outputs_1": ["the cell has devices but no outputs"],
    "function_pin_1": ["the function of Y '!(A & B)' names B, which is not an input"],
    "legal_pin_1": ["the legal condition 'A ^ BN' names BN, which is not an input"],
    "never_legal_1": ["the legal condition 'A & !A' holds for no input vector"],
    "output_is_input_1": ["A is both an input and an output"],
    "supply_pin_1": ["supply VPWR is also given as a signal pin"],
    "misspelt_rail_1": ["net VGDN touches only the source of MN", "misspelt VGND"],
    "floating_gate_1": ["the gate of MN2, MP2 floats", "n2 is no input or supply"],
    "misnamed_1": ["tests/cases/descriptions/misnamed_1.py describes 'unripple_inv_2', not unripple_misnamed_1"],
    "misspelt_field_1": ["tests/cases/descriptions/misspelt_field_1.py line 5 fails to import", "TypeError", "'sitez'"],
    "garbled_1": ["tests/cases/descriptions/garbled_1.py line 9 fails to import", "SyntaxError"],
    "no_cell_1": ["tests/cases/descriptions/no_cell_1.py has no CELL"],
    "wrong_function_1": ["with A=0 B=1, output Y is 1, where its function '!(A | B)' gives 0"],
    "floating_output_1": ["with A=0, output Y is floating"],
    "clash_1": ["with A=1, output Y is driven both ways"],
    "width_041_1": ["device MP (pfet_01v8) W = 0.41 um is under " + least("pfet")],
    "width_fingers_1": ["device MN (nfet_01v8) W = 1.64 um in 4 fingers: a finger's W = 0.41 um is under " + least("nfet")],
    "width_0655_1": ["device MN (nfet_01v8) W = 0.655 um is not on the 0.01 um grid"],
    "width_zero_1": ["device MN (nfet_01v8) W = 0.00 um is not a width"],
    "width_negative_1": ["device MP (pfet_01v8) W = -0.65 um is not a width"],
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_faulty_description_is_refused_naming_the_cell_and_cause(described, case):
    with pytest.raises(cells.CellError) as caught:
        cells.load(f"unripple_{case}")
    message = str(caught.value)
    print(message)
    assert message.startswith(f"unripple_{case}: ")
    for fragment in REFUSED[case]:
        assert fragment in message


@pytest.mark.parametrize("case", ["width_042_1", "width_065_1"])
def test_width_at_the_limit_loads_and_draws(described, case):
    description = cells.load(f"unripple_{case}")
    drawing = layout.draw(description)
    print(case, description.fingers(), drawing.width)
    assert drawing.width > 0


def test_every_library_description_passes_its_checks():
    found = cells.all_cells()
    print([c.name for c in found])
    assert len(found) == 17
    for description in found:
        description.check()


@pytest.mark.parametrize("name", ["__init__", "unripple___init__", "unripple__inv_1", "_inv_1"])
def test_name_beginning_with_an_underscore_is_refused(name):
    with pytest.raises(cells.CellError, match="begins with _, so it names no description"):
        cells.load(name)


@pytest.mark.parametrize("name", ["inv_1", "unripple_Inv_1", "unripple_inv-1", "unripple_", "unripple_1inv", "unripple_inv__1"])
def test_name_that_is_not_lower_case_words_is_refused(name):
    with pytest.raises(cells.CellError, match="is not unripple_ followed by lower-case words"):
        cells.load(name)


def test_resolve_refuses_a_cell_named_twice():
    with pytest.raises(cells.CellError, match="cell unripple_inv_1 is named twice"):
        cells.resolve(["unripple_inv_1", "unripple_nand2_1", "unripple_inv_1"])
    assert [c.name for c in cells.resolve(["unripple_nand2_1", "unripple_inv_1"])] == ["unripple_nand2_1", "unripple_inv_1"]


def test_resolve_stops_on_a_missing_description():
    with pytest.raises(cells.CellError, match="no description of cell unripple_nokit_1"):
        cells.resolve(["unripple_inv_1", "unripple_nokit_1"])


def test_internal_net_needs_two_terminals():
    # nand2's inner node joins exactly two terminals; cut one and it must be refused
    nand2 = cells.load("unripple_nand2_1")
    nand2.check()
    cut = [dataclasses.replace(d, s="n9") if d.name == "MNA" else d for d in nand2.devices]
    with pytest.raises(cells.CellError, match="net n1 touches only the drain of MNB"):
        dataclasses.replace(nand2, devices=cut).check()


@pytest.mark.parametrize("case", sorted(VARIANTS))
def test_faulty_variant_of_a_library_cell_is_refused(case):
    base, changes, wanted = VARIANTS[case]
    description = dataclasses.replace(cells.load(base), **changes)
    with pytest.raises(cells.CellError) as caught:
        description.check()
    print(case, caught.value)
    assert str(caught.value).startswith(f"{base}: ")
    assert wanted in str(caught.value)


def test_a_width_is_worked_out_from_sizes_and_numbers():
    sizes = {"wn": 0.65, "wp": 1.0}
    # hand calculation: 2 * 0.65 - 0.1 / 2 + 1.0 = 1.3 - 0.05 + 1.0 = 2.25; -(1.0 - 0.65) * 2 = -0.7
    assert cells.arithmetic("2 * wn - 0.1 / 2 + (wp)", sizes) == pytest.approx(2.25, rel=1e-9)
    assert cells.arithmetic("-(wp - wn) * 2", sizes) == pytest.approx(-0.7, rel=1e-9)
    assert cells.arithmetic(" wn ", sizes) == 0.65
    assert cells.load("unripple_buf_2").fingers()["MN2"] == (2, 0.65)


def test_a_ctrl_c_while_a_width_is_worked_out_leaves_the_exit_status_under_python_m():
    # CPython 3.11 ends a python -m process by SIGINT, whatever its exit status, once a Ctrl-C has landed inside an
    # eval of a string; the width is worked out without one, so the caught Ctrl-C exits with 130
    child = subprocess.run([sys.executable, "-m", "tests.cases.ctrl_c_in_width"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(child.returncode, child.stderr)
    assert child.returncode == 130 and child.stderr == "interrupted\n"
