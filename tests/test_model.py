import os
import shutil
import signal
import subprocess
import sys
import time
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


# bad input to the command, and the 64-bit adder

BLOCK_CASES = ROOT / "tests/cases/block"


def usage_error(capsys, *argv):
    with pytest.raises(SystemExit) as stopped:
        model.main(list(argv))
    err = capsys.readouterr().err
    print(f"model {' '.join(argv)[:120]}: exit {stopped.value.code}: {err.splitlines()[-1]}")
    assert stopped.value.code == 2
    return err


def test_a_different_adder_never_replaces_a_routed_one(tmp_path, capsys):
    assert block.main(["--out", str(tmp_path)]) == 0
    shutil.copy(BLOCK_CASES / "adder16.def", tmp_path / "adder16.def")
    before = (tmp_path / "adder16.v").read_text()
    capsys.readouterr()
    code, text = run_main(capsys, "--widths", "1", "--sizes", "4,4,4,4", "--out", str(tmp_path))
    assert code == 1
    assert f"model failed: {tmp_path} holds the routed block adder16 ({tmp_path / 'adder16.def'})" in text
    assert "remove the routed block or give another --out" in text
    assert (tmp_path / "adder16.v").read_text() == before
    # the same adder is written again and judged
    code, text = run_main(capsys, "--widths", "1", "--samples", "100", "--out", str(tmp_path))
    assert code == 0 and (tmp_path / "adder16.v").read_text() == before


@pytest.mark.parametrize("widths,fault", [("5-3", "the range '5-3' holds no width"), ("1,4-2", "the range '4-2' holds no width"),
                                          ("", "'' is not a list of widths"), (",", "',' is not a list of widths")])
def test_widths_that_hold_no_width_are_a_usage_error(capsys, widths, fault):
    assert fault in usage_error(capsys, "--widths", widths)


@pytest.mark.parametrize("widths,wanted", [("3-5", [3, 4, 5]), ("5-5", [5]), ("1,4-4", [1, 4])])
def test_widths_of_a_range_up_or_of_one_width(widths, wanted):
    assert model.parse_widths(widths) == wanted


def test_sizes_past_the_bounds_stop_before_any_run(capsys):
    start = time.time()
    err = usage_error(capsys, "--widths", "1", "--sizes", ",".join(["2"] * 2000))
    assert "2000 blocks of a bit or more make more than 64 bits" in err
    err = usage_error(capsys, "--widths", "1", "--sizes", "2,2,3,4,5,6,7,8,9,10,8,1")
    assert "12 blocks make 65 bits, more than 64" in err
    assert "block size 33 is not a whole number from 1 to 32" in usage_error(capsys, "--sizes", "33")
    assert time.time() - start < 1


@pytest.mark.parametrize("seed", ["-5", "-1", "x"])
def test_a_seed_below_zero_is_a_usage_error(capsys, seed):
    assert "argument --seed" in usage_error(capsys, f"--seed={seed}")


def test_seed_zero_runs(tmp_path, capsys):
    code, text = run_main(capsys, "--seed=0", "--widths", "1", "--samples", "50", "--out", str(tmp_path))
    assert code == 0 and "model: every check holds" in text


def operands(values, width):
    return [sum(int(values[block.bit(port, i)][n]) << i for i in range(width)) for port in ("a", "b")
            for n in range(len(values["ci"]))]


@pytest.mark.parametrize("sizes", [block.ADDER64, [32, 32]])
def test_the_64_bit_adder_is_judged_bit_for_bit(tmp_path, sizes):
    netlist = block.adder(sizes, "adder64", wrapped=True)
    found = model.Model(model.read_verilog(block.write(netlist, tmp_path)[0]))
    values = model.select_cases(sizes, 300, 7)
    count = len(values["ci"])
    nets = found.run(values)
    # Python integers, beside the model's bit by bit sum
    a, b = (sum(values[block.bit(port, i)].astype(object) << i for i in range(64)) for port in ("a", "b"))
    s = sum(nets[block.bit("s", i)].astype(object) << i for i in range(64)) + (nets["co"].astype(object) << 64)
    wanted = a + b + values["ci"].astype(object)
    carried = sum(1 for total in wanted if total >> 64)
    print(f"{sizes}: {count} vectors, {carried} carry out of bit 63, largest a {max(a):#x}")
    assert count >= 300 and carried > 0 and max(a) >> 63
    assert list(s) == list(wanted)
    assert model.judge(found, values, "adder64") == []


