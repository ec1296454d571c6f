import math
import re
from pathlib import Path

import numpy as np
import pytest

from irstage import characterise, model, ngspice, solver, spec
from irstage.ngspice import Chunk, run_chunk
from irstage.solver import Circuit, SolverError, crossing, solve_dc, transient

ROOT = Path(__file__).resolve().parent.parent
START = 1e-12
FAST = 0.1e-12
VDD = 1.8
NOR3 = "sky130_fd_sc_hd__nor3_1"


def ramp_response(t, start, rise, tau):
    """node of a series RC driven by a 0 to 1 V ramp from start over rise"""
    t = np.asarray(t, dtype=float) - start
    during = (t - tau * (1 - np.exp(-np.clip(t, 0, rise) / tau))) / rise
    after = 1 - tau / rise * np.expm1(rise / tau) * np.exp(-np.maximum(t, rise) / tau)
    return np.where(t <= 0, 0.0, np.where(t < rise, during, after))


def rc_circuit(ohms, farads, rise, batch=1):
    circuit = Circuit(batch)
    circuit.add_source("in", [0.0, START, START + rise], [0.0, 0.0, 1.0])
    circuit.add_resistor("in", "out", ohms)
    circuit.add_capacitor("out", "0", farads)
    return circuit


def run(circuit, vdd=1.0, stop=None):
    initial = solve_dc(circuit, np.zeros((circuit.batch, len(circuit.nodes))))
    return transient(circuit, initial, vdd, stop=stop)


def from_rest(circuit, stop=None):
    """a run that starts with every node at 0 V, for circuits with a node joined by capacitors
    alone, which has no dc solution"""
    return transient(circuit, np.zeros((circuit.batch, len(circuit.nodes))), 1.0, stop=stop)


# linear rc

def test_rc_step_follows_exponential():
    ohms, farads = 1e3, 100e-15
    tau = ohms * farads
    result = run(rc_circuit(ohms, farads, FAST))
    times, volts = result.waveform(0, "out")

    middle = START + FAST / 2
    for multiple in [0.2, 0.5, 1.0, 2.0, 3.0, 5.0]:
        t = middle + multiple * tau
        assert np.interp(t, times, volts) == pytest.approx(ramp_response(t, START, FAST, tau), abs=1e-3)

    half = crossing(times, volts, 0.5, rising=True)
    assert half - middle == pytest.approx(tau * math.log(2), rel=5e-3, abs=0)


def test_rc_step_whole_waveform():
    ohms, farads = 1e3, 100e-15
    tau = ohms * farads
    result = run(rc_circuit(ohms, farads, FAST))
    times, volts = result.waveform(0, "out")

    assert times[0] == 0.0 and np.all(np.diff(times) > 0)
    np.testing.assert_allclose(volts, ramp_response(times, START, FAST, tau), atol=1e-3)
    assert result.waveform(0, "in")[1][-1] == 1.0
    # the run ends once the node has settled, near 1 V
    assert volts[-1] == pytest.approx(1.0, abs=2e-4)


def test_rc_slow_ramp():
    ohms, farads = 1e3, 100e-15
    tau = ohms * farads
    rise = 10 * tau
    result = run(rc_circuit(ohms, farads, rise))
    times, volts = result.waveform(0, "out")

    np.testing.assert_allclose(volts, ramp_response(times, START, rise, tau), atol=1e-3)
    # the output lags the input by tau less its last exponential, tau e^-6 for a ramp of 10 tau
    input_half = START + rise / 2
    expected = crossing(times, ramp_response(times, START, rise, tau), 0.5, rising=True)
    assert crossing(times, volts, 0.5, rising=True) == pytest.approx(expected, rel=2e-3, abs=0)
    assert expected - input_half == pytest.approx(tau * (1 - math.exp(-6)), rel=1e-4, abs=0)


def test_stop_time_ends_run():
    result = run(rc_circuit(1e3, 100e-15, FAST), stop=50e-12)
    times, _ = result.waveform(0, "out")

    assert times[-1] == pytest.approx(50e-12, rel=1e-9, abs=0)
    assert times[-2] < 50e-12


