import dataclasses

import numpy as np
import pytest

from polfrac import cosim, logic_bench
from polfrac.model import Blocks


def trace(cycles, lock_at=None, missing=(), phase_s=0.0):
    lock = np.zeros(cycles, dtype=int)
    if lock_at is not None:
        lock[lock_at:] = 1
    events = np.ones(cycles, dtype=int)
    events[list(missing)] = 0
    return {"lock": lock, "reset_event": events, "phase_error_s": np.full(cycles, phase_s),
            "lol": np.zeros(cycles, dtype=int), "cal_fail": np.zeros(cycles, dtype=int),
            "cal_done": np.ones(cycles, dtype=int)}


def test_clean_run_counts_back_to_the_last_miss():
    events = [1, 0, 1, 1, 1, 0, 1, 1]
    assert logic_bench.clean_run_before(events, 5) == 3
    assert logic_bench.clean_run_before(events, 8) == 2
    assert logic_bench.clean_run_before([1, 1, 1], 3) == 3


def test_lock_after_four_clean_windows_passes():
    record = trace(3000, lock_at=1024 + 500, missing=[499])
    problems, lock = logic_bench.lock_problems(record)
    assert problems == [] and lock == 1524


def test_lock_one_window_early_is_caught():
    record = trace(3000, lock_at=1524 - 256, missing=[499])
    problems, _ = logic_bench.lock_problems(record)
    assert any("768 cycles" in problem for problem in problems)


def test_clean_events_count_from_the_loop_close():
    record = trace(3000, lock_at=1600 + 768)
    record["state"] = np.where(np.arange(3000) < 1600, 2, 4)
    problems, _ = logic_bench.lock_problems(record)
    assert any("768 cycles" in problem for problem in problems)
    record["lock"][:] = 0
    record["lock"][1600 + 1024:] = 1
    assert logic_bench.lock_problems(record)[0] == []


def test_lock_time_limit_counts_from_the_start():
    # 4500 cycles is 30.0 us; one cycle more is over the limit
    assert logic_bench.lock_problems(trace(5000, lock_at=4499))[0] == []
    late = logic_bench.lock_problems(trace(5000, lock_at=4500))[0]
    assert late and "30.0" in late[0]
    assert logic_bench.lock_problems(trace(6000, lock_at=4499 + 1000), start=1000)[0] == []
    assert logic_bench.lock_problems(trace(6000, lock_at=4500 + 1000), start=1000)[0]


def test_lock_on_a_large_phase_error_is_no_lock():
    problems, _ = logic_bench.lock_problems(trace(3000, lock_at=2000, phase_s=150e-12))
    assert any("150 ps" in problem for problem in problems)
    problems, _ = logic_bench.lock_problems(trace(3000, lock_at=2000, phase_s=-150e-12))
    assert any("150 ps" in problem for problem in problems)


def test_no_lock_is_reported():
    problems, lock = logic_bench.lock_problems(trace(3000))
    assert problems == ["no lock"] and lock is None


def test_hold_catches_a_dropped_lock_and_flags():
    record = trace(3000, lock_at=1500)
    assert logic_bench.hold_problems(record, 1500) == []
    record["lock"][2000:2010] = 0
    record["cal_fail"][2500] = 1
    problems = logic_bench.hold_problems(record, 1500)
    assert any("10 cycles" in problem for problem in problems) and "cal_fail" in problems


def updates(held, gaps, step=4):
    """A gain trace that holds a gain and then steps away from it and back, gaps apart."""
    gain = np.full(1000 + sum(gaps) + 10, held)
    cycle = 1000
    for index, gap in enumerate(gaps):
        gain[cycle:] += step if index % 2 == 0 else -step
        cycle += gap
    gain[cycle:] += step if len(gaps) % 2 == 0 else -step
    return gain


def test_pair_epochs_below_512_codes_are_1024_cycles():
    # 487.5 codes, the nominal gain; the step back lands on the same gain, so every epoch is a pair epoch
    assert logic_bench.update_problems({"gain": updates(7800, [1024, 1030])}) == []
    problems = logic_bench.update_problems({"gain": updates(7800, [1024, 1023])})
    assert len(problems) == 1 and problems[0].startswith("1 ") and "at cycle 3047" in problems[0]
    assert "1023 cycles" in problems[0] and "epoch is 1024" in problems[0]
    # a neighbour epoch's 256 cycles is far too short here
    assert logic_bench.update_problems({"gain": updates(7800, [256])})
    assert logic_bench.update_problems({"gain": updates(8180, [1023])})


