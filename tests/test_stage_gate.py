import copy
import re
import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

from irstage import cells, index, pending, report, spec, stage, stagedraw

STAGES = Path(__file__).resolve().parent / "cases" / "stages"
GATE = STAGES / "gate.toml"
DRAWN_BEFORE = [STAGES / "development.toml", STAGES / "tried.toml"]
DEVELOPED = DRAWN_BEFORE + [STAGES / "light.toml"]
LIGHT_GATE = STAGES / "gate-light.toml"
UNIT = STAGES / "unit" / "two_cases.toml"
INV = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
A22OI = "sky130_fd_sc_hd__a22oi_1"
EINVP = "sky130_fd_sc_hd__einvp_1"
PICO = 1e-12
FEMTO = 1e-15
LIMITS = (spec.limit("stage", "transistor_pct"), spec.limit("stage", "transistor_ps") * PICO)


def made(name, driver=NAND2, receivers=(), corner="tt"):
    """a one-input case in memory, with receivers as (cell, pin)"""
    entries = (stage.Input("A", True, 50 * PICO, 0.0),)
    side = (("B", 1),) if driver == NAND2 else ()
    listed = tuple(stage.Receiver(cell, pin, (), 2 * FEMTO) for cell, pin in receivers)
    return stage.StageCase(name, "memory", corner, driver, "Y", entries, side,
                           stage.Net("none"), 1 * FEMTO, listed)


def timing_at(share, reference=300 * PICO):
    """a solved timing whose near delay is off by share of the bound at a 300 ps reference"""
    bound = stage.allowed(reference, *LIMITS)
    return stage.Timing(reference + share * bound, reference, reference, reference)


def verdict(name, share):
    reference = stage.Timing(300 * PICO, 300 * PICO, 300 * PICO, 300 * PICO)
    return stage.judge(made(name), timing_at(share), reference, *LIMITS)


# the bound and the listed misses

def edge_of_bound():
    """at a 2 ps reference the floor sets the bound, and 4 ps is exactly one bound away"""
    reference = stage.Timing(*[2 * PICO] * 4)
    at = stage.judge(made("at"), stage.Timing(4 * PICO, 2 * PICO, 2 * PICO, 2 * PICO),
                     reference, *LIMITS)
    past = stage.judge(made("past"), stage.Timing(2 * PICO + 2 * PICO * (1 + 1e-9), 2 * PICO,
                                                  2 * PICO, 2 * PICO), reference, *LIMITS)
    return at, past


def test_share_of_exactly_one_passes_and_a_hair_above_misses():
    at, past = edge_of_bound()
    assert at.worst[-1] == 1.0 and at.passed
    assert 1.0 < past.worst[-1] < 1.0 + 1e-6 and not past.passed
    assert stage.decide([at, past], {}) == (["past"], [])


@pytest.mark.parametrize("order", [1, -1])
def test_decide_sorts_misses_and_listed_cases(order):
    verdicts = [verdict("miss", 1.6), verdict("listed_miss", 2.0), verdict("listed_pass", 0.4),
                verdict("pass", 0.8)][::order]
    assert [found.passed for found in verdicts] == [False, False, True, True][::order]
    listed = {"listed_miss": "delay near 30 ps over", "listed_pass": "delay far 3.1 ps over"}
    unlisted, stale = stage.decide(verdicts, listed)
    assert unlisted == ["miss"]
    assert stale == ["listed_pass"]


def test_decide_with_the_edge_of_the_bound_listed():
    at, past = edge_of_bound()
    assert stage.decide([at, past], {"at": "1.0 of the bound", "past": "1.0 of the bound"}) == (
        [], ["at"])


# the worst of a set

@pytest.mark.parametrize("shares", [(0.3, 0.8), (0.8, 0.3)])
def test_worst_row_in_either_order(shares):
    rows = [("first", 1.0, 1.0, 0.0, shares[0]), ("second", 1.0, 1.0, 0.0, shares[1])]
    expected = "first" if shares[0] > shares[1] else "second"
    assert stage.worst(rows)[0] == expected
    assert stage.worst(rows[::-1])[0] == expected


