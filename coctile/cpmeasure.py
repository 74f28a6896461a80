import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _finite(name, array):
    array = np.asarray(array, dtype=float)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    return array


def held_current(time, current, start, stop):
    """Mean of a current over [start, stop] of a transient, by the trapezoid rule."""
    time = _finite("time", time)
    current = _finite("current", current)
    if time.shape != current.shape:
        raise MeasurementError(f"time has {time.size} points and current {current.size}")
    if not stop > start:
        raise MeasurementError(f"window {start} to {stop} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start} to {stop} lies outside the run, {time[0]} to {time[-1]}")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def held_voltage(time, voltage, start, stop):
    """Mean of a node voltage over [start, stop]."""
    return held_current(time, voltage, start, stop)


def deviation_pct(value, reference):
    """Signed deviation of a current from its reference, in percent of the reference."""
    if not math.isfinite(value) or not math.isfinite(reference):
        raise MeasurementError("a current is not a number")
    if reference == 0:
        raise MeasurementError("reference current is zero")
    return 100.0 * (value - reference) / reference


def mismatch_pct(up, down):
    """Signed UP/DN mismatch, (|up| - |dn|) over their mean, in percent; UP sources and DN sinks."""
    if not math.isfinite(up) or not math.isfinite(down):
        raise MeasurementError("a current is not a number")
    if up <= 0:
        raise MeasurementError(f"up current {up} does not flow into vctrl")
    if down >= 0:
        raise MeasurementError(f"dn current {down} does not flow out of vctrl")
    mean = 0.5 * (up - down)
    return 100.0 * (up + down) / mean


def worst(values):
    """(key, value) of the entry with the largest magnitude, sign kept."""
    items = list(values.items())
    if not items:
        raise MeasurementError("nothing to pick a worst from")
    for key, value in items:
        if not math.isfinite(value):
            raise MeasurementError(f"{key} is not a number")
    return max(items, key=lambda item: abs(item[1]))


def net_charge(c1, c2, vc1_start, vc1_stop, vctrl_start, vctrl_stop):
    """Charge delivered to the filter between two instants, from the change on C1 and C2."""
    for value in (c1, c2, vc1_start, vc1_stop, vctrl_start, vctrl_stop):
        if not math.isfinite(value):
            raise MeasurementError("a filter value is not a number")
    if c1 <= 0 or c2 <= 0:
        raise MeasurementError("filter capacitors must be positive")
    return c1 * (vc1_stop - vc1_start) + c2 * (vctrl_stop - vctrl_start)


def ripple(time, voltage, start, stop):
    """Peak-to-peak of a voltage over [start, stop]."""
    time = _finite("time", time)
    voltage = _finite("voltage", voltage)
    if time.shape != voltage.shape:
        raise MeasurementError(f"time has {time.size} points and voltage {voltage.size}")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start} to {stop} does not lie inside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points in the window")
    segment = voltage[inside]
    return float(segment.max() - segment.min())


def settle_time(time, error, tolerance, start, stop):
    """Time from start after which |error| stays within tolerance up to stop; raises if it never does."""
    time = _finite("time", time)
    error = _finite("error", error)
    if time.shape != error.shape:
        raise MeasurementError(f"time has {time.size} points and error {error.size}")
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start} to {stop} does not lie inside the run")
    inside = (time >= start) & (time <= stop)
    times = time[inside]
    outside = np.abs(error[inside]) > tolerance
    if outside.size == 0:
        raise MeasurementError("no point in the window")
    if outside[-1]:
        raise MeasurementError(f"error is still {error[inside][-1]:.4g} at the end of the window")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(times[last + 1] - start)


def gain_at(points, target):
    """(vctrl, df/dvctrl) where a tuning curve of (vctrl, frequency) points reaches target, from the polynomial
    through them (a line through two points, a parabola through three or more)."""
    try:
        points = sorted((float(v), float(f)) for v, f in points)
    except (TypeError, ValueError):
        raise MeasurementError(f"tuning points {points!r} are not (vctrl, frequency) pairs") from None
    if len(points) < 2:
        raise MeasurementError("a tuning curve needs at least two points")
    volts = _finite("vctrl", [v for v, _ in points])
    hertz = _finite("frequency", [f for _, f in points])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasurementError("the tuning curve must rise with vctrl, one point a level")
    if not hertz[0] <= target <= hertz[-1]:
        raise MeasurementError(f"the curve spans {hertz[0]:.4g} to {hertz[-1]:.4g} Hz and misses {target:.4g} Hz")
    coefficients = np.polyfit(volts, hertz, min(len(points) - 1, 2))
    derivative = np.polyder(coefficients)
    level = float(np.interp(target, hertz, volts))
    for _ in range(50):
        level -= (np.polyval(coefficients, level) - target) / np.polyval(derivative, level)
    gain = float(np.polyval(derivative, level))
    if not (volts[0] <= level <= volts[-1]) or gain <= 0:
        raise MeasurementError(f"the fitted curve turns over before it reaches {target:.4g} Hz")
    return level, gain


def ratio_pct(cold, hot):
    """How far the hot value lies from the cold one, in percent of the cold one."""
    if not (math.isfinite(cold) and math.isfinite(hot)) or cold <= 0 or hot <= 0:
        raise MeasurementError(f"products {cold} and {hot} must be positive numbers")
    return 100.0 * (hot / cold - 1.0)
