import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from irstage import index, liberty, logic, model, spec
from irstage.timing import Case, Thresholds, measure_edges, pin_charge

PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
TRIAL_LOAD = 50e-15


def arc_cases(cell_model, output):
    cases = []
    for pin in cell_model.inputs:
        for state, sense in logic.side_states(cell_model.cell, cell_model.inputs, output, pin):
            for rising in (True, False):
                cases.append((Case(pin, state, rising), sense))
    return cases


def largest_load(cell_model, thresholds):
    """load at which the slowest output edge, at the fastest index slew, reaches the slew limit"""
    worst = 0.0
    for output in cell_model.outputs:
        cases = [case for case, _ in arc_cases(cell_model, output)]
        edges, _ = measure_edges(cell_model, output, cases, [index.SLEW_MIN], [TRIAL_LOAD],
                                 thresholds)
        worst = max([worst] + [float(edge.transition.max()) for edge in edges])
    # the output slew grows in proportion to the load well past the trial load
    return 0.9 * TRIAL_LOAD * index.OUTPUT_SLEW_MAX / worst


def pin_capacitance(cell_model, pin):
    """largest settled charge over the swing, in the side states where the pin switches an
    output, so the Miller charge is in and no floating inner node is"""
    states = []
    for output in cell_model.outputs:
        for state, _sense in logic.side_states(cell_model.cell, cell_model.inputs, output, pin):
            if state not in states:
                states.append(state)
    if not states:
        raise ValueError(f"{cell_model.cell}: {pin} switches no output")
    charges = [pin_charge(cell_model, pin, state, cell_model.vdd) for state in states]
    return max(charges) / cell_model.vdd


def cell_view(cell_model, thresholds, area, slews):
    largest = largest_load(cell_model, thresholds)
    loads = index.loads(largest)
    pins = []
    worst_transition = 0.0
    arcs = {}
    for output in cell_model.outputs:
        cases = arc_cases(cell_model, output)
        edges, _ = measure_edges(cell_model, output, [case for case, _ in cases], slews, loads,
                                 thresholds)
        arcs[output] = []
        for (case, sense), edge in zip(cases, edges):
            key = (case.pin, tuple(sorted(case.state.items())))
            kind = "rise" if edge.output_rising else "fall"
            found = next((arc for arc in arcs[output] if arc[0] == key), None)
            if found is None:
                found = (key, liberty.Arc(case.pin, sense, logic.when(case.state),
                                          logic.sdf_cond(case.state), {}))
                arcs[output].append(found)
            found[1].tables[f"cell_{kind}"] = edge.delay
            found[1].tables[f"{kind}_transition"] = edge.transition
            worst_transition = max(worst_transition, float(edge.transition.max()))
    if worst_transition > index.OUTPUT_SLEW_MAX * 1.001:
        raise ValueError(f"{cell_model.cell}: output slew {worst_transition * 1e12:.1f} ps "
                         f"passes the {index.OUTPUT_SLEW_MAX * 1e12:.0f} ps limit")
    for pin in cell_model.inputs:
        capacitance = pin_capacitance(cell_model, pin)
        pins.append(liberty.Pin(pin, "input", capacitance, capacitance, capacitance))
    for output in cell_model.outputs:
        pins.append(liberty.Pin(output, "output", function=logic.function(cell_model.cell, output),
                                arcs=[arc for _, arc in arcs[output]]))
    note = (f"{cell_model.cell} {cell_model.corner}: loads to {largest * 1e15:.1f} fF, "
            f"largest output slew {worst_transition * 1e12:.0f} ps")
    return liberty.CellView(cell_model.cell, area, pins, dict(PG_PINS), loads), note


def _view(arguments):
    path, thresholds, area, slews = arguments
    started = time.monotonic()
    view, note = cell_view(model.load(path), thresholds, area, slews)
    return view, f"{note}, {time.monotonic() - started:.0f} s"


def build(corner_name, cell_names, build_dir="build", jobs=1, log=print):
    corner = spec.corner(corner_name)
    header = liberty.read_header(spec.kit_liberty(corner.name))
    thresholds = Thresholds.from_header(header.thresholds)
    slews = index.slews()
    started = time.monotonic()
    work = []
    for name in cell_names:
        path = Path(build_dir) / corner.name / "mcsm" / f"{name}.npz"
        cell_model = model.load(path)
        if abs(cell_model.vdd - corner.vdd) > 1e-9:
            raise ValueError(f"{name}: model at {cell_model.vdd} V, corner at {corner.vdd} V")
        work.append((path, thresholds, liberty.cell_area(name, spec.kit_lef()), slews))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(_view, work))
    views = []
    for view, note in results:
        log(note)
        views.append(view)
    path = Path(build_dir) / corner.name / f"irstage_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, f"irstage_{corner.name}", header, slews, views[0].loads, views,
                          f"written by irstage from its own MCSM solver runs, corner {corner.name}")
    log(f"{path}: {len(views)} cells in {time.monotonic() - started:.0f} s")
    return path
