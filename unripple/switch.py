"""Switch-level evaluation of a cell description"""

SUPPLY = {"VGND": 0, "VNB": 0, "VPWR": 1, "VPB": 1}
FLOAT, CLASH = "z", "x"
PASSES = 32


class SwitchError(ValueError):
    pass


def _on(device, values):
    gate = values.get(device.g)
    return gate == 1 if device.kind == "nfet" else gate == 0


def _groups(nets, devices, values, driven):
    """Undriven nets joined by the transistors that are on, each with the driven levels that reach it.

    A supply or an input drives the nets that it reaches and never joins them into one group, so two nets
    that only share a rail stay apart.
    """
    parent = {net: net for net in nets if net not in driven}

    def find(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    sources = []
    for device in devices:
        if not _on(device, values):
            continue
        ends = [device.d, device.s]
        inner = [net for net in ends if net not in driven]
        if len(inner) == 2:
            parent[find(inner[0])] = find(inner[1])
        elif len(inner) == 1:
            outer = ends[1] if inner[0] == ends[0] else ends[0]
            sources.append((inner[0], driven[outer]))
    found, levels = {}, {}
    for net in parent:
        found.setdefault(find(net), []).append(net)
    for net, level in sources:
        levels.setdefault(find(net), set()).add(level)
    return [(group, levels.get(root, set())) for root, group in found.items()]


def _nets(cell):
    return sorted({n for d in cell.devices for n in (d.d, d.g, d.s)} | set(cell.inputs) | set(cell.outputs) | set(SUPPLY))


def _driven(cell, inputs):
    missing = [pin for pin in cell.inputs if pin not in inputs]
    if missing:
        raise SwitchError(f"{cell.name}: no value for inputs {', '.join(missing)}")
    return {**SUPPLY, **{pin: int(bool(inputs[pin])) for pin in cell.inputs}}


def solve(cell, inputs, start=None):
    """Every net's value for one input vector: 0, 1, z (floating) or x (driven both ways).

    start gives nets their values before the vector is applied (0, 1, z or x); without it a held node
    keeps its stated power-up value, as a tie cell's does, and every other node floats. The
    values that one solve returns are the start of the next, so a sequence of vectors runs from the
    state that each vector leaves.
    """
    nets = _nets(cell)
    driven = _driven(cell, inputs)
    values = {net: FLOAT for net in nets}
    if start is None:
        # a stated power-up value is "0" or the supply it reaches ("vdd" or "1")
        start = {net: 0 if level == "0" else 1 for net, level in cell.start.items()}
    for net, level in start.items():
        if net in values:
            if level not in (0, 1, FLOAT, CLASH):
                raise SwitchError(f"{cell.name}: start value {level!r} of {net} is none of 0, 1, z and x")
            values[net] = level
    values.update(driven)
    for _ in range(PASSES):
        following = dict(values)
        fighting = []
        for group, levels in _groups(nets, cell.devices, values, driven):
            if len(levels) > 1:
                # A group driven both ways keeps its values while other nets still move, because a clock
                # phase that lags its complement by one pass joins a latch to its feedback for that pass.
                fighting.append(group)
                continue
            if levels:
                level = levels.pop()
            else:
                # an undriven group keeps a value that all its nets already agree on
                held = {values[n] for n in group}
                level = held.pop() if len(held) == 1 else FLOAT
            for net in group:
                following[net] = level
        if following == values:
            # a fight that outlasts every other change is a clash
            clashing = {net for group in fighting for net in group if values[net] != CLASH}
            if not clashing:
                return values
            for net in clashing:
                following[net] = CLASH
        values = following
    raise SwitchError(f"{cell.name}: no steady state for {inputs} after {PASSES} passes")


def held(cell, inputs, values):
    """The nets that keep their value with nothing driving them, in the steady values of one input vector."""
    driven = _driven(cell, inputs)
    return sorted(net for group, levels in _groups(_nets(cell), cell.devices, values, driven) if not levels for net in group)


def sequence(cell, vectors, start=None):
    """The values of every net after each vector in turn, each solved from the values that the one before left."""
    found, values = [], start
    for inputs in vectors:
        values = solve(cell, inputs, values)
        found.append(values)
    return found


def outputs(cell, inputs):
    values = solve(cell, inputs)
    return {pin: values[pin] for pin in cell.outputs}
