"""Parameters of the real-number model from block waveforms: divider, ota and shunt of the core in place."""

import numpy as np

from .measure import MeasureError, slope

# share of the ota's swing between its clamps over which its gain is read
GAIN_BAND = (0.2, 0.8)
# share of the shunt's driver limit over which its line is fitted, about the regulation currents
SHUNT_BAND = (0.05, 0.4)


def _curve(*columns, least=3):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise MeasureError("the waveforms differ in shape or are not one-dimensional")
    if arrays[0].size < least:
        raise MeasureError(f"the waveform holds {arrays[0].size} points, under {least}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("the waveform holds nan or inf")
    return arrays


def _crossing(x, y, level):
    """First x at which y rises through level, x sorted."""
    above = np.nonzero(y >= level)[0]
    if not above.size or above[0] == 0:
        raise MeasureError(f"the curve does not rise through {level:.4g}")
    i = above[0]
    return float(x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1]))


def divider(vneg, tap, current):
    """Divider from a sweep of vneg: (ratio, vref at its top V, resistance ohm).

    current is the divider's current from vref towards vneg.
    """
    vneg, tap, current = _curve(vneg, tap, current)
    if np.ptp(vneg) <= 0:
        raise MeasureError("vneg does not move in the sweep")
    ratio, intercept = np.polyfit(vneg, tap, 1)
    conductance = -np.polyfit(vneg, current, 1)[0]
    if not 0 < ratio < 1:
        raise MeasureError(f"the divider ratio comes out {ratio:.4g}")
    if not conductance > 0:
        raise MeasureError(f"the divider conductance comes out {conductance:.4g} S")
    return float(ratio), float(intercept / (1 - ratio)), float(1 / conductance)


def ota_static(tap, ctl):
    """Ota from a DC sweep of its input: (gain, offset V, low clamp V, high clamp V).

    The clamps are the output at the sweep's ends, the offset is the input at the middle of the swing, and the
    gain is read across GAIN_BAND of the swing.
    """
    tap, ctl = _curve(tap, ctl)
    order = np.argsort(tap)
    tap, ctl = tap[order], ctl[order]
    low, high = float(ctl[0]), float(ctl[-1])
    if not high > low:
        raise MeasureError(f"the ota output falls as its input rises ({low:.4g} to {high:.4g} V)")
    swing = high - low
    lower, upper = (_crossing(tap, ctl, low + share * swing) for share in GAIN_BAND)
    if not upper > lower:
        raise MeasureError("the ota's gain band has no width")
    gain = (GAIN_BAND[1] - GAIN_BAND[0]) * swing / (upper - lower)
    offset = _crossing(tap, ctl, low + swing / 2)
    return gain, offset, low, high


def ota_response(frequency, response):
    """Ota from an AC run: (low-frequency gain, gain-bandwidth Hz, zero Hz), fitted as one pole and one zero.

    The fit runs through the phase's first fall and rise, up to its peak, where the next pole takes over; a
    response with no zero in the band gives an infinite zero.
    """
    frequency, = _curve(frequency)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not np.all(np.isfinite(response)):
        raise MeasureError("the response differs in shape from the frequencies or holds nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive and rise")
    phase = np.degrees(np.unwrap(np.angle(response)))
    if abs(phase[0]) > 20:
        raise MeasureError(f"the response starts at {phase[0]:.0f} degrees, not in its flat band")
    passed = np.nonzero(phase < -45)[0]
    if not passed.size:
        raise MeasureError("the response never passes its pole")
    stop = int(passed[0])
    while stop + 1 < phase.size and phase[stop + 1] <= phase[stop]:
        stop += 1
    while stop + 1 < phase.size and phase[stop + 1] > phase[stop]:
        stop += 1
    stop += 1
    s = 2j * np.pi * frequency[:stop]
    h = response[:stop]
    # levy's linear fit, reweighted by the last denominator (sanathanan-koerner) so that the error is relative
    pole_time = 0.0
    for _ in range(20):
        weight = 1 / (np.abs(h) * np.abs(1 + s * pole_time))
        columns = np.column_stack([np.ones_like(s), s, -s * h]) * weight[:, None]
        system = np.vstack([columns.real, columns.imag])
        target = np.concatenate([(h * weight).real, (h * weight).imag])
        norm = np.linalg.norm(system, axis=0)
        solution, *_ = np.linalg.lstsq(system / norm, target, rcond=None)
        gain, zero_term, pole_time = solution / norm
    gain, zero_term, pole_time = float(np.real(gain)), float(np.real(zero_term)), float(np.real(pole_time))
    if not gain > 0 or not pole_time > 0:
        raise MeasureError(f"the fit gives a gain of {gain:.4g} and a pole time of {pole_time:.4g} s")
    zero = gain / (2 * np.pi * zero_term) if zero_term > 1e-6 * pole_time * gain else float("inf")
    return gain, gain / (2 * np.pi * pole_time), zero


def slew(time, ctl, start, stop, direction):
    """Slew rate of the ota output in V/s over a window of a step, direction -1 for a falling step, +1 rising."""
    time, ctl = _curve(time, ctl)
    if direction not in (-1, 1):
        raise MeasureError("the step's direction is -1 or +1")
    rate = slope(time, ctl, start, stop) * direction
    if not rate > 0:
        raise MeasureError(f"the output moves against the step ({rate * direction:.4g} V/s)")
    return rate


def shunt(ctl, current):
    """Shunt from its current against ctl: (transconductance A/V, threshold V, driver limit A).

    The line I = gm * (threshold - ctl) is fitted over SHUNT_BAND of the limit, the largest current seen.
    """
    ctl, current = _curve(ctl, current)
    limit = float(np.max(current))
    if not limit > 0:
        raise MeasureError("the shunt draws no current")
    inside = (current >= SHUNT_BAND[0] * limit) & (current <= SHUNT_BAND[1] * limit)
    if np.count_nonzero(inside) < 3 or np.ptp(ctl[inside]) <= 0:
        raise MeasureError("under three points of the shunt's current lie in its fitting band")
    rise, intercept = np.polyfit(ctl[inside], current[inside], 1)
    if not rise < 0:
        raise MeasureError("the shunt's current rises with ctl: the shunt turns on the wrong way")
    return float(-rise), float(intercept / -rise), limit
