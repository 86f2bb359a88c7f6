import pytest

from unripple import cell as cells
from unripple.layout import place as layout
from unripple.layout import views
from unripple.layout import yield_deck

DESCRIPTIONS = cells.all_cells()


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=lambda c: c.name)
def test_cell_passes_the_yield_deck(tmp_path, description, drawn):
    path = tmp_path / f"{description.name}.gds"
    drawn(description).gds(path)
    findings = yield_deck.check(path)
    for finding in findings:
        print(description.name, finding)
    assert findings == []


def test_schematic_never_reads_the_layout(monkeypatch):
    def refuse(*args):
        raise AssertionError("the schematic writer drew the layout")
    monkeypatch.setattr(layout, "draw", refuse)
    for description in DESCRIPTIONS:
        text = views.spice(description)
        assert f".subckt {description.name} " in text


def test_schematic_lists_every_finger():
    inv_4 = cells.load("unripple_inv_4")
    lines = [l for l in views.spice(inv_4).splitlines() if l.startswith("X")]
    assert len(lines) == 8
    assert all("w=0.65 " in l for l in lines if "nfet" in l)


def test_missing_description_fails():
    with pytest.raises(cells.CellError, match="no description"):
        cells.load("unripple_nokit_1")


def test_description_order_must_list_every_device():
    description = cells.load("unripple_nand2_1")
    broken = cells.Cell(**{**description.__dict__, "nmos_order": ["MNA"]})
    with pytest.raises(cells.CellError, match="order"):
        broken.check()


def test_ports_follow_the_kit_order():
    assert cells.load("unripple_nand2_1").ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_tie_cells_state_their_power_up_value_in_the_signoff_configuration():
    import tomllib
    from pathlib import Path
    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff/unripple.toml").read_text())
    starts = {entry["name"]: entry.get("start", {}) for entry in config.get("cell", [])}
    for name in ("unripple_tielo_1", "unripple_tiehi_1"):
        description = cells.load(name)
        assert description.start and starts[name] == description.start


@pytest.mark.parametrize("name", ["unripple_tielo_1", "unripple_tiehi_1"])
def test_tie_output_comes_through_a_device(name):
    description = cells.load(name)
    output = next(iter(description.outputs))
    drivers = [d for d in description.devices if output in (d.d, d.s)]
    assert drivers and all(d.g not in ("VGND", "VPWR") for d in drivers)
    held = description.start
    assert all(any(d.g == node for d in drivers) for node in held)


def test_widened_diffusion_opens_a_gate_slot_in_both_rows():
    fa = cells.load("unripple_fa_1")
    columns = cells.place(fa)
    for net in fa.wide:
        slots = [c for c in columns if c.j % 2 and c.nets["nfet"] == cells.BRIDGE]
        assert slots
        for slot in slots:
            assert slot.nets["pfet"] == cells.BRIDGE
            left, right = columns[slot.j - 1], columns[slot.j + 1]
            assert left.nets == right.nets and left.nets["nfet"] in fa.wide


def test_widened_diffusion_keeps_the_devices():
    import dataclasses
    fa = cells.load("unripple_fa_1")
    plain = dataclasses.replace(fa, wide=[])
    gates = lambda columns: [(c.nets["nfet"], c.nets["pfet"]) for c in columns if c.j % 2 and c.nets["nfet"] not in (None, cells.BRIDGE)]
    assert gates(cells.place(fa)) == gates(cells.place(plain))
    assert len(cells.place(fa)) == len(cells.place(plain)) + 2 * len(fa.wide)


def test_widened_diffusion_at_the_start_of_a_run_stays_joined_to_its_gate(tmp_path):
    import dataclasses
    # n1 is the first column of buf_2's rows, so the slot opens at the start of a run
    buf = dataclasses.replace(cells.load("unripple_buf_2"), wide=["n1"], sites=None)
    columns = cells.place(buf)
    assert columns[1].nets == {"nfet": cells.BRIDGE, "pfet": cells.BRIDGE}
    for column in columns:
        if column.j % 2:
            for kind, net in column.nets.items():
                if net is not None:
                    assert columns[column.j - 1].nets[kind] is not None and columns[column.j + 1].nets[kind] is not None, (column.j, kind)
    path = tmp_path / "buf_wide.gds"
    layout.draw(buf).gds(path)
    assert yield_deck.check(path) == []


