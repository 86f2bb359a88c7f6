import subprocess
import sys
from pathlib import Path

import pytest

from unripple import cell as cells
from unripple.layout import yield_deck
from tests.cases import yield_cases
from tests.cases import yield_files

NAMES = [c.name for c in cells.all_cells()]
ROOT = Path(__file__).parent.parent


def run(capsys, *argv):
    # drop the report of an earlier run in the same test
    capsys.readouterr()
    code = yield_deck.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    print(f"exit {code}\n{out}{err}")
    return code, out.splitlines(), err


@pytest.fixture
def folder(tmp_path, drawn):
    return yield_files.library(tmp_path / "gds", [drawn(c) for c in cells.all_cells()])


# library mode

def test_library_with_every_cell_passes(capsys, folder):
    code, lines, _ = run(capsys, "--library", folder)
    assert code == 0
    for name in NAMES:
        assert f"PASS {name}: 0 findings" in lines
    assert lines[-1] == f"yield deck: {len(NAMES)} of {len(NAMES)} cells clean"


def test_library_with_one_cell_missing_fails(capsys, folder):
    missing = folder / "unripple_inv_2.gds"
    missing.unlink()
    code, lines, _ = run(capsys, "--library", folder)
    assert code == 1
    assert f"ERROR {missing}: no GDS for cell unripple_inv_2" in lines
    assert f"PASS unripple_inv_1: 0 findings" in lines
    assert lines[-1] == f"yield deck: {len(NAMES) - 1} of {len(NAMES)} cells clean, 1 missing"


def test_library_folder_that_does_not_exist_fails(capsys, tmp_path):
    absent = tmp_path / "absent"
    code, lines, _ = run(capsys, "--library", absent)
    assert code == 1
    assert f"ERROR {absent}: no such folder" in lines
    for name in NAMES:
        assert f"ERROR {absent / name}.gds: no GDS for cell {name}" in lines
    assert lines[-1] == f"yield deck: 0 of {len(NAMES)} cells clean, {len(NAMES)} missing"


def test_library_file_with_another_cell_inside_fails(capsys, folder):
    wrong = folder / "unripple_inv_2.gds"
    wrong.write_bytes((folder / "unripple_inv_1.gds").read_bytes())
    code, lines, _ = run(capsys, "--library", folder)
    assert code == 1
    assert f"ERROR {wrong}: the top cell is unripple_inv_1, not unripple_inv_2" in lines


def test_library_names_a_file_of_no_described_cell(capsys, folder):
    stale = yield_files.clean(folder / "unripple_gone_1.gds")
    code, lines, _ = run(capsys, "--library", folder)
    assert code == 0
    assert f"skip {stale}: no described cell of that name" in lines


# usage

def test_no_arguments_is_a_usage_error(capsys):
    code, lines, err = run(capsys)
    assert code == 2
    assert "give either GDS files or --library FOLDER" in err


def test_files_and_library_together_is_a_usage_error(capsys, tmp_path):
    path = yield_files.clean(tmp_path / "case.gds")
    code, _, err = run(capsys, path, "--library", tmp_path)
    assert code == 2
    assert "give either GDS files or --library FOLDER" in err


def test_plain_files_still_work(capsys, tmp_path):
    first = yield_files.clean(tmp_path / "first.gds")
    second = yield_files.clean(tmp_path / "second.gds")
    code, lines, _ = run(capsys, first, second)
    assert code == 0
    assert lines == ["PASS first: 0 findings", "PASS second: 0 findings", "yield deck: 2 of 2 cells clean"]


# files the deck cannot check

def test_no_boundary_names_the_file(capsys, tmp_path):
    path = yield_cases.write(tmp_path / "open.gds", yield_cases.pair("li1", 0.3), boundary=None)
    with pytest.raises(yield_deck.DeckError) as caught:
        yield_deck.check(path)
    assert str(caught.value) == f"{path}: the cell has no boundary on 235/4, so its sides are unknown"
    code, lines, _ = run(capsys, path)
    assert code == 1
    assert lines[0] == f"ERROR {path}: the cell has no boundary on 235/4, so its sides are unknown"


class RefusedLayout:
    def __init__(self):
        raise AssertionError("the deck read a file that it should have refused")


