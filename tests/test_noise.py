import os
import stat
from pathlib import Path

import numpy as np
import pytest

from polfrac import noise

BAND = noise.BAND_HZ[1] - noise.BAND_HZ[0]
OUTPUT_HZ = 29.6875 * 150e6


def sources(**densities):
    f = noise.grid()
    zero = np.zeros_like(f)
    values = {name: densities.get(name, zero) for name in ("pump_a2", "trim_a2", "filter_v2", "reference_s2", "dtc_s2",
                                                            "oscillator_rad2")}
    return noise.Sources("test", f, **values, notes={"carrier_hz": OUTPUT_HZ})


def loop(**changes):
    values = dict(noise.NOMINAL, kvco_hz_v=160e6)
    values.update(changes)
    return values


# band integration

def test_flat_density_integrates_over_the_band():
    f = noise.grid()
    assert noise.band_power(f, np.full(f.size, 3e-13)) == pytest.approx(3e-13 * BAND, rel=1e-9)


def test_band_edges_cut_a_wider_grid():
    f = np.geomspace(1e3, 1e9, 37)
    assert noise.band_power(f, np.full(f.size, 2e-12)) == pytest.approx(2e-12 * BAND, rel=1e-9)
    f = np.concatenate([np.geomspace(1e3, 9.99e3, 5), np.geomspace(*noise.BAND_HZ, 30), np.geomspace(75.01e6, 1e9, 5)])
    inside = (f >= noise.BAND_HZ[0]) & (f <= noise.BAND_HZ[1])
    assert noise.band_power(f, np.where(inside, 1.0, 1e6)) == pytest.approx(BAND, rel=1e-9)


def test_power_law_is_exact_on_a_coarse_grid():
    f = np.geomspace(*noise.BAND_HZ, 5)
    low, high = noise.BAND_HZ
    assert noise.band_power(f, 1e-3 / f ** 2) == pytest.approx(1e-3 * (1 / low - 1 / high), rel=1e-9)
    assert noise.band_power(f, 1e-9 / f) == pytest.approx(1e-9 * np.log(high / low), rel=1e-9)


@pytest.mark.parametrize("f", [np.geomspace(1e4, 50e6, 20), np.geomspace(20e3, 75e6, 20)])
def test_a_grid_short_of_the_band_is_refused(f):
    with pytest.raises(ValueError):
        noise.band_power(f, np.ones(f.size))


@pytest.mark.parametrize("density", [np.full(161, np.nan), np.full(161, -1.0), np.ones(160)])
def test_a_garbled_density_is_refused(density):
    with pytest.raises(ValueError):
        noise.band_power(noise.grid(), density)


# closed loop

def test_free_oscillator_noise_gives_the_closed_form_jitter():
    level = 1e-12
    estimate = noise.integrate(sources(oscillator_rad2=np.full(161, level)), **loop(pump_a=1e-15))
    expected = np.sqrt(level * BAND) / (2 * np.pi * OUTPUT_HZ) * 1e12
    assert estimate.jitter_ps["oscillator"] == pytest.approx(expected, rel=1e-3)
    assert estimate.jitter_ps["total"] == pytest.approx(expected, rel=1e-3)
    assert estimate.jitter_ps["pump"] == 0


def test_a_factor_of_two_in_level_shows():
    single = noise.integrate(sources(oscillator_rad2=np.full(161, 1e-12)), **loop(pump_a=1e-15))
    double = noise.integrate(sources(oscillator_rad2=np.full(161, 2e-12)), **loop(pump_a=1e-15))
    assert double.jitter_ps["total"] / single.jitter_ps["total"] == pytest.approx(np.sqrt(2), rel=1e-9)


def test_tracked_edge_noise_gives_its_own_rms():
    level = 1e-30
    estimate = noise.integrate(sources(reference_s2=np.full(161, level)), **loop(pump_a=1e3, r3_ohm=0, c3_f=0))
    assert estimate.jitter_ps["reference"] == pytest.approx(np.sqrt(level * BAND) * 1e12, rel=0.01)
    assert estimate.jitter_ps["dtc"] == 0


