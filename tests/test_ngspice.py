import os
import shutil
import signal
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from irstage import ngspice
from irstage.ngspice import (Chunk, SpiceError, failure, fill, log_tail, read_table, run_chunk,
                             run_chunks, template)

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"

# sweep of vin from 0 V to 2 V over 1k and 3k: sweep, v(mid), i(vin)
SWEEP = np.arange(0.0, 2.01, 0.5)
DIVIDER = np.stack([SWEEP, SWEEP * 0.75, -SWEEP / 4e3], axis=-1)


def deck(name):
    return (CASES / name).read_text()


def divider_chunk(name="divider", rows=5, columns=3):
    return Chunk(name, deck("divider.sp"), {"divider.txt": (rows, columns)})


def deck_path(run_dir, name):
    return str(Path(run_dir) / name / "deck.sp")


def long_chunk(name):
    return Chunk(name, deck("long_transient.sp"), {"long.txt": (4001, 2)})


def live_ngspice(folder):
    """ids of ngspice processes, zombies aside, whose working folder lies under folder"""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            state = (entry / "stat").read_text().rsplit(")", 1)[1].split()[0]
            working = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if state != "Z" and working.is_relative_to(folder):
            found.append(int(entry.name))
    return found


def untouched(folder):
    return not (folder / "ngspice.out").exists() and not (folder / "long.txt").exists()


# ngspice runs

@pytest.mark.ngspice
def test_ngspice_on_path():
    assert shutil.which("ngspice") is not None, "ngspice must be on PATH for these tests"


@pytest.mark.ngspice
def test_divider_table(tmp_path):
    tables = run_chunk(divider_chunk(), tmp_path)

    assert list(tables) == ["divider.txt"]
    table = tables["divider.txt"]
    assert table.shape == (5, 3)
    np.testing.assert_allclose(table, DIVIDER, rtol=1e-6, atol=1e-12)
    assert (tmp_path / "divider" / "ngspice.out").is_file()


