import math

import numpy as np


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}, not a finite number")
    return value


def _samples(time, signal, names=("time", "signal")):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.ndim != 1:
        raise ValueError(f"{names[0]} and {names[1]} must be one-dimensional")
    if len(time) != len(signal):
        raise ValueError(f"{names[0]} has {len(time)} samples and {names[1]} has {len(signal)}")
    if len(time) < 2:
        raise ValueError(f"{len(time)} samples; at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError(f"{names[0]} or {names[1]} holds a sample that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{names[0]} does not increase at every sample")
    return time, signal


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds an edge that is not a finite number")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not in increasing order")
    return edges


def _period(period):
    period = _finite(period, "period")
    if period <= 0:
        raise ValueError(f"period is {period}; it must be positive")
    return period


def _count(final_cycles):
    if int(final_cycles) != final_cycles or final_cycles < 1:
        raise ValueError(f"final_cycles is {final_cycles}; it must be a positive whole number")
    return int(final_cycles)


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in the given direction, interpolated linearly between samples."""
    time, signal = _samples(time, signal)
    level = _finite(level, "level")
    # a sample exactly at level belongs to the side it came from, so a touch is no crossing
    above = signal > level if rising else signal < level
    index = np.flatnonzero(~above[:-1] & above[1:])
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, signal, level, start=0.0):
    """Hz from the rising crossings at or after start: (count - 1) / (last - first)."""
    start = _finite(start, "start")
    edges = crossings(time, signal, level, rising=True)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising crossings of {level} after {start} s; at least 3 are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def overlap_pct(bands):
    """Smallest overlap of adjacent bands, in percent of the wider span of each pair (negative for a gap)."""
    bands = [(_finite(low, "f_low"), _finite(high, "f_high")) for low, high in bands]
    if len(bands) < 2:
        raise ValueError(f"{len(bands)} bands; at least 2 are needed")
    for code, (low, high) in enumerate(bands):
        if low >= high:
            raise ValueError(f"band {code} runs from {low} to {high}; f_low must be below f_high")
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(bands, bands[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        overlaps.append(shared / max(high_a - low_a, high_b - low_b) * 100)
    return min(overlaps)


def _curve(vctrl, freq, band):
    vctrl, freq = np.asarray(vctrl, dtype=float), np.asarray(freq, dtype=float)
    # a sweep may run down in vctrl
    if vctrl.ndim == 1 and len(vctrl) > 1 and vctrl[0] > vctrl[-1]:
        vctrl, freq = vctrl[::-1], freq[::-1]
    vctrl, freq = _samples(vctrl, freq, (f"band {band} vctrl", f"band {band} frequency"))
    steps = np.diff(freq)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError(f"band {band} frequency is not monotonic in vctrl")
    if steps[0] < 0:
        vctrl, freq = vctrl[::-1], freq[::-1]
    return vctrl, freq


def aim_margin_mv(curves, targets, window=(0.35, 0.43)):
    """Worst over targets of the best band's distance inside the aim window, in mV (minus infinity if none reaches)."""
    low, high = window
    low, high = _finite(low, "window start"), _finite(high, "window end")
    if low >= high:
        raise ValueError(f"aim window {low} to {high} is empty")
    curves = [_curve(vctrl, freq, band) for band, (vctrl, freq) in enumerate(curves)]
    targets = [_finite(target, "target") for target in targets]
    if not curves:
        raise ValueError("no tuning curves")
    if not targets:
        raise ValueError("no target frequencies")
    worst = math.inf
    for target in targets:
        best = -math.inf
        for vctrl, freq in curves:
            if freq[0] <= target <= freq[-1]:
                v = float(np.interp(target, freq, vctrl))
                best = max(best, min(v - low, high - v) * 1e3)
        worst = min(worst, best)
    return worst