def gate_run(monkeypatch, tmp_path, shares, pending_text=""):
    """stage.run as the gate on the two unit cases, the solver and ngspice replaced by timings
    whose worst shares are given in case order; returns the status, the log and the case
    names"""
    names = [case.name for case in stage.read_cases([UNIT])]
    reference = stage.Timing(*[300 * PICO] * 4)

    def solve_cases(cases, build, jobs=None, size=None, log=None, checked=True):
        return ({case.name: timing_at(shares[names.index(case.name)]) for case in cases},
                [([case.name for case in cases], 0.5)])

    def transistor(cases, run_dir, jobs=None, size=None, seconds=None, log=None):
        seconds["stage000"] = ([case.name for case in cases], 4.0)
        return {case.name: reference for case in cases}

    monkeypatch.setattr(stage, "solve_cases", solve_cases)
    monkeypatch.setattr(stage, "transistor", transistor)
    rows = tmp_path / "pending"
    rows.write_text(pending_text)
    lines = []
    status = stage.run([UNIT], build=tmp_path / "build", jobs=1, gate=True, pending_path=rows,
                       log=lines.append)
    return status, lines, names


@pytest.mark.parametrize("shares", [(0.4, 0.9), (0.9, 0.4)])
def test_run_logs_the_worst_case_in_either_order(monkeypatch, tmp_path, shares):
    status, lines, names = gate_run(monkeypatch, tmp_path, shares)
    worst = [line for line in lines if line.startswith("worst: ")]
    assert len(worst) == 1
    assert worst[0].startswith(f"worst: {names[shares.index(0.9)]}: worst delay near")
    assert status == 0
    assert "2 of 2 cases within the bound" in lines[-1]


def test_run_keeps_the_first_of_equal_worst_cases(monkeypatch, tmp_path):
    _, lines, names = gate_run(monkeypatch, tmp_path, (0.7, 0.7))
    assert [line for line in lines if line.startswith("worst: ")][0].startswith(
        f"worst: {names[0]}:")


def test_run_fails_an_unlisted_miss_and_a_stale_row(monkeypatch, tmp_path):
    status, lines, names = gate_run(monkeypatch, tmp_path, (1.2, 0.5),
                                    "stage:gate:unit_a22oi_ladder  delay near 17 ps over\n")
    assert names == ["unit_nand2_pi", "unit_a22oi_ladder"]
    assert status == 1
    assert "stage gate: unit_nand2_pi over the bound" in lines
    assert any(line.startswith("stage gate: unit_a22oi_ladder within the bound")
               for line in lines)


def test_run_leaves_out_a_case_whose_model_is_listed(monkeypatch, tmp_path):
    status, lines, names = gate_run(
        monkeypatch, tmp_path, (1.5, 0.3),
        f"irstage:model:{INV}/tt  delay 6.1% over the bound\n")
    assert status == 0
    assert f"unit_nand2_pi: left out, the model of {INV} stands in signoff/pending" in lines
    assert "1 stage case" in lines
    assert lines[-1].startswith("1 of 1 cases within the bound")


def test_run_with_every_case_left_out_fails(monkeypatch, tmp_path):
    with pytest.raises(stage.StageError, match="no case left to run"):
        gate_run(monkeypatch, tmp_path, (0.2, 0.3),
                 f"irstage:model:{A22OI}/tt  current 3.4% of peak over the bound\n")


# cases left out by a listed model

def test_left_out_names_the_driver_or_the_receiver():
    cases = [made("plain"), made("driven", driver=INV),
             made("received", receivers=[(NAND2, "B"), (INV, "A")]),
             made("elsewhere", receivers=[(A22OI, "B2")])]
    rows = [(f"irstage:model:{INV}/tt", "delay 6.1% over the bound"),
            (f"irstage:model:{A22OI}/ss", "current 2.5% of peak over the bound"),
            ("plan:stage:playback", "not built yet")]
    assert stage.left_out(cases, rows) == {"driven": INV, "received": INV}


