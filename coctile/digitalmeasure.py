import numpy as np

from coctile.measure import crossings


def _level(signal_high, fraction=0.5):
    if not np.isfinite(signal_high) or signal_high <= 0:
        raise ValueError(f"logic high of {signal_high} V is not a positive number")
    return fraction * signal_high


def edges(time, signal, high, rising=True):
    """Mid-supply crossing times of a logic signal in one direction."""
    return crossings(time, signal, _level(high), rising=rising)


def pulses(time, signal, high):
    """(start, width) of every complete high pulse, from a rising to the next falling mid-supply crossing."""
    up = edges(time, signal, high, rising=True)
    down = edges(time, signal, high, rising=False)
    found = []
    for start in up:
        later = down[down > start]
        if len(later):
            found.append((float(start), float(later[0] - start)))
    return found


def pulse_in(found, start, stop):
    """Width of the one pulse that starts in [start, stop); zero when none does, an error when several do."""
    inside = [width for begin, width in found if start <= begin < stop]
    if len(inside) > 1:
        raise ValueError(f"{len(inside)} pulses start between {start} and {stop} s; at most one is expected")
    return inside[0] if inside else 0.0


def cycles_between(clock_edges, start, stop):
    """Number of clock edges in (start, stop]."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    if not start < stop:
        raise ValueError(f"interval {start} to {stop} s is empty")
    return int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))


def counts(clock_edges, output_edges):
    """Clock edges counted between successive output edges."""
    output_edges = np.asarray(output_edges, dtype=float)
    if len(output_edges) < 2:
        raise ValueError(f"{len(output_edges)} output edges; at least 2 are needed to count a cycle")
    return [cycles_between(clock_edges, a, b) for a, b in zip(output_edges, output_edges[1:])]


def delay_to(clock_edges, event):
    """Seconds from the last clock edge at or before event to the event (the clock-to-output delay)."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    before = clock_edges[clock_edges <= event]
    if not len(before):
        raise ValueError(f"no clock edge at or before {event} s")
    return float(event - before[-1])


def transitions(time, signal, high, rising=True, share=0.2):
    """Seconds from share to 1 - share of the supply (1 - share to share on a falling edge) through every
    mid-supply crossing in one direction."""
    if not 0 < share < 0.5:
        raise ValueError(f"the share of the supply must lie between 0 and 0.5, not {share}")
    start = crossings(time, signal, _level(high, share if rising else 1 - share), rising=rising)
    stop = crossings(time, signal, _level(high, 1 - share if rising else share), rising=rising)
    found = []
    for middle in edges(time, signal, high, rising=rising):
        before, after = start[start <= middle], stop[stop >= middle]
        if not len(before) or not len(after):
            raise ValueError(f"the edge through mid-supply at {middle} s has no start or no end")
        found.append(float(after[0] - before[-1]))
    return np.array(found)


def crossing_skew(time, true_signal, complement, high):
    """Largest |t_true - t_complement| over matched opposite-going mid-supply crossings of a complementary pair."""
    worst = None
    for rising in (True, False):
        first = edges(time, true_signal, high, rising=rising)
        second = edges(time, complement, high, rising=not rising)
        if len(first) != len(second) or not len(first):
            raise ValueError(f"{len(first)} and {len(second)} crossings: the pair is not complementary")
        gap = float(np.max(np.abs(first - second)))
        worst = gap if worst is None else max(worst, gap)
    return worst


def release_count(clock_edges, output_edges, release):
    """Clock edges from the first one after release (edge 0) to the first output edge, and that edge's delay."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    after = clock_edges[clock_edges > release]
    first = output_edges[output_edges > release]
    if not len(after) or not len(first):
        raise ValueError(f"no clock or output edge after the release at {release} s")
    if first[0] <= after[0]:
        raise ValueError(f"the first output edge at {first[0]} s comes before clock edge 0 at {after[0]} s")
    return cycles_between(after, after[0], first[0]), delay_to(after, first[0])


def unexpected_cycles(output_edges, cycle_counts, changes):
    """Output cycles whose count is neither the ratio set at their start nor the one set at their end.

    changes holds (time, ratio) in time order, the first at or before the first output edge."""
    output_edges = np.asarray(output_edges, dtype=float)
    if len(cycle_counts) != len(output_edges) - 1:
        raise ValueError(f"{len(cycle_counts)} counts for {len(output_edges)} output edges")
    if not changes or changes[0][0] > output_edges[0]:
        raise ValueError("no ratio is set at the first output edge")

    def ratio_at(t):
        return [ratio for time, ratio in changes if time <= t][-1]

    return sum(count not in (ratio_at(a), ratio_at(b))
               for a, b, count in zip(output_edges, output_edges[1:], cycle_counts))


def release_place(output_edges, release, period, ratio):
    """First output edge after a release, less the release and ratio clock periods, in clock periods."""
    output_edges = np.asarray(output_edges, dtype=float)
    if not (period > 0 and np.isfinite(period)):
        raise ValueError(f"the clock period must be a positive number, not {period}")
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"the ratio must be a positive whole number, not {ratio}")
    later = output_edges[output_edges > release]
    if not len(later):
        raise ValueError(f"no output edge after the release at {release} s")
    return float((later[0] - release) / period - ratio)


def phase_after(clock_edges, event, period):
    """Where an event falls after the last clock edge at or before it, as a share of the period."""
    return delay_to(clock_edges, event) / period


def spread(values):
    """Largest minus smallest of at least two finite values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs at least two finite values")
    return float(np.max(values) - np.min(values))
