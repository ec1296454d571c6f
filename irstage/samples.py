import json
import time
import tomllib
from pathlib import Path

from irstage import characterise, currents, model, pincap, spec, stage

# counts whose base step divides the finest refinement step, so that every count refines to
# the same lattice (13 refined to the supply over 132 and cost more points than 17)
COUNTS = (5, 9, 17)
# a count is taken when every error that it gives is within this share of its bound; the rest
# is left to the gate draw and to the sum of several groups at a pin
SHARE = 0.5
UNDECIDED = 1e9           # share written for a figure that could not be made
# a cell's development stage cases, with the cell as driver, must lie within the stage bound
# itself; the coarse charge grid of 5 samples put einvp_1's slow edges into light loads past it
# while its current and capacitance figures passed
STAGE_SHARE = 1.0
STAGE_CASES = tuple(spec.ROOT / "tests" / "cases" / "stages" / name
                    for name in ("tried.toml", "development.toml"))


class SamplesError(ValueError):
    pass


def choose(figures, bound, share=SHARE, stage_share=STAGE_SHARE):
    """smallest count per group whose development errors all lie within share of their
    bounds, and whose cell's development stage cases lie within stage_share of theirs.
    figures: count -> {"groups": {group: percent of peak}, "cell": percent of peak,
    "capacitance": worst share of the capacitance bound, "stage": worst share of the stage
    bound}"""
    counts = sorted(figures)
    chosen = {}
    groups = figures[counts[-1]]["groups"]
    for group in groups:
        for count in counts:
            found = figures[count]
            if group not in found["groups"]:
                raise SamplesError(f"no development figure of {group} at {count} samples")
            if "stage" not in found:
                raise SamplesError(f"no development stage figure at {count} samples")
            if (found["groups"][group] <= share * bound and found["cell"] <= share * bound
                    and found["capacitance"] <= share and found["stage"] <= stage_share):
                chosen[group] = count
                break
        else:
            raise SamplesError(f"{group}: no count of {', '.join(map(str, counts))} keeps its "
                               f"errors within {share:g} of their bounds")
    return chosen


def study_models(cell_names, corner, place, count, jobs, reuse, log):
    """the cells characterised with every group at count; with reuse, a model already in
    place from the same netlist is taken whatever code made it"""
    found = {}
    for name in cell_names:
        path = place / corner.name / "mcsm" / f"{name}.npz"
        if reuse and path.is_file():
            candidate = model.load(path)
            if (candidate.netlist_hash == model.netlist_hash(spec.netlist_path(name))
                    and set(candidate.samples["inside"].values()) == {count}):
                found[name] = candidate
    missing = [name for name in cell_names if name not in found]
    if missing:
        for made in characterise.characterise_cells(missing, corner.name, place, jobs,
                                                    inside=count, log=log):
            found[made.cell] = made
    return [found[name] for name in cell_names]


def stage_shares(cases, solved, reference):
    """worst share of the stage bound over each driver cell's cases"""
    percent = spec.limit("stage", "transistor_pct")
    floor = spec.limit("stage", "transistor_ps") * 1e-12
    found = {}
    for case in cases:
        verdict = stage.judge(case, solved[case.name], reference[case.name], percent, floor)
        found[case.driver] = max(found.get(case.driver, 0.0), float(verdict.worst[-1]))
    return found