def test_neighbour_epochs_at_512_codes_and_above_are_256_cycles():
    # 775 codes, the fast corner's gain
    assert logic_bench.update_problems({"gain": updates(12400, [256, 300])}) == []
    problems = logic_bench.update_problems({"gain": updates(12400, [256, 255])})
    assert len(problems) == 1 and "at cycle 1511" in problems[0] and "epoch is 256" in problems[0]
    # a gain of 512 codes exactly takes neighbour epochs, a sixteenth below takes pair epochs
    assert logic_bench.update_problems({"gain": updates(8188, [256], step=4)}) == []
    assert logic_bench.update_problems({"gain": updates(8187, [256], step=4)})


def test_epoch_follows_the_gain_held_before_each_update():
    # up across 512 codes: the epoch after the first step runs at the wide gain, so 256 cycles pass
    assert logic_bench.update_problems({"gain": updates(8180, [256], step=16)}) == []
    # down across it: the epoch runs below 512 codes and needs 1024 cycles
    problems = logic_bench.update_problems({"gain": updates(8196, [256], step=-8)})
    assert problems and "epoch is 1024" in problems[0]


def test_gain_change_before_the_start_is_ignored():
    gain = np.array([0] * 5 + [7800] * 20 + [7804] * 10)
    assert logic_bench.update_problems({"gain": gain}, start=10) == []
    assert logic_bench.update_problems({"gain": gain})


def test_update_check_without_a_gain_trace_fails():
    with pytest.raises(KeyError):
        logic_bench.update_problems({"shifted": np.zeros(10, dtype=int)})


def test_channel_words_for_a_frequency():
    blocks = Blocks.nominal()
    assert logic_bench.channel(4.455e9, blocks) == (29, round(0.7 * (1 << 24)))
    assert logic_bench.channel(4.5e9, blocks) == (30, 0)


def test_failure_case_needs_cal_fail_and_the_hold_at_centre():
    record = {"trace": {"cal_fail": np.array([0, 1]), "lock": np.array([0, 0]), "cal_done": np.array([0, 0]),
                        "hold": np.array([1, 1]), "hsel": np.array([0, 0])}}
    assert logic_bench.check_failure(record, None) == []
    record["trace"]["hsel"] = np.array([0, 2])
    assert logic_bench.check_failure(record, None) == ["loop not held at the window centre"]
    record["trace"]["cal_fail"] = np.array([0, 0])
    assert "no cal_fail" in logic_bench.check_failure(record, None)


def test_gain_error_against_codes_per_period():
    blocks = Blocks.nominal()
    codes = cosim.codes_per_period(blocks, 30, 0)
    assert logic_bench.gain_error(16 * codes, blocks, 30, 0) == pytest.approx(0.0, abs=1e-12)
    assert logic_bench.gain_error(16 * codes * 1.01, blocks, 30, 0) == pytest.approx(0.01, rel=1e-9)
    assert logic_bench.gain_error(16 * codes * 0.5, blocks, 30, 0) == pytest.approx(-0.5, rel=1e-9)


def test_gain_judged_at_cal_done_and_at_the_end():
    blocks = Blocks.nominal()
    good = round(16 * cosim.codes_per_period(blocks, 29, 0.7))
    trace = {"cal_done": np.array([0, 0, 1, 1, 1]), "gain": np.full(5, good)}
    assert logic_bench.gain_problems(trace, blocks, 29, 0.7) == []
    # 1% low when cal_done rises, right at the end
    trace["gain"] = np.array([0, 0, round(good * 0.99), good, good])
    problems = logic_bench.gain_problems(trace, blocks, 29, 0.7)
    assert len(problems) == 1 and "at cal_done" in problems[0] and ", -0.99% off" in problems[0]
    # right when cal_done rises, 1% high at the end
    trace["gain"] = np.array([0, 0, good, good, round(good * 1.01)])
    problems = logic_bench.gain_problems(trace, blocks, 29, 0.7)
    assert len(problems) == 1 and "at the end" in problems[0] and ", +1.0" in problems[0]
    trace["cal_done"] = np.zeros(5, dtype=int)
    assert logic_bench.gain_problems(trace, blocks, 29, 0.7) == ["no cal_done"]


