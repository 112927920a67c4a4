import numpy as np
import pytest

from maiwell import measure, rawfile


def test_average_and_slope_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.35, 0.4, 0.8, 1.0]) * 1e-6
    level = -6.0 + 2e3 * time
    assert measure.average(time, level, 0.2e-6, 1.0e-6) == pytest.approx(-6.0 + 2e3 * 0.6e-6)
    assert measure.slope(time, level, 0.2e-6, 1.0e-6) == pytest.approx(2e3)
    assert measure.slope(time, -level, 0.2e-6, 1.0e-6) == pytest.approx(-2e3)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.average(time, time, 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.average(time[:5], time, 0, 1e-7)


def test_thevenin_known_pump():
    # 10 V behind 10 kohm: 300 uA gives -7 V, 600 uA gives -4 V
    assert measure.thevenin((300e-6, -7.0), (600e-6, -4.0)) == pytest.approx((10.0, 10e3))
    assert measure.thevenin((600e-6, -4.0), (300e-6, -7.0)) == pytest.approx((10.0, 10e3))


def test_thevenin_garbled_points_fail():
    with pytest.raises(measure.MeasureError, match="equal"):
        measure.thevenin((1e-4, -6.0), (1e-4, -5.0))
    with pytest.raises(measure.MeasureError, match="resistance"):
        measure.thevenin((300e-6, -4.0), (600e-6, -7.0))


FREQUENCY = np.logspace(0, 8, 801)


def test_phase_margin_single_pole():
    gain = 100 / (1 + 1j * FREQUENCY / 1e3)
    margin, crossing = measure.phase_margin(FREQUENCY, gain)
    assert crossing == pytest.approx(1e3 * np.sqrt(100**2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100**2 - 1))), abs=0.05)


def test_phase_margin_double_pole():
    gain = 10 / (1 + 1j * FREQUENCY / 1e4) ** 2
    margin, crossing = measure.phase_margin(FREQUENCY, gain)
    assert crossing == pytest.approx(3e4, rel=2e-3)
    assert margin == pytest.approx(180 - 2 * np.degrees(np.arctan(3)), abs=0.1)


def test_positive_feedback_and_no_crossing_fail():
    with pytest.raises(measure.MeasureError, match="not negative"):
        measure.phase_margin(FREQUENCY, -100 / (1 + 1j * FREQUENCY / 1e3))
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(FREQUENCY, 100 / (1 + 1j * FREQUENCY / 1e12))
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.phase_margin(FREQUENCY[::-1], 100 / (1 + 1j * FREQUENCY / 1e3))


def probe_runs(gm, r, z):
    """A transconductor -gm from b into a, r from a to ground, load z on b, and the probe between a and b."""

    def solve(vz, iz):
        # unknowns va, vb, i(vprobe); the probe's current flows from b through it into a
        matrix = [[-1 / r, -gm, 1], [0, -1 / z, -1], [-1, 1, 0]]
        return np.linalg.solve(np.array(matrix, dtype=complex), np.array([0, -iz, vz], dtype=complex))

    va, vb, _ = solve(1, 0)
    _, _, current = solve(0, 1)
    return ([va], [vb]), [current]


def test_loop_gain_known_answer():
    gm, r, z = 1e-3, 1e5, 5e4
    loop = measure.loop_gain(*probe_runs(gm, r, z))
    assert loop[0] == pytest.approx(gm * r * z / (r + z), rel=1e-9)


def test_loop_gain_sign():
    loop = measure.loop_gain(*probe_runs(-1e-3, 1e5, 5e4))
    assert loop[0].real < 0


def test_complex_raw_round_trip(tmp_path):
    gain = 100 / (1 + 1j * FREQUENCY / 1e3)
    rawfile.write(tmp_path / "ac.raw", ["frequency", "t"], np.column_stack([FREQUENCY + 0j, gain]))
    waves = rawfile.read(tmp_path / "ac.raw")
    assert np.allclose(waves["t"], gain) and np.allclose(waves["frequency"].real, FREQUENCY)


SWEEP = np.logspace(1, 7, 241)


def test_integrated_flat_spectrum():
    flat = np.full(SWEEP.shape, 10e-9)
    assert measure.integrated(SWEEP, flat, 10, 10e6) == pytest.approx(10e-9 * np.sqrt(10e6 - 10), rel=1e-3)
    assert measure.integrated(SWEEP, flat, 150, 1500) == pytest.approx(10e-9 * np.sqrt(1350), rel=1e-3)


def test_integrated_one_over_f_spectrum():
    density = 100e-9 / np.sqrt(SWEEP)
    assert measure.integrated(SWEEP, density, 10, 10e6) == pytest.approx(100e-9 * np.sqrt(np.log(1e6)), rel=1e-6)
    assert measure.density_at(SWEEP, density, 2e3) == pytest.approx(100e-9 / np.sqrt(2e3), rel=1e-9)


def test_garbled_spectra_fail():
    flat = np.full(SWEEP.shape, 10e-9)
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.integrated(SWEEP[::-1], flat, 10, 1e6)
    with pytest.raises(measure.MeasureError, match="positive number"):
        measure.integrated(SWEEP, np.where(SWEEP > 1e3, np.nan, flat), 10, 1e6)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integrated(SWEEP, flat, 1, 1e6)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.integrated(SWEEP, flat, 1e6, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.density_at(SWEEP[:10], flat, 20)
