import dataclasses
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from unripple import cell as cells
from unripple.study import size
from tests.test_characterise_entry import interrupt_once_simulating

ROOT = Path(__file__).resolve().parents[1]
START = {"wn": 0.65, "wp": 1.0}


def inverter():
    """The inverter's description at the sizes that the search cases start from."""
    return dataclasses.replace(cells.load("unripple_inv_1"), sizes=dict(START))


# picking and searching

@pytest.mark.parametrize("values, best", [([0.3, 0.1, 0.2], 1), ([0.1, 0.3, 0.2], 0), ([0.2, 0.3, 0.1], 2),
                                          ([0.1, 0.1, 0.2], 0), ([0.2, 0.1, 0.1], 1), ([None, math.inf, 0.5], 2),
                                          ([None, math.inf], None), ([], None)])
def test_pick_takes_the_least_and_the_lower_index_on_a_tie(values, best):
    assert size.pick(values) == best


def fake_round(values):
    """A score_round whose J is a function of the sizes, with a log of every round."""
    rounds = []

    def score_round(candidates):
        rounds.append(candidates)
        return [size.Score(c, values(c), {}, {}) for c in candidates]
    return score_round, rounds


def test_search_stops_at_the_candidate_count_with_what_it_has():
    cell = inverter()
    # J falls as either width falls, so each round accepts a step down
    score_round, rounds = fake_round(lambda c: c["wn"] + c["wp"] / 100)
    accepted, used = size.search(cell, score_round, lambda score: True, count=5, progress=lambda text: None)
    # wp 1.16 lies past the zone, and the second round was cut to the one candidate that was left
    assert used == 5 and [len(r) for r in rounds] == [1, 3, 1]
    assert [s.sizes for s in accepted] == [START, {"wn": 0.49, "wp": 1.0}]
    accepted, used = size.search(cell, score_round, lambda score: True, count=7, progress=lambda text: None)
    assert [s.sizes for s in accepted] == [START, {"wn": 0.49, "wp": 1.0}, {"wn": 0.49, "wp": 0.84}]


def test_search_accepts_only_a_lower_j_that_passes_its_checks():
    cell = inverter()
    score_round, _ = fake_round(lambda c: c["wn"])
    refused = []
    accepted, _ = size.search(cell, score_round, lambda score: refused.append(score.sizes) or False, count=9,
                              progress=lambda text: None)
    assert [s.sizes for s in accepted] == [START]
    assert refused and all(r["wn"] < 0.65 for r in refused)
    # a round in which nothing lowers J accepts nothing and halves the step
    score_round, rounds = fake_round(lambda c: abs(c["wn"] - 0.65) + abs(c["wp"] - 1.0))
    accepted, used = size.search(cell, score_round, lambda score: True, count=100, progress=lambda text: None)
    assert [s.sizes for s in accepted] == [START]
    assert used == sum(len(r) for r in rounds) and rounds[-1][0]["wn"] == pytest.approx(0.64, abs=1e-9)


def test_neighbours_keep_to_the_grid_and_one_finger():
    cell = cells.load("unripple_inv_1")
    found = size.neighbours(cell, {"wn": 0.50, "wp": 1.10}, 0.16)
    assert {"wn": 0.66, "wp": 1.10} in found
    assert all(0.42 <= c["wn"] <= 1.00 and 0.42 <= c["wp"] <= 1.15 for c in found)
    assert {"wn": 0.50, "wp": 0.94} in found and len(found) == 2  # 0.34 and 1.26 lie outside


def figures(area, **corners):
    """Figures of one side at each named corner: (rise delay, fall delay, driven energy); the ramp bench and
    every slew carry other values, which J must not read."""
    found = {"area": area}
    for corner, (rise, fall, energy) in corners.items():
        found[corner] = {"delay": {"driven": {("Y", "rise"): (rise, 0.9), ("Y", "fall"): (fall, 0.8)},
                                   "ramp": {("Y", "rise"): (rise + 0.5, 0.9), ("Y", "fall"): (fall + 0.5, 0.8)}},
                         "energy": {"driven": energy, "ramp": energy + 7.0}}
    return found


