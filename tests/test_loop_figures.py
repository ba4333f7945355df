import math

import numpy as np
import pytest

from polfrac import loop_figures as figures

RATE = 150e6


def tone(beta, offset, count=8192, phase=0.3, drift=0.0):
    index = np.arange(count)
    return beta * np.sin(2 * np.pi * offset / RATE * index + phase) + drift * index + 5.0


# spur from a sequence

@pytest.mark.parametrize("offset", [465e3, 100e3, 20.3e6])
def test_tone_reads_half_its_modulation_index(offset):
    beta = 0.02
    assert figures.tone_dbc(tone(beta, offset), offset, RATE) == pytest.approx(20 * math.log10(beta / 2), abs=0.02)


def test_a_factor_of_two_shows_as_six_db():
    low = figures.tone_dbc(tone(0.01, 465e3), 465e3, RATE)
    high = figures.tone_dbc(tone(0.02, 465e3), 465e3, RATE)
    assert high - low == pytest.approx(6.02, abs=0.02)


def test_a_frequency_error_and_offset_do_not_read_as_a_tone():
    level = figures.tone_dbc(tone(1e-4, 465e3, drift=0.05), 465e3, RATE)
    assert level == pytest.approx(20 * math.log10(0.5e-4), abs=0.05)


def test_a_neighbouring_tone_does_not_leak():
    phase = tone(1e-5, 465e3) + tone(0.05, 930e3) - 5.0
    assert figures.tone_dbc(phase, 465e3, RATE) == pytest.approx(20 * math.log10(0.5e-5), abs=0.1)


def test_an_unresolved_offset_is_refused():
    with pytest.raises(ValueError):
        figures.tone_dbc(tone(0.02, 100e3, count=4096), 100e3 / 8, RATE)


@pytest.mark.parametrize("phase", [np.full(4096, np.nan), np.ones(10), np.ones((64, 64))])
def test_a_garbled_sequence_is_refused(phase):
    with pytest.raises(ValueError):
        figures.tone_dbc(phase, 465e3, RATE)


def test_fractional_offsets_fold_and_skip_the_unresolved():
    offsets = figures.fractional_offsets(0.0031, RATE, 8192, limit=400)
    assert offsets[0] == pytest.approx(465e3)
    assert offsets[1] == pytest.approx(930e3)
    # 322 times the fraction is 0.9982, which folds to 270 kHz
    assert np.any(np.isclose(offsets, 270e3, rtol=1e-6))
    assert np.all(offsets >= figures.resolution_hz(8192, RATE))
    with pytest.raises(ValueError):
        figures.fractional_offsets(0.0, RATE, 8192)


def test_worst_tone_is_the_largest_in_either_order():
    phase = tone(0.002, 465e3) + tone(0.02, 930e3) - 5.0
    assert figures.worst_tone(phase, [465e3, 930e3], RATE) == (pytest.approx(20 * math.log10(0.01), abs=0.05), 930e3)
    assert figures.worst_tone(phase, [930e3, 465e3], RATE)[1] == 930e3
    phase = tone(0.02, 465e3) + tone(0.002, 930e3) - 5.0
    assert figures.worst_tone(phase, [930e3, 465e3], RATE)[1] == 465e3


def test_output_phase_from_cycles():
    channel = 29.5 * RATE
    cycles = 29.5 * np.arange(100) + 0.01 * np.sin(np.arange(100))
    assert figures.output_phase(cycles, channel, RATE) == pytest.approx(2 * np.pi * 0.01 * np.sin(np.arange(100)), abs=1e-9)
    with pytest.raises(ValueError):
        figures.output_phase(cycles[::-1], channel, RATE)


def test_worst_picks_in_both_orders_and_both_senses():
    assert figures.worst({"a": -50.0, "b": -41.0}) == ("b", -41.0)
    assert figures.worst({"b": -41.0, "a": -50.0}) == ("b", -41.0)
    assert figures.worst({"a": 0.9, "b": 1.2}, larger=False) == ("a", 0.9)
    assert figures.worst({"b": 1.2, "a": 0.9}, larger=False) == ("a", 0.9)


@pytest.mark.parametrize("garbled", [{}, {"a": float("nan"), "b": 1.0}])
def test_worst_refuses_nothing_or_not_a_number(garbled):
    with pytest.raises(ValueError):
        figures.worst(garbled)


# bandwidth and margin

def test_crossover_of_an_integrator_is_its_gain_with_90_degrees():
    unity, margin = figures.crossover(lambda f: 1e6 / (1j * f))
    assert unity == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90, abs=1e-6)