def _match(ref_edges, fb_edges, period):
    """Reference edges, and for each the index of the nearest feedback edge within half a period (-1 if none)."""
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    period = _period(period)
    if len(fb) == 0:
        return ref, fb, np.full(len(ref), -1)
    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    # on a tie the earlier edge is taken
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    return ref, fb, np.where(np.abs(fb[nearest] - ref) <= period / 2, nearest, -1)


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge, t_fb - t_ref of the nearest feedback edge within half a period, else NaN."""
    ref, fb, index = _match(ref_edges, fb_edges, period)
    errors = np.full(len(ref), np.nan)
    found = index >= 0
    errors[found] = fb[index[found]] - ref[found]
    return ref, errors


def _feedback_periods(ref_edges, fb_edges, period):
    """Phase errors, and for each reference edge the feedback period that ends on its matched edge (NaN if unknown)."""
    ref, fb, index = _match(ref_edges, fb_edges, period)
    errors = np.full(len(ref), np.nan)
    periods = np.full(len(ref), np.nan)
    found = index >= 0
    errors[found] = fb[index[found]] - ref[found]
    known = index > 0
    periods[known] = fb[index[known]] - fb[index[known] - 1]
    return ref, errors, periods


def _lock_start(ref_edges, fb_edges, period, start, window, tolerance, final_cycles, final=None):
    """Reference edges after start, and the index of the first from which lock holds to the end, or the reason why
    the run does not hold lock over its final stretch. The errors are judged against final where it is given, else
    against the mean of the final stretch."""
    period = _period(period)
    start = _finite(start, "start")
    window = _finite(window, "window")
    tolerance = _finite(tolerance, "tolerance")
    if window <= 0 or tolerance <= 0:
        raise ValueError("window and tolerance must be positive")
    final_cycles = _count(final_cycles)
    ref, errors, periods = _feedback_periods(ref_edges, fb_edges, period)
    after = ref >= start
    ref, errors, periods = ref[after], errors[after], periods[after]
    if len(ref) < final_cycles + 1:
        raise ValueError(f"{len(ref)} reference cycles after {start} s; at least {final_cycles + 1} are needed")
    if not np.all(np.isfinite(errors[-final_cycles:])):
        return ref, None, f"a reference edge among the last {final_cycles} has no feedback edge within half a period"
    mean = float(np.mean(errors[-final_cycles:])) if final is None else _finite(final, "final")
    with np.errstate(invalid="ignore"):
        settled = (np.abs(errors - mean) <= window) & (np.abs(periods - period) <= tolerance * period)
    unsettled = np.flatnonzero(~settled)
    first = unsettled[-1] + 1 if len(unsettled) else 0
    # lock must hold over the whole final stretch that sets the mean, or it is not shown
    if first > len(ref) - final_cycles:
        return ref, None, (f"the run holds lock for its last {len(ref) - first} cycles, "
                           f"fewer than the {final_cycles} that set the final mean")
    return ref, first, None


def lock_time(ref_edges, fb_edges, period, start, window=25e-12, tolerance=1e-3, final_cycles=40, final=None):
    """Seconds from start to the first reference edge from which every phase error stays within
    ±window of the final mean, or of final where it is given, and every feedback period within ±tolerance of the
    reference period."""
    ref, first, reason = _lock_start(ref_edges, fb_edges, period, start, window, tolerance, final_cycles, final)
    if first is None:
        raise ValueError(reason)
    return float(ref[first] - start)


def lock_bound(ref_edges, fb_edges, period, start, window=25e-12, tolerance=1e-3, final_cycles=40, final=None):
    """(seconds, shown): lock_time and True where the run holds lock over its final stretch; else the time from start
    to the reference edge that opens that stretch, the latest lock time that the run could have shown, and False."""
    ref, first, _ = _lock_start(ref_edges, fb_edges, period, start, window, tolerance, final_cycles, final)
    if first is None:
        return float(ref[-final_cycles] - start), False
    return float(ref[first] - start), True


def static_phase_error(ref_edges, fb_edges, period, final_cycles=40):
    """Signed mean of the last final_cycles phase errors, in seconds (positive: feedback late)."""
    final_cycles = _count(final_cycles)
    _, errors = phase_errors(ref_edges, fb_edges, period)
    if len(errors) < final_cycles:
        raise ValueError(f"{len(errors)} reference edges; at least {final_cycles} are needed")
    final = errors[-final_cycles:]
    if not np.all(np.isfinite(final)):
        raise ValueError(f"a reference edge among the last {final_cycles} has no feedback edge within half a period")
    return float(np.mean(final))


def power(time, current, vdd, start, stop):
    """Watts: vdd times the trapezoidal time average of the supply current (positive when drawn) over [start, stop]."""
    time, current = _samples(time, current, ("time", "current"))
    vdd = _finite(vdd, "vdd")
    start, stop = _finite(start, "start"), _finite(stop, "stop")
    if vdd <= 0:
        raise ValueError(f"vdd is {vdd}; it must be positive")
    if not start < stop:
        raise ValueError(f"window {start} to {stop} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} s lies outside the data, {time[0]} to {time[-1]} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    average = float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (stop - start))
    # a supply that takes in power on average is a current of the wrong sign
    if average < 0:
        raise ValueError(f"mean supply current is {average} A; it must be drawn from the supply (positive)")
    return vdd * average


def trajectory_gap(model, transistors, initial=None):
    """Largest gap between two phase-error trajectories, cycle by cycle, as a share of the initial error
    (the transistors' first error unless given)."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or len(model) < 2:
        raise ValueError(f"the trajectories must be one-dimensional, of one length and at least 2 cycles, "
                         f"not {model.shape} and {transistors.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("a trajectory holds a phase error that is not a finite number")
    initial = transistors[0] if initial is None else _finite(initial, "initial error")
    if initial == 0:
        raise ValueError("the initial error is zero, so no share of it can be given")
    return float(np.max(np.abs(model - transistors)) / abs(initial))
