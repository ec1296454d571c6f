import shutil
from pathlib import Path

import numpy as np
import pytest

from irstage.ngspice import Chunk, SpiceError, fill, read_table, run_chunk, run_chunks, template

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
    ("unknown_element.sp", "exited"),
    ("unknown_vector.sp", "no such vector"),
    ("bad_expression.sp", "Error: RHS"),
])
def test_deck_error_names_deck(tmp_path, name, message):
    chunk = Chunk("broken", deck(name), {"divider.txt": (1, 2)})

    with pytest.raises(SpiceError, match=message) as error:
        run_chunk(chunk, tmp_path)

    assert deck_path(tmp_path, "broken") in str(error.value)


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


# no ngspice needed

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
