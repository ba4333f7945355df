import json
import math
from dataclasses import asdict

import numpy as np
import pytest

from polfrac.model import Blocks, Drive, Synthesiser, blend, prescaler_bits


def run(synthesiser, drive, cycles):
    return [synthesiser.cycle(drive) for _ in range(cycles)]


def paired(observation):
    """A pair completed in the period, inside the reset event's window or not."""
    return not math.isnan(observation.phase_error_s)


def accumulate(blocks, integer, fraction, gain, cycles, band, seed=1):
    """The logic's first-order accumulator around the model, with a fixed DTC gain."""
    synthesiser = Synthesiser(blocks, seed=seed)
    residue, p, code = 0, 0, 0
    errors = []
    for _ in range(cycles):
        errors.append(synthesiser.cycle(Drive(p=p, code=code, band=band)).phase_error_s)
        total = residue + fraction
        p, code, residue = integer - 28 + (total >> 24), (residue * gain) >> 24, total & (2 ** 24 - 1)
    return np.array(errors)


def test_nominal_covers_the_channels_with_rising_frequency():
    blocks = Blocks.nominal()
    assert blocks.frequency(15, 0.3) < 4.35e9 < 4.56e9 < blocks.frequency(0, 0.85)
    assert all(blocks.kvco(band, 0.575) > 0 for band in range(16))
    assert blocks.frequency(0, 0.575) > blocks.frequency(1, 0.575)
    assert 120e6 < blocks.kvco(8, 0.575) < 200e6


def test_integer_channel_locks_at_its_frequency():
    blocks = Blocks.nominal()
    observed = run(Synthesiser(blocks), Drive(p=2, band=6), 2500)
    assert observed[-1].frequency_hz == pytest.approx(30 * 150e6, abs=1e3)
    assert observed[-1].vctrl_v == pytest.approx(blocks.vctrl_for(6, 30 * 150e6), abs=1e-6)
    assert all(item.reset_event for item in observed[-100:])
    assert max(abs(item.phase_error_s) for item in observed[-100:]) < 1e-15


def test_slow_oscillator_gives_sign_one_and_raises_vctrl():
    blocks = Blocks.nominal()
    synthesiser = Synthesiser(blocks)
    # band 6 at mid-rail is below 30 times the reference
    observed = run(synthesiser, Drive(p=2, band=6), 800)
    ahead = [item for item in observed if paired(item)][3:20]
    assert ahead and all(item.sign == 1 and item.phase_error_s > 0 for item in ahead)
    assert observed[-1].vctrl_v > blocks.hold_mid_v


def test_fast_oscillator_gives_sign_zero_and_lowers_vctrl():
    blocks = Blocks.nominal()
    observed = run(Synthesiser(blocks), Drive(p=1, band=6), 800)
    late = [item for item in observed if paired(item)][3:20]
    assert late and all(item.sign == 0 and item.phase_error_s < 0 for item in late)
    assert observed[-1].vctrl_v < blocks.hold_mid_v


