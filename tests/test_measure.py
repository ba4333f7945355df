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


def test_edge_counts_of_a_known_divider():
    ticks = np.arange(200) * 1.0
    edges = np.array([3.5, 32.5, 62.5, 91.5])
    assert measure.edge_counts(edges, ticks).tolist() == [29, 30, 29]


@pytest.mark.parametrize("edges, ticks", [
    ([3.5], np.arange(10.0)),
    ([3.5, 2.5], np.arange(10.0)),
    ([3.5, 20.5], np.arange(10.0)),
    ([3.5, np.nan], np.arange(10.0)),
])
def test_edge_counts_refuse_garbled_input(edges, ticks):
    with pytest.raises(ValueError):
        measure.edge_counts(edges, ticks)


def test_count_errors_catch_a_wrong_period_in_either_order():
    assert measure.count_errors([29, 30, 29], [29, 30, 29]) == 0
    assert measure.count_errors([29, 30, 29], [30, 29, 29]) == 2
    assert measure.count_errors([28, 30], [29, 30]) == 1
    with pytest.raises(ValueError):
        measure.count_errors([29, 30], [29])


def test_cycle_charges_of_a_ramp():
    t = np.linspace(0, 10, 101)
    charge = 2.0 * t
    assert measure.cycle_charges(t, charge, [1, 3, 7]) == pytest.approx([4.0, 8.0])
    with pytest.raises(ValueError):
        measure.cycle_charges(t, charge, [1, 12])
    with pytest.raises(ValueError):
        measure.cycle_charges(t, charge, [3, 1])


def test_cycle_charges_ignore_a_ripple_within_the_window():
    t = np.linspace(0, 20, 20001)
    period = 0.25
    charge = 2.0 * t + 0.5 * np.sin(2 * np.pi * t / period + 0.3)
    # bounds at unequal phases of the ripple: the instant values carry it, the window means do not
    bounds = [3.0, 7.125, 12.05]
    assert measure.cycle_charges(t, charge, bounds, width=4 * period) == pytest.approx([8.25, 9.85], abs=1e-4)
    instant = measure.cycle_charges(t, charge, bounds)
    assert abs(instant[0] - 8.25) > 0.1
    with pytest.raises(ValueError):
        measure.cycle_charges(t, charge, [0.2, 5.0], width=1.0)
    with pytest.raises(ValueError):
        measure.cycle_charges(t, charge, [3.0, 7.0], width=-1.0)


def test_sign_errors_against_the_zero_charge_point():
    errors = np.array([30e-12, 25e-12, -10e-12, 4e-12])
    # zero charge at 5 ps: 4 ps must pump down, so its negative charge is right
    right = np.array([1e-15, 1e-15, -1e-15, -0.1e-15])
    assert measure.sign_errors(right, errors, 5e-12) == (0, 4)
    assert measure.sign_errors(-right, errors, 5e-12) == (4, 4)
    # judged against zero phase instead, the 4 ps cycle reads wrong
    assert measure.sign_errors(right, errors, 0.0) == (1, 4)
    # within the guard a cycle is not judged
    assert measure.sign_errors(right, errors, 5e-12, guard=2e-12) == (0, 3)
    with pytest.raises(ValueError):
        measure.sign_errors(right[:3], errors, 0.0)


def test_bbpd_errors_catch_a_swapped_sign():
    errors = np.array([30e-12, -20e-12, 10e-12])
    assert measure.bbpd_errors([1.2, 0.0, 1.1], errors, 0.6) == (0, 3)
    assert measure.bbpd_errors([0.0, 1.2, 0.1], errors, 0.6) == (3, 3)
    assert measure.bbpd_errors([1.2, 1.2, 1.2], errors, 0.6) == (1, 3)
    with pytest.raises(ValueError):
        measure.bbpd_errors([1.2, np.nan, 1.2], errors, 0.6)