@pytest.mark.ngspice
def test_operating_point(tmp_path):
    text = deck("divider.sp").replace("dc vin 0 2 0.5", "op").replace("r2 mid 0 3k", "r2 mid 0 7k")
    tables = run_chunk(Chunk("op", text, {"divider.txt": (1, 3)}), tmp_path)

    assert tables["divider.txt"][0, 1:] == pytest.approx([0.875, -1 / 8e3], rel=1e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("name, message", [
    ("unknown_element.sp", "Error on line 4 or its substitute: q1 mid 0"),
    ("unknown_vector.sp", "no such vector"),
    ("bad_expression.sp", "Error: RHS"),
])
def test_deck_error_names_deck(tmp_path, name, message):
    chunk = Chunk("broken", deck(name), {"divider.txt": (1, 2)})

    with pytest.raises(SpiceError, match=message) as error:
        run_chunk(chunk, tmp_path)

    assert deck_path(tmp_path, "broken") in str(error.value)


@pytest.mark.ngspice
@pytest.mark.parametrize("name, message", [
    ("timestep_too_small.sp", r"TRAN:  Timestep too small; time = 1e-09"),
    ("singular_matrix.sp", "Warning: singular matrix:  check node v1#branch"),
    ("gmin_stepping.sp", "Warning: Dynamic gmin stepping failed"),
    ("unknown_model.sp", "can't find model 'god_diode'"),
    ("unknown_subckt.sp", "Error: unknown subckt: x1 mid 0 laod"),
])
def test_failure_pattern_from_a_real_run(tmp_path, name, message):
    with pytest.raises(SpiceError, match=message) as error:
        run_chunk(Chunk("failing", deck(name), {"divider.txt": (1, 2)}), tmp_path)
    assert "exited" not in str(error.value)
    assert (tmp_path / "failing" / "ngspice.out").is_file()


@pytest.mark.ngspice
def test_unknown_command_raises(tmp_path):
    chunk = Chunk("command", deck("unknown_command.sp"), {"divider.txt": (1, 2)})
    with pytest.raises(SpiceError):
        run_chunk(chunk, tmp_path)


@pytest.mark.ngspice
def test_ignored_element_line_raises(tmp_path):
    chunk = Chunk("ignored", deck("ignored_line.sp"), {"divider.txt": (1, 2)})
    with pytest.raises(SpiceError):
        run_chunk(chunk, tmp_path)


@pytest.mark.ngspice
@pytest.mark.parametrize("rows", [4, 6])
def test_wrong_row_count(tmp_path, rows):
    with pytest.raises(SpiceError, match=f"has 5 rows, expected {rows}") as error:
        run_chunk(divider_chunk(rows=rows), tmp_path)
    assert deck_path(tmp_path, "divider") in str(error.value)


@pytest.mark.ngspice
def test_wrong_column_count(tmp_path):
    with pytest.raises(SpiceError, match="line 1 has 3 values, expected 2"):
        run_chunk(divider_chunk(columns=2), tmp_path)


@pytest.mark.ngspice
def test_no_output_file(tmp_path):
    # a file left by an earlier run in the same folder must not be read
    run_chunk(divider_chunk("again"), tmp_path)
    chunk = Chunk("again", deck("no_output.sp"), {"divider.txt": (5, 3)})

    with pytest.raises(SpiceError, match="wrote no divider.txt") as error:
        run_chunk(chunk, tmp_path)
    assert deck_path(tmp_path, "again") in str(error.value)


@pytest.mark.ngspice
def test_run_chunks_keyed_by_name(tmp_path):
    wide = Chunk("wide", deck("divider.sp").replace("r2 mid 0 3k", "r2 mid 0 9k"),
                 {"divider.txt": (5, 3)})
    results = run_chunks([wide, divider_chunk("narrow")], tmp_path, jobs=2)

    assert sorted(results) == ["narrow", "wide"]
    np.testing.assert_allclose(results["narrow"]["divider.txt"], DIVIDER, rtol=1e-6, atol=1e-12)
    np.testing.assert_allclose(results["wide"]["divider.txt"][:, 1], SWEEP * 0.9, rtol=1e-6)


@pytest.mark.ngspice
def test_run_chunks_passes_failure_on(tmp_path):
    broken = Chunk("broken", deck("unknown_vector.sp"), {"divider.txt": (1, 2)})
    with pytest.raises(SpiceError, match="no such vector"):
        run_chunks([divider_chunk(), broken], tmp_path, jobs=2)


@pytest.mark.ngspice
@pytest.mark.parametrize("order", [1, -1])
def test_run_chunks_keeps_going_past_a_failure(tmp_path, order):
    broken = Chunk("broken", deck("unknown_vector.sp"), {"divider.txt": (1, 2)})
    results = run_chunks([divider_chunk(), broken][::order], tmp_path, jobs=1, keep_going=True)
    assert isinstance(results["broken"], SpiceError)
    assert "no such vector" in str(results["broken"])
    np.testing.assert_allclose(results["divider"]["divider.txt"], DIVIDER, rtol=1e-6, atol=1e-12)


@pytest.mark.ngspice
def test_interrupt_kills_running_chunks_and_starts_no_more(tmp_path):
    chunks = [long_chunk(f"long{number}") for number in range(4)]
    seen = []
    interrupted = []

    # the signal goes out only while both first chunks run, so it lands inside run_chunks
    def interrupt():
        deadline = time.monotonic() + 30
        while time.monotonic() < deadline:
            running = live_ngspice(tmp_path)
            if len(running) == 2:
                seen.extend(running)
                interrupted.append(time.monotonic())
                os.kill(os.getpid(), signal.SIGINT)
                return
            time.sleep(0.05)

    watcher = threading.Thread(target=interrupt)
    watcher.start()
    try:
        with pytest.raises(KeyboardInterrupt):
            run_chunks(chunks, tmp_path, jobs=2)
        ended = time.monotonic()
    finally:
        watcher.join()

    assert len(seen) == 2
    assert ended - interrupted[0] < 5
    assert live_ngspice(tmp_path) == []
    assert all(not Path(f"/proc/{pid}").exists() for pid in seen)
    assert untouched(tmp_path / "long0") and untouched(tmp_path / "long1")
    assert not (tmp_path / "long2").exists() and not (tmp_path / "long3").exists()


def test_first_failure_is_raised_when_a_stopped_chunk_ends_first(tmp_path, monkeypatch):
    """the chunk that failed is still stopping the others when a chunk that saw the run stopped
    has already ended; its error names no cause and must not be the one raised"""
    def fake_run(chunk, run_dir, ngspice_name="ngspice", runs=None):
        if chunk.name == "broken":
            raise SpiceError("broken/deck.sp: no such vector")
        deadline = time.monotonic() + 5
        while not runs.stopped and time.monotonic() < deadline:
            time.sleep(0.01)
        raise SpiceError(f"{chunk.name}/deck.sp: not started, the run was stopped")

    original = ngspice.Runs.stop
    calls = []

    def slow_stop(runs):
        original(runs)
        calls.append(1)
        # the stopped chunk ends and is collected while the failing chunk is still here
        if len(calls) == 1:
            time.sleep(0.3)

    monkeypatch.setattr(ngspice, "run_chunk", fake_run)
    monkeypatch.setattr(ngspice.Runs, "stop", slow_stop)
    chunks = [Chunk("waiting", "", {}), Chunk("broken", "", {})]
    with pytest.raises(SpiceError, match="no such vector"):
        ngspice.run_chunks(chunks, tmp_path, jobs=2)


@pytest.mark.ngspice
def test_first_failing_chunk_stops_the_others(tmp_path):
    broken = Chunk("broken", deck("unknown_vector.sp"), {"divider.txt": (1, 2)})
    chunks = [broken] + [long_chunk(f"long{number}") for number in range(3)]
    started = time.monotonic()

    with pytest.raises(SpiceError, match="no such vector"):
        run_chunks(chunks, tmp_path, jobs=2)

    assert time.monotonic() - started < 5
    assert live_ngspice(tmp_path) == []
    assert untouched(tmp_path / "long0")
    assert not (tmp_path / "long1").exists() and not (tmp_path / "long2").exists()


# no ngspice needed

@pytest.mark.parametrize("log, line", [
    ("\nNote: fine\n\n\nError: unknown subckt: x1 a b laod\n    in line no. 7\n",
     "Error: unknown subckt: x1 a b laod"),
    ("Circuit: * case\nError on line 4 or its substitute:\n\n  q1 mid 0\nmore\n",
     "Error on line 4 or its substitute: q1 mid 0"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 1e-24\n",
     "doAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 1e-24"),
    ("Warning: singular matrix:  check node x1.n_a\nWarning: True gmin stepping failed\n",
     "Warning: singular matrix:  check node x1.n_a"),
    ("Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n",
     "Warning: True gmin stepping failed"),
    ("warning, can't find model 'sky130_fd_pr__nfet_01v8_typo' from line\n",
     "warning, can't find model 'sky130_fd_pr__nfet_01v8_typo' from line"),
    ("Note: errors are counted below\nNo. of Data Rows : 5\nngspice-45 done\n", None),
    ("", None),
])
def test_failure_line(log, line):
    assert failure(log) == line


def test_log_tail():
    assert log_tail("one\n\ntwo\n  three  \n\nfour\n\n") == "two | three | four"
    assert log_tail("\n \n") == ""


def fake_ngspice(folder, script):
    path = folder / "fakespice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(path)


def test_bad_exit_without_a_failure_line_gives_the_log_tail(tmp_path):
    fake = fake_ngspice(tmp_path, "echo first\necho\necho 'core dumped'\necho last words >&2\nexit 3\n")
    with pytest.raises(SpiceError, match=r"ngspice exited 3: first \| core dumped \| last words$"):
        run_chunk(divider_chunk(), tmp_path / "runs", ngspice=fake)


def test_bad_exit_with_an_empty_log(tmp_path):
    fake = fake_ngspice(tmp_path, "exit 2\n")
    with pytest.raises(SpiceError, match="ngspice exited 2 with an empty log"):
        run_chunk(divider_chunk(), tmp_path / "runs", ngspice=fake)


def test_failure_line_comes_before_the_exit_code(tmp_path):
    fake = fake_ngspice(tmp_path, "echo 'Error: unknown model: nfet_typo'\necho done\nexit 1\n")
    with pytest.raises(SpiceError, match="Error: unknown model: nfet_typo$"):
        run_chunk(divider_chunk(), tmp_path / "runs", ngspice=fake)


def test_run_chunks_default_jobs_follow_the_affinity(tmp_path, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    workers = []

    class Recording(ThreadPoolExecutor):
        def __init__(self, max_workers):
            workers.append(max_workers)
            super().__init__(max_workers)

    monkeypatch.setattr(ngspice, "ThreadPoolExecutor", Recording)
    monkeypatch.setattr(ngspice, "run_chunk", lambda chunk, run_dir, program, runs: chunk.name)
    assert run_chunks([divider_chunk("one"), divider_chunk("two")], tmp_path) == {
        "one": "one", "two": "two"}
    assert workers == [2]


def test_run_chunks_repeated_name(tmp_path):
    with pytest.raises(SpiceError, match="repeat"):
        run_chunks([divider_chunk("same"), divider_chunk("same")], tmp_path)
    assert not (tmp_path / "same").exists()


def test_missing_simulator(tmp_path):
    missing = str(tmp_path / "nospice")
    with pytest.raises(SpiceError, match="nospice not found"):
        run_chunk(divider_chunk(), tmp_path, ngspice=missing)


def test_read_table_good_file(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in DIVIDER))

    np.testing.assert_array_equal(read_table(path, 5, 3, "case"), DIVIDER)
    assert read_table(path, None, 3, "case").shape == (5, 3)


@pytest.mark.parametrize("name, message", [
    ("text_value.txt", "text_value.txt line 2 is not numeric"),
    ("nan_value.txt", "nan_value.txt line 3 holds a non-finite value"),
    ("short_row.txt", "short_row.txt line 4 has 2 values, expected 3"),
])
def test_read_table_garbled(name, message):
    with pytest.raises(SpiceError, match=message) as error:
        read_table(CASES / name, None, 3, "case.sp")
    assert str(error.value).startswith("case.sp: ")


def test_read_table_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="case.sp: ngspice wrote no absent.txt"):
        read_table(tmp_path / "absent.txt", 2, 3, "case.sp")


def test_read_table_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(SpiceError, match="has 0 rows, expected 1"):
        read_table(path, 1, 3, "case.sp")


def test_fill():
    assert fill("r1 {a} {b} {ohms}", a="in", b="mid", ohms=1000) == "r1 in mid 1000"


def test_fill_missing_value():
    with pytest.raises(SpiceError, match=r"\{ohms\}"):
        fill("r1 {a} {b} {ohms}", a="in", b="mid")


def test_template_missing():
    with pytest.raises(SpiceError, match="absent.sp"):
        template("absent.sp")


def test_template_shipped():
    text = template("probe.sp")
    assert ".control" in text and "{cell}" in text
