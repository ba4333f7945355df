import numpy as np
import pytest

from polfrac import blocks


def vectors(phases, charge_per_slot, vdd=1.2):
    t = np.arange(0, blocks.CURVE_START_S + (len(phases) + 1) * blocks.CURVE_PERIOD_S, 1e-12)
    refp, divp, current, up = np.full_like(t, vdd), np.full_like(t, vdd), np.zeros_like(t), np.zeros_like(t)
    for index, (phase, charge) in enumerate(zip(phases, charge_per_slot)):
        edge = blocks.CURVE_START_S + index * blocks.CURVE_PERIOD_S
        refp[(t >= edge) & (t < edge + 0.6e-9)] = 0
        divp[(t >= edge + phase) & (t < edge + phase + 0.6e-9)] = 0
        current[(t >= edge + 0.2e-9) & (t < edge + 0.3e-9)] = charge / 0.1e-9
        up[(t >= edge + 0.2e-9) & (t < edge + 0.3e-9)] = vdd
    return {"time": t, "v(refp)": refp, "v(divp)": divp, "i(vhold)": current, "v(up)": up}


def test_charge_curve_reads_each_slot_and_the_skew():
    phases = [0.0, 0.0, -5e-12, 0.0, 7e-12]
    charge = [0.0, 0.0, -1e-15, 2e-16, 1.4e-15]
    curve, fundamental, width, skew = blocks.charge_curve(vectors(phases, charge), phases, 1.2, 0.0)
    assert curve == pytest.approx(charge, abs=3e-17)
    assert skew == pytest.approx(phases, abs=0.1e-12)
    assert width == pytest.approx(0.1e-9, abs=2e-12)
    assert np.all(np.isfinite(fundamental))


def test_charge_curve_subtracts_the_leakage():
    phases = [0.0, 0.0, 0.0]
    curve, _, _, _ = blocks.charge_curve(vectors(phases, [0.0] * 3), phases, 1.2, 1e-6)
    assert curve == pytest.approx([-1e-6 * blocks.CURVE_PERIOD_S] * 3, rel=1e-2)


def test_charge_curve_refuses_missing_edges():
    phases = [0.0, 0.0, 0.0]
    data = vectors(phases, [0.0] * 3)
    with pytest.raises(blocks.BenchError):
        blocks.charge_curve(data, phases + [0.0], 1.2, 0.0)


def ramp_vectors(phases, threshold, vdd=1.2, flip=False):
    """A run whose sign, after each pair, is high where the phase exceeds threshold (low there, with flip)."""
    data = vectors(phases, [0.0] * len(phases), vdd)
    t = data["time"]
    sign = np.zeros_like(t)
    for index, phase in enumerate(phases):
        edge = blocks.CURVE_START_S + index * blocks.CURVE_PERIOD_S
        high = (phase > threshold) != flip
        sign[t >= edge + 0.5e-9] = vdd * high
    data["v(sign)"] = sign
    return data


RAMP = [float(value) * 1e-12 for value in blocks.THRESHOLD_PS]


def threshold_of(data, phases, first, offset=0.0):
    levels = blocks.sign_levels(data, phases, first)
    return blocks.sign_threshold(phases[first:], levels, 1.2, offset)


def test_sign_threshold_reads_the_ramp_after_the_curve():
    phases = [0.0, 0.0, -20e-12, 20e-12] + RAMP
    found, step = threshold_of(ramp_vectors(phases, 1.6e-12), phases, 4)
    assert found == pytest.approx(1.6e-12, abs=0.26e-12) and step == pytest.approx(0.5e-12)
    # twice the threshold is told apart, and so is its sign
    assert threshold_of(ramp_vectors(phases, 3.2e-12), phases, 4)[0] == pytest.approx(3.2e-12, abs=0.26e-12)
    assert threshold_of(ramp_vectors(phases, -3.2e-12), phases, 4)[0] == pytest.approx(-3.2e-12, abs=0.26e-12)


def test_sign_threshold_is_found_coarsely_out_to_10_ps():
    phases = [0.0, 0.0] + RAMP
    for threshold in (-10e-12, -6.6e-12, 7e-12, 10e-12):
        found, step = threshold_of(ramp_vectors(phases, threshold), phases, 2)
        assert found == pytest.approx(threshold, abs=step / 2 + 1e-15)
        assert 1.5e-12 <= step <= 3.5e-12


def test_sign_threshold_moves_with_the_pulse_cells_skew():
    phases = [0.0, 0.0] + RAMP
    assert threshold_of(ramp_vectors(phases, 3e-12), phases, 2, 1.5e-12)[0] == pytest.approx(4.5e-12, abs=0.26e-12)


def test_sign_threshold_refuses_a_swapped_sign_and_a_ramp_that_misses():
    phases = [0.0, 0.0] + RAMP
    with pytest.raises(blocks.BenchError):
        threshold_of(ramp_vectors(phases, 3e-12, flip=True), phases, 2)
    for outside in (13e-12, -13e-12, 40e-12):
        with pytest.raises(blocks.BenchError):
            threshold_of(ramp_vectors(phases, outside), phases, 2)