def test_left_out_at_the_case_corner():
    rows = [(f"irstage:model:{INV}/ss", "delay 6.1% over the bound")]
    assert stage.left_out([made("typical", driver=INV)], rows) == {}
    assert stage.left_out([made("slow", driver=INV, corner="ss")], rows) == {"slow": INV}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_left_out_refuses_a_model_row_without_a_figure(corner):
    rows = [(f"irstage:model:{INV}/{corner}", "over the bound")]
    with pytest.raises(pending.PendingError, match=f"irstage:model:{INV}/{corner}"):
        stage.left_out([made("plain")], rows)


def test_left_out_reads_rows_as_pending_reads_them(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"irstage:model:{NAND2}/tt   delay far 4.4 ps over, 1.3 of the bound\n")
    rows = pending.read(path)
    assert rows == [(f"irstage:model:{NAND2}/tt", "delay far 4.4 ps over, 1.3 of the bound")]
    assert stage.left_out([made("plain"), made("other", driver=INV)], rows) == {"plain": NAND2}


# the committed gate set

@pytest.fixture(scope="module")
def gate():
    return stage.read_cases([GATE])


@pytest.fixture(scope="module")
def developed():
    return stage.read_cases(DEVELOPED)


def gate_parts():
    """each gate file with the development cases that its draw kept clear of; the first two
    were drawn before light.toml existed"""
    return [([GATE, GATE.with_name("gate-more.toml")], DRAWN_BEFORE), ([LIGHT_GATE], DEVELOPED)]


def edge(entry):
    return "rise" if entry.rising else "fall"


def test_gate_has_forty_cases_and_every_cell_drives(gate):
    assert len(gate) >= 40
    names = spec.cell_names()
    assert len(names) == 6
    assert {case.driver for case in gate} == set(names)
    assert {receiver.cell for case in gate for receiver in case.receivers} == set(names)
    assert {case.net.kind for case in gate} == {"none", "pi", "ladder"}


def test_gate_switches_every_pin_on_both_edges(gate):
    switched = defaultdict(set)
    for case in gate:
        for entry in case.inputs:
            switched[case.driver].add((entry.pin, edge(entry)))
    for cell in spec.cell_names():
        inputs = cells.read_cell(spec.netlist_path(cell), cell).inputs
        pins = [pin for pin in inputs if not (cell == EINVP and pin == "TE")]
        assert pins
        for pin in pins:
            for direction in ("rise", "fall"):
                assert (pin, direction) in switched[cell], f"{cell} {pin} {direction}"


def test_gate_pairs_at_several_offsets(gate):
    offsets = defaultdict(list)
    for case in gate:
        assert all(-60 * PICO <= entry.offset <= 60 * PICO for entry in case.inputs)
        if len(case.inputs) > 1:
            assert len(case.inputs) == 2
            pair = tuple((entry.pin, edge(entry)) for entry in case.inputs)
            offsets[(case.driver, pair)].append(case.inputs[1].offset)
    expected = {(cell, pair) for cell, found in stagedraw.PAIRS.items()
                for pair, _, _ in found}
    assert {(NAND2, (("A", "rise"), ("B", "rise"))),
            (NAND2, (("A", "fall"), ("B", "fall")))} <= expected
    assert len([cell for cell, _ in expected if cell == A22OI]) == 4
    assert set(offsets) == expected
    for key, found in offsets.items():
        assert len(set(found)) >= 3, key
        assert max(abs(value) for value in found) > 20 * PICO, key


