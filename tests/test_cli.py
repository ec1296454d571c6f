import os
import signal
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from irstage import characterise, checks, cli, library, model, spec
from irstage.liberty import LibertyError
from irstage.ngspice import SpiceError

INV = "sky130_fd_sc_hd__inv_4"
NAND = "sky130_fd_sc_hd__nand2_1"
SLEWS = np.array([5e-12, 50e-12, 500e-12])
LOADS = np.array([1e-15, 4e-15])

# read by the fake solver in the forked workers: seconds to wait, and cells that fail
FAKE = {"seconds": {}, "failing": set(), "markers": None}


def run(capsys, *argv):
    code = cli.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err.splitlines()


def fake_model(name, netlist_hash=None):
    if netlist_hash is None:
        netlist_hash = model.netlist_hash(spec.netlist_path(name))
    inputs = {INV: ["A"], NAND: ["A", "B"]}.get(name, ["A"])
    return SimpleNamespace(cell=name, corner="tt", vdd=1.8, netlist_hash=netlist_hash,
                           inputs=inputs, outputs=["Y"])


def fake_largest(cell_model, thresholds):
    name = cell_model.cell
    if name in FAKE["failing"]:
        raise LibertyError(f"{name}: fake failure")
    time.sleep(FAKE["seconds"].get(name, 0.0))
    return LOADS[-1]


def fake_members(cell_model, output, members, thresholds):
    """delay and transition flat in slew and load, so the index holds at once"""
    delay = np.array([10e-12 + 0.1 * slew + 1e3 * load for _, slew, load in members])
    rising = np.array([not case.input_rising for case, _, _ in members])
    return delay, delay, rising, None


def fake_capacitance(cell_model, pin):
    if FAKE["markers"] is not None:
        (Path(FAKE["markers"]) / f"{cell_model.cell}.{pin}").write_text("done")
    return 2e-15


@pytest.fixture
def fake_solver(monkeypatch, tmp_path):
    """models that match their netlists, and views made without solving"""
    FAKE["seconds"] = {}
    FAKE["failing"] = set()
    FAKE["markers"] = str(tmp_path / "markers")
    (tmp_path / "markers").mkdir()
    monkeypatch.setattr(model, "load", lambda path: fake_model(Path(path).stem))
    monkeypatch.setattr(library, "largest_load", fake_largest)
    monkeypatch.setattr(library, "measure_members", fake_members)
    monkeypatch.setattr(library, "pin_capacitance", fake_capacitance)
    monkeypatch.setattr(library.index, "slews", lambda: SLEWS)
    return FAKE


def one_line(lines, *words):
    assert len(lines) == 1, lines
    assert lines[0].startswith("irstage: ")
    for word in words:
        assert word in lines[0], lines[0]


# errors through the command line

@pytest.mark.parametrize("command", ["characterise", "liberty"])
def test_unknown_corner(capsys, tmp_path, command):
    code, _, errors = run(capsys, command, "--corner", "xx", "--build", str(tmp_path), INV)
    assert code == 1
    one_line(errors, "unknown corner xx", "tt, ss, ff")


@pytest.mark.parametrize("command", ["characterise", "liberty"])
def test_bad_cell_name(capsys, tmp_path, command):
    code, _, errors = run(capsys, command, "--corner", "tt", "--build", str(tmp_path), INV,
                          "sky130_fd_sc_hd__nand9_1")
    assert code == 1
    one_line(errors, str(Path("cells") / "sky130" / "sky130_fd_sc_hd__nand9_1.spice"))
    assert not (tmp_path / "tt").exists()


@pytest.mark.parametrize("command", ["characterise", "liberty"])
def test_missing_kit(capsys, monkeypatch, tmp_path, command):
    monkeypatch.setenv("PDK", "nokit")
    code, _, errors = run(capsys, command, "--corner", "tt", "--build", str(tmp_path), INV)
    assert code == 1
    one_line(errors, "kit nokit not found", "nokit")