@pytest.mark.parametrize("flip", [False, True])
def test_objective_against_a_hand_calculation(flip):
    cell = cells.load("unripple_inv_1")
    # at ss our slowest edge is the kit's fastest: rise, then fall when flipped; tt is faster, and its energy
    # gives another ratio than ss's
    edges = lambda one, other: (other, one) if flip else (one, other)
    ours = figures(6.0, tt=(*edges(0.20, 0.08), 30.0), ss=(*edges(0.30, 0.14), 45.0))
    kit = figures(3.0, tt=(*edges(0.05, 0.16), 20.0), ss=(*edges(0.10, 0.25), 12.0))
    value, terms, shown = size.objective(cell, ours, kit)
    # d = 0.30 / 0.25 at ss, e = 30 / 20 at tt, a = 6 / 3; the fastest edges give 0.14 / 0.10, tt gives
    # 0.20 / 0.16, and ss's energy 45 / 12
    print(f"J {value:.6f}, terms {terms}, figures {shown}")
    assert shown == {"d": 0.30, "d_kit": 0.25, "e": 30.0, "e_kit": 20.0, "a": 6.0, "a_kit": 3.0}
    assert terms["delay"] == pytest.approx(math.log(1.2), rel=1e-9)
    assert terms["energy"] == pytest.approx(math.log(1.5), rel=1e-9)
    assert terms["area"] == pytest.approx(math.log(2), rel=1e-9)
    assert value == pytest.approx(math.log(1.2) + math.log(1.5) + math.log(2), rel=1e-9)
    weighted = dataclasses.replace(cell, weights={"delay": 2.0, "energy": 0.5, "area": 0.0})
    value, _, _ = size.objective(weighted, ours, kit)
    assert value == pytest.approx(2 * math.log(1.2) + 0.5 * math.log(1.5), rel=1e-9)


def positive(energy):
    return figures(6.0, tt=(0.2, 0.1, energy), ss=(0.3, 0.1, 40.0))


@pytest.mark.parametrize("energy", [0.0, -1e-3])
@pytest.mark.parametrize("side", ["ours", "kit"])
def test_energy_at_or_below_zero_stops(energy, side):
    cell = cells.load("unripple_inv_1")
    found = {"ours": positive(30.0), "kit": positive(20.0)}
    found[side] = positive(energy)
    with pytest.raises(size.SizeError, match="at or below zero"):
        size.objective(cell, found["ours"], found["kit"])


def test_energy_just_above_zero_gives_a_value():
    value, terms, _ = size.objective(cells.load("unripple_inv_1"), positive(1e-6), positive(20.0))
    print(f"J {value:.4f}, energy term {terms['energy']:.4f}")
    assert terms["energy"] == pytest.approx(math.log(1e-6 / 20.0), rel=1e-9)


# write-back

def test_write_back_sets_the_sizes_and_keeps_the_key(tmp_path):
    source = ROOT / "unripple/cells/inv_1.py"
    copy = tmp_path / "inv_1.py"
    shutil.copyfile(source, copy)
    size.write_back(copy, {"wn": 0.55, "wp": 0.9})
    assert 'sizes={"wn": 0.55, "wp": 0.90}' in copy.read_text()
    # a result is keyed by the description's content, not by its file, so a write-back leaves it current
    cell = cells.load("unripple_inv_1")
    assert size.description(cell, {"wn": 0.55, "wp": 0.9}) == size.description(dataclasses.replace(cell, sizes={"wn": 0.55, "wp": 0.9}), {"wn": 0.55, "wp": 0.9})
    copy.write_text(copy.read_text() + '\nOTHER = dict(sizes={"wn": 1})\n')
    with pytest.raises(size.SizeError, match="2 sizes entries"):
        size.write_back(copy, {"wn": 0.55, "wp": 0.9})


# results on disk

@pytest.fixture(scope="module")
def evaluated(tmp_path_factory):
    """The inverter's own sizing and the kit inverter, evaluated once."""
    out = tmp_path_factory.mktemp("size")
    loop = size.Loop("unripple_inv_1", ROOT, out, workers=2, progress=lambda text: None)
    scores = loop.score_round([dict(START)])
    loop.close()
    assert math.isfinite(scores[0].value)
    return out, scores[0]


