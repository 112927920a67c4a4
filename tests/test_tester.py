import math
from pathlib import Path

import numpy as np
import pytest

from maiwell import measure, pump, tester

CASES = Path(__file__).parent / "cases"


def procedure(nvdd, rout, step=1.25):
    """Readings of a part by the formulas: the search stops at tap_pad 0.1 V, the loop opens, the load steps up."""

    def tap(load):
        return max(0.0, (-nvdd + load * rout + 6.0) / 7)

    search = (nvdd - 5.3) / rout
    stepped = step * search
    return [(0.0, False, 0.0), (search / 2, False, tap(search / 2)), (search, False, tap(search)),
            (search, True, tap(search)), (stepped, True, tap(stepped)), (stepped, False, tap(stepped)),
            (0.0, False, 0.0)]


@pytest.mark.parametrize("case, nvdd, rout, points", [
    # 9.5 V behind 25 kohm: 168 uA gives -5.3 V (tap_pad 0.1 V), 210 uA gives -4.25 V (0.25 V)
    ("tester_limit.csv", 9.5, 25e3, (168e-6, -5.3, 210e-6, -4.25)),
    # 10.2 V behind 7 kohm: 700 uA gives -5.3 V (0.1 V), 875 uA gives -4.075 V (0.275 V)
    ("tester_fast.csv", 10.2, 7e3, (700e-6, -5.3, 875e-6, -4.075)),
])
def test_known_parts(case, nvdd, rout, points):
    result = tester.screen(tester.read(CASES / case))
    assert result.nvdd == pytest.approx(nvdd, rel=1e-3)
    assert result.rout == pytest.approx(rout, rel=1e-3)
    assert sum(result.points, ()) == pytest.approx(points, rel=1e-3)
    assert result.passed


def test_divider():
    assert tester.vneg(0.0) == pytest.approx(-6.0)
    assert tester.vneg(0.8) == pytest.approx(-0.4)
    assert tester.vneg(-1 / 14) == pytest.approx(-6.5)


def test_fit_either_order():
    first, second = (168e-6, 0.1), (210e-6, 0.25)
    assert tester.fit(first, second) == tester.fit(second, first)
    assert tester.fit(first, second) == pytest.approx((9.5, 25e3), rel=1e-3)


@pytest.mark.parametrize("nvdd, rout, reason", [
    (10.2, 7e3, None),
    (9.8, 30e3, "rout 30 kohm over 25"),
    (9.5, 25.01e3, "rout 25.01 kohm over 25"),
    (7.5, 20e3, "5.5 V, under 6"),
    (7.0, 10.5e3, "5.95 V, under 6"),
    # exactly at a limit passes, as the limits read "over 25 kohm" and "below 6.0 V"
    (9.5, 25e3, None),
    (7.0, 10e3, None),
])
def test_flags(nvdd, rout, reason):
    result = tester.screen(procedure(nvdd, rout))
    assert (result.nvdd, result.rout) == pytest.approx((nvdd, rout), rel=1e-6)
    if reason is None:
        assert result.passed and result.reasons == ()
    else:
        assert not result.passed
        assert len(result.reasons) == 1 and reason in result.reasons[0]


def test_flags_at_the_limits():
    assert tester.flags(8.5, 25e3) == ()
    assert tester.flags(7.0, 10e3) == ()
    assert len(tester.flags(7.0, 30e3)) == 2


