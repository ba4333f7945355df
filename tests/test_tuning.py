import pytest

from polfrac.tuning import band_edges


def test_band_edges_in_band_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_lo_b1 = 4.60\nf_hi_b1 = 4.70\nf_lo_b0 = 4.65\nf_hi_b0 = 4.80\nfmin_ghz = 4.6\n")
    bands, low, high = band_edges(log)
    assert bands == [0, 1]
    assert low == pytest.approx([4.65, 4.60])
    assert high == pytest.approx([4.80, 4.70])


def test_band_edges_refuse_a_log_without_bands(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("fmin_ghz = 4.6\n")
    with pytest.raises(ValueError):
        band_edges(log)


def test_band_edges_refuse_a_missing_edge(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_lo_b0 = 4.65\n")
    with pytest.raises(KeyError):
        band_edges(log)