@pytest.fixture
def loop(evaluated, tmp_path):
    """A loop of its own over a copy of the evaluated results."""
    out, _ = evaluated
    shutil.copytree(out, tmp_path / "out")
    found = size.Loop("unripple_inv_1", ROOT, tmp_path / "out", workers=2, progress=lambda text: None)
    yield found
    found.close()


def test_a_stored_result_is_used_again(loop, evaluated):
    scores = loop.score_round([dict(START)])
    assert loop.runs == 0
    assert scores[0].value == pytest.approx(evaluated[1].value, rel=1e-9)


def test_removed_netlist_is_computed_again(loop, evaluated):
    job = loop.job(START)
    job.netlist.unlink()
    scores = loop.score_round([dict(START)])
    assert loop.runs == 1 and job.netlist.is_file()
    assert scores[0].value == pytest.approx(evaluated[1].value, rel=1e-6)


def test_removed_measurement_is_computed_again(loop):
    job = loop.job(START)
    job.measurement("tt").unlink()
    stamp = job.netlist.stat().st_mtime
    loop.score_round([dict(START)])
    assert loop.runs == 1 and job.measurement("tt").is_file()
    assert job.netlist.stat().st_mtime == stamp  # the netlist was still current


def test_changed_bench_source_is_computed_again(loop, monkeypatch):
    before = loop.job(START).keys
    monkeypatch.setattr(size, "bench_digest", lambda: "a changed bench")
    job = loop.job(START)
    assert job.keys["tt"] != before["tt"] and job.layout == loop.job(START).layout
    loop.score_round([dict(START)])
    assert loop.runs == 2  # the candidate and the kit cell


def test_garbled_netlist_stops(loop):
    job = loop.job(START)
    job.netlist.write_text("* a netlist cut short\n.subckt unripple_inv_1 A VGND\n")
    with pytest.raises(size.SizeError, match=f"{job.netlist.name}: the netlist of a stored result cannot be read"):
        loop.score_round([dict(START)])


def test_truncated_measurement_stops(loop):
    job = loop.job(START)
    text = job.measurement("ss").read_text()
    job.measurement("ss").write_text(text[:text.index("RUN t0")])
    with pytest.raises(size.SizeError, match="bench.out: the measurement of a stored result cannot be read"):
        loop.score_round([dict(START)])


def test_checksum_mismatch_stops(loop):
    job = loop.job(START)
    job.netlist.write_text(job.netlist.read_text() + "* touched\n")
    with pytest.raises(size.SizeError, match="differs from the checksum"):
        loop.score_round([dict(START)])


def test_garbled_result_stops(loop):
    job = loop.job(START)
    job.result("tt").write_text("{not json")
    with pytest.raises(size.SizeError, match="unreadable result"):
        loop.score_round([dict(START)])


def test_two_candidates_extract_at_once(loop):
    sizes = [{"wn": 0.55, "wp": 1.0}, {"wn": 0.75, "wp": 1.0}]
    scores = loop.score_round(sizes)
    assert loop.runs == 2 and all(math.isfinite(s.value) for s in scores)
    for candidate in sizes:
        job = loop.job(candidate)
        assert "wrote" in (job.folder / "extract.log").read_text()
        assert list((job.folder / "signoff-extract").iterdir())
        text = job.netlist.read_text()
        assert f"w={candidate['wn']:g}" in text
        print(candidate, job.folder.name, scores[sizes.index(candidate)].value)
    assert loop.job(sizes[0]).folder != loop.job(sizes[1]).folder


def test_accepted_sizing_passes_signoff_drc_and_lvs(loop):
    score = loop.score_round([dict(START)])[0]
    assert loop.accept(score), score.note
    assert score.note.startswith("signoff drc,lvs: SIGNOFF")


def add_shape(path, layer, corner, opposite):
    """One rectangle more in the top cell of a GDS file."""
    library = gdstk.read_gds(str(path))
    top, = library.top_level()
    top.add(gdstk.rectangle(corner, opposite, layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))


