import collections
import os
import re
import shutil
import time
from pathlib import Path

import pytest

from unripple.blocks import adder as block
from unripple import cell as cells

ROOT = Path(__file__).resolve().parents[1]


def test_adder16_counts_as_the_plan_gives():
    counts = block.adder(block.ADDER16, "adder16").counts()
    print(dict(counts))
    assert counts == {"unripple_fa_1": 16, "unripple_mux2i_1": 18, "unripple_nand2_1": 18, "unripple_addonel_1": 6,
                      "unripple_addoneh_1": 4, "unripple_inv_1": 10, "unripple_tielo_1": 4, "unripple_tiehi_1": 4}


def test_transistor_counts_against_the_paper():
    sixteen = block.transistors(block.adder(block.ADDER16, "adder16"))
    sixty_four = block.transistors(block.adder(block.ADDER64, "adder64"))
    print(f"16-bit {sixteen}, 64-bit {sixty_four}, the paper's 64-bit {block.PAPER_TRANSISTORS_64}")
    # 64 full adders of 32, 72 muxes of 10, 72 NAND2 of 4, 52 slices of 5, 39 inverters and 20 tie cells of 2
    assert sixty_four == 64 * 32 + 72 * 10 + 72 * 4 + 52 * 5 + 39 * 2 + 20 * 2 == 3434
    assert sixteen == 16 * 32 + 18 * 10 + 18 * 4 + 10 * 5 + 10 * 2 + 8 * 2 == 850


def test_wrapper_uses_every_row_cell_of_the_configuration():
    wrapped = block.adder(block.ADDER16, "adder16", wrapped=True)
    listed = block.row_cells(ROOT)
    print(sorted(wrapped.counts()), listed)
    assert sorted(wrapped.counts()) == sorted(listed)
    counts = wrapped.counts()
    assert counts["unripple_buf_2"] == 33 and counts["unripple_inv_2"] == 17 and counts["unripple_inv_4"] == 17


def test_missing_row_cell_stops_naming_it():
    bare = block.adder(block.ADDER16, "adder16")
    with pytest.raises(block.BlockError, match="does not use unripple_inv_2, unripple_inv_4, unripple_buf_2, which the sign-off configuration lists"):
        block.check_uses(bare, block.row_cells(ROOT))


