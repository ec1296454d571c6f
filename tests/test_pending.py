import tomllib

import pytest

from irstage import pending


def test_no_accuracy_gate_is_pending():
    rows = pending.read("signoff/pending")
    assert rows
    assert pending.gate_rows(rows) == []


def test_pending_cells_are_library_cells():
    with open("signoff/irstage.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    for key, _ in pending.read("signoff/pending"):
        if key.startswith("irstage:liberty:") and key.count("/") == 2:
            assert key.split(":")[2].split("/")[0] in cells
        if key.startswith("liberty-arc:"):
            assert key.split(":")[1].split("/")[0] in cells


@pytest.mark.parametrize("key", [
    "irstage:arcs:sky130_fd_sc_hd__nand2_1/tt/delay/B-Y@A/fall",
    "irstage:reference",
    "irstage:reference:tt/plain",
    "plan:gate:kit-median",
    "plan:gate:unseen-points",
    "plan:datasheet:timed-paths",
])
def test_gate_rows_are_found(key):
    assert pending.gate_rows([(key, "missed")]) == [key]


def test_part_rows_are_not_gates():
    rows = [("irstage:liberty:ss/present", "not built"), ("plan:liberty:ccs", "not built")]
    assert pending.gate_rows(rows) == []


def test_garbled_and_missing(tmp_path):
    path = tmp_path / "pending"
    path.write_text("irstage:liberty:ss/present\n")
    with pytest.raises(pending.PendingError, match="key and a reason"):
        pending.read(path)
    path.write_text("no key here at all\n")
    with pytest.raises(pending.PendingError):
        pending.read(path)
    path.write_text("plan:a:b first\nplan:a:b second\n")
    with pytest.raises(pending.PendingError, match="repeats"):
        pending.read(path)
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "absent")


def test_arc_limits_read_from_the_locked_limits(tmp_path):
    from irstage import spec
    percent, seconds = spec.arc_limits()
    assert percent == 5 and seconds == pytest.approx(2e-12, rel=1e-9, abs=0)
    garbled = tmp_path / "limits.toml"
    garbled.write_text('kind = "models"\n[limits]\narc_error_pct = 5\n')
    with pytest.raises(spec.SpecError, match="arc_error_ps"):
        spec.arc_limits(garbled)
    with pytest.raises(spec.SpecError, match="missing"):
        spec.arc_limits(tmp_path / "absent.toml")


def test_arc_misses_by_cell_and_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text("liberty-arc:sky130_fd_sc_hd__einvp_1/tt:TE-Z@A/three_state_disable  "
                    "misses by 1.73 of the bound\n"
                    "liberty-arc:sky130_fd_sc_hd__einvp_1/ss:TE-Z@!A/three_state_enable  "
                    "misses by 1.2 of the bound\n"
                    "irstage:model:sky130_fd_sc_hd__nand2_1/tt  current 2.4% of peak\n")
    rows = pending.read(path)
    assert pending.arc_misses(rows, "tt") == {
        "sky130_fd_sc_hd__einvp_1": {"TE-Z@A/three_state_disable": "misses by 1.73 of the bound"}}
    assert list(pending.arc_misses(rows, "ss")["sky130_fd_sc_hd__einvp_1"]) == [
        "TE-Z@!A/three_state_enable"]
    assert pending.arc_misses(rows, "ff") == {}


@pytest.mark.parametrize("row, message", [
    ("liberty-arc:sky130_fd_sc_hd__einvp_1/tt:TE-Z@A/three_state_disable  misses the bound",
     "measured error"),
    ("liberty-arc:sky130_fd_sc_hd__einvp_1/tt  misses by 1.7", "liberty-arc:CELL/CORNER:ARC"),
])
def test_arc_miss_without_its_error_or_arc_refused(tmp_path, row, message):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    with pytest.raises(pending.PendingError, match=message):
        pending.arc_misses(pending.read(path), "tt")


def test_arc_miss_of_an_unknown_corner_refused(tmp_path):
    path = tmp_path / "pending"
    path.write_text("liberty-arc:sky130_fd_sc_hd__einvp_1/TT:TE-Z@A/three_state_disable  "
                    "misses by 1.00 of the bound\n")
    rows = pending.read(path)
    assert pending.arc_misses(rows, "tt") == {}
    with pytest.raises(pending.PendingError, match="no corner 'TT'"):
        pending.arc_misses(rows, "tt", ["tt", "ss", "ff"])
