"""Tolerances of the test suite"""

import re
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent


def approx_calls(text):
    """Each pytest.approx call of a source text, with its arguments, as (line, call)."""
    found = []
    for match in re.finditer(r"pytest\.approx\(", text):
        depth, end = 1, match.end()
        while depth:
            if end >= len(text):
                raise ValueError(f"line {text.count(chr(10), 0, match.start()) + 1}: an approx call is never closed")
            depth += {"(": 1, ")": -1}.get(text[end], 0)
            end += 1
        found.append((text.count("\n", 0, match.start()) + 1, text[match.start():end]))
    return found


def untoleranced(text):
    """The lines of the pytest.approx calls that give neither rel nor abs."""
    return [line for line, call in approx_calls(text) if not re.search(r"\b(rel|abs)\s*=", call)]


def test_finds_a_call_without_a_tolerance():
    # the call is spelt in two parts here, so that this file's own scan does not find it
    call = "pytest" + ".approx("
    text = f"a == {call}1.0, rel=0.01)\nb == {call}f(2, 3))\nc == {call}\n  4, abs=1)\n"
    assert untoleranced(text) == [2]
    with pytest.raises(ValueError, match="line 1: an approx call is never closed"):
        approx_calls(f"d == {call}1.0")


@pytest.mark.parametrize("path", sorted(TESTS.glob("test_*.py")), ids=lambda path: path.name)
def test_every_approx_states_its_tolerance(path):
    # pytest.approx alone allows 1e-12 absolute, which accepts anything on farads, joules and seconds
    missing = untoleranced(path.read_text())
    print(f"{path.name}: {len(approx_calls(path.read_text()))} approx calls, lines without rel or abs: {missing}")
    assert missing == []
