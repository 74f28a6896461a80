import math

import numpy as np

from . import measure


def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or len(vctrl) < 2:
        raise ValueError(f"a tuning curve needs matching one-dimensional vctrl and frequency, not {vctrl.shape} and {freq.shape}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("a tuning curve holds a value that is not a finite number")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must rise at every point of a tuning curve")
    if np.any(freq <= 0):
        raise ValueError("a tuning curve holds a frequency that is not positive")
    return vctrl, freq


def duty_cycle(time, signal, level, start=0.0, least=3):
    """Mean share of each whole cycle after start that signal spends above level, over least - 1 cycles or more."""
    if least < 2:
        raise ValueError(f"{least} rising crossings hold no whole cycle")
    rises = measure.crossings(time, signal, level, rising=True)
    falls = measure.crossings(time, signal, level, rising=False)
    rises = rises[rises >= start]
    if len(rises) < least:
        raise ValueError(f"{len(rises)} rising crossings after {start} s; at least {least} are needed")
    shares = []
    for first, second in zip(rises, rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling crossings between rising edges at {first} and {second} s")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def symmetric_frequency(time, signal, level, start, tolerance, least=4):
    """Frequency from the crossings of level in both directions after start, each period from one crossing to
    the next in the same direction; raises if the first and last periods differ by more than tolerance.

    Returns the frequency and the first and last crossing of the whole cycles among them, in the direction of
    the first."""
    if least < 4:
        raise ValueError(f"{least} crossings cannot show two periods")
    rises = measure.crossings(time, signal, level, rising=True)
    falls = measure.crossings(time, signal, level, rising=False)
    rises, falls = rises[rises >= start], falls[falls >= start]
    edges = np.concatenate([rises, falls])
    order = np.argsort(edges)
    edges, upward = edges[order], np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])[order]
    if len(edges) < least:
        raise ValueError(f"{len(edges)} crossings after {start} s; at least {least} are needed")
    if np.any(upward[1:] == upward[:-1]):
        raise ValueError(f"crossings after {start} s do not alternate in direction")
    periods = edges[2:] - edges[:-2]
    if abs(periods[-1] - periods[0]) > tolerance * periods[-1]:
        raise ValueError(f"period moves from {periods[0]:.6g} to {periods[-1]:.6g} s after {start} s")
    whole = 2 * ((len(edges) - 1) // 2)
    return float(1 / np.mean(periods)), edges[0], edges[whole]


def fit(vctrl, freq):
    """Coefficients, highest power first, of the quadratic through a rising tuning curve (a line for two samples).

    Raises if the fit misses a sample by more than 1% or does not rise over the whole curve."""
    vctrl, freq = _curve(vctrl, freq)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise with vctrl")
    coefficients = np.polyfit(vctrl, freq, min(2, len(vctrl) - 1))
    if np.any(np.abs(np.polyval(coefficients, vctrl) - freq) > 0.01 * freq):
        raise ValueError("a quadratic misses the tuning curve by more than 1%")
    gain = np.polyder(coefficients)
    if np.any(np.polyval(gain, vctrl[[0, -1]]) <= 0):
        raise ValueError("the fitted tuning curve does not rise over the whole window")
    return coefficients, (float(vctrl[0]), float(vctrl[-1]))


def level_at(vctrl, freq, target):
    """Control voltage at which the fitted curve reaches target, or None outside the sampled levels."""
    coefficients, (low, high) = fit(vctrl, freq)
    target = float(target)
    if not np.polyval(coefficients, low) <= target <= np.polyval(coefficients, high):
        return None
    shifted = np.array(coefficients, dtype=float)
    shifted[-1] -= target
    roots = np.roots(shifted)
    roots = roots[np.abs(roots.imag) < 1e-12].real
    inside = roots[(roots >= low - 1e-12) & (roots <= high + 1e-12)]
    if len(inside) != 1:
        raise ValueError(f"{len(inside)} levels reach {target} on the fitted curve")
    return float(np.clip(inside[0], low, high))


def gain_at(vctrl, freq, level):
    """Slope of the fitted curve at level, in frequency per volt."""
    coefficients, (low, high) = fit(vctrl, freq)
    if not low <= level <= high:
        raise ValueError(f"{level} V lies outside the curve, {low} to {high} V")
    return float(np.polyval(np.polyder(coefficients), level))


def choose_band(curves, target, middle):
    """(band, level) of the band whose fitted level for target lies nearest middle, or None if none reaches it.

    Every band is slower than the one before it, so a band's level for a target lies above that of every faster
    band. A band left out (None) may therefore be skipped unless it is the neighbour of the nearest band on the side
    of middle; otherwise this raises."""
    reached = [None if curve is None else level_at(*curve, target) for curve in curves]
    best = None
    for band, level in enumerate(reached):
        if level is not None and (best is None or abs(level - middle) < abs(best[1] - middle)):
            best = (band, level)
    needed = needed_bands(curves, target, middle, best)
    if needed:
        raise ValueError(f"bands {sorted(needed)} are needed to choose the band for {target}")
    return best


def needed_bands(curves, target, middle, best=None):
    """Bands left out (None) that could still be nearest middle for target: the neighbour of the nearest band run
    on the side of middle, or every band left out when no band run reaches the target."""
    if best is None:
        reached = [None if curve is None else level_at(*curve, target) for curve in curves]
        found = [(abs(level - middle), band, level) for band, level in enumerate(reached) if level is not None]
        best = min(found)[1:] if found else None
    if best is None:
        return {band for band, curve in enumerate(curves) if curve is None}
    band, level = best
    # the neighbour away from middle reaches the target farther from it
    neighbour = band + 1 if level <= middle else band - 1
    return {neighbour} if 0 <= neighbour < len(curves) and curves[neighbour] is None else set()


def carried_margin_mv(chooser, checker, targets, aim, window, middle):
    """Worst over targets of the band chosen on chooser: min of its distance inside aim there and inside window
    on checker, in mV; minus infinity when a target is reached by no band, or by the chosen band not at all on checker."""
    aim, window = _window(aim, "aim window"), _window(window, "code window")
    if len(chooser) != len(checker):
        raise ValueError(f"{len(chooser)} bands at one end and {len(checker)} at the other")
    if not len(targets):
        raise ValueError("no target frequencies")
    worst = math.inf
    for target in targets:
        chosen = choose_band(chooser, target, middle)
        if chosen is None:
            return -math.inf
        band, level = chosen
        if checker[band] is None:
            raise ValueError(f"band {band}, chosen for {target}, was not run at the other end")
        carried = level_at(*checker[band], target)
        if carried is None:
            return -math.inf
        inside = min(level - aim[0], aim[1] - level, carried - window[0], window[1] - carried)
        worst = min(worst, inside * 1e3)
    return worst


def temperature_margin_mv(cold, hot, targets, aim, window, middle):
    """carried_margin_mv with the band chosen at each end and held at the other, the worst of the two."""
    return min(carried_margin_mv(cold, hot, targets, aim, window, middle),
               carried_margin_mv(hot, cold, targets, aim, window, middle))


def _window(window, name):
    low, high = (float(value) for value in window)
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise ValueError(f"{name} {low} to {high} is empty")
    return low, high
