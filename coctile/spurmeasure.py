import math

import numpy as np

# a window must hold whole periods to this share of one period
WHOLE = 1e-6
LEAST_PERIODS = 2
# samples a period of the highest harmonic that the largest step must leave
LEAST_SAMPLES = 20


def _samples(time, signal, name):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError(f"time and {name} must be one-dimensional and of one length of at least two")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    keep = np.concatenate((np.diff(time) > 0, [True]))
    return time[keep], signal[keep]


def _span(time, signal, start, stop):
    """The samples from start to stop, with the signal interpolated at both ends."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, signal)


def whole_periods(start, stop, frequency):
    """Number of periods from start to stop, which must be whole and at least LEAST_PERIODS."""
    if not (math.isfinite(start) and math.isfinite(stop) and math.isfinite(frequency)) or frequency <= 0:
        raise ValueError("start, stop and frequency must be finite and the frequency positive")
    periods = (stop - start) * frequency
    count = round(periods)
    if abs(periods - count) > WHOLE:
        raise ValueError(f"the window holds {periods:.6f} periods, not a whole number")
    if count < LEAST_PERIODS:
        raise ValueError(f"the window holds {count} periods; at least {LEAST_PERIODS} are needed")
    return count


def harmonics(time, signal, frequency, start, stop, count, name="signal"):
    """Amplitudes (peak, the signal's unit) at frequency times 1 to count over a window of whole periods.

    A line (two periods) or a parabola (three or more) fitted to the means of the periods is taken off first, so
    that a slow drift of the held level does not enter; a periodic signal has equal means in every period, so it
    loses nothing. The drift returned is the trend's slope at the middle of the window, in units a second."""
    time, signal = _samples(time, signal, name)
    periods = whole_periods(start, stop, frequency)
    if int(count) != count or count < 1:
        raise ValueError(f"the harmonic count {count} must be a whole number of at least one")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start} to {stop} s lies outside the data, {time[0]} to {time[-1]} s")
    grid, values = _span(time, signal, start, stop)
    if np.max(np.diff(grid)) > 1 / (frequency * count * LEAST_SAMPLES):
        raise ValueError(f"the data has a step over 1/{LEAST_SAMPLES} of harmonic {count}'s period")

    period = 1 / frequency
    centres = start + period * (np.arange(periods) + 0.5)
    means = [np.trapezoid(*_span(time, signal, centre - period / 2, centre + period / 2)[::-1]) / period
             for centre in centres]
    trend = np.polyfit(centres - start, means, min(2, periods - 1))
    values = values - np.polyval(trend, grid - start)
    drift = float(np.polyval(np.polyder(trend), (stop - start) / 2))

    window = stop - start
    amplitudes = []
    for k in range(1, int(count) + 1):
        phase = 2 * np.pi * k * frequency * (grid - start)
        cosine = np.trapezoid(values * np.cos(phase), grid) * 2 / window
        sine = np.trapezoid(values * np.sin(phase), grid) * 2 / window
        amplitudes.append(float(math.hypot(cosine, sine)))
    return amplitudes, float(drift)


def sideband_dbc(kvco, amplitudes, fref):
    """Narrowband-FM sidebands in dBc of ripple amplitudes at the reference harmonics 1, 2, ...:
    20 log10(Kvco Vk / (2 k fref)) each, and their sum as powers."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) == 0:
        raise ValueError("at least one amplitude is needed")
    if not (math.isfinite(kvco) and math.isfinite(fref)) or kvco <= 0 or fref <= 0:
        raise ValueError("Kvco and the reference frequency must be finite and positive")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise ValueError("every amplitude must be finite and not negative")
    k = np.arange(1, len(amplitudes) + 1)
    ratios = kvco * amplitudes / (2 * k * fref)
    if np.all(ratios == 0):
        raise ValueError("every amplitude is zero, so no sideband can be read")
    with np.errstate(divide="ignore"):
        each = 20 * np.log10(ratios)
    total = 10 * math.log10(float(np.sum(ratios ** 2)))
    return [float(value) for value in each], total


def filter_charges(time, vctrl, vc1, c1, c2, instants):
    """Charge (C) that reaches the filter between consecutive instants: the change of C1 vc1 + C2 vctrl, which R1
    only moves from one capacitor to the other."""
    if np.shape(vc1) != np.shape(vctrl):
        raise ValueError("vctrl and vc1 must be of one length")
    _, vc1 = _samples(time, vc1, "vc1")
    time, vctrl = _samples(time, vctrl, "vctrl")
    instants = np.asarray(instants, dtype=float)
    if not (math.isfinite(c1) and math.isfinite(c2)) or c1 <= 0 or c2 <= 0:
        raise ValueError("C1 and C2 must be finite and positive")
    if instants.ndim != 1 or len(instants) < 2 or not np.all(np.isfinite(instants)) or np.any(np.diff(instants) <= 0):
        raise ValueError("at least two finite instants in rising order are needed")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"the instants {instants[0]} to {instants[-1]} s lie outside the data")
    charge = c1 * np.interp(instants, time, vc1) + c2 * np.interp(instants, time, vctrl)
    return [float(value) for value in np.diff(charge)]


def zero_offset(offsets, charges):
    """Offset at which the net charge a cycle, linear between two offsets, is zero; the charge must rise with
    the offset (feedback later, more up current)."""
    if len(offsets) != 2 or len(charges) != 2:
        raise ValueError("two offsets and two charges are needed")
    (early, late), (low, high) = map(float, offsets), map(float, charges)
    if not all(map(math.isfinite, (early, late, low, high))) or late <= early:
        raise ValueError("the offsets must be finite and in rising order, the charges finite")
    slope = (high - low) / (late - early)
    if slope <= 0:
        raise ValueError(f"the net charge falls as the feedback comes later ({slope:.3e} C/s)")
    return early - low / slope, slope
