"""The unripple command"""

import importlib
import subprocess
import sys
from pathlib import Path

import pytest

from unripple import cli

ROOT = Path(__file__).resolve().parents[1]


def run(*args):
    result = subprocess.run([sys.executable, "-m", "unripple", *args], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"unripple {' '.join(args)}: exit {result.returncode}")
    return result


@pytest.mark.parametrize("verb", list(cli.VERBS))
def test_each_verb_gives_its_help_under_its_own_name(verb):
    module = importlib.import_module(cli.VERBS[verb][0])
    assert callable(module.main)
    result = run(verb, "--help")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"usage: unripple {verb}")


def test_the_verbs_are_those_of_the_plan():
    assert {"draw", "characterise", "block", "model", "timing", "report", "taps", "compare", "size", "padsearch",
            "yield"} <= set(cli.VERBS)


def test_the_command_alone_lists_the_verbs():
    result = run("--help")
    assert result.returncode == 0 and all(f"  {verb} " in result.stdout for verb in cli.VERBS)
    result = run()
    assert result.returncode == 2 and "usage: unripple VERB" in result.stderr


def test_an_unknown_verb_is_a_usage_error():
    result = run("route", "--help")
    assert result.returncode == 2 and "unknown verb 'route'" in result.stderr


def test_a_verb_keeps_its_exit_code_on_bad_options():
    result = run("model", "--samples", "-1")
    assert result.returncode == 2 and "--samples must be 0 to 1,000,000" in result.stderr
    result = run("taps", str(ROOT / "tests/cases/absent.def"))
    assert result.returncode == 1 and "absent.def" in result.stderr
