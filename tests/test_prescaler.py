import numpy as np
import pytest

from polfrac import measure, prescaler

VDD = 1.2
PERIOD = 0.8e-9
RAMP = 20e-12
STEP = 2e-12
PORTS = ("v(prescaler2)", "v(prescaler1)", "v(prescaler0)")


def logic(time, changes, first, ramp=RAMP):
    """A wave from level first (0 or 1) that ramps to each (time, level) in ramp."""
    wave = np.full_like(time, VDD * first)
    level = first
    for at, new in changes:
        wave += VDD * (new - level) * np.clip((time - at) / ramp, 0, 1)
        level = new
    return wave


def counter(edges=42, delay=100e-12, delays=None, wiring=(2, 1, 0), inverted=(), counted=None,
            output_shift=0.0, output_inverted=False, window_from=2 * PERIOD, first=5, top_ramp=RAMP):
    """A ripple count of q on falling edges of the input with en high; the state is q xor 4, and port i
    carries state bit wiring[i], inverted where i is in inverted. Bit b of q moves (b + 1) delays after its edge."""
    time = np.arange(0, (edges + 1) * PERIOD, STEP)
    falls = (np.arange(edges) + 0.5) * PERIOD
    counted = np.ones(edges, bool) if counted is None else np.asarray(counted)
    delays = np.full(edges, delay) if delays is None else np.asarray(delays)
    changes = {bit: [] for bit in range(3)}
    q = first
    for fall, count, lag in zip(falls, counted, delays):
        if count:
            new = (q + 1) % 8
            for bit in range(3):
                if (q ^ new) >> bit & 1:
                    changes[bit].append((fall + (bit + 1) * lag, (new ^ 4) >> bit & 1))
            q = new
    state = {bit: logic(time, changes[bit], (first ^ 4) >> bit & 1, top_ramp if bit == 2 else RAMP)
             for bit in range(3)}
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "w": (time > window_from).astype(float)}
    vectors["v(xdiv.c3)"] = logic(time, sorted([(fall, 0) for fall in falls] + [(fall + PERIOD / 2, 1) for fall in falls]),
                                  1)
    off = [change for fall, count in zip(falls, counted) if not count
           for change in ((fall - PERIOD / 4, 0), (fall + PERIOD / 4, 1))]
    vectors["v(en)"] = logic(time, off, 1)
    output = [(at + output_shift, 1 - level if output_inverted else level) for at, level in changes[2]]
    vectors["v(pre)"] = logic(time, output, 1 - ((first ^ 4) >> 2 & 1) if output_inverted else (first ^ 4) >> 2 & 1)
    for port, (name, bit) in enumerate(zip(PORTS, wiring)):
        vectors[name] = VDD - state[bit] if port in inverted else state[bit]
    return vectors


def judged(vectors):
    """Counted edges inside the window, less the two that only open the first and close the last read."""
    falls = measure.crossings(vectors["time"], vectors["v(xdiv.c3)"] - VDD / 2, 0.0, "fall")
    enabled = np.interp(falls, vectors["time"], vectors["v(en)"]) > VDD / 2
    return np.count_nonzero(enabled & (falls > vectors["time"][np.argmax(vectors["w"])])) - 2


def test_known_count_reads_without_errors():
    vectors = counter()
    figures = prescaler.state_check(vectors)
    assert judged(vectors) == 38
    assert figures["prescaler_state_reads"] == 38
    assert figures["prescaler_state_errors"] == 0
    # the top bit moves three delays after its edge, and both cross half vdd half a ramp in
    assert figures["prescaler_settle_ps"] == pytest.approx(300, abs=1)
    assert figures["prescaler_settle_margin_ps"] == pytest.approx(500, abs=1)


def test_edges_with_en_low_are_not_counted():
    counted = np.ones(42, bool)
    counted[[10, 11, 25]] = False
    vectors = counter(counted=counted)
    figures = prescaler.state_check(vectors)
    assert figures["prescaler_state_reads"] == judged(vectors) == 35
    assert figures["prescaler_state_errors"] == 0


def test_a_count_through_en_low_is_caught():
    counted = np.ones(42, bool)
    counted[[10, 11, 25]] = False
    vectors = counter()
    vectors["v(en)"] = counter(counted=counted)["v(en)"]
    assert prescaler.state_check(vectors)["prescaler_state_errors"] > 0


# each full count of eight reads breaks the rule this many times
@pytest.mark.parametrize("wiring, inverted, broken", [
    ((2, 0, 1), (), 6),
    ((1, 2, 0), (), 3),
    ((0, 1, 2), (), 7),
    ((2, 1, 0), (2,), 8),
    ((2, 1, 0), (1,), 4),
    ((2, 1, 0), (0,), 2),
])
def test_swapped_and_inverted_bits_are_caught(wiring, inverted, broken):
    # 34 of the 36 edges lie in the window and leave 32 reads, four full counts
    figures = prescaler.state_check(counter(edges=36, wiring=wiring, inverted=inverted))
    assert figures["prescaler_state_reads"] == 32
    assert figures["prescaler_state_errors"] == 4 * broken


