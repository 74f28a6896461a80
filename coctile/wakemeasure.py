import math

import numpy as np

from .measure import _finite, _samples, crossings


def settling_time(time, signal, final, band, start):
    """Time after start from which the signal stays within band of final to the end of the record, with the
    last exit from the band interpolated between samples; ValueError if it ends outside the band."""
    time, signal = _samples(time, signal)
    final, band, start = _finite(final, "final"), _finite(band, "band"), _finite(start, "start")
    if band <= 0:
        raise ValueError(f"band is {band}; it must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} s lies outside the record")
    error = np.abs(signal - final)
    if error[-1] > band:
        raise ValueError(f"the signal ends {error[-1]:.4g} from {final:.6g}, outside the band of {band:.4g}")
    after = time >= start
    outside = np.flatnonzero(after & (error > band))
    if not outside.size:
        return 0.0
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def final_value(time, signal, stretch, band):
    """The value the signal settles to, from the means of the last three stretches of the record: the limit of a
    decaying tail by Aitken's extrapolation of the three means, or the last mean where the change is under a
    twentieth of the band and does not decay. ValueError where the tail grows, or its limit lies a band or more
    beyond the last mean."""
    time, signal = _samples(time, signal)
    stretch, band = _finite(stretch, "stretch"), _finite(band, "band")
    if stretch <= 0 or band <= 0:
        raise ValueError("stretch and band must be positive")
    if time[-1] - time[0] < 3 * stretch:
        raise ValueError(f"the record is shorter than three stretches of {stretch:.4g} s")
    means = []
    for index in (3, 2, 1):
        low, high = time[-1] - index * stretch, time[-1] - (index - 1) * stretch
        inside = (time > low) & (time < high)
        grid = np.concatenate([[low], time[inside], [high]])
        means.append(float(np.trapezoid(np.interp(grid, time, signal), grid) / stretch))
    first, second = means[1] - means[0], means[2] - means[1]
    ratio = second / first if first else math.inf
    if 0 < ratio < 1:
        remaining = second * ratio / (1 - ratio)
    elif abs(second) <= band / 20:
        remaining = 0.0
    else:
        raise ValueError(f"the signal moves by {second:.4g} over the last stretch and does not settle "
                         f"(ratio {ratio:.3g} to the stretch before)")
    if abs(remaining) >= band:
        raise ValueError(f"the signal is still {remaining:.4g} from its limit at the end of the record")
    return means[2] + remaining


def swings(time, difference, threshold, start=0.0):
    """Rising zero crossings of a differential signal on its way from below -threshold to above +threshold; a signal
    that dithers about zero inside the threshold makes none."""
    time, difference = _samples(time, difference, ("time", "difference"))
    threshold, start = _finite(threshold, "threshold"), _finite(start, "start")
    if threshold <= 0:
        raise ValueError(f"threshold is {threshold}; it must be positive")
    side = np.where(difference > threshold, 1, np.where(difference < -threshold, -1, 0))
    outside = np.flatnonzero(side)
    turns = np.flatnonzero((side[outside[:-1]] == -1) & (side[outside[1:]] == 1))
    zeros = crossings(time, difference, 0.0, rising=True)
    found = []
    for turn in turns:
        low, high = time[outside[turn]], time[outside[turn + 1]]
        inside = zeros[(zeros > low) & (zeros <= high)]
        found.append(inside[-1])
    found = np.asarray(found, dtype=float)
    return found[found >= start]


def oscillating(time, difference, threshold, start, least):
    """True when the differential signal makes at least least full swings after start."""
    if int(least) != least or least < 2:
        raise ValueError(f"least is {least}; it must be a whole number of at least 2")
    return len(swings(time, difference, threshold, start)) >= least


def ring_start(edges, tolerance, final_count):
    """(start, final period): the final period is the mean of the last final_count periods between edges, and the
    start is the edge that opens the first period of the run of periods, to the end, within tolerance of it."""
    edges = np.asarray(edges, dtype=float)
    if int(final_count) != final_count or final_count < 1:
        raise ValueError(f"final_count is {final_count}; it must be a positive whole number")
    if edges.ndim != 1 or len(edges) < final_count + 2:
        raise ValueError(f"{len(edges)} edges; at least {final_count + 2} are needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("the edges are not finite and increasing")
    periods = np.diff(edges)
    final = float(np.mean(periods[-final_count:]))
    tolerance = _finite(tolerance, "tolerance")
    off = np.flatnonzero(np.abs(periods / final - 1) > tolerance)
    if off.size and off[-1] >= len(periods) - final_count:
        raise ValueError("a period among the last ones lies outside the tolerance of their mean")
    first = off[-1] + 1 if off.size else 0
    return float(edges[first]), final


def period_at(edges, moment):
    """The period between the two edges around moment; ValueError where moment lies outside the edges."""
    edges = np.asarray(edges, dtype=float)
    moment = _finite(moment, "moment")
    if edges.ndim != 1 or len(edges) < 2 or not (edges[0] <= moment < edges[-1]):
        raise ValueError(f"{moment} s does not lie between two edges")
    index = int(np.searchsorted(edges, moment, side="right")) - 1
    return float(edges[index + 1] - edges[index])


def frequency_against(edges, time, level, since, least_move=1e-3):
    """(slope in Hz/V, frequency at the level's last sample) of the ring's frequency, one per period between
    edges, against a level read at each period's middle, by least squares over the periods from since on; the
    slope is 0 where the level moves by less than least_move over them."""
    edges = np.asarray(edges, dtype=float)
    time, level = _samples(time, level, ("time", "level"))
    since, least_move = _finite(since, "since"), _finite(least_move, "least_move")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("the edges are not finite and increasing")
    edges = edges[edges >= since]
    if len(edges) < 4:
        raise ValueError(f"{len(edges)} edges from {since} s; at least 4 are needed")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("the edges lie outside the level's record")
    frequency = 1 / np.diff(edges)
    middle = np.interp((edges[:-1] + edges[1:]) / 2, time, level)
    last = float(level[-1])
    if np.ptp(middle) < least_move:
        return 0.0, float(np.mean(frequency))
    slope, intercept = np.polyfit(middle, frequency, 1)
    return float(slope), float(intercept + slope * last)
