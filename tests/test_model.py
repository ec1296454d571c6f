import json
import shutil

import numpy as np
import pytest

from irstage import index, model

ROOT = model.PACKAGE.parent
INV4 = ROOT / "cells" / "sky130" / "sky130_fd_sc_hd__inv_4.spice"


def small_model(netlist_hash="0123456789abcdef", code_hash="fedcba9876543210"):
    axes = [np.array([0.0, 0.9, 1.8]), np.array([-0.2, 0.0, 1.8, 2.0])]
    values = np.arange(12.0).reshape(3, 4)
    group = model.GroupTable("n_A_VGND_Y", ["A", "Y"], ["VGND", "VNB"], axes,
                             {"A": values * 0, "Y": values, "VGND": -values, "VNB": values * 0},
                             axes, {"A": values * 1e-15, "Y": -values * 1e-15,
                                    "VGND": values * 0, "VNB": values * 0}, ["x.x0"])
    return model.Model("sky130_fd_sc_hd__inv_4", "tt", 1.8, 25.0, ["A"], ["Y"], [],
                       ["VPWR", "VPB", "VGND", "VNB"], [group], netlist_hash, code_hash,
                       (-0.2, 2.0), {"inside": 3},
                       leakage=[{"state": {"A": 0}, "currents": {"VPWR": 7.7e-12, "VGND": -7.2e-12}},
                                {"state": {"A": 1}, "currents": {"VPWR": 1.8e-14, "VGND": -1.3e-11}}])


def test_round_trip(tmp_path):
    path = tmp_path / "cell.npz"
    model.save(small_model(), path)
    loaded = model.load(path)
    assert loaded.cell == "sky130_fd_sc_hd__inv_4" and loaded.ports == ["A", "Y"]
    group = loaded.groups[0]
    assert group.terminals == ["A", "Y"]
    assert np.array_equal(group.current["Y"], np.arange(12.0).reshape(3, 4))
    assert np.array_equal(group.charge["Y"], -np.arange(12.0).reshape(3, 4) * 1e-15)
    assert loaded.range == (-0.2, 2.0)
    assert loaded.netlist_hash == "0123456789abcdef"
    assert loaded.code_hash == "fedcba9876543210"
    assert loaded.leakage == small_model().leakage


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.load(tmp_path / "absent.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not an archive")
    with pytest.raises(model.ModelError):
        model.load(garbled)
    other = tmp_path / "other.npz"
    np.savez(other, values=np.zeros(3))
    with pytest.raises(model.ModelError):
        model.load(other)


def rewrite_header(path, change):
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    header = json.loads(arrays["header"].tobytes().decode())
    change(header)
    arrays["header"] = np.frombuffer(json.dumps(header).encode(), dtype=np.uint8)
    np.savez(path, **arrays)


@pytest.mark.parametrize("change, message", [
    (lambda header: header.pop("code_hash"), "code_hash"),
    (lambda header: header.pop("leakage"), "leakage"),
    (lambda header: header.update(format="irstage-mcsm-1"), "format"),
])
def test_model_without_code_hash_refused(tmp_path, change, message):
    path = tmp_path / "old.npz"
    model.save(small_model(), path)
    rewrite_header(path, change)
    with pytest.raises(model.ModelError, match=message):
        model.load(path)


# reuse of a built model

def code_copy(folder):
    for name in model.CODE:
        shutil.copy(model.PACKAGE / name, folder / name)
    (folder / "decks").mkdir()
    for deck in model.DECKS:
        shutil.copy(model.PACKAGE / "decks" / deck, folder / "decks" / deck)
    return folder


def test_code_hash_reads_content_only(tmp_path, monkeypatch):
    here = model.code_hash()
    monkeypatch.setattr(model, "PACKAGE", code_copy(tmp_path))
    assert model.code_hash() == here


def test_code_hash_follows_the_sample_counts(tmp_path, monkeypatch):
    counts = tmp_path / "samples.toml"
    shutil.copy(model.SAMPLES, counts)
    monkeypatch.setattr(model, "SAMPLES", counts)
    before = model.code_hash()
    counts.write_text(counts.read_text() + "\n")
    assert model.code_hash() != before


def test_code_hash_needs_the_sample_counts(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SAMPLES", tmp_path / "samples.toml")
    with pytest.raises(FileNotFoundError):
        model.code_hash()


@pytest.mark.parametrize("name", [*model.CODE, *(f"decks/{deck}" for deck in model.DECKS)])
def test_code_hash_follows_every_file(tmp_path, monkeypatch, name):
    folder = code_copy(tmp_path)
    monkeypatch.setattr(model, "PACKAGE", folder)
    before = model.code_hash()
    with open(folder / name, "a") as handle:
        handle.write("\n")
    assert model.code_hash() != before


def test_model_reused_only_with_both_hashes(tmp_path):
    path = tmp_path / "cell.npz"
    netlist = model.netlist_hash(INV4)
    code = model.code_hash()

    model.save(small_model(netlist, code), path)
    assert model.reusable(path, INV4) is not None

    model.save(small_model(netlist, "0" * 16), path)
    assert model.reusable(path, INV4) is None

    model.save(small_model("0" * 16, code), path)
    assert model.reusable(path, INV4) is None

    assert model.reusable(tmp_path / "absent.npz", INV4) is None
    model.save(small_model(netlist, code), path)
    rewrite_header(path, lambda header: header.pop("code_hash"))
    assert model.reusable(path, INV4) is None


def test_liberty_index():
    slews = index.slews()
    assert len(slews) >= 10
    assert slews[0] == pytest.approx(5e-12, abs=0) and slews[-1] == pytest.approx(1.5e-9, abs=0)
    loads = index.loads(120e-15)
    assert len(loads) >= 10
    assert loads[0] == pytest.approx(0.5e-15, abs=0) and loads[-1] == pytest.approx(120e-15, abs=0)
    assert np.all(np.diff(slews) > 0) and np.all(np.diff(loads) > 0)
    with pytest.raises(ValueError):
        index.loads(0.4e-15)
