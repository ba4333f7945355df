import re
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
    assert top[top.index("reset_event") + 1:top.index("vddh")] == controls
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


DIVIDER = {"delay_s": 144e-12, "fall_s": 50e-12, "window_s": 800e-12}
FIT = (np.array([0.3, 0.5, 0.7]), np.array([4.40e9, 4.45e9, 4.50e9]))


def oscillator_models(text):
    return {name: dict(re.findall(r"(\w+)=([^\s\]]+)", body.replace("\n+", " ")))
            for name, body in re.findall(r"(?m)^\.model (\w+) (.*(?:\n\+.*)*)", text)}


def test_divided_oscillator_tables_the_tank_over_each_modulus():
    text = loop.divided_oscillator(1.2, FIT, DIVIDER, 6)
    cntl = np.array(re.search(r"cntl_array=\[([^\]]*)\]", text)[1].split(), dtype=float)
    freq = np.array(re.search(r"freq_array=\[([^\]]*)\]", text)[1].split(), dtype=float)
    # p = 0 to 3, each segment SEGMENT_V above the last, at the tank's frequency over 28 + p
    assert cntl.size == freq.size == 12
    assert cntl[6:9] == pytest.approx(FIT[0] + 2 * loop.SEGMENT_V)
    assert freq[6:9] == pytest.approx(FIT[1] / 30)
    assert freq[3:6] == pytest.approx(FIT[1] / 29)
    assert np.all(np.diff(cntl) > 0)
    assert "v(vctrl) + 10*(2*v(m1) + v(m0))" in text


def test_divided_oscillator_timing():
    models = oscillator_models(loop.divided_oscillator(1.2, FIT, DIVIDER, 6))
    # the first count ends 23.5 tank periods in, as a count of 30 from 6.5 periods done
    assert float(models["oscillator"]["init_phase"]) == pytest.approx(360 * 6.5 / 30)
    # div is high for the count's last three periods at modulus 30
    assert float(models["oscillator"]["duty_cycle"]) == pytest.approx(0.1)
    # div's midpoint after the count's end is the chain's delay: the buffer, then half the bridge's fall
    assert float(models["divider_delay"]["fall_delay"]) == pytest.approx(119e-12, rel=1e-3)
    assert float(models["divider_out"]["t_fall"]) == pytest.approx(50e-12, rel=1e-3)
    # p is read a window before div's edge: the latch clocks a tick after the count's end
    assert float(models["hold"]["rise_delay"]) == pytest.approx(657e-12, rel=1e-3)
    # the first count is at modulus 30, p = 2
    assert models["latch_high"]["ic"] == "1" and models["latch_low"]["ic"] == "0"


def test_divided_oscillator_refuses_impossible_starts():
    with pytest.raises(loop.LoopError):
        loop.divided_oscillator(1.2, FIT, DIVIDER, 27)
    with pytest.raises(loop.LoopError):
        loop.divided_oscillator(1.2, FIT, DIVIDER | {"window_s": 100e-12}, 6)


def test_operating_point_keeps_outer_nodes_not_preset():
    vectors = {"time": np.array([0.0, 1e-12]), "v(xtop.vctrl)": np.array([0.54, 0.55]), "v(xtop.a)": np.array([1.1, 1.0]),
               "v(n.xtop.xm1.nsg13_lv_nmos#gp)": np.array([0.3, 0.3]), "v(reset)": np.array([1.2, 1.2]),
               "i(vvdd)": np.array([-1e-3, -1e-3])}
    guess = loop.operating_point(vectors, {"xtop.vctrl": 0.54})
    assert guess == {"xtop.a": 1.1}
    assert loop.nodesets(guess | {"b": 0.5}) == ".nodeset v(b)=0.5\n+ v(xtop.a)=1.1"


def test_operating_point_needs_the_first_point():
    with pytest.raises(loop.LoopError):
        loop.operating_point({"time": np.array([1e-12]), "v(a)": np.array([1.0])}, {})
    with pytest.raises(loop.LoopError):
        loop.operating_point({"v(a)": np.array([1.0])}, {})
    with pytest.raises(loop.LoopError):
        loop.operating_point({"time": np.array([0.0]), "v(a)": np.array([1.0])}, {"a": 1.0})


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


def test_cycles_deck_connects_every_top_port():
    top = (ROOT / "spice" / "polfrac.spice").read_text().replace("\n+", " ").split("\n")[0].split()[2:]
    settings = {"corner": "tt", "vdd": "1.2", "vddh": "3.3", "header": "header.spice", "netlist": "cells.spice"}
    deck = loop.cycles_deck(settings, ROOT, 6, {"vctrl": 0.5}, None, 1e-9)
    line = next(line for line in deck.split("\n") if line.startswith("xtop "))
    nodes = line.split()[1:-1]
    assert nodes == [("0" if port == "vss" else port) for port in top]
    for port in ("prescaler2", "prescaler1", "prescaler0", "reset_event"):
        assert f"cload_{port} {port} 0 10f" in deck
