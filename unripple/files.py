"""Whole-file writes"""

import os
from pathlib import Path


class WriteError(OSError):
    pass


def replace(path, write):
    """Write a file through write(partial), a temporary path in the same folder, then rename it onto its name.

    An interrupted write leaves the earlier file, or none, and never a part of the new one.
    """
    path = Path(path)
    if path.is_dir():
        raise WriteError(f"{path}: is a folder, not a file")
    if not path.parent.is_dir():
        raise WriteError(f"{path}: its folder {path.parent} does not exist")
    partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
    try:
        write(partial)
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        # name the file asked for, never the temporary one
        raise WriteError(f"{path}: cannot be written ({error.strerror or error})") from None
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


def write_text(path, text):
    replace(path, lambda partial: partial.write_text(text))


def writable(folder):
    """Make a folder where it is missing; returns why no file can be written in it, or None."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        return "is a file"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".probe.{os.getpid()}.partial"
        probe.write_bytes(b"")
        probe.unlink()
    except OSError as error:
        return f"cannot be written: {error.strerror or error}"
    return None