def test_run_without_watched_nodes_lasts_to_its_stop():
    # the node settles within a few ps, far before the stop
    circuit = rc_circuit(1e3, 1e-15, FAST)
    initial = solve_dc(circuit, np.zeros((1, len(circuit.nodes))))
    times, _ = transient(circuit, initial, 1.0, stop=2e-9, watch=[]).waveform(0, "out")
    assert times[-1] == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert transient(circuit, initial, 1.0, stop=2e-9).waveform(0, "out")[0][-1] < 1e-9

    with pytest.raises(SolverError, match="needs a stop time"):
        transient(circuit, initial, 1.0, watch=[])


def test_longest_step_is_kept():
    circuit = rc_circuit(1e3, 1e-15, FAST)
    initial = solve_dc(circuit, np.zeros((1, len(circuit.nodes))))
    for longest in (solver.LARGEST_STEP, 10 * solver.LARGEST_STEP):
        times, _ = transient(circuit, initial, 1.0, stop=2e-9, watch=[],
                             longest=longest).waveform(0, "out")
        assert np.diff(times).max() == pytest.approx(longest, rel=1e-9)


# batch members

@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_batch_members_keep_own_values(order):
    ohms = np.array([1e3, 2.5e3])[order]
    farads = np.array([100e-15, 30e-15])[order]
    result = run(rc_circuit(ohms, farads, FAST, batch=2))

    for member in range(2):
        tau = ohms[member] * farads[member]
        times, volts = result.waveform(member, "out")
        half = crossing(times, volts, 0.5, rising=True)
        assert half - START - FAST / 2 == pytest.approx(tau * math.log(2), rel=5e-3, abs=0)
        np.testing.assert_allclose(volts, ramp_response(times, START, FAST, tau), atol=1e-3)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_batch_members_keep_own_sources(order):
    starts = np.array([1e-12, 40e-12])[order]
    rises = np.array([FAST, 300e-12])[order]
    circuit = Circuit(2)
    times = np.stack([[0.0, start, start + rise] for start, rise in zip(starts, rises)])
    circuit.add_source("in", times, [0.0, 0.0, 1.0])
    circuit.add_resistor("in", "out", 1e3)
    circuit.add_capacitor("out", "0", 100e-15)
    result = run(circuit)

    for member in range(2):
        t, volts = result.waveform(member, "out")
        expected = ramp_response(t, starts[member], rises[member], 100e-12)
        np.testing.assert_allclose(volts, expected, atol=1e-3)


# floating capacitor

@pytest.mark.parametrize("rise", [FAST, 20e-12])
def test_capacitive_divider_conserves_charge(rise):
    upper, lower = 30e-15, 70e-15
    circuit = Circuit(1)
    circuit.add_source("in", [0.0, START, START + rise], [0.0, 0.0, 1.0])
    circuit.add_capacitor("in", "mid", upper)
    circuit.add_capacitor("mid", "0", lower)
    result = from_rest(circuit, stop=START + rise + 50e-12)
    _, volts = result.waveform(0, "mid")
    _, source = result.waveform(0, "in")

    share = upper / (upper + lower)
    np.testing.assert_allclose(volts, share * source, atol=1e-3 * share)
    assert volts[-1] == pytest.approx(share, rel=1e-3)


# dc

def test_dc_resistive_divider():
    circuit = Circuit(1)
    circuit.add_source("in", [0.0], [1.0])
    circuit.add_resistor("in", "mid", 1e3)
    circuit.add_resistor("mid", "0", 3e3)

    volts = solve_dc(circuit, np.zeros((1, len(circuit.nodes))))

    assert volts[0, circuit.nodes.index("in")] == 1.0
    assert volts[0, circuit.nodes.index("mid")] == pytest.approx(0.75, rel=1e-6)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_dc_divider_per_member(order):
    upper = np.array([1e3, 7e3])[order]
    lower = np.array([3e3, 2e3])[order]
    circuit = Circuit(2)
    circuit.add_source("in", [0.0], [1.8])
    circuit.add_resistor("in", "mid", upper)
    circuit.add_resistor("mid", "0", lower)

    volts = solve_dc(circuit, np.zeros((2, len(circuit.nodes))))

    expected = 1.8 * lower / (upper + lower)
    np.testing.assert_allclose(volts[:, circuit.nodes.index("mid")], expected, rtol=1e-6)