@pytest.mark.parametrize("case, match", [
    ("tester_early_open.csv", r"reading 4 .* before the closed-loop search reached about 0.1 V"),
    ("tester_no_load.csv", r"reading 2 .* no forced load"),
    ("tester_overstress.csv", r"reading 6 .* past the -6.5 V floor: the part was overstressed"),
    ("tester_below_floor.csv", r"reading 4 .* vneg at -6.14 V with the loop open, outside -6 to -0.5 V"),
    ("tester_order.csv", r"reading 5 .* loads out of order"),
    ("tester_missing_column.csv", r"no column tap_pad_V"),
    ("tester_text.csv", r"line 5: load_uA reads '2l0', not a number"),
    ("tester_empty.csv", r"is empty"),
])
def test_refused_files(case, match, capsys):
    with pytest.raises(tester.TesterError, match=match):
        tester.screen(tester.read(CASES / case))
    assert tester.main([str(CASES / case)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("tester: error: ")


def altered(index, reading):
    readings = procedure(9.5, 25e3)
    readings[index] = reading
    return readings


@pytest.mark.parametrize("readings, match", [
    (altered(3, (180e-6, True, 0.1)), r"reading 4 .* changes the load from 168 uA as the loop opens"),
    (altered(5, (0.0, False, 0.0)), r"reading 6 .* as the loop closes"),
    (altered(2, (168e-6, False, 0.35)), r"reading 4 .* before the closed-loop search"),
    (altered(1, (200e-6, False, 0.0)), r"reading 3 .* lowers the load from 200 uA: loads out of order"),
    (altered(1, (84e-6, False, -0.1)), r"reading 2 .* overstressed"),
    (altered(1, (84e-6, False, -0.03)), r"reading 2 .* outside the pad's -0.025 to 0.8 V"),
    (altered(4, (210e-6, True, -0.01)), r"reading 5 .* outside -6 to -0.5 V"),
    (altered(4, (210e-6, True, 0.8)), r"reading 5 .* outside -6 to -0.5 V"),
    (altered(4, (210e-6, True, 0.05)), r"don't fit a pump: the output resistance"),
    (altered(4, (210e-6, True, math.nan)), r"reading 5 gives its tap_pad as nan"),
    (altered(1, (-84e-6, False, 0.0)), r"reading 2 forces a negative load"),
    (altered(1, (84e-6, 0, 0.0)), r"reading 2 gives test_open as 0"),
    (altered(1, ("84e-6", False, 0.0)), r"reading 2 gives its load as '84e-6', not as a number"),
    (altered(1, (84e-6, False)), r"reading 2 is not"),
    (procedure(9.5, 25e3)[:4] + [(168e-6, False, 0.1)], r"fewer than two open-loop points"),
    (procedure(9.5, 25e3)[:3], r"the loop never opened"),
    (procedure(9.5, 25e3) + procedure(9.5, 25e3), r"reading 11 .* opens the loop a second time"),
    ([], r"no readings"),
    (None, r"not a sequence"),
])
def test_refused_readings(readings, match):
    with pytest.raises(tester.TesterError, match=match):
        tester.screen(readings)


def test_refusals_are_measure_errors():
    with pytest.raises(measure.MeasureError):
        tester.screen([])


def test_command_line(capsys):
    assert tester.main([str(CASES / "tester_limit.csv")]) == 0
    assert capsys.readouterr().out.splitlines() == ["nvdd_tester = 9.5", "rout_tester = 25", "verdict = pass"]
    assert tester.main([str(CASES / "tester_high_rout.csv")]) == 0
    assert capsys.readouterr().out.splitlines() == ["nvdd_tester = 9.8", "rout_tester = 30",
                                                    "verdict = fail (rout 30 kohm over 25 kohm)"]


def test_command_line_missing_input(capsys):
    assert tester.main([str(CASES / "tester_absent.csv")]) == 1
    assert capsys.readouterr().err.startswith("tester: error: can't read ")
    assert tester.main([]) == 1
    assert "usage" in capsys.readouterr().err


def test_regulating_part_below_zero_is_read():
    result = tester.screen(altered(1, (84e-6, False, -0.002)))
    assert result.rout == pytest.approx(25e3, rel=1e-3)


def test_pump_bench_readings_from_waveforms():
    # 9.5 V behind 25 kohm: the loop opens at 168 uA (tap_pad 0.1 V), and 210 uA reads 0.25 V
    time = np.linspace(0, pump.OPENED + 2 * pump.WINDOW, 20001)
    tap = np.where(time < pump.OPENED - 0.5e-6, 0.0, 0.1)
    tap = np.where(time > pump.OPENED + pump.WINDOW, 0.25, tap)
    ends = [pump.OPENED + pump.WINDOW, pump.OPENED + 2 * pump.WINDOW]
    taken = pump.readings(time, {"tap_pad": tap}, 84e-6, [168e-6, pump.STEP * 168e-6], ends)
    result = tester.screen(taken)
    assert [reading[1] for reading in taken] == [False, False, True, True]
    assert result.rout == pytest.approx(25e3, rel=1e-3)
    assert result.nvdd == pytest.approx(9.5, rel=1e-3)
