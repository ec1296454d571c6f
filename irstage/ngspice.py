import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from irstage import cells, spec

DECKS = Path(__file__).resolve().parent / "decks"
GMIN = 1e-12              # siemens, ngspice's default gmin, written into every deck

# same compatibility mode as the kit's own spinit for the combined models
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice reports many failures on the log and still exits 0
FAILURE = re.compile(
    r"^[ \t]*error\b|timestep too small|simulation\(s\) aborted|singular matrix"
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


# net names in decks

def node(net):
    return "n_" + net.replace(".", "_").replace("#", "_").lower()


def rail_node(rail):
    return rail.lower()


def rail_voltage(rail, vdd):
    return vdd if cells.RAILS[rail] == "supply" else 0.0


def cell_instance(cell, vdd):
    """the cell's port list for an instance, and a source on each of its rails"""
    pins = " ".join(rail_node(pin) if pin in cells.RAILS else node(pin) for pin in cell.pins)
    rails = [f"v_{rail.lower()} {rail_node(rail)} 0 {number(rail_voltage(rail, vdd))}"
             for rail in cell.rails]
    return pins, rails


def device_lines(group, prefix="", rail_prefix=""):
    """an instance line per device of a group, its signal nets prefixed, and its rails too
    where each group of a deck has rail sources of its own"""
    lines = []
    for number_, device in enumerate(group.devices):
        nets = [rail_prefix + rail_node(net) if net in cells.RAILS else prefix + node(net)
                for net in (device.drain, device.gate, device.source, device.body)]
        extra = " ".join(f"{key}={number(value)}" for key, value in device.params.items())
        lines.append(f"x{prefix}{number_} {' '.join(nets)} {device.model} "
                     f"w={number(device.w)} l={number(device.l)} {extra}".rstrip())
    return lines


def ordered_table(table, rows, columns, where):
    """an ngspice table of one row per case, its first column counting the cases"""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape != (rows, columns):
        raise SpiceError(f"{where}: table of shape {table.shape}, expected {(rows, columns)}")
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{where}: table holds a non-finite value")
    if not np.array_equal(table[:, 0], np.arange(rows)):
        raise SpiceError(f"{where}: table rows are not the cases in order")
    return table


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


def failure(log):
    """the first line of a log that reports a failure, or None"""
    match = FAILURE.search(log)
    if match is None:
        return None
    lines = log[log.rfind("\n", 0, match.start()) + 1:].splitlines()
    text = lines[0].strip()

    # "Error on line 4 or its substitute:" names the culprit on the next line
    if text.endswith(":"):
        following = next((line.strip() for line in lines[1:] if line.strip()), "")
        text = f"{text} {following}".rstrip()
    return text


def log_tail(log, count=3):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    return " | ".join(lines[-count:])


class Runs:
    """ngspice processes of one set of chunks, so they can all be killed at once"""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = set()
        self.stopped = False
        self.cause = None

    def start(self, command, folder, environment):
        with self.lock:
            if self.stopped:
                return None
            process = subprocess.Popen(command, cwd=folder, env=environment, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE)
            self.processes.add(process)
            return process

    def finish(self, process):
        with self.lock:
            self.processes.discard(process)

    def fail(self, error):
        """keep the first failure before the others stop, then stop them"""
        with self.lock:
            if self.cause is None and not self.stopped:
                self.cause = error
        self.stop()

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.processes:
                process.kill()


def run_chunk(chunk, run_dir, ngspice="ngspice", runs=None):
    runs = runs or Runs()
    folder = Path(run_dir) / chunk.name
    deck = folder / "deck.sp"
    if runs.stopped:
        raise SpiceError(f"{deck}: not started, the run was stopped")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck.write_text(chunk.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        process = runs.start([ngspice, "-b", "deck.sp"], folder, environment)
    except FileNotFoundError:
        raise SpiceError(f"{deck}: {ngspice} not found") from None
    if process is None:
        raise SpiceError(f"{deck}: not started, the run was stopped")
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        runs.finish(process)
    if runs.stopped:
        raise SpiceError(f"{deck}: stopped")

    # ngspice reports many failures on the log alone, and the log names the cause of a bad exit
    log = stdout + stderr
    (folder / "ngspice.out").write_text(log)
    found = failure(log)
    if found:
        raise SpiceError(f"{deck}: {found}")
    if process.returncode != 0:
        tail = log_tail(log)
        raise SpiceError(f"{deck}: ngspice exited {process.returncode}"
                         + (f": {tail}" if tail else " with an empty log"))

    tables = {}
    for name, (rows, columns) in chunk.outputs.items():
        tables[name] = read_table(folder / name, rows, columns, deck)
    return tables


def _run_or_stop(chunk, run_dir, ngspice, runs, seconds, done, keep_going=False):
    # a failing chunk stops the rest at once, before its thread takes the next chunk, unless
    # each chunk's failure is to be kept as its result
    started = time.monotonic()
    try:
        tables = run_chunk(chunk, run_dir, ngspice, runs)
    except SpiceError as error:
        if not keep_going or runs.stopped:
            runs.fail(error)
            raise
        tables = error
    except BaseException as error:
        runs.fail(error)
        raise
    if seconds is not None:
        seconds[chunk.name] = time.monotonic() - started
    if done is not None:
        done(chunk.name)
    return tables


def run_chunks(chunks, run_dir, jobs=None, ngspice="ngspice", seconds=None, done=None,
               keep_going=False):
    """chunks started in the order given; seconds, if a dict, gets each chunk's wall time,
    and done, if given, is called with each chunk's name as it ends; with keep_going a chunk
    that fails has its SpiceError as its result and the others run on"""
    names = [chunk.name for chunk in chunks]
    if len(set(names)) != len(names):
        raise SpiceError("chunk names repeat")
    jobs = max(1, jobs or spec.default_jobs())
    runs = Runs()
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {chunk.name: pool.submit(_run_or_stop, chunk, run_dir, ngspice, runs, seconds,
                                           done, keep_going)
                   for chunk in chunks}
        for future in as_completed(futures.values()):
            future.result()
    except BaseException as error:
        # an interrupt starts no further chunk and kills the running ones
        runs.stop()
        pool.shutdown(wait=False, cancel_futures=True)
        # a chunk that was stopped may end before the chunk whose failure stopped it, so the
        # first failure is raised, not the first to be collected
        if not isinstance(error, KeyboardInterrupt) and runs.cause not in (None, error):
            raise runs.cause from None
        raise
    finally:
        pool.shutdown(wait=True)
    return {name: future.result() for name, future in futures.items()}
