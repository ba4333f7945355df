import numpy as np
import pytest

from polfrac import blocks

SIDE = np.arange(250, 1001, 50) * 1e-12


def sweep(low, high):
    """Both sides swept outward, each hit within its own end."""
    phases = np.concatenate([-SIDE, SIDE])
    return phases, (phases >= low) & (phases <= high)


def test_event_window_known_answer_with_unequal_ends():
    phases, hits = sweep(-500e-12, 450e-12)
    low, high = blocks.event_window(phases, hits)
    assert low == pytest.approx(-525e-12, abs=1e-15)
    assert high == pytest.approx(475e-12, abs=1e-15)


def test_event_window_reads_both_sides_in_any_order():
    phases, hits = sweep(-350e-12, 700e-12)
    order = np.random.default_rng(2).permutation(phases.size)
    assert blocks.event_window(phases[order], hits[order]) == pytest.approx((-375e-12, 725e-12), abs=1e-15)
    # the measured skews sit a little off the applied grid
    skewed = phases + np.where(phases < 0, -1.2e-12, -1.5e-12)
    assert blocks.event_window(skewed, hits) == pytest.approx((-376.2e-12, 723.5e-12), abs=1e-15)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("spoil, message", [("all hit", "no miss"), ("first misses", "first phase"),
                                            ("hit after a miss", "hits again")])
def test_event_window_refuses_a_side_with_no_miss_a_first_miss_or_a_hit_after_a_miss(side, spoil, message):
    phases, hits = sweep(-500e-12, 500e-12)
    if spoil == "hit after a miss":
        hits[phases == side * 800e-12] = True
    else:
        hits[np.sign(phases) == side] = spoil == "all hit"
    with pytest.raises(blocks.BenchError, match=message):
        blocks.event_window(phases, hits)


def test_event_window_refuses_garbled_input():
    phases, hits = sweep(-500e-12, 500e-12)
    for bad_phases, bad_hits in ((phases, hits[:-1]), (phases[:-1], hits), (phases[phases > 0], hits[phases > 0]),
                                 (np.where(phases == 300e-12, np.nan, phases), hits),
                                 (np.where(phases == 300e-12, 0.0, phases), hits),
                                 (np.where(phases == 300e-12, 250e-12, phases), hits),
                                 (phases, hits.astype(float) * 1.2)):
        with pytest.raises(blocks.BenchError):
            blocks.event_window(bad_phases, bad_hits)


def event_vectors(phases, low, high, vdd=1.2, skew=0.0, level=None):
    """A run of the window deck: refp and divp pulses at each slot's edges, the latch set by a pair in the window
    and cleared 1.5 ns after the next rising edge of ref."""
    t = np.arange(0, blocks.EVENT_START_S + (len(phases) + 1) * blocks.PERIOD, 2e-12)
    refin, refp, divp, event = np.full_like(t, vdd), np.full_like(t, vdd), np.full_like(t, vdd), np.zeros_like(t)
    for index, phase in enumerate(phases):
        start = blocks.EVENT_START_S + index * blocks.PERIOD
        fall = start + blocks.PERIOD / 2
        refin[(t >= fall) & (t < start + blocks.PERIOD)] = 0
        refp[(t >= fall + 30e-12) & (t < fall + 630e-12)] = 0
        divp[(t >= fall + phase + skew + 30e-12) & (t < fall + phase + skew + 630e-12)] = 0
        if low <= phase <= high:
            event[(t >= fall + max(phase, 0) + 0.1e-9) & (t < start + blocks.PERIOD + 1.5e-9)] = vdd
    if level is not None:
        event[event > 0] = level
    return {"time": t, "v(refin)": refin, "v(refp)": refp, "v(divp)": divp, "v(event)": event}


def test_event_reads_known_answer_through_the_window():
    phases = blocks.event_phases()
    vectors = event_vectors(phases, -420e-12, 610e-12, skew=1e-12)
    skew, levels = blocks.event_reads(vectors, phases, 1.2)
    assert skew == pytest.approx(np.asarray(phases) + 1e-12, abs=2.5e-12)
    swept = np.asarray(phases) != 0
    low, high = blocks.event_window(skew[swept], levels[swept] > 0.6)
    assert low == pytest.approx(-424e-12, abs=1e-12) and high == pytest.approx(626e-12, abs=1e-12)
    # the zero slots read a hit
    assert np.all(levels[~swept] > 0.6)


def test_event_reads_refuse_missing_edges_an_undecided_latch_and_a_wrong_skew():
    phases = blocks.event_phases()
    with pytest.raises(blocks.BenchError):
        blocks.event_reads(event_vectors(phases, -420e-12, 610e-12), phases + [0.0], 1.2)
    with pytest.raises(blocks.BenchError, match="undecided"):
        blocks.event_reads(event_vectors(phases, -420e-12, 610e-12, level=0.6), phases, 1.2)
    with pytest.raises(blocks.BenchError, match="skew"):
        blocks.event_reads(event_vectors(phases, -420e-12, 610e-12, skew=150e-12), phases, 1.2)
    cut = event_vectors(phases, -420e-12, 610e-12)
    last = blocks.EVENT_START_S + len(phases) * blocks.PERIOD - 0.5e-9
    cut = {name: values[cut["time"] < last] for name, values in cut.items()}
    with pytest.raises(blocks.BenchError, match="rising edge"):
        blocks.event_reads(cut, phases, 1.2)


def test_event_phases_sweep_each_side_outward_after_two_zeros():
    phases = np.asarray(blocks.event_phases())
    side = SIDE.size
    assert phases.size == 2 * (side + 2)
    assert np.all(phases[:2] == 0) and np.all(phases[side + 2:side + 4] == 0)
    assert np.all(np.diff(phases[2:side + 2]) < 0) and phases[2] == -250e-12 and phases[side + 1] == -1000e-12
    assert np.all(np.diff(phases[side + 4:]) > 0) and phases[-1] == 1000e-12


SETTINGS = {"vdd": "1.2", "header": "header.spice", "netlist": "cells.spice"}


def test_event_deck_reads_the_latch_at_each_rising_edge_of_ref():
    phases = blocks.event_phases()
    deck = blocks.event_deck(SETTINGS, phases)
    assert ".include header.spice\n.include cells.spice" in deck
    for line in ("xpr refin refp vdd 0 pulse", "xpfd refp divp up dn rst vdd 0 pfd", "xbb up dn rst sign vdd 0 bbpd",
                 "xev rst refin event vdd 0 event_latch", "cevent event 0 10f", "write event.raw v(refin) v(refp) v(divp) v(event)"):
        assert line in deck
    assert deck.count("tran ") == 1 and "0 50p\n" in deck and "num_threads" not in deck
    reference, divided = blocks.event_sources(1.2, phases)
    # ref falls half a period into slot 3 (-250 ps) and the divider 250 ps before it
    fall = blocks.EVENT_START_S + 2.5 * blocks.PERIOD
    assert reference[3].startswith(f"{fall:.6e} 1.2 ") and divided[3].startswith(f"{fall - 250e-12:.6e} 1.2 ")
    assert len(reference) == len(divided) == len(phases) + 1


def test_the_window_needs_the_event_latch_in_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd refp divp up dn rst vdd vss\n.ends\n.subckt event_latches a\n.ends\n")
    settings = {**SETTINGS, "netlist": str(netlist), "dir": str(tmp_path)}
    with pytest.raises(blocks.BenchError, match="event_latch"):
        blocks.measure_event_window(settings, tmp_path)
    assert not (tmp_path / "event_window.sp").exists()
