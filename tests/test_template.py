import re
from pathlib import Path

import pytest

from unripple import cell as cells
from unripple.layout import place as layout
from unripple.layout import router
from unripple import template as t

ROOT = Path(__file__).resolve().parents[1]


def test_site_is_twelve_tracks():
    assert t.TRACKS * t.TRACK_PITCH == pytest.approx(t.CELL_HEIGHT, abs=1e-9)
    assert t.TRACKS == 12 and t.TRACK_PITCH == pytest.approx(0.34, abs=1e-9)


@pytest.mark.parametrize("description", cells.all_cells(), ids=lambda c: c.name)
def test_cell_width_is_whole_sites(description, drawn):
    drawing = drawn(description)
    sites = drawing.width / t.nm(t.SITE_WIDTH)
    print(description.name, drawing.width, sites)
    assert drawing.width % t.nm(t.SITE_WIDTH) == 0 and sites >= 1


def test_site_lef_matches_template():
    text = (ROOT / "lef/unripple12t.lef").read_text()
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    assert re.search(rf"SITE\s+{t.SITE_NAME}\b", text)
    assert float(size[1]) == pytest.approx(t.SITE_WIDTH, abs=1e-9) and float(size[2]) == pytest.approx(t.CELL_HEIGHT, abs=1e-9)
    assert re.search(r"CLASS\s+CORE", text) and re.search(r"SYMMETRY\s+Y\s*;", text)


def test_margins_are_ten_percent_up_on_the_grid():
    expected = {"diff": 0.30, "poly": 0.235, "licon": 0.19, "li1": 0.19, "mcon": 0.21, "met1": 0.155,
                "via": 0.19, "met2": 0.155, "poly_diff": 0.085, "licon_gate": 0.065}
    for rule, value in expected.items():
        assert t.margin(rule) == pytest.approx(value, abs=1e-9), rule


def test_keepouts_are_half_the_margin():
    for layer, rule in (("diff", "diff"), ("poly", "poly"), ("li1", "li1"), ("met1", "met1")):
        half = t.nm(t.margin(rule)) / 2
        assert t.nm(t.keepout(layer)) >= half - 2.5, layer


def test_rail_contacts_one_a_site():
    xs = t.rail_mcon_x(1.38)
    assert xs == pytest.approx([0.23, 0.69, 1.15], abs=1e-9)
    assert xs[1] - xs[0] - t.WIDTH["mcon"] >= t.margin("mcon")


def test_channel_rows_clear_each_other():
    # the rows' li1 keeps the margin spacing, and the pitch is at least the plan's 0.36 um
    low, high = router.ROW_Y
    assert (high - low) / 1000 >= t.CHANNEL_LI1_PITCH_MIN
    assert high - low - t.nm(t.WIDTH["li1"]) >= t.nm(t.margin("li1"))
    # staggered poly pads of adjacent gates clear each other diagonally
    hx, hy = router.POLY_PAD_HALF
    dx = t.nm(t.GATE_PITCH) - 2 * hx
    dy = high - low - 2 * hy
    assert (dx * dx + dy * dy) ** 0.5 >= t.nm(t.margin("poly"))


def test_met1_tracks_inside_the_rails():
    tracks = t.met1_tracks()
    assert len(tracks) == 10
    assert tracks[0] - t.WIDTH["met1"] / 2 - t.VGND_MET1[1] >= t.margin("met1")
    assert t.VPWR_MET1[0] - tracks[-1] - t.WIDTH["met1"] / 2 >= t.margin("met1")


def test_tap_cell_is_two_sites(drawn):
    tap = cells.load("unripple_tap_1")
    needed = t.WIDTH["licon"] + 2 * t.keepout("tap")
    assert needed > t.SITE_WIDTH
    assert drawn(tap).width == 2 * t.nm(t.SITE_WIDTH)