def test_gate_corner_cases_inside_the_outer_slew_cells(gate):
    slews = index.slews()
    lowest, highest = (slews[0], slews[1]), (slews[-2], slews[-1])
    for cell in spec.cell_names():
        corners = [case for case in gate if case.driver == cell and case.net.kind == "none"
                   and not case.receivers]
        assert len(corners) >= 4, cell
        cells_met = set()
        for case in corners:
            for entry in case.inputs:
                assert all(abs(entry.slew / point - 1) > stagedraw.MARGIN for point in slews)
                if lowest[0] < entry.slew < lowest[1]:
                    cells_met.add("lowest")
                elif highest[0] < entry.slew < highest[1]:
                    cells_met.add("highest")
                else:
                    pytest.fail(f"{case.name}: slew {entry.slew:g} s is in no outer cell")
        assert cells_met == {"lowest", "highest"}, cell


@pytest.mark.ngspice
def load_grids(library_path):
    """each cell's load index from the written library's largest load"""
    from liberty.parser import parse_liberty

    written = parse_liberty(library_path.read_text())
    grids = {}
    for cell in spec.cell_names():
        group = next(group for group in written.get_groups("cell") if group.args[0] == cell)
        largest = max(float(pin["max_capacitance"]) for pin in group.get_groups("pin")
                      if "max_capacitance" in pin) * 1e-12
        grids[cell] = index.loads(largest)
    return grids


def assert_every_pin_and_pair_on_both_edges(cases):
    """no net and no receivers, every input but einvp_1's TE on both edges, and every pair of
    nand2_1 and a22oi_1 on both edges"""
    switched = defaultdict(set)
    for case in cases:
        assert not case.receivers and case.net.kind == "none", case.name
        switched[case.driver].add(tuple((entry.pin, edge(entry)) for entry in case.inputs))
    for cell in spec.cell_names():
        inputs = cells.read_cell(spec.netlist_path(cell), cell).inputs
        for pin in (pin for pin in inputs if not (cell == EINVP and pin == "TE")):
            assert {((pin, "rise"),), ((pin, "fall"),)} <= switched[cell], (cell, pin)
    for cell, pairs in stagedraw.MORE_PAIRS.items():
        for first, second in pairs:
            for rising in ("rise", "fall"):
                assert ((first, rising), (second, rising)) in switched[cell], (cell, first, second)


def test_gate_corner_cases_inside_the_outer_load_cells(tt_library):
    """each cell's corner cases, in both gate files, lie inside the lightest and the heaviest
    cell of the index that the written library's largest load gives"""
    grids = load_grids(tt_library)
    corners = [case for case in stage.read_cases([GATE, GATE.with_name("gate-more.toml")])
               if case.net.kind == "none" and not case.receivers]
    for cell in spec.cell_names():
        loads = grids[cell]
        met = set()
        for case in (case for case in corners if case.driver == cell):
            if loads[0] < case.load < loads[1]:
                met.add("lightest")
            elif loads[-2] < case.load < loads[-1]:
                met.add("heaviest")
            else:
                pytest.fail(f"{case.name}: load {case.load:g} F is in no outer cell of {cell}")
        assert met == {"lightest", "heaviest"}, cell


def test_light_cases_switch_every_pin_on_both_edges_and_every_pair():
    assert_every_pin_and_pair_on_both_edges(stage.read_cases([STAGES / "light.toml"]))


@pytest.mark.parametrize("name, first, inside", [
    ("light.toml", len(stagedraw.LIGHT_REPORTED), False), ("gate-light.toml", 0, True)])
def test_light_cases_lie_in_the_lightest_load_cell(tt_library, name, first, inside):
    """every case of the light-load development file drawn by its rule, after the reported
    misses, at or inside the lightest cell of its driver's index, and every case of the gate's
    light-load part strictly inside it"""
    grids = load_grids(tt_library)
    cases = stage.read_cases([STAGES / name])[first:]
    for cell in spec.cell_names():
        loads = grids[cell]
        drives = [case for case in cases if case.driver == cell]
        assert drives
        for case in drives:
            lowest = loads[0] < case.load if inside else loads[0] * (1 - 1e-9) <= case.load
            assert lowest and case.load < loads[1], (case.name, case.load)