def test_pump_noise_in_band_and_filter_noise_beyond():
    current, voltage = 1e-22, 1e-16
    estimate = noise.integrate(sources(pump_a2=np.full(161, current), filter_v2=np.full(161, voltage)), **loop())
    f = estimate.frequency_hz
    assert estimate.phase_rad2["pump"][0] == pytest.approx((2 * np.pi * 29.6875 / 200e-6) ** 2 * current, rel=0.01)
    assert estimate.phase_rad2["filter"][-1] == pytest.approx((160e6 / f[-1]) ** 2 * voltage, rel=0.01)
    # the loop removes the filter's noise in band, and the pump's beyond it
    assert estimate.phase_rad2["filter"][0] < 0.01 * (160e6 / f[0]) ** 2 * voltage
    assert estimate.phase_rad2["pump"][-1] < 0.01 * (2 * np.pi * 29.6875 / 200e-6) ** 2 * current


def test_trim_noise_enters_as_the_pump_current_does():
    current = 4e-25
    estimate = noise.integrate(sources(trim_a2=np.full(161, current)), **loop())
    assert estimate.phase_rad2["trim"][0] == pytest.approx((2 * np.pi * 29.6875 / 200e-6) ** 2 * current, rel=0.01)
    assert estimate.jitter_ps["pump"] == 0 and estimate.jitter_ps["total"] == pytest.approx(estimate.jitter_ps["trim"])
    doubled = noise.integrate(sources(trim_a2=np.full(161, 2 * current)), **loop())
    assert doubled.jitter_ps["trim"] / estimate.jitter_ps["trim"] == pytest.approx(np.sqrt(2), rel=1e-9)
    as_pump = noise.integrate(sources(pump_a2=np.full(161, current)), **loop())
    assert estimate.jitter_ps["trim"] == pytest.approx(as_pump.jitter_ps["pump"], rel=1e-12)
    both = noise.integrate(sources(trim_a2=np.full(161, current), pump_a2=np.full(161, current)), **loop())
    assert both.jitter_ps["total"] == pytest.approx(np.sqrt(2) * estimate.jitter_ps["trim"], rel=1e-9)


def test_loop_from_blocks_matches_the_same_loop_by_hand():
    class Blocks:
        icp_up_a, icp_dn_a, pump_scale = 190e-6, 210e-6, (8 + np.arange(16)) / 16
        r_ohm, c1_f, c2_f, r3_ohm, c3_f, reference_hz = 6.3e3, 95e-12, 7.3e-12, 3e3, 1e-12, 150e6

        def kvco(self, band, vctrl):
            return 1e8 + 1e7 * band + 1e8 * vctrl

    measured = sources(pump_a2=np.full(161, 1e-22), oscillator_rad2=1e-2 / noise.grid() ** 2)
    by_blocks = noise.integrate_blocks(measured, Blocks(), 3, 0.5, 29.5, pump_code=12)
    by_hand = noise.integrate(measured, 200e-6 * 20 / 16, 6.3e3, 95e-12, 7.3e-12, 1.8e8, 29.5, 150e6, 3e3, 1e-12)
    assert by_blocks.jitter_ps == pytest.approx(by_hand.jitter_ps)


def test_dtc_code_at_half_an_output_period():
    class Blocks:
        dtc_code = np.arange(1024)
        dtc_delay_s = 60e-12 + 0.46e-12 * np.arange(1024)

    assert noise.dtc_code_for(Blocks(), 4.5e9) == 242
    assert noise.dtc_code_for(Blocks(), 4.35e9) == 250
    Blocks.dtc_delay_s = Blocks.dtc_delay_s[::-1]
    with pytest.raises(ValueError):
        noise.dtc_code_for(Blocks(), 4.5e9)


def test_loop_gain_crosses_unity_near_the_bandwidth():
    f = np.geomspace(1e5, 1e7, 2001)
    gain = np.abs(noise.open_loop(f, 200e-6, 6.3e3, 95e-12, 7.3e-12, 160e6, 29.6875))
    crossing = f[np.argmin(np.abs(gain - 1))]
    assert 0.5e6 < crossing < 2e6


