import sys
from pathlib import Path

import pytest

from unripple import cell as cells
from unripple.layout import place as layout

_DRAWN = {}


@pytest.fixture(scope="session")
def drawn():
    """Each described cell drawn once for the whole test run."""
    def draw(description):
        if description.name not in _DRAWN:
            _DRAWN[description.name] = layout.draw(description)
        return _DRAWN[description.name]
    return draw


CASES = Path(__file__).parent / "cases" / "descriptions"


@pytest.fixture
def described(monkeypatch):
    """unripple.cells with the description cases of tests/cases/descriptions beside the library's own."""
    import unripple.cells
    monkeypatch.setattr(unripple.cells, "__path__", [*unripple.cells.__path__, str(CASES)])
    yield CASES
    for path in CASES.glob("*.py"):
        sys.modules.pop(f"unripple.cells.{path.stem}", None)
