import json
import time
import tomllib
from pathlib import Path

import numpy as np

from irstage import cells, characterise, currents, logic, model, pincap, spec, stage, threestate
from irstage.ngspice import (GMIN, Chunk, SpiceError, cell_instance, fill, node, number,
                             run_chunks, template)

# counts whose base step divides the finest refinement step, so that every count refines to
# the same lattice (13 refined to the supply over 132 and cost more points than 17)
COUNTS = (5, 9, 17)
# a count is taken when every error that it gives is within this share of its bound; the rest
# is left to the gate draw and to the sum of several groups at a pin
SHARE = 0.5
UNDECIDED = 1e9           # share written for a figure that could not be made
# a cell's development stage cases, with the cell as driver, must lie within this share of the
# stage bound. They are a sample: at 5 samples nand2_1's reached 0.99 of the bound while its
# Liberty missed by 1.04 at nearby points, so the share leaves room for the points between.
STAGE_SHARE = 0.75
# enable edges of the three-state cells, which no stage case switches: (slew, load) at middle and
# slow slews into the lightest loads, each against ngspice within the same share of the arc bound
ENABLE_POINTS = ((150e-12, 0.6e-15), (500e-12, 0.6e-15), (1230e-12, 0.5e-15))
ENABLE_LEAD = 200e-12
ENABLE_TAIL = 1e-9
STAGE_CASES = tuple(spec.ROOT / "tests" / "cases" / "stages" / name
                    for name in ("tried.toml", "development.toml", "light.toml"))


class SamplesError(ValueError):
    pass


def choose(figures, bound, share=SHARE, stage_share=STAGE_SHARE):
    """smallest count per group whose development errors all lie within share of their
    bounds, and whose cell's development stage cases and enable edges lie within stage_share of
    theirs. figures: count -> {"groups": {group: percent of peak}, "cell": percent of peak,
    "capacitance": worst share of the capacitance bound, "stage": worst share of the stage
    bound, "enable": worst share of the arc bound, 0 for a cell without enable edges}"""
    counts = sorted(figures)
    chosen = {}
    groups = figures[counts[-1]]["groups"]
    for group in groups:
        for count in counts:
            found = figures[count]
            if group not in found["groups"]:
                raise SamplesError(f"no development figure of {group} at {count} samples")
            for key in ("stage", "enable"):
                if key not in found:
                    raise SamplesError(f"no development {key} figure at {count} samples")
            if (found["groups"][group] <= share * bound and found["cell"] <= share * bound
                    and found["capacitance"] <= share and found["stage"] <= stage_share
                    and found["enable"] <= stage_share):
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
    enable_reference = None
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
        if enable_reference is None:
            enable_reference = enable_transistor(
                models, corner, spec.writable_folder(folder / "enable-runs"), jobs)
        enables = enable_shares(models, enable_reference, stage.thresholds_of(corner.name))
        for name in cell_names:
            figures[name][count]["stage"] = shares.get(name, 0.0) if drives else 0.0
            figures[name][count]["enable"] = enables.get(name, 0.0)
            log(f"{name} at {count}: development stage cases up to "
                f"{figures[name][count]['stage']:.2f} of the stage bound, enable edges up to "
                f"{figures[name][count]['enable']:.2f} of the arc bound")
        log(f"{corner.name} at {count} samples: {time.monotonic() - started:.0f} s")
    chosen = {name: choose(found, bound) for name, found in figures.items()}
    (folder / "samples.json").write_text(json.dumps(
        {"corner": corner.name, "counts": list(counts), "share": SHARE, "bound_pct": bound,
         "stage_share": STAGE_SHARE, "enable_points": [list(point) for point in ENABLE_POINTS],
         "stage_cases": [str(path) for path in stage_cases],
         "seed": currents.DEVELOPMENT_SEED, "code_hashes": sorted(code_hashes),
         "figures": figures, "chosen": chosen}, indent=1) + "\n")
    return figures, chosen


def enable_members(cell_model):
    """(output, case, slew, load) of every enable edge of a cell at the study's points"""
    found = []
    for output in cell_model.outputs:
        if not logic.three_state(cell_model.cell, output):
            continue
        for case, _, kind in threestate.arc_cases(cell_model, output):
            if kind == threestate.ENABLE:
                found += [(output, case, slew, load) for slew, load in ENABLE_POINTS]
    return found


