import re
from pathlib import Path

# accuracy gates never stand on the pending list: signoff's arcs and reference checks and the
# project's own gates, named by these key parts
GATE_PARTS = {"arcs", "reference", "kit-median", "unseen-points", "timed-paths"}
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./@!&-]+){1,2}$")


class PendingError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not KEY.match(fields[0]):
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {line.strip()[:80]}")
        rows.append((fields[0], fields[1].strip()))
    keys = [key for key, _ in rows]
    if len(set(keys)) != len(keys):
        raise PendingError(f"{path}: a key repeats")
    return rows


def gate_rows(rows):
    found = []
    for key, reason in rows:
        parts = set(key.split(":")) | {part for piece in key.split(":") for part in piece.split("/")}
        if parts & GATE_PARTS:
            found.append(key)
    return found


def _listed(rows, first, second):
    """rows first:second:NAME by NAME, each of whose reasons must state a measured error"""
    found = {}
    for key, reason in rows:
        parts = key.split(":")
        if parts[:2] != [first, second] or len(parts) != 3:
            continue
        if not re.search(r"\d", reason):
            raise PendingError(f"{key}: a listed miss must state its measured error")
        found[parts[2]] = reason
    return found


def model_misses(rows, corner_name):
    """cells whose model missed a bound at a corner and stand in the list as
    irstage:model:CELL/CORNER, each with its reason, which must state the measured error"""
    found = {}
    for name, reason in _listed(rows, "irstage", "model").items():
        cell, _, corner = name.partition("/")
        if corner == corner_name:
            found[cell] = reason
    return found


def stage_misses(rows):
    """gate cases that missed the stage bound and stand in the list as stage:gate:CASE, each
    with its reason, which must state the measured error"""
    return _listed(rows, "stage", "gate")


def playback_misses(rows):
    """gate cases whose playback missed the playback bound, listed as stage:playback:CASE with
    the measured error"""
    return _listed(rows, "stage", "playback")


def arc_misses(rows, corner_name, corners=None):
    """arcs that missed and are left out of a cell's Liberty, listed as
    liberty-arc:CELL/CORNER:PIN-OUTPUT@WHEN/TIMING_TYPE, by cell and then by arc, each with its
    reason, which must state the measured error; a row of a corner not among corners, when
    they are given, fails"""
    found = {}
    for key, reason in rows:
        parts = key.split(":")
        if parts[0] != "liberty-arc":
            continue
        if len(parts) != 3:
            raise PendingError(f"{key}: an arc row is liberty-arc:CELL/CORNER:ARC")
        cell, _, corner = parts[1].partition("/")
        if not re.search(r"\d", reason):
            raise PendingError(f"{key}: a listed miss must state its measured error")
        if corners is not None and corner not in corners:
            raise PendingError(f"{key}: no corner {corner!r}, only {', '.join(corners)}")
        if corner == corner_name:
            found.setdefault(cell, {})[parts[2]] = reason
    return found
