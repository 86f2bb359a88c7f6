"""Planted faults of the sign-off configuration"""

import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff/unripple.toml").read_text()).get("fault", [])


def copy_project(folder):
    """The package and the sign-off configuration, as a fault's command needs them."""
    for part in ("unripple", "signoff"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def run_command(fault, folder):
    command = shlex.split(fault["command"])
    assert command[:3] == ["python3", "-m", "unripple"], f"{fault['name']}: runs {fault['command']}, not the copy's own code"
    result = subprocess.run([sys.executable, *command[1:]], cwd=folder, capture_output=True, text=True, timeout=600)
    print(f"{fault['name']}: exit {result.returncode}, last line {result.stdout.strip().splitlines()[-1:]}")
    return result


def test_every_fault_has_a_patch_command_and_message():
    assert len(FAULTS) >= 2
    for fault in FAULTS:
        patch = ROOT / fault["patch"]
        first = patch.read_text().splitlines()[0]
        assert "deliberate test bug" in first.lower(), f"{patch}: its first line does not say so"
        assert fault["command"] and fault["says"]


def test_the_fault_command_passes_on_a_clean_copy(tmp_path):
    folder = copy_project(tmp_path / "clean")
    commands = sorted({fault["command"] for fault in FAULTS})
    for command in commands:
        result = run_command({"name": "clean", "command": command}, folder)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_each_fault_patch_applies_and_is_caught(tmp_path, fault):
    folder = copy_project(tmp_path / fault["name"])
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--no-backup-if-mismatch", "-i", str(ROOT / fault["patch"])],
                             cwd=folder, capture_output=True, text=True)
    print(applied.stdout.strip())
    assert applied.returncode == 0, applied.stdout + applied.stderr
    # patch -p1, as signoff applies it, takes a hunk at an offset, but fuzz would mean that its lines changed
    assert "fuzz" not in applied.stdout, "the patch no longer matches its lines"
    result = run_command(fault, folder)
    assert result.returncode != 0
    assert fault["says"] in result.stdout + result.stderr