def test_light_cases_are_their_draw_as_written():
    text = (STAGES / "light.toml").read_text()
    first = text.splitlines()[0]
    found = re.match(r"# written by `python -m irstage\.stagedraw --light --seed (\d+) "
                     r"--prefix light`", first)
    assert found, first
    drawn = stagedraw.light(int(found.group(1)))
    assert text == "\n\n".join([first] + [stagedraw.case_text(case) for case in drawn]) + "\n"


@pytest.mark.parametrize("part", range(2))
def test_gate_slews_clear_of_the_index_and_the_development_cases(part):
    files, avoided = gate_parts()[part]
    slews = index.slews()
    avoid = (stagedraw.with_midpoints(slews) + stagedraw.developed(slews)
             + list(stagedraw.DEVELOPED_SLEWS)
             + [entry.slew for case in stage.read_cases(avoided) for entry in case.inputs])
    assert len(avoid) > 2 * len(slews)
    for case in stage.read_cases(files):
        for entry in case.inputs:
            near = [point for point in avoid if abs(entry.slew / point - 1) <= stagedraw.MARGIN]
            assert not near, f"{case.name} {entry.pin}: {entry.slew:g} s near {near[0]:g} s"


@pytest.mark.parametrize("part", range(2))
def test_gate_offsets_clear_of_the_development_cases(part):
    files, avoided = gate_parts()[part]
    used = [entry.offset for case in stage.read_cases(avoided) for entry in case.inputs[1:]]
    assert any(offset != 0 for offset in used)
    seconds = [case for case in stage.read_cases(files) if len(case.inputs) > 1]
    assert seconds
    for case in seconds:
        offset = case.inputs[1].offset
        near = [other for other in used
                if abs(offset - other) <= stagedraw.DEVELOPED_OFFSET_PS * PICO]
        assert not near, f"{case.name}: {offset / PICO:g} ps near {near[0] / PICO:g} ps"


def test_light_gate_switches_every_pin_and_pair_on_both_edges_at_middle_slews():
    cases = stage.read_cases([LIGHT_GATE])
    assert_every_pin_and_pair_on_both_edges(cases)
    for case in cases:
        for entry in case.inputs:
            assert stagedraw.LIGHT_GATE_SLEWS[0] <= entry.slew <= stagedraw.LIGHT_GATE_SLEWS[1]


def test_light_gate_named_by_its_draw():
    first = LIGHT_GATE.read_text().splitlines()[0]
    found = re.match(r"# written by `python -m irstage\.stagedraw --light-gate --seed (\d+) ",
                     first)
    assert found, first
    assert int(found.group(1)) == stagedraw.LIGHT_GATE_SEED
    names = [case.name for case in stage.read_cases([GATE, GATE.with_name("gate-more.toml"),
                                                     LIGHT_GATE])]
    assert len(set(names)) == len(names)


def test_gate_names_once_and_the_draw_named(gate):
    with open(GATE, "rb") as handle:
        tables = tomllib.load(handle)["case"]
    names = [case.name for case in gate]
    assert names == [table["name"] for table in tables]
    assert len(set(names)) == len(names)
    stage.read_cases([GATE] + DEVELOPED)

    first = GATE.read_text().splitlines()[0]
    found = re.match(r"# written by `python -m irstage\.stagedraw [^`]*--seed (\d+)[ `]", first)
    assert found, first
    assert int(found.group(1)) == stagedraw.GATE_SEED


# the report

def case_row(name, driver, net, share, pair=None):
    return {"name": name, "corner": "tt", "driver": driver, "describe": f"{name} stage",
           "net": net, "pair": pair, "offset_ps": None,
           "solver": [30.0 + share, 20.0, 35.0, 24.0], "transistor": [30.0, 20.0, 35.0, 24.0],
           "worst": {"figure": "delay near", "error_ps": round(share * 2.0, 4), "share": share},
           "shares": [share, 0.1, 0.1, 0.1], "passed": share <= 1.0, "alone_agrees": True,
           "solver batched": 0.01, "solver alone": 0.05, "ngspice chunked": 1.2,
           "ngspice alone": 2.9}


