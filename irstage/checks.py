import json
import time
from pathlib import Path

from irstage import currents, library, model, pending, pincap, spec

PENDING = spec.ROOT / "signoff" / "pending"


def checked_model(path, cell_name, corner):
    """the model at path, refused unless this netlist and this code made it"""
    cell_model = library.checked_model(path, cell_name, corner)
    if cell_model.code_hash != model.code_hash():
        raise model.ModelError(f"{path} was characterised by other code (hash "
                               f"{cell_model.code_hash}, now {model.code_hash()}), so "
                               f"{cell_name} must be characterised again")
    return cell_model


def check_cells(corner_name, cell_names, build="build", jobs=None, seed=currents.GATE_SEED,
                log=print):
    """current and pin capacitance checks of each cell's model against ngspice; returns the
    names of the cells that missed a bound"""
    corner = spec.corner(corner_name)
    folder = Path(build) / corner.name
    written = spec.writable_folder(folder / "checks")
    runs = spec.writable_folder(folder / "runs" / "checks")
    missed = []
    for name in cell_names:
        started = time.monotonic()
        cell_model = checked_model(folder / "mcsm" / f"{name}.npz", name, corner)
        netlist = spec.netlist_path(name)
        current = currents.check_cell(cell_model, netlist, runs, jobs, seed)
        for line in currents.log_lines(current):
            log(line)
        capacitance = pincap.check_cell(cell_model, netlist, runs, jobs)
        lines, capacitance_data = pincap.report(capacitance)
        for line in lines:
            if "over the bound" in line or "a miss" in line or line is lines[-1]:
                log(line)
        report = {"cell": name, "corner": corner.name, "seed": seed,
                  "current": currents.as_dict(current), "capacitance": capacitance_data,
                  "seconds": round(time.monotonic() - started, 1)}
        (written / f"{name}.json").write_text(json.dumps(report, indent=1) + "\n")
        if not (current.passed and capacitance.passed):
            missed.append(name)
    return missed


def listed_misses(corner_name, cell_names, path=PENDING):
    """cells whose model stands in the pending list at this corner"""
    found = pending.model_misses(pending.read(path), corner_name)
    return {cell for cell in found if cell in cell_names}