def test_agreement_is_the_largest_gap_over_the_first_step():
    run = np.array([150e-12, 100e-12, 50e-12, 10e-12])
    model = np.array([150e-12, 110e-12, 50e-12, 40e-12])
    assert measure.agreement(model, run) == pytest.approx(20.0)
    assert measure.agreement(run, model) == pytest.approx(20.0)
    assert measure.agreement(-model, -run) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        measure.agreement(model[:3], run)
    with pytest.raises(ValueError):
        measure.agreement(model, np.array([0.0, 1.0, 2.0, 3.0]))


def test_modulus_window_brackets_hits_and_misses():
    assert measure.modulus_window([1.6e-9, 0.5e-9, 1.2e-9, 0.8e-9], [True, False, True, False]) == pytest.approx(1.2e-9)
    assert measure.modulus_window([0.8e-9, 1.2e-9], [True, True]) == pytest.approx(0.8e-9)
    with pytest.raises(ValueError):
        measure.modulus_window([1.6e-9, 0.5e-9], [False, True])
    with pytest.raises(ValueError):
        measure.modulus_window([1.0e-9], [False])


def test_printed_values_reads_each_line_in_order():
    text = "run\nicp_a = 2.1e-4\n  icp_a=-3\nicp_ab = 7\nicp_a = garbled\n"
    assert measure.printed_values(text, "icp_a") == [2.1e-4, -3.0]
    assert measure.printed_values(text, "ton") == []


def event_waveform(highs, period=6.667e-9, step=1e-12):
    """A level high from 0.4 to 1.2 periods after each pair at (k + 0.5) periods where highs[k], else low."""
    t = np.arange(0, (len(highs) + 1) * period, step)
    v = np.zeros_like(t)
    for index, high in enumerate(highs):
        if high:
            start = (index + 0.5) * period + 0.4e-9
            v[(t >= start) & (t < start + 0.75 * period)] = 1.2
    pairs = (np.arange(len(highs)) + 0.5) * period
    rises = np.arange(1, len(highs) + 1) * period
    return pairs, rises, t, v


def test_event_misses_counts_low_reads():
    pairs, rises, t, v = event_waveform([1, 1, 0, 1, 0])
    assert measure.event_misses(pairs, rises, t, v, 0.6, 6.667e-9) == 2
    pairs, rises, t, v = event_waveform([1] * 5)
    assert measure.event_misses(pairs, rises, t, v, 0.6, 6.667e-9) == 0


def test_event_misses_reads_at_the_next_rise_not_the_pair():
    pairs, rises, t, v = event_waveform([1, 1, 1])
    # read at the pair itself, before the latch sets, every cycle would miss
    assert measure.event_misses(pairs, pairs + 0.1e-9, t, v, 0.6, 6.667e-9) == 3


@pytest.mark.parametrize("change", ["no_rise", "late_rise", "beyond", "empty"])
def test_event_misses_refuse_a_pair_without_its_edge(change):
    pairs, rises, t, v = event_waveform([1, 1, 1])
    if change == "no_rise":
        rises = rises[:-1]
    elif change == "late_rise":
        rises = np.append(rises[:1], rises[2:] + 3e-9)
    elif change == "beyond":
        t, v = t[t < rises[-1] - 1e-9], v[t < rises[-1] - 1e-9]
    else:
        pairs = np.array([])
    with pytest.raises(ValueError):
        measure.event_misses(pairs, rises, t, v, 0.6, 6.667e-9)


def test_following_delays_take_the_next_end():
    starts = np.array([0.0, 10.0, 20.0])
    ends = np.array([1.5, 11.0, 12.0, 22.5])
    assert measure.following_delays(starts, ends, 5.0) == pytest.approx([1.5, 1.0, 2.5])
    # an end beyond a period is not its start's
    assert measure.following_delays(starts, np.array([1.5, 17.0]), 5.0) == pytest.approx([1.5])


@pytest.mark.parametrize("starts, ends", [([0.0], []), ([5.0], [1.0]), ([0.0], [9.0]), ([0.0], [2.0, 1.0]), ([np.nan], [1.0])])
def test_following_delays_refuse_no_pairs_or_garbled_input(starts, ends):
    with pytest.raises(ValueError):
        measure.following_delays(starts, ends, 5.0)