def test_dtc_cancels_the_residue_and_a_wrong_gain_does_not():
    blocks = Blocks.nominal()
    fraction = round(0.6875 * 2 ** 24)
    gain = round(1 / (29.6875 * 150e6) / 0.46e-12)
    right = accumulate(blocks, 29, fraction, gain, 4000, 7)[-500:]
    assert np.nanmax(np.abs(right)) < 0.5e-12
    wrong = accumulate(blocks, 29, fraction, gain // 2, 4000, 7)[-500:]
    assert np.nanmax(np.abs(wrong)) > 20e-12


def test_oscillator_waits_for_the_regulator():
    blocks = Blocks.nominal()
    synthesiser = Synthesiser(blocks)
    start = math.ceil(blocks.regulator_start_s * blocks.reference_hz)
    observed = run(synthesiser, Drive(p=0, band=6, pre_en=True), start + 20)
    assert all(item.frequency_hz == 0 and not item.count_edges_s for item in observed[:start - 1])
    assert observed[-1].frequency_hz > 4e9 and paired(observed[-1])


def test_prescaler_counts_a_thirty_second_of_the_output():
    blocks = Blocks.nominal()
    synthesiser = Synthesiser(blocks)
    run(synthesiser, Drive(p=0, band=6, hold=True), 1000)
    observed = run(synthesiser, Drive(p=0, band=6, hold=True, pre_en=True), 256)
    edges = sum(len(item.count_edges_s) for item in observed)
    expected = blocks.frequency(6, blocks.hold_mid_v) / 32 * 256 / blocks.reference_hz
    assert abs(edges - expected) <= 1
    assert all(0 <= time < 1 / blocks.reference_hz for item in observed for time in item.count_edges_s)
    frozen = run(synthesiser, Drive(p=0, band=6, hold=True, pre_en=False), 10)
    assert len({item.prescaler_bits for item in frozen}) == 1 and not any(item.count_edges_s for item in frozen)
    assert frozen[-1].prescaler_bits == prescaler_bits(synthesiser.prescaler)


def test_prescaler_ports_are_q2b_q1_q0():
    assert [prescaler_bits(q) for q in range(8)] == [4, 5, 6, 7, 0, 1, 2, 3]


def test_prescaler_flip_flops_start_at_4_and_the_count_clock_rises_from_7_to_0():
    synthesiser = Synthesiser(Blocks.nominal())
    assert synthesiser.prescaler == 4 and prescaler_bits(synthesiser.prescaler) == 0
    synthesiser.drive, synthesiser.counts = Drive(pre_en=True), []
    states, ports, counted = [], [], []
    for edge in range(10):
        synthesiser.time = edge * 1e-9
        synthesiser._cell2(0.0)
        states.append(synthesiser.prescaler)
        ports.append(prescaler_bits(synthesiser.prescaler))
        counted.append(len(synthesiser.counts))
    assert states == [5, 6, 7, 0, 1, 2, 3, 4, 5, 6]
    # the ports rise by one a counted edge and the count clock rises as they pass 3 to 4
    assert ports == [1, 2, 3, 4, 5, 6, 7, 0, 1, 2]
    assert counted == [0, 0, 0, 1, 1, 1, 1, 1, 1, 1] and synthesiser.counts == [pytest.approx(3e-9)]
    synthesiser.drive = Drive(pre_en=False)
    synthesiser._cell2(0.0)
    assert synthesiser.prescaler == 6


def test_hold_drives_vctrl_to_the_selected_level():
    blocks = Blocks.nominal()
    synthesiser = Synthesiser(blocks)
    for hsel, level in ((1, blocks.hold_low_v), (2, blocks.hold_high_v), (0, blocks.hold_mid_v)):
        observed = run(synthesiser, Drive(p=0, band=6, hold=True, hsel=hsel), 1500)
        assert observed[-1].vctrl_v == pytest.approx(level, abs=2e-3)


def test_a_late_modulus_change_waits_one_period():
    blocks = Blocks.nominal()
    synthesiser = Synthesiser(blocks)
    run(synthesiser, Drive(p=2, band=6), 2500)
    # in lock the raw edge sits half a period less the DTC delay after the logic's clock
    assert synthesiser.modulus == 30
    synthesiser.cycle(Drive(p=1, band=6))
    assert synthesiser.modulus == 29
    narrow = Blocks.nominal()
    narrow.modulus_window_s = 3.5e-9
    late = Synthesiser(narrow)
    run(late, Drive(p=2, band=6), 2500)
    late.cycle(Drive(p=1, band=6))
    assert late.modulus == 30
    late.cycle(Drive(p=1, band=6))
    assert late.modulus == 29


def test_same_seed_same_run_and_noise_is_seeded():
    blocks = Blocks.nominal()
    blocks.input_jitter_s = 1e-12
    first, again, other = (np.array([item.phase_error_s for item in run(Synthesiser(blocks, seed=seed), Drive(p=2, band=6), 1500)])
                           for seed in (3, 3, 4))
    assert np.array_equal(first, again, equal_nan=True)
    assert not np.array_equal(first, other, equal_nan=True)


def test_save_and_load_keep_every_value(tmp_path):
    blocks = Blocks.nominal("tt")
    blocks.leakage_a = np.array([1e-9, 2e-9, 3e-9])
    blocks.event_window_s = np.array([-375e-12, 410e-12])
    blocks.save(tmp_path / "blocks.json")
    loaded = Blocks.load(tmp_path / "blocks.json")
    assert loaded.corner == "tt"
    assert np.array_equal(loaded.vco_hz, blocks.vco_hz)
    assert np.array_equal(loaded.leakage_a, blocks.leakage_a)
    assert np.array_equal(loaded.event_window_s, [-375e-12, 410e-12])
    assert pair_at(loaded, 400e-12).reset_event and not pair_at(loaded, -400e-12).reset_event
    assert loaded.charge(3e-12) == blocks.charge(3e-12)


def test_garbled_blocks_fail(tmp_path):
    blocks = Blocks.nominal()
    record = tmp_path / "blocks.json"
    blocks.save(record)
    text = record.read_text()
    record.write_text(text.replace('"corner"', '"cornr"'))
    with pytest.raises((ValueError, TypeError)):
        Blocks.load(record)
    with pytest.raises(ValueError):
        Blocks(**{**asdict(Blocks.nominal()), "vco_hz": np.ones((15, 9))})
    with pytest.raises(ValueError):
        Blocks(**{**asdict(Blocks.nominal()), "charge_c": np.full(Blocks.nominal().charge_c.size, np.nan)})
    with pytest.raises(ValueError):
        Synthesiser(blocks).cycle(Drive(p=4))


@pytest.mark.parametrize("window", [None, [np.nan, 500e-12], [-500e-12, np.inf], [0.0, 500e-12], [1e-12, 500e-12],
                                    [-500e-12, 0.0], [-500e-12, -1e-12], [500e-12, -500e-12], [-500e-12],
                                    [-500e-12, 0.0, 500e-12]])
def test_a_missing_or_garbled_event_window_fails(window):
    with pytest.raises(ValueError):
        Blocks(**{**asdict(Blocks.nominal()), "event_window_s": window})


def test_blocks_saved_without_an_event_window_fail_to_load(tmp_path):
    record = Blocks.nominal().record()
    del record["event_window_s"]
    (tmp_path / "blocks.json").write_text(json.dumps(record))
    with pytest.raises(ValueError, match="event_window_s"):
        Blocks.load(tmp_path / "blocks.json")


def pair_at(blocks, phase):
    """The observation of one period whose only pair has the divider's edge phase after the reference's."""
    synthesiser = Synthesiser(blocks)
    synthesiser.pending = [synthesiser.period / 2 + phase]
    return synthesiser.cycle(Drive(en=False))


@pytest.mark.parametrize("low, high", [(-400e-12, 300e-12), (-300e-12, 400e-12)])
def test_reset_event_needs_the_pair_inside_the_window(low, high):
    blocks = Blocks(**{**asdict(Blocks.nominal()), "event_window_s": [low, high]})
    for edge, inward in ((low, 1), (high, -1)):
        inside, outside = pair_at(blocks, edge + inward * 1e-12), pair_at(blocks, edge - inward * 1e-12)
        assert inside.reset_event and not outside.reset_event
        # the pair beyond the window still completes in the model
        assert outside.phase_error_s == pytest.approx(edge - inward * 1e-12, abs=1e-18)
    # each edge is its own side's: the other side's magnitude, or half or twice its own, is not
    assert pair_at(blocks, -350e-12).reset_event == (low < -350e-12)
    assert pair_at(blocks, 350e-12).reset_event == (high > 350e-12)
    assert pair_at(blocks, low / 2).reset_event and not pair_at(blocks, 2 * low).reset_event
    assert pair_at(blocks, high / 2).reset_event and not pair_at(blocks, 2 * high).reset_event


def test_reset_event_window_holds_its_ends():
    wide = Blocks(**{**asdict(Blocks.nominal()), "event_window_s": [-1e-9, 1e-9]})
    for target in (-300e-12, 300e-12):
        phase = pair_at(wide, target).phase_error_s
        ends = [phase, 1e-9] if phase < 0 else [-1e-9, phase]
        assert pair_at(Blocks(**{**asdict(wide), "event_window_s": ends}), target).reset_event
        narrower = [np.nextafter(phase, 0), 1e-9] if phase < 0 else [-1e-9, np.nextafter(phase, 0)]
        assert not pair_at(Blocks(**{**asdict(wide), "event_window_s": narrower}), target).reset_event


def test_no_pair_no_reset_event():
    observed = Synthesiser(Blocks.nominal()).cycle(Drive(en=False))
    assert math.isnan(observed.phase_error_s) and not observed.reset_event


def test_charge_follows_the_pump_currents_at_the_channel():
    blocks = Blocks.nominal()
    assert blocks.charge(10e-12) == pytest.approx(2e-15)
    assert blocks.charge(-10e-12) == pytest.approx(-2e-15)
    assert blocks.charge(10e-12, icp=0) == pytest.approx(1e-15)
    # beyond the curve the leading output runs on at its own current
    assert blocks.charge(300e-12) - blocks.charge(200e-12) == pytest.approx(200e-6 * 100e-12)
    blocks.pump_up_a = np.array([220e-6, 200e-6, 180e-6])
    assert blocks.lock_phase(0.575) == pytest.approx(0, abs=1e-15)
    # more up current at low vctrl: the loop settles where the reference lags a little
    assert blocks.lock_phase(0.3) == pytest.approx(-20e-6 * 60e-12 / 200e-6, rel=0.05)
    assert blocks.lock_phase(0.85) == pytest.approx(20e-6 * 60e-12 / 200e-6, rel=0.05)


def signs_about(blocks, p, cycles=800):
    observed = run(Synthesiser(blocks), Drive(p=p, band=6), cycles)
    return [(item.phase_error_s, item.sign) for item in observed if paired(item)][3:20]


def test_sign_follows_the_measured_threshold():
    blocks = Blocks.nominal()
    # a slow oscillator gives phase errors of tens of ps; a threshold above them keeps the sign low
    slow = signs_about(blocks, 2)
    assert slow and all(sign == 1 for _, sign in slow)
    above = Blocks(**{**asdict(blocks), "sign_threshold_s": max(phase for phase, _ in slow) + 1e-12})
    assert all(sign == 0 for _, sign in signs_about(above, 2))
    # a threshold below the fast oscillator's negative errors turns its sign high: the comparison is phi > threshold
    fast = signs_about(blocks, 1)
    below = Blocks(**{**asdict(blocks), "sign_threshold_s": min(phase for phase, _ in fast) - 1e-12})
    assert all(sign == 1 for _, sign in signs_about(below, 1))


def test_sign_noise_is_seeded_and_flips_a_near_decision():
    blocks = Blocks.nominal()
    slow = signs_about(blocks, 2)
    near = Blocks(**{**asdict(blocks), "sign_threshold_s": float(np.median([phase for phase, _ in slow])),
                     "sign_noise_s": 50e-12})
    first, again = signs_about(near, 2), signs_about(near, 2)
    assert first == again
    assert {sign for _, sign in first} == {0, 1}
    with pytest.raises(ValueError):
        Blocks(**{**asdict(blocks), "sign_noise_s": -1e-12})


def locked_vctrl(blocks, drive, cycles=2500):
    return run(Synthesiser(blocks), drive, cycles)[-1]


def test_trim_current_scales_with_the_pump_code_and_sources_into_vcp():
    blocks = Blocks(**{**asdict(Blocks.nominal()), "trim_step_a": 40e-9})
    synthesiser = Synthesiser(blocks)
    synthesiser.running = False
    expected = {}
    for icp in (0, 8, 15):
        for trim in (10, -10):
            synthesiser.drive = Drive(icp=icp, trim=trim)
            synthesiser.powered = 1.0
            synthesiser.detector = 0
            expected[(icp, trim)] = synthesiser._forcing() * blocks.c2_f
    assert expected[(8, 10)] == pytest.approx(400e-9)
    assert expected[(8, -10)] == pytest.approx(-400e-9)
    assert expected[(0, 10)] == pytest.approx(400e-9 * 8 / 16)
    assert expected[(15, 10)] == pytest.approx(400e-9 * 23 / 16)


def test_positive_trim_moves_lock_toward_negative_phase():
    blocks = Blocks(**{**asdict(Blocks.nominal()), "trim_step_a": 40e-9})
    errors = {}
    for trim in (0, 20, -20):
        observed = run(Synthesiser(blocks), Drive(p=2, band=6, trim=trim), 3000)
        errors[trim] = np.mean([item.phase_error_s for item in observed[-200:]])
    # 20 codes of 40 nA over 200 uA at 150 MHz is 26.7 ps of phase on the linear nominal curve
    step = 20 * 40e-9 / 200e-6 / 150e6
    assert errors[0] == pytest.approx(0, abs=0.05e-12)
    assert errors[20] == pytest.approx(-step, rel=0.03)
    assert errors[-20] == pytest.approx(step, rel=0.03)


def test_blend_takes_each_value_a_share_of_the_way():
    first = Blocks.nominal("tt")
    second = Blocks(**{**asdict(first), "corner": "ss_hot", "dtc_delay_s": first.dtc_delay_s * 1.5, "r_ohm": 2 * first.r_ohm,
                       "charge_c": first.charge_c + 1e-15, "event_window_s": [-725e-12, 700e-12]})
    half = blend(first, second, 0.5)
    assert half.corner == "tt"
    assert half.event_window_s == pytest.approx((first.event_window_s + [-725e-12, 700e-12]) / 2)
    assert half.dtc_delay(1000) == pytest.approx(1.25 * first.dtc_delay(1000))
    assert half.r_ohm == pytest.approx(1.5 * first.r_ohm)
    assert half.charge(0.0) == pytest.approx(first.charge(0.0) + 0.5e-15)
    assert blend(first, second, 0.0).dtc_delay(1000) == pytest.approx(first.dtc_delay(1000))
    assert blend(first, second, 1.0).dtc_delay(1000) == pytest.approx(second.dtc_delay(1000))
    with pytest.raises(ValueError):
        blend(first, second, 1.5)
    with pytest.raises(ValueError):
        blend(first, Blocks(**{**asdict(first), "pump_vctrl_v": [0.3, 0.85], "pump_up_a": [2e-4, 2e-4],
                                "pump_dn_a": [2e-4, 2e-4], "leakage_a": [0.0, 0.0]}), 0.5)


def test_drift_moves_the_blocks_over_its_span(tmp_path):
    first = Blocks.nominal("tt")
    second = Blocks(**{**asdict(first), "corner": "ss_hot", "dtc_delay_s": first.dtc_delay_s * 1.2})
    drifting = Blocks(**{**asdict(first), "drift": {"blocks": second.record(), "start_s": 100 / 150e6,
                                                     "span_s": 400 / 150e6, "vco_shift_hz": -10e6}})
    drifting.save(tmp_path / "drift.json")
    synthesiser = Synthesiser(Blocks.load(tmp_path / "drift.json"))
    run(synthesiser, Drive(p=2, band=6), 100)
    assert synthesiser.blocks.dtc_delay(1000) == pytest.approx(first.dtc_delay(1000))
    run(synthesiser, Drive(p=2, band=6), 200)
    assert synthesiser.blocks.dtc_delay(1000) == pytest.approx(1.1 * first.dtc_delay(1000), rel=0.01)
    run(synthesiser, Drive(p=2, band=6), 300)
    assert synthesiser.blocks.dtc_delay(1000) == pytest.approx(second.dtc_delay(1000))
    assert synthesiser.blocks.frequency(6, 0.5) == pytest.approx(first.frequency(6, 0.5) - 10e6, abs=1e3)
    with pytest.raises(ValueError):
        Blocks(**{**asdict(first), "drift": {"blocks": second.record(), "start_s": 0.0}})


def test_plain_interpolation_and_fit_match_numpy_bit_for_bit():
    from polfrac.model import _interp, _polyval

    generator = np.random.default_rng(4)
    points = np.sort(generator.uniform(0.2, 1.0, 9))
    values = generator.normal(size=9) * 1e-4
    probes = np.concatenate([generator.uniform(0.0, 1.2, 500), points, [points[0] - 1e-9, points[-1] + 1e-9]])
    for x in probes.tolist():
        assert _interp(x, points.tolist(), values.tolist()) == float(np.interp(x, points, values))
    fit = np.polyfit(points, values, 3)
    for x in probes.tolist():
        assert _polyval(fit.tolist(), x) == float(np.polyval(fit, x))
    assert np.isnan(_interp(float("nan"), points.tolist(), values.tolist()))


def test_blocks_follow_a_curve_set_after_construction():
    blocks = Blocks.nominal()
    before = blocks.pump_currents(0.3)
    blocks.pump_up_a = np.array([220e-6, 200e-6, 180e-6])
    assert blocks.pump_currents(0.3)[0] == pytest.approx(220e-6) and before[0] == pytest.approx(200e-6)


def test_noise_draws_in_blocks_keep_the_generator_sequence():
    synthesiser = Synthesiser(Blocks.nominal(), seed=5)
    generator = np.random.default_rng(5)
    generator.integers(0, 28)
    drawn = [synthesiser._normal() for _ in range(2500)]
    assert drawn == [generator.standard_normal() for _ in range(2500)]

