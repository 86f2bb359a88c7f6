"""Reading a placed and routed DEF"""

import dataclasses
import re
from pathlib import Path

ORIENTATIONS = ("N", "S", "FN", "FS")
NOT_VIAS = {"NEW", "RECT", "MASK", "VIRTUAL"}
# the sections that a count line opens and an END line closes
SECTIONS = ("VIAS", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS",
            "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "STYLES")
OPENING = re.compile(rf"({'|'.join(SECTIONS)}) (\d+) ;|(PROPERTYDEFINITIONS)")
CLOSING = re.compile(rf"END ({'|'.join(SECTIONS)}|PROPERTYDEFINITIONS|DESIGN)")
ENTRY = re.compile(r"(?:^|;)\s*-(?=\s|$)")
COMMENT = re.compile(r"(?:^|\s)#.*")


class DefError(ValueError):
    pass


@dataclasses.dataclass
class Row:
    x: float
    y: float
    orient: str
    sites: int
    step: float


@dataclasses.dataclass
class Placed:
    name: str
    cell: str
    x: float
    y: float
    orient: str


@dataclasses.dataclass
class Design:
    rows: list
    placed: list
    wire_um: dict = dataclasses.field(default_factory=dict)  # routed signal wire by layer, along centre lines
    vias: int = 0

    @property
    def wire_total_um(self):
        return sum(self.wire_um.values())


def read(path):
    """The rows, placed components and routed signal wiring of a DEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise DefError(f"{path}: missing")
    text = path.read_text(errors="replace")
    check_sections(path, text)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units:
        raise DefError(f"{path}: no UNITS DISTANCE MICRONS line")
    scale = float(units[1])
    rows = [Row(int(x) / scale, int(y) / scale, orient, int(count), int(step) / scale)
            for x, y, orient, count, step in re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) (N|FS|S|FN) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    if not rows:
        raise DefError(f"{path}: no ROW lines")

    # read the components
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise DefError(f"{path}: no COMPONENTS section")
    placed = []
    for number, statement in enumerate(s.strip() for s in section[2].split(";")):
        if not statement:
            continue
        found = re.fullmatch(r"- (\S+) (\S+)(?: \+ SOURCE \w+)? \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (N|FS|S|FN)", " ".join(statement.split()))
        if not found:
            raise DefError(f"{path}: component {number + 1} cannot be read: {statement[:80]!r}")
        placed.append(Placed(found[1], found[2], int(found[3]) / scale, int(found[4]) / scale, found[5]))
    if len(placed) != int(section[1]):
        raise DefError(f"{path}: COMPONENTS says {section[1]} and lists {len(placed)}")
    design = Design(rows, placed)

    # add up the routed signal wiring
    section = re.search(r"^NETS (\d+) ;\n(.*?)^END NETS", text, re.M | re.S)
    if section:
        for statement in section[2].split(";"):
            _route(statement, scale, design, path)
    return design


def check_sections(path, text):
    """Stop on a DEF that is cut short: no END DESIGN, a section without its END, or a count that its entries miss."""
    opened, last = None, 0  # (name, count, line, entries) of the open section
    for number, line in enumerate(text.splitlines(), 1):
        last = number
        content = COMMENT.sub("", line).strip()
        if not content:
            continue
        opening, closing = OPENING.fullmatch(content), CLOSING.fullmatch(content)
        if opened and (opening or closing and closing[1] != opened[0]):
            raise DefError(f"{path}:{opened[2]}: the {opened[0]} section has no END {opened[0]} before line {number} ({content!r})")
        if opening:
            name = opening[1] or opening[3]
            opened = [name, int(opening[2]) if opening[2] else None, number, 0]
        elif closing and closing[1] == "DESIGN":
            return
        elif closing and not opened:
            raise DefError(f"{path}:{number}: END {closing[1]} closes no {closing[1]} section")
        elif closing:
            name, count, start, entries = opened
            if count is not None and entries != count:
                raise DefError(f"{path}:{start}: {name} says {count} and lists {entries}")
            opened = None
        elif opened:
            opened[3] += len(ENTRY.findall(content))
    if opened:
        raise DefError(f"{path}:{opened[2]}: the {opened[0]} section has no END {opened[0]}; the file ends at line {last}, cut short")
    raise DefError(f"{path}: no END DESIGN line; the file ends at line {last}, cut short")


def _route(statement, scale, design, path):
    words = statement.replace("(", " ( ").replace(")", " ) ").split()
    if "ROUTED" not in words:
        return
    words = words[words.index("ROUTED") + 1:]
    point, previous, k, layer = None, None, 0, words[0] if words else None
    while k < len(words):
        word = words[k]
        if word == "(":
            end = words.index(")", k)
            values = words[k + 1:end]
            if len(values) not in (2, 3) or previous is None and "*" in values[:2]:
                raise DefError(f"{path}: a routing point reads {' '.join(values)!r}")
            x = previous[0] if values[0] == "*" else int(values[0]) / scale
            y = previous[1] if values[1] == "*" else int(values[1]) / scale
            if point is not None:
                design.wire_um[layer] = design.wire_um.get(layer, 0.0) + abs(x - point[0]) + abs(y - point[1])
            point = previous = (x, y)
            k = end + 1
            continue
        if word == "NEW":
            point, layer = None, words[k + 1]
            k += 2
            continue
        if word == "RECT":
            k = words.index(")", k) + 1
            continue
        if word == "+":
            break
        if point is None and k == 0:
            k += 1
            continue
        if word not in NOT_VIAS:
            design.vias += 1
        k += 1
