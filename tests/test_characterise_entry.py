import dataclasses
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import gdstk
import pytest

from unripple import cell as cells
from unripple import config
from unripple.characterise import arcs as ch
from unripple.characterise import liberty
from unripple.characterise import netlist as netlists
from unripple.characterise import runner
from unripple import template as t

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/characterise"
TT = next(c for c in config.corners(ROOT) if c.name == "tt")
LIBS = ["unripple__tt_025C_1v80.lib", "unripple__ss_100C_1v60.lib"]


def built(name):
    """The drawn layout and the extracted netlist of a cell, made where missing."""
    gds, netlist = ROOT / f"build/gds/{name}.gds", ROOT / f"build/extracted/{name}.spice"
    if not gds.is_file():
        subprocess.run([sys.executable, "-m", "unripple", "draw", name, "--views", "build/views", "--gds", "build/gds"], cwd=ROOT, check=True)
    if not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
        subprocess.run(["signoff", "extract", "signoff/unripple.toml", name], cwd=ROOT, check=True)
    return gds, netlist


def cells_of(path):
    return sorted(re.findall(r'^    cell \("([^"]+)"\) \{$', Path(path).read_text(), re.M))


def run_main(capsys, *argv):
    code = ch.main(list(argv))
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert "Traceback" not in captured.err
    return code, captured.out + captured.err


# a run on some cells keeps the others

def test_subset_run_keeps_every_other_cell_of_a_committed_liberty(tmp_path, capsys):
    built("unripple_inv_1")
    (tmp_path / "lib").mkdir()
    for name in LIBS:
        shutil.copy(ROOT / "lib" / name, tmp_path / "lib" / name)
    before = {name: cells_of(tmp_path / "lib" / name) for name in LIBS}
    assert len(before[LIBS[0]]) > 1
    ch.characterise(["unripple_inv_1"], root=ROOT, out=tmp_path, workers=2, runs_folder=tmp_path / "runs")
    out = capsys.readouterr().out
    print(out)
    for name in LIBS:
        assert cells_of(tmp_path / "lib" / name) == before[name]
        _, committed = liberty.read(ROOT / "lib" / name)
        _, merged = liberty.read(tmp_path / "lib" / name)
        for cell in before[name]:
            if cell != "unripple_inv_1":
                assert merged[cell] == committed[cell], cell
    assert sorted(p.name for p in (tmp_path / "verilog").iterdir()) == ["unripple_inv_1.v"]
    # a progress line follows each finished ngspice process but the last, however fast they run
    lines = out.splitlines()
    finished = [k for k, line in enumerate(lines) if line.startswith("characterised unripple_inv_1 at ")]
    assert [lines[k].endswith(f"({n + 1} of 3)") for n, k in enumerate(finished)] == [True] * 3
    assert [re.match(r"progress: \d+ of 147 arc points", lines[k + 1]) is not None for k in finished] == [True, True, False]
    assert "characterising 1 cells at tt, ss" in out


def test_merge_refuses_a_file_for_other_conditions(tmp_path):
    path = tmp_path / LIBS[0]
    text = (ROOT / "lib" / LIBS[0]).read_text().replace("nom_voltage : 1.80;", "nom_voltage : 1.79;")
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match="other conditions"):
        liberty.check_merge(path, TT, ["unripple_inv_1"])
    # every cell of the file characterised again needs nothing kept, so the file may be written anew
    assert liberty.check_merge(path, TT, cells_of(path)) == {}