@pytest.mark.parametrize("command", ["characterise", "liberty"])
@pytest.mark.parametrize("blocked", ["parent", "corner"])
def test_build_folder_not_writable(capsys, monkeypatch, tmp_path, command, blocked):
    # root may write into a folder without write permission, so a file stands in the way instead
    started = []
    monkeypatch.setattr(characterise, "characterise_cells", lambda *a, **k: started.append(a))
    monkeypatch.setattr(library, "solve_views", lambda *a, **k: started.append(a))
    if blocked == "parent":
        (tmp_path / "file").write_text("")
        build = tmp_path / "file" / "build"
    else:
        build = tmp_path / "build"
        build.mkdir()
        (build / "tt").write_text("")
    code, _, errors = run(capsys, command, "--corner", "tt", "--build", str(build), INV)
    assert code == 1
    one_line(errors, str(build / "tt"), "not writable")
    assert started == []


def test_cell_given_twice(capsys, tmp_path, fake_solver):
    code, _, errors = run(capsys, "liberty", "--corner", "tt", "--build", str(tmp_path), INV, NAND,
                          INV)
    assert code == 1
    one_line(errors, "given twice", INV)
    assert list((tmp_path / "markers").iterdir()) == []


def test_missing_model(capsys, tmp_path):
    code, _, errors = run(capsys, "liberty", "--corner", "tt", "--build", str(tmp_path), INV)
    assert code == 1
    one_line(errors, str(tmp_path / "tt" / "mcsm" / f"{INV}.npz"), "missing")


def test_model_of_another_netlist_refused(capsys, monkeypatch, tmp_path, fake_solver):
    monkeypatch.setattr(model, "load", lambda path: fake_model(Path(path).stem, "0" * 16))
    code, _, errors = run(capsys, "liberty", "--corner", "tt", "--build", str(tmp_path), INV)
    assert code == 1
    one_line(errors, str(tmp_path / "tt" / "mcsm" / f"{INV}.npz"),
             str(spec.netlist_path(INV)), "0" * 16)
    assert not (tmp_path / "tt" / "irstage_tt.lib").exists()
    assert list((tmp_path / "markers").iterdir()) == []


def test_model_at_another_supply_refused(capsys, monkeypatch, tmp_path, fake_solver):
    monkeypatch.setattr(model, "load",
                        lambda path: SimpleNamespace(**{**vars(fake_model(Path(path).stem)),
                                                        "vdd": 1.6}))
    code, _, errors = run(capsys, "liberty", "--corner", "tt", "--build", str(tmp_path), INV)
    assert code == 1
    one_line(errors, f"{INV}.npz", "1.6 V")


@pytest.mark.parametrize("error", [
    SpiceError("build/tt/runs/x/deck.sp: Error: unknown subckt:\n  x1 a b laod"),
    OSError(28, "No space left on device"),
])
def test_failure_inside_characterise(capsys, monkeypatch, tmp_path, error):
    def fail(*arguments, **keywords):
        raise error
    monkeypatch.setattr(characterise, "characterise_cells", fail)
    code, _, errors = run(capsys, "characterise", "--corner", "tt", "--build", str(tmp_path), INV)
    assert code == 1
    one_line(errors, " ".join(str(error).split()))


def test_interrupt(capsys, monkeypatch, tmp_path):
    def interrupted(*arguments, **keywords):
        raise KeyboardInterrupt
    monkeypatch.setattr(library, "build", interrupted)
    code, _, errors = run(capsys, "liberty", "--corner", "tt", "--build", str(tmp_path), INV)
    assert code == 130
    one_line(errors, "interrupted")