def lef_rects(text, layer):
    """Every RECT under a LAYER statement of one layer, in pins and obstructions alike."""
    found, current = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            found.append(tuple(round(float(v) * 1000) for v in words[1:5]))
        elif words[:1] in (["END"], ["PORT"], ["OBS"]):
            current = None if words[:1] == ["END"] else current
    return found


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=lambda c: c.name)
def test_every_cut_is_under_a_lef_shape(description, drawn):
    drawing = drawn(description)
    text = views.lef(description, drawing)
    shapes = lef_rects(text, "mcon")
    cuts = drawing.of("mcon")
    assert cuts
    for cut in cuts:
        assert any(x0 <= cut.x0 and y0 <= cut.y0 and cut.x1 <= x1 and cut.y1 <= y1 for x0, y0, x1, y1 in shapes), (description.name, cut)


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=lambda c: c.name)
def test_nwell_encloses_every_pmos_diffusion_at_a_row_end(description, drawn):
    from unripple import template as t
    drawing = drawn(description)
    well = drawing.of("nwell")
    assert len(well) == 1
    enclosure = t.nm(t.ENCLOSURE["nwell_pdiff"])
    # nothing abuts the cell: its own N-well must reach past every PMOS or N-tap diffusion by the kit's enclosure
    for rect in drawing.of("diff") + drawing.of("tap"):
        if rect.y0 >= t.nm(t.NWELL[0]):
            assert well[0].x0 <= rect.x0 - enclosure and rect.x1 + enclosure <= well[0].x1, (description.name, rect)
    assert well[0].x0 < 0 < drawing.width < well[0].x1


def within(inner, outer):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def poly_contacts(drawing):
    return [cut for cut in drawing.of("licon") if any(within(cut, p) for p in drawing.of("poly"))]


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=lambda c: c.name)
def test_npc_encloses_every_poly_contact(description, drawn):
    from unripple import template as t
    drawing = drawn(description)
    enclosure = t.nm(t.ENCLOSURE["npc_licon"])
    contacts = poly_contacts(drawing)
    npc = drawing.of("npc")
    # the kit's licon.15, on the cell alone: npc reaches 0.1 um past each poly contact on every side;
    # and licon.18: an npc shape holds a poly contact
    for cut in contacts:
        assert any(n.x0 <= cut.x0 - enclosure and n.y0 <= cut.y0 - enclosure and
                   cut.x1 + enclosure <= n.x1 and cut.y1 + enclosure <= n.y1 for n in npc), (description.name, cut)
    for shape in npc:
        assert any(within(cut, shape) for cut in contacts), description.name


@pytest.mark.parametrize("description", DESCRIPTIONS, ids=lambda c: c.name)
def test_npc_clears_gates_and_diffusion_contacts(description, drawn):
    from unripple.geometry import Rect
    drawing = drawn(description)
    # the kit's npc.4 and licon.13: 0.09 um from npc to a gate and to a diffusion contact
    clearance = 90
    diffusion = drawing.of("diff") + drawing.of("tap")
    gates = [Rect(max(p.x0, d.x0), max(p.y0, d.y0), min(p.x1, d.x1), min(p.y1, d.y1))
             for p in drawing.of("poly") for d in drawing.of("diff")
             if max(p.x0, d.x0) < min(p.x1, d.x1) and max(p.y0, d.y0) < min(p.y1, d.y1)]
    cuts = [cut for cut in drawing.of("licon") if any(within(cut, d) for d in diffusion)]
    assert (gates and cuts) or not description.devices
    for shape in drawing.of("npc"):
        for other in gates + cuts:
            assert shape.gap(other) >= clearance, (description.name, shape, other)


def test_cells_without_devices_keep_the_capacitance_extraction():
    import tomllib
    from pathlib import Path
    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff/unripple.toml").read_text())
    default = config["library"].get("parasitics", "c")
    own = {entry["name"]: entry["parasitics"] for entry in config.get("cell", []) if "parasitics" in entry}
    assert default == "rc"
    for description in DESCRIPTIONS:
        wanted = "rc" if description.devices else "c"
        print(description.name, own.get(description.name, default), wanted)
        assert own.get(description.name, default) == wanted, description.name
