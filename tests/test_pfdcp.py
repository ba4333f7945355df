import re
from pathlib import Path

import numpy as np
import pytest

from polfrac import pfdcp

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12


def test_committed_decks_follow_the_schedule():
    assert (ROOT / "benches" / "pfdcp.sp").read_text() == pfdcp.bench_deck()
    assert (ROOT / "benches" / "pfdcp_mc.sp").read_text() == pfdcp.mc_deck()


def test_schedule_has_the_rows_steps():
    slots = pfdcp.schedule(sweep=())
    signs = [slot[2] / PS for slot in slots if slot[0] == "sign"]
    assert signs == [-0.5, 0.5, -2, 2, -10, 10, -25, 25, -50, 50]
    curve = np.array([slot[2] / PS for slot in slots if slot[0] == "curve"])
    assert np.all(np.diff(curve) > 0)
    fine = curve[np.abs(curve) <= 5]
    assert np.diff(fine) == pytest.approx(np.full(fine.size - 1, 0.5))
    assert 45 <= curve.size <= 60


def test_sources_move_only_the_divider():
    slots = [("curve", 2e-9, 3e-12, 1e-9, 3.5e-9)]
    points = pfdcp.sources(slots)
    assert points["ref"][1].startswith("2.0000n {vdd} 2.0500n 0")
    assert points["div"][1].startswith("2.0030n {vdd} 2.0530n 0")


def test_charges_subtract_the_leakage():
    t = np.linspace(0, 10e-9, 10001)
    current = np.full_like(t, 3e-6)
    slots = [("curve", 1.8e-9, 0.0, 1e-9, 3.5e-9), ("curve", 4.3e-9, 0.0, 3.5e-9, 6e-9)]
    assert pfdcp.charges(t, current, slots, 1e-6) == pytest.approx([2e-6 * 2.5e-9] * 2, rel=1e-6)


def test_charges_refuse_an_empty_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.charges(t, np.zeros_like(t), [("curve", 5e-9, 0.0, 4e-9, 6e-9)], 0.0)


def grid():
    return np.array([-100, -60, -40, -20, -5, 0, 5, 20, 40, 60, 100]) * PS


@pytest.mark.parametrize("late, early", [(50, 30), (30, 50)])
def test_onset_takes_the_nearer_side(late, early):
    phases = grid()
    # margin falls linearly to zero at late ps on the positive side and early ps on the negative side
    above = np.where(phases > 0, 0.5 * (1 - phases / (late * PS)), 0.5 * (1 + phases / (early * PS)))
    assert pfdcp.onset(phases, above) == pytest.approx(min(late, early) * PS)


def test_onset_fails_where_the_lagging_output_always_pulses():
    phases = grid()
    with pytest.raises(pfdcp.FigureError):
        pfdcp.onset(phases, np.full(phases.size, 0.3))


def test_onset_fails_where_the_lagging_output_never_pulses():
    phases = grid()
    with pytest.raises(pfdcp.FigureError):
        pfdcp.onset(phases, np.full(phases.size, -0.3))


def test_onset_refuses_a_garbled_grid():
    with pytest.raises(pfdcp.FigureError):
        pfdcp.onset(grid()[::-1], np.zeros(grid().size))


def test_tail_margin_is_the_worst_point_beyond_the_onset():
    phases = grid()
    above = np.array([-0.2, -0.1, -0.05, 0.1, 0.2, 0.3, 0.2, 0.1, -0.03, -0.3, -0.4])
    assert pfdcp.tail_margin(phases, above, 30 * PS, 20 * PS) == pytest.approx(0.1)
    assert pfdcp.tail_margin(phases, above[::-1], 30 * PS, 20 * PS) == pytest.approx(0.1)


def test_tail_margin_needs_points_on_both_sides():
    with pytest.raises(pfdcp.FigureError):
        pfdcp.tail_margin(grid(), np.zeros(grid().size), 90 * PS, 20 * PS)


def fine():
    return np.arange(-5, 5.25, 0.5) * PS


def test_zero_jump_of_a_linear_curve_is_nil():
    phases = fine()
    assert pfdcp.zero_jump(phases, 200e-6 * phases - 3e-15, 200e-6) == pytest.approx(0, abs=1e-16)