@pytest.mark.parametrize("held", [(0.3, 0.9), (0.9, 0.3)])
def test_dc_with_a_node_held_per_member(held):
    # in - 1k - mid - 3k - low - 2k - ground, with mid held as an initial condition holds it
    circuit = Circuit(2)
    circuit.add_source("in", [0.0], [1.0])
    circuit.add_resistor("in", "mid", 1e3)
    circuit.add_resistor("mid", "low", 3e3)
    circuit.add_resistor("low", "0", 2e3)

    volts = solve_dc(circuit, np.zeros((2, len(circuit.nodes))), held={"mid": np.array(held)})

    np.testing.assert_array_equal(volts[:, circuit.nodes.index("mid")], held)
    np.testing.assert_allclose(volts[:, circuit.nodes.index("low")], np.array(held) * 2 / 5,
                               rtol=1e-6)
    assert circuit.nodes.index("mid") not in circuit.sources


@pytest.mark.parametrize("held, message", [({"in": 0.5}, "is a source"),
                                           ({"nowhere": 0.5}, "no node nowhere"),
                                           ({"mid": math.nan}, "not finite")])
def test_dc_hold_refused(held, message):
    circuit = Circuit(1)
    circuit.add_source("in", [0.0], [1.0])
    circuit.add_resistor("in", "mid", 1e3)
    circuit.add_resistor("mid", "0", 1e3)
    with pytest.raises(SolverError, match=message):
        solve_dc(circuit, np.zeros((1, len(circuit.nodes))), held=held)


def test_dc_chain_of_three():
    circuit = Circuit(1)
    circuit.add_source("in", [0.0], [1.0])
    circuit.add_resistor("in", "a", 1e3)
    circuit.add_resistor("a", "b", 2e3)
    circuit.add_resistor("b", "0", 5e3)

    volts = solve_dc(circuit, np.zeros((1, len(circuit.nodes))))

    assert volts[0, circuit.nodes.index("a")] == pytest.approx(0.875, rel=1e-6)
    assert volts[0, circuit.nodes.index("b")] == pytest.approx(0.625, rel=1e-6)


# element checks

def test_element_values_refused():
    circuit = Circuit(2)
    with pytest.raises(SolverError):
        circuit.add_resistor("a", "b", [1e3, 0.0])
    with pytest.raises(SolverError):
        circuit.add_capacitor("a", "b", [-1e-15, 1e-15])
    with pytest.raises(SolverError, match="descend"):
        circuit.add_source("a", [0.0, 2e-12, 1e-12], [0.0, 1.0, 1.0])


# crossing

def test_crossing_rising_and_falling():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.2, 1.0, 0.6, 0.1])

    assert crossing(times, volts, 0.5, rising=True) == pytest.approx(1.0 + 0.3 / 0.8)
    assert crossing(times, volts, 0.5, rising=False) == pytest.approx(3.0 + 0.1 / 0.5)


def test_crossing_takes_last():
    times = np.arange(7.0)
    volts = np.array([0.0, 1.0, 0.0, 0.8, 0.2, 0.6, 0.4])

    assert crossing(times, volts, 0.5, rising=True) == pytest.approx(4.75)
    assert crossing(times, volts, 0.5, rising=False) == pytest.approx(5.5)


def test_crossing_on_a_sample():
    times = np.array([0.0, 1.0, 2.0])

    assert crossing(times, np.array([0.0, 0.5, 1.0]), 0.5, rising=True) == pytest.approx(1.0)
    assert crossing(times, np.array([1.0, 0.5, 0.0]), 0.5, rising=False) == pytest.approx(1.0)


@pytest.mark.parametrize("volts, rising", [
    ([0.0, 0.2, 0.4, 0.3], True),
    ([0.0, 0.2, 0.8, 0.9], False),
    ([0.9, 0.7, 0.6, 0.8], False),
    ([0.9, 0.4, 0.1, 0.0], True),
])
def test_crossing_missing_raises(volts, rising):
    with pytest.raises(SolverError, match="never"):
        crossing(np.arange(4.0), np.array(volts), 0.5, rising)