def test_command_stops_when_the_configuration_lists_a_cell_the_wrapper_lacks(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(block, "row_cells", lambda *args: ["unripple_inv_1", "unripple_fill_1", "unripple_nokit_1"])
    assert block.main(["--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "unripple_nokit_1" in err and "Traceback" not in err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("sizes", [[], [0], [2, -1], [2, 1.5]])
def test_sizes_under_one_are_refused(sizes):
    with pytest.raises(block.BlockError):
        block.adder(sizes, "case")


def test_command_writes_and_reports_its_files(tmp_path, capsys):
    assert block.main(["--out", str(tmp_path), "--sizes", "2,3"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"wrote {tmp_path / 'adder5.v'}" in out and f"wrote {tmp_path / 'adder5.spice'}" in out
    assert "transistors" in out
    with pytest.raises(SystemExit):
        block.main(["--sizes", "2,x"])


def test_spice_lists_each_cell_pin_in_its_schematic_order():
    netlist = block.adder([2, 3], "adder5", wrapped=True)
    text = block.spice(netlist)
    lines = [l for l in text.splitlines() if l.startswith("x")]
    assert len(lines) == len(netlist.instances)
    for line, instance in zip(lines, netlist.instances):
        words = line.split()
        ports = cells.load(instance.cell).ports
        assert words[-1] == instance.cell and len(words) == len(ports) + 2
        for pin, net in zip(ports, words[1:-1]):
            assert net == instance.pins.get(pin, pin), (instance.name, pin)


def test_nets_carry_the_paper_quantities():
    netlist = block.adder([2, 5], "adder7")
    nets = {n for i in netlist.instances for n in i.pins.values()}
    for j in range(5):
        for quantity in ("s0", "s0n", "seln", "c"):
            assert f"b1_{quantity}_{j}" in nets
    assert {"b1_zs_1", "b1_p_1", "b1_p_2", "b1_zs_3", "b1_p_3", "b1_p_4", "b1_cin", "b1_selnco", "b1_c0n"} <= nets
    # the chain alternates: addonel at odd bits, addoneh at even bits
    slices = {i.name: i.cell for i in netlist.instances if "_slice_" in i.name}
    assert slices == {"b1_slice_1": "unripple_addonel_1", "b1_slice_2": "unripple_addoneh_1",
                      "b1_slice_3": "unripple_addonel_1", "b1_slice_4": "unripple_addoneh_1"}


# bad input to the command

CASES = ROOT / "tests/cases/block"
ROOT_USER = os.geteuid() == 0


def run_main(capsys, *argv):
    code = block.main(list(argv))
    captured = capsys.readouterr()
    print(f"block {' '.join(argv)[:120]}: exit {code}\n{captured.out[-400:]}{captured.err}")
    assert "Traceback" not in captured.err and ".partial" not in captured.err
    return code, captured.err


def usage_error(capsys, *argv):
    with pytest.raises(SystemExit) as stopped:
        block.main(list(argv))
    err = capsys.readouterr().err
    print(f"block {' '.join(argv)[:120]}: exit {stopped.value.code}: {err.splitlines()[-1]}")
    assert stopped.value.code == 2
    return err


def routed_block(folder):
    """A folder as make block leaves it: adder16.v and adder16.spice from the generator, with a routed DEF and ODB."""
    assert block.main(["--out", str(folder)]) == 0
    shutil.copy(CASES / "adder16.def", folder / "adder16.def")
    # the guard reads only that the ODB is there
    (folder / "adder16.odb").write_bytes(b"")
    return {path.name: path.read_bytes() for path in folder.iterdir()}


def test_a_different_netlist_never_replaces_a_routed_one(tmp_path, capsys):
    before = routed_block(tmp_path)
    capsys.readouterr()
    code, err = run_main(capsys, "--bare", "--out", str(tmp_path))
    assert code == 1
    assert f"{tmp_path} holds the routed block adder16 ({tmp_path / 'adder16.def'}, {tmp_path / 'adder16.odb'})" in err
    assert "remove the routed block or give another --out" in err
    assert {path.name: path.read_bytes() for path in tmp_path.iterdir()} == before


@pytest.mark.parametrize("routed", ["adder16.def", "adder16.odb"])
def test_either_routed_file_alone_guards_the_netlist(tmp_path, capsys, routed):
    routed_block(tmp_path)
    (tmp_path / ({"adder16.def", "adder16.odb"} - {routed}).pop()).unlink()
    before = (tmp_path / "adder16.v").read_text()
    capsys.readouterr()
    code, err = run_main(capsys, "--sizes", "4,4,4,4", "--out", str(tmp_path))
    assert code == 1 and f"({tmp_path / routed})" in err
    assert (tmp_path / "adder16.v").read_text() == before


def test_the_same_netlist_is_written_again_beside_a_routed_block(tmp_path, capsys):
    before = routed_block(tmp_path)
    capsys.readouterr()
    code, _ = run_main(capsys, "--out", str(tmp_path))
    assert code == 0
    assert {path.name: path.read_bytes() for path in tmp_path.iterdir()} == before


def test_a_changed_spice_netlist_beside_a_routed_block_is_refused(tmp_path, capsys):
    routed_block(tmp_path)
    spice = tmp_path / "adder16.spice"
    spice.write_text(spice.read_text().replace("xb0_fa_0 ", "xb0_fa_0_old "))
    capsys.readouterr()
    code, err = run_main(capsys, "--out", str(tmp_path))
    assert code == 1 and f"{spice} would be replaced" in err


@pytest.mark.parametrize("sizes,fault", [
    ("33", "block size 33 is not a whole number from 1 to 32"),
    ("2,2,3,4,5,6,7,8,9,10,8,1", "12 blocks make 65 bits, more than 64"),
    (",".join(["1"] * 65), "65 blocks of a bit or more make more than 64 bits"),
    (",".join(["2"] * 2000), "2000 blocks of a bit or more make more than 64 bits"),
    ("2,0", "block size 0 is not a whole number from 1 to 32"),
])
def test_sizes_past_a_bound_are_a_usage_error(capsys, sizes, fault):
    start = time.time()
    err = usage_error(capsys, "--sizes", sizes, "--out", "unused")
    assert fault in err
    assert time.time() - start < 1


@pytest.mark.parametrize("sizes", [[32], [1] * 64, block.ADDER64, [32, 32]])
def test_sizes_at_each_bound_make_an_adder(sizes):
    netlist = block.adder(sizes, f"adder{sum(sizes)}")
    print(f"{len(sizes)} blocks, {sum(sizes)} bits: {len(netlist.instances)} instances")
    assert netlist.inputs["a"] == sum(sizes) <= block.MOST_BITS


@pytest.mark.parametrize("sizes", [[33], [1] * 65, [*block.ADDER64, 1]])
def test_adder_refuses_sizes_past_a_bound(sizes):
    with pytest.raises(block.BlockError):
        block.adder(sizes, "case")


@pytest.mark.parametrize("sizes,name", [("2,2,3,4,6", "adder16"), ("2,2,3,4,5", "adder17"), ("2,2,3,4,5", "adder016")])
def test_an_adder_name_must_give_its_width(tmp_path, capsys, sizes, name):
    err = usage_error(capsys, "--sizes", sizes, "--name", name, "--out", str(tmp_path))
    assert f"module name {name!r} gives a width other than the adder's" in err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("sizes,name,written", [("2,2,3,4,6", None, "adder17"), ("2,2,3,4,6", "adder17", "adder17"),
                                                ("2,2,3,4,6", "wide", "wide"), ("2,2,3,4,5", None, "adder16")])
def test_the_default_name_and_other_names_still_work(tmp_path, capsys, sizes, name, written):
    code, _ = run_main(capsys, "--sizes", sizes, *(["--name", name] if name else []), "--out", str(tmp_path))
    assert code == 0 and (tmp_path / f"{written}.v").is_file()


def test_a_missing_out_folder_is_made(tmp_path, capsys):
    code, _ = run_main(capsys, "--out", str(tmp_path / "new/block"))
    assert code == 0 and (tmp_path / "new/block/adder16.v").is_file()


def unwritable(tmp_path, kind):
    """A path of the kind: a file, a path under a file, or a folder without write permission."""
    if kind == "file":
        path = tmp_path / "taken"
        path.write_text("")
    elif kind == "under a file":
        (tmp_path / "taken").write_text("")
        path = tmp_path / "taken/sub"
    else:
        if ROOT_USER:
            pytest.skip("runs as root, where a folder of mode 0o555 can still be written; 'under a file' stands in")
        path = tmp_path / "read_only"
        path.mkdir()
        path.chmod(0o555)
    return path


@pytest.mark.parametrize("kind", ["file", "under a file", "read-only"])
def test_an_out_folder_that_cannot_be_written_is_named(tmp_path, capsys, kind):
    out = unwritable(tmp_path, kind)
    code, err = run_main(capsys, "--out", str(out))
    assert code == 1 and f"block failed: {out} " in err


@pytest.mark.parametrize("kind", ["folder", "missing folder", "under a file", "read-only"])
def test_a_bench_path_that_cannot_be_written_is_named(tmp_path, capsys, kind):
    if kind == "folder":
        path = tmp_path
    elif kind == "missing folder":
        path = tmp_path / "missing/addone_block.sp"
    else:
        path = unwritable(tmp_path, kind) / "addone_block.sp"
    code, err = run_main(capsys, "--bench", str(path))
    assert code == 1 and f"block failed: {path}: " in err
    assert not (tmp_path / "missing").exists()
