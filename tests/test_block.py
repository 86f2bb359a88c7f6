import collections
import re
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