def test_zero_jump_reads_a_step_in_picoseconds():
    phases = fine()
    charge = 200e-6 * (phases + np.sign(phases) * 5 * PS)
    assert pfdcp.zero_jump(phases, charge, 200e-6) == pytest.approx(10 * PS)
    # a pump current read twice too high halves the figure's step and takes off the 4 ps
    assert pfdcp.zero_jump(phases, charge, 400e-6) == pytest.approx(3 * PS)


def test_zero_jump_needs_both_points():
    phases = fine()[fine() != 2 * PS]
    with pytest.raises(pfdcp.FigureError):
        pfdcp.zero_jump(phases, phases, 1e-4)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.zero_jump(fine(), fine(), -1e-4)


def test_dead_zone():
    phases = fine()
    assert pfdcp.dead_zone(phases, 1e-4 * phases, 1e-4) == 0
    # flat within 1.4 ps either side: widths below 4 times 1.4 ps move less than half the pump current
    flat = np.where(np.abs(phases) <= 1.4 * PS, 0.0, 1e-4 * (phases - np.sign(phases) * 1.4 * PS))
    assert pfdcp.dead_zone(phases, flat, 1e-4) == pytest.approx(5.5 * PS)


def test_sign_missed_counts_wrong_and_swapped_steps():
    slots = [("sign", 0.8e-9 + k * 2.5e-9, p * PS, k * 2.5e-9, (k + 1) * 2.5e-9) for k, p in enumerate([-0.5, 0.5, -2, 2])]
    t = np.linspace(0, 10e-9, 4001)
    right = np.zeros_like(t)
    for kind, edge, phase, start, stop in slots:
        right[(t > edge + 0.5e-9) & (t <= stop + 0.8e-9)] = 1.2 if phase > 0 else 0.0
    assert pfdcp.sign_missed(t, right, slots, 1.2) == 0
    assert pfdcp.sign_missed(t, 1.2 - right, slots, 1.2) == 4
    stuck = np.full_like(t, 1.2)
    assert pfdcp.sign_missed(t, stuck, slots, 1.2) == 2


def test_sign_missed_refuses_a_zero_step():
    t = np.linspace(0, 3e-9, 31)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.sign_missed(t, t, [("sign", 0.8e-9, 0.0, 0.0, 2.5e-9)], 1.2)


def pulse(t, start, stop):
    return np.where((t >= start) & (t <= stop), 1.2, 0.0)


def test_overlap_of_two_pulses():
    t = np.arange(0, 2e-9, 1e-12)
    up, dn = pulse(t, 0.5e-9, 0.7e-9), pulse(t, 0.6e-9, 0.9e-9)
    assert pfdcp.overlap(t, up, dn, 0.6, 0.6, 0, 2e-9) == pytest.approx(100e-12, abs=2e-12)
    assert pfdcp.overlap(t, dn, up, 0.6, 0.6, 0, 2e-9) == pytest.approx(100e-12, abs=2e-12)
    assert pfdcp.overlap(t, up, pulse(t, 1.0e-9, 1.2e-9), 0.6, 0.6, 0, 2e-9) == 0


def test_zero_crossing():
    phases = fine()
    assert pfdcp.zero_crossing(phases, 1e-4 * (phases + 1.2 * PS)) == pytest.approx(-1.2 * PS)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.zero_crossing(phases, phases ** 2 - (2 * PS) ** 2)


def test_pump_values():
    text = "off_a = 1e-9\nup_a = 2.1e-4\ndn_a = -2.0e-4\nton_up_v = 0.57\nton_dn_v = 0.58\n"
    pump = pfdcp.pump_values(text)
    assert pump["icp"] == pytest.approx(2.05e-4)
    assert pump["icp_dn"] == pytest.approx(2.0e-4 + 1e-9)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.pump_values(text.replace("up_a = 2.1e-4", "up_a = -2.1e-4"))
    with pytest.raises(pfdcp.FigureError):
        pfdcp.pump_values(text.replace("ton_dn_v = 0.58\n", ""))


def dead_zone_run(folder, charge_of, leakage=2e-6, icp=2e-4):
    """pump.txt and a raw file whose slots each carry charge_of(phase), over a standing leakage."""
    from test_raw import write_raw
    (folder / "pump.txt").write_text(f"off_a = {leakage}\nup_a = {leakage + icp}\ndn_a = {leakage - icp}\n")
    slots = pfdcp.schedule(curve=pfdcp.DEAD_ZONE_PS, sign=(), sweep=())
    time = np.arange(0, pfdcp.stop_time(slots) + 0.5 * PS, PS)
    current = np.full_like(time, leakage)
    for kind, edge, phase, start, stop in slots:
        if kind == "curve":
            pulse = (time >= edge) & (time < edge + 100 * PS)
            current[pulse] += charge_of(phase) / (100 * PS)
    write_raw(folder / "dead_zone.raw", ["time", "i(vhold)"], np.column_stack([time, current]))
    return icp


