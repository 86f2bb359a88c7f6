"""The unripple command"""

import importlib
import sys

# verb, module, what it does
VERBS = {
    "draw": ("unripple.layout.build", "draw the cells and write their GDS, LEF, SPICE and Verilog views"),
    "characterise": ("unripple.characterise.arcs", "characterise the extracted cells into Liberty and timed Verilog"),
    "block": ("unripple.blocks.adder", "write an add-one carry-select adder as Verilog and SPICE"),
    "model": ("unripple.blocks.model", "check the adder netlists by the switch-level model"),
    "timing": ("unripple.blocks.timing", "check STA of the routed block against ngspice"),
    "report": ("unripple.blocks.report", "write the report of a routed block"),
    "taps": ("unripple.blocks.taps", "measure the worst distance from a cell's diffusion to a tap of its well"),
    "compare": ("unripple.study.kit", "measure the central cells and the 16-bit adder beside the kit's"),
    "adders": ("unripple.study.adders", "set the routed adder beside the kit's adders from ORFS"),
    "size": ("unripple.study.size", "size a cell's transistors against the kit's cell"),
    "padsearch": ("unripple.layout.padsearch", "search gate pad places that let a cell route"),
    "yield": ("unripple.layout.yield_deck", "check cells against the margin and double-contact rules"),
}


def usage():
    width = max(len(verb) for verb in VERBS)
    lines = ["usage: unripple VERB [options]", "", "verbs:"]
    lines += [f"  {verb:<{width}}  {about}" for verb, (_, about) in VERBS.items()]
    lines += ["", "unripple VERB --help gives the options of a verb."]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(usage(), file=sys.stdout if argv else sys.stderr, flush=True)
        return 0 if argv else 2
    verb, rest = argv[0], argv[1:]
    if verb not in VERBS:
        print(f"unripple: unknown verb {verb!r}\n\n{usage()}", file=sys.stderr, flush=True)
        return 2
    module = importlib.import_module(VERBS[verb][0])
    return module.main(rest)