def test_ramp_threshold_refuses_garbled_readings():
    ramp = [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert blocks.ramp_threshold(ramp, [0, 0, 1.2, 1.2, 1.2], 1.2) == pytest.approx((-0.25, 0.5))
    for phases, levels in ((ramp, [0, 0, float("nan"), 1.2, 1.2]), (ramp[::-1], [0, 0, 1.2, 1.2, 1.2]),
                           (ramp, [0, 0, 1.2, 1.2]), (ramp[:2], [0, 1.2])):
        with pytest.raises(blocks.BenchError):
            blocks.ramp_threshold(phases, levels, 1.2)


def test_skew_offset_is_the_median_and_needs_one_skew_a_phase():
    phases = np.array([-5e-12, 0.0, 5e-12, 10e-12, 20e-12])
    skew = phases + 0.7e-12
    skew[3] += 1.2e-12
    assert blocks.skew_offset(phases, skew) == pytest.approx(0.7e-12)
    assert blocks.skew_offset(phases, phases - 1.4e-12) == pytest.approx(-1.4e-12)
    with pytest.raises(blocks.BenchError):
        blocks.skew_offset(phases, skew[:-1])
    with pytest.raises(blocks.BenchError):
        blocks.skew_offset(phases, np.where(phases > 0, np.nan, phases))


def test_sign_levels_refuse_missing_edges_and_a_missing_sign():
    phases = [0.0, 0.0] + RAMP
    data = ramp_vectors(phases, 0.0)
    with pytest.raises(blocks.BenchError):
        blocks.sign_levels(data, phases + [0.0], 2)
    del data["v(sign)"]
    with pytest.raises(KeyError):
        blocks.sign_levels(data, phases, 2)


def test_trim_bits_are_twos_complement():
    assert blocks.trim_bits(0) == [0] * 8
    assert blocks.trim_bits(1) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert blocks.trim_bits(-1) == [1] * 8
    assert blocks.trim_bits(127) == [0, 1, 1, 1, 1, 1, 1, 1]
    assert blocks.trim_bits(-127) == [1, 0, 0, 0, 0, 0, 0, 1]
    assert blocks.trim_bits(-128) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert blocks.trim_bits(64) == [0, 1, 0, 0, 0, 0, 0, 0]
    for code in (128, -129):
        with pytest.raises(ValueError):
            blocks.trim_bits(code)


SETTINGS = {"vdd": "1.2", "header": "header.spice", "netlist": "cells.spice"}


def test_pump_deck_places_the_trim_cell_beside_the_pump_and_steps_it_at_code_8():
    deck = blocks.pump_deck(SETTINGS)
    assert "xtrim iref i3 i2 i1 i0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcp vdd 0 cp_trim" in deck
    trim = deck[deck.index('echo "code_dn_15'):deck.index(".endc")]
    # pump code 8 again before the trim's points, one sweep a trim code, and every point once
    assert trim.index("alter vi3 dc=1.2") < trim.index('echo "trim_575mv_p0')
    assert all(f"alter vi{bit} dc=0.0" in trim.split('echo "trim_575mv_p0')[0] for bit in range(3))
    assert trim.count("dc vvcp ") == len({code for _, code in blocks.trim_points()})
    for vcp, code in blocks.trim_points():
        assert trim.count(f'echo "{blocks.trim_name(vcp, code)} = $&x"') == 1
    assert "cp_trim" not in blocks.charge_deck(SETTINGS, [0.0, 0.0, 1e-12], 0.58)


def test_pump_deck_reads_each_vcp_point_where_the_sweep_has_it():
    deck = blocks.pump_deck(SETTINGS)
    points = blocks.sweep_points(*blocks.PUMP_SWEEP)
    for vcp in blocks.PUMP_VCTRL:
        index = int(round((vcp - points[0]) / 0.025))
        for name in ("off", "up", "dn"):
            assert f"let x = i(vvcp)[{index}]\necho \"{name}_{vcp:.3f} = $&x\"" in deck
    assert deck.count("op\n") == 2 * 16
    assert "xhold" not in deck
    hold = blocks.hold_deck(SETTINGS)
    assert "xhold 0 0 iref2 vdd 0 0 0 vdd hs1 hs0 vhcp vdd 0 cp" in hold and "xcp" not in hold
    assert 'echo "hold_$setting = $&x"' in hold and hold.count('echo "hold_loaded = $&x"') == 1
    assert hold.index("alter itest dc=1u") > hold.index("alter vhsel1 dc=0")


def test_sweep_points_and_readings():
    assert blocks.sweep_points(0.3, 0.85, 0.1375) == pytest.approx([0.3, 0.4375, 0.575, 0.7125, 0.85])
    with pytest.raises(ValueError):
        blocks.sweep_points(0.3, 0.85, 0.1)
    lines = blocks.sweep_readings([0.3, 0.575, 0.85], {0.85: "a", 0.3: "b"}, "i(v)", "v(n)")
    assert lines == ["let x = i(v)[2]", 'echo "a = $&x"', "let x = v(n)[2]", 'echo "a_at = $&x"',
                     "let x = i(v)[0]", 'echo "b = $&x"', "let x = v(n)[0]", 'echo "b_at = $&x"']
    with pytest.raises(ValueError):
        blocks.sweep_readings([0.3, 0.575, 0.85], {0.45: "c"}, "i(v)", "v(n)")


def test_sweep_check_refuses_a_reading_at_another_point_or_none():
    output = "a = 1e-6\na_at = 0.575\nb = 2e-6\nb_at = 0.3\n"
    blocks.sweep_check(output, ["a", "b"], [0.575, 0.3])
    with pytest.raises(blocks.BenchError):
        blocks.sweep_check(output, ["a", "b"], [0.575, 0.45])
    with pytest.raises(blocks.BenchError):
        blocks.sweep_check(output.replace("b_at = 0.3", "b_at ="), ["a", "b"], [0.575, 0.3])


def trim_output(step, single=None, ends=None, drop=None):
    """ngspice's printout of the trim's operating points: code times step plus an offset at each vcp."""
    lines = []
    for vcp, code in blocks.trim_points():
        name = blocks.trim_name(vcp, code)
        if name == drop:
            continue
        each = step if vcp == blocks.TRIM_VCP else (ends or {}).get(vcp, step)
        value = 3e-12 + code * each
        if single is not None and vcp == blocks.TRIM_VCP and code == 1:
            value = 3e-12 + single
        lines.append(f"{name} = {value:.9e}")
    return "\n".join(lines)


def test_trim_step_known_answer_and_the_ends():
    step, singles, ends = blocks.trim_step(trim_output(40e-9, ends={0.30: 35e-9, 0.85: 45e-9}))
    assert step == pytest.approx(40e-9)
    assert singles == pytest.approx((40e-9, 40e-9))
    assert ends == {0.30: pytest.approx(35e-9), 0.85: pytest.approx(45e-9)}
    assert blocks.trim_step(trim_output(80e-9))[0] == pytest.approx(80e-9)


def test_trim_step_refuses_a_swapped_sign_a_bad_single_step_and_missing_lines():
    with pytest.raises(blocks.BenchError):
        blocks.trim_step(trim_output(-40e-9))
    with pytest.raises(blocks.BenchError):
        blocks.trim_step(trim_output(40e-9, single=80.5e-9))
    with pytest.raises(blocks.BenchError):
        blocks.trim_step(trim_output(40e-9, ends={0.85: -40e-9}))
    with pytest.raises(blocks.BenchError):
        blocks.trim_step(trim_output(40e-9, drop="trim_575mv_m127"))
    with pytest.raises(blocks.BenchError):
        blocks.trim_step(trim_output(40e-9).replace("trim_300mv_p0 = 3", "trim_300mv_p0 = x3"))


def test_the_trim_cell_is_found_in_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp up dn\n.ends\n.SUBCKT cp_trim iref vcp\n.ends\n")
    assert blocks.has_cell({"netlist": netlist}, "cp_trim")
    netlist.write_text(".subckt cp up dn\n.ends\n.subckt cp_trimmer a\n.ends\n")
    assert not blocks.has_cell({"netlist": netlist}, "cp_trim")
    with pytest.raises(FileNotFoundError):
        blocks.has_cell({"netlist": tmp_path / "none.spice"}, "cp_trim")


def test_the_curve_keeps_the_detector_grid_and_the_ramp_its_fine_steps_about_zero():
    from polfrac import pfdcp

    assert np.array_equal(blocks.SWEEP_PS[blocks.CURVE_SLOTS], np.array(pfdcp.CURVE_PS, dtype=float))
    ramp = blocks.SWEEP_PS[blocks.RAMP_FIRST:blocks.RAMP_FIRST + blocks.THRESHOLD_PS.size]
    assert np.array_equal(ramp, blocks.THRESHOLD_PS)
    assert np.all(np.diff(blocks.SWEEP_PS) > 0)
    fine = ramp[np.abs(ramp) <= 6]
    assert fine[0] == -6 and fine[-1] == 6 and np.allclose(np.diff(fine), 0.5)
    # a threshold of 10 ps either way lies inside the ramp
    assert ramp[0] < -10 and ramp[-1] > 10 and np.max(np.diff(ramp)) <= 3.5
    # each of the curve's points within 16 ps of zero follows one 0.5 ps below it
    for value in blocks.CURVE_PS[np.abs(blocks.CURVE_PS) < 16]:
        index = int(np.flatnonzero(blocks.SWEEP_PS == value)[0])
        assert blocks.SWEEP_PS[index - 1] == value - 0.5
