import numpy as np
import pytest

from polfrac import measure


def square(period, delay, stop, step=1e-12):
    t = np.arange(0, stop, step)
    v = np.where(((t - delay) % period) < period / 2, 1.2, 0.0)
    return t, v


def test_crossings_of_a_ramp():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.2, 0.0])
    assert measure.crossings(t, v, 0.3, "rise") == pytest.approx([0.25e-9])
    assert measure.crossings(t, v, 0.3, "fall") == pytest.approx([1.75e-9])


def test_crossings_count_and_spacing():
    t, v = square(2e-9, 0.1e-9, 20e-9)
    rising = measure.crossings(t, v, 0.6, "rise")
    falling = measure.crossings(t, v, 0.6, "fall")
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 2e-9), abs=2e-12)
    assert falling[0] - rising[0] == pytest.approx(1e-9, abs=2e-12)


@pytest.mark.parametrize("t, v", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_crossings_refuse_garbled_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "rise")


def test_crossings_refuse_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_phase_error_sign_and_size():
    period = 6.667e-9
    reference = np.arange(10) * period
    late = reference + 40e-12
    early = reference - 25e-12
    _, error = measure.phase_errors(reference, late, period)
    assert error == pytest.approx(np.full(10, 40e-12))
    _, error = measure.phase_errors(reference, early, period)
    assert error == pytest.approx(np.full(10, -25e-12))


def test_phase_error_skips_unpaired_edges():
    period = 6.667e-9
    reference = np.arange(5) * period
    divided = np.array([0.0, 1e-12 + period, 3 * period + 5e-12])
    paired, error = measure.phase_errors(reference, divided, period)
    assert paired.size == 3
    assert error == pytest.approx([0.0, 1e-12, 5e-12])


def test_phase_error_refuses_empty_input():
    with pytest.raises(ValueError):
        measure.phase_errors([], [1.0], 1.0)
    with pytest.raises(ValueError):
        measure.phase_errors([1.0], [1.0], 0.0)


def test_residual_takes_the_worst_of_the_tail_in_either_order():
    settled = [200e-12] * 30
    assert measure.residual(settled + [3e-12, -5e-12] * 10) == pytest.approx(5e-12)
    assert measure.residual(settled + [-5e-12, 3e-12] * 10) == pytest.approx(5e-12)
    assert measure.residual(settled + [-3e-12, 5e-12] * 10) == pytest.approx(5e-12)


def test_residual_needs_enough_cycles():
    with pytest.raises(ValueError):
        measure.residual([1e-12] * 19)


def test_mean_power_of_a_constant_load():
    t = np.linspace(0, 1e-6, 101)
    current = np.full(t.size, -2e-3)
    assert measure.mean_power(t, current, 3.3, 0.2e-6, 0.8e-6) == pytest.approx(6.6e-3)


def test_mean_power_refuses_a_window_outside_the_run():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.mean_power(t, np.zeros(11), 1.2, 0.5e-6, 2e-6)
