from pathlib import Path

import pytest

from irstage import characterise, library, model, spec

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1")
LIBRARY_CELLS = CELLS + ("sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__a22oi_1",
                         "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__einvp_1")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def _tt_model(cell, tmp_path_factory):
    """the build's tt model of a cell when its netlist and code hashes match, else made here"""
    netlist = spec.netlist_path(cell)
    found = model.reusable(ROOT / "build" / "tt" / "mcsm" / f"{cell}.npz", netlist)
    if found is not None:
        return found
    folder = tmp_path_factory.mktemp("models")
    return characterise.characterise(cell, "tt", build=folder, netlist=netlist,
                                     jobs=spec.default_jobs(), log=lambda text: None)


@pytest.fixture(scope="session")
def tt_models(tmp_path_factory):
    """tt models of inv_4 and nand2_1"""
    return {cell: _tt_model(cell, tmp_path_factory) for cell in CELLS}


@pytest.fixture(scope="session")
def einvp_model(tmp_path_factory):
    return _tt_model("sky130_fd_sc_hd__einvp_1", tmp_path_factory)


@pytest.fixture(scope="session")
def tt_library(tmp_path_factory):
    """the tt library of the six cells: the build's when its models are the ones in use and it
    is newer than they and the package, else written here from the models"""
    built = ROOT / "build" / "tt" / "irstage_tt.lib"
    models = [ROOT / "build" / "tt" / "mcsm" / f"{cell}.npz" for cell in LIBRARY_CELLS]
    newer = list((ROOT / "irstage").rglob("*.py")) + models + [ROOT / "signoff" / "pending"]
    if (built.is_file() and all(path.is_file() for path in models)
            and all(model.reusable(path, spec.netlist_path(cell)) is not None
                    for path, cell in zip(models, LIBRARY_CELLS))
            and all(built.stat().st_mtime > path.stat().st_mtime for path in newer)):
        return built
    folder = tmp_path_factory.mktemp("library")
    for cell in LIBRARY_CELLS:
        model.save(_tt_model(cell, tmp_path_factory), folder / "tt" / "mcsm" / f"{cell}.npz")
    return library.build("tt", list(LIBRARY_CELLS), folder, jobs=spec.default_jobs(),
                         log=lambda text: None)