def test_trim_bits_are_twos_complement():
    assert logic_bench.signed_trim(0) == 0
    assert logic_bench.signed_trim(64) == 64
    assert logic_bench.signed_trim(127) == 127
    assert logic_bench.signed_trim(128) == -128
    assert logic_bench.signed_trim(255) == -1
    assert logic_bench.signed_trim(0b10100110) == -90
    with pytest.raises(ValueError):
        logic_bench.signed_trim(256)
    with pytest.raises(ValueError):
        logic_bench.signed_trim(-1)


def test_dtc_step_variants_give_the_corners_codes_per_period():
    blocks = Blocks.nominal()
    slow = logic_bench.with_dtc_step(blocks, logic_bench.SLOW_DTC_STEP_S)
    fast = logic_bench.with_dtc_step(blocks, logic_bench.FAST_DTC_STEP_S)
    # one period at 4.455 GHz over 0.734 and 0.290 ps a code
    assert cosim.codes_per_period(slow, 29, 0.7) == pytest.approx(305.8, abs=0.5)
    assert cosim.codes_per_period(fast, 29, 0.7) == pytest.approx(775.2, abs=0.5)
    assert slow.dtc_delay_s[0] == blocks.dtc_delay_s[0]


def test_offset_blocks_move_lock_and_the_trim_brings_it_back():
    blocks = Blocks.nominal()
    plus = logic_bench.with_offset(blocks, 8e-12, 25e-12)
    assert plus.lock_phase(0.575) == pytest.approx(33e-12, abs=0.2e-12)
    minus = logic_bench.with_offset(blocks, -8e-12, -25e-12)
    assert minus.lock_phase(0.575) == pytest.approx(-33e-12, abs=0.2e-12)
    # a positive code sources current into vcp and moves lock toward negative phase by 0.7 ps
    assert plus.trim_step_a > 0
    assert plus.lock_phase(0.575, trim_current=plus.trim_step_a) == pytest.approx(32.3e-12, abs=0.2e-12)
    assert plus.lock_phase(0.575, trim_current=47 * plus.trim_step_a) == pytest.approx(0.1e-12, abs=0.3e-12)


def trim_record(cycles=4000, done_at=1500, trim_bits=5, phase_s=0.3e-12):
    record = trace(cycles, lock_at=1100, phase_s=phase_s)
    record["state"] = np.full(cycles, 5)
    record["state"][:50] = 3
    record["cal_done"] = np.where(np.arange(cycles) >= done_at, 1, 0)
    record.update({"trim": np.full(cycles, trim_bits), "sign": np.ones(cycles, dtype=int),
                   "gain": np.full(cycles, round(16 * cosim.codes_per_period(Blocks.nominal(), 29, 0.7))),
                   "shifted": np.zeros(cycles, dtype=int), "band": np.full(cycles, 7),
                   "frequency_hz": np.full(cycles, 29.7 * 150e6)})
    return {"trace": record}


def test_trim_check_passes_a_settled_trim():
    assert logic_bench.check_trim(trim_record(), Blocks.nominal(), 29, 0.7, steps_needed=5) == []


def test_trim_check_catches_a_limit_cycle_an_offset_and_a_wrong_code():
    blocks = Blocks.nominal()
    record = trim_record()
    record["trace"]["trim"][1500::200] = 6
    problems = logic_bench.check_trim(record, blocks, 29, 0.7, steps_needed=5)
    assert any("limit cycle" in problem for problem in problems)
    record = trim_record()
    record["trace"]["trim"][1600:] = 6
    record["trace"]["trim"][2400:] = 7
    record["trace"]["trim"][3200:] = 6
    problems = logic_bench.check_trim(record, blocks, 29, 0.7, steps_needed=5)
    assert any("stepped 3 times" in problem for problem in problems)
    record = trim_record(phase_s=2.5e-12)
    assert any("+2.50 ps" in problem for problem in logic_bench.check_trim(record, blocks, 29, 0.7))
    record = trim_record(phase_s=-2.5e-12)
    assert any("-2.50 ps" in problem for problem in logic_bench.check_trim(record, blocks, 29, 0.7))
    # measured from the threshold, not from zero
    record = trim_record(phase_s=2.5e-12)
    assert logic_bench.check_trim(record, blocks, 29, 0.7, threshold_s=2e-12) == []
    # within one trim step of the threshold, not the old 2 ps
    record = trim_record(phase_s=1.0e-12)
    assert any("+1.00 ps" in problem for problem in logic_bench.check_trim(record, blocks, 29, 0.7))
    record = trim_record(phase_s=-0.6e-12)
    assert logic_bench.check_trim(record, blocks, 29, 0.7) == []
    # code -5 (bits 251) where +5 is needed
    record = trim_record(trim_bits=251)
    assert any("trim -5, not near 5" in problem for problem in logic_bench.check_trim(record, blocks, 29, 0.7, steps_needed=5))


