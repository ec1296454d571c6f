import os
import tempfile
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


# the kit's Liberty of each corner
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


def _number(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise SpecError(f"{where} is not a number")
    return float(value)


def limit(section, key, path=None):
    data = limits(path)
    try:
        value = data[section][key]
    except KeyError as error:
        raise SpecError(f"spec/limits.toml has no [{section}] {key}") from error
    return _number(value, f"spec/limits.toml [{section}] {key}")


def arc_limits(path=None):
    """the sign-off's bound on a Liberty delay or slew against ngspice: percent and seconds"""
    data = _read_toml(path or ROOT / "signoff" / "irstage.limits.toml")
    try:
        percent, floor = data["limits"]["arc_error_pct"], data["limits"]["arc_error_ps"]
    except KeyError as error:
        raise SpecError(f"signoff/irstage.limits.toml has no [limits] {error}") from None
    return (_number(percent, "signoff/irstage.limits.toml [limits] arc_error_pct"),
            _number(floor, "signoff/irstage.limits.toml [limits] arc_error_ps") * 1e-12)


def corners(path=None):
    data = _read_toml(path or ROOT / "signoff" / "irstage.limits.toml")
    found = {}
    for entry in data.get("corner", []):
        name = entry["name"]
        if name not in KIT_LIBS:
            raise SpecError(f"corner {name} has no kit Liberty in irstage")
        try:
            process, vdd, temp = entry["process"], entry["vdd"], entry["temp"]
        except KeyError as error:
            raise SpecError(f"corner {name} has no {error}") from None
        found[name] = Corner(name, process, _number(vdd, f"corner {name} vdd"),
                             _number(temp, f"corner {name} temp"), KIT_LIBS[name])
    if not found:
        raise SpecError("signoff/irstage.limits.toml lists no corner")
    return found


def corner(name, path=None):
    table = corners(path)
    if name not in table:
        raise SpecError(f"unknown corner {name}; known: {', '.join(table)}")
    return table[name]


def default_jobs():
    """CPUs this process may run on, so taskset and cpusets narrow the default"""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def netlist_path(cell_name):
    path = ROOT / "cells" / "sky130" / f"{cell_name}.spice"
    if not path.is_file():
        raise SpecError(f"no netlist for cell {cell_name}: {path} is missing")
    return path


def cell_names():
    return sorted(path.stem for path in (ROOT / "cells" / "sky130").glob("*.spice"))


def writable_folder(path):
    """make the folder and write a scratch file in it, so a read-only build fails before any run"""
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=path):
            pass
    except OSError as error:
        raise OSError(f"{path}: folder is not writable ({error.strerror or error})") from None
    return path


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
