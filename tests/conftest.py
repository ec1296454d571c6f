import os
from pathlib import Path

import pytest

from irstage import characterise, model

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="session")
def tt_models(tmp_path_factory):
    """tt models of both cells: the build's when it matches the netlist, else made here"""
    models = {}
    for cell in CELLS:
        netlist = ROOT / "cells" / "sky130" / f"{cell}.spice"
        built = ROOT / "build" / "tt" / "mcsm" / f"{cell}.npz"
        if built.is_file():
            found = model.load(built)
            if found.netlist_hash == model.netlist_hash(netlist):
                models[cell] = found
                continue
        folder = tmp_path_factory.mktemp("models")
        models[cell] = characterise.characterise(cell, "tt", build=folder, netlist=netlist,
                                                 jobs=os.cpu_count(), log=lambda text: None)
    return models
