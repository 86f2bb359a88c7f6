"""The cells and the adder beside the kit's"""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from . import adders
from . import compare
from .. import cell as cells
from .. import config
from .. import files
from .. import logic
from ..characterise import arcs as ch
from ..characterise import netlist as netlists
from ..characterise import runner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple compare",
                                     description="Measure the central cells and the 16-bit adder beside the kit's.")
    parser.add_argument("cells", nargs="*", help=f"cells to compare (default: {', '.join(compare.CENTRAL)})")
    parser.add_argument("--part", choices=("cells", "adders", "all"), default="all", help="what to compare (default: all)")
    parser.add_argument("--out", default=compare.OUT, help=f"run folder (default: {compare.OUT})")
    parser.add_argument("--report", default=compare.REPORT, help=f"the cells' report (default: {compare.REPORT})")
    parser.add_argument("--corners", nargs="*", default=None, help="corners to run (default: every corner)")
    parser.add_argument("--workers", type=int, default=None, help="processes at once (default: the cores this process may use)")
    parser.add_argument("--run", default=None, help="the run named in the reports (default: the command, commit and date)")
    args = parser.parse_args(argv)
    try:
        runner.workers(args.workers)
    except ValueError as error:
        parser.error(str(error))
    runner.terminate_as_interrupt()
    run = args.run or _run_label()
    began = time.time()
    try:
        if args.part in ("cells", "all"):
            names = args.cells or compare.CENTRAL
            done, pairs = compare.compare_cells(names, out=args.out, workers=args.workers, corners=args.corners)
            found = [c for c in config.corners(".") if args.corners is None or c.name in args.corners]
            text = compare.report(done, pairs, found, run)
            held = _hold_interrupts()
            try:
                files.write_text(args.report, text + "\n")
                compare.save(done, Path(args.out) / "cells.json")
            finally:
                _release(held)
            print(f"wrote {args.report}", flush=True)
        if args.part in ("adders", "all"):
            figures_found = adders.compare_adders(out=str(Path(args.out) / "adders"), workers=args.workers, run_label=run)
            held = _hold_interrupts()
            try:
                adders.write_report(figures_found, adders.REPORT, run)
                files.write_text(Path(args.out) / "adders" / "figures.json", json.dumps(figures_found, indent=1) + "\n")
            finally:
                _release(held)
            print(f"wrote {adders.REPORT}", flush=True)
    except KeyboardInterrupt:
        print("compare interrupted: every process that it started was stopped, and no report is left half-written",
              file=sys.stderr, flush=True)
        return 130
    except (compare.CompareError, ch.CharacteriseError, config.ConfigError, cells.CellError, logic.LogicError, netlists.NetlistError, runner.Interrupted,
            OSError) as error:
        print(f"compare failed: {error}", file=sys.stderr, flush=True)
        return 1
    except adders.AdderError as error:
        print(f"compare failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"compare: done in {time.time() - began:.0f} s", flush=True)
    return 0


def _run_label():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return f"`unripple compare` on commit {commit}{' with uncommitted changes' if dirty else ''}, {time.strftime('%Y-%m-%d')}"


def _hold_interrupts():
    import signal
    return signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})


def _release(held):
    import signal
    signal.pthread_sigmask(signal.SIG_SETMASK, held)

