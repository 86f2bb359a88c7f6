"""Report of a placed and routed block"""

import argparse
import re
import sys
from pathlib import Path

from . import deffile
from .. import cell as cells
from .. import files
from . import taps


class ReportError(ValueError):
    pass


def figures(definition, lef_folder="lef"):
    """Area, utilisation, wiring and tap distance of a routed block from its DEF and the cells' LEF."""
    try:
        design = deffile.read(definition)
    except deffile.DefError as error:
        raise ReportError(str(error)) from None
    widths = taps.lef_widths(lef_folder)
    missing = sorted({p.cell for p in design.placed if p.cell not in widths})
    if missing:
        raise ReportError(f"no LEF in {lef_folder} for {', '.join(missing)}")
    rows = sorted(design.rows, key=lambda row: row.y)
    core_width = max(row.x + row.sites * row.step for row in rows) - min(row.x for row in rows)
    row_height = rows[1].y - rows[0].y if len(rows) > 1 else None
    core_height = (rows[-1].y - rows[0].y) + (row_height or 0)
    if row_height is None:
        raise ReportError(f"{definition}: one row, so the row height is unknown")
    core = core_width * core_height
    filled = [p for p in design.placed if p.cell.startswith("unripple_fill_")]
    cells = [p for p in design.placed if p not in filled]
    cell_area = sum(widths[p.cell] * row_height for p in cells)
    worst = taps.check(definition, lef_folder)
    return {
        "rows": len(rows),
        "instances": len(cells),
        "fillers": len(filled),
        "core_um2": core,
        "cell_um2": cell_area,
        "utilisation_pct": 100 * cell_area / core,
        "wire_um": design.wire_total_um,
        "wire_by_layer_um": dict(sorted(design.wire_um.items())),
        "vias": design.vias,
        "tap_um": worst.distance,
        "tap_worst": f"{worst.instance} ({worst.cell}, {worst.well})",
    }


