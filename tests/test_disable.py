import numpy as np
import pytest

from maiwell import disable


def test_numbers_with_suffixes():
    assert disable.number("3.91u") == pytest.approx(3.91e-6)
    assert disable.number("-100u") == pytest.approx(-1e-4)
    assert disable.number("2meg") == pytest.approx(2e6)
    assert disable.number("5m") == pytest.approx(5e-3)
    assert disable.number("0") == 0.0
    with pytest.raises(disable.DisableError, match="SPICE number"):
        disable.number("{vdd}")


def test_load_cases_of_the_disabled_deck():
    cases = disable.load_cases("0 0 3.9u 0 3.91u 100u 4.4u 100u 4.41u -100u", 4.9e-6)
    assert np.array(cases) == pytest.approx(np.array([(0, 3.9e-6, 0), (3.91e-6, 4.4e-6, 1e-4), (4.41e-6, 4.9e-6, -1e-4)]))


def test_load_cases_garbled_fail():
    with pytest.raises(disable.DisableError, match="pairs"):
        disable.load_cases("0 0 3.9u", 4.9e-6)
    with pytest.raises(disable.DisableError, match="do not rise"):
        disable.load_cases("0 0 3.9u 0 3.8u 100u", 4.9e-6)


def test_settle_time_of_an_exponential_lift():
    # -6 V decaying with 0.5 us from 0.3 us reaches -20 mV after 0.5 us * ln(300)
    time = np.linspace(0, 5e-6, 50001)
    vneg = np.where(time < 0.3e-6, -6.0, -6.0 * np.exp(-(time - 0.3e-6) / 0.5e-6))
    assert disable.settle_time(time, vneg, 0.3e-6, 5e-6) == pytest.approx(0.5e-6 * np.log(300), rel=1e-3)
    assert disable.settle_time(time, -vneg, 0.3e-6, 5e-6) == pytest.approx(0.5e-6 * np.log(300), rel=1e-3)


def test_settle_time_counts_the_last_excursion():
    time = np.linspace(0, 4e-6, 4001)
    vneg = np.where((time > 2e-6) & (time < 2.5e-6), 30e-3, 5e-3)
    assert disable.settle_time(time, vneg, 1e-6, 4e-6) == pytest.approx(1.5e-6, abs=2e-9)
    assert disable.settle_time(time, vneg, 3e-6, 4e-6) == 0.0


def test_settle_time_unsettled_or_outside_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(disable.DisableError, match="still"):
        disable.settle_time(time, -1.0 + 0 * time, 0, 1e-6)
    with pytest.raises(disable.DisableError, match="does not fit"):
        disable.settle_time(time, 0 * time, 0, 2e-6)
    with pytest.raises(disable.DisableError, match="does not fit"):
        disable.settle_time(time, time[:50], 0, 0.4e-6)


def test_falling_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert disable.falling(time, np.array([1.8, 1.8, 0.0, 0.0]), 0.9) == pytest.approx(1.5)
    with pytest.raises(disable.DisableError, match="never falls"):
        disable.falling(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9)


def test_measures_read_and_missing():
    text = "vout_dis            =  4.713709e-03 from=  4.2e-06 to=  4.4e-06\nvout_min = -6.0 at= 0\n"
    assert disable.measures(text) == [("vout_dis", pytest.approx(4.713709e-3)), ("vout_min", -6.0)]
    with pytest.raises(disable.DisableError, match="no vout_dis"):
        disable.measures("Transient analysis time = 400\n")


def test_rerun_without_a_run_fails(tmp_path):
    with pytest.raises(disable.DisableError, match="no sign-off run"):
        disable.rerun(tmp_path)
    (tmp_path / "run.sp").write_text("title\n.control\ntran 1n 1u\n.endc\n.end\n")
    (tmp_path / "run.log").write_text("")
    with pytest.raises(disable.DisableError, match="no single .save"):
        disable.rerun(tmp_path)
