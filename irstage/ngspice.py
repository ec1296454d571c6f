import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"

# same compatibility mode as the kit's own spinit for the combined models
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice reports many failures on the log and still exits 0
FAILURE = re.compile(
    r"^\s*error\b|timestep too small|simulation\(s\) aborted|singular matrix"
    r"|gmin stepping failed|source stepping failed|no such vector|no convergence"
    r"|unknown (subckt|model|parameter)|could not find|can't find|no such command"
    r"|is not a valid .*line|, ignored",
    re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


@dataclass
class Chunk:
    name: str
    deck: str
    outputs: dict = field(default_factory=dict)   # file name -> (rows, columns)


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template missing: {path}")
    return path.read_text()


def fill(text, **values):
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise SpiceError(f"deck template has no value for {{{key}}}")
        return str(values[key])
    return re.sub(r"\{(\w+)\}", replace, text)


def number(value):
    return f"{value:.9g}"


def read_table(path, rows, columns, deck):
    if not path.is_file():
        raise SpiceError(f"{deck}: ngspice wrote no {path.name}")
    data = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise SpiceError(f"{deck}: {path.name} line {line_number} has "
                                 f"{len(fields)} values, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SpiceError(f"{deck}: {path.name} line {line_number} is not "
                                 f"numeric: {line.strip()[:80]}") from None
            if not all(np.isfinite(values)):
                raise SpiceError(f"{deck}: {path.name} line {line_number} holds a "
                                 f"non-finite value")
            data.append(values)
    if rows is not None and len(data) != rows:
        raise SpiceError(f"{deck}: {path.name} has {len(data)} rows, expected {rows}")
    return np.array(data, dtype=float).reshape(len(data), columns)


def run_chunk(chunk, run_dir, ngspice="ngspice"):
    folder = Path(run_dir) / chunk.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(chunk.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{deck}: {ngspice} not found") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {result.returncode}")
    failure = FAILURE.search(log)
    if failure:
        line = log[failure.start():].splitlines()[0].strip()
        raise SpiceError(f"{deck}: {line}")
    tables = {}
    for name, (rows, columns) in chunk.outputs.items():
        tables[name] = read_table(folder / name, rows, columns, deck)
    return tables


def run_chunks(chunks, run_dir, jobs=None, ngspice="ngspice"):
    names = [chunk.name for chunk in chunks]
    if len(set(names)) != len(names):
        raise SpiceError("chunk names repeat")
    jobs = max(1, jobs or os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {chunk.name: pool.submit(run_chunk, chunk, run_dir, ngspice) for chunk in chunks}
        return {name: future.result() for name, future in futures.items()}
