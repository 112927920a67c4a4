from types import SimpleNamespace

import numpy as np
import pytest

from maiwell import measure, powerup, sim

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_deck_ramps_the_supply_and_scales_the_pump():
    text = powerup.powered(SimpleNamespace(vdd=1.98), 9.5, 7.3e3)
    assert "vvdd vdd 0 pwl(0 0 1e-07 {vdd})" in text
    assert "vck1 ck1_source 0 0\n" in text and "vck2 ck2_source 0 0\n" in text
    assert "ren_tie en_source vdd 1e-3" in text and "ven en_source" not in text
    assert "bthevenin open vss v = -9.5 * v(vdd, vss) / 1.98" in text
    assert "rthevenin open vneg 7300" in text
    assert "tap_pad vneg maiwell_equivalent\n" in text


def test_deck_refuses_a_fixture_without_its_supply():
    original = sim.FIXTURE
    try:
        sim.FIXTURE = CASES / "powerup_no_supply.spice"
        with pytest.raises(sim.BenchError, match="supply"):
            powerup.powered(SimpleNamespace(vdd=1.8), 9.0, 8e3)
    finally:
        sim.FIXTURE = original


def test_figures_known_dip():
    time = np.linspace(0, 60e-6, 6001)
    # a dip of 0.3 V under -6.0 V centred at 20 us, settled at -6.0 V
    vneg = -6.0 * np.minimum(time / 15e-6, 1) - 0.3 * np.exp(-((time - 20e-6) / 3e-6) ** 2)
    ctl = np.full_like(time, 0.85)
    lowest, when, end, ctl_end = powerup.figures(time, vneg, ctl)
    assert lowest == pytest.approx(-6.3, abs=1e-4)
    assert when == pytest.approx(20e-6, abs=0.02e-6)
    assert end == pytest.approx(-6.0, abs=1e-6)
    assert ctl_end == pytest.approx(0.85)


def test_figures_garbled_input_fails():
    time = np.linspace(0, 60e-6, 101)
    with pytest.raises(measure.MeasureError):
        powerup.figures(time, np.zeros(50), np.zeros(101))
    with pytest.raises(measure.MeasureError):
        powerup.figures(time, np.full(101, np.nan), np.zeros(101))
    with pytest.raises(measure.MeasureError):
        powerup.figures(time[:1], np.zeros(1), np.zeros(1))