def test_characterise_gets_the_checkout_netlist(capsys, monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(characterise, "characterise_cells",
                        lambda *arguments, **keywords: calls.append((arguments, keywords)))
    monkeypatch.chdir(tmp_path)
    code, _, errors = run(capsys, "characterise", "--corner", "tt", "--build", "out", INV, NAND,
                          "--jobs", "3")
    assert (code, errors) == (0, [])
    assert [call[0] for call in calls] == [([INV, NAND], "tt", Path("out"), 3)]
    assert calls[0][1]["netlists"] == {INV: spec.netlist_path(INV), NAND: spec.netlist_path(NAND)}
    assert (tmp_path / "out" / "tt" / "mcsm").is_dir() and (tmp_path / "out" / "tt" / "runs").is_dir()


# liberty progress, order and stops

def test_progress_per_cell_as_it_ends(monkeypatch, tmp_path, fake_solver):
    fake_solver["seconds"] = {NAND: 3.0}
    notes = []
    monkeypatch.chdir(tmp_path)
    path = library.build("tt", [NAND, INV], "build", jobs=2,
                         log=lambda text: notes.append((time.monotonic(), text)))

    ended = {name: at for at, text in notes for name in (INV, NAND) if f"] {name} tt: " in text}
    assert ended[NAND] - ended[INV] > 2.0
    assert [text.split("] ")[0] for _, text in notes[1:3]] == ["[1/2", "[2/2"]
    assert len(notes) == 4
    written = parse_liberty(path.read_text())
    assert [str(group.args[0].value) for group in written.get_groups("cell")] == [NAND, INV]
    assert path == Path("build") / "tt" / "irstage_tt.lib"


def test_progress_through_the_command_line(capsys, tmp_path, fake_solver):
    code, out, errors = run(capsys, "liberty", "--corner", "tt", "--build", str(tmp_path),
                            "--jobs", "2", INV, NAND)
    assert (code, errors) == (0, [])
    lines = out.splitlines()
    assert sum(f"] {name} tt: " in line for line in lines for name in (INV, NAND)) == 2
    assert lines[-1].startswith(str(tmp_path / "tt" / "irstage_tt.lib"))


def test_first_failing_cell_stops_the_pool(capsys, tmp_path, fake_solver):
    fake_solver["failing"] = {INV}
    fake_solver["seconds"] = {NAND: 20.0}
    started = time.monotonic()
    code, _, errors = run(capsys, "liberty", "--corner", "tt", "--build", str(tmp_path),
                          "--jobs", "2", NAND, INV)
    assert time.monotonic() - started < 10
    assert code == 1
    one_line(errors, f"{INV}: fake failure")
    assert not (tmp_path / "tt" / "irstage_tt.lib").exists()


def test_interrupt_ends_the_pool(tmp_path, fake_solver):
    fake_solver["seconds"] = {INV: 2.0, NAND: 2.0}
    threading.Timer(0.5, os.kill, (os.getpid(), signal.SIGINT)).start()
    started = time.monotonic()
    with pytest.raises(KeyboardInterrupt):
        library.build("tt", [INV, NAND], tmp_path, jobs=1, log=lambda text: None)
    assert time.monotonic() - started < 1.5

    # neither the running cell nor the one waiting may finish later
    time.sleep(4.5)
    assert list((tmp_path / "markers").iterdir()) == []


# defaults and help

def test_jobs_follow_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {2, 5}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert spec.default_jobs() == 2
    arguments = cli.parser().parse_args(["liberty", "--corner", "tt", INV])
    assert arguments.jobs == 2


def test_jobs_without_affinity(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 3)
    assert spec.default_jobs() == 3


@pytest.mark.parametrize("jobs", ["0", "-2", "two"])
def test_bad_jobs(capsys, jobs):
    with pytest.raises(SystemExit) as error:
        cli.main(["liberty", "--corner", "tt", "--jobs", jobs, INV])
    assert error.value.code == 2
    assert "--jobs" in capsys.readouterr().err


def test_help_of_every_option(capsys):
    top = cli.parser()
    commands = next(action for action in top._actions if action.dest == "command")
    assert sorted(commands.choices) == ["characterise", "check", "liberty", "liberty-report",
                                        "report", "speed", "stage", "study"]
    for name, command in commands.choices.items():
        for action in command._actions:
            assert action.help, (name, action.dest)
        with pytest.raises(SystemExit):
            cli.main([name, "--help"])
        text = " ".join(capsys.readouterr().out.split())
        if name == "liberty-report":
            # it reads files that others wrote, and runs nothing
            assert "--signoff" in text and "(default: tt)" in text
            continue
        assert "(default: build)" in text
        assert f"(default: {spec.default_jobs()}," in text
        if name == "stage":
            # a stage case names its own corner and cells
            assert "--transistor" in text and "--gate" in text and "CASE" in text
        elif name == "speed":
            assert "--run" in text and "--before" in text and "CASE" in text
        else:
            assert "one of tt, ss, ff" in text
            assert INV in text and NAND in text


# netlist path

def test_netlist_path_outside_the_checkout(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    path = spec.netlist_path(INV)
    assert path == spec.ROOT / "cells" / "sky130" / f"{INV}.spice"
    assert path.is_file()


def test_netlist_path_missing():
    with pytest.raises(spec.SpecError, match=r"cells/sky130/sky130_fd_sc_hd__inv_99\.spice"):
        spec.netlist_path("sky130_fd_sc_hd__inv_99")


def test_writable_folder(tmp_path):
    assert spec.writable_folder(tmp_path / "a" / "b") == tmp_path / "a" / "b"
    assert (tmp_path / "a" / "b").is_dir()
    assert list((tmp_path / "a" / "b").iterdir()) == []
    (tmp_path / "c").write_text("")
    with pytest.raises(OSError, match="c/d: folder is not writable"):
        spec.writable_folder(tmp_path / "c" / "d")


# accuracy checks and the pending list

@pytest.mark.parametrize("missed, listed, code, text", [
    ([NAND], [], 1, f"{NAND} missed a bound"),
    ([NAND], [NAND], 0, None),
    ([], [NAND], 1, "must leave signoff/pending"),
    ([], [], 0, None),
    ([INV, NAND], [NAND], 1, f"{INV} missed a bound"),
])
def test_check_honours_listed_misses(capsys, monkeypatch, tmp_path, missed, listed, code, text):
    rows = [f"irstage:model:{cell}/tt  current 2.4% of peak at review" for cell in listed]
    rows.append("irstage:model:sky130_fd_sc_hd__inv_4/ss  capacitance 0.2 fF over at another corner")
    path = tmp_path / "pending"
    path.write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(checks, "PENDING", path)
    monkeypatch.setattr(checks, "check_cells", lambda *arguments, **keywords: list(missed))
    found, output, errors = run(capsys, "check", "--corner", "tt", "--build", str(tmp_path), INV,
                                NAND)
    assert found == code
    if text is None:
        assert errors == []
    else:
        one_line(errors, text)


def test_check_refuses_a_garbled_pending_list(capsys, monkeypatch, tmp_path):
    path = tmp_path / "pending"
    path.write_text("irstage:model:only-a-key\n")
    monkeypatch.setattr(checks, "PENDING", path)
    monkeypatch.setattr(checks, "check_cells", lambda *arguments, **keywords: [])
    code, _, errors = run(capsys, "check", "--corner", "tt", "--build", str(tmp_path), INV)
    assert code == 1
    one_line(errors, "a row is a key and a reason")


def test_listed_miss_needs_its_measured_error(capsys, monkeypatch, tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"irstage:model:{NAND}/tt  missed the bound\n")
    monkeypatch.setattr(checks, "PENDING", path)
    monkeypatch.setattr(checks, "check_cells", lambda *arguments, **keywords: [NAND])
    code, _, errors = run(capsys, "check", "--corner", "tt", "--build", str(tmp_path), NAND)
    assert code == 1
    one_line(errors, "must state its measured error")


def test_library_leaves_out_a_listed_cell(capsys, monkeypatch, tmp_path, fake_solver):
    path = tmp_path / "pending"
    path.write_text(f"irstage:model:{NAND}/tt  current 2.4% of peak at review\n")
    monkeypatch.setattr(library, "PENDING", path)
    code, _, errors = run(capsys, "liberty", "--corner", "tt", "--build", str(tmp_path), INV, NAND)
    assert code == 1
    one_line(errors, NAND, "left out of the library")
