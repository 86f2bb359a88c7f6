import pytest

from unripple import cell as cells
from unripple import layout

_DRAWN = {}


@pytest.fixture(scope="session")
def drawn():
    """Each described cell drawn once for the whole test run."""
    def draw(description):
        if description.name not in _DRAWN:
            _DRAWN[description.name] = layout.draw(description)
        return _DRAWN[description.name]
    return draw
