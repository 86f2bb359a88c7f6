"""Tests of the adder comparison"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from unripple.study import adders
from unripple import config
from unripple.characterise import arcs as ch
from unripple.blocks import spef
from unripple.blocks import timing
from tests.test_characterise import extracted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/adders"
TT = next(c for c in config.corners(ROOT) if c.name == "tt")
EXTRACTED = ROOT / "build/extracted"
SLEW = 0.0531  # the reference slew of sky130_fd_sc_hd__buf_2 at tt


@pytest.fixture(scope="module", autouse=True)
def kit_inverter():
    """The extracted kit inv_1 in build/extracted, which the decks below read."""
    return extracted("sky130_fd_sc_hd__inv_1")


def reference_slew():
    grid = ch.kit_grid("sky130_fd_sc_hd__buf_2", TT)
    return grid[0][ch.reference_point(*grid)[0]]


# energy against a hand calculation

def test_energy_of_a_kit_inverter_into_a_large_capacitor_is_c_vdd_squared(tmp_path):
    # over two rising and two falling outputs the supply charges 1 pF twice, so each vector costs C VDD^2 / 2,
    # 1.62 pJ at 1.8 V; the inverter's own charge and its crowbar current add well under 5% at this load, and
    # 40 ns lets the output settle, where 20 ns read 4.7% low
    netlist = adders.Structural("one_inverter", ["a"], ["y"], [("u", "sky130_fd_sc_hd__inv_1", {"A": "a", "Y": "y"})])
    ports = adders.cell_ports({"sky130_fd_sc_hd__inv_1"}, [EXTRACTED])
    steps = [({"a": a}, {"y": 1 - a}) for a in (0, 1, 0, 1, 0)]
    deck = adders.energy_deck(netlist, {}, ports, TT, steps, 40.0, reference_slew(), load_pf=1.0)
    found = adders.run_energy(deck, tmp_path)
    by_hand = 1e-12 * TT.vdd ** 2 / 2 * 1e12
    print(f"energy per vector {found.energy_pj:.4f} pJ against {by_hand:.4f} pJ by hand")
    assert found.energy_pj == pytest.approx(by_hand, rel=0.03)


# delay: STA through a hand-written SPEF against ngspice of the same deck

def two_inverters(case, cell, liberty, tmp_path):
    netlist = adders.read_structural(CASES / case)
    nets = spef.read(CASES / "two_inverters.spef")
    sta = adders.run_sta(liberty, CASES / case, CASES / "two_inverters.spef", reference_slew(), netlist, tmp_path / "sta")
    ports = adders.cell_ports({cell}, [EXTRACTED])
    steps = [({"a": a}, {"y": a}) for a in (0, 1, 0)]
    deck = adders.energy_deck(netlist, nets, ports, TT, steps, 3.0, reference_slew())
    found = adders.run_energy(deck, tmp_path / "spice")
    print(f"{case}: STA {sta[4] * 1000:.1f} ps ({sta[3]}), ngspice settle {found.settle_ns * 1000:.1f} ps (vector {found.settle_vector})")
    return sta, found


def test_sta_of_two_library_inverters_matches_the_deck(tmp_path):
    sta, found = two_inverters("two_inverters.v", "unripple_inv_1", ROOT / "lib" / f"{TT.lib_name}.lib", tmp_path)
    assert sta[1:3] == ("a", "y")
    assert found.settle_ns == pytest.approx(sta[4], rel=0.05)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss (plan:miss:kit_inverter_rise): the kit's tt Liberty states the extracted "
                                       "kit inv_1's rising edge 24% faster than it simulates, so STA of the kit adders is optimistic")
def test_sta_of_two_kit_inverters_matches_the_deck(tmp_path):
    sta, found = two_inverters("two_kit_inverters.v", "sky130_fd_sc_hd__inv_1", TT.kit_lib(), tmp_path)
    assert found.settle_ns == pytest.approx(sta[4], rel=0.05)


# area against the Liberty by hand

def test_netlist_area_is_the_sum_of_the_liberty_areas():
    # inv_1 3.7536, nand2_1 3.7536 and fa_1 20.0192 um2, read by hand from the kit's tt Liberty
    netlist = adders.read_structural(CASES / "three_cells.v")
    assert adders.netlist_area(netlist, adders.liberty_areas(TT.kit_lib())) == pytest.approx(27.5264, abs=1e-6)


def test_placed_areas_with_and_without_physical_cells():
    areas = adders.parse_areas((CASES / "areas.out").read_text(), "areas.out")
    # by hand: 2 x 1.38 x 2.72 + 7.36 x 2.72 of logic, (0.46 + 0.92 + 1.38) x 2.72 of tap, fill and decap
    assert areas.logic_um2 == pytest.approx(27.5264, abs=1e-6)
    assert areas.physical_um2 == pytest.approx(7.5072, abs=1e-6)
    assert areas.cells_um2 == pytest.approx(35.0336, abs=1e-6)
    assert areas.core_um2 == pytest.approx(20.24 * 16.32, abs=1e-6)
    assert areas.masters["sky130_fd_sc_hd__inv_1"][0] == 2


def test_placed_areas_agree_with_the_liberty():
    areas = adders.parse_areas((CASES / "areas.out").read_text(), "areas.out")
    adders.check_areas(areas, adders.liberty_areas(TT.kit_lib()), "areas.out")


@pytest.mark.parametrize("over,ok", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_layout_and_liberty_area_agree_within_one_percent(over, ok):
    # the layout's inv_1 is over (a share of the Liberty's area) larger than the Liberty states
    areas = adders.parse_areas((CASES / "areas.out").read_text(), "areas.out")
    library = {"sky130_fd_sc_hd__inv_1": 3.7536 / (1 + over), "sky130_fd_sc_hd__fa_1": 20.0192}
    if ok:
        adders.check_areas(areas, library, "areas.out")
    else:
        with pytest.raises(adders.AdderError, match="sky130_fd_sc_hd__inv_1 is 3.7536 um2 in the layout"):
            adders.check_areas(areas, library, "areas.out")


@pytest.mark.parametrize("case,cause", [("areas_cut.out", "stops before its END"), ("areas_garbled.out", "unparsed line")])
def test_cut_or_garbled_area_listing_fails(case, cause):
    with pytest.raises(adders.AdderError, match=cause):
        adders.parse_areas((CASES / case).read_text(), case)


# picking the worst

def path(start, delay):
    return [timing.Path_([timing.Point(start, "r", 0.0), timing.Point("y", "f", delay)])]


@pytest.mark.parametrize("order", [("s[0]", "co"), ("co", "s[0]")])
def test_worst_delay_is_the_largest_in_either_order(order):
    delays = {"s[0]": 1.25, "co": 1.5}
    found = adders.worst_delay({f"to {bit}": path(f"from {bit}", delays[bit]) for bit in order})
    assert found[0] == "to co" and found[4] == pytest.approx(1.5, abs=1e-9)


def wave_deck(period=1e-9):
    return adders.Deck("", ["x", "y"], [{"x": 0, "y": 0}, {"x": 1, "y": 1}], [0.0, period], 0.1e-9, 1.8, 1)


def waves(x_cross, y_cross, end_y=1.8):
    time_s = np.linspace(0, 2e-9, 2001)
    x = np.where(time_s > x_cross, 1.8, 0.0)
    y = np.where(time_s > y_cross, end_y, 0.0)
    return time_s, {"x": x, "y": y}


@pytest.mark.parametrize("first,second", [(1.3e-9, 1.6e-9), (1.6e-9, 1.3e-9)])
def test_settle_is_the_latest_crossing_in_either_order(first, second):
    time_s, found = waves(first, second)
    settle_ns, vector = adders.settle(wave_deck(), time_s, found, "case")
    # from the input ramp's midpoint at 1.05 ns to the later crossing at 1.6 ns
    assert vector == 1 and settle_ns == pytest.approx(0.55, abs=0.002)


@pytest.mark.parametrize("end,ok", [(1.8 * 0.9 + 0.001, True), (1.8 * 0.9 - 0.001, False)])
def test_an_output_short_of_its_value_at_the_end_of_a_vector_fails(end, ok):
    time_s, found = waves(1.2e-9, 1.3e-9, end_y=end)
    if ok:
        adders.settle(wave_deck(), time_s, found, "case")
    else:
        with pytest.raises(adders.AdderError, match="y is 1.619 V at the end of vector 1"):
            adders.settle(wave_deck(), time_s, found, "case")


def test_vectors_are_seeded_and_expected_sums_are_right():
    assert adders.vectors(4, 1) == adders.vectors(4, 1) and adders.vectors(4, 1) != adders.vectors(4, 2)
    inputs, outputs = adders.adder_bits((0xFFFF, 0x0001, 1))
    assert inputs["a[15]"] == 1 and inputs["b[0]"] == 1 and inputs["b[1]"] == 0 and inputs["ci"] == 1
    # 0xffff + 1 + 1 = 0x10001
    assert outputs["co"] == 1 and outputs["s[0]"] == 1 and all(outputs[f"s[{i}]"] == 0 for i in range(1, 16))


# missing and garbled inputs

def test_garbled_spef_fails():
    with pytest.raises(spef.SpefError, match="unparsed"):
        spef.read(CASES / "garbled.spef")


def test_missing_files_fail(tmp_path):
    for call in (lambda: adders.read_structural(tmp_path / "absent.v"), lambda: adders.liberty_areas(tmp_path / "absent.lib"),
                 lambda: adders.read_waveforms(tmp_path / "absent.txt", ["y"]),
                 lambda: adders.cell_ports({"unripple_inv_1"}, [tmp_path])):
        with pytest.raises(adders.AdderError, match="absent|no extracted netlist"):
            call()


def test_garbled_verilog_fails(tmp_path):
    text = (CASES / "three_cells.v").read_text()
    (tmp_path / "cut.v").write_text(text.replace("endmodule", ""))
    (tmp_path / "assign.v").write_text(text.replace("wire n;", "wire n;\n  assign n = a;"))
    with pytest.raises(adders.AdderError, match="no endmodule"):
        adders.read_structural(tmp_path / "cut.v")
    with pytest.raises(adders.AdderError, match="unparsed statement 'assign n = a'"):
        adders.read_structural(tmp_path / "assign.v")


def test_sta_log_annotation():
    netlist = adders.read_structural(CASES / "two_inverters.v")
    adders.check_annotation((CASES / "sta_annotated.out").read_text(), "sta_annotated.out", netlist)
    # u1/Y drives n, which reaches u2/A, so its missing network fails
    with pytest.raises(adders.AdderError, match="the driver u1/Y of n has no parasitics"):
        adders.check_annotation((CASES / "sta_unannotated.out").read_text(), "sta_unannotated.out", netlist)
    with pytest.raises(adders.AdderError, match="no parasitic annotation report"):
        adders.check_annotation((CASES / "sta_no_annotation.out").read_text(), "sta_no_annotation.out", netlist)


def test_a_dangling_driver_needs_no_parasitics():
    netlist = adders.Structural("case", ["a"], ["y"], [("u1", "unripple_inv_1", {"A": "a", "Y": "y"}),
                                                      ("u2", "unripple_inv_1", {"A": "a", "Y": "dangling"})])
    text = "ANNOTATION\nFound 1 unannotated drivers.\n u2/Y\nFound 0 partially unannotated drivers.\n"
    adders.check_annotation(text, "case", netlist)


@pytest.mark.parametrize("case,cause", [("deck_failed.out", "unparsed or failed measurement"),
                                        ("deck_stopped.out", "stopped before the end")])
def test_garbled_or_cut_ngspice_measurement_fails(tmp_path, case, cause):
    shutil.copyfile(CASES / case, tmp_path / "deck.out")
    with pytest.raises(adders.AdderError, match=cause):
        adders.measure(wave_deck(), tmp_path)


def test_garbled_waveform_file_fails():
    with pytest.raises(adders.AdderError, match="unparsed waveform file"):
        adders.read_waveforms(CASES / "outputs_garbled.txt", ["y"])


def test_unknown_kit_cell_fails():
    with pytest.raises(adders.AdderError, match="no cell nokit in the kit"):
        adders.kit_cells(["sky130_fd_sc_hd__inv_1", "nokit"], TT.kit_lib())


def test_deck_holds_each_coupling_capacitor_once():
    lines = adders.wire_lines(spef.read(CASES / "two_inverters.spef"))
    coupled = [l for l in lines if l.startswith("cw") and " 0 " not in l]
    assert [l.split(None, 1)[1] for l in coupled] == [f"{spef.node_name('n:1')} {spef.node_name('y:1')} 2e-16"]
    names = [l.split()[0] for l in lines]
    assert len(set(names)) == len(names)


def test_a_missing_tool_or_setting_stops_before_the_first_step(monkeypatch, tmp_path):
    real = shutil.which
    monkeypatch.setattr(adders.shutil, "which", lambda tool: None if tool == "sta" else real(tool))
    with pytest.raises(adders.AdderError, match="sta: not on PATH"):
        adders.check_inputs(ROOT, tmp_path)
    monkeypatch.setattr(adders.shutil, "which", real)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(adders.AdderError, match="FLOW_HOME: not set"):
        adders.check_inputs(ROOT, tmp_path)


def test_command_exits_non_zero_with_the_cause(monkeypatch, tmp_path, capsys):
    def fail(**kwargs):
        raise adders.AdderError(f"{tmp_path / 'absent.odb'}: missing")

    monkeypatch.setattr(adders, "compare_adders", fail)
    assert adders.main(["--out", str(tmp_path), "--report", str(tmp_path / "report.md")]) == 1
    assert "absent.odb: missing" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_command_exits_130_on_ctrl_c(monkeypatch, tmp_path):
    def interrupted(**kwargs):
        raise KeyboardInterrupt

    monkeypatch.setattr(adders, "compare_adders", interrupted)
    assert adders.main(["--out", str(tmp_path), "--report", str(tmp_path / "report.md")]) == 130


def test_report_gives_each_figure_over_the_library_adders(tmp_path):
    def design(label, factor):
        return {"name": label, "label": label, "utilisation": 40, "instances": 10, "physical_instances": 5,
                "delay": {c: {"ns": 1.0 * factor, "start": "a[0]", "end": "co", "edge": "r"} for c in ("tt", "ss")},
                "cells_um2": 100.0 * factor, "logic_um2": 50.0 * factor, "physical_um2": 50.0 * factor, "core_um2": 200.0 * factor,
                "energy_pj": 2.0 * factor, "settle_ns": 1.5 * factor, "settle_vector": 3, "resistive_cells": (1, 2),
                "port_buffers": {"sky130_fd_sc_hd__buf_1": 50} if factor != 1 else {}, "masters": {"sky130_fd_sc_hd__inv_1": 10}}

    figures = {"run": "a case", "seed": 1, "vectors": 4, "period_ns": 7.0, "flow_seed": 1, "slews": {"tt": 0.05, "ss": 0.08},
               "load_pf": 0.005, "seconds": {"step": 1.0}, "designs": [design("library", 1), design("kit, ORFS default synthesis", 2)]}
    adders.write_report(figures, tmp_path / "report.md", "a case")
    text = (tmp_path / "report.md").read_text()
    assert text.startswith("<!-- generated by unripple.study.adders")
    # the kit design's figures are twice the library's, and the ratios say so rather than 0.50
    assert "| tt | kit, ORFS default synthesis | 2.000 | 2.00 |" in text
    assert "| kit, ORFS default synthesis | 4.000 | 2.00 | 3.000 | 2.00 |" in text
    assert "| kit, ORFS default synthesis | 40% | 10 | 100.0 | 2.00 | 200.0 | 2.00 | 400.0 | 2.00 | 25% |" in text
    assert "0.50" not in text


def test_an_unknown_unannotated_driver_fails():
    netlist = adders.read_structural(CASES / "two_inverters.v")
    text = "ANNOTATION\nFound 1 unannotated drivers.\n u9/Y\nFound 0 partially unannotated drivers.\n"
    with pytest.raises(adders.AdderError, match="u9/Y is no instance pin of two_inverters"):
        adders.check_annotation(text, "case", netlist)


def test_a_constant_connection_fails(tmp_path):
    text = (CASES / "three_cells.v").read_text().replace(".B(b), .Y(y)", ".B(1'b1), .Y(y)")
    (tmp_path / "constant.v").write_text(text)
    with pytest.raises(adders.AdderError, match="u2 connects B to a constant"):
        adders.read_structural(tmp_path / "constant.v")


def test_a_pin_that_its_routed_net_misses_fails():
    # the SPEF's net n reaches u1/Y and u2/A; a netlist that hangs u3 on n too has a pin with no wire to it
    netlist = adders.read_structural(CASES / "two_inverters.v")
    netlist.instances.append(("u3", "unripple_inv_1", {"A": "n", "Y": "z"}))
    ports = adders.cell_ports({"unripple_inv_1"}, [EXTRACTED])
    steps = [({"a": a}, {"y": a}) for a in (0, 1)]
    with pytest.raises(adders.AdderError, match="the routed net n does not reach u3/A"):
        adders.energy_deck(netlist, spef.read(CASES / "two_inverters.spef"), ports, TT, steps, 3.0, SLEW)