# failure to converge

def test_newton_limit_raises(monkeypatch):
    # one iteration can never confirm convergence, so only a near-exact predictor is accepted
    monkeypatch.setattr(solver, "NEWTON_ITERATIONS", 1)
    monkeypatch.setattr(solver, "HALVINGS", 4)
    with pytest.raises(SolverError, match="member 0: step halved 4 times"):
        run(rc_circuit(1e3, 100e-15, FAST))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_stiff_step_raises_and_names_member(monkeypatch, order):
    # a 1 fs step through a capacitive divider needs about six halvings
    monkeypatch.setattr(solver, "HALVINGS", 3)
    rises = np.array([100e-12, 1e-15])[order]
    circuit = Circuit(2)
    circuit.add_source("in", np.stack([[0.0, START, START + rise] for rise in rises]), [0.0, 0.0, 1.0])
    circuit.add_capacitor("in", "mid", 50e-15)
    circuit.add_capacitor("mid", "0", 50e-15)

    with pytest.raises(SolverError, match=f"member {order.index(1)}: step halved 3 times"):
        from_rest(circuit)


def test_stiff_step_passes_with_default_halvings():
    circuit = Circuit(1)
    circuit.add_source("in", [0.0, START, START + 1e-15], [0.0, 0.0, 1.0])
    circuit.add_capacitor("in", "mid", 50e-15)
    circuit.add_capacitor("mid", "0", 50e-15)

    result = from_rest(circuit, stop=10e-12)

    assert result.waveform(0, "mid")[1][-1] == pytest.approx(0.5, rel=1e-3)


def test_step_count_limit_raises(monkeypatch):
    monkeypatch.setattr(solver, "MAX_STEPS", 20)
    with pytest.raises(SolverError, match="more than 20 steps"):
        run(rc_circuit(1e3, 100e-15, FAST))


# settling

def calm_steps(times, volts, quiet):
    """the settling rule applied to a recorded waveform: which accepted steps were long and slow"""
    steps = np.diff(times)
    rates = np.abs(np.diff(volts)) / steps
    return ((times[1:] >= quiet) & (rates < solver.SETTLED_RATE)
            & (steps >= solver.LARGEST_STEP / 2))


def trailing(flags):
    count = 0
    for flag in flags[::-1]:
        if not flag:
            break
        count += 1
    return count


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_member_moving_just_faster_than_the_rate_runs_on(order):
    # through 1 MOhm into 1 pF the node moves at (step - v) / 1 us, nearly constant here
    factors = np.array([1.01, 0.99])[order]
    circuit = Circuit(2)
    circuit.add_source("in", [0.0, START, START + FAST], np.outer(factors, [0.0, 0.0, 1.0])
                       * solver.SETTLED_RATE * 1e-6)
    circuit.add_resistor("in", "out", 1e6)
    circuit.add_capacitor("out", "0", 1e-12)
    result = run(circuit, stop=300e-12)

    for member, factor in enumerate(factors):
        times, volts = result.waveform(member, "out")
        if factor > 1:
            assert times[-1] >= 300e-12
            assert not calm_steps(times, volts, START + FAST).any()
        else:
            assert times[-1] < 100e-12
            assert trailing(calm_steps(times, volts, START + FAST)) == solver.SETTLED_STEPS


@pytest.mark.parametrize("settled_steps", [solver.SETTLED_STEPS, 5])
def test_run_ends_after_exactly_the_settled_steps(monkeypatch, settled_steps):
    monkeypatch.setattr(solver, "SETTLED_STEPS", settled_steps)
    result = run(rc_circuit(1e3, 100e-15, FAST))
    times, volts = result.waveform(0, "out")
    assert trailing(calm_steps(times, volts, START + FAST)) == settled_steps


def coupled_turn():
    """node b is kicked up through a coupling capacitor, drains toward node a and turns to
    follow a's slow rise; at the turn it moves slower than the settling rate for two long steps"""
    circuit = Circuit(1)
    circuit.add_source("in", [0.0, START, START + FAST], [0.0, 0.0, 1.0])
    circuit.add_resistor("in", "a", 100e3)
    circuit.add_capacitor("a", "0", 40e-15)
    circuit.add_capacitor("in", "b", 50e-15)
    circuit.add_capacitor("b", "0", 50e-15)
    circuit.add_resistor("b", "a", 15e3)
    initial = solve_dc(circuit, np.zeros((1, len(circuit.nodes))))
    return transient(circuit, initial, 1.0, stop=2e-9, watch=["b"]).waveform(0, "b")