@pytest.mark.parametrize("shift, inverted", [(PERIOD, False), (0.0, True)])
def test_an_output_edge_a_read_late_or_on_the_wrong_edge_is_caught(shift, inverted):
    figures = prescaler.state_check(counter(edges=36, output_shift=shift, output_inverted=inverted))
    assert figures["prescaler_state_errors"] == 4 * 2


def test_one_read_between_levels_breaks_two_reads():
    vectors = counter()
    time = vectors["time"]
    middle = (time > 20.7 * PERIOD) & (time < 21.7 * PERIOD)
    vectors["v(prescaler1)"] = np.where(middle, VDD / 2, vectors["v(prescaler1)"])
    assert prescaler.state_check(vectors)["prescaler_state_errors"] == 2


def test_a_port_short_of_its_low_level_breaks_every_read():
    vectors = counter()
    vectors["v(prescaler0)"] = 0.3 * VDD + 0.7 * vectors["v(prescaler0)"]
    figures = prescaler.state_check(vectors)
    assert figures["prescaler_state_errors"] == figures["prescaler_state_reads"] == 38


# edges 5 and 35 each move q from an even count, so only bit 0 moves, one delay after the edge
@pytest.mark.parametrize("slow", [5, 35])
def test_settle_takes_the_slowest_interval(slow):
    delays = np.full(42, 100e-12)
    delays[slow] = 500e-12
    figures = prescaler.state_check(counter(delays=delays))
    assert figures["prescaler_state_errors"] == 0
    assert figures["prescaler_settle_ps"] == pytest.approx(500, abs=1)
    assert figures["prescaler_settle_margin_ps"] == pytest.approx(300, abs=1)


def test_a_top_bit_past_half_vdd_at_the_next_edge_reads_clean():
    # the top bit ramps over 60 ps from 765 ps after its edge: it passes half vdd 15 ps before the next edge
    # and reaches its level 15 ps after it
    figures = prescaler.state_check(counter(delay=255e-12, top_ramp=60e-12))
    assert figures["prescaler_state_errors"] == 0
    assert figures["prescaler_settle_margin_ps"] == pytest.approx(15, abs=1)


def test_a_ripple_that_outlasts_its_interval_is_caught():
    # the top bit moves 900 ps after its edge, 100 ps after the next, and so ahead of the next edge's first move:
    # twice in each count of eight the read finds the state half moved, and each such read breaks two
    figures = prescaler.state_check(counter(edges=36, delay=300e-12))
    assert figures["prescaler_state_reads"] == 32
    assert figures["prescaler_state_errors"] == 4 * 4


def test_too_few_reads_fail():
    with pytest.raises(prescaler.FigureError):
        prescaler.state_check(counter(window_from=17.5 * PERIOD))


def test_en_low_throughout_fails():
    vectors = counter()
    vectors["v(en)"] = np.zeros_like(vectors["time"])
    with pytest.raises(prescaler.FigureError):
        prescaler.state_check(vectors)


@pytest.mark.parametrize("garble", ["missing", "short", "nan", "time", "window", "two windows", "supply"])
def test_garbled_waveforms_fail(garble):
    vectors = counter()
    if garble == "missing":
        del vectors["v(prescaler0)"]
    elif garble == "short":
        vectors["v(prescaler1)"] = vectors["v(prescaler1)"][:-1]
    elif garble == "nan":
        vectors["v(prescaler2)"][100] = np.nan
    elif garble == "time":
        vectors["time"][[200, 201]] = vectors["time"][[201, 200]]
    elif garble == "window":
        vectors["w"] = vectors["w"] * 0.5
    elif garble == "two windows":
        vectors["w"][5000:6000] = 0
    else:
        vectors["v(vdd)"] = np.where(vectors["time"] > 20 * PERIOD, 0.6, VDD)
    with pytest.raises(prescaler.FigureError):
        prescaler.state_check(vectors)


def write_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / prescaler.RAW_FILE, counter())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    prescaler.main(["prescaler", "figures"])
    printed = capsys.readouterr().out.split("\n")
    assert "prescaler_state_errors = 0" in printed
    assert "prescaler_state_reads = 38" in printed


def test_main_fails_without_its_file_or_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        prescaler.main(["prescaler", "figures"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        prescaler.main(["prescaler", "figures"])
    (tmp_path / prescaler.RAW_FILE).write_text("Title: x\n")
    with pytest.raises(SystemExit):
        prescaler.main(["prescaler", "figures"])
