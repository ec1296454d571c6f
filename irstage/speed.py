import re
import time
import tracemalloc
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from irstage import cells, index, library, liberty, reference, spec, stage
from irstage.ngspice import run_chunks
from irstage.timing import measure_members

# ngspice's own transient time, summed over the transients of its process
TRANSIENT_TIME = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.MULTILINE)
ARC_CELL = "sky130_fd_sc_hd__nand2_1"
ARC_CHUNKS = 6
GOALS = {"batched": 100.0, "single": 1.0, "member_ms": 7.0}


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
    """nand2_1's first arc case over the index of the written library: solved as one batch,
    member by member, and in ngspice; then the first index round of all its cases in batches
    of the Liberty's largest size, with the peak memory of one such batch"""
    corner = spec.corner("tt")
    path = Path(build) / corner.name / f"irstage_{corner.name}.lib"
    slews, loads = written_index(path, ARC_CELL)
    cell_model = library.checked_model(Path(build) / corner.name / "mcsm" / f"{ARC_CELL}.npz",
                                       ARC_CELL, corner)
    header = liberty.read_header(spec.kit_liberty(corner.name))
    thresholds = library.Thresholds.from_header(header.thresholds)
    output = cell_model.outputs[0]
    cases = [case for case, _ in library.arc_cases(cell_model, output)]
    case = cases[0]
    members = [(case, slew, load) for slew in slews for load in loads]
    measure_members(cell_model, output, members[:1], thresholds)

    log(f"solver: {case.pin} of {ARC_CELL} over {len(members)} index points")
    (delay, transition, _, _), batched_seconds = core_seconds(
        lambda: measure_members(cell_model, output, members, thresholds))
    alone = []
    _, single_seconds = core_seconds(
        lambda: alone.extend(measure_members(cell_model, output, [member], thresholds)[:2]
                             for member in members))
    alone_delay = np.array([float(found[0][0]) for found in alone])
    agree = float(np.max(np.abs(alone_delay - delay)))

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

    grid = library.Index(cell_model, output, cases, thresholds)
    base = library.index_loads(cell_model, library.largest_load(cell_model, thresholds))
    first_round = grid.wanted(index.slews(), base)
    log(f"solver: the first index round of {ARC_CELL}, {len(first_round)} members in batches "
        f"of at most {library.LARGEST_BATCH}")
    _, round_seconds = core_seconds(lambda: grid.solve(first_round))
    largest = first_round[:library.LARGEST_BATCH]
    tracemalloc.start()
    measure_members(cell_model, output, [(cases[number], slew, load)
                                         for number, slew, load in largest], thresholds)
    _, peak = tracemalloc.get_traced_memory()
    tracemalloc.stop()
    return {"cell": ARC_CELL, "pin": case.pin, "rising": case.input_rising,
            "members": len(members), "slews": len(slews), "loads": len(loads),
            "solver_batched_s": batched_seconds, "solver_single_s": single_seconds,
            "single_against_batched_s": agree, "ngspice_s": sum(walls.values()),
            "ngspice_transient_s": sum(transient.values()), "chunks": len(chunks),
            "round_members": len(first_round), "round_s": round_seconds,
            "largest_batch": len(largest), "peak_bytes": peak}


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
        change = float(np.max(np.abs(new[key] - values) / np.abs(values)))
        count, worst = cells.get(key[0], (0, 0.0))
        cells[key[0]] = (count + values.size, max(worst, change))
    return {cell: {"values": count, "largest_change": worst}
            for cell, (count, worst) in cells.items()}


def run(paths, build="build", jobs=None, before=None, log=print):
    cases = stage.read_cases(paths)
    folder = spec.writable_folder(Path(build) / "speed")
    figures = {"jobs": jobs or spec.default_jobs(), "files": [str(path) for path in paths],
               "stage": stage_figures(cases, build, spec.writable_folder(folder / "stage"),
                                      jobs, log),
               "arc": arc_figures(build, spec.writable_folder(folder / "arc"), jobs, log)}
    if before is not None:
        figures["library"] = compare_libraries(before, Path(build) / "tt" / "irstage_tt.lib")
    return figures
