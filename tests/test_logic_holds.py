import numpy as np
import pytest

from polfrac import cosim, logic_bench, logic_holds
from polfrac.model import Blocks


def held_trace(blocks, fraction, done_gain, end_gain, cycles=12000, lock_at=4049, done_at=9000, trim_bits=0xFE):
    codes = cosim.codes_per_period(blocks, 29, fraction)
    hz = (29 + cosim.fraction_word(fraction) / logic_bench.FRACTION_ONE) * blocks.reference_hz
    gain = np.full(cycles, round(codes * 16))
    gain[done_at:] = done_gain
    gain[-1] = end_gain
    lock = np.zeros(cycles, dtype=int)
    lock[lock_at:] = 1
    done = np.zeros(cycles, dtype=int)
    done[done_at:] = 1
    return {"lock": lock, "cal_done": done, "reset_event": np.ones(cycles, dtype=int),
            "state": np.where(lock == 1, 5, 4), "phase_error_s": np.zeros(cycles),
            "lol": np.zeros(cycles, dtype=int), "cal_fail": np.zeros(cycles, dtype=int),
            "frequency_hz": np.full(cycles, hz), "gain": gain, "foreground": np.zeros(cycles, dtype=int),
            "trim": np.full(cycles, trim_bits)}


@pytest.fixture
def slow():
    return logic_bench.with_dtc_step(logic_bench.with_trim(Blocks.nominal()), logic_bench.SLOW_DTC_STEP_S)


def test_summary_gives_the_gain_error_at_cal_done_and_at_the_end(slow):
    codes = cosim.codes_per_period(slow, 29, 0.001)
    high, low = round(codes * 16 * 1.002), round(codes * 16 * 0.996)
    for first, last in ((high, low), (low, high)):
        result = logic_holds.summary({"error": None, "trace": held_trace(slow, 0.001, first, last)}, slow, 0.001)
        assert result["gain_error_cal_done"] == pytest.approx(first / 16 / codes - 1)
        assert result["gain_error_end"] == pytest.approx(last / 16 / codes - 1)
        assert result["lock_us"] == pytest.approx(27.0) and result["cal_done"] == 9001
        assert result["held_us"] == pytest.approx(3000 * cosim.CYCLE_S * 1e6)
        assert result["trim"] == -2 and result["problems"] == []


def test_gain_beyond_the_limit_is_a_miss(slow):
    codes = cosim.codes_per_period(slow, 29, 0.005)
    wide = round(codes * 16 * 1.01)
    result = logic_holds.summary({"error": None, "trace": held_trace(slow, 0.005, wide, wide)}, slow, 0.005)
    assert len([problem for problem in result["problems"] if problem.startswith("gain at")]) == 2
    assert "MISS" in logic_holds.line("slow_dtc_n29_005", result)


def test_no_cal_done_or_a_crash_is_a_miss(slow):
    record = held_trace(slow, 0.001, 5000, 5000)
    record["cal_done"][:] = 0
    result = logic_holds.summary({"error": None, "trace": record}, slow, 0.001)
    assert result["cal_done"] is None and result["gain_error_cal_done"] is None and "no cal_done" in result["problems"]
    result = logic_holds.summary({"error": "RuntimeError: stop", "trace": record}, slow, 0.001)
    assert result["problems"] == ["RuntimeError: stop"]


def test_unknown_case_fails(tmp_path):
    with pytest.raises(ValueError):
        logic_holds.main(["logic_holds", str(tmp_path), "slow_dtc_n29_010"])


def test_holds_are_one_millisecond():
    assert logic_holds.HOLD_CYCLES == 150000
    assert {step for _, step, _ in logic_holds.CASES} == {logic_bench.SLOW_DTC_STEP_S, logic_bench.FAST_DTC_STEP_S}
