from pathlib import Path

import pytest

from irstage import characterise, library, model, spec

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
        netlist = spec.netlist_path(cell)
        found = model.reusable(ROOT / "build" / "tt" / "mcsm" / f"{cell}.npz", netlist)
        if found is not None:
            models[cell] = found
            continue
        folder = tmp_path_factory.mktemp("models")
        models[cell] = characterise.characterise(cell, "tt", build=folder, netlist=netlist,
                                                 jobs=spec.default_jobs(),
                                                 log=lambda text: None)
    return models


@pytest.fixture(scope="session")
def tt_library(tt_models, tmp_path_factory):
    """the tt library of both cells: the build's when its models are the ones in use and it is
    newer than they and the package, else written here from the models"""
    built = ROOT / "build" / "tt" / "irstage_tt.lib"
    models = [ROOT / "build" / "tt" / "mcsm" / f"{cell}.npz" for cell in CELLS]
    newer = list((ROOT / "irstage").rglob("*.py")) + models
    if (built.is_file() and all(path.is_file() for path in models)
            and all(model.reusable(path, spec.netlist_path(cell)) is not None
                    for path, cell in zip(models, CELLS))
            and all(built.stat().st_mtime > path.stat().st_mtime for path in newer)):
        return built
    folder = tmp_path_factory.mktemp("library")
    for cell, found in tt_models.items():
        model.save(found, folder / "tt" / "mcsm" / f"{cell}.npz")
    return library.build("tt", list(CELLS), folder, jobs=spec.default_jobs(),
                         log=lambda text: None)