def enable_chunk(cell, corner, output, case, slew, load, thresholds, name):
    """the enable pin's edge over a straight ramp into a capacitor, the output starting at the
    rail opposite its driven level, measured by ngspice"""
    vdd = corner.vdd
    level = threestate.driven_level(cell.name, output, case)
    output_rising = level == 1
    ramp = thresholds.ramp_time(slew, case.input_rising)
    threshold = vdd / 100 * (thresholds.input_rise if case.input_rising
                             else thresholds.input_fall)
    middle, lower, upper = ((thresholds.output_rise, thresholds.slew_lower_rise,
                             thresholds.slew_upper_rise) if output_rising
                            else (thresholds.output_fall, thresholds.slew_lower_fall,
                                  thresholds.slew_upper_fall))
    first, last = (0.0, vdd) if case.input_rising else (vdd, 0.0)
    pins, sources = cell_instance(cell, vdd)
    for pin in cell.inputs:
        if pin == case.pin:
            sources.append(f"v_{pin.lower()} {node(pin)} 0 pwl(0 {number(first)} "
                           f"{number(ENABLE_LEAD)} {number(first)} "
                           f"{number(ENABLE_LEAD + ramp)} {number(last)})")
        else:
            sources.append(f"v_{pin.lower()} {node(pin)} 0 {number(vdd * case.state[pin])}")
    deck = fill(template("enable.sp"), cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), netlist=Path(cell.path).resolve(), pins=pins,
                sources="\n".join(sources), output=node(output), load=number(load),
                start=number(vdd * (1 - level)), stop=number(ENABLE_LEAD + ramp + ENABLE_TAIL),
                before=number(0.75 * ENABLE_LEAD), pin=node(case.pin),
                threshold=number(threshold), pin_sense="rise" if case.input_rising else "fall",
                middle=number(middle / 100 * vdd), lower=number(lower / 100 * vdd),
                upper=number(upper / 100 * vdd), sense="rise" if output_rising else "fall",
                derate=number(thresholds.derate))
    return Chunk(name, deck, {"enable.txt": (None, 4)})


def enable_result(table, start, where):
    """delay and transition of an enable deck; wrdata repeats the scalars along the time scale,
    every row must agree, and the output must have sat at its start rail before the edge"""
    try:
        table = np.asarray(table, dtype=float)
    except ValueError:
        raise SpiceError(f"{where}: enable.txt rows of unequal length") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != 4:
        raise SpiceError(f"{where}: enable.txt of shape {table.shape}, expected rows of four")
    if not np.all(np.isfinite(table)) or not (table[:, 1:] == table[0, 1:]).all():
        raise SpiceError(f"{where}: enable.txt holds a non-finite value or rows that disagree")
    delay, transition, level = table[0, 1:]
    if abs(level - start) > 1e-3:
        raise SpiceError(f"{where}: the output sat at {level:.4f} V before the edge, not at "
                         f"{start:.4f} V")
    if transition <= 0:
        raise SpiceError(f"{where}: transition {transition:g} s is not positive")
    return float(delay), float(transition)


def enable_transistor(models, corner, runs, jobs):
    """ngspice's delay and transition of each cell's enable members, by cell"""
    thresholds = stage.thresholds_of(corner.name)
    chunks = []
    starts = {}
    for cell_model in models:
        cell = cells.read_cell(spec.netlist_path(cell_model.cell), cell_model.cell)
        for number_, (output, case, slew, load) in enumerate(enable_members(cell_model)):
            name = f"{cell.name}.enable{number_}"
            chunks.append(enable_chunk(cell, corner, output, case, slew, load, thresholds, name))
            level = threestate.driven_level(cell.name, output, case)
            starts[name] = (cell.name, corner.vdd * (1 - level))
    found = run_chunks(chunks, runs, jobs) if chunks else {}
    reference = {}
    for name, (cell_name, start) in starts.items():
        reference.setdefault(cell_name, []).append(
            enable_result(found[name]["enable.txt"], start, runs / name))
    return reference


def enable_shares(models, reference, thresholds):
    """worst share of the arc bound over each cell's enable members, solver against ngspice"""
    percent, floor = spec.arc_limits()
    found = {}
    for cell_model in models:
        members = enable_members(cell_model)
        if not members:
            continue
        simulated = reference.get(cell_model.cell)
        if simulated is None or len(simulated) != len(members):
            raise SamplesError(f"{cell_model.cell}: no ngspice figure for each enable member")
        worst = 0.0
        for output in dict.fromkeys(output for output, _, _, _ in members):
            picked = [k for k, member in enumerate(members) if member[0] == output]
            delay, transition, _ = threestate.measure(
                cell_model, output, [members[k][1:] for k in picked], thresholds)
            for k, own_delay, own_transition in zip(picked, delay, transition):
                for own, other in zip((own_delay, own_transition), simulated[k]):
                    worst = max(worst, abs(own - other) / max(percent / 100 * abs(other), floor))
        found[cell_model.cell] = worst
    return found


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
             "# from the development draw of the current check, the capacitance check, the",
             "# development stage cases and the enable edges"]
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