def test_calm_steps_one_short_do_not_end_the_run(monkeypatch):
    times, volts = coupled_turn()
    calm = calm_steps(times, volts, START + FAST)
    runs = np.diff(np.concatenate([[0], calm.astype(int), [0]]))
    lengths = np.nonzero(runs == -1)[0] - np.nonzero(runs == 1)[0]
    assert list(lengths) == [solver.SETTLED_STEPS - 1], "the turn lost the calm steps it needs"
    assert times[-1] >= 2e-9

    monkeypatch.setattr(solver, "SETTLED_STEPS", solver.SETTLED_STEPS - 1)
    times, volts = coupled_turn()
    assert times[-1] < 1e-9
    assert trailing(calm_steps(times, volts, START + FAST)) == solver.SETTLED_STEPS


# dc convergence

def divider(batch):
    circuit = Circuit(batch)
    circuit.add_source("in", [0.0], [1.0])
    circuit.add_resistor("in", "mid", 1e3)
    circuit.add_resistor("mid", "0", 3e3)
    return circuit


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_dc_far_from_the_answer_fails(monkeypatch, order):
    # without the shunt steps, five iterations of at most 0.2 V each reach a node 1 V away,
    # and the sixth confirms it
    monkeypatch.setattr(solver, "DC_SHUNTS", ())
    monkeypatch.setattr(solver, "DC_ITERATIONS", 6)
    circuit = divider(2)
    guess = np.zeros((2, len(circuit.nodes)))
    guess[:, circuit.nodes.index("mid")] = 0.75 + np.array([0.0, 1.05])[order]
    with pytest.raises(SolverError, match=f"member {order.index(1)} did not converge.* at mid"):
        solve_dc(circuit, guess)

    guess[:, circuit.nodes.index("mid")] = 0.75 + np.array([0.0, 0.95])[order]
    volts = solve_dc(circuit, guess)
    assert volts[:, circuit.nodes.index("mid")] == pytest.approx([0.75, 0.75], rel=1e-6)


def test_dc_node_joined_by_capacitors_alone_fails():
    circuit = Circuit(1)
    circuit.add_source("in", [0.0], [1.0])
    circuit.add_capacitor("in", "mid", 1e-15)
    circuit.add_capacitor("mid", "0", 1e-15)
    with pytest.raises(SolverError, match="singular"):
        solve_dc(circuit, np.zeros((1, len(circuit.nodes))))


# dc of cell models

def one_port_model(current, charge=None):
    """a model with an input A and an inner node N in one group, the current into the group at
    N given as a function of N, on an axis with a sample at 1 V"""
    axis = np.unique(np.round(np.concatenate([np.linspace(-1.0, 2.8, 39), [0.95, 1.05]]), 9))
    gate, inner = np.meshgrid(axis, axis, indexing="ij")
    currents = {"A": np.zeros_like(gate), "N": current(inner)}
    charges = {"A": 2e-15 * (gate - inner), "N": 2e-15 * (inner - gate)}
    group = model.GroupTable("couple", ["A", "N"], [], [axis, axis], currents, [axis, axis],
                             charges)
    return model.Model("nokit_float", "tt", VDD, 25.0, ["A"], [], ["N"], [], [group], "", "",
                       (-1.0, 2.8), {})


def model_circuit(cell_model, level, batch=1):
    circuit = Circuit(batch)
    circuit.add_instance("x", cell_model, {port: port for port in cell_model.ports})
    circuit.add_source("A", [0.0], [level])
    return circuit


