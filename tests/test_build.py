import pathlib
import re

import pytest

from unripple.layout import build
from unripple import files
from unripple.layout import place as layout
from unripple.layout import router


def run(capsys, *argv):
    """The build command in this process: (exit code, stdout, stderr), with no traceback."""
    code = build.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    print(out)
    print(err)
    assert "Traceback" not in out + err
    return code, out, err


def drawn(folder):
    return sorted(p.name for p in pathlib.Path(folder).rglob("*") if p.is_file())


def test_cell_named_twice_fails_before_drawing(tmp_path, capsys):
    code, _, err = run(capsys, "unripple_inv_1", "unripple_nand2_1", "unripple_inv_1", "--views", tmp_path / "views", "--gds", tmp_path / "gds")
    assert code == 1
    assert "cell unripple_inv_1 is named twice" in err
    assert drawn(tmp_path) == []


@pytest.mark.parametrize("option", ["--views", "--gds"])
def test_unwritable_folder_fails_before_drawing(tmp_path, capsys, option):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder must go\n")
    folders = {"--views": tmp_path / "views", "--gds": tmp_path / "gds", option: blocker / "sub"}
    code, _, err = run(capsys, "unripple_inv_1", "--views", folders["--views"], "--gds", folders["--gds"])
    assert code == 1
    assert f"{option} folder {blocker / 'sub'} cannot be written" in err
    assert drawn(tmp_path) == ["blocker"]


@pytest.mark.parametrize("option", ["--views", "--gds"])
def test_folder_that_is_a_file_fails(tmp_path, capsys, option):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder must go\n")
    folders = {"--views": tmp_path / "views", "--gds": tmp_path / "gds", option: blocker}
    code, _, err = run(capsys, "unripple_inv_1", "--views", folders["--views"], "--gds", folders["--gds"])
    assert code == 1
    assert f"{option} folder {blocker} is a file" in err
    assert drawn(tmp_path) == ["blocker"]


# description faults as the build reports them: the cell and the cause, no traceback, nothing drawn
FAULTS = {
    "unripple_no_outputs_1": "unripple_no_outputs_1: the cell has devices but no outputs",
    "unripple_function_pin_1": "unripple_function_pin_1: the function of Y '!(A & B)' names B",
    "unripple_legal_pin_1": "unripple_legal_pin_1: the legal condition 'A ^ BN' names BN",
    "unripple_misspelt_rail_1": "unripple_misspelt_rail_1: net VGDN touches only the source of MN",
    "unripple_floating_gate_1": "unripple_floating_gate_1: the gate of MN2, MP2 floats",
    "unripple_misnamed_1": "misnamed_1.py describes 'unripple_inv_2', not unripple_misnamed_1",
    "unripple_misspelt_field_1": "unripple_misspelt_field_1: tests/cases/descriptions/misspelt_field_1.py line 5 fails to import",
    "unripple_width_041_1": "unripple_width_041_1: device MP (pfet_01v8) W = 0.41 um is under the least width",
    "unripple_width_0655_1": "unripple_width_0655_1: device MN (nfet_01v8) W = 0.655 um is not on the 0.01 um grid",
    "unripple_width_zero_1": "unripple_width_zero_1: device MN (nfet_01v8) W = 0.00 um is not a width",
    "unripple_width_negative_1": "unripple_width_negative_1: device MP (pfet_01v8) W = -0.65 um is not a width",
    "__init__": "cell name __init__ is refused",
    "unripple___init__": "cell name unripple___init__ is refused",
}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_description_fault_ends_the_build_naming_the_cause(described, tmp_path, capsys, name):
    code, _, err = run(capsys, "unripple_inv_1", name, "--views", tmp_path / "views", "--gds", tmp_path / "gds")
    assert code == 1
    assert err.startswith("build failed: ")
    assert FAULTS[name] in err
    assert drawn(tmp_path) == []


@pytest.mark.parametrize("attempts", ["0", "-3", "many"])
def test_attempts_must_be_a_count_of_one_or_more(tmp_path, capsys, attempts):
    with pytest.raises(SystemExit) as caught:
        build.main(["unripple_inv_1", "--attempts", attempts, "--views", str(tmp_path), "--gds", str(tmp_path)])
    _, err = capsys.readouterr()
    print(err)
    assert caught.value.code == 2
    assert "--attempts" in err and "Traceback" not in err
    assert drawn(tmp_path) == []


