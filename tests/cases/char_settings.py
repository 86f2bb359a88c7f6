"""Full adder tables against an earlier characteriser"""

import argparse
import importlib.util
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from unripple import cell as cells
from unripple.characterise import arcs as ch  # noqa: E402

BASELINE = "58bab3b"
# the flat modules that an earlier characteriser imports, under their names of today
FLAT_MODULES = {"devices": "unripple.devices", "files": "unripple.files", "liberty": "unripple.characterise.liberty",
                "logic": "unripple.logic", "netlist": "unripple.characterise.netlist", "runner": "unripple.characterise.runner",
                "template": "unripple.template", "views": "unripple.layout.views", "yield_deck": "unripple.layout.yield_deck"}
CELL = "unripple_fa_1"
CORNERS = ("tt", "ss")


def earlier(commit):
    """The characteriser as it stood at a commit, beside today's modules."""
    source = subprocess.run(["git", "show", f"{commit}:unripple/characterise.py"], cwd=ROOT, capture_output=True, text=True)
    if source.returncode:
        raise ch.CharacteriseError(f"git show {commit}:unripple/characterise.py failed: {source.stderr.strip()}")
    for name, today in FLAT_MODULES.items():
        sys.modules.setdefault(f"unripple.{name}", importlib.import_module(today))
    spec = importlib.util.spec_from_loader(f"unripple.characterise_{commit}", loader=None)
    module = importlib.util.module_from_spec(spec)
    module.__package__ = "unripple"
    exec(compile(source.stdout, f"{commit}:unripple/characterise.py", "exec"), module.__dict__)
    return module


def figures(module, runs, workers):
    """The full adder's figures at each corner from one version of the characteriser, and the seconds it took."""
    cell = cells.load(CELL)
    netlist = ROOT / f"build/extracted/{CELL}.spice"
    ports, _ = ch.cell_inputs(cell, netlist, ROOT / f"build/gds/{CELL}.gds")
    jobs = []
    for corner in (c for c in module.corners(ROOT) if c.name in CORNERS):
        grid = module.kit_grid(cell.kit, corner)
        for part in module.parts(cell, corner, grid):
            jobs.append(module.Job(cell, corner, grid, netlist, ports, runs / corner.name / f"part{part.index + 1}", part))
    began = time.time()
    done = module.simulate_all(jobs, workers)
    seconds = time.time() - began
    found = {}
    for job in jobs:
        if not job.part.index:
            results, leaks = done[CELL, job.corner.name]
            found[job.corner.name] = module.tables(cell, job.corner, job.grid, results, leaks)
    return found, seconds


def energy_drift(before, after):
    """The largest change of an energy entry, as a share of its table's largest magnitude, and of a pin capacitance."""
    energy = (0.0, None)
    for (arc, old), (_, new) in zip(before["arcs"], after["arcs"]):
        for key in ("rise_power", "fall_power"):
            scale = max(abs(v) for row in old[key] for v in row)
            for i, (row, other) in enumerate(zip(old[key], new[key])):
                for j, (value, changed) in enumerate(zip(row, other)):
                    if abs(changed - value) / scale > energy[0]:
                        energy = (abs(changed - value) / scale, f"{arc.pin} to {arc.output} ({arc.sense}) {key}[{i}][{j}]")
    capacitance = max((abs(b - a) / a, pin) for pin in before["capacitance"]
                      for a, b in zip(before["capacitance"][pin], after["capacitance"][pin]))
    return energy, capacitance


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Compare the delays and slews of {CELL} at tt and ss from the characteriser of commit {BASELINE} and today's.")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--runs", default=str(ROOT / "build/char_settings"))
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    before, before_seconds = figures(earlier(BASELINE), runs / BASELINE, args.workers)
    after, after_seconds = figures(ch, runs / "today", args.workers)
    print(f"simulated in {before_seconds:.1f} s at {BASELINE} and {after_seconds:.1f} s today, on {args.workers} workers")
    failed = False
    for corner in CORNERS:
        worst = ch.drift(before[corner], after[corner])
        for kind, (change, where) in worst.items():
            print(f"{corner}: worst {kind} change {100 * change:.3f}% at {where}")
        energy, capacitance = energy_drift(before[corner], after[corner])
        print(f"{corner}: worst energy change {100 * energy[0]:.3f}% of its table's largest entry at {energy[1]}")
        print(f"{corner}: worst pin capacitance change {100 * capacitance[0]:.3f}% on {capacitance[1]}")
        try:
            ch.check_drift(worst)
        except ch.CharacteriseError as error:
            print(f"{corner}: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
