"""Figures from waveforms: window averages, slopes, the pump's Thevenin fits, the loop's phase margin and noise
spectra."""

import numpy as np


class MeasureError(Exception):
    pass


def _window(time, values, start, stop):
    time, values = np.asarray(time, dtype=float), np.asarray(values)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in length, or hold under two points")
    if not start < stop or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def average(time, values, start, stop):
    grid, level = _window(time, values, start, stop)
    return float(np.trapezoid(level, grid) / (stop - start))


def slope(time, values, start, stop):
    """Least-squares slope over the window, in units per second, weighted by time step."""
    grid, level = _window(time, values, start, stop)
    weight = np.gradient(grid)
    mean_time = np.sum(weight * grid) / np.sum(weight)
    mean_level = np.sum(weight * level) / np.sum(weight)
    return float(np.sum(weight * (grid - mean_time) * (level - mean_level)) / np.sum(weight * (grid - mean_time) ** 2))


def thevenin(first, second):
    """(load A, vneg V) at two loads, the load flowing into vneg: returns (open-circuit magnitude V, output resistance ohm)."""
    (load1, level1), (load2, level2) = first, second
    if load1 == load2:
        raise MeasureError("the two loads are equal")
    resistance = (level2 - level1) / (load2 - load1)
    if not resistance > 0:
        raise MeasureError(f"the output resistance comes out {resistance:g} ohm")
    return load1 * resistance - level1, resistance


def line_fit(points):
    """Least-squares straight line through (load A, vneg V) points, the load flowing into vneg: returns
    (open-circuit magnitude V, output resistance ohm)."""
    try:
        points = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the points are not numbers") from None
    if points.ndim != 2 or points.shape[1] != 2 or not np.all(np.isfinite(points)):
        raise MeasureError(f"the points must be finite (load, vneg) pairs, not an array of shape {points.shape}")
    load, level = points.T
    if np.unique(load).size < 2:
        raise MeasureError("the points need two different loads")
    resistance, intercept = np.polyfit(load, level, 1)
    if not resistance > 0:
        raise MeasureError(f"the output resistance comes out {resistance:g} ohm")
    return float(-intercept), float(resistance)


def loop_gain(voltage_run, current_run):
    """Loop gain by double injection through a probe 'Vprobe b a' with a current source into b.

    voltage_run: (v(a), v(b)) with the series source driven; current_run: i(vprobe) with the current source driven.
    """
    driver, load = (np.asarray(part, dtype=complex) for part in voltage_run)
    current = np.asarray(current_run, dtype=complex)
    voltage_gain = -driver / load
    current_gain = current / (1 - current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency in Hz) at the first fall of |gain| through 1."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must rise, one gain each")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees: the feedback is not negative")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not falls.size:
        raise MeasureError("the loop gain never falls through 1")
    index = falls[0]
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing = float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180 + at), crossing


def _spectrum(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive and rise, one density each")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("a noise density is not a positive number")
    return frequency, density


def density_at(frequency, density, at):
    """A noise density interpolated on log scales at the given frequency."""
    frequency, density = _spectrum(frequency, density)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"{at} Hz lies outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def integrated(frequency, density, start, stop):
    """Rms over start to stop Hz of a density given per root hertz.

    The power density times frequency is integrated over log frequency, which is exact for 1/f and close for the
    log-spaced points of a decade sweep.
    """
    frequency, density = _spectrum(frequency, density)
    if not start < stop:
        raise MeasureError(f"the band {start:g} to {stop:g} Hz is empty")
    inside = frequency[(frequency > start) & (frequency < stop)]
    grid = np.concatenate(([start], inside, [stop]))
    level = density_at(frequency, density, grid)
    return float(np.sqrt(np.trapezoid(level**2 * grid, np.log(grid))))
