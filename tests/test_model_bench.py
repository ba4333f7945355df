import dataclasses

import numpy as np
import pytest

from polfrac import model_bench as bench
from polfrac.measure import printed_values
from polfrac.model import Blocks


@pytest.fixture(scope="module")
def blocks():
    return Blocks.nominal()


def test_search_keeps_the_band_nearest_at_the_window_centre(blocks):
    for band in (0, 6, 15):
        hz = blocks.frequency(band, blocks.hold_mid_v) + 3e6
        assert bench.search_band(blocks, hz) == band


def test_pump_code_keeps_icp_times_kvco(blocks):
    levels = (0.45, 0.70)
    count_hz = 4 * blocks.reference_hz / 256
    band = 8
    difference = int(blocks.frequency(band, levels[1]) // count_hz) - int(blocks.frequency(band, levels[0]) // count_hz)
    # a reference that asks for exactly (8 + 4) times the difference gives code 4
    assert bench.pump_code(blocks, band, levels, 12 * difference / 16) == 4
    assert bench.pump_code(blocks, band, levels, 8 * difference / 16) == 0
    # a higher gain band needs a lower code for the same reference
    low = bench.pump_code(blocks, 15, levels, 20)
    high = bench.pump_code(blocks, 0, levels, 20)
    assert blocks.kvco(0, 0.575) > blocks.kvco(15, 0.575) and high < low


def test_pump_code_refuses_a_band_with_no_gain(blocks):
    flat = dataclasses.replace(blocks, vco_hz=np.repeat(blocks.vco_hz[:, 4:5], blocks.vco_vctrl.size, axis=1))
    with pytest.raises(bench.BenchError):
        bench.pump_code(flat, 8, (0.45, 0.70), 20)


def test_mismatch_moves_lock_by_its_offset_either_way(blocks):
    centre = bench.lock_phase(blocks, blocks.hold_mid_v, 8)
    assert abs(centre) < 0.1e-12
    for offset in (5.5e-12, -5.5e-12):
        moved = bench.lock_phase(bench.with_mismatch(blocks, offset), blocks.hold_mid_v, 8)
        assert moved - centre == pytest.approx(offset, rel=0.02)


def test_window_ends_sit_at_their_vctrl(blocks):
    band = bench.search_band(blocks, bench.MIDDLE_N * blocks.reference_hz)
    low, high = bench.window_ends(blocks, band)
    assert blocks.vctrl_for(band, low * blocks.reference_hz) == pytest.approx(bench.WINDOW_END_V[0], abs=0.01)
    assert blocks.vctrl_for(band, high * blocks.reference_hz) == pytest.approx(bench.WINDOW_END_V[1], abs=0.01)
    assert low < bench.MIDDLE_N < high


def test_record_resolves_its_offset():
    assert bench.record_length(465e3, 150e6) == 4096
    assert bench.record_length(100e3, 150e6) == 8192
    assert bench.record_length(-100e3, 150e6) == 8192


def test_band_edges_cover_the_channels_once_each_end(blocks):
    edges = bench.band_edges(blocks, (0.45, 0.70), 20)
    assert min(item.output_hz for item in edges) == pytest.approx(bench.LOWEST_HZ)
    assert max(item.output_hz for item in edges) == pytest.approx(bench.HIGHEST_HZ)
    bands = [item.band for item in edges]
    assert all(bands.count(band) <= 2 for band in set(bands))
    assert all(bench.WINDOW_V[0] - 0.2 < item.vctrl < bench.WINDOW_V[1] + 0.2 for item in edges)


def test_bandwidth_of_the_linear_first_cut(blocks):
    target = bench.Channel(29.6875 * blocks.reference_hz, 7, blocks.vctrl_for(7, 29.6875 * blocks.reference_hz), 8)
    unity, margin, gain = bench.bandwidth(blocks, target, [0.0], 2e-12)
    assert gain == pytest.approx(200e-6, rel=1e-3)
    assert 0.7e6 < unity < 1.4e6 and 45 < margin < 70
    # out beyond the linear range the reset step adds gain, and the crossing moves up
    wide, _, more = bench.bandwidth(blocks, target, [-40e-12, 40e-12], 2e-12)
    assert more > 1.5 * gain and wide > 1.2 * unity


def test_bandwidth_reads_no_slope_from_a_wiggle_finer_than_the_curve_resolves(blocks):
    target = bench.Channel(29.6875 * blocks.reference_hz, 7, blocks.vctrl_for(7, 29.6875 * blocks.reference_hz), 8)
    phase = np.asarray(blocks.charge_phase_s)
    fine = np.linspace(-30e-12, 30e-12, 121)
    phase = np.union1d(phase, fine)
    charge = np.interp(phase, blocks.charge_phase_s, blocks.charge_c)
    icp = blocks.icp_up_a
    # 0.5 ps times Icp of wiggle with a 2.5 ps period, as the drawn detector's curve at tt
    wiggled = charge + 0.5e-12 * icp * np.sin(2 * np.pi * phase / 2.5e-12) * (np.abs(phase) < 30e-12)
    rough = dataclasses.replace(blocks, charge_phase_s=phase, charge_c=wiggled)
    _, _, gain = bench.bandwidth(rough, target, [0.0], 0.4e-12)
    assert gain == pytest.approx(200e-6, rel=0.1)


def test_bandwidth_reads_the_gain_at_the_sign_threshold(blocks):
    target = bench.Channel(29.6875 * blocks.reference_hz, 7, blocks.vctrl_for(7, 29.6875 * blocks.reference_hz), 8)
    phase = np.asarray(blocks.charge_phase_s)
    charge = np.asarray(blocks.charge_c)
    # twice the slope beyond +10 ps: the trim holds lock at the threshold, so that slope is the loop's
    bent = np.where(phase > 10e-12, charge + (phase - 10e-12) * blocks.icp_up_a, charge)
    for threshold, expected in ((20e-12, 400e-6), (-20e-12, 200e-6)):
        moved = dataclasses.replace(blocks, charge_c=bent, sign_threshold_s=threshold)
        _, _, gain = bench.bandwidth(moved, target, [0.0], 2e-12)
        assert gain == pytest.approx(expected, rel=0.02)


def test_tuning_curve_is_held_beyond_its_points(blocks):
    low, high = blocks.vco_vctrl[0], blocks.vco_vctrl[-1]
    assert blocks.frequency(7, low - 5.0) == blocks.frequency(7, low)
    assert blocks.frequency(7, high + 5.0) == blocks.frequency(7, high)
    assert blocks.kvco(7, high + 0.1) == 0.0 and blocks.kvco(7, 0.575) > 0
    with pytest.raises(ValueError):
        blocks.vctrl_for(7, blocks.frequency(7, high) + 50e6)


def steep(blocks):
    """The nominal blocks with a curve 1.4 times Icp through zero, as the drawn detector's."""
    return dataclasses.replace(blocks, charge_c=1.4 * np.asarray(blocks.charge_c))


@pytest.mark.parametrize("target", [25e-12, -25e-12, 30.2e-12, -19.8e-12])
def test_lock_before_trim_is_placed_at_its_target(blocks, target):
    curved = steep(blocks)
    for vctrl, icp in ((0.31, 2), (0.84, 12)):
        moved, offset = bench.placed(curved, vctrl, icp, target)
        assert bench.lock_phase(moved, vctrl, icp) == pytest.approx(target, abs=0.02e-12)
        # the offset is the charge a period over the mean Icp, larger than the lock's move on a steep curve
        assert abs(offset) > abs(target) * 1.3


def trace(cycles, done_at, gains, errors_s, record):
    cal_done = np.zeros(cycles, int)
    cal_done[done_at:] = 1
    gain = np.full(cycles, gains[0] * 16.0)
    gain[done_at] = gains[0] * 16
    gain[done_at + 1:] = gains[1] * 16
    errors = np.full(cycles, np.nan)
    errors[-record:] = errors_s
    state = np.full(cycles, 4)
    state[:40] = 0
    return {"error": None, "trace": {"cal_done": cal_done, "gain": gain, "phase_error_s": errors, "state": state}}


def sweep_item(blocks, division=29.3, record=1000):
    return {"name": "case", "division": division, "record": record, "blocks": blocks}


def test_calibration_known_answer_and_the_worse_of_cal_done_and_the_end(blocks):
    item = sweep_item(dataclasses.replace(blocks, sign_threshold_s=4e-12))
    codes = bench.cosim.codes_per_period(blocks, 29, bench.words(29.3)[1])
    # 1% off at cal_done, 0.2% at the end, then the other way round
    for first, last, worst in ((1.01, 0.998, 1.0), (0.998, 1.01, 1.0), (1.02, 1.02, 2.0)):
        found = bench.calibration_of(trace(5000, 2000, (first * codes, last * codes), 6.5e-12, 1000), item)
        assert found["gain_error_pct"] == pytest.approx(worst, rel=1e-3)
        assert found["cal_done"] == 2000 and found["active"] == 40
        assert found["residual_s"] == pytest.approx(2.5e-12)
    # the residual keeps its sign: a lock below the threshold reads negative
    found = bench.calibration_of(trace(5000, 2000, (codes, codes), 1.5e-12, 1000), item)
    assert found["residual_s"] == pytest.approx(-2.5e-12)
    # half the gain is a 50% error, not a pass
    found = bench.calibration_of(trace(5000, 2000, (codes / 2, codes / 2), 4e-12, 1000), item)
    assert found["gain_error_pct"] == pytest.approx(50.0)


def test_calibration_refuses_a_run_with_no_cal_done_or_a_late_one(blocks):
    item = sweep_item(blocks)
    codes = bench.cosim.codes_per_period(blocks, 29, bench.words(29.3)[1])
    record = trace(5000, 2000, (codes, codes), 0.0, 1000)
    record["trace"]["cal_done"][:] = 0
    with pytest.raises(bench.BenchError):
        bench.calibration_of(record, item)
    with pytest.raises(bench.BenchError):
        bench.calibration_of(trace(5000, 4500, (codes, codes), 0.0, 1000), item)
    gap = trace(5000, 2000, (codes, codes), 0.0, 1000)
    gap["trace"]["phase_error_s"][-3] = np.nan
    with pytest.raises(bench.BenchError):
        bench.calibration_of(gap, item)
    failed = trace(5000, 2000, (codes, codes), 0.0, 1000)
    failed["error"] = "RuntimeError: stopped"
    with pytest.raises(bench.BenchError):
        bench.calibration_of(failed, item)


def test_gain_error_and_signed_trim():
    assert bench.gain_error_pct(490.0, 500.0) == pytest.approx(2.0)
    assert bench.gain_error_pct(510.0, 500.0) == pytest.approx(2.0)
    with pytest.raises(bench.BenchError):
        bench.gain_error_pct(500.0, 0.0)
    assert [bench.signed_trim(raw) for raw in (0, 1, 63, 64, 127, 128, 255)] == [0, 1, 63, 64, 127, -128, -1]


def test_sweep_starts_from_the_reset_preset_and_places_the_window_ends(blocks, tmp_path):
    curved = dataclasses.replace(steep(blocks), sign_threshold_s=5e-12)
    levels = (0.45, 0.70)
    sweep = bench.sweep_cases(curved, 20, tmp_path, levels)
    for item in sweep:
        written = {step["addr"] for step in item["case"]["steps"] if step["do"] == "write"}
        assert not written & {bench.cosim.GAIN_PRESET, bench.cosim.KVCO_REFERENCE}
    ends = {item["name"]: item for item in sweep if item["placed_at"] is not None}
    assert sorted(ends) == ["high_minus", "high_plus", "low_minus", "low_plus"]
    for name, item in ends.items():
        assert item["placed_at"] == pytest.approx(5e-12 + (25e-12 if name.endswith("plus") else -25e-12))
        target = bench.channel(curved, item["division"] * curved.reference_hz, levels, 20, item["band"])
        loaded = Blocks.load(item["case"]["blocks"])
        assert bench.lock_phase(loaded, target.vctrl, target.icp) == pytest.approx(item["placed_at"], abs=0.02e-12)
    vctrls = sorted(bench.channel(curved, item["division"] * curved.reference_hz, levels, 20, item["band"]).vctrl
                    for item in ends.values())
    assert vctrls[0] == pytest.approx(bench.WINDOW_END_V[0], abs=0.01)
    assert vctrls[-1] == pytest.approx(bench.WINDOW_END_V[1], abs=0.01)


def test_start_steps_write_a_preset_only_when_given(blocks):
    plain = bench.cosim.start_steps(blocks, 29, 0.5, reference=20)
    assert not any(step.get("addr") == bench.cosim.GAIN_PRESET for step in plain)
    given = bench.cosim.start_steps(blocks, 29, 0.5, gain=400, reference=20)
    assert {"do": "write", "addr": bench.cosim.GAIN_PRESET, "data": 400} in given


def test_lock_runs_write_only_the_channel(blocks):
    steps = bench.lock_case(blocks, 29, 0.6875)["steps"]
    written = {step["addr"] for step in steps if step["do"] == "write"}
    assert written == {bench.cosim.INTEGER, bench.cosim.FRACTION_HIGH, bench.cosim.FRACTION_LOW, bench.cosim.CONTROL}
    given = bench.cosim.start_steps(blocks, 29, 0.5, reference=15)
    assert {"do": "write", "addr": bench.cosim.KVCO_REFERENCE, "data": 15} in given


def reset_channel(blocks, icp):
    hz = 29.6875 * blocks.reference_hz
    return bench.Channel(hz, 7, blocks.vctrl_for(7, hz), icp)


@pytest.mark.parametrize("order", [(4, 12), (12, 4)])
def test_reset_loops_give_the_lowest_and_highest_bandwidth_and_least_margin(blocks, capsys, order):
    deviations = {"integer": np.zeros(1)}
    single = {icp: bench.bandwidth(blocks, reset_channel(blocks, icp), [0.0], 2e-12) for icp in order}
    locked = {f"N {index}": reset_channel(blocks, icp) for index, icp in enumerate(order)}
    problems = []
    bench.reset_loops(blocks, locked, 2, deviations, 2e-12, problems)
    output = capsys.readouterr().out
    assert problems == []
    assert single[12][0] > 1.3 * single[4][0]
    assert printed_values(output, "reset_bw_mhz") == pytest.approx([single[4][0] / 1e6, single[12][0] / 1e6], rel=1e-5)
    assert printed_values(output, "reset_pm_deg") == pytest.approx([min(single[4][1], single[12][1])], rel=1e-5)


def test_reset_loops_print_nothing_when_a_lock_run_is_missing_or_no_spread(blocks, capsys):
    locked = {"N 0": reset_channel(blocks, 8)}
    problems = []
    bench.reset_loops(blocks, locked, 2, {"integer": np.zeros(1)}, 2e-12, problems)
    bench.reset_loops(blocks, locked, 1, {"integer": np.zeros(1)}, None, problems)
    assert "reset_bw_mhz" not in capsys.readouterr().out
    assert len(problems) == 2 and "1 of 2" in problems[0]


def test_perturbation_moves_lock_35_ps_a_volt_and_scales_the_dtc(blocks):
    curved = steep(blocks)
    moved = bench.perturbed(curved, 35e-12, 1.25)
    for vctrl in (0.30, 0.85):
        shift = bench.lock_phase(moved, vctrl, 8) - bench.lock_phase(curved, vctrl, 8)
        assert shift == pytest.approx(35e-12 * (vctrl - blocks.hold_mid_v), rel=0.05)
    assert bench.lock_phase(moved, blocks.hold_mid_v, 8) == pytest.approx(bench.lock_phase(curved, blocks.hold_mid_v, 8), abs=0.05e-12)
    ratio = bench.cosim.codes_per_period(curved, 29, 0.5) / bench.cosim.codes_per_period(moved, 29, 0.5)
    assert ratio == pytest.approx(1.25, rel=0.01)
    # the other way round moves the other way
    back = bench.perturbed(curved, -35e-12, 1.0)
    assert bench.lock_phase(back, 0.85, 8) - bench.lock_phase(curved, 0.85, 8) == pytest.approx(-35e-12 * 0.275, rel=0.05)
    with pytest.raises(bench.BenchError):
        bench.perturbed(dataclasses.replace(curved, on_time_s=0.0))


def test_drift_case_crosses_the_window(blocks, tmp_path):
    end = bench.perturbed(steep(blocks), 35e-12, 1.1)
    item = bench.drift_case(steep(blocks), end, 20, tmp_path, (0.45, 0.70))
    assert item["start_vctrl"] == pytest.approx(bench.WINDOW_END_V[0], abs=0.01)
    assert item["end_vctrl"] == pytest.approx(bench.WINDOW_END_V[1], abs=0.01)
    loaded = Blocks.load(item["case"]["blocks"])
    assert loaded.drift["span_s"] == bench.DRIFT_S
    drift_end = bench.SWEEP_LEAD_CYCLES + round(bench.DRIFT_S * 150e6)
    settle = round(bench.DRIFT_SETTLE_S * 150e6)
    assert item["drift_end"] == drift_end and item["settle"] == settle and settle > item["record"]
    # the drift starts at a fixed cycle, so no output ends its lead
    assert item["case"]["steps"][-1] == {"do": "run", "cycles": drift_end + settle}


def drift_record(item, gains, cycles=None):
    cycles = item["cycles"] if cycles is None else cycles
    gain = np.full(cycles, gains[0] * 16.0)
    gain[item["drift_end"] - 1] = gains[1] * 16
    gain[item["drift_end"]:] = gains[2] * 16
    gain[item["drift_end"] + item["settle"] - 1:] = gains[3] * 16
    return {"error": None, "trace": {"gain": gain, "lock": np.ones(cycles, int)}}


def test_drift_gains_at_the_drift_end_and_after_the_settle_time():
    item = {"name": "drift", "drift_end": 5000, "settle": 3000, "record": 1000, "cycles": 8000}
    at_end, settled, head = bench.drift_gains(drift_record(item, (300.0, 310.5, 305.0, 309.25)), item)
    assert (at_end, settled) == (310.5, 309.25)
    # the record follows the drift's end
    assert len(head["trace"]["gain"]) == 6000 and head["trace"]["gain"][-1] == 305.0 * 16
    at_end, settled, _ = bench.drift_gains(drift_record(item, (300.0, 309.25, 305.0, 310.5)), item)
    assert (at_end, settled) == (309.25, 310.5)


@pytest.mark.parametrize("garble", ["short", "long", "error"])
def test_drift_gains_refuse_a_run_of_another_length_or_a_failed_one(garble):
    item = {"name": "drift", "drift_end": 5000, "settle": 3000, "record": 1000, "cycles": 8000}
    record = drift_record(item, (300.0, 310.0, 305.0, 309.0), {"short": 7999, "long": 8001}.get(garble))
    if garble == "error":
        record["error"] = "RuntimeError: stopped"
    with pytest.raises(bench.BenchError):
        bench.drift_gains(record, item)


def test_sweep_lead_ends_at_cal_done_with_its_cap(blocks):
    steps = bench.sweep_steps(blocks, 29.3, None, bench.SWEEP_LEAD_CYCLES, 4096)
    assert steps[-1] == {"do": "run", "cycles": bench.SWEEP_LEAD_CYCLES, "until": ["cal_done", "cal_incomplete"], "then": 4096}
    assert bench.SWEEP_LEAD_CYCLES == 48000
    whole = bench.sweep_steps(blocks, 29.3, None, 1000, 4096, stop=())
    assert whole[-1] == {"do": "run", "cycles": 5096}


def test_lead_end_needs_cal_done(monkeypatch):
    item = {"name": "case"}
    assert bench.lead_end({"error": None, "marks": {"cal_done": 17968}}, item) == 17968
    for record in ({"error": None, "marks": {}}, {"error": None}, {"error": "RuntimeError: stopped", "marks": {"cal_done": 10}}):
        with pytest.raises(bench.BenchError):
            bench.lead_end(record, item)
    # an output that ends the lead without cal_done fails the run, and is named
    monkeypatch.setattr(bench, "SWEEP_STOP", ("cal_done", "cal_incomplete"))
    with pytest.raises(bench.BenchError, match="cal_incomplete at cycle 9000"):
        bench.lead_end({"error": None, "marks": {"cal_incomplete": 9000}}, item)

