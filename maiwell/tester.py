"""Wafer tester's screen of the pump: readings checked against the procedure, the open-loop fit and the part's flags."""

import csv
import math
import numbers
import sys
from typing import NamedTuple

import numpy as np

from . import measure

# divider and pad
VREF = 1.0
REFERENCE_UNITS, OUTPUT_UNITS = 2, 12
PAD_LOW, PAD_HIGH = 0.0, 0.8
# a regulating part within its -6.00 +- 0.15 V reads up to 21 mV either side of 0 V on the pad
REGULATING = -0.025

# procedure
# the search aims at 0.1 V, and its last load step may carry tap_pad on as it settles; from 0.3 V a step of a
# quarter still keeps vneg under -0.5 V for parts from 7 to 25 kohm
SEARCH_LOW, SEARCH_HIGH = 0.05, 0.3
OPEN_LOW, OPEN_HIGH = -6.0, -0.5
FLOOR = -6.5

# flags
ROUT_MAX = 25e3
FULL_LOAD = 100e-6
HOLD = 6.0
# a part read exactly at a limit passes; this margin only absorbs the fit's rounding
ROUNDING = 1e-9

HEADER = ["load_uA", "test_open", "tap_pad_V"]


class TesterError(measure.MeasureError):
    pass


class Reading(NamedTuple):
    load: float
    opened: bool
    tap: float


class Result(NamedTuple):
    nvdd: float
    rout: float
    points: tuple
    reasons: tuple

    @property
    def passed(self):
        return not self.reasons


def vneg(tap):
    return tap + (tap - VREF) * OUTPUT_UNITS / REFERENCE_UNITS


def fit(first, second):
    """(nvdd V, rout ohm) from two open-loop points, (load A, tap_pad V) each, in either order."""
    (load1, tap1), (load2, tap2) = sorted((float(load), float(tap)) for load, tap in (first, second))
    nvdd, rout = measure.thevenin((load1, vneg(tap1)), (load2, vneg(tap2)))
    return float(nvdd), float(rout)


def flags(nvdd, rout):
    """The reasons a part fails, none for a part that passes."""
    reasons = []
    if rout > ROUT_MAX * (1 + ROUNDING):
        reasons.append(f"rout {rout / 1e3:.4g} kohm over {ROUT_MAX / 1e3:g} kohm")
    held = nvdd - FULL_LOAD * rout
    if held < HOLD * (1 - ROUNDING):
        reasons.append(f"nvdd - {FULL_LOAD * 1e6:g} uA x rout = {held:.4g} V, under {HOLD:g} V")
    return tuple(reasons)


def describe(index, reading):
    state = "open" if reading.opened else "closed"
    return f"reading {index} ({reading.load * 1e6:.4g} uA, loop {state}, tap_pad {reading.tap:.4g} V)"


def _reading(index, reading):
    try:
        load, opened, tap = reading
    except (TypeError, ValueError):
        raise TesterError(f"reading {index} is not (load, test_open, tap_pad): {reading!r}") from None
    if not isinstance(opened, (bool, np.bool_)):
        raise TesterError(f"reading {index} gives test_open as {opened!r}, not as true or false")
    for name, value in (("load", load), ("tap_pad", tap)):
        if not isinstance(value, numbers.Real) or isinstance(value, (bool, np.bool_)):
            raise TesterError(f"reading {index} gives its {name} as {value!r}, not as a number")
        if not math.isfinite(value):
            raise TesterError(f"reading {index} gives its {name} as {value}, not as a finite number")
    if load < 0:
        raise TesterError(f"reading {index} forces a negative load, {load * 1e6:.4g} uA")
    return Reading(float(load), bool(opened), float(tap))


def _same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-15)