def test_one_attempt_draws_a_cell_that_routes_at_once(tmp_path, capsys):
    code, out, _ = run(capsys, "unripple_inv_1", "--attempts", 1, "--views", tmp_path / "views", "--gds", tmp_path / "gds")
    assert code == 0
    assert "drew unripple_inv_1" in out
    assert drawn(tmp_path / "gds") == ["unripple_inv_1.gds"]
    assert drawn(tmp_path / "views") == ["unripple12t.lef", "unripple_inv_1.lef", "unripple_inv_1.spice", "unripple_inv_1.v"]


def test_attempts_default_to_the_search_limit(tmp_path, capsys, monkeypatch):
    given = []
    draw = layout.draw
    monkeypatch.setattr(layout, "draw", lambda cell, attempts=None: given.append(attempts) or draw(cell, attempts))
    code, _, _ = run(capsys, "unripple_inv_1", "--views", tmp_path / "views", "--gds", tmp_path / "gds")
    assert code == 0
    assert given == [router.SEARCH_LIMIT]


def test_full_adder_without_pads_reports_progress_and_stops_at_its_count(described, tmp_path, capsys, monkeypatch):
    # one width and one placement keep the case to a single routing of the full adder
    monkeypatch.setattr(layout, "EXTRA_SITES", 0)
    code, out, err = run(capsys, "unripple_fa_nopads_1", "--attempts", 1, "--views", tmp_path / "views", "--gds", tmp_path / "gds")
    assert code == 1
    progress = re.search(r"^unripple_fa_nopads_1 at 25 sites: 1 of 1 pad placements tried, the best leaves (.+) unrouted$", out, re.M)
    assert progress
    failed = re.search(r"unripple_fa_nopads_1: channel cannot be routed: no room for nets (.+) after 1 of at most 1 pad placements", err)
    assert failed
    assert failed.group(1) == progress.group(1)
    assert drawn(tmp_path / "gds") == []


def test_interrupted_write_leaves_the_earlier_file(tmp_path):
    path = tmp_path / "unripple_inv_1.lef"
    path.write_text("earlier\n")

    def interrupted(partial):
        partial.write_text("half of a LE")
        raise KeyboardInterrupt

    with pytest.raises(KeyboardInterrupt):
        files.replace(path, interrupted)
    assert path.read_text() == "earlier\n"
    assert drawn(tmp_path) == ["unripple_inv_1.lef"]


def test_gds_goes_through_a_partial_file(tmp_path, monkeypatch):
    written = []
    replace = files.replace
    monkeypatch.setattr(files, "replace", lambda path, write: written.append(path) or replace(path, write))
    from unripple import cell as cells
    layout.draw(cells.load("unripple_inv_1")).gds(tmp_path / "unripple_inv_1.gds")
    assert written == [tmp_path / "unripple_inv_1.gds"]
    assert drawn(tmp_path) == ["unripple_inv_1.gds"]


def test_interrupted_build_exits_130_and_leaves_no_half_view(tmp_path, capsys, monkeypatch):
    views = tmp_path / "views"
    (views / "lef").mkdir(parents=True)
    (views / "lef/unripple_inv_1.lef").write_text("earlier\n")
    write_text = pathlib.Path.write_text

    def interrupted(self, text, *args, **kwargs):
        if self.name.startswith(".unripple_inv_1.lef."):
            write_text(self, text[:len(text) // 2])
            raise KeyboardInterrupt
        return write_text(self, text, *args, **kwargs)

    monkeypatch.setattr(pathlib.Path, "write_text", interrupted)
    code, out, err = run(capsys, "unripple_nand2_1", "unripple_inv_1", "--views", views, "--gds", tmp_path / "gds")
    monkeypatch.undo()
    assert code == 130
    assert err.count("\n") == 1 and err.startswith("build interrupted")
    assert (views / "lef/unripple_inv_1.lef").read_text() == "earlier\n"
    assert (views / "lef/unripple_nand2_1.lef").read_text().endswith("END LIBRARY\n")
    assert not [p for p in tmp_path.rglob("*") if p.name.endswith(".partial")]
    assert "drew unripple_nand2_1" in out and "drew unripple_inv_1" not in out
