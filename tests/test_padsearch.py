import dataclasses

from unripple import cell as cells
from unripple.layout import padsearch
from unripple.layout import place as layout


def test_search_finds_pads_that_route():
    found = padsearch.search("unripple_nand2_1", 4, seed=1, limit=20)
    assert found is not None
    pads, attempt = found
    print(pads, attempt)
    description = dataclasses.replace(cells.load("unripple_nand2_1"), pads=pads, sites=4)
    drawing = layout.draw(description)
    assert drawing.width == 4 * 460


def test_search_gives_up_after_its_limit():
    # at ten sites, the least for its diffusion, the mux's two select phases find no way across each other
    assert padsearch.search("unripple_mux2i_1", 10, seed=1, limit=3) is None


def test_search_refuses_a_width_below_the_diffusion():
    import pytest
    with pytest.raises(ValueError, match="at least 3 sites"):
        padsearch.search("unripple_inv_1", 2, seed=1, limit=5)


def test_search_is_repeatable():
    assert padsearch.search("unripple_buf_2", 6, seed=3, limit=20) == padsearch.search("unripple_buf_2", 6, seed=3, limit=20)