def results_of(shares):
    """two one-input cases and a two-input case, as stage.benchmark returns them"""
    single_nand2 = case_row("single_nand2", NAND2, "none", shares[0])
    single_inv = case_row("single_inv", INV, "ladder", shares[1])
    pair = case_row("pair_nand2", NAND2, "ladder", shares[2], pair=["A", "B"])
    pair.update({"offset_ps": -23.5, "controlling": "A",
                 "solver": [42.0, 20.0, 48.0, 24.0], "transistor": [41.37, 20.0, 47.0, 24.0],
                 "zero_offset_ps": [35.12, 19.0, 41.0, 23.0]})
    pair["worst"]["figure"] = "delay far"
    return {"cases": [single_nand2, single_inv, pair], "jobs": 2, "percent": LIMITS[0],
            "near_index": [], "files": ["tests/cases/stages/unit/two_cases.toml"], "floor_ps": LIMITS[1] / PICO,
            "walls": {"solver batched": 0.6, "solver alone": 2.4, "ngspice chunked": 31.5,
                      "ngspice alone": 88.2}}


def section(text, heading):
    """rows of the first table under a heading, as lists of cells"""
    lines = text.splitlines()
    start = lines.index(heading)
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
    assert rows, heading
    return rows[2:]


def ps(text):
    assert text.endswith(" ps"), text
    return float(text.removesuffix(" ps"))


def test_report_names_the_run_and_every_case():
    results = results_of((0.3, 0.6, 0.9))
    text = report.stage(results, "commit 0123abc, CI job 17")
    assert "from commit 0123abc, CI job 17." in text
    rows = section(text, "## Cases")
    assert [row[0] for row in rows] == ["single_nand2", "single_inv", "pair_nand2"]
    nand2, _, pair = rows
    assert nand2[1:] == ["single_nand2 stage", "delay near", "30.30 ps", "30.00 ps", "+0.60 ps",
                         "0.30"]
    assert pair[2:5] == ["delay far", "48.00 ps", "47.00 ps"]
    assert "3 of 3 cases are within the bound on all four figures." in text
    assert "miss it" not in text


# shares in case order (single nand2_1 on no net, single inv_4 on a ladder, nand2_1 pair on a
# ladder); each order moves the worst of both groups
@pytest.mark.parametrize("shares, nand2, ladder, missed", [
    ((0.3, 0.6, 1.4), "pair_nand2", "pair_nand2", "pair_nand2"),
    ((1.4, 0.6, 0.3), "single_nand2", "single_inv", "single_nand2")])
def test_report_worst_tables_in_either_order(shares, nand2, ladder, missed):
    text = report.stage(results_of(shares), "run 5")
    drivers = {row[0]: row for row in section(text, "## Worst per driver cell")}
    assert set(drivers) == {"nand2_1", "inv_4"}
    assert drivers["nand2_1"][1:3] == ["2", nand2]
    assert drivers["nand2_1"][5] == "1.40"
    assert drivers["inv_4"][1:3] == ["1", "single_inv"]
    nets = {row[0]: row for row in section(text, "## Worst per net kind")}
    assert set(nets) == {"none", "ladder"}
    assert nets["ladder"][1:3] == ["2", ladder]
    assert nets["none"][1:3] == ["1", "single_nand2"]
    assert f"2 of 3 cases are within the bound on all four figures; {missed} miss it." in text


def test_report_two_input_move_from_ngspice():
    text = report.stage(results_of((0.3, 0.6, 0.9)), "run 5")
    (row,) = section(text, "## Two inputs switching")
    assert row[:4] == ["pair_nand2", "nand2_1 A and B", "-23.50 ps", "A"]
    assert ps(row[4]) == 41.37 and ps(row[5]) == 35.12
    # 41.37 - 35.12 by hand; the solver's 42.00 would give 6.88
    assert ps(row[6]) == pytest.approx(6.25, abs=0.005)
    assert row[6].startswith("+")
    assert row[7] == "0.90"