def screen(readings):
    """Readings (load A, test_open, tap_pad V) in the order taken: checks them against the procedure, fits the
    first and last open-loop points and flags the part. Raises TesterError on readings the procedure refuses."""
    try:
        readings = [_reading(index, reading) for index, reading in enumerate(readings, 1)]
    except TypeError:
        raise TesterError(f"the readings are not a sequence: {readings!r}") from None
    if not readings:
        raise TesterError("no readings")

    # an overstress comes first, whatever else went wrong, as the part may be damaged
    for index, reading in enumerate(readings, 1):
        if vneg(reading.tap) < FLOOR:
            raise TesterError(f"{describe(index, reading)} puts vneg at {vneg(reading.tap):.4g} V, past the "
                              f"{FLOOR:g} V floor: the part was overstressed")

    # order
    opening = closing = None
    for index, reading in enumerate(readings, 1):
        where = describe(index, reading)
        previous = readings[index - 2] if index > 1 else None
        if reading.opened and not (previous and previous.opened):
            if closing is not None:
                raise TesterError(f"{where} opens the loop a second time")
            if reading.load == 0:
                raise TesterError(f"{where} opens the loop with no forced load")
            if previous is None or not SEARCH_LOW <= previous.tap <= SEARCH_HIGH:
                last = f"tap_pad read {previous.tap:.4g} V" if previous else "no closed-loop reading came first"
                raise TesterError(f"{where} opens the loop before the closed-loop search reached about 0.1 V "
                                  f"({SEARCH_LOW:g} to {SEARCH_HIGH:g} V on tap_pad; {last})")
            if not _same(reading.load, previous.load):
                raise TesterError(f"{where} changes the load from {previous.load * 1e6:.4g} uA as the loop opens")
            opening = index
        elif previous and previous.opened and not reading.opened:
            if not _same(reading.load, previous.load):
                raise TesterError(f"{where} changes the load from {previous.load * 1e6:.4g} uA as the loop "
                                  f"closes: test_open must fall before the load is removed")
            closing = index
        elif previous and closing is None and reading.load < previous.load:
            raise TesterError(f"{where} lowers the load from {previous.load * 1e6:.4g} uA: loads out of order")

        # range
        if reading.opened and not OPEN_LOW <= vneg(reading.tap) <= OPEN_HIGH:
            raise TesterError(f"{where} puts vneg at {vneg(reading.tap):.4g} V with the loop open, outside "
                              f"{OPEN_LOW:g} to {OPEN_HIGH:g} V")
        low = PAD_LOW if reading.opened else REGULATING
        if not low <= reading.tap <= PAD_HIGH:
            raise TesterError(f"{where} lies outside the pad's {low:g} to {PAD_HIGH:g} V")

    # fit
    if opening is None:
        raise TesterError("the loop never opened: the fit needs two open-loop points")
    points = readings[opening - 1:closing - 1 if closing else None]
    first, last = points[0], points[-1]
    if _same(first.load, last.load):
        raise TesterError(f"fewer than two open-loop points: the loop-open readings hold the single load "
                          f"{first.load * 1e6:.4g} uA")
    try:
        nvdd, rout = fit((first.load, first.tap), (last.load, last.tap))
    except measure.MeasureError as error:
        raise TesterError(f"the open-loop points at {first.load * 1e6:.4g} and {last.load * 1e6:.4g} uA don't "
                          f"fit a pump: {error}") from None
    levels = ((first.load, vneg(first.tap)), (last.load, vneg(last.tap)))
    return Result(nvdd, rout, levels, flags(nvdd, rout))


def read(path):
    """Readings from a CSV file with the header load_uA,test_open,tap_pad_V (load in uA, test_open 0 or 1)."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TesterError(f"can't read {path}: {error}") from None
    lines = [(number, [field.strip() for field in row]) for number, row in enumerate(rows, 1)
             if any(field.strip() for field in row)]
    if not lines:
        raise TesterError(f"{path} is empty")

    (_, header), body = lines[0], lines[1:]
    missing = [name for name in HEADER if name not in header]
    if missing:
        raise TesterError(f"{path} has no column {', '.join(missing)}: the header reads {','.join(header)}")
    if sorted(header) != sorted(HEADER):
        raise TesterError(f"{path}: the header reads {','.join(header)}, not {','.join(HEADER)}")
    if not body:
        raise TesterError(f"{path} holds no readings")

    readings = []
    for number, row in body:
        if len(row) != len(header):
            raise TesterError(f"{path} line {number} holds {len(row)} fields, not {len(header)}")
        fields = dict(zip(header, row))
        values = {}
        for name in ("load_uA", "tap_pad_V"):
            try:
                values[name] = float(fields[name])
            except ValueError:
                raise TesterError(f"{path} line {number}: {name} reads {fields[name]!r}, not a number") from None
        if fields["test_open"] not in ("0", "1"):
            raise TesterError(f"{path} line {number}: test_open reads {fields['test_open']!r}, not 0 or 1")
        readings.append(Reading(values["load_uA"] * 1e-6, fields["test_open"] == "1", values["tap_pad_V"]))
    return readings


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("tester: error: usage: python3 -m maiwell.tester READINGS.csv", file=sys.stderr)
        return 1
    try:
        result = screen(read(argv[0]))
    except measure.MeasureError as error:
        print(f"tester: error: {error}", file=sys.stderr)
        return 1
    print(f"nvdd_tester = {result.nvdd:.5g}")
    print(f"rout_tester = {result.rout / 1e3:.5g}")
    print("verdict = pass" if result.passed else f"verdict = fail ({'; '.join(result.reasons)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
