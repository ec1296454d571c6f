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
    """tt models of both cells: the build's when its netlist and code hashes match, else made
    here"""
    models = {}
    for cell in CELLS:
        netlist = ROOT / "cells" / "sky130" / f"{cell}.spice"
        found = model.reusable(ROOT / "build" / "tt" / "mcsm" / f"{cell}.npz", netlist)
        if found is not None:
            models[cell] = found
            continue
        folder = tmp_path_factory.mktemp("models")
        models[cell] = characterise.characterise(cell, "tt", build=folder, netlist=netlist,
                                                 jobs=len(os.sched_getaffinity(0)),
                                                 log=lambda text: None)
    return models
