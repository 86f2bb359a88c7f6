"""Reading the routed wires from SPEF"""

import dataclasses
import math
from pathlib import Path

UNITS = {"C": {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}, "R": {"OHM": 1.0, "KOHM": 1e3}}


class SpefError(ValueError):
    pass


@dataclasses.dataclass
class Net:
    name: str
    total: float  # F
    pins: list  # (instance or None for a port, pin), each a node named "INSTANCE:PIN" or the port
    grounded: list  # (node, F)
    coupled: list  # (node, other net's node, F)
    resistors: list  # (node, node, ohm)


def read(path):
    """{net name: Net} of a SPEF file, with every name of its name map spelt out."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    names, scale, nets = {}, {}, {}
    divider = ":"
    section, current = None, None

    def spell(token):
        """A name or node with its *N name map entries replaced."""
        head, colon, tail = token.partition(divider)
        if head.startswith("*"):
            if head not in names:
                raise SpefError(f"{path}: {head} is not in the name map")
            head = names[head]
        return head + colon + tail

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        where = f"{path}:{number}"
        try:
            if keyword == "*DELIMITER":
                divider = words[1]
            elif keyword in ("*C_UNIT", "*R_UNIT"):
                scale[keyword[1]] = float(words[1]) * UNITS[keyword[1]][words[2].upper()]
            elif keyword == "*NAME_MAP":
                section = "names"
            elif keyword in ("*PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE"):
                # these sections end the name map, and their entries (a port may be spelt *N) are not read
                section = "ports"
            elif keyword == "*D_NET":
                if current is not None:
                    raise SpefError(f"{where}: *D_NET inside the net {current.name}")
                current = Net(spell(words[1]), float(words[2]) * scale["C"], [], [], [], [])
                section = None
            elif keyword in ("*CONN", "*CAP", "*RES"):
                if current is None:
                    raise SpefError(f"{where}: {keyword} outside a *D_NET")
                section = keyword
            elif keyword == "*END":
                if current is None:
                    raise SpefError(f"{where}: *END outside a *D_NET")
                nets[current.name] = current
                current, section = None, None
            elif section == "names" and keyword.startswith("*") and keyword[1:].isdigit():
                names[keyword] = words[1]
            elif section == "*CONN" and keyword in ("*P", "*I"):
                node = spell(words[1])
                instance, _, pin = node.rpartition(divider) if keyword == "*I" else (None, None, node)
                current.pins.append((instance, pin))
            elif section == "*CAP":
                if len(words) == 3:
                    current.grounded.append((spell(words[1]), float(words[2]) * scale["C"]))
                elif len(words) == 4:
                    current.coupled.append((spell(words[1]), spell(words[2]), float(words[3]) * scale["C"]))
                else:
                    raise SpefError(f"{where}: unparsed capacitor {line.strip()!r}")
            elif section == "*RES":
                if len(words) != 4:
                    raise SpefError(f"{where}: unparsed resistor {line.strip()!r}")
                current.resistors.append((spell(words[1]), spell(words[2]), float(words[3]) * scale["R"]))
            elif keyword.startswith("*") and section not in ("names",):
                continue
            elif section not in (None, "names", "ports"):
                raise SpefError(f"{where}: unparsed line {line.strip()!r}")
        except (IndexError, ValueError, KeyError) as error:
            raise SpefError(f"{where}: unparsed line {line.strip()!r} ({error})") from None
    if current is not None:
        raise SpefError(f"{path}: the net {current.name} has no *END (the file is cut short)")
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return nets


def node_name(node):
    """A SPICE node for a SPEF node, such as x1:A or net:3, one name for each node."""
    return "w_" + "".join(c if c.isalnum() else "__" if c == "_" else f"_{ord(c):02x}" for c in node)


def nodes_of(net):
    """Every node of a net, as its capacitors, resistors and pins name them."""
    found = {node for node, _ in net.grounded} | {node for node, _, _ in net.coupled}
    found |= {node for first, second, _ in net.resistors for node in (first, second)}
    found |= {pin if instance is None else f"{instance}:{pin}" for instance, pin in net.pins}
    return found


def deck_lines(nets):
    """The routed wires as SPICE resistors and capacitors.

    SPEF lists a coupling capacitor under both of its nets, and the deck holds it once; two nets that give it
    different values are an error. A coupling capacitor to a net that is not among nets goes to ground, which
    holds that node as STA holds it.
    """
    inside = set().union(*(nodes_of(net) for net in nets.values())) if nets else set()
    coupling, held = {}, []
    for net in nets.values():
        for node, other, farad in net.coupled:
            if other not in inside:
                held.append((node, farad))
                continue
            pair = tuple(sorted((node, other)))
            if pair in coupling and not math.isclose(coupling[pair], farad, rel_tol=1e-6, abs_tol=0):
                raise SpefError(f"the coupling capacitor between {pair[0]} and {pair[1]} is {coupling[pair]:.6g} F under one "
                                f"net and {farad:.6g} F under the other")
            coupling[pair] = farad
    lines = []
    for net in nets.values():
        for first, second, ohm in net.resistors:
            lines.append(f"rw{len(lines) + 1} {node_name(first)} {node_name(second)} {ohm:.6g}")
        for node, farad in net.grounded:
            if farad > 0:
                lines.append(f"cw{len(lines) + 1} {node_name(node)} 0 {farad:.6g}")
    for (node, other), farad in coupling.items():
        if farad > 0:
            lines.append(f"cw{len(lines) + 1} {node_name(node)} {node_name(other)} {farad:.6g}")
    for node, farad in held:
        if farad > 0:
            lines.append(f"cw{len(lines) + 1} {node_name(node)} 0 {farad:.6g}")
    return lines