def test_leak_steps_grow_as_the_pump_code_falls():
    blocks = Blocks.nominal()
    steps = logic_bench.leak_steps(blocks, 8e-12, 25e-12, 0.0)
    assert steps(8) == round(33 / 0.7)
    # at code 0 the pump carries half its code-8 current, so the leak moves lock twice as far
    assert steps(0) == round(58 / 0.7)
    assert steps(15) == round((8 + 25 * 16 / 23) / 0.7)
    assert logic_bench.leak_steps(blocks, 8e-12, 25e-12, 2e-12)(8) == round(31 / 0.7)


def test_trim_check_takes_the_needed_code_at_the_pump_code_in_use():
    blocks = Blocks.nominal()
    needed = logic_bench.leak_steps(blocks, 0.0, 1.75e-12, 0.0)
    for code, bits, good in ((8, 2, True), (0, 5, True), (8, 5, False), (0, 2, False)):
        record = trim_record(trim_bits=bits)
        record["trace"]["icp"] = np.full(4000, code)
        problems = logic_bench.check_trim(record, blocks, 29, 0.7, steps_needed=needed)
        assert (problems == []) == good, (code, bits, problems)


def test_fraction_word_from_fraction_or_word():
    assert cosim.fraction_word(0.5) == 1 << 23
    assert cosim.fraction_word(0x666666) == 0x666666
    assert cosim.fraction_word(0.99999999999) == (1 << 24) - 1
    with pytest.raises(ValueError):
        cosim.fraction_word(1.5)
    with pytest.raises(ValueError):
        cosim.fraction_word(1 << 24)


def test_channel_writes_stage_the_fraction_before_the_integer():
    writes = cosim.channel_writes(30, 0x123456)
    assert [(write["addr"], write["data"]) for write in writes] == [
        (cosim.FRACTION_HIGH, 0x1234), (cosim.FRACTION_LOW, 0x56), (cosim.INTEGER, 30)]


def test_lock_cycle_is_the_first_high():
    assert cosim.lock_cycle({"lock": np.array([0, 0, 1, 0, 1])}) == 2
    assert cosim.lock_cycle({"lock": np.zeros(4)}) is None


def test_failure_case_may_lock_first_only_where_allowed():
    record = {"trace": {"cal_fail": np.array([0, 0, 1]), "lock": np.array([0, 1, 0]), "cal_done": np.array([0, 1, 0]),
                        "hold": np.array([1, 0, 1]), "hsel": np.array([0, 0, 0])}}
    assert logic_bench.check_failure(record, None, ever_locked=True) == []
    assert logic_bench.check_failure(record, None)


