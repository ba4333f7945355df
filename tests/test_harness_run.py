import asyncio
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
import logic_harness  # noqa: E402


def bench_with(rises):
    """A harness bench whose outputs rise at the given cycles, without a simulator."""
    bench = logic_harness.Bench.__new__(logic_harness.Bench)
    bench.cycle_index = 0
    bench.marks = {}

    async def cycle():
        outputs = {name: int(bench.cycle_index >= at) for name, at in rises.items()}
        bench.cycle_index += 1
        return outputs

    bench.cycle = cycle
    return bench


@pytest.mark.parametrize("until", ["cal_done", ["cal_done"]])
def test_run_stops_at_one_output_then_runs_on(until):
    bench = bench_with({"cal_done": 120, "cal_incomplete": 10 ** 6})
    assert asyncio.run(bench.run(1000, until, then=50))
    assert bench.marks == {"cal_done": 120} and bench.cycle_index == 171


@pytest.mark.parametrize("rises, first", [({"cal_done": 300, "cal_incomplete": 200}, "cal_incomplete"),
                                          ({"cal_done": 200, "cal_incomplete": 300}, "cal_done")])
def test_run_stops_at_the_first_of_a_list(rises, first):
    bench = bench_with(rises)
    assert asyncio.run(bench.run(1000, ["cal_done", "cal_incomplete"], then=10))
    assert bench.marks == {first: 200} and bench.cycle_index == 211


def test_run_without_a_rise_runs_to_its_cap():
    bench = bench_with({"cal_done": 5000})
    assert not asyncio.run(bench.run(1000, ["cal_done"], then=10))
    assert bench.marks == {} and bench.cycle_index == 1000