@pytest.mark.parametrize("layer, corner, opposite, check", [
    pytest.param((68, 20), (0.60, -0.24), (0.90, 4.32), "lvs", id="lvs"),  # met1 from rail to rail shorts VGND to VPWR
    pytest.param((69, 20), (0.60, 1.95), (0.70, 2.05), "drc", id="drc"),  # met2 0.10 um wide, under the least 0.14 um
])
def test_damaged_layout_is_refused(loop, layer, corner, opposite, check):
    job = loop.job(START)
    # the copied configuration names the files of the evaluated folder, so the copy is given its own
    config = size.configuration(job, ROOT)
    assert str(job.folder / "gds") in config.read_text()
    add_shape(job.folder / "gds/unripple_inv_1.gds", layer, corner, opposite)
    score = size.Score(dict(START), 0.1, {}, {})
    refused = not loop.accept(score)
    report = json.loads((job.folder / "signoff-run/report.json").read_text())
    failed = sorted(name for name, found in report["checks"].items() if found["status"] == "fail")
    print(f"{check} damage: {score.note}; failed checks {failed}")
    assert refused
    assert score.note.startswith("signoff drc,lvs: SIGNOFF FAIL")
    assert failed == [check]


def test_one_ctrl_c_stops_every_child_and_writes_nothing(tmp_path):
    out = tmp_path / "run"
    description = (ROOT / "unripple/cells/nand2_1.py").read_text()
    report = ROOT / "reports/sizing/unripple_nand2_1.md"
    before = report.read_text() if report.is_file() else None
    command = [sys.executable, "-m", "unripple", "size", "unripple_nand2_1", "--out", str(out), "--workers", "2"]
    interrupt_once_simulating(command, out, polls=1200)
    assert (ROOT / "unripple/cells/nand2_1.py").read_text() == description
    assert (report.read_text() if report.is_file() else None) == before


def test_report_names_the_candidates_that_did_not_draw():
    cell = cells.load("unripple_inv_1")
    shown = {"d": 0.2, "d_kit": 0.25, "e": 27.0, "e_kit": 26.0, "a": 5.63, "a_kit": 3.75}
    scores = [size.Score(dict(START), 0.2, {"delay": -0.2, "energy": 0.03, "area": 0.4}, shown)]
    text = size.report(cell, "sky130_fd_sc_hd__inv_1", scores, 3, 36, "a test run",
                       [({"wn": 0.81, "wp": 1.0}, "no room for nets A, Y")])
    assert "1 of the candidates did not draw" in text and "wn 0.81, wp 1.00: no room for nets A, Y" in text
    assert "| description | 0.65 | 1.00 | 200.0 | 27.00 | 5.63 | -0.2000 | +0.0300 | +0.4000 | +0.2000 |" in text


# the committed record

CASES = ROOT / "tests/cases/size"


