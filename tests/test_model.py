from pathlib import Path

import numpy as np
import pytest

from maiwell import extraction, measure, model, rawfile, sim

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(-1, 8, 181)


def test_divider_known_answer():
    vneg = np.linspace(-6.4, -5.6, 81)
    tap = 1.0 + (vneg - 1.0) * 2 / 14
    current = (1.0 - vneg) / 700e3
    ratio, vref, resistance = extraction.divider(vneg, tap, current)
    assert ratio == pytest.approx(2 / 14, rel=1e-9)
    assert vref == pytest.approx(1.0, rel=1e-9)
    assert resistance == pytest.approx(700e3, rel=1e-9)


def test_divider_with_its_current_reversed_fails():
    vneg = np.linspace(-6.4, -5.6, 81)
    with pytest.raises(measure.MeasureError, match="conductance"):
        extraction.divider(vneg, 1.0 + (vneg - 1.0) / 7, -(1.0 - vneg) / 700e3)


def ota_line(tap, gain=3000.0, offset=0.15e-3, low=0.007, high=0.89):
    return np.clip((low + high) / 2 + gain * (tap - offset), low, high)


def test_ota_static_known_answer():
    tap = np.linspace(-28e-3, 28e-3, 2241)
    gain, offset, low, high = extraction.ota_static(tap, ota_line(tap))
    assert gain == pytest.approx(3000, rel=5e-3)
    assert offset == pytest.approx(0.15e-3, abs=1e-6)
    assert (low, high) == pytest.approx((0.007, 0.89))
    assert extraction.ota_static(tap, ota_line(tap, gain=6000))[0] == pytest.approx(6000, rel=5e-3)


def test_ota_static_falling_output_fails():
    tap = np.linspace(-28e-3, 28e-3, 2241)
    with pytest.raises(measure.MeasureError, match="falls"):
        extraction.ota_static(tap, ota_line(-tap))


def test_ota_response_one_pole():
    gain, gbw, zero = extraction.ota_response(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 20))
    assert gain == pytest.approx(1000, rel=1e-6)
    assert gbw == pytest.approx(20e3, rel=1e-6)
    assert zero == float("inf")


def test_ota_response_pole_zero_and_a_far_pole():
    response = 1000 * (1 + 1j * FREQUENCY / 10e3) / (1 + 1j * FREQUENCY / 20)
    assert extraction.ota_response(FREQUENCY, response) == pytest.approx((1000, 20e3, 10e3), rel=1e-6)
    gain, gbw, zero = extraction.ota_response(FREQUENCY, response / (1 + 1j * FREQUENCY / 500e3))
    assert gbw == pytest.approx(20e3, rel=0.03)
    assert zero == pytest.approx(10e3, rel=0.05)


def test_ota_response_inverted_or_garbled_fails():
    response = 1000 / (1 + 1j * FREQUENCY / 20)
    with pytest.raises(measure.MeasureError, match="flat band"):
        extraction.ota_response(FREQUENCY, -response)
    garbled = response.copy()
    garbled[40] = np.nan
    with pytest.raises(measure.MeasureError, match="nan"):
        extraction.ota_response(FREQUENCY, garbled)
    with pytest.raises(measure.MeasureError, match="pole"):
        extraction.ota_response(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 1e12))
    with pytest.raises(measure.MeasureError):
        extraction.ota_response(FREQUENCY[:10], response)


def step_ramp(rate):
    time = np.linspace(0, 4e-6, 2001)
    ctl = np.where(time < 20e-9, 0.74, 0.45 - rate * time)
    return time, ctl


def test_slew_known_answer():
    time, ctl = step_ramp(40e3)
    assert extraction.slew(time, ctl, 1e-6, 4e-6, direction=-1) == pytest.approx(40e3, rel=1e-9)
    assert extraction.slew(time, 2 * ctl, 1e-6, 4e-6, direction=-1) == pytest.approx(80e3, rel=1e-9)


def test_slew_against_the_step_fails():
    time, ctl = step_ramp(40e3)
    with pytest.raises(measure.MeasureError, match="against"):
        extraction.slew(time, ctl, 1e-6, 4e-6, direction=1)
    with pytest.raises(measure.MeasureError, match="outside"):
        extraction.slew(time, ctl, 1e-6, 5e-6, direction=-1)


def shunt_line(ctl, gm=5e-3, threshold=0.8, limit=2.7e-3):
    return np.clip(gm * (threshold - ctl), 0, limit)


def test_shunt_known_answer():
    ctl = np.linspace(0.0, 0.9, 901)
    gm, threshold, limit = extraction.shunt(ctl, shunt_line(ctl))
    assert gm == pytest.approx(5e-3, rel=1e-6)
    assert threshold == pytest.approx(0.8, abs=1e-6)
    assert limit == pytest.approx(2.7e-3, rel=1e-9)
    assert extraction.shunt(ctl, shunt_line(ctl, gm=10e-3))[0] == pytest.approx(10e-3, rel=1e-6)


def test_shunt_turning_on_the_wrong_way_fails():
    ctl = np.linspace(0.0, 0.9, 901)
    with pytest.raises(measure.MeasureError, match="wrong way"):
        extraction.shunt(ctl, shunt_line(0.9 - ctl, threshold=0.1))
    with pytest.raises(measure.MeasureError, match="no current"):
        extraction.shunt(ctl, np.zeros_like(ctl))


def test_short_or_mismatched_waveforms_fail():
    with pytest.raises(measure.MeasureError, match="points"):
        extraction.shunt([0.5, 0.6], [1e-3, 0.5e-3])
    with pytest.raises(measure.MeasureError, match="shape"):
        extraction.ota_static(np.linspace(0, 1, 10), np.linspace(0, 1, 11))


def test_startup_known_answer():
    time = np.linspace(0, 200e-6, 40001)
    vneg = np.where(time < 1e-6, 0.0, -6.0 * (1 - np.exp(-(time - 1e-6) / 10e-6)))
    startup, lowest, final = model.startup_figures(time, vneg, enable_time=1e-6)
    assert startup == pytest.approx(10e-6 * np.log(100), rel=1e-3)
    assert lowest == pytest.approx(-6.0, abs=1e-6)
    assert final == pytest.approx(-6.0, abs=1e-6)


def test_startup_that_has_not_settled_fails():
    time = np.linspace(0, 200e-6, 40001)
    vneg = -6.0 * (1 - np.exp(-time / 100e-6))
    with pytest.raises(sim.BenchError, match="not settled"):
        model.startup_figures(time, vneg)


def test_missing_or_cut_model_waveform_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="cut off"):
        rawfile.read(CASES / "model_startup_cut.txt")
    with pytest.raises(rawfile.RawError, match="can't read"):
        rawfile.read(tmp_path / "startup.raw")