def test_committed_dead_zone_deck_follows_the_grid():
    assert (ROOT / "benches" / "dead_zone.sp").read_text() == pfdcp.dead_zone_deck()
    assert 0 in pfdcp.DEAD_ZONE_PS and 0.5 in pfdcp.DEAD_ZONE_PS and -0.5 in pfdcp.DEAD_ZONE_PS


def test_dead_zone_figures_of_a_linear_pump(tmp_path):
    icp = dead_zone_run(tmp_path, lambda phase: 2e-4 * (phase - 1.5 * PS))
    figures = pfdcp.dead_zone_figures(tmp_path, 1.2)
    assert figures["dead_zone_ps"] == 0
    assert figures["icp_ua"] == pytest.approx(icp * 1e6)
    assert figures["zero_jump_ps"] == pytest.approx(0, abs=0.01)


def test_dead_zone_figures_of_a_flat_middle(tmp_path):
    # flat within 1.2 ps either side; -3 to 1.5 ps (and its mirror) moves 2.1 ps of charge in 4.5 ps
    flat = 1.2 * PS
    dead_zone_run(tmp_path, lambda phase: 0.0 if abs(phase) <= flat else 2e-4 * (phase - np.sign(phase) * flat))
    assert pfdcp.dead_zone_figures(tmp_path, 1.2)["dead_zone_ps"] == pytest.approx(4.5)


def test_dead_zone_figures_need_the_pump_and_the_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        pfdcp.dead_zone_figures(tmp_path, 1.2)
    dead_zone_run(tmp_path, lambda phase: 2e-4 * phase)
    (tmp_path / "pump.txt").write_text("off_a = 1e-6\nup_a = 2e-4\n")
    with pytest.raises(pfdcp.FigureError):
        pfdcp.dead_zone_figures(tmp_path, 1.2)


def test_sign_threshold_of_a_clean_ramp():
    phases = np.arange(-10, 10.5, 0.5)
    levels = np.where(phases > 3.2, 1.2, 0.0)
    # the flip lies between 3.0 and 3.5
    assert pfdcp.sign_threshold(phases, levels, 1.2) == pytest.approx(3.25)
    assert pfdcp.sign_threshold(phases, np.where(phases > -4.1, 1.2, 0.0), 1.2) == pytest.approx(-4.25)


def test_sign_threshold_counts_a_wrong_step_as_one_step():
    phases = np.arange(-10, 10.5, 0.5)
    levels = np.where(phases > 3.2, 1.2, 0.0)
    levels[5] = 1.2
    assert pfdcp.sign_threshold(phases, levels, 1.2) == pytest.approx(2.75)


def test_sign_threshold_needs_a_crossing_and_a_ramp():
    phases = np.arange(-10, 10.5, 0.5)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.sign_threshold(phases, np.full(phases.size, 1.2), 1.2)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.sign_threshold(phases, np.where(phases > 0, 0.0, 1.2), 1.2)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.sign_threshold(phases[::-1], np.where(phases[::-1] > 0, 1.2, 0.0), 1.2)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.sign_threshold(phases, np.zeros(3), 1.2)


def test_ramp_takes_the_place_of_the_curves_points_in_its_span():
    slots = pfdcp.schedule(sweep=(), ramp=pfdcp.RAMP_PS)
    ramp = [slot[2] / PS for slot in slots if slot[0] == "ramp"]
    assert ramp == pytest.approx(np.arange(-10, 10.25, 0.5))
    measured = [slot for slot in slots if slot[0] in ("curve", "ramp")]
    phases = np.array([slot[2] / PS for slot in measured])
    assert np.all(np.diff(phases) > 0)
    assert [slot[0] for slot in measured if -10 <= slot[2] / PS <= 10] == ["ramp"] * len(ramp)
    # the ramp starts from a step with dn first
    first = [slot[0] for slot in measured].index("ramp")
    assert measured[first - 1][2] < 0
    assert np.count_nonzero(phases == 0) == 1
    assert [slot[0] for slot in pfdcp.schedule(sweep=())].count("ramp") == 0


