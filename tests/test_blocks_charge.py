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
