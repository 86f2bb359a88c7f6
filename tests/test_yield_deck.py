import pytest

from unripple import template as t
from unripple.layout import yield_deck
from tests.cases import yield_cases as cases

SPACED = {"diff": "difftap", "tap": "difftap", "poly": "poly", "licon": "licon", "li1": "li1",
          "mcon": "mcon", "met1": "met1", "via": "via", "met2": "met2"}
STEP = 0.005


def rules(tmp_path, rects, name="case"):
    path = cases.write(tmp_path / f"{name}.gds", rects)
    found = yield_deck.check(path)
    print(name, [str(f) for f in found])
    return {f.rule for f in found}


@pytest.mark.parametrize("layer", sorted(SPACED))
def test_spacing_at_margin_passes_and_one_step_inside_fails(tmp_path, layer):
    space = t.margin({"diff": "diff", "tap": "diff"}.get(layer, layer))
    rule = f"margin.{SPACED[layer]}"
    assert rule not in rules(tmp_path, cases.pair(layer, space), "at")
    assert rule in rules(tmp_path, cases.pair(layer, round(space - STEP, 3)), "inside")


def test_poly_to_diff_margin(tmp_path):
    space = t.margin("poly_diff")
    assert "margin.poly_diff" not in rules(tmp_path, cases.poly_to_diff(space), "at")
    assert "margin.poly_diff" in rules(tmp_path, cases.poly_to_diff(round(space - STEP, 3)), "inside")


def test_licon_to_gate_margin(tmp_path):
    space = t.margin("licon_gate")
    assert "margin.licon_gate" not in rules(tmp_path, cases.licon_to_gate(space), "at")
    assert "margin.licon_gate" in rules(tmp_path, cases.licon_to_gate(round(space - STEP, 3)), "inside")


@pytest.mark.parametrize("layer,key", [("diff", "difftap"), ("tap", "difftap"), ("poly", "poly"), ("li1", "li1"), ("met1", "met1")])
@pytest.mark.parametrize("right", [False, True])
def test_keepout_just_outside_passes_and_just_inside_fails(tmp_path, layer, key, right):
    keep = t.keepout(layer)
    assert f"keepout.{key}" not in rules(tmp_path, cases.side(layer, keep, right), "outside")
    assert f"keepout.{key}" in rules(tmp_path, cases.side(layer, round(keep - STEP, 3), right), "inside")


def test_single_licon_where_two_fit_fails(tmp_path):
    assert "double.licon_diff" in rules(tmp_path, cases.diff_contacts(0.84, 1), "one")
    assert "double.licon_diff" not in rules(tmp_path, cases.diff_contacts(0.84, 2), "two")


def test_single_licon_where_only_one_fits_passes(tmp_path):
    assert "double.licon_diff" not in rules(tmp_path, cases.diff_contacts(0.42, 1), "narrow")


def test_two_cuts_fit_exactly_at_the_margin(tmp_path):
    # with 0.06 um of diffusion beside the cuts, two licons need 0.17 + 0.19 + 0.17 + 2 * 0.04 = 0.61 um
    assert "double.licon_diff" in rules(tmp_path, cases.diff_contacts(0.61, 1), "exact")
    assert "double.licon_diff" not in rules(tmp_path, cases.diff_contacts(0.605, 1), "short")


def test_rail_contacts_are_a_fixed_array(tmp_path):
    assert rules(tmp_path, cases.rail_contacts(), "rails") == set()


def test_routed_mcon_doubling(tmp_path):
    # li1 over met1 for 0.55 um holds two mcons at the 0.21 um margin
    assert "double.mcon" in rules(tmp_path, cases.routed_mcon(0.55, 1), "one")
    assert "double.mcon" not in rules(tmp_path, cases.routed_mcon(0.55, 2), "two")
    assert "double.mcon" not in rules(tmp_path, cases.routed_mcon(0.545, 1), "short")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(yield_deck.DeckError, match="no such GDS"):
        yield_deck.check(tmp_path / "absent.gds")
    assert yield_deck.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    with pytest.raises(yield_deck.DeckError, match="cannot be read"):
        yield_deck.check(path)
    assert yield_deck.main([str(path)]) == 1


def test_cell_without_boundary_fails(tmp_path):
    path = cases.write(tmp_path / "open.gds", cases.pair("li1", 0.3), boundary=None)
    with pytest.raises(yield_deck.DeckError, match="boundary"):
        yield_deck.check(path)


def test_drain_between_gates(tmp_path):
    assert "double.licon_diff" in rules(tmp_path, cases.between_gates(0.84, 1), "tall")
    assert "double.licon_diff" not in rules(tmp_path, cases.between_gates(0.84, 2), "two")
    assert "double.licon_diff" not in rules(tmp_path, cases.between_gates(0.42, 1), "short")


def test_poly_contact_doubling(tmp_path):
    # a pad of 0.63 um holds two licons with 0.05 um of poly past each end
    assert "double.licon_poly" in rules(tmp_path, cases.poly_pad(0.63, 1), "long")
    assert "double.licon_poly" not in rules(tmp_path, cases.poly_pad(0.63, 2), "two")
    assert "double.licon_poly" not in rules(tmp_path, cases.poly_pad(0.625, 1), "short")


# along the overlap: 0.085 + 0.15 + 0.19 + 0.15 + 0.085 = 0.66 um, where 0.19 is the kit's 0.17 via spacing
# plus 10% rounded up to 5 nm and 0.085 the larger met1 and met2 enclosure of a via; across it 0.055 + 0.15 + 0.055 = 0.26 um
@pytest.mark.parametrize("bound", ["met1", "met2"])
def test_routed_via_doubling(tmp_path, bound):
    assert "double.via" in rules(tmp_path, cases.routed_via(0.66, 1, bound=bound), "exact")
    assert "double.via" not in rules(tmp_path, cases.routed_via(0.655, 1, bound=bound), "short")
    assert "double.via" in rules(tmp_path, cases.routed_via(1.0, 1, bound=bound), "long")
    assert "double.via" not in rules(tmp_path, cases.routed_via(1.0, 2, bound=bound), "two")


def test_via_pair_on_a_landing_at_the_margin(tmp_path):
    space = t.margin("via")
    assert space == pytest.approx(0.19, abs=1e-9)
    at = rules(tmp_path, cases.routed_via(0.66, 2, space), "at")
    assert "margin.via" not in at and "double.via" not in at
    assert "margin.via" in rules(tmp_path, cases.routed_via(0.66, 2, round(space - STEP, 3)), "inside")
