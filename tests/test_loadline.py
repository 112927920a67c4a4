import numpy as np
import pytest

from maiwell import loadline, measure


def test_line_fit_known_pump():
    # 8.5 V behind 8 kohm, the loads out of order
    loads = np.array([300e-6, 0.0, 600e-6, 150e-6])
    points = np.column_stack([loads, -8.5 + 8e3 * loads])
    assert measure.line_fit(points) == pytest.approx((8.5, 8e3))


def test_line_fit_splits_scatter():
    # 1 mV either side of the line leaves the fit on it
    loads = np.array([0.0, 100e-6, 200e-6, 300e-6])
    levels = -9.0 + 10e3 * loads + np.array([1e-3, -1e-3, -1e-3, 1e-3])
    assert measure.line_fit(np.column_stack([loads, levels])) == pytest.approx((9.0, 10e3))


def test_line_fit_garbled_points_fail():
    with pytest.raises(measure.MeasureError, match="two different loads"):
        measure.line_fit([(1e-4, -6.0), (1e-4, -5.0)])
    with pytest.raises(measure.MeasureError, match="resistance"):
        measure.line_fit([(0.0, -4.0), (300e-6, -7.0)])
    with pytest.raises(measure.MeasureError, match="pairs"):
        measure.line_fit([(0.0, -8.0, 1.0), (1e-4, -7.0, 1.0)])
    with pytest.raises(measure.MeasureError, match="pairs"):
        measure.line_fit([(0.0, np.nan), (1e-4, -7.0)])
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.line_fit([("a", "b"), (1e-4, -7.0)])


def test_settled_reads_level_and_drift():
    # vneg rising at 10 mV/us towards ground
    time = np.linspace(0, 3e-6, 3001)
    vneg = -7.0 + 1e4 * time
    level, drift = loadline.settled(time, vneg, 3e-6)
    assert level == pytest.approx(-7.0 + 1e4 * 2.8e-6)
    assert drift == pytest.approx(4e-3)
    assert loadline.settled(time, -vneg, 3e-6)[1] == pytest.approx(-4e-3)


def test_settled_outside_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError, match="outside"):
        loadline.settled(time, time, 2e-6)
    with pytest.raises(measure.MeasureError, match="outside"):
        loadline.settled(time, time, 1e-6, read=0.6e-6)


def test_stepped_load_holds_each_level():
    text = loadline.stepped([0.0, 1e-4, 2e-4], holds=(1e-6, 2e-6, 1e-6))
    assert text == "pwl(0 0 1e-06 0 1.01e-06 0.0001 3e-06 0.0001 3.01e-06 0.0002 4e-06 0.0002)"
    with pytest.raises(loadline.LoadLineError, match="holds"):
        loadline.stepped([0.0, 1e-4], holds=(1e-6,))


def test_points_round_trip(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text(f"{loadline.COLUMNS}\n0,-8.5,1e-4\n2e-4,-6.9,-2e-4\n")
    assert loadline.points(path) == pytest.approx(np.array([[0, -8.5, 1e-4], [2e-4, -6.9, -2e-4]]))


def test_points_missing_or_garbled_fail(tmp_path):
    with pytest.raises(loadline.LoadLineError, match="can't read"):
        loadline.points(tmp_path / "none.csv")
    path = tmp_path / "points.csv"
    path.write_text("load,vneg\n0,-8.5\n2e-4,-6.9\n")
    with pytest.raises(loadline.LoadLineError, match="does not start"):
        loadline.points(path)
    path.write_text(f"{loadline.COLUMNS}\n0,-8.5,0\n")
    with pytest.raises(loadline.LoadLineError, match="two finite rows"):
        loadline.points(path)
    path.write_text(f"{loadline.COLUMNS}\n0,-8.5,0\n2e-4,minus,0\n")
    with pytest.raises(loadline.LoadLineError, match="can't read"):
        loadline.points(path)
