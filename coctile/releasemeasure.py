from dataclasses import dataclass

import numpy as np

from .measure import _finite


@dataclass(frozen=True)
class Cycle:
    """One reference cycle after the release: its closing feedback edge from the release edge, the feedback period
    that ends there and its frequency's error from N times the reference (None for the first, which has no feedback
    edge before it), and the phase error, the feedback edge less its reference edge."""
    index: int
    end: float
    period: float | None
    period_error: float | None
    frequency_error: float | None
    phase_error: float


def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"the {name} edges are not a list of numbers")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"the {name} edges are out of time order")
    return edges


def cycles(reference, feedback, release, period, count):
    """The first count reference cycles after the release edge, from the rising edges of the reference and of the
    divided clock. Reference cycle k opens on the k-th reference edge after the release edge, and the k-th feedback
    edge after it closes the feedback period that the release starts; a reference that drifts from its period, too
    few feedback edges, or a feedback edge farther than a period from its reference edge fails."""
    reference, feedback = _edges(reference, "reference"), _edges(feedback, "feedback")
    release, period = _finite(release, "release edge"), _finite(period, "period")
    if period <= 0 or count < 2:
        raise ValueError("the period must be positive and at least two cycles are needed")
    ahead = reference[reference > release + period / 2]
    if len(ahead) < count:
        raise ValueError(f"the reference has {len(ahead)} edges after the release, not {count}")
    expected = release + period * np.arange(1, count + 1)
    if np.max(np.abs(ahead[:count] - expected)) > 1e-3 * period:
        raise ValueError("the reference edges after the release are not one period apart")
    fed = feedback[feedback > release]
    if len(fed) < count:
        raise ValueError(f"the divided clock has {len(fed)} rising edges after the release, not {count}")
    found = []
    for index in range(count):
        phase = float(fed[index] - ahead[index])
        if abs(phase) >= period:
            raise ValueError(f"feedback edge {index + 1} lies {phase * 1e9:.3f} ns from its reference edge")
        length = float(fed[index] - fed[index - 1]) if index else None
        found.append(Cycle(
            index=index + 1, end=float(fed[index] - release), period=length,
            period_error=None if length is None else length / period - 1,
            frequency_error=None if length is None else period / length - 1, phase_error=phase))
    return found


def turns_over(edges, starts, stops):
    """Oscillator cycles between each start and stop, from its rising edges, linear between them; a start or stop
    outside the edges fails."""
    edges = _edges(edges, "oscillator")
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if len(edges) < 2 or np.min(starts) < edges[0] or np.max(stops) > edges[-1]:
        raise ValueError("the oscillator's edges do not cover the cycles")
    count = np.arange(len(edges), dtype=float)
    return np.interp(stops, edges, count) - np.interp(starts, edges, count)


def ring_errors(edges, release, period, ratio, count):
    """The oscillator's mean frequency over each of the first count reference cycles after the release edge, as the
    model's cycle gives it, as an error from ratio times the reference."""
    release, period = _finite(release, "release edge"), _finite(period, "period")
    starts = release + period * np.arange(count)
    turns = turns_over(edges, starts, starts + period)
    return [float(value) for value in turns / ratio - 1]


@dataclass(frozen=True)
class Settling:
    """The model's rule on a run of cycles: the end of the last cycle outside the tolerance (0 where none is), and
    whether the run ends with the given count of cycles within a quarter of it, which the model takes as for good."""
    last_outside: float
    outside: int
    inside_quarter: int
    for_good: bool


def settling(errors, ends, tolerance, run):
    """The model's rule of relock (loopmodel._settle) on measured cycles: errors are the cycles' frequency errors as
    shares and ends their ends; a cycle without an error counts as outside."""
    if len(errors) != len(ends) or not errors:
        raise ValueError("the errors and the ends must be two lists of the same, non-zero length")
    tolerance = _finite(tolerance, "tolerance")
    if tolerance <= 0 or run < 1:
        raise ValueError("the tolerance and the run must be positive")
    outside = [index for index, error in enumerate(errors) if error is None or abs(error) > tolerance]
    inside = 0
    for error in reversed(errors):
        if error is None or abs(error) > tolerance / 4:
            break
        inside += 1
    last = float(ends[outside[-1]]) if outside else 0.0
    return Settling(last_outside=last, outside=len(outside), inside_quarter=inside, for_good=inside >= run)