def test_reset_reference_is_read_from_the_register_file(tmp_path):
    assert cosim.reset_reference() == 12
    path = tmp_path / "regs.sv"
    path.write_text("    localparam logic [7:0] KVCO_REFERENCE_RESET = 8'd15;\n")
    assert cosim.reset_reference(path) == 15
    for text in ("", "    localparam logic [7:0] KVCO_REFERENCE_RESET = 8'd15;\n" * 2,
                 "    localparam logic [7:0] KVCO_REFERENCE_RESET = 8'hf;\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            cosim.reset_reference(path)


def test_reference_counts_follow_the_hold_span():
    blocks = Blocks.nominal()
    nominal = cosim.reference_counts(blocks)
    # 152 MHz/V over the settled part of the 0.35 V span, in 2.34 MHz counts
    assert nominal == pytest.approx(20.81, abs=0.01)
    wide = cosim.reference_counts(dataclasses.replace(blocks, hold_low_v=0.2, hold_high_v=0.95))
    assert 2.0 < wide / nominal < 2.3
    swapped = cosim.reference_counts(dataclasses.replace(blocks, hold_low_v=0.75, hold_high_v=0.4))
    assert swapped == pytest.approx(-nominal, rel=0.01)


def test_detector_gain_is_the_curve_slope_over_the_pump_current():
    blocks = Blocks.nominal()
    assert cosim.detector_gain(blocks) == pytest.approx(1.0, rel=1e-6)
    steep = dataclasses.replace(blocks, charge_c=1.3 * np.asarray(blocks.charge_c))
    assert cosim.detector_gain(steep) == pytest.approx(1.3, rel=1e-6)
    assert cosim.reference_counts(steep) == pytest.approx(cosim.reference_counts(blocks) / 1.3, rel=1e-6)
    weak_up = dataclasses.replace(blocks, icp_up_a=2 * blocks.icp_up_a)
    assert cosim.detector_gain(weak_up) == pytest.approx(2 / 3, rel=1e-6)


def test_detector_gain_refuses_a_sparse_or_falling_curve():
    blocks = Blocks.nominal()
    sparse = dataclasses.replace(blocks, charge_phase_s=np.array([-50e-12, 0.0, 50e-12]), charge_c=np.array([-1e-14, 0.0, 1e-14]))
    with pytest.raises(ValueError):
        cosim.detector_gain(sparse)
    falling = dataclasses.replace(blocks, charge_c=-np.asarray(blocks.charge_c))
    with pytest.raises(ValueError):
        cosim.detector_gain(falling)


def test_codes_per_period_of_a_linear_curve():
    blocks = Blocks.nominal()
    # 0.46 ps a code at 4.5 GHz
    assert cosim.codes_per_period(blocks, 30, 0) == pytest.approx(1 / 4.5e9 / 0.46e-12, rel=1e-6)
    assert cosim.codes_per_period(blocks, 29, 0.7) == pytest.approx(1 / (29.7 * 150e6) / 0.46e-12, rel=1e-6)


def test_codes_per_period_fits_only_the_codes_in_use():
    codes = np.arange(1024)
    # steps of 0.4 ps up to code 600, then 1 ps: the fit over the first period's codes sees only the first slope
    delays = np.where(codes <= 600, 0.4e-12 * codes, 0.4e-12 * 600 + 1e-12 * (codes - 600))
    blocks = dataclasses.replace(Blocks.nominal(), dtc_code=codes, dtc_delay_s=delays)
    assert cosim.codes_per_period(blocks, 30, 0) == pytest.approx(1 / 4.5e9 / 0.4e-12, rel=1e-3)


def test_codes_per_period_refuses_a_flat_curve():
    blocks = dataclasses.replace(Blocks.nominal(), dtc_code=np.arange(1024), dtc_delay_s=np.full(1024, 1e-10))
    with pytest.raises(ValueError):
        cosim.codes_per_period(blocks, 30, 0)


def test_trim_moves_tell_probes_from_steps():
    window = logic_bench.TRIM_WINDOW
    trim = np.full(20 * window, 46)
    # a probe to 47 for one window at 2 windows, then a step to 45 at 10 windows
    trim[2 * window:3 * window] = 47
    trim[10 * window:] = 45
    probes, steps = logic_bench.trim_moves(trim, 0)
    assert probes == [2 * window] and steps == [10 * window]
    # a step away held for three windows is no probe
    trim = np.full(20 * window, 46)
    trim[2 * window:5 * window] = 47
    assert logic_bench.trim_moves(trim, 0) == ([], [2 * window, 5 * window])
    assert logic_bench.trim_moves(trim, 6 * window) == ([], [])


def test_trim_check_catches_probes_at_a_steady_rate():
    blocks = Blocks.nominal()
    window = logic_bench.TRIM_WINDOW
    record = trim_record(cycles=1500 + 100 * window)
    # probes 40 windows apart pass; every three windows is a limit cycle
    for start in (1500 + 2 * window, 1500 + 42 * window):
        record["trace"]["trim"][start:start + window] = 6
    assert logic_bench.check_trim(record, blocks, 29, 0.7, steps_needed=5) == []
    record = trim_record(cycles=1500 + 100 * window)
    for start in range(1500 + 2 * window, 1500 + 18 * window, 3 * window):
        record["trace"]["trim"][start:start + window] = 6
    problems = logic_bench.check_trim(record, blocks, 29, 0.7, steps_needed=5)
    assert any("limit cycle" in problem for problem in problems)


def flag_trace(cycles=4000, close=50, lock=1100, done=None, incomplete=None, gain_factor=1.0):
    record = trace(cycles, lock_at=lock)
    record["state"] = np.full(cycles, 5)
    record["state"][:lock] = 4
    record["state"][:close] = 3
    record["cal_done"] = np.zeros(cycles, dtype=int)
    record["cal_incomplete"] = np.zeros(cycles, dtype=int)
    if done is not None:
        record["cal_done"][done:] = 1
    if incomplete is not None:
        record["cal_incomplete"][incomplete:] = 1
    codes = cosim.codes_per_period(Blocks.nominal(), 29, 0.0031)
    record["gain"] = np.full(cycles, round(16 * codes * gain_factor))
    return record


def test_flags_high_together_or_incomplete_out_of_lock_fail():
    assert logic_bench.flag_problems(flag_trace(done=2000)) == []
    both = logic_bench.flag_problems(flag_trace(done=2000, incomplete=3000))
    assert both == ["cal_done and cal_incomplete both high from cycle 3000"]
    record = flag_trace(incomplete=3000)
    record["state"][3500] = 6
    assert logic_bench.flag_problems(record) == ["cal_incomplete outside the locked state at cycle 3500"]
    with pytest.raises(KeyError):
        logic_bench.flag_problems({"cal_done": np.zeros(3), "state": np.zeros(3)})


def test_cal_done_judged_against_the_bound_from_loop_close():
    assert logic_bench.bound_problems(flag_trace(done=2000), bound=1950) == []
    late = logic_bench.bound_problems(flag_trace(done=2000), bound=1949)
    assert late == ["cal_done 1950 cycles after loop close, beyond the bound of 1949"]
    assert logic_bench.bound_problems(flag_trace()) == ["no cal_done"]
    record = flag_trace(done=2000)
    record["cal_incomplete"][1500:2000] = 1
    assert logic_bench.bound_problems(record) == ["cal_incomplete before cal_done on a channel that finishes"]
    record["state"][:] = 3
    assert logic_bench.bound_problems(record) == ["the loop never closed"]


def test_preset_case_takes_a_converged_gain_or_the_flag_never_a_gain_off():
    blocks = Blocks.nominal()
    check = logic_bench.check_preset
    assert check({"trace": flag_trace(done=2000)}, blocks, 29, 0.0031) == []
    assert check({"trace": flag_trace(incomplete=3000)}, blocks, 29, 0.0031) == []
    assert check({"trace": flag_trace(incomplete=3000)}, blocks, 29, 0.0031, converge=False) == []
    # cal_done with the gain 1% high, either way of judging
    off = check({"trace": flag_trace(done=2000, gain_factor=1.01)}, blocks, 29, 0.0031)
    assert len(off) == 2 and all("+1.0" in problem for problem in off)
    assert check({"trace": flag_trace(done=2000)}, blocks, 29, 0.0031, converge=False) == [
        "cal_done where the calibration cannot finish"]
    assert check({"trace": flag_trace()}, blocks, 29, 0.0031) == ["neither cal_done nor cal_incomplete"]
    record = flag_trace(incomplete=3000)
    record["cal_incomplete"][3500] = 0
    assert check({"trace": record}, blocks, 29, 0.0031) == ["cal_incomplete fell with the channel unchanged"]


def test_integer_check_catches_a_gain_that_moves_after_the_coarse_step():
    record = flag_trace(done=2000)
    record["foreground"] = np.zeros(4000, dtype=int)
    record["foreground"][200:900] = 1
    record["frequency_hz"] = np.full(4000, (29 + 0.0031) * 150e6)
    record["gain"][1500:] += 16
    problems = logic_bench.check_integer({"trace": record}, Blocks.nominal(), 29, 0.0031)
    assert any(problem.startswith("gain moved after the coarse step") for problem in problems)
    record["foreground"][:] = 0
    problems = logic_bench.check_integer({"trace": record}, Blocks.nominal(), 29, 0.0031)
    assert "no coarse gain step" in problems


def test_preset_writes_refused_with_the_error_bit_and_the_ten_bit_one_taken():
    def reads(presets, statuses):
        return {"read_back": [item for pair in zip(presets, statuses)
                              for item in ([cosim.GAIN_PRESET, pair[0], 0], [cosim.STATUS, pair[1], 0])]}

    check = logic_bench.check_preset_writes
    assert check(reads([439, 439, 300], [0x10, 0x10, 0]), 2, 439, 300) == []
    assert check(reads([439, 12, 300], [0x10, 0x10, 0]), 2, 439, 300) == ["preset 12, not 439, after refused write 1"]
    assert check(reads([439, 439, 300], [0x10, 0, 0]), 2, 439, 300) == ["no error bit after refused write 1"]
    assert check(reads([439, 439, 300], [0x10, 0x10, 0x10]), 2, 439, 300) == [
        "the ten-bit write reads 300 with status 0x10, not 300 with no error bit"]
    assert check(reads([439, 300], [0x10, 0]), 2, 439, 300) == ["4 reads, not 6"]


def test_gain_read_judged_against_the_trim_the_flag_and_the_gain():
    def record(data, trim_bits=127, incomplete=0, gain=7808):
        return {"read_back": [[cosim.GAIN, data, 10]],
                "trace": {"trim": np.array([0, trim_bits]), "cal_incomplete": np.array([0, incomplete]),
                          "gain": np.array([0, gain])}}

    check = logic_bench.check_gain_flags
    assert check(record(1 << 14 | 7808)) == []
    assert check(record(1 << 15 | 1 << 14 | 7808, trim_bits=128, incomplete=1)) == []
    assert check(record(1 << 15 | 7808, trim_bits=128, incomplete=1)) == ["GAIN's trim rail bit False with the trim at -128"]
    assert check(record(7808, trim_bits=126)) == ["the trim ends at 126, not at an end of its range"]
    assert check(record(1 << 14 | 7808, trim_bits=126)) == ["the trim ends at 126, not at an end of its range",
                                                            "GAIN's trim rail bit True with the trim at 126"]
    assert check(record(1 << 14 | 7808, incomplete=1)) == ["GAIN's cal_incomplete bit False, the port True"]
    assert check(record(1 << 14 | 7807)) == ["GAIN reads a gain of 7807, not 7808"]
    assert check({"read_back": [], "trace": {}}) == ["0 reads of GAIN, not 1"]


def test_window_shares_known_answer():
    sign = np.zeros(1000, dtype=int)
    sign[192:384] = 1
    sign[384:384 + 48] = 1
    assert logic_bench.window_shares(sign, 0, 1000) == pytest.approx([0.0, 1.0, 0.25, 0.0, 0.0])
    # from a later start, and a partial window at the end left out
    assert logic_bench.window_shares(sign, 192, 700) == pytest.approx([1.0, 0.25])
    with pytest.raises(ValueError):
        logic_bench.window_shares(sign, 900, 1000)


def quiet_record(sign_share=1.0, phase_s=0.3e-12, rail=False):
    """A trim stopped at code 50 from cal_done at cycle 1500, held for the quiet cases' hold."""
    record = trim_record(cycles=1500 + logic_bench.QUIET_HOLD + 200, trim_bits=50, phase_s=phase_s)
    trace = record["trace"]
    cycles = len(trace["trim"])
    trace["sign"] = (np.arange(cycles) % 100 < round(100 * sign_share)).astype(int)
    trace["trim_rail"] = np.full(cycles, int(rail))
    return record


def test_quiet_check_passes_a_held_trim_and_rare_probes():
    blocks = Blocks.nominal()
    assert logic_bench.check_quiet(quiet_record(), blocks, 29, 0.7) == []
    assert logic_bench.check_quiet(quiet_record(sign_share=0.5), blocks, 29, 0.7, noisy=True) == []
    # a probe of one window every 65 windows
    record = quiet_record()
    for start in range(3000, len(record["trace"]["trim"]), 65 * 192):
        record["trace"]["trim"][start:start + 192] = 51
    assert logic_bench.check_quiet(record, blocks, 29, 0.7) == []


def test_quiet_check_catches_the_limit_cycle_a_rail_and_a_saturated_share():
    blocks = Blocks.nominal()
    # c, c, c+1 every 576 cycles, as a watch on the 10 to 90% band runs with a noiseless sign
    record = quiet_record()
    for start in range(2000, len(record["trace"]["trim"]), 576):
        record["trace"]["trim"][start + 384:start + 576] = 51
    assert any("limit cycle" in problem for problem in logic_bench.check_quiet(record, blocks, 29, 0.7))
    # probes that come back after 16 windows are too close as well
    record = quiet_record()
    for start in (3000, 3000 + 16 * 192):
        record["trace"]["trim"][start:start + 192] = 51
    assert any("limit cycle" in problem for problem in logic_bench.check_quiet(record, blocks, 29, 0.7))
    assert any("rail" in problem for problem in logic_bench.check_quiet(quiet_record(rail=True), blocks, 29, 0.7))
    for share in (0.95, 0.05):
        problems = logic_bench.check_quiet(quiet_record(sign_share=share), blocks, 29, 0.7, noisy=True)
        assert any("outside 10 to 90%" in problem for problem in problems)
    # without noise the mean error must lie within a step of the threshold
    problems = logic_bench.check_quiet(quiet_record(phase_s=0.9e-12), blocks, 29, 0.7)
    assert any("+0.90 ps" in problem for problem in problems)


def test_quiet_check_refuses_a_short_hold_and_a_trace_without_the_rail():
    blocks = Blocks.nominal()
    record = quiet_record()
    record["trace"] = {name: values[:6000] for name, values in record["trace"].items()}
    assert any("held" in problem for problem in logic_bench.check_quiet(record, blocks, 29, 0.7))
    record = quiet_record()
    del record["trace"]["trim_rail"]
    with pytest.raises(KeyError):
        logic_bench.check_quiet(record, blocks, 29, 0.7)


def follow_record(final=70, sign_share=0.5, rail=None, phase_s=0.3e-12):
    """A trim at 50 that steps to final from cycle 3000, one code every 64 cycles, after a drift at cycle 2000."""
    record = quiet_record(sign_share=sign_share, phase_s=phase_s)
    trace = record["trace"]
    for index, code in enumerate(range(51, final + 1) if final > 50 else range(49, final - 1, -1)):
        trace["trim"][3000 + 64 * index:] = code & 0xFF
    if rail is not None:
        trace["trim_rail"][rail:] = 1
    record["shifts"] = [[2000, 7, -1e6]]
    return record


def test_follow_check_passes_a_followed_drift_and_catches_each_fault():
    blocks = Blocks.nominal()
    assert logic_bench.check_follow(follow_record(), blocks, 29, 0.7) == []
    assert logic_bench.check_follow(follow_record(final=-20), blocks, 29, 0.7) == []
    assert any("stayed at 50" in problem for problem in logic_bench.check_follow(follow_record(final=50), blocks, 29, 0.7))
    assert any("rail raised" in problem for problem in logic_bench.check_follow(follow_record(rail=9000), blocks, 29, 0.7))
    for final in (127, -128):
        assert any("at its end" in problem for problem in logic_bench.check_follow(follow_record(final=final), blocks, 29, 0.7))
    for share in (1.0, 0.0):
        problems = logic_bench.check_follow(follow_record(sign_share=share), blocks, 29, 0.7)
        assert any("outside 10 to 90%" in problem for problem in problems)
    # a noiseless sign is judged on the mean error instead
    assert logic_bench.check_follow(follow_record(sign_share=1.0), blocks, 29, 0.7, noisy=False) == []
    problems = logic_bench.check_follow(follow_record(sign_share=1.0, phase_s=-1.2e-12), blocks, 29, 0.7, noisy=False)
    assert any("-1.20 ps" in problem for problem in problems)


def test_beyond_check_needs_the_rail_at_an_end_and_held():
    blocks = Blocks.nominal()
    record = follow_record(final=127, sign_share=1.0, rail=3000 + 64 * 77)
    assert logic_bench.check_beyond(record, blocks, 29, 0.7) == []
    assert logic_bench.check_beyond(follow_record(final=-128, sign_share=0.0, rail=20000), blocks, 29, 0.7) == []
    # no rail where the code sits at its end
    problems = logic_bench.check_beyond(follow_record(final=127, sign_share=1.0), blocks, 29, 0.7)
    assert any("rail low at the end, code 127" in problem for problem in problems)
    # a rail away from the ends
    problems = logic_bench.check_beyond(follow_record(final=100, sign_share=1.0, rail=20000), blocks, 29, 0.7)
    assert any("not at an end" in problem for problem in problems)
    record = follow_record(final=127, sign_share=1.0, rail=20000)
    record["trace"]["trim_rail"][20500:20600] = 0
    assert any("rail fell 100 cycles" in problem for problem in logic_bench.check_beyond(record, blocks, 29, 0.7))
