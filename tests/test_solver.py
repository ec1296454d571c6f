import math

import numpy as np
import pytest

from irstage import solver
from irstage.solver import Circuit, SolverError, crossing, solve_dc, transient

START = 1e-12
FAST = 0.1e-12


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

    assert times[-1] >= 50e-12
    assert times[-2] < 50e-12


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
    result = run(circuit, stop=START + rise + 50e-12)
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
        run(circuit)


def test_stiff_step_passes_with_default_halvings():
    circuit = Circuit(1)
    circuit.add_source("in", [0.0, START, START + 1e-15], [0.0, 0.0, 1.0])
    circuit.add_capacitor("in", "mid", 50e-15)
    circuit.add_capacitor("mid", "0", 50e-15)

    result = run(circuit, stop=10e-12)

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
def test_dc_far_from_the_answer_fails(order):
    # each newton update is held to 0.2 V, so 200 iterations move a node by at most 40 V
    circuit = divider(2)
    guess = np.zeros((2, len(circuit.nodes)))
    guess[:, circuit.nodes.index("mid")] = 0.75 + np.array([0.0, 41.0])[order]
    with pytest.raises(SolverError, match="did not converge"):
        solve_dc(circuit, guess)

    guess[:, circuit.nodes.index("mid")] = 0.75 + np.array([0.0, 39.0])[order]
    volts = solve_dc(circuit, guess)
    assert volts[:, circuit.nodes.index("mid")] == pytest.approx([0.75, 0.75], rel=1e-6)
