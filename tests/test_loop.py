import pytest

from polfrac import loop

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


def test_aligned_delay_puts_the_reference_ahead_by_the_start_error():
    period_ns = 1e9 / loop.REFERENCE_HZ
    error_ns = loop.START_ERROR_PS * 1e-3
    # divider edge 2 ns after the reference edge: move the reference 2 ns less the start error later
    assert loop.aligned_delay(1.0, 10e-9, 12e-9) == pytest.approx(1.0 + 2.0 - error_ns)
    # divider edge 1 ns before the reference edge: wrap into one period rather than a negative delay
    assert loop.aligned_delay(1.0, 10e-9, 9e-9) == pytest.approx(1.0 + period_ns - 1.0 - error_ns)


def test_register_bits_follow_band_and_pump_code():
    bits = loop.register_bits(6)
    assert [bits[f"band{bit}"] for bit in range(3, -1, -1)] == [0, 1, 1, 0]
    assert [bits[f"icp{bit}"] for bit in range(3, -1, -1)] == [1, 0, 0, 0]
    assert bits["en"] == 1 and bits["hold"] == 0


def test_logic_words_are_the_channel_and_gain():
    assert loop.logic_words(530).split() == ["00001d", "b00000", "000212"]
    assert loop.channel_hz() == pytest.approx(150e6 * 29.6875)
