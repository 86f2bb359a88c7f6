import pytest

from unripple.layout import router
from unripple import template as t
from tests.cases import router_cases as cases


def test_crossing_routes_on_met1():
    fixed, terminals = cases.net_set(cases.CROSSING)
    shapes, pads = router.route(7 * t.nm(t.SITE_WIDTH), fixed, [], terminals, [])
    by_net = {}
    for shape in shapes:
        by_net.setdefault(shape.net, set()).add(shape.layer)
        print(shape)
    assert "met1" in by_net["Y"] and "mcon" in by_net["Y"]
    assert by_net["X1"] == {"li1"} and by_net["X2"] == {"li1"}
    board = router.Board(7 * t.nm(t.SITE_WIDTH), fixed)
    assert board.fits(shapes)


def test_more_nets_than_tracks_fails_naming_them():
    fixed, terminals = cases.net_set(cases.CROWDED)
    with pytest.raises(router.RouteError) as caught:
        router.route(27 * t.nm(t.SITE_WIDTH), fixed, [], terminals, [])
    message = str(caught.value)
    print(message)
    assert "cannot be routed" in message
    named = [net for net in cases.CROWDED if net in message]
    assert named and all(net in cases.CROWDED for net in named)


def test_board_spacing_limits():
    li1 = t.nm(t.margin("li1"))
    board = router.Board(10000, [router.Shape("li1", router.Rect(1000, 1000, 1170, 2000), "A")])
    assert board.fits([router.Shape("li1", router.Rect(1170 + li1, 1000, 1340 + li1, 2000), "B")])
    assert not board.fits([router.Shape("li1", router.Rect(1165 + li1, 1000, 1335 + li1, 2000), "B")])


def test_board_keepout_limits():
    keep = t.nm(t.keepout("li1"))
    board = router.Board(5000)
    assert board.fits([router.Shape("li1", router.Rect(keep, 1000, keep + 170, 2000), "A")])
    assert not board.fits([router.Shape("li1", router.Rect(keep - 5, 1000, keep + 165, 2000), "A")])
    assert not board.fits([router.Shape("li1", router.Rect(5000 - keep - 165, 1000, 5000 - keep + 5, 2000), "A")])


def test_board_finds_a_neck():
    board = router.Board(5000, [router.Shape("li1", router.Rect(1000, 1000, 1170, 2000), "A")])
    assert not board.fits([router.Shape("li1", router.Rect(1050, 1950, 1220, 2500), "A")])
    assert board.fits([router.Shape("li1", router.Rect(1000, 1950, 1170, 2500), "A")])


def test_every_port_covers_two_pin_grid_points(drawn):
    from unripple import cell as cells
    for description in cells.all_cells():
        drawing = drawn(description)
        for port in [*description.inputs, *description.outputs]:
            points = router.covered(drawing.shapes, port, drawing.width)
            print(description.name, port, points)
            assert len(points) >= 2


def test_split_gate_column_routes(tmp_path):
    from unripple.layout import place as layout
    from unripple.layout import yield_deck
    description = cases.split_cell()
    columns = __import__("unripple.cell", fromlist=["place"]).place(description)
    split = [c for c in columns if c.j % 2 and c.nets["nfet"] and c.nets["pfet"] and c.nets["nfet"] != c.nets["pfet"]]
    assert split, "the case has no split column"
    drawing = layout.draw(description)
    x = split[0].x
    halves = [s.rect for s in drawing.shapes if s.layer == "poly" and s.rect.x0 <= x <= s.rect.x1]
    nets = {s.net for s in drawing.shapes if s.layer == "poly" and s.rect.x0 <= x <= s.rect.x1}
    assert nets == {split[0].nets["nfet"], split[0].nets["pfet"]}
    # the two halves keep the poly margin at the column
    low = max(r.y1 for r in halves if r.y0 < 1000 and r.x0 <= x - 75)
    high = min(r.y0 for r in halves if r.y1 > 3000 and r.x0 <= x - 75)
    assert high - low >= t.nm(t.margin("poly"))
    path = tmp_path / "split.gds"
    drawing.gds(path)
    assert yield_deck.check(path) == []


def test_split_column_that_cannot_be_contacted_fails_clearly():
    fixed, groups = cases.boxed_split_column()
    with pytest.raises(router.RouteError, match=r"gates cannot be contacted: no pad fits for A at x = 0\.505 um, B at x = 0\.505 um"):
        router.route(4 * t.nm(t.SITE_WIDTH), fixed, groups, {}, [])


def test_search_reports_progress_and_stops_at_its_count():
    fixed, terminals = cases.net_set(cases.CROWDED)
    reports = []
    with pytest.raises(router.RouteError) as caught:
        router.route(27 * t.nm(t.SITE_WIDTH), fixed, [], terminals, [], limit=1, progress=lambda *report: reports.append(report))
    message = str(caught.value)
    print(message, reports)
    assert "after 1 of at most 1 pad placements" in message
    passes = [r for r in reports if r[3] is not None]
    assert [r[3] for r in passes] == list(range(1, router.ORDER_PASSES + 1))
    tried, limit, failing, routing_pass = reports[-1]
    assert (tried, limit, routing_pass) == (1, 1, None)
    assert failing and all(net in message for net in failing)


@pytest.mark.parametrize("limit", [0, -1])
def test_search_count_under_one_fails(limit):
    fixed, terminals = cases.net_set(cases.CROSSING)
    with pytest.raises(router.RouteError, match="count of pad placements must be 1 or more"):
        router.route(7 * t.nm(t.SITE_WIDTH), fixed, [], terminals, [], limit=limit)
    router.route(7 * t.nm(t.SITE_WIDTH), fixed, [], terminals, [], limit=1)


def test_best_attempt_is_the_one_with_fewest_failed_nets():
    assert router._fewest(None, ["B", "A"]) == ["A", "B"]
    assert router._fewest(["A", "B"], ["C"]) == ["C"]
    assert router._fewest(["C"], ["A", "B"]) == ["C"]
    # on a tie the earlier attempt stays the best
    assert router._fewest(["B"], ["A"]) == ["B"]