@pytest.mark.parametrize("name", ["not_a_gds.lef", "cell.gds"])
def test_lef_is_refused_before_reading(capsys, tmp_path, monkeypatch, name):
    path = yield_files.lef(tmp_path / name)
    monkeypatch.setattr(yield_deck.db, "Layout", RefusedLayout)
    code, lines, _ = run(capsys, path)
    assert code == 1
    assert lines[0] == (f"ERROR {path}: not a GDS stream (it starts with 56 45 52 53, "
                        "where a GDS stream starts with the HEADER record 00 06 00 02)")


def test_empty_file_is_refused(capsys, tmp_path):
    path = yield_files.empty(tmp_path / "empty.gds")
    code, lines, _ = run(capsys, path)
    assert code == 1
    assert lines[0] == f"ERROR {path}: empty file, not a GDS stream"


def whole(tmp_path):
    return yield_files.clean(tmp_path / "whole.gds")


@pytest.mark.parametrize("size,cause", [
    (3, "the file ends at byte 3, inside the HEADER record"),
    (5, "the file ends at byte 5, inside a record of 6 bytes that starts at byte 0"),
    (-2, "inside the record that starts at byte {end}"),
    (-14, "inside a record of 44 bytes that starts at byte {xy}"),
])
def test_truncated_gds_is_refused(capsys, tmp_path, size, cause):
    # the file closes with the last rectangle's XY (44 bytes), ENDEL, ENDSTR and ENDLIB (4 bytes each)
    source = whole(tmp_path)
    end = len(source.read_bytes()) - 4
    path = yield_files.cut(tmp_path / "cut.gds", source, size)
    code, lines, _ = run(capsys, path)
    assert code == 1
    assert lines[0].startswith(f"ERROR {path}: cannot be read as GDS (truncated: ")
    assert cause.format(end=end, xy=end - 8 - 44) in lines[0]


def test_gds_without_endlib_is_refused(capsys, tmp_path):
    path = yield_files.without_endlib(tmp_path / "open.gds", whole(tmp_path))
    size = len(path.read_bytes())
    code, lines, _ = run(capsys, path)
    assert code == 1
    assert lines[0] == f"ERROR {path}: cannot be read as GDS (truncated: the file ends at byte {size} without an ENDLIB record)"


def test_whole_gds_passes(capsys, tmp_path):
    code, lines, _ = run(capsys, whole(tmp_path))
    assert code == 0
    assert lines[0] == "PASS whole: 0 findings"


def test_zero_padding_after_endlib_passes_and_other_bytes_fail(capsys, tmp_path):
    source = whole(tmp_path)
    padded = yield_files.padded(tmp_path / "padded.gds", source, bytes(2048 - len(source.read_bytes()) % 2048))
    assert run(capsys, padded)[0] == 0
    tail = yield_files.padded(tmp_path / "tail.gds", source, bytes(10) + b"\x01")
    code, lines, _ = run(capsys, tail)
    assert code == 1
    assert lines[0] == f"ERROR {tail}: cannot be read as GDS (11 bytes follow the ENDLIB record)"


def test_record_shorter_than_its_header_is_refused(capsys, tmp_path):
    path = tmp_path / "short.gds"
    path.write_bytes(bytes.fromhex("00060002025800020000"))
    code, lines, _ = run(capsys, path)
    assert code == 1
    assert lines[0] == f"ERROR {path}: cannot be read as GDS (a record of 2 bytes at byte 6)"


def test_command_line_ends_each_refusal_in_an_error_line(tmp_path):
    source = whole(tmp_path)
    paths = [yield_files.lef(tmp_path / "not_a_gds.lef"), yield_files.empty(tmp_path / "empty.gds"),
             yield_files.cut(tmp_path / "cut.gds", source, 40),
             yield_cases.write(tmp_path / "open.gds", [], boundary=None), tmp_path / "absent.gds"]
    for path in paths:
        result = subprocess.run([sys.executable, "-m", "unripple", "yield", str(path)], cwd=ROOT, capture_output=True, text=True)
        print(path.name, result.returncode, result.stdout, result.stderr)
        assert result.returncode == 1
        assert "Traceback" not in result.stderr
        assert result.stdout.splitlines()[0].startswith(f"ERROR {path}: ")