def openroad_wire(path):
    """The total detailed-route wire length that OpenROAD's report_wire_length wrote, in um."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    total, count = 0.0, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if number == 1 or not words:
            continue
        try:
            total += float(words[2])
        except (IndexError, ValueError):
            raise ReportError(f"{path}:{number}: unparsed line {line!r}") from None
        count += 1
    if not count:
        raise ReportError(f"{path}: no net")
    return total


def timing_section(path, run):
    """The STA and ngspice figures of a timing run (unripple timing), as Markdown lines."""
    import json
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing (run make timing)")
    try:
        data = json.loads(path.read_text())
        rows = data["compared"]
        balance = data["balance"]
        for row in rows:
            row["corner"], row["label"], row["start"], row["end"], row["edge"], row["sta_ns"], row["spice_ns"], row["error"]
        for blocks in balance.values():
            for figures in blocks.values():
                figures["ready_ns"], figures["carry_in_ns"], figures["true_p_ready_ns"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"{path}: not a timing result ({error})") from None
    lines = ["## Timing", "",
             f"These figures come from {run}. STA is OpenSTA with the library's Liberty and the routed wires' SPEF "
             "(OpenRCX with the kit's nom rules at tt, max at ss and min at ff), and ngspice simulates the same path "
             "from the cells' RC netlists, the routed wires and the block's own drivers, with a vector that the "
             "switch-level model finds to carry the edge. The slowest true path is the slowest of STA's paths that such "
             "a vector carries. The error is STA's against ngspice, negative where STA is optimistic.", "",
             "| corner | path | from | to | output edge | STA (ps) | ngspice (ps) | error |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['label']} | `{row['start']}` | `{row['end']}` | {'rise' if row['edge'] == 'r' else 'fall'} | "
                     f"{row['sta_ns'] * 1000:.1f} | {row['spice_ns'] * 1000:.1f} | {100 * row['error']:+.1f}% |")
    lines += ["", "Each add-one block's balance is the time its S0, C0 and P are ready at the carry-out NAND and the muxes, "
              "against the time its carry-in arrives there, from STA. A positive balance means the block waits for its own sum. "
              "STA takes the slowest path into P, and that path can be false: a carry inside the block that moves one S0 bit "
              "moves the bits below it the other way, so P holds. The last column gives P's arrival on the slowest path that "
              "a vector of the switch-level model carries edge for edge, the path that the table above simulates.", "",
              "| corner | block | S0, C0 and P ready (ps) | carry-in (ps) | balance (ps) | P ready, slowest true path (ps) |",
              "| --- | --- | --- | --- | --- | --- |"]
    for corner, blocks in balance.items():
        for k, figures in blocks.items():
            lines.append(f"| {corner} | {k} | {figures['ready_ns'] * 1000:.0f} | {figures['carry_in_ns'] * 1000:.0f} | "
                         f"{(figures['ready_ns'] - figures['carry_in_ns']) * 1000:+.0f} | {figures['true_p_ready_ns'] * 1000:.0f} |")
    return lines + [""]


def keep_timing(path):
    """Stop where path holds a report with a timing section, which a report without timing would replace."""
    path = Path(path)
    if not path.is_file():
        return
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror or error})") from None
    if re.search(r"^## Timing\s*$", text, re.M):
        raise ReportError(f"{path}: its timing section would be lost, as this report has no --timing; "
                          "give --timing, or another --out")


def markdown(found, run, design="adder16", timing=None):
    layers = ", ".join(f"{layer} {length:.1f}" for layer, length in found["wire_by_layer_um"].items())
    lines = [
        f"<!-- generated by unripple.blocks.report from the routed DEF of {design}; do not edit -->",
        f"# {design}: placed and routed",
        "",
        f"These figures come from {run}. `make block` places and routes the block with `flow/block.tcl`, and "
        "`make report` writes this page from its DEF and the cells' LEF.",
        "",
        "| figure | value |",
        "| --- | --- |",
        f"| rows | {found['rows']} |",
        f"| cells, taps included | {found['instances']} |",
        f"| fillers | {found['fillers']} |",
        f"| core area | {found['core_um2']:.1f} um2 |",
        f"| cell area, taps included | {found['cell_um2']:.1f} um2 |",
        f"| utilisation | {found['utilisation_pct']:.1f}% |",
        f"| signal wire length | {found['wire_um']:.1f} um ({layers}) |",
        f"| vias | {found['vias']} |",
        f"| worst distance from a cell's diffusion to a tap of its well | {found['tap_um']:.2f} um, at {found['tap_worst']} |",
        "",
        "The wire length is measured along the centre lines of the routed segments, and every via of the routing counts "
        "once. The tap distance is taken from every point of each cell's diffusion zone, on a 0.05 um grid, to the nearest "
        "tie of the same well, where a tap of the neighbouring row counts if the two rows share the well.",
        "",
    ]
    if timing:
        lines += timing
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unripple report", description="Write the report of a routed block.")
    parser.add_argument("def_file")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default=None, help="Markdown file to write (default: print it)")
    parser.add_argument("--run", default=None, help="the run that made the DEF, for the report's first line")
    parser.add_argument("--timing", default=None, help="timing.json of unripple timing, for a timing section")
    parser.add_argument("--timing-run", default=None, help="the run that made the timing figures")
    args = parser.parse_args(argv)
    run = args.run or "the last run of `make block`"
    try:
        if args.out and not args.timing:
            keep_timing(args.out)
        timing = timing_section(args.timing, args.timing_run or "the last run of `make timing`") if args.timing else None
        text = markdown(figures(args.def_file, args.lef), run, timing=timing)
        if args.out:
            files.write_text(args.out, text)
    except (ReportError, taps.TapError, cells.CellError, files.WriteError) as error:
        print(f"report failed: {error}", file=sys.stderr, flush=True)
        return 1
    if args.out:
        print(f"wrote {args.out}", flush=True)
    else:
        print(text, flush=True)
    return 0

