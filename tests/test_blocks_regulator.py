import pytest

from polfrac import blocks

SETTINGS = {"vdd": "1.2", "vddh": "3.3", "header": "header.spice", "netlist": "cells.spice"}


def run_with(monkeypatch, text):
    monkeypatch.setattr(blocks, "ngspice", lambda folder, name, deck, minutes=10: text)
    extra = {}
    values = blocks.measure_regulator(SETTINGS, ".", extra)
    return values, extra


def test_regulator_deck_reads_the_reference_through_a_sense_source():
    deck = blocks.regulator_deck(SETTINGS)
    assert "xldo en iref vreg vddh 0 ldo" in deck
    assert "vreference iref reference 0" in deck
    assert "xreference reference reference 0 0 sg13_lv_nmos" in deck
    assert 'echo "reference = $&current"' in deck


def test_regulator_gives_its_start_and_reference(monkeypatch):
    values, extra = run_with(monkeypatch, "final = 2.5\nready = 5.3e-06\nreference = 1.797e-05\n")
    assert values == {"regulator_start_s": pytest.approx(5.1e-6)}
    assert extra == {"pump_reference_a": pytest.approx(17.97e-6)}


@pytest.mark.parametrize("reference", ["", "reference = -1.998e-05\n", "reference = 1.998e-04\n", "reference = nan\n"])
def test_regulator_refuses_a_missing_or_wrong_reference(monkeypatch, reference):
    with pytest.raises(blocks.BenchError):
        run_with(monkeypatch, "final = 2.5\nready = 5.3e-06\n" + reference)


def test_pump_decks_run_from_the_reference_given():
    assert "iref 0 iref 2.000000e-05" in blocks.pump_deck(SETTINGS)
    assert "iref 0 iref 1.797000e-05" in blocks.pump_deck(SETTINGS, 17.97e-6)
    assert "iref2 0 iref2 2.234000e-05" in blocks.hold_deck(SETTINGS, 22.34e-6)
    assert "iref 0 iref 2.234000e-05" in blocks.charge_deck(SETTINGS, [0.0, 0.0, 1e-12], 0.58, reference_a=22.34e-6)