def test_a_short_run_is_refused_before_it_starts(tmp_path):
    report = ROOT / "reports/sizing/unripple_inv_1.md"
    description = ROOT / "unripple/cells/inv_1.py"
    before = report.read_bytes(), description.read_bytes()
    out = tmp_path / "run"
    command = [sys.executable, "-m", "unripple", "size", "unripple_inv_1", "--candidates", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and "Traceback" not in done.stderr
    assert "reports/sizing/unripple_inv_1.md: records 7 sizing rows from 36 candidates" in done.stderr
    assert "nothing was run" in done.stderr and "--report" in done.stderr
    assert (report.read_bytes(), description.read_bytes()) == before
    assert not out.exists()


def test_a_run_may_not_hold_fewer_candidates_than_its_report():
    print(size.recorded(CASES / "two_rows.md"))
    assert size.recorded(CASES / "two_rows.md") == (2, 5)
    assert size.recorded(ROOT / "reports/sizing/unripple_nand2_1.md") == (4, 27)
    assert size.check_record(CASES / "two_rows.md", 5) == (2, 5)
    with pytest.raises(size.SizeError, match=r"two_rows.md: records 2 sizing rows from 5 candidates, and a run of at most 4"):
        size.check_record(CASES / "two_rows.md", 4)
    assert size.check_record(CASES / "no_such_report.md", 1) is None


def test_a_run_that_gives_fewer_rows_or_candidates_is_not_written():
    path = CASES / "two_rows.md"
    size.check_outcome(path, (2, 5), 2, 5, "out")
    size.check_outcome(path, None, 1, 1, "out")
    for rows, used in ((1, 5), (2, 4)):
        with pytest.raises(size.SizeError, match=rf"records 2 sizing rows from 5 candidates, and this run gave {rows} from {used}"):
            size.check_outcome(path, (2, 5), rows, used, "out")


class FakeLoop:
    """A loop whose J is a function of the sizes, and whose every check passes."""

    def __init__(self, values):
        self.cell = inverter()
        self.kit = cells.load("unripple_inv_1")
        self.failed, self.out = [], Path("out")
        shown = {"d": 0.2, "d_kit": 0.25, "e": 27.0, "e_kit": 26.0, "a": 5.63, "a_kit": 3.75}
        terms = {"delay": 0.0, "energy": 0.0, "area": 0.0}
        self.score_round = lambda candidates: [size.Score(c, values(c), terms, shown) for c in candidates]
        self.accept = lambda score: True

    def close(self):
        pass


@pytest.mark.parametrize("values, written", [(lambda c: c["wn"] + c["wp"] / 100, True), (lambda c: 1.0, False)],
                         ids=["more rows", "fewer rows"])
def test_the_outcome_is_held_to_the_report_before_writing(tmp_path, monkeypatch, values, written):
    report = tmp_path / "two_rows.md"
    shutil.copyfile(CASES / "two_rows.md", report)
    backs = []
    monkeypatch.setattr(size, "Loop", lambda *args, **kwargs: FakeLoop(values))
    monkeypatch.setattr(size, "write_back", lambda path, sizes: backs.append(sizes))
    if written:
        accepted, used = size.size("unripple_inv_1", tmp_path, count=5, run="a test run", report_path=report)
        print(f"{len(accepted)} rows from {used}")
        assert size.recorded(report) == (len(accepted), 5) and len(accepted) >= 2 and backs
    else:
        with pytest.raises(size.SizeError, match="records 2 sizing rows from 5 candidates, and this run gave 1 from 5"):
            size.size("unripple_inv_1", tmp_path, count=5, run="a test run", report_path=report)
        assert report.read_bytes() == (CASES / "two_rows.md").read_bytes() and not backs


def test_an_unreadable_report_stops(tmp_path):
    garbled = tmp_path / "garbled.md"
    garbled.write_bytes((CASES / "two_rows.md").read_bytes().replace(b"The run", b"The \xff\xfe run"))
    with pytest.raises(size.SizeError, match=r"garbled.md: not UTF-8 text"):
        size.check_record(garbled, 36)
    with pytest.raises(size.SizeError, match=r"other.md: not a report of unripple size"):
        size.check_record(CASES / "other.md", 36)
    cut = tmp_path / "cut.md"
    cut.write_text((CASES / "two_rows.md").read_text()[:400])
    with pytest.raises(size.SizeError, match=r"cut.md: not a report of unripple size"):
        size.check_record(cut, 36)
    with pytest.raises(size.SizeError, match=r"is a folder"):
        size.check_record(tmp_path, 36)


# the JSON files of a candidate's folder

READERS = {"failed": (size.read_failed, "failed.json", "failed_list.json", "holds a JSON list, not an object"),
           "marker": (size.read_marker, "failed.json", "layout_number.json", "its field 'key' is a JSON int, not a str"),
           "result": (size.read_result, "result.json", "result_strings.json", "its files entry 'netlist' is not a pair"),
           "job": (size.read_job, "job.json", "job_points.json", "its points entry 'tt' is not a pair")}


@pytest.mark.parametrize("kind", READERS)
def test_a_bad_json_file_stops_naming_it(tmp_path, kind):
    reader, good, wrong, problem = READERS[kind]
    assert reader(CASES / good)["key" if kind != "job" else "layout"] == "5" * 64
    text = (CASES / good).read_text()
    (tmp_path / "cut.json").write_text(text[:len(text) // 2])
    for name, cause in ((CASES / "garbled.json", "not UTF-8 text"), (CASES / wrong, problem), (tmp_path / "cut.json", "not JSON")):
        with pytest.raises(size.SizeError) as found:
            reader(name)
        print(found.value)
        assert str(found.value).startswith(f"{name}: unreadable ") and cause in str(found.value)


def a_job(folder):
    key = "5" * 64
    return size.Job(folder, inverter(), dict(START), False, key, {"tt": key, "ss": key}, {}, ["A"], 2.0, folder / "driver.spice")


@pytest.mark.parametrize("name", ["garbled.json", "failed_list.json"])
def test_a_bad_failed_record_stops_the_loop(tmp_path, name):
    shutil.copyfile(CASES / name, tmp_path / "failed.json")
    shutil.copyfile(CASES / "failed.json", tmp_path / "good.json")
    loop = object.__new__(size.Loop)
    loop.corners, loop.runs = [], 0
    with pytest.raises(size.SizeError, match=rf"{tmp_path / 'failed.json'}: unreadable record of a candidate that did not draw"):
        loop.figures([a_job(tmp_path)])
    (tmp_path / "good.json").rename(tmp_path / "failed.json")
    assert loop.figures([a_job(tmp_path)]) == [(None, "no room for nets A, Y")]


def test_a_garbled_failed_record_of_a_candidate_exits_1(tmp_path):
    """A run whose kit cell is marked as not drawn, so that it reaches its candidate without a simulation."""
    cell = cells.load("unripple_inv_1")
    out = tmp_path / "run"
    driver = out / "unripple_inv_1/driver/extracted/sky130_fd_sc_hd__inv_2.spice"
    driver.parent.mkdir(parents=True)
    driver.write_text("* a driver that this run never simulates\n")
    (out / "unripple_inv_1/kit").mkdir()
    (out / "unripple_inv_1/kit/failed.json").write_text(json.dumps({"key": size.kit_layout_key(cell.kit), "reason": "a test"}))
    candidate = out / f"unripple_inv_1/c-{size.layout_key(cell, cell.sizes)[:16]}"
    candidate.mkdir()
    shutil.copyfile(CASES / "garbled.json", candidate / "failed.json")
    command = [sys.executable, "-m", "unripple", "size", "unripple_inv_1", "--candidates", "1", "--out", str(out),
               "--report", str(tmp_path / "report.md")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and "Traceback" not in done.stderr
    assert f"sizing failed: {candidate / 'failed.json'}: unreadable record of a candidate that did not draw, not UTF-8 text" in done.stderr
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("name, cause", [("garbled.json", "not UTF-8 text"), ("job_points.json", "its points entry 'tt' is not a pair")])
def test_a_bad_job_file_exits_1(tmp_path, monkeypatch, capsys, name, cause):
    monkeypatch.chdir(ROOT)
    shutil.copyfile(CASES / name, tmp_path / "job.json")
    assert size.main(["--evaluate", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"evaluation failed: {tmp_path / 'job.json'}: unreadable job, {cause}" in error


@pytest.mark.parametrize("name, cause", [("garbled.json", "not UTF-8 text"), ("layout_number.json", "its field 'key' is a JSON int")])
def test_a_bad_layout_marker_exits_1(tmp_path, monkeypatch, capsys, name, cause):
    monkeypatch.chdir(ROOT)
    shutil.copyfile(CASES / "job.json", tmp_path / "job.json")
    shutil.copyfile(CASES / name, tmp_path / "layout.json")
    assert size.main(["--evaluate", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"evaluation failed: {tmp_path / 'layout.json'}: unreadable layout marker, {cause}" in error
    assert sorted(p.name for p in tmp_path.iterdir()) == ["job.json", "layout.json"]


@pytest.mark.parametrize("name, cause", [("garbled.json", "not UTF-8 text"), ("result_strings.json", "its files entry .netlist. is not a pair")])
def test_a_bad_result_stops(tmp_path, name, cause):
    corner = type("Corner", (), {"name": "tt"})
    shutil.copyfile(CASES / "result.json", tmp_path / "result-tt.json")
    assert size.stored(a_job(tmp_path), corner) is None  # its files are missing, so it is computed again
    shutil.copyfile(CASES / name, tmp_path / "result-tt.json")
    with pytest.raises(size.SizeError, match=rf"result-tt.json: unreadable result, {cause}"):
        size.stored(a_job(tmp_path), corner)
