from pathlib import Path

import numpy as np
import pytest

from polfrac import loop

ROOT = Path(__file__).resolve().parents[1]

LOG = """Circuit: * dtc at code 0
first               =   4.43514e-09
last                =   8.90816e-09
delay               =  4.875200e-10 targ=  2.137e-09 trig=  1.650e-09
Error: measure  width  when(WHEN) : out of interval
"""


def test_measured_reads_a_value():
    assert loop.measured(LOG, "first") == pytest.approx(4.43514e-09)
    assert loop.measured(LOG, "delay") == pytest.approx(4.8752e-10)


def test_measured_gives_none_for_a_failed_or_absent_measure():
    assert loop.measured(LOG, "width") is None
    assert loop.measured(LOG, "period") is None


def test_register_bits_follow_band_and_pump_code():
    bits = loop.register_bits(6)
    assert [bits[f"band{bit}"] for bit in range(3, -1, -1)] == [0, 1, 1, 0]
    assert [bits[f"icp{bit}"] for bit in range(3, -1, -1)] == [1, 0, 0, 0]
    assert bits["en"] == 1 and bits["hold"] == 0
    assert [bits[f"trim{bit}"] for bit in range(6, -1, -1)] == [0] * 7


def test_cycles_deck_controls_follow_the_top_ports():
    top = (ROOT / "spice" / "polfrac.spice").read_text().replace("\n+", " ").split("\n")[0].split()
    controls, logic = loop.logic_lines(1.2, 6, set(loop.STATIC))
    assert top[top.index("sign") + 1:top.index("vddh")] == controls
    assert "xtie_trim0 trim0 vdd 0 sg13g2_tielo" in logic


def test_logic_words_are_the_channel_and_gain():
    assert loop.logic_words(530).split() == ["00001d", "b00000", "000212"]
    assert loop.channel_hz() == pytest.approx(150e6 * 29.6875)


def test_reference_falls_half_a_period_before_the_first_edge():
    text = loop.reference_points(1.2, 5e-9, 5e-9 + 1.2 * loop.PERIOD)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert values[0].tolist() == [0.0, 1.2]
    # the logic's first clock: a fall half a period ahead
    assert values[2] == pytest.approx([5e-9 - loop.PERIOD / 2 + 50e-12, 0.0])
    # the detector's first edge is the rise at 5 ns
    assert values[3] == pytest.approx([5e-9, 0.0])
    assert values[4] == pytest.approx([5.05e-9, 1.2])
    assert np.all(np.diff(values[:, 0]) >= 0)
    assert loop.reference_points(1.2, None, 1e-8) == "0.000000e+00 1.2"


def test_reset_steps_down_and_up():
    text = loop.reset_expression(1.2)
    assert text.startswith("1.2") and text.count("tanh") == 2 and "-1.2*" in text and "+1.2*" in text


def test_accumulator_follows_the_rtl():
    outputs = loop.accumulator(16, 491)
    # 11/16 of the updates carry, so the moduli average 29.6875
    assert np.mean([28 + p for p, _ in outputs]) == pytest.approx(29.6875)
    assert outputs[0] == (1, 0)
    # second update: the code is the first residue, 0xb00000, times the gain
    assert outputs[1] == (2, (0xB00000 * 491) >> 24)


def test_secant_finds_a_line_and_refuses_a_flat_curve():
    line = lambda volts: 4.4e9 + 160e6 * (volts - 0.5)
    volts, points = loop.secant(line, 4.43e9, 0.6, 0.61)
    assert abs(line(volts) - 4.43e9) <= loop.SECANT_HZ
    assert len(points) <= 3
    with pytest.raises(loop.LoopError):
        loop.secant(lambda volts: 4.4e9, 4.45e9, 0.6, 0.61)


def test_oscillator_table_rises_and_fits():
    points = [(volts, 4.4e9 + 160e6 * (volts - 0.5) - 50e6 * (volts - 0.5) ** 2) for volts in (0.4, 0.5, 0.55, 0.62)]
    vctrl, hz, misfit = loop.oscillator_table(points, 0.5)
    assert misfit < 1.0
    assert np.interp(0.5, vctrl, hz) == pytest.approx(4.4e9, abs=2e5)
    with pytest.raises(loop.LoopError):
        loop.oscillator_table(points[:2], 0.5)


def test_smooth_steps_hold_the_levels():
    text = loop.smooth_steps(1.2, [0, 1, 1, 0], [1e-9, 2e-9, 3e-9])
    assert text.startswith("0")
    assert text.count("tanh") == 2 and "+1.2*" in text and "-1.2*" in text


def test_divider_words():
    assert loop.divider_words(1.2e-9, 80e-12, 6, 30).split() == ["4b0", "50", "6", "1e"]


def test_chain_state_interpolates_and_leaves_plates_and_input_to_the_operating_point():
    t = np.array([0.0, 1e-9, 2e-9])
    ramp = np.array([0.0, 1.0, 2.0])
    vectors = {"time": t, "v(xdivider.o1p)": ramp, "v(xdivider.xc1.nb)": 2 - ramp, "v(xdivider.xcinp.1)": ramp,
               "v(xdivider.xc1.xcvr.1)": ramp, "v(xdivider.ckp)": ramp, "v(xdivider.xc1.xqt1.t)": ramp,
               "v(tankp)": ramp, "i(xdivider#branch)": ramp}
    state = loop.chain_state(vectors, 1.5e-9)
    assert state == pytest.approx({"xtop.xdivider.o1p": 1.5, "xtop.xdivider.xc1.nb": 0.5, "xtop.xdivider.xc1.xqt1.t": 1.5})


def test_chain_state_needs_the_time():
    with pytest.raises(KeyError):
        loop.chain_state({"v(xdivider.o1p)": np.zeros(3)}, 0.0)


def test_tank_start_holds_the_peak_drop_across_the_coils():
    phase = np.linspace(0, 6 * np.pi, 601)
    coilp = 2.45 + 0.02 * np.sin(phase)
    coiln = 2.45 - 0.02 * np.sin(phase)
    start = loop.tank_start(coilp, coiln)
    # a drop of 40 mV at the peak, tankp low so that the differential rises
    assert start["tankn"] - start["tankp"] == pytest.approx(0.04, rel=1e-3)
    assert (start["tankp"] + start["tankn"]) / 2 == pytest.approx(2.45, abs=1e-4)
    assert start["tankp"] < start["tankn"]


def test_tank_start_refuses_missing_or_still_coils():
    with pytest.raises(loop.LoopError):
        loop.tank_start([], [])
    with pytest.raises(loop.LoopError):
        loop.tank_start(np.full(5, 2.4), np.full(5, 2.4))
    with pytest.raises(loop.LoopError):
        loop.tank_start([2.4, np.nan], [2.4, 2.5])
