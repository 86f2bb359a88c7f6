"""Reading SPICE subcircuits"""

import collections
import dataclasses
import re
from pathlib import Path

from .. import devices
from .. import template as t


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    devices: collections.Counter  # (model, w, l) -> count


def lines_of(text):
    """Logical lines with continuations joined, each with the number of its first physical line."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def _size(text):
    """A length in um from a SPICE value such as 0.65, 650n or 0.65u."""
    match = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", text.strip().lower())
    if not match:
        raise ValueError(text)
    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}[match[2]]
    return round(float(match[1]) * scale, 4)


def read(path, name):
    """The ports and MOS devices of subcircuit NAME in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    text = path.read_text(errors="replace")
    found = inside = None
    counted = collections.Counter()
    for number, line in lines_of(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if found is not None:
                raise NetlistError(f"{path}:{number}: subcircuit {name} is defined twice")
            found = Subcircuit(name, words[2:], counted)
            inside = number
            continue
        if found is None or inside is None:
            continue
        if keyword == ".ends":
            inside = None
            continue
        if keyword.startswith(".subckt"):
            raise NetlistError(f"{path}:{number}: subcircuit nested inside {name}")
        if keyword[0] in "xm":
            parameters = {k.lower(): v for k, v in re.findall(r"(\w+)=(\S+)", line)}
            plain = [w for w in words if "=" not in w]
            model = plain[-1] if len(plain) > 1 else ""
            if model not in devices.MODELS.values():
                continue
            try:
                size = (_size(parameters["w"]), _size(parameters["l"]))
            except (KeyError, ValueError):
                raise NetlistError(f"{path}:{number}: device {words[0]} has no readable w and l") from None
            counted[(model, *size)] += 1
    if found is None:
        raise NetlistError(f"{path}: no .subckt {name} line")
    if inside is not None:
        raise NetlistError(f"{path}: subcircuit {name} from line {inside} has no .ends (the file is cut short)")
    return found


def described(cell):
    """The (model, w, l) count of a cell's description, finger by finger, as the schematic lists it."""
    counted = collections.Counter()
    fingers = cell.fingers()
    for device in cell.devices:
        count, width = fingers[device.name]
        counted[(devices.MODELS[device.kind], round(width, 4), t.GATE_LENGTH)] += count
    return counted


def check(path, cell):
    """Stop where an extracted netlist is not the description's: its ports by name, its devices and sizes."""
    found = read(path, cell.name)
    if sorted(found.ports) != sorted(cell.ports):
        raise NetlistError(f"{path}: ports {' '.join(found.ports)} are not those of {cell.name} ({' '.join(cell.ports)})")
    if len(set(found.ports)) != len(found.ports):
        raise NetlistError(f"{path}: a port of {cell.name} is listed twice")
    wanted = described(cell)
    if found.devices != wanted:
        def show(counted):
            return ", ".join(f"{n} x {m.removeprefix('sky130_fd_pr__')} w={w:g}" for (m, w, _), n in sorted(counted.items())) or "none"
        raise NetlistError(f"{path}: stale, its devices ({show(found.devices)}) are not those of the description of "
                           f"{cell.name} ({show(wanted)}); run signoff extract again")
    return found
