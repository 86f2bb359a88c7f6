"""Yield deck file cases"""

import shutil
from pathlib import Path

from tests.cases import yield_cases

LEF = Path(__file__).parent / "not_a_gds.lef"
ENDLIB = bytes.fromhex("00040400")


def clean(path):
    """A cell with its boundary and nothing that the deck finds."""
    return yield_cases.write(path, [])


def lef(path):
    """The committed LEF text under a name of the test's choice."""
    shutil.copyfile(LEF, path)
    return path


def empty(path):
    path.write_bytes(b"")
    return path


def cut(path, source, size):
    """The first size bytes of a GDS file."""
    path.write_bytes(source.read_bytes()[:size])
    return path


def without_endlib(path, source):
    """A GDS file cut at the end of its last record before ENDLIB, so every record left is whole."""
    data = source.read_bytes()
    assert data.endswith(ENDLIB)
    path.write_bytes(data[:-len(ENDLIB)])
    return path


def padded(path, source, tail):
    """A GDS file followed by tail, as a tape writer pads it with zeros."""
    path.write_bytes(source.read_bytes() + tail)
    return path


def library(folder, drawings):
    """Every drawn cell as FOLDER/NAME.gds."""
    folder.mkdir(parents=True, exist_ok=True)
    for drawing in drawings:
        drawing.gds(folder / f"{drawing.name}.gds")
    return folder