def test_time_domain_coefficient_of_a_white_frequency_noise():
    c = 2e-19
    level = 2 * OUTPUT_HZ ** 2 * c / noise.grid() ** 2
    assert noise.time_domain(sources(oscillator_rad2=level))["vco_jitter_c_s"] == pytest.approx(c, rel=1e-6)


# folding of edge noise

def test_folding_a_wide_lorentzian_gives_its_power_over_half_the_rate():
    corner = 20e9
    known = np.geomspace(5e3, 1e12, 400)
    density = 1e-30 / (1 + (known / corner) ** 2)
    total = noise.folded(known, density, noise.grid(5))
    assert total == pytest.approx(np.full(5, 2 * 1e-30 * corner * np.pi / 2 / noise.REFERENCE_HZ), rel=0.01)


def test_folding_through_an_aperture_bounds_white_noise():
    aperture = 20e-12
    known = np.geomspace(5e3, 1e12, 400)
    total = noise.folded(known, np.full(known.size, 1e-30), noise.grid(5), aperture)
    assert total == pytest.approx(np.full(5, 1e-30 / aperture / noise.REFERENCE_HZ), rel=0.02)


def test_white_current_on_an_edge_gives_its_closed_form_jitter():
    # (S/2) times the transition time over (C slope)^2 is the variance, flat over half the rate when sampled
    current, capacitance, slope, vdd = 1e-22, 40e-15, 10e9, 1.2
    known = np.geomspace(5e3, 1e12, 400)
    total = noise.charge_density(known, np.full(known.size, current), capacitance, slope, vdd, noise.grid(5))
    variance = current / 2 * (vdd / slope) / (capacitance * slope) ** 2
    assert total == pytest.approx(np.full(5, 2 * variance / noise.REFERENCE_HZ), rel=0.02)
    doubled = noise.charge_density(known, np.full(known.size, current), 2 * capacitance, slope, vdd, noise.grid(5))
    assert doubled == pytest.approx(total / 4, rel=1e-9)


def test_folding_refuses_noise_that_never_falls():
    known = np.geomspace(5e3, 1e11, 100)
    with pytest.raises(noise.SimulationError):
        noise.folded(known, np.full(known.size, 1e-30), noise.grid(5))


# impulse sensitivity

def kicked_wave(gamma, charges, drift=0.0, period=220e-12, q_max=0.4e-12):
    kicks = 10e-9 + np.arange(len(charges)) * (8 + 1 / len(charges)) * period
    t = np.arange(0, kicks[-1] + 8 * period, period / 200)
    phase = drift * (t / t[-1]) ** 2
    true = []
    for moment, charge in zip(kicks, charges):
        theta = (moment / period + np.interp(moment, t, phase) / (2 * np.pi)) % 1
        true.append(theta)
        phase = phase + (t > moment) * gamma(theta) * charge / q_max
    return t, np.sin(2 * np.pi * t / period + phase), kicks, np.array(true)


def gamma(theta):
    return -np.sin(2 * np.pi * theta + 0.3) + 0.2 + 0.1 * np.cos(4 * np.pi * theta)


def test_isf_of_a_known_waveform():
    charges = 4e-15 * (1 - 2 * (np.arange(32) % 2))
    t, v, kicks, true = kicked_wave(gamma, charges, drift=0.3)
    phases, sensitivity = noise.impulse_sensitivity(t, v, kicks, charges)
    assert phases == pytest.approx(true, abs=1e-3)
    assert sensitivity * 0.4e-12 == pytest.approx(gamma(true), abs=0.01)
    coefficients = noise.fourier_fit(phases, sensitivity * 0.4e-12)
    assert coefficients[0] == pytest.approx(0.2, abs=0.005)
    assert noise.fourier_value(coefficients, np.array([0.25]))[0] == pytest.approx(gamma(0.25), abs=0.01)