def test_report_time_ratios():
    text = report.stage(results_of((0.3, 0.6, 0.9)), "run 5")
    rows = {row[0]: row for row in section(text, "## Time")}
    # per case over 3 cases, and ngspice alone's 88.2 s over each wall
    hand = {"ngspice alone": ("88.2 s", "29400 ms", 1.0),
            "ngspice chunked": ("31.5 s", "10500 ms", 2.8),
            "solver alone": ("2.4 s", "800 ms", 36.75),
            "solver batched": ("0.6 s", "200 ms", 147.0)}
    assert set(rows) == set(hand)
    for name, (wall, per, ratio) in hand.items():
        assert rows[name][1:3] == [wall, per]
        assert float(rows[name][3]) == pytest.approx(ratio, abs=0.005)
    # chunked over batched 52.5 and its inverse 0.019; alone over alone 36.75, inverse 0.027
    assert ("Batched, the solver took 0.019 of ngspice's chunked time per case (ngspice over "
            "solver 52.50); alone, 0.027 of ngspice's (ratio 36.75).") in text
    assert "Every case solved alone gave the figures of its batch" in text


def test_report_cases_near_the_index():
    results = results_of((0.3, 0.6, 0.9))
    clear = report.stage(results, "run 5")
    assert "In this run every input slew and every total load" in clear

    results["near_index"] = [["single_inv", "A slew", 7.75e-12, 7.7539e-12]]
    text = report.stage(results, "run 5")
    assert "single_inv A slew 7.75e-12 near 7.754e-12" in text
    assert "In this run every input slew" not in text


def without(results, path):
    found = copy.deepcopy(results)
    where = found
    for key in path[:-1]:
        where = where[key]
    del where[path[-1]]
    return found


@pytest.mark.parametrize("path", [
    ("cases",), ("files",), ("percent",), ("floor_ps",), ("near_index",), ("walls",), ("jobs",),
    ("walls", "solver alone"), ("walls", "ngspice alone"),
    ("cases", 0, "worst"), ("cases", 0, "alone_agrees"), ("cases", 1, "describe"),
    ("cases", 2, "zero_offset_ps"), ("cases", 2, "controlling"), ("cases", 2, "pair"),
    ("cases", 1, "worst", "share")], ids=lambda path: "/".join(map(str, path)))
def test_report_missing_key_fails(path):
    results = without(results_of((0.3, 0.6, 0.9)), path)
    with pytest.raises(report.ReportError):
        report.stage(results, "run 5")


def test_report_without_cases_fails():
    results = results_of((0.3, 0.6, 0.9))
    results["cases"] = []
    with pytest.raises(report.ReportError, match="no stage cases"):
        report.stage(results, "run 5")


def test_run_fails_a_row_that_names_no_case(monkeypatch, tmp_path):
    with pytest.raises(stage.StageError, match="lists unit_gone, which no case file"):
        gate_run(monkeypatch, tmp_path, (0.2, 0.3),
                 "stage:gate:unit_gone  delay near 3.1 ps over the bound\n")


@pytest.mark.parametrize("change", ["figure", "zero wall"])
def test_report_garbled_figures_fail(change):
    results = results_of((0.3, 0.6, 0.9))
    if change == "figure":
        results["cases"][0]["worst"]["figure"] = "delay middle"
    else:
        results["walls"]["solver batched"] = 0.0
    with pytest.raises(report.ReportError, match="garbled"):
        report.stage(results, "run 5")


def test_run_fails_a_listed_case_that_a_listed_model_leaves_out(monkeypatch, tmp_path):
    with pytest.raises(stage.StageError, match="lists unit_nand2_pi, which the listed model"):
        gate_run(monkeypatch, tmp_path, (0.2, 0.3),
                 f"irstage:model:{INV}/tt  delay 6.1% over the bound\n"
                 "stage:gate:unit_nand2_pi  delay near 3.1 ps over the bound\n")
