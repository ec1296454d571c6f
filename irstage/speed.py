import os
import re
import subprocess
import sys
import tempfile
import time
import tracemalloc
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from irstage import cells, index, library, liberty, reference, solver, spec, stage
from irstage.ngspice import run_chunks
from irstage.timing import measure_members

# ngspice's own transient time, summed over the transients of its process
TRANSIENT_TIME = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.MULTILINE)
ARC_CELL = "sky130_fd_sc_hd__nand2_1"
ARC_CHUNKS = 6
GOALS = {"batched": 100.0, "single": 1.0, "member_ms": 7.0, "library_change": 1e-3}


class SpeedError(Exception):
    pass


def timed_chunks(chunks, run_dir, jobs):
    """each chunk's wall time and ngspice's transient time, read from its log"""
    for chunk in chunks:
        if "\nquit\n" not in chunk.deck:
            raise SpeedError(f"{chunk.name}: deck has no quit line for the time report")
        chunk.deck = chunk.deck.replace("\nquit\n", "\nrusage trantime\nquit\n")
    walls = {}
    tables = run_chunks(chunks, run_dir, jobs, seconds=walls)
    transient = {}
    for chunk in chunks:
        log = (Path(run_dir) / chunk.name / "ngspice.out").read_text()
        found = TRANSIENT_TIME.findall(log)
        if len(found) != 1:
            raise SpeedError(f"{chunk.name}: {len(found)} transient times in the ngspice log, "
                             f"expected one")
        transient[chunk.name] = float(found[0])
    return tables, walls, transient


def core_seconds(work):
    started = time.process_time()
    found = work()
    return found, time.process_time() - started


def stage_figures(cases, build, run_dir, jobs, log):
    """the stage cases solved batched and one by one in this process, and run in ngspice in
    chunks as the gate runs them"""
    corner = cases[0].corner
    models = stage._models(stage.model_paths(cases, build), corner)
    thresholds = stage.thresholds_of(corner)
    groups = stage.batches(cases)
    # the compiled kernel is loaded before anything is timed
    stage.solve(groups[0][:1], models, thresholds)

    log(f"solver: {len(cases)} stage cases in {len(groups)} batches")
    batched = {}
    _, batched_seconds = core_seconds(
        lambda: [batched.update(zip([case.name for case in group],
                                    stage.solve(group, models, thresholds)))
                 for group in groups])
    log("solver: one stage case a batch")
    single = {}
    _, single_seconds = core_seconds(
        lambda: [single.update(zip([case.name], stage.solve([case], models, thresholds)))
                 for case in cases])
    agree = max(abs(a - b) for name in batched
                for a, b in zip(batched[name].values(), single[name].values()))

    log("ngspice: the stage cases in chunks")
    chunks = []
    members = []
    for number_, group in enumerate(stage.batches(cases, stage.CHUNK_CASES)):
        corner_ = spec.corner(group[0].corner)
        chunks.append(stage.transistor_chunk(group, corner_, thresholds, f"speed{number_:03d}"))
        members.append(group)
    tables, walls, transient = timed_chunks(chunks, run_dir, jobs)
    for chunk, group in zip(chunks, members):
        stage.read_transistor(group, tables[chunk.name][stage.MEASURED], thresholds, chunk.name)
    return {"cases": len(cases), "batches": len(groups), "chunks": len(chunks),
            "solver_batched_s": batched_seconds, "solver_single_s": single_seconds,
            "ngspice_s": sum(walls.values()), "ngspice_transient_s": sum(transient.values()),
            "single_against_batched_s": agree}


def written_index(path, cell):
    """slews and loads of the cell's first timing table in a library this project wrote"""
    header = liberty.read_header(path)
    library_ = parse_liberty(Path(path).read_text())
    for found in library_.get_groups("cell"):
        if str(found.args[0]).strip('"') != cell:
            continue
        for pin in found.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                table = timing.get_groups("cell_rise")[0]
                template = str(table.args[0]).strip('"')
                for candidate in library_.get_groups("lu_table_template"):
                    if str(candidate.args[0]).strip('"') == template:
                        slews = [float(value) for value in
                                 str(candidate["index_1"][0]).strip('"').split(",")]
                        loads = [float(value) for value in
                                 str(candidate["index_2"][0]).strip('"').split(",")]
                        return (np.array(slews) * header.time_unit_s,
                                np.array(loads) * header.cap_unit_f)
    raise SpeedError(f"{path}: no timing table of {cell}")


