import math
from pathlib import Path

import pytest

from unripple.blocks import deffile
from unripple.blocks import taps
from unripple import template as t

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/taps"

# an inv_1 at x = 14 um beside a tap at x = 0 in one row: the tap's ties span x = 0.18 to 0.74 and
# y = 3.10 to 3.75 (N-well) or 0.40 to 1.05 (P-well); the inverter's diffusion zone spans
# x = 14.15 to 15.23 and y = 2.60 to 3.75 or 0.40 to 1.40, so its far lower corner in the N-well is
# 14.49 um across and 0.50 um below the tie
HAND = math.hypot(14.0 + 1.38 - 0.15 - 0.74, 3.10 - 2.60)


def test_distance_against_a_hand_calculation():
    found = taps.check(CASES / "one_row.def", ROOT / "lef")
    print(found, HAND)
    assert found.instance == "far" and found.well == "nwell"
    assert found.distance == pytest.approx(HAND, abs=1e-9)


@pytest.mark.parametrize("case", ["far_first.def", "near_first.def"])
def test_worst_is_the_farther_cell_in_either_order(case):
    found = taps.check(CASES / case, ROOT / "lef")
    assert found.instance == "far" and found.distance == pytest.approx(HAND, abs=1e-9)


def test_limit_just_above_and_just_below(capsys):
    assert taps.main([str(CASES / "one_row.def"), "--lef", str(ROOT / "lef"), "--limit", f"{HAND + 0.001:.4f}"]) == 0
    assert taps.main([str(CASES / "one_row.def"), "--lef", str(ROOT / "lef"), "--limit", f"{HAND - 0.001:.4f}"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "beyond" in out.splitlines()[-1]


def test_flipped_cells_are_measured_alike():
    assert taps.check(CASES / "flipped.def", ROOT / "lef").distance == pytest.approx(HAND, abs=1e-9)


def test_tap_of_the_row_that_shares_the_well_counts_and_no_other():
    # the tap sits in the flipped row above, whose N-well merges with this row's; this row's P-well has no tap
    found = taps.check(CASES / "shared_well.def", ROOT / "lef")
    print(found)
    assert found.well == "pwell" and found.distance == math.inf
    rows = deffile.read(CASES / "shared_well.def").rows
    assert taps.bands(rows, "nwell") == [(t.NWELL[0], t.CELL_HEIGHT + t.NWELL[0])]


@pytest.mark.parametrize("case,cause", [("absent.def", "missing"), ("garbled.def", "component 2 cannot be read"),
                                        ("short_count.def", "COMPONENTS says 3 and lists 2")])
def test_missing_or_garbled_def_fails(capsys, case, cause):
    assert taps.main([str(CASES / case)]) == 1
    err = capsys.readouterr().err
    assert cause in err and "Traceback" not in err


ONE_ROW = (CASES / "one_row.def").read_text()


@pytest.mark.parametrize("old,new,cause", [
    ("END COMPONENTS\n", "", ":7: the COMPONENTS section has no END COMPONENTS before line 10 ('END DESIGN')"),
    ("END DESIGN\n", "", ": no END DESIGN line; the file ends at line 10, cut short"),
    ("COMPONENTS 2 ;", "COMPONENTS 1 ;", ":7: COMPONENTS says 1 and lists 2"),
    ("COMPONENTS 2 ;", "COMPONENTS 3 ;", ":7: COMPONENTS says 3 and lists 2"),
    ("", "", None),
])
def test_def_cut_short_fails_and_the_whole_one_passes(tmp_path, capsys, old, new, cause):
    # one_row.def with one END line left out or its count off by one; as it is, it passes
    path = tmp_path / "one_row.def"
    path.write_text(ONE_ROW.replace(old, new) if old else ONE_ROW)
    code = taps.main([str(path), "--lef", str(ROOT / "lef")])
    captured = capsys.readouterr()
    print(code, captured.out, captured.err)
    if cause is None:
        assert code == 0 and "within" in captured.out
    else:
        assert code == 1 and captured.err == f"taps failed: {path}{cause}\n"
