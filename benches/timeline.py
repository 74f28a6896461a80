from dataclasses import dataclass

import numpy as np

from coctile import measure


@dataclass(frozen=True)
class Timeline:
    """Seconds of the preset, the synchronous release and the phase step of the closed-loop runs."""
    period: float = 4e-9
    first_edge: float = 1e-9
    preset_end: float = 61e-9
    request: float = 62e-9
    release: float = 65e-9
    step: float = 500e-12
    stop: float = 800e-9

    def __post_init__(self):
        if not 0 < self.first_edge < self.preset_end < self.request < self.release:
            raise ValueError("the timeline must run first edge, preset end, request, release in that order")
        if not self.stop > self.first_edge:
            raise ValueError("the run must stop after the first reference edge")
        if abs((self.release - self.first_edge) / self.period - round((self.release - self.first_edge)
                                                                       / self.period)) > 1e-6:
            raise ValueError("the release must fall on a reference edge")
        if not 0 <= abs(self.step) < self.period / 2:
            raise ValueError(f"a phase step of {self.step} s is not within half a reference period")

    def reference_edges(self):
        """Rising reference edges; every edge after the release edge moves by the step."""
        edges = self.first_edge + self.period * np.arange(int((self.stop - self.first_edge) / self.period) + 1)
        edges = edges[edges < self.stop]
        return np.where(edges > self.release + self.period / 4, edges + self.step, edges)

    def cycles_after_release(self):
        return int(round((self.stop - self.release) / self.period))


def pwl_clock(rising, period, stop, high, edge=20e-12):
    """PWL points of a square wave with the given rising edges, 50% duty and linear edges."""
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or len(rising) == 0 or np.any(np.diff(rising) <= period / 2 + 2 * edge):
        raise ValueError("rising edges must be given in order, more than half a period apart")
    points = [(0.0, 0.0)]
    for time in rising:
        points += [(time - edge / 2, 0.0), (time + edge / 2, high),
                   (time + period / 2 - edge / 2, high), (time + period / 2 + edge / 2, 0.0)]
    points = [(t, v) for t, v in points if t <= stop]
    if points[-1][0] < stop:
        points.append((stop, points[-1][1]))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def pwl_step(time, before, after, stop, edge=20e-12):
    """PWL points of one level change centred on time; a change after stop is left out."""
    if time + edge / 2 >= stop:
        return f"0 {before:.6g} {stop:.6e} {before:.6g}"
    return f"0 {before:.6g} {time - edge / 2:.6e} {before:.6g} {time + edge / 2:.6e} {after:.6g} {stop:.6e} {after:.6g}"


def distinct_times(time, *signals):
    """The samples with each repeated time point dropped; ngspice writes a breakpoint's time twice."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise ValueError("time must be one-dimensional, finite and at least two samples long")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError("time runs backwards")
    keep = np.concatenate((steps > 0, [True]))
    return (time[keep],) + tuple(np.asarray(signal, dtype=float)[keep] for signal in signals)


def lock_figures(time, ref, fb, vdd, timeline, final_cycles=40, bound=False, final=None):
    """Phase errors per reference edge, lock time and signed static phase error from the PFD's two inputs; the
    lock time is judged against final where it is given, else against the final stretch's mean.

    A run that does not hold lock over its final stretch raises, or with bound gives the lower bound of
    measure.lock_bound as its lock time, locked False and no static phase error."""
    time, ref, fb = distinct_times(time, ref, fb)
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    ref_edges = ref_edges[ref_edges > timeline.release + timeline.period / 4]
    fb_edges = fb_edges[fb_edges > timeline.release]
    if len(fb_edges) == 0:
        raise ValueError("the divider gave no feedback edge after the release")
    edges, errors = measure.phase_errors(ref_edges, fb_edges, timeline.period)
    if bound:
        lock, locked = measure.lock_bound(ref_edges, fb_edges, timeline.period, timeline.release,
                                          final_cycles=final_cycles, final=final)
    else:
        lock, locked = measure.lock_time(ref_edges, fb_edges, timeline.period, timeline.release,
                                         final_cycles=final_cycles, final=final), True
    static = measure.static_phase_error(ref_edges, fb_edges, timeline.period, final_cycles=final_cycles) \
        if locked else None
    return {"edges": edges, "errors": errors, "lock_time": lock, "locked": locked, "static_phase_error": static}