def arc_figures(build, run_dir, jobs, log):
    """nand2_1's first arc case over the index of the written library, solved as one batch,
    member by member, and in ngspice"""
    corner = spec.corner("tt")
    path = Path(build) / corner.name / f"irstage_{corner.name}.lib"
    slews, loads = written_index(path, ARC_CELL)
    cell_model = library.checked_model(Path(build) / corner.name / "mcsm" / f"{ARC_CELL}.npz",
                                       ARC_CELL, corner)
    thresholds = stage.thresholds_of(corner.name)
    output = cell_model.outputs[0]
    case = library.arc_cases(cell_model, output)[0][0]
    members = [(case, slew, load) for slew in slews for load in loads]
    measure_members(cell_model, output, members[:1], thresholds)

    log(f"solver: {case.pin} of {ARC_CELL} over {len(members)} index points")
    (delay, _, _, _), batched_seconds = core_seconds(
        lambda: measure_members(cell_model, output, members, thresholds))
    alone = []
    _, single_seconds = core_seconds(
        lambda: alone.extend(measure_members(cell_model, output, [member], thresholds)[0][0]
                             for member in members))
    agree = float(np.max(np.abs(np.array(alone) - delay)))

    log("ngspice: the same index points")
    # the stop of the transistor-level arc tests: three ramps, the load through 60 kohm, 1 ns
    arcs = []
    for _, slew, load in members:
        ramp = thresholds.ramp_time(slew, case.input_rising)
        arcs.append((case.pin, case.state, case.input_rising, slew, load, ramp,
                     3 * ramp + load * 60e3 + 1e-9))
    cell = cells.read_cell(spec.netlist_path(ARC_CELL), ARC_CELL)
    size = -(-len(arcs) // ARC_CHUNKS)
    chunks = [reference.arc_chunk(cell, corner, output, arcs[k:k + size], thresholds,
                                  f"arc{k // size:02d}")
              for k in range(0, len(arcs), size)]
    _, walls, transient = timed_chunks(chunks, run_dir, jobs)
    return {"cell": ARC_CELL, "pin": case.pin, "rising": case.input_rising,
            "members": len(members), "slews": len(slews), "loads": len(loads),
            "solver_batched_s": batched_seconds, "solver_single_s": single_seconds,
            "single_against_batched_s": agree, "ngspice_s": sum(walls.values()),
            "ngspice_transient_s": sum(transient.values()), "chunks": len(chunks)}


def first_round(cell_model, thresholds):
    """the cell's work and the tasks of its first index round, reached through the tasks that
    come before it in the Liberty's pool (its largest load, and the pull of a three-state
    output)"""
    cell = library.CellWork(0, cell_model, cell_model, thresholds, 1.0, index.slews())
    tasks = cell.first()
    cell.outstanding = len(tasks)
    for what, function, arguments in list(tasks):
        tasks = cell.take(what, function(*arguments))
    return cell, tasks


def peak_bytes(task):
    """peak memory that one pool task allocates while it runs"""
    _, function, arguments = task
    tracemalloc.start()
    try:
        function(*arguments)
        _, peak = tracemalloc.get_traced_memory()
    finally:
        tracemalloc.stop()
    return peak


def round_figures(build, log):
    """the first index round of every cell in this process, made of the same tasks that the
    Liberty's workers take, with the peak memory that the largest batch of the cell with most
    ports allocated"""
    corner = spec.corner("tt")
    thresholds = stage.thresholds_of(corner.name)
    found = []
    largest = None
    for name in spec.cell_names():
        cell_model = library.checked_model(Path(build) / corner.name / "mcsm" / f"{name}.npz",
                                           name, corner)
        cell, tasks = first_round(cell_model, thresholds)
        members = sum(len(arguments[2]) for _, _, arguments in tasks)
        log(f"solver: the first index round of {name}, {members} members in {len(tasks)} "
            f"batches")
        _, seconds = core_seconds(lambda: [function(*arguments)
                                           for _, function, arguments in tasks])
        found.append({"cell": name, "cases": len(cell.cases), "members": members,
                      "batches": len(tasks), "seconds": seconds})
        if largest is None or len(cell_model.ports) > len(largest[0].ports):
            largest = (cell_model, max(tasks, key=lambda task: len(task[2][2])))
    cell_model, task = largest
    peak = peak_bytes(task)
    nodes = len(cell_model.ports)
    batch = len(task[2][2])
    return {"cells": found, "largest_batch": library.LARGEST_BATCH,
            "memory": {"cell": cell_model.cell, "members": batch, "peak_bytes": peak,
                       "nodes": nodes, "steps": solver.MAX_STEPS,
                       "record_bytes": batch * solver.MAX_STEPS * (nodes + 1) * 8}}


def compile_seconds():
    """the first compile of the kernel in a fresh process with an empty numba cache"""
    with tempfile.TemporaryDirectory() as folder:
        started = time.monotonic()
        done = subprocess.run([sys.executable, "-c", "from irstage import solver; solver.warm()"],
                              env=dict(os.environ, NUMBA_CACHE_DIR=folder), capture_output=True,
                              text=True)
        if done.returncode != 0:
            raise SpeedError(f"the kernel did not compile: {done.stderr.strip()[-300:]}")
        return time.monotonic() - started


def library_tables(path):
    """every timing table of a library this project wrote, by cell, pin, related pin, when
    and table name"""
    found = {}
    for cell in parse_liberty(Path(path).read_text()).get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                when = timing["when"] if "when" in timing else ""
                for group in timing.groups:
                    rows = [[float(value) for value in str(row).strip('"').split(",")]
                            for row in group["values"]]
                    key = (name, str(pin.args[0]), str(timing["related_pin"]), str(when),
                           group.group_name)
                    found[key] = np.array(rows)
    return found


def compare_libraries(before, after):
    """largest change of any table value, as a share of the value before, by cell; each
    table must be in both and of the same shape"""
    old = library_tables(before)
    new = library_tables(after)
    if set(old) != set(new):
        raise SpeedError(f"the libraries hold other tables: {sorted(set(old) ^ set(new))[:3]}")
    cells = {}
    for key, values in old.items():
        if values.shape != new[key].shape:
            raise SpeedError(f"{key}: table of shape {values.shape} before, {new[key].shape} "
                             f"after")
        if np.any(values == 0):
            raise SpeedError(f"{key}: a value of 0 has no relative change")
        change = float(np.max(np.abs(new[key] - values) / np.abs(values)))
        count, worst = cells.get(key[0], (0, 0.0))
        cells[key[0]] = (count + values.size, max(worst, change))
    return {cell: {"values": count, "largest_change": worst}
            for cell, (count, worst) in cells.items()}


def run(paths, build="build", jobs=None, before=None, log=print):
    cases = stage.read_cases(paths)
    folder = spec.writable_folder(Path(build) / "speed")
    log("compiling the kernel in a process of its own")
    figures = {"jobs": jobs or spec.default_jobs(), "files": [str(path) for path in paths],
               "compile_s": compile_seconds(),
               "stage": stage_figures(cases, build, spec.writable_folder(folder / "stage"),
                                      jobs, log),
               "arc": arc_figures(build, spec.writable_folder(folder / "arc"), jobs, log),
               "round": round_figures(build, log)}
    if before is not None:
        names = sorted({key[0] for key in library_tables(before)})
        log(f"the library of {', '.join(names)}, set against {before}")
        path = folder / "irstage_tt.lib"
        started = time.monotonic()
        library.build("tt", names, build, jobs, log, path=path)
        figures["library_s"] = time.monotonic() - started
        figures["library"] = compare_libraries(before, path)
    return figures