def ramp_run(threshold_ps, vdd=1.2, high_below=False):
    slots = pfdcp.schedule(sweep=(), ramp=pfdcp.RAMP_PS)
    time = np.arange(0, pfdcp.stop_time(slots), 5 * PS)
    sign = np.zeros_like(time)
    level = 0.0
    for kind, edge, phase, start, stop in slots:
        if kind == "ramp":
            level = vdd if (phase / PS > threshold_ps) != high_below else 0.0
        # the flip-flop settles 300 ps after the edges
        sign[time >= edge + 300 * PS] = level
    return time, sign, slots


@pytest.mark.parametrize("threshold", [3.2, -4.1, 0.1, 7.6])
def test_ramp_threshold_reads_the_sign_after_each_step(threshold):
    time, sign, slots = ramp_run(threshold)
    found = pfdcp.ramp_threshold(time, sign, slots, 1.2) / PS
    assert abs(found - threshold) <= 0.25
    assert pfdcp.ramp_threshold(time, sign * 2, slots, 2.4) / PS == pytest.approx(found)


def test_ramp_threshold_fails_on_a_reversed_sign_or_no_ramp():
    time, sign, slots = ramp_run(2.0, high_below=True)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.ramp_threshold(time, sign, slots, 1.2)
    time, sign, slots = ramp_run(2.0)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.ramp_threshold(time, sign, pfdcp.schedule(sweep=()), 1.2)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.ramp_threshold(time[: time.size // 2], sign[: time.size // 2], slots, 1.2)


def test_mc_deck_steers_one_transient_at_each_vcp():
    text = pfdcp.mc_deck()
    for level in pfdcp.MC_VCP:
        assert text.count(f"alter vhold dc={level}\n") == 1 and f"write mc_{pfdcp.level_name(level)}.raw" in text
    assert text.count("\ntran ") == 3
    # a stop at the end of every slot but the last, and each followed by the next slot's edge
    assert text.count("\nstop when v(clock) > ") == text.count("\nresume\n") == 3 * (pfdcp.MC_SLOTS - 1)
    assert text.count("alter vdiv pwl") == 3 * pfdcp.MC_SLOTS
    assert "xlf " not in text and "alterparam" not in text


def test_mc_slots_keep_the_period_and_the_inputs_high_between_edges():
    slots = pfdcp.mc_schedule()
    assert len(slots) == pfdcp.MC_SLOTS and slots[0][0] == "settle"
    for before, after in zip(slots, slots[1:]):
        assert after[1] - before[1] == pytest.approx(2.0e-9)
        assert after[3] == pytest.approx(before[4])
        # the mark lies after the stop and before the farthest early edge
        assert after[3] < after[3] + pfdcp.MARK_S < after[1] - pfdcp.MC_REACH_S
        assert after[1] - pfdcp.MC_REACH_S - (before[1] + pfdcp.MC_REACH_S + pfdcp.LOW_S + pfdcp.EDGE_S) >= 0.8e-9
    assert slots[-1][4] - slots[-1][1] == pytest.approx(pfdcp.MC_TAIL_S)


STEERED_PS = {0.30: (0, 9.0, 11.5, 12.4, 14.9), 0.575: (0, -1.0, 2.0, 3.3, 0.8), 0.85: (0, -20.0, -13.0, -12.3, -9.8)}
OFFSETS_PS = {0.30: 12.9, 0.575: 2.7, 0.85: -12.0}


def steered_run(folder, offsets=OFFSETS_PS, steered=STEERED_PS, icp=2e-4, leakage=1e-6, vdd=1.2, swap=False):
    """A raw file at each vcp: the sources' edges at the steered phases, and each slot's charge icp times the phase
    less the level's offset, over a standing leakage."""
    from test_raw import write_raw
    slots = pfdcp.mc_schedule()
    time = np.arange(0, pfdcp.stop_time(slots) + 0.5 * PS, PS)
    for level in pfdcp.MC_VCP:
        current = np.full_like(time, leakage)
        ref, div = np.full_like(time, vdd), np.full_like(time, vdd)
        for (kind, edge, phase, start, stop), steer in zip(slots, steered[level]):
            late = edge + steer * PS
            for wave, fall in ((ref, edge), (div, late)):
                wave -= vdd * np.clip((time - fall) / pfdcp.EDGE_S, 0, 1)
                wave += vdd * np.clip((time - fall - pfdcp.LOW_S) / pfdcp.EDGE_S, 0, 1)
            pulse = (time >= edge) & (time < edge + 100 * PS)
            current[pulse] += icp * (steer - offsets[level]) * PS / (100 * PS)
        if swap:
            ref, div = div, ref
        write_raw(folder / f"mc_{pfdcp.level_name(level)}.raw", ["time", "i(vhold)", "v(refsrc)", "v(divsrc)"],
                  np.column_stack([time, current, ref, div]))


def test_mc_figures_of_known_offsets(tmp_path):
    steered_run(tmp_path)
    figures = pfdcp.mc_figures(tmp_path, 1.2)
    assert figures["zero_charge_300mv_ps"] == pytest.approx(12.9, abs=0.02)
    assert figures["zero_charge_575mv_ps"] == pytest.approx(2.7, abs=0.02)
    assert figures["zero_charge_850mv_ps"] == pytest.approx(-12.0, abs=0.02)
    assert figures["static_error_ps"] == pytest.approx(12.9, abs=0.02) and figures["static_error_vcp_v"] == 0.30
    assert figures["steered_span_ps"] == pytest.approx(3.4, abs=0.01)


def test_mc_figures_pick_the_worst_in_either_order(tmp_path):
    steered = dict(STEERED_PS)
    steered[0.85] = (0, -20.0, -14.0, -13.6, -11.1)
    steered_run(tmp_path, offsets={0.30: 12.9, 0.575: 2.7, 0.85: -13.2}, steered=steered)
    figures = pfdcp.mc_figures(tmp_path, 1.2)
    assert figures["static_error_ps"] == pytest.approx(13.2, abs=0.02) and figures["static_error_vcp_v"] == 0.85


def test_mc_figures_hold_under_twice_the_current_and_any_leakage(tmp_path):
    steered_run(tmp_path, icp=4e-4, leakage=-3e-6, vdd=1.26)
    figures = pfdcp.mc_figures(tmp_path, 1.26)
    assert figures["zero_charge_575mv_ps"] == pytest.approx(2.7, abs=0.02)


def test_mc_figures_refuse_swapped_sources(tmp_path):
    steered_run(tmp_path, swap=True)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.mc_figures(tmp_path, 1.2)


def test_mc_figures_refuse_a_zero_outside_the_last_two_slots(tmp_path):
    steered_run(tmp_path, offsets={0.30: 12.9, 0.575: 4.0, 0.85: -12.0})
    with pytest.raises(pfdcp.FigureError, match="outside"):
        pfdcp.mc_figures(tmp_path, 1.2)


def test_mc_figures_refuse_a_wide_last_pair(tmp_path):
    steered = dict(STEERED_PS)
    steered[0.85] = (0, -20.0, -13.0, -15.0, -6.0)
    steered_run(tmp_path, steered=steered)
    with pytest.raises(pfdcp.FigureError, match="span"):
        pfdcp.mc_figures(tmp_path, 1.2)


def test_mc_figures_fail_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        pfdcp.mc_figures(tmp_path, 1.2)
    steered_run(tmp_path)
    (tmp_path / "mc_850mv.raw").write_bytes(b"garbled")
    with pytest.raises(Exception):
        pfdcp.mc_figures(tmp_path, 1.2)
    steered_run(tmp_path)
    # a level from another supply puts no edge where one is due
    with pytest.raises(pfdcp.FigureError):
        pfdcp.mc_figures(tmp_path, 3.3)


def test_steered_zero():
    phases = np.array([0, 3.0, 3.5, 4.0]) * PS
    assert pfdcp.steered_zero(phases, 1e-4 * (phases - 3.6 * PS)) == pytest.approx(3.6 * PS)
    # the line through the last three slots, however the first lies
    assert pfdcp.steered_zero(phases, np.where(phases > 0, 1e-4 * (phases - 3.6 * PS), 5.0)) == pytest.approx(3.6 * PS)
    # up to half a picosecond outside the slots, within the charge's ripple
    assert pfdcp.steered_zero(phases, 1e-4 * (phases - 2.7 * PS)) == pytest.approx(2.7 * PS)
    with pytest.raises(pfdcp.FigureError, match="outside"):
        pfdcp.steered_zero(phases, 1e-4 * (phases - 2.4 * PS))
    with pytest.raises(pfdcp.FigureError, match="rise"):
        pfdcp.steered_zero(phases, -1e-4 * (phases - 3.6 * PS))
    with pytest.raises(pfdcp.FigureError):
        pfdcp.steered_zero(phases[-2:], 1e-4 * (phases[-2:] - 3.6 * PS))
    with pytest.raises(pfdcp.FigureError):
        pfdcp.steered_zero(np.full(3, 3.0 * PS), np.array([-1.0, 0.0, 1.0]))


def test_worst_crossing():
    assert pfdcp.worst_crossing({0.3: -5e-12, 0.85: 4e-12}) == (0.3, pytest.approx(5e-12))
    assert pfdcp.worst_crossing({0.3: 4e-12, 0.85: -5e-12}) == (0.85, pytest.approx(5e-12))
    with pytest.raises(pfdcp.FigureError):
        pfdcp.worst_crossing({})
    with pytest.raises(pfdcp.FigureError):
        pfdcp.worst_crossing({0.3: float("nan"), 0.85: 1e-12})


def trim_text(per_code=33e-9, icp=2e-4, zero=0.02e-9, icp_at=None, per_code_at=None, skip=None, garble=None):
    """trim.txt of a linear trim: per_code amperes a code over a standing zero, the pump's icp at each vcp."""
    lines = ["* offset trim"]
    for volts in pfdcp.TRIM_VCP:
        millivolts = round(volts * 1000)
        pump = (icp_at or {}).get(volts, icp)
        step = (per_code_at or {}).get(volts, per_code)
        lines += [f"up_{millivolts}mv_a = {pump + 1e-9:.6e}", f"dn_{millivolts}mv_a = {-pump + 1e-9:.6e}"]
        for code in pfdcp.TRIM_CODES:
            current = zero + code * (step(code) if callable(step) else step)
            lines.append(f"{pfdcp.trim_name(volts, code)} = {current:.6e}")
    text = "\n".join(line for line in lines if skip is None or not line.startswith(skip)) + "\n"
    if garble:
        text = text.replace(garble, garble.rsplit("=", 1)[0] + "= 3.1.4")
    return text


def linear_curve(slope=1.32 * 2e-4, zero=1.7 * PS):
    phases = np.array(pfdcp.CURVE_PS, dtype=float) * PS
    return phases, slope * (phases - zero)


def test_trim_control_writes_what_trim_values_reads():
    control = pfdcp.trim_control()
    written = re.findall(r'echo "(\w+) = \$&x" >> trim\.txt', control)
    needed = [f"{side}_{round(volts * 1000)}mv_a" for volts in pfdcp.TRIM_VCP for side in ("up", "dn")]
    needed += [pfdcp.trim_name(volts, code) for volts in pfdcp.TRIM_VCP for code in pfdcp.TRIM_CODES]
    assert sorted(written) == sorted(needed)
    # code -128 sets the sign bit alone, -1 every bit
    def bits(after, code):
        block = control[control.index(pfdcp.trim_name(0.3, after)):control.index(pfdcp.trim_name(0.3, code))]
        return [bit for bit in range(8) if f"alter vtrim{bit} dc=$vds" in block]
    assert pfdcp.TRIM_CODES[:2] == (127, -128)
    assert bits(127, -128) == [7] and bits(1, -1) == list(range(8)) and bits(-128, 1) == [0]
    assert control.rstrip().endswith(f"alter vhold dc={pfdcp.CURVE_VCP}")


def test_trim_word_is_twos_complement_of_eight_bits():
    assert [pfdcp.trim_word(code) for code in (0, 1, 127, -1, -128, -127)] == [0, 1, 127, 255, 128, 129]
    for code in (128, -129):
        with pytest.raises(ValueError):
            pfdcp.trim_word(code)


def test_trim_figures_of_a_linear_trim():
    phases, charge = linear_curve()
    figures = pfdcp.trim_figures(trim_text(), phases, charge)
    step = 33e-9 * pfdcp.PERIOD / (1.32 * 2e-4)
    assert figures["trim_step_ps"] == pytest.approx(step / PS, rel=1e-3)
    assert figures["trim_range_ps"] == pytest.approx(127 * step / PS, rel=1e-3)
    assert figures["trim_step_na"] == pytest.approx(33, rel=1e-3)
    assert figures["trim_zero_na"] == pytest.approx(0.02, rel=1e-3)
    assert figures["charge_slope_icp"] == pytest.approx(1.32, rel=1e-3)


def test_trim_figures_catch_a_factor_of_two():
    phases, charge = linear_curve()
    base = pfdcp.trim_figures(trim_text(), phases, charge)
    double = pfdcp.trim_figures(trim_text(per_code=66e-9), phases, charge)
    assert double["trim_step_ps"] == pytest.approx(2 * base["trim_step_ps"], rel=1e-3)
    steep = pfdcp.trim_figures(trim_text(), *linear_curve(slope=2 * 1.32 * 2e-4))
    assert steep["trim_step_ps"] == pytest.approx(base["trim_step_ps"] / 2, rel=1e-3)


@pytest.mark.parametrize("worst", [0.30, 0.85])
def test_trim_figures_take_the_worst_vcp(worst):
    phases, charge = linear_curve()
    base = pfdcp.trim_figures(trim_text(), phases, charge)
    # half the pump current at one end: the curve's slope there is half, so a code moves lock twice as far
    figures = pfdcp.trim_figures(trim_text(icp_at={worst: 1e-4}), phases, charge)
    assert figures["trim_step_ps"] == pytest.approx(2 * base["trim_step_ps"], rel=1e-3)
    # a weaker trim at one end sets the range
    figures = pfdcp.trim_figures(trim_text(per_code_at={worst: 22e-9}), phases, charge)
    assert figures["trim_range_ps"] == pytest.approx(base["trim_range_ps"] * 22 / 33, rel=1e-3)
    assert figures["trim_step_ps"] == pytest.approx(base["trim_step_ps"], rel=1e-3)


@pytest.mark.parametrize("weak", ["source", "sink"])
def test_trim_range_takes_the_weaker_side(weak):
    phases, charge = linear_curve()
    ratio = {"source": (0.5, 1.0), "sink": (1.0, 0.5)}[weak]
    text = trim_text(per_code=lambda code: 33e-9 * (ratio[0] if code > 0 else ratio[1]))
    figures = pfdcp.trim_figures(text, phases, charge)
    step = 33e-9 * pfdcp.PERIOD / (1.32 * 2e-4) / PS
    assert figures["trim_step_ps"] == pytest.approx(step, rel=1e-3)
    assert figures["trim_range_ps"] == pytest.approx((63.5 if weak == "source" else 64) * step, rel=1e-3)


def test_trim_step_takes_the_largest_code():
    phases, charge = linear_curve()
    # code 1 twice the average step: a wide lowest bit
    text = trim_text(per_code=lambda code: 66e-9 if code == 1 else 33e-9)
    assert pfdcp.trim_figures(text, phases, charge)["trim_step_ps"] == pytest.approx(
        66e-9 * pfdcp.PERIOD / (1.32 * 2e-4) / PS, rel=1e-3)


def test_trim_figures_refuse_missing_garbled_and_backward_values():
    phases, charge = linear_curve()
    for text in (trim_text(skip=pfdcp.trim_name(0.85, -128)), trim_text(skip="up_575mv_a"),
                 trim_text(garble=f"{pfdcp.trim_name(0.3, 127)} = "), trim_text() + f"{pfdcp.trim_name(0.3, 0)} = 0\n",
                 trim_text(per_code=-33e-9), ""):
        with pytest.raises(pfdcp.FigureError):
            pfdcp.trim_figures(text, phases, charge)


def test_charge_slope_at_the_zero_charge_point():
    phases = np.array(pfdcp.CURVE_PS, dtype=float) * PS
    # steeper beyond 20 ps, as where the hold takes over: only the points near zero count
    charge = 2e-4 * (phases - 3.2 * PS) + np.where(np.abs(phases) > 20 * PS, 5e-4 * (phases - np.sign(phases) * 20 * PS), 0)
    assert pfdcp.charge_slope(phases, charge) == pytest.approx(2e-4, rel=1e-6)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.charge_slope(phases, charge, span=0.2 * PS)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.charge_slope(phases, -charge)
    with pytest.raises(pfdcp.FigureError):
        pfdcp.charge_slope(phases, np.abs(charge) + 1e-15)


def test_bench_schedules_split_the_curve_and_keep_every_point():
    near, far, sweep, zero = pfdcp.bench_schedules()
    measured = [slot[2] / PS for slot in near + far if slot[0] in ("curve", "ramp")]
    expected = sorted(set(pfdcp.CURVE_PS) | set(pfdcp.RAMP_PS))
    assert sorted(measured) == pytest.approx(expected)
    assert all(slot[2] / PS >= pfdcp.FAR_PS for slot in far if slot[0] == "curve")
    assert all(slot[2] / PS < pfdcp.FAR_PS for slot in near if slot[0] in ("curve", "ramp"))
    # the near transient runs the full curve's slots up to the first far point, then that curve's last point, unread
    full = pfdcp.schedule(sweep=(), ramp=pfdcp.RAMP_PS)
    first = next(index for index, slot in enumerate(full) if slot[0] == "curve" and slot[2] / PS >= pfdcp.FAR_PS)
    assert near[:first] == full[:first]
    assert near[first][0] == "settle" and near[first][2] / PS == pytest.approx(max(pfdcp.CURVE_PS))
    assert [slot[2] / PS for slot in near if slot[0] == "sign"] == list(pfdcp.SIGN_PS)


def test_sweep_slots_hold_both_edges_and_leave_the_inputs_high_between():
    slots = pfdcp.schedule(curve=(), sign=(), sweep=pfdcp.SWEEP_PS)
    sweep = [slot for slot in slots if slot[0] == "sweep"]
    assert [slot[2] / PS for slot in sweep] == pytest.approx(pfdcp.SWEEP_PS)
    for kind, edge, phase, start, stop in sweep:
        first, last = min(edge, edge + phase), max(edge, edge + phase)
        assert first - start == pytest.approx(pfdcp.SWEEP_LEAD_S) and stop - last == pytest.approx(pfdcp.SWEEP_TAIL_S)
    for before, after in zip(slots, slots[1:]):
        for moved in (False, True):
            fall = before[1] + (before[2] if moved else 0.0)
            again = after[1] + (after[2] if moved else 0.0)
            assert again - (fall + pfdcp.LOW_S + pfdcp.EDGE_S) >= 0.85e-9


def curve_run(slots, offset_ps=4.2, onset_ps=150.0, icp=2e-4, vdd=1.2, ton=0.6):
    """Vectors of one curve transient: each slot's charge icp times the phase less the offset, the lagging output's
    peak falling through turn-on at onset_ps, the sign following each step."""
    time = np.arange(0, pfdcp.stop_time(slots) + 0.5 * PS, PS)
    current, up, dn, sign = (np.zeros_like(time) for _ in range(4))
    for kind, edge, phase, start, stop in slots:
        pulse = (time >= edge) & (time < edge + 100 * PS)
        current[pulse] += icp * (phase - offset_ps * PS) / (100 * PS)
        lagging = ton + 0.5 * (1 - abs(phase) / (onset_ps * PS))
        leading = ton + 0.5
        up[pulse] = leading if phase >= 0 else lagging
        dn[pulse] = lagging if phase >= 0 else leading
        sign[time >= edge + 300 * PS] = vdd if phase > 0 else 0.0
    return {"time": time, "i(vhold)": current, "v(up)": up, "v(dn)": dn, "v(sign)": sign}


@pytest.mark.parametrize("swap", [False, True])
def test_curve_figures_join_the_near_and_far_transients(swap):
    near, far, sweep, zero = pfdcp.bench_schedules()
    pump = {"icp": 2e-4, "leakage": 0.0, "ton_up": 0.6, "ton_dn": 0.6}
    runs = [(curve_run(near), near), (curve_run(far), far)]
    figures, table = pfdcp.curve_figures(runs, pump, 1.2)
    assert figures["zero_charge_ps"] == pytest.approx(4.2, abs=0.01)
    assert figures["onset_ps"] == pytest.approx(150.0, abs=0.01)
    assert figures["zero_jump_ps"] == pytest.approx(0.0, abs=0.01) and figures["dead_zone_ps"] == 0
    assert figures["sign_missed"] == 0 and figures["sign_steps"] == 10
    assert np.all(np.diff(table[:, 0]) > 0) and table.shape[0] == len(set(pfdcp.CURVE_PS) | set(pfdcp.RAMP_PS))
    # the far transient alone has no zero-phase point or sign steps
    with pytest.raises(pfdcp.FigureError):
        pfdcp.curve_figures(runs[::-1] if not swap else [runs[1]], pump, 1.2)
