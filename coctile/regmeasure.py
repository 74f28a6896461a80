import numpy as np


class MeasurementError(ValueError):
    pass


def _finite(*arrays, least=2):
    found = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or array.size < least:
            raise MeasurementError(f"need a 1-d record of at least {least} points, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("record holds a value that is not a number")
        found.append(array)
    if len({array.size for array in found}) != 1:
        raise MeasurementError("records differ in length")
    return found


def tracking_error(vreg, vctrl):
    """VREG - VCTRL at each point, in volts."""
    vreg, vctrl = _finite(vreg, vctrl, least=1)
    return vreg - vctrl


def worst(errors):
    """The error of largest magnitude, with its sign, and its index."""
    (errors,) = _finite(errors, least=1)
    index = int(np.argmax(np.abs(errors)))
    return errors[index], index


def _levels(time, signal, start):
    before = signal[time < start]
    if before.size == 0:
        raise MeasurementError("no samples before the step")
    after = signal[time >= time[0] + 0.9 * (time[-1] - time[0])]
    initial, final = before[-1], np.mean(after)
    span = final - initial
    if abs(span) <= 1e-9 * max(1.0, abs(initial)):
        raise MeasurementError("the step has no amplitude")
    return initial, final, span


def _crossing(time, normalized, level, start):
    index = np.nonzero((normalized >= level) & (time >= start))[0]
    if index.size == 0:
        raise MeasurementError(f"the response never reaches {level:.0%} of its step")
    k = index[0]
    if k == 0 or time[k - 1] < start:
        return time[k]
    t0, t1, y0, y1 = time[k - 1], time[k], normalized[k - 1], normalized[k]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def step_response(time, signal, start):
    """Rise time 10-90% (s) and overshoot (% of the step) of a step applied at start, either direction."""
    time, signal = _finite(time, signal, least=8)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    initial, final, span = _levels(time, signal, start)
    normalized = (signal - initial) / span
    rise = _crossing(time, normalized, 0.9, start) - _crossing(time, normalized, 0.1, start)
    overshoot = 100.0 * max(0.0, np.max(normalized[time >= start]) - 1.0)
    return rise, overshoot


def _response(time, signal, frequencies):
    # transform of the derivative, so a step becomes an impulse whose transform is the response
    slope = np.diff(signal)
    middle = 0.5 * (time[1:] + time[:-1])
    return np.exp(-2j * np.pi * np.outer(frequencies, middle)) @ slope


def f3db_from_step(time, stimulus, response, points=400):
    """-3 dB frequency (Hz) of response/stimulus, from one step of each in a settled transient record."""
    time, stimulus, response = _finite(time, stimulus, response, least=8)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    duration = time[-1] - time[0]
    step = np.min(np.diff(time))
    frequencies = np.geomspace(0.01 / duration, 0.25 / step, points)
    stimulus_change = stimulus[-1] - stimulus[0]
    if abs(stimulus_change) <= 1e-12 or abs(response[-1] - response[0]) <= 1e-12:
        raise MeasurementError("the record holds no step")
    gain = np.abs(_response(time, response, frequencies) / _response(time, stimulus, frequencies))
    return _first_fall(frequencies, gain / abs((response[-1] - response[0]) / stimulus_change))


def _first_fall(frequencies, relative):
    below = np.nonzero(relative < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("the response does not fall by 3 dB inside the frequency range")
    k = below[0]
    if k == 0:
        raise MeasurementError("the response is already 3 dB down at the lowest frequency")
    x0, x1 = np.log(frequencies[k - 1]), np.log(frequencies[k])
    y0, y1 = relative[k - 1], relative[k]
    return float(np.exp(x0 + (1 / np.sqrt(2) - y0) * (x1 - x0) / (y1 - y0)))


def f3db(frequency, transfer):
    """-3 dB frequency (Hz) of a complex transfer function, relative to its lowest-frequency value."""
    frequency, real, imaginary = _finite(frequency, np.real(transfer), np.imag(transfer))
    magnitude = np.abs(real + 1j * imaginary)
    if magnitude[0] == 0:
        raise MeasurementError("zero gain at the lowest frequency")
    return _first_fall(frequency, magnitude / magnitude[0])


def phase_margin(frequency, loop):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop gain L, where the loop is 1 + L = 0."""
    frequency, real, imaginary = _finite(frequency, np.real(loop), np.imag(loop))
    loop = real + 1j * imaginary
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency")
    start = np.degrees(np.angle(loop[0]))
    if not -120.0 <= start <= 30.0:
        raise MeasurementError(f"loop gain starts at {start:.0f} degrees, so its sign is wrong")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    where = -y0 / (y1 - y0)
    unity = np.exp(x0 + where * (x1 - x0))
    phase = np.unwrap(np.angle(loop[: k + 1]))
    crossing = phase[k - 1] + where * (phase[k] - phase[k - 1])
    return float(unity), float(np.degrees(crossing) + 180.0)


def rising_crossings(time, signal, start=None):
    """Times at which the signal rises through the middle of its range after start, linearly interpolated."""
    time, signal = _finite(time, signal, least=3)
    keep = time >= (time[0] if start is None else start)
    time, signal = time[keep], signal[keep]
    if time.size < 3:
        raise MeasurementError("no samples after the start")
    middle = 0.5 * (np.min(signal) + np.max(signal))
    below = signal < middle
    edges = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (middle - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def frequency(time, signal, start=None, least=3):
    """Mean frequency (Hz) over the whole cycles after start."""
    edges = rising_crossings(time, signal, start)
    if edges.size < least + 1:
        raise MeasurementError(f"{edges.size} rising crossings, fewer than {least + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_mean(time, signal, edges):
    """Time average of a signal between the first and last of the given edges."""
    time, signal = _finite(time, signal)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("need two edges inside the record")
    inside = (time > edges[0]) & (time < edges[-1])
    grid = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (edges[-1] - edges[0]))


def settling_time(time, signal, target, tolerance, start):
    """Time after start from which the signal stays within tolerance of target to the end of the record."""
    time, signal = _finite(time, signal)
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    outside = np.nonzero((np.abs(signal - target) > tolerance) & (time >= start))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasurementError("the signal is outside the tolerance at the end of the record")
    if not np.any(time >= start):
        raise MeasurementError("no samples after the start")
    return (time[outside[-1] + 1] if outside.size else time[time >= start][0]) - start


def two_poles(frequency, transfer, floor=0.3, limit=None, tolerance=0.05):
    """Real poles (Hz, lower first) of a low-pass H0 / ((1 + s/p1)(1 + s/p2)) fitted to a complex closed-loop
    response, over the points still above floor times its lowest-frequency value and not above limit (Hz).

    One pole comes back where a second does not follow the record better, or would lie more than ten times above
    the highest point fitted, where the record cannot place it. The fit must follow every point within tolerance."""
    from scipy.optimize import least_squares

    frequency, real, imaginary = _finite(frequency, np.real(transfer), np.imag(transfer), least=8)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    response = real + 1j * imaginary
    if abs(response[0]) == 0:
        raise MeasurementError("zero gain at the lowest frequency")
    relative = response / abs(response[0])
    used = np.abs(relative) >= floor
    if limit is not None:
        used &= frequency <= limit
    below = np.nonzero(~used)[0]
    count = below[0] if below.size else frequency.size
    if count < 6:
        raise MeasurementError("fewer than six points to fit")
    f, h = frequency[:count], relative[:count]
    # the scale of the first pole, from the phase at the last fitted point
    scale = f[-1] / max(np.tan(min(-np.angle(h[-1]), 1.5)), 1e-3)

    def model(logs):
        shape = np.exp(logs[0])
        for log in logs[1:]:
            shape = shape / (1 + 1j * f / (scale * np.exp(log)))
        return shape

    def residual(logs):
        error = (model(logs) - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    fits = []
    for start in ((0.0, 0.0), (0.0, -0.7, -0.7), (0.0, 0.0, 3.0)):
        bounds = ([-1] + [-8] * (len(start) - 1), [1] + [14] * (len(start) - 1))
        found = least_squares(residual, start, bounds=bounds, xtol=1e-12, ftol=1e-12, gtol=1e-12)
        poles = sorted(float(scale * np.exp(log)) for log in found.x[1:])
        fits.append((float(np.max(np.abs(residual(found.x)))), poles))
    single = fits[0]
    double = min(fits[1:])
    chosen = single
    if double[1][1] <= 10 * f[-1] and double[0] < 0.5 * single[0]:
        chosen = double
    if chosen[0] > tolerance:
        raise MeasurementError(f"real poles {chosen[1]} Hz follow the response only within "
                               f"{100 * chosen[0]:.1f}%, not {100 * tolerance:g}%")
    return chosen[1]
