import re

import numpy as np


def _trace(time, signal):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be one-dimensional, of one length, with at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, signal


def value_at(time, signal, at):
    """The signal at one time, linearly interpolated; the time must lie inside the trace."""
    time, signal = _trace(time, signal)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:.4g} s lies outside the trace, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, signal))


def settling_error(time, signal, at, final_at):
    """Signal at `at` minus its final value, taken at `final_at`; positive means still above the final value."""
    if not final_at > at:
        raise ValueError(f"the final value must come after the checked time, not at {final_at:.4g} s")
    return value_at(time, signal, at) - value_at(time, signal, final_at)


def largest_excursion(time, signal, start, stop, reference):
    """Largest absolute departure of the signal from `reference` between start and stop."""
    time, signal = _trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s does not lie inside the trace")
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, signal)
    return float(np.max(np.abs(np.concatenate((signal[inside], ends)) - reference)))


def inl_dnl(levels):
    """INL and DNL in LSB of a DAC from its level at every code, against the line through both end codes."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("a DAC needs a level for each of at least three codes")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a DAC level is not a number")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise ValueError("the levels do not rise from the first code to the last")
    codes = np.arange(levels.size)
    inl = (levels - levels[0]) / lsb - codes
    dnl = np.diff(levels) / lsb - 1
    return lsb, inl, dnl


def decision(outp, outn, vdd):
    """+1 for outp high and outn low, -1 for the reverse; anything else did not resolve and raises."""
    if not vdd > 0:
        raise ValueError(f"the supply must be positive, not {vdd}")
    high, low = 0.8 * vdd, 0.2 * vdd
    if not (np.isfinite(outp) and np.isfinite(outn)):
        raise ValueError("a latch output is not a number")
    if outp > high and outn < low:
        return 1
    if outn > high and outp < low:
        return -1
    raise ValueError(f"the latch did not resolve: outp {outp:.3f} V, outn {outn:.3f} V")


def decisions_at(time, outp, outn, times, vdd):
    """The decision read from the latch outputs at each of the given times."""
    time, outp = _trace(time, outp)
    _, outn = _trace(time, outn)
    return [decision(value_at(time, outp, at), value_at(time, outn, at), vdd) for at in times]


def threshold(inputs, decisions):
    """Input at which the decisions of a rising staircase turn from -1 to +1, the midpoint of the two steps."""
    inputs = np.asarray(inputs, float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise ValueError("inputs and decisions must be one-dimensional and of one length")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the staircase must rise")
    if not set(np.unique(decisions)) <= {-1, 1}:
        raise ValueError("a decision is neither +1 nor -1")
    turns = np.flatnonzero(np.diff(decisions) != 0)
    if turns.size != 1 or decisions[0] != -1:
        raise ValueError(f"the staircase must turn once from -1 to +1; it turns {turns.size} times from {decisions[0]}")
    k = turns[0]
    return 0.5 * (inputs[k] + inputs[k + 1])


def cancelled_offset(threshold_straight, threshold_swapped):
    """Offset left after converting with swap low and with swap high and averaging.

    Both thresholds are the inp - inn at which the decision, read as inp > inn, turns."""
    for value in (threshold_straight, threshold_swapped):
        if not np.isfinite(value):
            raise ValueError("a threshold is not a number")
    return 0.5 * (threshold_straight + threshold_swapped)


def clock_to_output(time, clock, output, vdd, after):
    """Time from the first rising clock edge after `after` to the output's next crossing of vdd/2.

    The output must cross before the following rising clock edge."""
    time, clock = _trace(time, clock)
    _, output = _trace(time, output)
    middle = 0.5 * vdd
    rising = _crossings(time, clock, middle, +1)
    rising = rising[rising > after]
    if rising.size == 0:
        raise ValueError(f"no rising clock edge after {after:.4g} s")
    edge = rising[0]
    stop = rising[1] if rising.size > 1 else time[-1]
    either = np.concatenate((_crossings(time, output, middle, +1), _crossings(time, output, middle, -1)))
    either = np.sort(either[(either > edge) & (either < stop)])
    if either.size == 0:
        raise ValueError(f"the output does not cross {middle:.3f} V after the clock edge at {edge:.4g} s")
    return float(either[0] - edge)


def _crossings(time, signal, level, direction):
    above = signal >= level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


SWEEP_LINE = re.compile(r"^\s*(\w+)\s+(\S+)\s+(\S+)\s*=\s*(\S+)\s*$")


def read_sweep(log, name, codes):
    """{supply: levels in volts at codes 0 .. codes - 1} from the lines 'name_mv SUPPLY CODE = MILLIVOLTS'."""
    found = {}
    for line in log.splitlines():
        match = SWEEP_LINE.match(line)
        if not match or match[1] != f"{name}_mv":
            continue
        try:
            supply, code, value = round(float(match[2]), 4), float(match[3]), float(match[4])
        except ValueError:
            raise ValueError(f"unreadable sweep line: {line.strip()}") from None
        if not (np.isfinite(value) and code == int(code) and 0 <= code < codes):
            raise ValueError(f"unreadable sweep line: {line.strip()}")
        levels = found.setdefault(supply, {})
        if int(code) in levels:
            raise ValueError(f"code {int(code)} at {supply} V appears twice")
        levels[int(code)] = value * 1e-3
    if not found:
        raise ValueError(f"the log holds no {name}_mv lines")
    table = {}
    for supply, levels in found.items():
        if sorted(levels) != list(range(codes)):
            raise ValueError(f"{name} at {supply} V has {len(levels)} of {codes} codes")
        table[supply] = np.array([levels[code] for code in range(codes)])
    return table


def supply_spread(table, reference, step):
    """Largest |level - level at the reference supply| in units of step, with its supply and code."""
    if reference not in table or len(table) < 2:
        raise ValueError(f"the sweep needs the reference supply {reference} V and at least one other")
    if not step > 0:
        raise ValueError(f"the step must be positive, not {step}")
    worst = None
    base = np.asarray(table[reference], float)
    for supply, levels in sorted(table.items()):
        if supply == reference:
            continue
        levels = np.asarray(levels, float)
        if levels.shape != base.shape:
            raise ValueError(f"{levels.size} levels at {supply} V against {base.size} at {reference} V")
        gaps = np.abs(levels - base) / step
        code = int(np.argmax(gaps))
        if worst is None or gaps[code] > worst[0]:
            worst = (float(gaps[code]), supply, code)
    return worst


def idle_current(values):
    """Current that the idle DAC and the comparator put into the filter, VCTRL and vc1 together, from the idle
    deck's printed values; each source reads positive for current into its node."""
    names = ("vctrl_current", "vc1_current")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the idle run printed no {', '.join(missing)}")
    total = sum(float(values[name]) for name in names)
    if not np.isfinite(total):
        raise ValueError("an idle current is not a number")
    return total


def phase_shift(currents, period, pump_current):
    """The largest move of the static phase error, in s, that a steady current into the filter gives: the pump
    must take out current times period in each cycle, so the feedback edge leads by that over the pump current;
    current into the filter moves it early (negative)."""
    currents = np.asarray(currents, float)
    if currents.ndim != 1 or currents.size == 0 or not np.all(np.isfinite(currents)):
        raise ValueError("the currents must be a non-empty list of numbers")
    if not (period > 0 and pump_current > 0):
        raise ValueError("the period and the pump current must be positive")
    worst = currents[np.argmax(np.abs(currents))]
    return float(-worst * period / pump_current)
