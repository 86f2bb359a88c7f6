import tomllib
from pathlib import Path

import numpy as np
import pytest

from unripple.blocks import adder as block
from unripple.blocks import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/model"


def run_main(capsys, *argv):
    code = model.main(list(argv))
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert "Traceback" not in captured.err
    return code, captured.out + captured.err


def test_widths_one_to_ten_and_the_adder_hold(tmp_path, capsys):
    code, text = run_main(capsys, "--out", str(tmp_path))
    assert code == 0
    for width in range(1, 11):
        assert f"width {width}: sum and carry-out equal a + b + ci over {1 << (2 * width + 1)} vectors" in text
    assert "width 10: equation (10) holds at 4 bits over 2097152 vectors" in text
    assert "adder16: equation (5) holds at 14 bits" in text
    assert "model: every check holds" in text


@pytest.mark.parametrize("widths", ["0", "11", "1-11", "0-3"])
def test_width_past_either_limit_is_refused(capsys, widths):
    with pytest.raises(SystemExit) as stopped:
        model.main(["--widths", widths])
    assert stopped.value.code == 2
    assert "outside 1 to 10" in capsys.readouterr().err
    for width in (0, 11):
        with pytest.raises(model.ModelError, match=f"width {width} is outside"):
            model.run_width(width, "unused")


def test_width_three_at_a_vector_worked_by_hand(tmp_path):
    case = tomllib.loads((CASES / "width3_hand.toml").read_text())
    netlist = block.adder([3], "addone3", ripple_first=False)
    found = model.Model(model.read_verilog(block.write(netlist, tmp_path)[0]))
    inputs = case["inputs"]
    values = model._split(np.array([inputs["a"]]), np.array([inputs["b"]]), np.array([inputs["ci"]]), 3)
    nets = found.run(values)
    for net, wanted in case["nets"].items():
        print(net, int(nets[net][0]), wanted)
        assert int(nets[net][0]) == wanted, net
    assert model.judge(found, values, "hand") == []


def test_missing_netlist_fails(tmp_path, capsys):
    code, text = run_main(capsys, "--netlist", str(tmp_path / "absent.v"))
    assert code == 1 and "absent.v: missing" in text


@pytest.mark.parametrize("case,cause", [
    ("garbled.v", r"garbled.v:10: unparsed line"),
    ("no_endmodule.v", r"no_endmodule.v: no endmodule"),
    ("unknown_cell.v", r"no description of cell unripple_nokit_1"),
    ("slice_clash.v", r"net s\[0\] \(Y of b0_slice_1, unripple_addonel_1\) floats at a=1 b=0 ci=1"),
    ("two_drivers.v", r"net s\[0\] is driven by b0_inv_b and by b0_inv_a"),
    ("no_driver.v", r"net floating has no driver"),
    ("loop.v", r"a loop of cells runs through"),
])
def test_bad_netlist_fails_naming_the_cause(capsys, case, cause):
    code, text = run_main(capsys, "--netlist", str(CASES / case))
    assert code == 1
    import re
    assert re.search(cause, text), text


def test_netlist_file_of_a_block_is_judged_over_every_input(tmp_path, capsys):
    path = block.write(block.adder([4], "addone4", ripple_first=False), tmp_path)[0]
    code, text = run_main(capsys, "--netlist", str(path))
    assert code == 0 and "addone4: equation (9) holds at 2 bits over 512 vectors" in text


def test_carry_select_cases_reach_every_block_with_both_carries():
    sizes = [2, 3, 4]
    values = model.select_cases(sizes, 0, 1)
    a = sum(values[block.bit("a", i)].astype(np.int64) << i for i in range(9))
    b = sum(values[block.bit("b", i)].astype(np.int64) << i for i in range(9))
    # block 1 (bits 2 to 4): its carry-in, its S0, for both carries and every one-zero pattern
    low = (a & 3) + (b & 3)
    s0 = ((a >> 2) + (b >> 2)) & 7
    seen = {(int(c >> 2), int(s)) for c, s in zip(low, s0)}
    assert {(c, 7) for c in (0, 1)} <= seen
    assert {(c, 7 ^ (1 << z)) for c in (0, 1) for z in range(3)} <= seen


def test_carry_out_fault_is_worded_by_its_case(tmp_path):
    netlist = block.adder([3], "addone3", ripple_first=False)
    # leave out the MSB carry-out mux: the top full adder drives the carry-out straight
    netlist.instances = [i for i in netlist.instances if i.name not in ("b0_mux_co", "b0_nand_co", "b0_c0inv")]
    for instance in netlist.instances:
        if instance.name == "b0_fa_2":
            instance.pins["CO"] = "co"
    found = model.Model(model.read_verilog(block.write(netlist, tmp_path)[0]))
    failed = model.judge(found, model.every_vector(3), "case")
    print(failed)
    assert any("carry-out wrong when C = 1 and S0 is all ones" in line for line in failed)
    assert not any("equation (5)" in line for line in failed)
