import numpy as np
import pytest

from polfrac.ripple import read_curve, rejection_at, worst_in


def test_read_curve_gives_both_columns(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text(" 1.0e+03  5.0e+01 \n 1.0e+06  3.5e+01 \n")
    frequency, rejection = read_curve(path)
    assert frequency == pytest.approx([1e3, 1e6])
    assert rejection == pytest.approx([50.0, 35.0])


def test_read_curve_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text(" 1.0e+03  5.0e+01 \n 1.0e+06  3.5e+01  0.0\n")
    with pytest.raises(ValueError):
        read_curve(path)


def test_read_curve_refuses_falling_frequencies(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text(" 1.0e+06  5.0e+01 \n 1.0e+03  3.5e+01 \n")
    with pytest.raises(ValueError):
        read_curve(path)


def test_read_curve_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_curve(tmp_path / "ripple.txt")


def test_rejection_interpolates_on_log_frequency():
    frequency = np.array([1e5, 1e7])
    rejection = np.array([40.0, 20.0])
    assert rejection_at(frequency, rejection, 1e6) == pytest.approx(30.0)


def test_rejection_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(ValueError):
        rejection_at(np.array([1e3, 1e6]), np.array([50.0, 40.0]), 1e8)


@pytest.mark.parametrize("rejection", [[45.0, 25.0, 35.0, 10.0], [45.0, 35.0, 25.0, 10.0]])
def test_worst_in_picks_the_least_inside_the_band(rejection):
    frequency = np.array([1e4, 1e5, 1e6, 1e9])
    worst, where = worst_in(frequency, np.array(rejection), 1e4, 1e8)
    assert worst == pytest.approx(25.0)
    assert where == pytest.approx(1e5 if rejection[1] == 25.0 else 1e6)