def test_isf_sign_follows_the_charge():
    charges = 4e-15 * (1 - 2 * (np.arange(32) % 2))
    t, v, kicks, _ = kicked_wave(gamma, charges)
    _, right = noise.impulse_sensitivity(t, v, kicks, charges)
    _, swapped = noise.impulse_sensitivity(t, v, kicks, -charges)
    assert swapped == pytest.approx(-right)
    assert np.mean(right) > 0


@pytest.mark.parametrize("garble", ["nan", "stopped", "late"])
def test_isf_refuses_a_garbled_waveform(garble):
    charges = 4e-15 * (1 - 2 * (np.arange(32) % 2))
    t, v, kicks, _ = kicked_wave(gamma, charges)
    if garble == "nan":
        v[5000] = np.nan
    elif garble == "stopped":
        v[t > kicks[10]] = 0.5
    else:
        kicks = kicks - 9.5e-9
    with pytest.raises(noise.SimulationError):
        noise.impulse_sensitivity(t, v, kicks, charges)


# ngspice output

def write_raw(path, names, table, flags="real", declared=None):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {declared or len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def spectrum_table():
    f = np.geomspace(1e3, 1e9, 7)
    return f, np.column_stack([f, np.full(7, 2e-9), np.full(7, 1e-9), np.full(7, 3e-9)])


def test_spectra_keep_generator_names_whole(tmp_path):
    f, table = spectrum_table()
    write_raw(tmp_path / "a.raw", ["frequency", "onoise_q.x1_ic shot noise", "onoise_q.x1_1/f noise", "onoise_spectrum"], table)
    vectors = noise.read_spectra(tmp_path / "a.raw")
    assert vectors["onoise_q.x1_1/f noise"] == pytest.approx(np.full(7, 1e-9))
    assert noise.flicker("onoise_q.x1_1/f noise") and not noise.flicker("onoise_q.x1_ic shot noise")
    assert noise.spectrum(tmp_path / "a.raw", np.array([1e4, 1e6])) == pytest.approx([9e-18, 9e-18])


@pytest.mark.parametrize("garble", ["missing", "short", "count", "complex", "nan", "text"])
def test_garbled_spectra_raise(tmp_path, garble):
    f, table = spectrum_table()
    path = tmp_path / "b.raw"
    names = ["frequency", "a", "b", "onoise_spectrum"]
    if garble == "missing":
        path = tmp_path / "none.raw"
    elif garble == "short":
        write_raw(path, names, table)
        path.write_bytes(path.read_bytes()[:-8])
    elif garble == "count":
        write_raw(path, names, table, declared=5)
    elif garble == "complex":
        write_raw(path, names, table, flags="complex")
    elif garble == "nan":
        table[3, 3] = np.nan
        write_raw(path, names, table)
    else:
        path.write_text("Title: test\nNo. Variables: 2\nValues:\n0 1\n")
    with pytest.raises(noise.SimulationError):
        noise.read_spectra(path)


def test_a_spectrum_short_of_the_grid_raises(tmp_path):
    f, table = spectrum_table()
    write_raw(tmp_path / "c.raw", ["frequency", "a", "b", "onoise_spectrum"], table)
    with pytest.raises(noise.SimulationError):
        noise.spectrum(tmp_path / "c.raw", np.array([1e4, 1e10]))


def test_printed_values_are_found_or_refused():
    assert noise.printed("bias3 = 6.0000465344e-01\n", "bias3") == pytest.approx(0.60000465344)
    with pytest.raises(noise.SimulationError):
        noise.printed("bias3 = 6.0000465344e-01\n", "bias4")
    with pytest.raises(noise.SimulationError):
        noise.printed("bias3 = nan\n", "bias3")


@pytest.mark.parametrize("script", ["echo 'Error: no such vector'", "echo 'doAnalyses: Too many iterations'; "
                                    "echo 'noise simulation(s) aborted'", "exit 1"])
def test_a_failed_ngspice_raises(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    setting = {"dir": str(tmp_path), "header": "header.spice", "netlist": "cells.spice"}
    with pytest.raises(noise.SimulationError):
        noise.simulate(setting, "deck", "* nothing")


def test_settings_need_the_run_variables(monkeypatch):
    for name in ("CORNER", "DIR", "HEADER", "NETLIST", "VDD", "VDDH"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "x")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(noise.SimulationError):
        noise.settings()


def edge_vectors(slope_v_s, width_s, vdd=1.2):
    """Each path node falls through mid-rail 20 ps after the last, refin and div start their paths, up and dn pulse."""
    t = np.arange(0, 3.2e-9, 1e-12)
    vectors = {"time": t}

    def edge(at, rising):
        wave = np.clip(vdd / 2 + slope_v_s * (t - at), 0, vdd)
        return wave if rising else vdd - wave

    vectors["v(refin)"] = edge(1e-9, True)
    vectors["v(div)"] = edge(1.02e-9, False)
    for start, path in ((1e-9, noise.REFERENCE_PATH), (1.02e-9, noise.DTC_PATH)):
        for number, (node, _) in enumerate(path, start=1):
            vectors[f"v({node})"] = edge(start + 20e-12 * number, False)
    for node in ("up", "dn"):
        vectors[f"v({node})"] = np.where((t > 1.5e-9) & (t < 1.5e-9 + width_s), vdd, 0.0)
    return vectors


def test_edges_without_alignment_take_the_probe_alone(monkeypatch):
    calls = []

    def run(setting, name, code, vctrl, delay):
        calls.append(name)
        return edge_vectors(30e9, 120e-12)

    monkeypatch.setattr(noise, "edge_run", run)
    timing = noise.edges({"vdd": "1.2"}, aligned=False)
    assert calls == ["edges_probe"] and "on_time_s" not in timing
    assert [slope for _, _, slope, _ in timing["dtc"]] == pytest.approx([30e9] * len(noise.DTC_PATH), rel=1e-6)
    calls.clear()
    timing = noise.edges({"vdd": "1.2"})
    assert calls == ["edges_probe", "edges"]
    assert timing["on_time_s"] == pytest.approx(120e-12, abs=2e-12)


def test_edges_refuse_a_path_that_ends_rising(monkeypatch):
    vectors = edge_vectors(30e9, 120e-12)
    vectors["v(divp)"] = 1.2 - vectors["v(divp)"]
    monkeypatch.setattr(noise, "edge_run", lambda *arguments: vectors)
    with pytest.raises(noise.SimulationError):
        noise.edges({"vdd": "1.2"}, aligned=False)


# offset trim

def trim_netlist(path, bits, name="cp_trim"):
    ports = " ".join(["iref", "icp3", "icp2", "icp1", "icp0", *(f"trim{bit}" for bit in range(bits - 1, -1, -1)),
                      "vcp", "vdd", "vss"])
    path.write_text(f"* cells\n.subckt cp up dn iref vcp vdd vss\n.ends\n.subckt {name} {ports}\n.ends\n")
    return {"dir": str(path.parent), "netlist": str(path), "vdd": "1.2", "vddh": "3.3", "header": "h.spice"}


@pytest.mark.parametrize("bits", [7, 8])
def test_trim_ports_follow_the_netlist(tmp_path, bits):
    setting = trim_netlist(tmp_path / "cells.spice", bits)
    nodes = noise.trim_ports(setting, bits)
    assert nodes[:5] == ["iref", "icp3", "icp2", "icp1", "icp0"] and nodes[-3:] == ["vcp", "vdd", "0"]
    assert nodes[5:-3] == [f"trim{bit}" for bit in range(bits - 1, -1, -1)]


@pytest.mark.parametrize("case", ["wider", "narrower", "absent", "no file"])
def test_trim_ports_refuse_another_cell(tmp_path, case):
    setting = trim_netlist(tmp_path / "cells.spice", {"wider": 8, "narrower": 6}.get(case, 7),
                           "cp_other" if case == "absent" else "cp_trim")
    if case == "no file":
        setting["netlist"] = str(tmp_path / "none.spice")
    with pytest.raises(noise.SimulationError):
        noise.trim_ports(setting, 7)


def fake_trim(monkeypatch, tmp_path, densities, currents=(1.5e-6, -2.0e-6), garble=None):
    """A trim deck whose ends give the densities (A^2/Hz, flat) and currents; garble spoils one output."""
    decks = []

    def simulate(setting, name, body, minutes=5):
        decks.append(body)
        folder = Path(setting["dir"]) / "noise"
        folder.mkdir(exist_ok=True)
        f = np.geomspace(*noise.SWEEP_HZ, 45)
        for end, density in zip(("plus", "minus"), densities):
            if garble == "missing" and end == "minus":
                continue
            table = np.column_stack([f, np.full(f.size, np.sqrt(density))])
            write_raw(folder / f"trim_{end}.raw", ["frequency", "onoise_spectrum"], table)
            if garble == "short" and end == "plus":
                path = folder / "trim_plus.raw"
                path.write_bytes(path.read_bytes()[:-16])
        printed = [f"trim_{end}_a = {value:.6e}" for end, value in zip(("plus", "minus"), currents)]
        return "\n".join(printed[:1] if garble == "unprinted" else printed)

    monkeypatch.setattr(noise, "simulate", simulate)
    return decks


@pytest.mark.parametrize("densities", [(3e-25, 1e-25), (1e-25, 3e-25)])
def test_trim_density_is_the_larger_end_and_ungated(tmp_path, monkeypatch, densities):
    setting = trim_netlist(tmp_path / "cells.spice", 7)
    decks = fake_trim(monkeypatch, tmp_path, densities)
    density, currents = noise.trim(setting, noise.grid(), 0.6, code=12, bits=7)
    assert density == pytest.approx(np.full(161, 3e-25), rel=1e-9)
    assert currents == {"plus": pytest.approx(1.5e-6), "minus": pytest.approx(-2.0e-6)}
    deck = decks[0].lower()
    assert "klu" not in deck and "vout vcp 0 0.6" in deck
    # the largest code each way, +63 (0111111) then -63 (1000001), and pump code 12
    plus, minus = deck.split("write trim_plus.raw")
    assert "alter vtrim6 dc=0.0" in plus and "alter vtrim0 dc=1.2" in plus and "alter vtrim5 dc=1.2" in plus
    assert "alter vtrim6 dc=1.2" in minus and "alter vtrim5 dc=0.0" in minus and "alter vtrim0 dc=1.2" in minus
    assert "vicp3 icp3 0 1.2" in deck and "vicp2 icp2 0 1.2" in deck and "vicp0 icp0 0 0.0" in deck


def test_trim_of_eight_bits_drives_its_largest_code(tmp_path, monkeypatch):
    setting = trim_netlist(tmp_path / "cells.spice", 8)
    decks = fake_trim(monkeypatch, tmp_path, (1e-25, 1e-25))
    noise.trim(setting, noise.grid(), 0.6, bits=8)
    plus, minus = decks[0].split("write trim_plus.raw")
    assert "alter vtrim7 dc=0.0" in plus and "alter vtrim6 dc=1.2" in plus
    assert "alter vtrim7 dc=1.2" in minus and "alter vtrim6 dc=0.0" in minus and "alter vtrim0 dc=1.2" in minus


@pytest.mark.parametrize("garble", ["missing", "short", "unprinted", "sign"])
def test_a_missing_or_garbled_trim_output_fails(tmp_path, monkeypatch, garble):
    setting = trim_netlist(tmp_path / "cells.spice", 7)
    currents = (-1.5e-6, 2.0e-6) if garble == "sign" else (1.5e-6, -2.0e-6)
    fake_trim(monkeypatch, tmp_path, (1e-25, 1e-25), currents, garble)
    with pytest.raises(noise.SimulationError):
        noise.trim(setting, noise.grid(), 0.6, bits=7)


def test_a_trim_output_left_from_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    setting = trim_netlist(tmp_path / "cells.spice", 7)
    fake_trim(monkeypatch, tmp_path, (1e-25, 1e-25))
    noise.trim(setting, noise.grid(), 0.6, bits=7)
    fake_trim(monkeypatch, tmp_path, (1e-25, 1e-25), garble="missing")
    with pytest.raises(noise.SimulationError):
        noise.trim(setting, noise.grid(), 0.6, bits=7)
