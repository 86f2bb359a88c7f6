"""The sign-off configuration"""

import dataclasses
import os
import tomllib
from pathlib import Path

CONFIG = "signoff/unripple.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TYPICAL = "tt"


class ConfigError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def suffix(self):
        return f"{self.name}_{int(self.temp):03d}C_{self.vdd:.2f}".replace(".", "v").replace("-", "n")

    @property
    def lib_name(self):
        return f"unripple__{self.suffix}"

    def kit_lib(self):
        return pdk_root() / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{self.suffix}.lib"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set")
    return Path(root)


def read_toml(path):
    if not path.is_file():
        raise ConfigError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: not readable as TOML ({error})") from None


def configuration(root=".", config=CONFIG):
    """The sign-off configuration and the files it includes, as (library table, corner tables, cell tables)."""
    root = Path(root)
    library, corner_tables, cell_tables = {}, [], []
    seen = []

    def take(path):
        if path in seen:
            raise ConfigError(f"{path}: included twice")
        seen.append(path)
        data = read_toml(root / path)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            take(name)
        library.update(data.get("library", {}))
        corner_tables.extend((path, entry) for entry in data.get("corner", []))
        cell_tables.extend(data.get("cell", []))

    take(config)
    return library, corner_tables, cell_tables


def corners(root=".", config=CONFIG):
    """The corners of the specification, each joined from every file of the configuration that names it."""
    _, tables_read, _ = configuration(root, config)
    joined, sources = {}, {}
    for path, entry in tables_read:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ConfigError(f"{path}: a [[corner]] has no name")
        values = joined.setdefault(name, {})
        for key, value in entry.items():
            if key in values and values[key] != value:
                raise ConfigError(f"{path}: corner {name} gives {key} = {value!r}, against {values[key]!r} in {sources[name, key]}")
            values[key] = value
            sources[name, key] = path
    found = []
    for name, values in joined.items():
        for key in ("process", "vdd", "temp"):
            if key not in values:
                raise ConfigError(f"{config}: corner {name} has no {key}, in it or in a file it includes")
        if values["process"] not in PROCESSES:
            raise ConfigError(f"{config}: corner {name} has process {values['process']!r}, not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            if isinstance(values[key], bool) or not isinstance(values[key], (int, float)):
                raise ConfigError(f"{config}: corner {name} has {key} = {values[key]!r}, not a number")
        if values["vdd"] <= 0:
            raise ConfigError(f"{config}: corner {name} has vdd = {values['vdd']}, not a positive voltage")
        corner = Corner(name, values["process"], float(values["vdd"]), float(values["temp"]))
        wanted = [f"lib/{corner.lib_name}.lib"]
        if "lib" in values and values["lib"] != wanted:
            raise ConfigError(f"{config}: corner {name} names lib {values['lib']}, but the characteriser writes {wanted}")
        found.append(corner)
    if not any(c.name == TYPICAL for c in found):
        raise ConfigError(f"{config}: no {TYPICAL} corner, whose delays the Verilog models take")
    return found