def test_a_wrong_carry_out_of_the_64_bit_adder_is_caught(tmp_path):
    netlist = block.adder(block.ADDER64, "adder64", wrapped=True)
    # the last output stage of co drives it inverted
    for instance in netlist.instances:
        if instance.name == "w_inv4_co":
            instance.cell, instance.pins = "unripple_buf_2", {"A": "co_mid", "X": "co"}
    found = model.Model(model.read_verilog(block.write(netlist, tmp_path)[0]))
    failed = model.judge(found, model.select_cases(block.ADDER64, 300, 7), "adder64")
    print(failed)
    assert any("sum and carry-out differ from a + b + ci" in line for line in failed)


@pytest.mark.parametrize("sizes,fault", [([32, 32], None), ([1, *block.ADDER64], "an adder of 65 bits"),
                                         ([31, 33], "an adder of 64 bits with add-one blocks of [33] bits")])
def test_a_netlist_file_past_the_bounds_is_refused(tmp_path, capsys, monkeypatch, sizes, fault):
    # write the netlist past the generator's own bounds
    monkeypatch.setattr(block, "MOST_BITS", 65)
    monkeypatch.setattr(block, "MOST_BLOCK_BITS", 33)
    path = block.write(block.adder(sizes, f"adder{sum(sizes)}", wrapped=True), tmp_path)[0]
    monkeypatch.undo()
    code, text = run_main(capsys, "--netlist", str(path), "--samples", "200")
    if fault is None:
        assert code == 0 and "model: every check holds" in text
    else:
        assert code == 1 and f"model failed: {path}: {fault}" in text and "past the model's bounds, 64 bits and 32 bits a block" in text


@pytest.mark.parametrize("kind", ["file", "under a file", "read-only", "missing"])
def test_an_out_folder_that_cannot_be_written_is_named(tmp_path, capsys, kind):
    out = {"file": tmp_path / "taken", "under a file": tmp_path / "taken/sub", "read-only": tmp_path / "read_only",
           "missing": tmp_path / "new/model"}[kind]
    (tmp_path / "taken").write_text("")
    if kind == "read-only":
        if os.geteuid() == 0:
            pytest.skip("runs as root, where a folder of mode 0o555 can still be written; 'under a file' stands in")
        out.mkdir()
        out.chmod(0o555)
    code, text = run_main(capsys, "--widths", "1", "--samples", "10", "--out", str(out))
    if kind == "missing":
        assert code == 0 and (out / "adder16.v").is_file()
    else:
        assert code == 1 and f"model failed: {out} " in text and ".partial" not in text


def test_ctrl_c_stops_the_model_with_one_line(tmp_path):
    command = [sys.executable, "-m", "unripple", "model", "--out", str(tmp_path)]
    # a terminal starts the command with SIGINT at its default, and its Ctrl-C goes to the whole process group
    child = subprocess.Popen(command, cwd=ROOT, start_new_session=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                             preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    first = child.stdout.readline()
    print(f"first line: {first.strip()}")
    assert first.startswith("width 1:")
    os.killpg(child.pid, signal.SIGINT)
    out, err = child.communicate(timeout=60)
    print(out[-400:], err)
    assert child.returncode == 130
    assert err == "model interrupted\n"
    assert "every check holds" not in out


@pytest.mark.parametrize("samples,code", [("-1", 2), ("1000001", 2)])
def test_samples_past_a_bound_are_a_usage_error(capsys, tmp_path, samples, code):
    with pytest.raises(SystemExit) as stopped:
        model.main(["--widths", "1", "--samples", samples, "--out", str(tmp_path)])
    err = capsys.readouterr().err
    print(samples, err.strip().splitlines()[-1])
    assert stopped.value.code == code and "--samples must be 0 to 1,000,000" in err
    assert not any(tmp_path.iterdir())
