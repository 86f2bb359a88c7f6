"""Switch-level evaluation of a cell description"""

SUPPLY = {"VGND": 0, "VNB": 0, "VPWR": 1, "VPB": 1}
FLOAT, CLASH = "z", "x"
PASSES = 16


class SwitchError(ValueError):
    pass


def _groups(nets, devices, values):
    """Nets joined by the transistors that are on."""
    parent = {net: net for net in nets}

    def find(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        gate = values.get(device.g)
        on = gate == 1 if device.kind == "nfet" else gate == 0
        if on:
            parent[find(device.d)] = find(device.s)
    found = {}
    for net in nets:
        found.setdefault(find(net), []).append(net)
    return list(found.values())


def solve(cell, inputs, start=None):
    """Every net's value for one input vector: 0, 1, z (floating) or x (driven both ways).

    A held node with no driver keeps its stated power-up value, as a tie cell's does.
    """
    missing = [pin for pin in cell.inputs if pin not in inputs]
    if missing:
        raise SwitchError(f"{cell.name}: no value for inputs {', '.join(missing)}")
    nets = sorted({n for d in cell.devices for n in (d.d, d.g, d.s)} | set(cell.inputs) | set(cell.outputs) | set(SUPPLY))
    driven = {**SUPPLY, **{pin: int(bool(v)) for pin, v in inputs.items()}}
    values = {net: FLOAT for net in nets}
    values.update(driven)
    for net, level in (start if start is not None else cell.start).items():
        values[net] = 0 if level == "0" else 1
    for _ in range(PASSES):
        following = dict(values)
        for group in _groups(nets, cell.devices, values):
            levels = {driven[n] for n in group if n in driven}
            if len(levels) > 1:
                level = CLASH
            elif levels:
                level = levels.pop()
            else:
                # an undriven group keeps a value that all its nets already agree on
                held = {values[n] for n in group}
                level = held.pop() if len(held) == 1 else FLOAT
            for net in group:
                if net not in driven:
                    following[net] = level
        if following == values:
            return values
        values = following
    raise SwitchError(f"{cell.name}: no steady state for {inputs} after {PASSES} passes")


def outputs(cell, inputs):
    values = solve(cell, inputs)
    return {pin: values[pin] for pin in cell.outputs}