@pytest.mark.parametrize("spread, margin", [(math.tan(math.radians(75)), 60.0), (2.0, math.degrees(math.atan(2) - math.atan(0.5)))])
def test_crossover_of_a_type_two_loop(spread, margin):
    cross = 1e6

    def gain(f):
        return -(cross / f) ** 2 * (1 + 1j * f * spread / cross) / (1 + 1j * f / (cross * spread)) / spread

    unity, found = figures.crossover(gain)
    assert unity == pytest.approx(cross, rel=1e-6)
    assert found == pytest.approx(margin, abs=1e-4)


def test_crossover_refuses_a_gain_that_never_crosses():
    with pytest.raises(ValueError):
        figures.crossover(lambda f: 0.5 + 0 * f)
    with pytest.raises(ValueError):
        figures.crossover(lambda f: np.full(np.shape(f), np.nan))


def test_first_cut_loop_gives_about_one_megahertz_and_sixty_degrees():
    def gain(f):
        return figures.loop_gain(f, 200e-6, figures.filter_impedance(f, 6.3e3, 95e-12, 7.3e-12), 160e6, 29.6875)

    unity, margin = figures.crossover(gain)
    assert unity == pytest.approx(1.0e6, rel=0.1)
    assert margin == pytest.approx(60, abs=4)
    # twice the pump current moves the crossing up by nearly a factor of two, not by four or one
    double, _ = figures.crossover(lambda f: 2 * gain(f))
    assert 1.6 < double / unity < 2.1


def test_filter_impedance_tends_to_its_capacitors():
    assert abs(figures.filter_impedance(1.0, 6.3e3, 95e-12, 7.3e-12)) == pytest.approx(1 / (2 * np.pi * 102.3e-12), rel=1e-3)
    assert abs(figures.filter_impedance(1e10, 6.3e3, 95e-12, 7.3e-12)) == pytest.approx(1 / (2 * np.pi * 1e10 * 7.3e-12), rel=1e-2)
    with pytest.raises(ValueError):
        figures.filter_impedance(1e6, 6.3e3, 95e-12, 7.3e-12, r3_ohm=3e3)


CURVE_PS = np.linspace(-200, 200, 801)


def test_detector_gain_of_a_straight_curve_is_its_slope():
    charge = 200e-6 * CURVE_PS * 1e-12
    phases = np.random.default_rng(1).normal(5e-12, 3e-12, 500)
    assert figures.detector_gain(phases, CURVE_PS * 1e-12, charge) == pytest.approx(200e-6, rel=1e-3)
    assert figures.detector_gain([2e-12], CURVE_PS * 1e-12, charge, spread_s=1e-12) == pytest.approx(200e-6, rel=1e-6)


def test_detector_gain_of_a_step_follows_the_spread():
    icp, step, spread = 200e-6, 20e-12, 4e-12
    charge = icp * (CURVE_PS * 1e-12 + step * np.sign(CURVE_PS))
    found = figures.detector_gain([0.0], CURVE_PS * 1e-12, charge, spread_s=spread, nodes=61)
    assert found == pytest.approx(icp * (1 + step * math.sqrt(2 / math.pi) / spread), rel=0.03)


def test_detector_gain_refuses_no_spread_or_a_short_curve():
    charge = 200e-6 * CURVE_PS * 1e-12
    with pytest.raises(ValueError):
        figures.detector_gain([1e-12, 1e-12], CURVE_PS * 1e-12, charge)
    with pytest.raises(ValueError):
        figures.detector_gain([190e-12], CURVE_PS * 1e-12, charge, spread_s=10e-12)
    with pytest.raises(ValueError):
        figures.detector_gain([0.0], CURVE_PS[::-1] * 1e-12, charge, spread_s=1e-12)


# reference spur

def test_reference_spur_of_a_known_ripple():
    # 1 fC of fundamental gives 0.3 uA of ripple current, 3 uV across 10 ohm, a beta of 3.2e-6 at 160 MHz/V
    level = figures.reference_spur_dbc(1e-15 + 0j, RATE, 10.0, 160e6)
    assert level == pytest.approx(20 * math.log10(160e6 * 2e-15 * RATE * 10 / RATE / 2), abs=1e-9)
    assert figures.reference_spur_dbc(2e-15j, RATE, 10.0, 160e6) - level == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ValueError):
        figures.reference_spur_dbc(complex("nan"), RATE, 10.0, 160e6)