@pytest.mark.parametrize("guess", [0.3, 0.9, 1.7])
def test_dc_settles_a_node_between_two_devices_that_are_off(guess):
    """1e-10 A at most, balanced at 1 V over a span of 0.1 V, so Newton from outside the span
    sees no slope; a solve that scaled one update to 0.2 V swung the node between the flat
    parts until its iterations ran out"""
    cell_model = one_port_model(lambda volts: 1e-10 * np.clip((volts - 1.0) / 0.05, -1.0, 1.0))
    circuit = model_circuit(cell_model, VDD)
    start = np.array([[VDD if name == "A" else guess for name in circuit.nodes]])
    volts = solve_dc(circuit, start)
    assert volts[0, circuit.nodes.index("N")] == pytest.approx(1.0, abs=1e-6)


def test_dc_without_an_operating_point_in_the_table_fails():
    """a node that takes 1 nA at every voltage of its table stops at the table's edge and
    fails by the iteration count; a solve without the tables' bounds ran it off the table"""
    cell_model = one_port_model(lambda volts: 1e-9 + 1e-12 * volts)
    circuit = model_circuit(cell_model, 0.0)
    with pytest.raises(SolverError, match="did not converge.* at N"):
        solve_dc(circuit, np.zeros((1, len(circuit.nodes))))


def test_node_bounds_are_the_tables_common_span():
    cell_model = one_port_model(lambda volts: 1e-12 * volts)
    circuit = model_circuit(cell_model, 0.0)
    circuit.add_resistor("N", "load", 1e3)
    low, high = circuit.bounds()
    assert low[circuit.nodes.index("N")] == pytest.approx(-1.0)
    assert high[circuit.nodes.index("N")] == pytest.approx(2.8)
    assert low[circuit.nodes.index("load")] == -np.inf
    assert high[circuit.nodes.index("load")] == np.inf


@pytest.fixture(scope="module")
def nor3_model(tmp_path_factory):
    """the build's tt model of nor3_1 when this netlist and code made it, else made here"""
    netlist = spec.netlist_path(NOR3)
    found = model.reusable(ROOT / "build" / "tt" / "mcsm" / f"{NOR3}.npz", netlist)
    if found is not None:
        return found
    return characterise.characterise(NOR3, "tt", build=tmp_path_factory.mktemp("nor3"),
                                     netlist=netlist, jobs=spec.default_jobs(),
                                     log=lambda text: None)


@pytest.mark.ngspice
def test_floating_p_stack_of_nor3_against_an_operating_point(nor3_model, tmp_path):
    """with B low and A and C high, the two p-stack nodes sit between two devices that are
    off and are held by leakage and the junctions' gmin alone, which the tables hold; a
    further 1e-12 S to ground in the solver pulled them to 1.2066 V against 1.7992 V"""
    corner = spec.corner("tt")
    levels = {"A": VDD, "B": 0.0, "C": VDD}
    deck = f"""* nor3_1 with B low and A and C high, operating point of the p stack
.lib "{spec.model_library()}" {corner.process}
.temp {corner.temp}
.option gmin={ngspice.GMIN} reltol=1e-6 abstol=1e-15 vntol=1e-9
.include "{spec.netlist_path(NOR3)}"
xdut a b c 0 0 supply supply y {NOR3}
vsupply supply 0 {VDD}
va a 0 {levels['A']}
vb b 0 {levels['B']}
vc c 0 {levels['C']}
.control
op
print v(xdut.xnor.pab) v(xdut.xnor.pbc)
.endc
.end
"""
    run_chunk(Chunk("op", deck, {}), tmp_path)
    log = (tmp_path / "op" / "ngspice.out").read_text()
    spice = {}
    for name in ("pab", "pbc"):
        match = re.search(rf"v\(xdut\.xnor\.{name}\)\s*=\s*(\S+)", log)
        assert match, log[-500:]
        spice[name] = float(match.group(1))

    circuit = Circuit(1)
    circuit.add_instance("x", nor3_model, {port: port for port in nor3_model.ports})
    for name, level in levels.items():
        circuit.add_source(name, [0.0], [level])
    guess = np.array([[VDD / 2] * len(circuit.nodes)])
    guess[0, circuit.nodes.index("Y")] = 0.0
    volts = solve_dc(circuit, guess)
    for name, value in spice.items():
        assert value > 1.79
        assert volts[0, circuit.nodes.index(f"xnor.{name}")] == pytest.approx(value, abs=2e-3)