@pytest.mark.parametrize("damage,cause", [
    (lambda text: text[:len(text) // 2], "cut short|does not close"),
    (lambda text: "/* written by another flow */\n" + text.split("\n", 1)[1], "not written by unripple.characterise"),
    (lambda text: text + text[text.index('    cell ("'):], "written twice|does not close"),
    (lambda text: "", "not written by unripple.characterise"),
])
def test_garbled_liberty_is_never_merged(tmp_path, damage, cause):
    path = tmp_path / LIBS[0]
    path.write_text(damage((ROOT / "lib" / LIBS[0]).read_text()))
    with pytest.raises(liberty.LibertyError, match=cause):
        liberty.check_merge(path, TT, ["unripple_inv_1"])


def test_merge_of_every_committed_cell_writes_the_same_file(tmp_path):
    _, blocks = liberty.read(ROOT / "lib" / LIBS[0])
    text, orphans = liberty.merged(ROOT / "lib" / LIBS[0], TT, {"unripple_inv_1": blocks["unripple_inv_1"]}, list(blocks))
    assert text == (ROOT / "lib" / LIBS[0]).read_text() and orphans == []


# names and cells that cannot be characterised

def test_cell_named_twice_is_refused(tmp_path, capsys):
    code, text = run_main(capsys, "unripple_inv_1", "unripple_inv_1", "--views", str(tmp_path), "--runs", str(tmp_path / "runs"))
    assert code == 1 and "unripple_inv_1" in text and "twice" in text
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("name", ["unripple_fill_1", "unripple_tap_1"])
def test_cell_without_logic_is_refused(tmp_path, capsys, name):
    code, text = run_main(capsys, name, "--views", str(tmp_path))
    assert code == 1 and f"{name} is a" in text and "no logic to characterise" in text


@pytest.mark.parametrize("name", ["__init__", "unripple___init__", "unripple_nokit_1"])
def test_name_that_is_no_cell_is_refused(tmp_path, capsys, name):
    code, text = run_main(capsys, name, "--views", str(tmp_path))
    assert code == 1 and name.removeprefix("unripple_") in text


@pytest.mark.parametrize("count", ["0", "-1", "two"])
def test_worker_count_under_one_is_an_error(capsys, count):
    with pytest.raises(SystemExit) as stopped:
        ch.main(["unripple_inv_1", "--workers", count])
    assert stopped.value.code == 2
    assert "workers" in capsys.readouterr().err


def test_one_worker_is_the_least_count():
    assert runner.workers(1) == 1
    assert runner.workers(None) == runner.available_cores()
    for count in (0, -1, 1.5, True):
        with pytest.raises(ValueError):
            runner.workers(count)


# the configuration is read whole before any simulation

@pytest.mark.parametrize("config_file,cause", [("no_tt.toml", "no tt corner"), ("no_vdd.toml", "corner ss has no vdd"),
                                               ("no_process.toml", "corner ss has no process"), ("no_temp.toml", "corner ss has no temp")])
def test_incomplete_corners_stop_before_any_simulation(tmp_path, capsys, config_file, cause):
    path = f"tests/cases/characterise/{config_file}"
    with pytest.raises(config.ConfigError, match=cause):
        config.corners(ROOT, path)
    code, text = run_main(capsys, "unripple_inv_1", "--config", str(path), "--views", str(tmp_path), "--runs", str(tmp_path / "runs"))
    assert code == 1 and cause in text
    assert not (tmp_path / "runs").exists() and not (tmp_path / "lib").exists()


def kit_without(folder, absent):
    """A kit folder that holds every model file of the configuration's corners but one, and the kit's Liberty."""
    real = config.pdk_root() / "sky130A"
    models = folder / "sky130A/libs.tech/combined"
    models.mkdir(parents=True)
    (folder / "sky130A/libs.ref").symlink_to(real / "libs.ref")
    for corner in config.corners(ROOT):
        for name in ch.MODEL_FILES:
            relative = name.format(process=corner.process)
            if relative != absent and not (models / relative).exists():
                (models / relative).parent.mkdir(parents=True, exist_ok=True)
                (models / relative).symlink_to(real / "libs.tech/combined" / relative)
    return folder


@pytest.mark.parametrize("absent,corner", [(None, None), ("corners/ss.spice", "ss"), ("continuous/parameters_res_nom.spice", "tt"),
                                           ("corners/ff/specialized_cells.spice", "ff")])
def test_missing_model_file_stops_before_any_simulation(tmp_path, monkeypatch, absent, corner):
    built("unripple_inv_1")
    monkeypatch.setenv("PDK_ROOT", str(kit_without(tmp_path / "pdk", absent)))
    runs = tmp_path / "runs"
    if absent is None:
        _, jobs, _ = ch.prepare(["unripple_inv_1"], ROOT, tmp_path / "views", "build/extracted", runs, config.CONFIG)
        print(f"every model file present: {len(jobs)} jobs planned")
        assert len(jobs) == len(config.corners(ROOT))
        return
    with pytest.raises(ch.CharacteriseError) as caught:
        ch.prepare(["unripple_inv_1"], ROOT, tmp_path / "views", "build/extracted", runs, config.CONFIG)
    print(caught.value)
    assert re.fullmatch(rf".*/{re.escape(absent)}: model file of corner {corner} is missing", str(caught.value))
    assert not runs.exists() and not (tmp_path / "views").exists()


def test_missing_or_garbled_configuration_is_an_error(tmp_path):
    with pytest.raises(config.ConfigError, match="absent.toml: missing"):
        config.corners(tmp_path, "absent.toml")
    (tmp_path / "bad.toml").write_text("[[corner]\nname = tt\n")
    with pytest.raises(config.ConfigError, match="bad.toml: not readable as TOML"):
        config.corners(tmp_path, "bad.toml")


def test_corner_that_names_another_liberty_file_is_an_error(tmp_path):
    (tmp_path / "config.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\nlib = ["lib/other.lib"]\n')
    with pytest.raises(config.ConfigError, match="names lib"):
        config.corners(tmp_path, "config.toml")


def test_corner_given_twice_with_other_values_is_an_error(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n[[corner]]\nname = "tt"\nvdd = 1.7\n')
    with pytest.raises(config.ConfigError, match="vdd = 1.7"):
        config.corners(tmp_path, "config.toml")


def test_failure_at_one_corner_writes_no_liberty(tmp_path, monkeypatch):
    built("unripple_inv_1")
    real = ch.simulate

    def fail_at_ss(cell, corner, *args):
        if corner.name == "ss":
            raise ch.CharacteriseError("planted failure at ss")
        return real(cell, corner, *args)
    monkeypatch.setattr(ch, "simulate", fail_at_ss)
    with pytest.raises(ch.CharacteriseError, match="planted failure"):
        ch.characterise(["unripple_inv_1"], root=ROOT, out=tmp_path, workers=2, runs_folder=tmp_path / "runs")
    assert not any((tmp_path / "lib").iterdir()) and not any((tmp_path / "verilog").iterdir())


# netlist and layout checks

def copy_built(tmp_path, name):
    gds, netlist = built(name)
    shutil.copy2(gds, tmp_path / gds.name)
    shutil.copy2(netlist, tmp_path / netlist.name)
    return tmp_path / netlist.name, tmp_path / gds.name


def test_netlist_of_another_drawing_is_stale(tmp_path):
    netlist, gds = copy_built(tmp_path, "unripple_inv_1")
    inv = cells.load("unripple_inv_1")
    ports, area = ch.cell_inputs(inv, netlist, gds)
    assert ports == inv.ports
    wide = dataclasses.replace(inv, sizes={**inv.sizes, "wp": 2.00})
    with pytest.raises(ch.CharacteriseError, match=r"unripple_inv_1.spice: stale, its devices .* are not those of the description"):
        ch.cell_inputs(wide, netlist, gds)


def test_netlist_older_than_its_layout_is_stale(tmp_path):
    netlist, gds = copy_built(tmp_path, "unripple_inv_1")
    moment = gds.stat().st_mtime
    os.utime(netlist, (moment, moment))
    ch.cell_inputs(cells.load("unripple_inv_1"), netlist, gds)
    os.utime(netlist, (moment - 1, moment - 1))
    with pytest.raises(ch.CharacteriseError, match="stale, older than its layout"):
        ch.cell_inputs(cells.load("unripple_inv_1"), netlist, gds)


def boundary_gds(path, name, width, height=t.CELL_HEIGHT):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell(name).add(gdstk.rectangle((0, 0), (width, height), layer=235, datatype=4))
    library.write_gds(str(path))
    return path


def test_area_comes_from_the_drawn_boundary(tmp_path):
    inv = cells.load("unripple_inv_1")
    assert ch.layout_area(boundary_gds(tmp_path / "five.gds", inv.name, 5 * t.SITE_WIDTH), inv) == pytest.approx(5 * 0.46 * 4.08, abs=1e-6)
    gds, _ = built("unripple_inv_1")
    assert ch.layout_area(gds, inv) == pytest.approx(3 * 0.46 * 4.08, abs=1e-6)


@pytest.mark.parametrize("width,height,cause", [
    (5 * t.SITE_WIDTH + 0.005, t.CELL_HEIGHT, "not a whole number"),
    (5 * t.SITE_WIDTH, t.CELL_HEIGHT + 0.005, "not a whole number"),
])
def test_boundary_off_the_site_grid_is_an_error(tmp_path, width, height, cause):
    inv = cells.load("unripple_inv_1")
    with pytest.raises(ch.CharacteriseError, match=cause):
        ch.layout_area(boundary_gds(tmp_path / "off.gds", inv.name, width, height), inv)


def test_missing_or_garbled_layout_is_an_error(tmp_path):
    inv = cells.load("unripple_inv_1")
    with pytest.raises(ch.CharacteriseError, match="absent.gds: no layout of unripple_inv_1"):
        ch.layout_area(tmp_path / "absent.gds", inv)
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(ch.CharacteriseError, match="garbled.gds: cannot be read as GDS"):
        ch.layout_area(tmp_path / "garbled.gds", inv)
    with pytest.raises(ch.CharacteriseError, match="other.gds: the top cell is unripple_nand2_1, not unripple_inv_1"):
        ch.layout_area(boundary_gds(tmp_path / "other.gds", "unripple_nand2_1", 1.84), inv)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell(inv.name).add(gdstk.rectangle((0, 0), (1.38, 4.08), layer=68, datatype=20))
    library.write_gds(str(tmp_path / "bare.gds"))
    with pytest.raises(ch.CharacteriseError, match="bare.gds: no boundary of unripple_inv_1 on 235/4"):
        ch.layout_area(tmp_path / "bare.gds", inv)


@pytest.mark.parametrize("case,cause", [("empty.spice", "no .subckt unripple_inv_1 line"),
                                        ("truncated.spice", "has no .ends")])
def test_empty_or_truncated_netlist_is_an_error(tmp_path, case, cause):
    _, gds = copy_built(tmp_path, "unripple_inv_1")
    netlist = tmp_path / case
    shutil.copy(CASES / case, netlist)
    with pytest.raises(ch.CharacteriseError, match=f"{case}: .*{re.escape(cause)}"):
        ch.cell_inputs(cells.load("unripple_inv_1"), netlist, gds)


def test_ngspice_failure_names_the_error_line(tmp_path):
    with pytest.raises(ch.CharacteriseError) as caught:
        ch.simulate(cells.load("unripple_inv_1"), TT, CASES / "bad_element.spice", ([0.05], [0.005]), tmp_path)
    message = str(caught.value)
    print(message)
    assert re.search(r"char\.out:\d+: .*too few nodes: rbad y", message, re.I)


def test_missing_netlist_of_one_cell_stops_before_any_simulation(tmp_path, capsys):
    for name in ("unripple_inv_1", "unripple_nand2_1"):
        built(name)
        shutil.copy2(ROOT / f"build/extracted/{name}.spice", tmp_path / f"{name}.spice")
    built("unripple_buf_2")
    with pytest.raises(ch.CharacteriseError, match="unripple_buf_2.spice: extracted netlist is missing"):
        ch.characterise(["unripple_inv_1", "unripple_nand2_1", "unripple_buf_2"], root=ROOT, out=tmp_path / "views",
                        extracted=tmp_path, runs_folder=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_ports_are_joined_by_name(tmp_path):
    nand = cells.load("unripple_nand2_1")
    swapped = CASES / "nand2_b_before_a.spice"
    assert netlists.check(swapped, nand).ports[:2] == ["B", "A"]
    plain = tmp_path / "nand2_a_before_b.spice"
    plain.write_text(swapped.read_text().replace(".subckt unripple_nand2_1 B A ", ".subckt unripple_nand2_1 A B "))
    grid = ([0.05], [0.005])
    figures = {}
    for label, path in (("swapped", swapped), ("plain", plain)):
        results, leaks = ch.simulate(nand, TT, path, grid, tmp_path / label)
        figures[label] = {arc.pin: table["cell_fall"][0][0] for arc, table in ch.tables(nand, TT, grid, results, leaks, reference=(0, 0))["arcs"]}
    print(figures)
    assert figures["swapped"] == pytest.approx(figures["plain"], rel=1e-6)
    # the two pins differ, so a swap would show
    assert abs(figures["plain"]["A"] - figures["plain"]["B"]) > 0.02 * figures["plain"]["A"]


# folders and tools

def test_unwritable_views_folder_is_an_error(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")
    code, text = run_main(capsys, "unripple_inv_1", "--views", str(blocker / "views"), "--runs", str(tmp_path / "runs"))
    assert code == 1 and "cannot write there" in text and str(blocker) in text and "Not a directory" in text
    assert not (tmp_path / "runs").exists() or not any((tmp_path / "runs").rglob("char.out"))


def test_ngspice_missing_from_path_is_an_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, text = run_main(capsys, "unripple_inv_1", "--views", str(tmp_path / "views"))
    assert code == 1 and "ngspice is not on PATH" in text


# progress and interruption

def test_progress_counts_runs_and_estimates_the_time_left(tmp_path):
    inv = cells.load("unripple_inv_1")
    jobs = []
    for k, (done, planned) in enumerate(((10, 40), (0, 60))):
        folder = tmp_path / f"job{k}"
        folder.mkdir()
        (folder / "char.out").write_text("noise\n" + "RUN a0s0i0j0 d1=1\n" * done)
        part = ch.Part(k, 2, [ch.Transient("A", {}, 0, 0, [None], ("Y",)) for _ in range(planned)], k == 0)
        jobs.append(ch.Job(inv, TT, None, None, None, folder, part, started=time.time()))
    line = ch.progress(jobs, time.time() - 10)
    print(line)
    assert line.startswith("progress: 10 of 100 arc points (10%), 0 of 2 ngspice processes done, about 2 min left")
    assert "unripple_inv_1 at tt, part 1 of 2 10/40" in line
    assert "no estimate yet" in ch.progress([jobs[1]], time.time())


def fake_jobs(count):
    inv = cells.load("unripple_inv_1")
    return [ch.Job(inv, dataclasses.replace(TT, name=f"tt{k}"), None, None, None, None,
                   ch.Part(0, 1, [ch.Transient("A", {}, 0, 0, [None], ("Y",))], True)) for k in range(count)]


def test_a_progress_line_comes_between_finished_processes_and_while_one_runs_long(monkeypatch, capsys):
    printed = []
    monkeypatch.setattr(ch, "progress", lambda jobs, began: printed.append(len(printed)) or f"progress: line {len(printed)}")

    def run(job, pool, polls=1200):
        # the first job runs until a progress line has come while it ran; the second finishes at once
        for _ in range(polls if job.corner.name == "tt0" else 0):
            if printed:
                break
            time.sleep(0.05)
        assert job.corner.name != "tt0" or printed, "no progress line came while the first job ran"
        job.finished = True
        return {}, {}, 0.0

    monkeypatch.setattr(ch, "_job", run)
    ch.simulate_all(fake_jobs(2), 1, progress_seconds=0.01)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    # both may finish before the loop wakes, and then they are counted in either order
    first = next(k for k, line in enumerate(lines) if line.startswith("characterised "))
    assert first > 0 and all(line.startswith("progress: line ") for line in lines[:first])
    assert lines[first].endswith(" 1 transients in 0.0 s (1 of 2)")
    assert lines[first + 1].startswith("progress: line ")
    assert len(lines) == first + 3 and lines[-1].endswith(" 1 transients in 0.0 s (2 of 2)")
    assert {line.split(":")[0] for line in (lines[first], lines[-1])} == {f"characterised unripple_inv_1 at tt{k}" for k in (0, 1)}


def ngspice_children(runs):
    """Process ids of the ngspice processes whose working folder lies under runs."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and str(runs) in os.readlink(entry / "cwd"):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def interrupt_once_simulating(command, runs, polls=600):
    """Start a command, send its process group one Ctrl-C once an ngspice run under runs has started, and
    check that it exits 130 with every ngspice run stopped; returns the ngspice runs that had started."""
    # A shell that starts a job in the background (a runner started with & in a script) hands it SIGINT
    # ignored, and Python then ignores Ctrl-C too; a terminal starts the command with SIGINT at its default.
    child = subprocess.Popen(command, cwd=ROOT, start_new_session=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    for _ in range(polls):
        if ngspice_children(runs) or child.poll() is not None:
            break
        time.sleep(0.05)
    started = ngspice_children(runs)
    assert started, "no ngspice run started"
    # a terminal's Ctrl-C goes to the whole foreground process group
    os.killpg(child.pid, signal.SIGINT)
    out, _ = child.communicate(timeout=120)
    print(out)
    assert child.returncode == 130
    assert "interrupted" in out and "Traceback" not in out
    time.sleep(0.5)
    assert ngspice_children(runs) == []
    return started


def test_one_ctrl_c_stops_every_child_and_fails(tmp_path):
    for name in ("unripple_inv_1", "unripple_nand2_1", "unripple_inv_2"):
        built(name)
    runs = tmp_path / "runs"
    command = [sys.executable, "-m", "unripple", "characterise", "unripple_inv_1", "unripple_nand2_1", "unripple_inv_2",
               "--views", str(tmp_path / "views"), "--runs", str(runs), "--workers", "2"]
    started = interrupt_once_simulating(command, runs)
    for pid in started:
        assert not Path(f"/proc/{pid}").exists() or "zombie" in Path(f"/proc/{pid}/status").read_text()
    # no queued run started after the interrupt, and no view was written
    assert len(list(runs.rglob("char.out"))) <= 2
    assert not any((tmp_path / "views/lib").iterdir())


def test_pool_stop_kills_a_running_child_and_cancels_the_queue(tmp_path):
    pool = runner.Pool(1)
    first = pool.submit(pool.run, ["sleep", "600"], tmp_path, tmp_path / "first.log")
    second = pool.submit(pool.run, ["true"], tmp_path, tmp_path / "second.log")
    for _ in range(200):
        if pool.children:
            break
        time.sleep(0.01)
    assert pool.stop() == 1
    with pytest.raises(runner.Interrupted):
        first.result()
    assert second.cancelled()
    assert not (tmp_path / "second.log").exists()