def study(cell_names, corner_name, build="build", jobs=None, counts=COUNTS, reuse=False,
          log=print, stage_cases=STAGE_CASES):
    """every cell characterised at each count, with every group at that count, and checked on
    the development draw; returns the figures and the chosen counts"""
    corner = spec.corner(corner_name)
    bound = spec.limit("characterisation", "current_unseen_pct_of_peak")
    folder = Path(build) / corner.name / "study"
    figures = {name: {} for name in cell_names}
    code_hashes = set()
    cases = stage.read_cases(stage_cases)
    reference = None
    for count in counts:
        started = time.monotonic()
        place = folder / f"inside{count}"
        models = study_models(cell_names, corner, place, count, jobs, reuse, log)
        runs = spec.writable_folder(place / corner.name / "runs" / "checks")
        for cell_model in models:
            code_hashes.add(cell_model.code_hash)
            netlist = spec.netlist_path(cell_model.cell)
            current = currents.check_cell(cell_model, netlist, runs, jobs,
                                          seed=currents.DEVELOPMENT_SEED)
            capacitance = pincap.check_cell(cell_model, netlist, runs, jobs)
            figures[cell_model.cell][count] = {
                "groups": {group.name: group_worst(group) for group in current.groups},
                "bands": {group.name: group_worst(group) for group in current.group_bands},
                "cell": group_worst(current.points),
                "band": group_worst(current.band),
                "capacitance": capacitance_share(capacitance),
                "dc_points": cell_model.samples["dc_points"],
                "charge_lines": cell_model.samples["charge_lines"],
                "ngspice_seconds": cell_model.samples["ngspice_seconds"]}
            log(f"{cell_model.cell} at {count}: cell {figures[cell_model.cell][count]['cell']:.3f}%"
                f", groups up to {max(figures[cell_model.cell][count]['groups'].values()):.3f}%"
                f" of peak, capacitance {capacitance.worst.share:.2f} of its bound")
        drives = [case for case in cases
                  if {case.driver, *(receiver.cell for receiver in case.receivers)} <= set(cell_names)]
        if drives:
            if reference is None:
                reference = stage.transistor(drives, spec.writable_folder(folder / "stage-runs"),
                                             jobs)
            solved, _ = stage.solve_cases(drives, place, jobs, checked=False)
            shares = stage_shares(drives, solved, reference)
        for name in cell_names:
            figures[name][count]["stage"] = shares.get(name, 0.0) if drives else 0.0
            log(f"{name} at {count}: development stage cases up to "
                f"{figures[name][count]['stage']:.2f} of the stage bound")
        log(f"{corner.name} at {count} samples: {time.monotonic() - started:.0f} s")
    chosen = {name: choose(found, bound) for name, found in figures.items()}
    (folder / "samples.json").write_text(json.dumps(
        {"corner": corner.name, "counts": list(counts), "share": SHARE, "bound_pct": bound,
         "stage_share": STAGE_SHARE, "stage_cases": [str(path) for path in stage_cases],
         "seed": currents.DEVELOPMENT_SEED, "code_hashes": sorted(code_hashes),
         "figures": figures, "chosen": chosen}, indent=1) + "\n")
    return figures, chosen


def read_all(path=characterise.COUNTS_PATH):
    """every corner's counts from the file, or none where the file is missing"""
    path = Path(path)
    if not path.is_file():
        return {}
    found = {}
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    for corner_name, cells in data.items():
        for cell_name in cells:
            found.setdefault(corner_name, {})[cell_name] = characterise.sample_counts(
                corner_name, cell_name, path)
    return found


def write(chosen_by_corner, path=characterise.COUNTS_PATH, note=""):
    lines = ["# inside-the-rails sample count of each device group, written by irstage study",
             "# from the development draw of the current check, the capacitance check and the",
             "# development stage cases"]
    if note:
        lines.append(f"# {note}")
    for corner_name, cells in chosen_by_corner.items():
        for cell_name, groups in cells.items():
            lines += ["", f"[{corner_name}.{cell_name}]"]
            lines += [f'"{group}" = {count}' for group, count in groups.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def group_worst(comparison):
    """largest error of a comparison in percent of peak; an unsettled point counts as no pass"""
    worst = currents.worst_error(comparison)
    if worst is None or comparison.misses:
        return float("inf")
    return float(worst.percent)


def capacitance_share(check):
    """worst case of a capacitance check as a share of its bound; a case without a model
    figure or still settling in ngspice is no pass, written as a large share so that the JSON
    stays plain numbers"""
    if all(result.reason is None and result.settled for result in check.results):
        return float(check.worst.share)
    return UNDECIDED
