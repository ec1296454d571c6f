import hashlib
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from irstage import __version__

FORMAT = "irstage-mcsm-3"
PACKAGE = Path(__file__).resolve().parent
# the code and deck templates that decide a model's tables
CODE = ("cells.py", "characterise.py", "index.py", "leakage.py", "liberty.py", "logic.py", "model.py",
        "ngspice.py", "spec.py", "timing.py")
# deck templates of the characterisation runs; the checks' own decks decide no table
DECKS = ("group.sp", "leakage.sp", "probe.sp")
# the sample counts of the device groups decide the tables too
SAMPLES = PACKAGE.parent / "cells" / "sky130" / "samples.toml"


class ModelError(Exception):
    pass


@dataclass
class GroupTable:
    name: str
    terminals: list            # table axes, port names in order
    rails: list
    axes: list                 # current grid, one array per terminal
    current: dict              # terminal or rail -> DC current into the group (A)
    charge_axes: list
    charge: dict               # terminal or rail -> charge (C)
    devices: list = field(default_factory=list)


@dataclass
class Model:
    cell: str
    corner: str
    vdd: float
    temp: float
    inputs: list
    outputs: list
    inner: list
    rails: list
    groups: list
    netlist_hash: str
    code_hash: str
    range: tuple
    samples: dict
    version: str = __version__
    # per input vector: {"state": {pin: 0 or 1}, "currents": {rail: A drawn from it}}
    leakage: list = field(default_factory=list)

    @property
    def ports(self):
        return list(self.inputs) + list(self.outputs) + list(self.inner)


def netlist_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def code_hash():
    paths = [PACKAGE / name for name in CODE] + [PACKAGE / "decks" / name for name in DECKS]
    digest = hashlib.sha256()
    for path in sorted(paths, key=lambda path: path.relative_to(PACKAGE).as_posix()):
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    digest.update(hashlib.sha256(SAMPLES.read_bytes()).digest())
    return digest.hexdigest()[:16]


def reusable(path, netlist):
    """the model at path if it was built from this netlist by this code, else None"""
    try:
        found = load(path)
    except ModelError:
        return None
    if found.netlist_hash != netlist_hash(netlist) or found.code_hash != code_hash():
        return None
    return found


def save(model, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {}
    groups = []
    for number, group in enumerate(model.groups):
        prefix = f"g{number}"
        for axis, values in enumerate(group.axes):
            arrays[f"{prefix}_axis{axis}"] = np.asarray(values, float)
        for axis, values in enumerate(group.charge_axes):
            arrays[f"{prefix}_qaxis{axis}"] = np.asarray(values, float)
        for terminal, values in group.current.items():
            arrays[f"{prefix}_I_{terminal}"] = np.asarray(values, float)
        for terminal, values in group.charge.items():
            arrays[f"{prefix}_Q_{terminal}"] = np.asarray(values, float)
        groups.append({"name": group.name, "terminals": list(group.terminals),
                       "rails": list(group.rails), "devices": list(group.devices),
                       "current": list(group.current), "charge": list(group.charge)})
    header = {"format": FORMAT, "cell": model.cell, "corner": model.corner,
              "vdd": model.vdd, "temp": model.temp, "inputs": list(model.inputs),
              "outputs": list(model.outputs), "inner": list(model.inner),
              "rails": list(model.rails), "groups": groups,
              "netlist_hash": model.netlist_hash, "code_hash": model.code_hash,
              "range": list(model.range),
              "samples": model.samples, "version": model.version, "leakage": model.leakage}
    arrays["header"] = np.frombuffer(json.dumps(header).encode(), dtype=np.uint8)
    temporary = path.with_suffix(".tmp.npz")
    np.savez(temporary, **arrays)
    temporary.replace(path)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: model file missing")
    try:
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
        header = json.loads(arrays.pop("header").tobytes().decode())
    except (KeyError, ValueError, OSError) as error:
        raise ModelError(f"{path}: not an irstage model file ({error})") from None
    if header.get("format") != FORMAT:
        raise ModelError(f"{path}: format {header.get('format')!r}, expected {FORMAT}")
    groups = []
    try:
        for number, entry in enumerate(header["groups"]):
            prefix = f"g{number}"
            count = len(entry["terminals"])
            axes = [arrays[f"{prefix}_axis{axis}"] for axis in range(count)]
            charge_axes = [arrays[f"{prefix}_qaxis{axis}"] for axis in range(count)]
            current = {name: arrays[f"{prefix}_I_{name}"] for name in entry["current"]}
            charge = {name: arrays[f"{prefix}_Q_{name}"] for name in entry["charge"]}
            groups.append(GroupTable(entry["name"], entry["terminals"], entry["rails"], axes,
                                     current, charge_axes, charge, entry.get("devices", [])))
        model = Model(header["cell"], header["corner"], header["vdd"], header["temp"],
                      header["inputs"], header["outputs"], header["inner"], header["rails"],
                      groups, header["netlist_hash"], header["code_hash"], tuple(header["range"]),
                      header["samples"], header["version"], header["leakage"])
    except KeyError as error:
        raise ModelError(f"{path}: missing entry {error}") from None
    return model
