import dataclasses

import numpy as np
import pytest

from polfrac import model_bench as bench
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


def test_tuning_curve_is_held_beyond_its_points(blocks):
    low, high = blocks.vco_vctrl[0], blocks.vco_vctrl[-1]
    assert blocks.frequency(7, low - 5.0) == blocks.frequency(7, low)
    assert blocks.frequency(7, high + 5.0) == blocks.frequency(7, high)
    assert blocks.kvco(7, high + 0.1) == 0.0 and blocks.kvco(7, 0.575) > 0
    with pytest.raises(ValueError):
        blocks.vctrl_for(7, blocks.frequency(7, high) + 50e6)
