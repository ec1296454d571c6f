import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_lib: str


# the kit's Liberty of each corner, as the plan's corner table names them
KIT_LIBS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from error


def limits(path=None):
    data = _read_toml(path or ROOT / "spec" / "limits.toml")
    return data


def limit(section, key, path=None):
    data = limits(path)
    try:
        value = data[section][key]
    except KeyError as error:
        raise SpecError(f"spec/limits.toml has no [{section}] {key}") from error
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise SpecError(f"spec/limits.toml [{section}] {key} is not a number")
    return float(value)


def arc_limits(path=None):
    """the sign-off's bound on a Liberty delay or slew against ngspice: percent and seconds"""
    data = _read_toml(path or ROOT / "signoff" / "irstage.limits.toml")
    try:
        return float(data["limits"]["arc_error_pct"]), float(data["limits"]["arc_error_ps"]) * 1e-12
    except KeyError as error:
        raise SpecError(f"signoff/irstage.limits.toml has no [limits] {error}") from None


def corners(path=None):
    data = _read_toml(path or ROOT / "signoff" / "irstage.limits.toml")
    found = {}
    for entry in data.get("corner", []):
        name = entry["name"]
        if name not in KIT_LIBS:
            raise SpecError(f"corner {name} has no kit Liberty in irstage")
        found[name] = Corner(name, entry["process"], float(entry["vdd"]),
                             float(entry["temp"]), KIT_LIBS[name])
    if not found:
        raise SpecError("signoff/irstage.limits.toml lists no corner")
    return found


def corner(name, path=None):
    table = corners(path)
    if name not in table:
        raise SpecError(f"unknown corner {name}; known: {', '.join(table)}")
    return table[name]


def kit_root(pdk_root=None, pdk=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = pdk or os.environ.get("PDK", "sky130A")
    path = Path(pdk_root) / pdk
    if not path.is_dir():
        raise SpecError(f"kit {pdk} not found at {path}")
    return path


def model_library(pdk_root=None, pdk=None):
    path = kit_root(pdk_root, pdk) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpecError(f"device models missing: {path}")
    return path


def kit_liberty(corner_name, pdk_root=None, pdk=None):
    lib = corner(corner_name).kit_lib
    path = (kit_root(pdk_root, pdk) / "libs.ref" / "sky130_fd_sc_hd" / "lib"
            / f"sky130_fd_sc_hd__{lib}.lib")
    if not path.is_file():
        raise SpecError(f"kit Liberty missing: {path}")
    return path


def kit_lef(pdk_root=None, pdk=None):
    path = kit_root(pdk_root, pdk) / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    if not path.is_file():
        raise SpecError(f"kit LEF missing: {path}")
    return path
