import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches import dac
from coctile import mismatch, ngspice
from coctile.corners import ROOT, corner as find_corner, corners

DECK = ROOT / "benches" / "tsense.sp"
STARTUP_DECK = ROOT / "benches" / "tsense_startup.sp"
READ_DECK = ROOT / "benches" / "tsense_read.sp"
BLOCKS = ["tsense"]
READ_BLOCKS = ["tsense", "cmp", "lf"]
DECISIONS = 12
TEMPERATURE_ENDS = (-40.0, 125.0)
TYPICAL_TEMPERATURE = 25.0
SUPPLIES = (0.665, 0.735)
# the window of codes that the reading must stay inside at every corner, temperature end and supply
WINDOW = (3, 60)
# fixed seeds of the mismatch spread at tt, as the mismatch bench's
SEEDS = (1, 2, 3, 4, 5, 6)
# vctrl at both ends of the dac's window, where the off select gate has the most voltage across it
LEAK_LEVELS = (0.32, 0.46)
# en rises this far into the start-up run; the run lasts 8 us, and the settled reading is its mean over the last
# 0.5 us
EN_RISE = 100e-9
SETTLED_SPAN = 0.5e-6
SETTLED_CODES = 0.1
OP_VALUES = ("reading_v", "supply_current_a", "reference_current_a", "vctrl_leak_a")


def scale():
    """(tap of code 0, volts a code) of the dac's string, from its own end taps."""
    first, last = dac.tap(0), dac.tap(63)
    return first, (last - first) / 63


def as_code(volts):
    """A voltage as a continuous dac code."""
    if not math.isfinite(volts):
        raise ValueError(f"a reading of {volts} V is not a number")
    first, step = scale()
    return (volts - first) / step


def compose(path, point, parameters, netlist=None):
    """A deck with the corner's header and the sensor, or a seeded netlist file, after its title, and its
    parameters set."""
    text = ngspice.with_parameters(Path(path).read_text(), parameters, path, ".9g")
    title, _, body = text.partition("\n")
    blocks = ngspice.netlist(BLOCKS) if netlist is None else f".include {Path(netlist).resolve()}\n"
    return title + "\n" + ngspice.header(point) + blocks + body


def supply_scale(point, vdd):
    if vdd is None:
        return 1.0
    if not (isinstance(vdd, (int, float)) and 0.5 < vdd < 1.0):
        raise ValueError(f"a supply of {vdd!r} V is outside the sensor's range")
    return vdd / point.vdd


def printed(log, names=OP_VALUES):
    """{name: value} of the figures a run printed; a missing or garbled one fails."""
    found = ngspice.values(log)
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in names and match[1].lower() not in found:
            raise ngspice.SimulationError(f"the run printed {match[1]} as {match[2]!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the run printed no {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in names):
        raise ngspice.SimulationError("the run printed a figure that is not a number")
    return {name: found[name] for name in names}


def folder_of(point, vdd, label=""):
    supply = point.vdd if vdd is None else vdd
    return ngspice.runs("tsense") / f"{point.name}_{point.temp:g}C_{supply * 1e3:.0f}mV{label}"


def operating_point(point, vdd=None, level=0.39, netlist=None, label=""):
    """The operating-point deck's figures at the point's temperature and supply (or vdd), with vctrl at level for
    the leak, from one ngspice run; and the run's CPU seconds."""
    text = compose(DECK, point, {"supply": supply_scale(point, vdd), "level": level}, netlist)
    log, seconds = ngspice.timed_run(text, folder_of(point, vdd, label), "op")
    return printed(log), seconds


def reading(point, vdd=None):
    """The sensor's output as a continuous dac code at the point's temperature and supply, or at vdd."""
    figures, _ = operating_point(point, vdd)
    return as_code(figures["reading_v"])


def slope(cold, hot, span=TEMPERATURE_ENDS[1] - TEMPERATURE_ENDS[0]):
    """(codes a kelvin, mV a kelvin, kelvin a code) from the readings at the two ends of span."""
    for value in (cold, hot, span):
        if not math.isfinite(value):
            raise ValueError("a reading or the span is not a number")
    if span <= 0:
        raise ValueError(f"a span of {span} K is not positive")
    codes = (hot - cold) / span
    if codes <= 0:
        raise ValueError(f"the reading falls from {cold:.3f} to {hot:.3f} codes as the temperature rises")
    return codes, codes * scale()[1] * 1e3, 1 / codes


def spread(values):
    """(lowest, highest, mean, sigma) of at least two values."""
    array = np.asarray(list(values), dtype=float)
    if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)):
        raise ValueError("a spread needs two or more finite values")
    return float(array.min()), float(array.max()), float(array.mean()), float(array.std(ddof=1))


def settling_time(time, code, start, tolerance=SETTLED_CODES, span=SETTLED_SPAN):
    """(settled code, time from start after which the code stays within tolerance of it); the settled code is the
    mean over the run's last span."""
    time, code = np.asarray(time, dtype=float), np.asarray(code, dtype=float)
    if time.ndim != 1 or time.shape != code.shape or len(time) < 3:
        raise ValueError("time and code must be one-dimensional, of one length and at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(code))) or np.any(np.diff(time) < 0):
        raise ValueError("time or code is not finite and rising")
    if not time[0] <= start < time[-1] - span:
        raise ValueError(f"the start at {start} s leaves no settled span before the run's end at {time[-1]} s")
    settled = float(np.mean(code[time >= time[-1] - span]))
    outside = np.nonzero((np.abs(code - settled) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return settled, 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= time[-1] - span:
        raise ValueError("the reading has not settled before the run's last span")
    return settled, float(time[last + 1] - start)


def startup(point):
    """(settled code, start-up time, CPU seconds) of the start-up deck at the point."""
    folder = ngspice.runs("tsense") / f"{point.name}_{point.temp:g}C_startup"
    log, seconds = ngspice.timed_run(compose(STARTUP_DECK, point, {"rise": EN_RISE}), folder, "startup")
    columns = ngspice.read_columns(folder / "tsense_startup.txt", ["out", "supply"])
    if columns["time"][-1] < 8e-6 * (1 - 1e-6):
        raise ngspice.SimulationError(f"the start-up run ends at {columns['time'][-1]} s; see {folder}")
    codes = np.array([as_code(value) for value in columns["out"]])
    settled, moment = settling_time(columns["time"], codes, EN_RISE)
    return settled, moment, seconds


def point_label(temp):
    return f"minus{-temp:g}c" if temp < 0 else f"{temp:g}c"


def supply_label(vdd):
    return f"{vdd * 1e3:.0f}mv"


def seeded_netlists(folder):
    """{seed: path} of the sensor seeded with delvtrand on every device, sigma 15 mV / sqrt(nfin)."""
    text = (ngspice.BLOCKS / "tsense.sp").read_text()
    found = {}
    for seed in SEEDS:
        seeded, _ = mismatch.mismatched(text, BLOCKS, seed)
        path = Path(folder) / f"seed{seed}" / "netlist.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(seeded)
        found[seed] = path
    return found


def expected_decisions(count=DECISIONS):
    """outp of each evaluation of the read deck: the tap lies below the reading in even decisions and above it in
    odd ones, and swap is high from the second half on, where outp is high when the tap is above the input."""
    if count < 2 or count % 2:
        raise ValueError(f"{count} decisions do not make two conversions")
    return [int((k % 2 == 0) != (k >= count // 2)) for k in range(count)]


def read_figures(log, vdd, count=DECISIONS):
    """(inputs in V, decisions as 0 or 1 or None, {name: value}) of a read run's printed values; a decision that
    lies within 20% of the supply of mid-rail is None."""
    names = ["sensor_before_v", "sensor_after_v", "vctrl_before_v", "vctrl_after_v"]
    names += [f"input{k}_v" for k in range(count)] + [f"decision{k}_v" for k in range(count)]
    found = printed(log, names)
    decisions = []
    for k in range(count):
        level = found[f"decision{k}_v"] / vdd
        decisions.append(1 if level > 0.8 else 0 if level < 0.2 else None)
    return [found[f"input{k}_v"] for k in range(count)], decisions, found


def read(point):
    """The read deck at the point, with the tap a code either side of the operating point's reading and vctrl
    at the window end away from it; prints its figures and returns 1 when every decision is right."""
    figures, _ = operating_point(point)
    code = as_code(figures["reading_v"])
    below = round(code) - 1
    if not 0 <= below <= 61:
        raise ValueError(f"the reading, code {code:.3f}, has no tap a code either side of it")
    level = dac.WINDOW[1] if code < 31.5 else dac.WINDOW[0]
    parameters = {"level": level, "tap_low": dac.tap(below), "tap_high": dac.tap(below + 2)}
    text = ngspice.with_parameters(READ_DECK.read_text(), parameters, READ_DECK, ".9g")
    title, _, body = text.partition("\n")
    text = (title + "\n" + ngspice.header(point) + ngspice.netlist(READ_BLOCKS) + body)
    folder = ngspice.runs("tsense") / f"{point.name}_{point.temp:g}C_read"
    log, seconds = ngspice.timed_run(text, folder, "read")
    inputs, decisions, found = read_figures(log, point.vdd)
    errors = [as_code(value) - code for value in inputs]
    right = sum(found == wanted for found, wanted in zip(decisions, expected_decisions()))
    print(f"read_reading_code = {code:.3f}")
    print(f"read_tap_low_code = {below}")
    print(f"read_tap_high_code = {below + 2}")
    print(f"read_vctrl_level_v = {level:g}")
    print(f"read_sensor_before_code = {as_code(found['sensor_before_v']):.4f}")
    for k, error in enumerate(errors):
        print(f"read_input{k}_error_codes = {error:.4f}")
    print(f"read_input_error_largest_codes = {mismatch.worst(dict(enumerate(errors)))[1]:.4f}")
    print(f"read_sensor_after_error_codes = {as_code(found['sensor_after_v']) - code:.4f}")
    print(f"read_vctrl_step_mv = {(found['vctrl_after_v'] - found['vctrl_before_v']) * 1e3:.4f}")
    print(f"read_decisions = {' '.join('x' if value is None else str(value) for value in decisions)}")
    print(f"read_decisions_right = {right}")
    print(f"read_decisions_ok = {int(right == DECISIONS)}")
    print(f"read_cpu_s = {seconds:.1f}")
    return int(right == DECISIONS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.tsense")
    parser.add_argument("--read", action="store_true",
                        help="the read through the comparator by hand at one point in place of the bench")
    parser.add_argument("--corner", default="tt", help="the read's corner")
    parser.add_argument("--temp", type=float, default=None, help="the read's temperature, if not the corner's")
    arguments = parser.parse_args(argv)
    if arguments.read:
        read(find_corner(arguments.corner, arguments.temp))
        return 0
    table = corners()
    cpu = 0.0
    readings, currents, leaks = {}, {}, {}
    one_reading = None

    # readings at both ends of every corner and at tt 25 C, at the corner's supply and the range's ends
    points = [table[name].at(temp) for name in table for temp in TEMPERATURE_ENDS]
    points.append(table["tt"].at(TYPICAL_TEMPERATURE))
    for point in points:
        for vdd in (None,) + SUPPLIES:
            figures, seconds = operating_point(point, vdd)
            cpu += seconds
            one_reading = seconds if one_reading is None else one_reading
            code = as_code(figures["reading_v"])
            supply = point.vdd if vdd is None else vdd
            readings[(point.name, point.temp, vdd)] = code
            currents[(point.name, point.temp, supply)] = figures["supply_current_a"] + figures["reference_current_a"]
            name = f"reading_{point.name}_{point_label(point.temp)}" + ("" if vdd is None else f"_{supply_label(vdd)}")
            print(f"{name}_code = {code:.3f}")
    print(f"reading_cpu_s = {one_reading:.3f}")

    # slope and resolution at each corner's own supply
    slopes = {}
    for name in table:
        cold, hot = (readings[(name, temp, None)] for temp in TEMPERATURE_ENDS)
        codes, millivolts, kelvin = slope(cold, hot)
        slopes[name] = millivolts
        print(f"move_{name}_codes = {hot - cold:.3f}")
        print(f"slope_{name}_codes_per_k = {codes:.4f}")
        print(f"slope_{name}_mv_per_k = {millivolts:.4f}")
        print(f"resolution_{name}_k = {kelvin:.3f}")
    low, high, mean, _ = spread(slopes.values())
    print(f"slope_lowest_mv_per_k = {low:.4f}")
    print(f"slope_corner_spread_pct = {(high - low) / mean * 100:.3f}")

    # window and supply
    lowest = min(readings.values())
    highest = max(readings.values())
    print(f"reading_lowest_code = {lowest:.3f}")
    print(f"reading_highest_code = {highest:.3f}")
    print(f"window_ok = {int(WINDOW[0] <= lowest and highest <= WINDOW[1])}")
    moves = {(name, temp): readings[(name, temp, SUPPLIES[1])] - readings[(name, temp, SUPPLIES[0])]
             for name, temp, vdd in readings if vdd is None}
    (name, temp), move = mismatch.worst(moves)
    print(f"# largest move with the supply at {name} {temp:g} C")
    print(f"supply_move_largest_codes = {move:.4f}")

    # current, the largest over the points and supplies
    (name, temp, supply), current = mismatch.worst(currents)
    print(f"# largest current at {name} {temp:g} C, {supply:g} V")
    print(f"current_largest_ua = {current * 1e6:.3f}")

    # the off select gate's leak onto vctrl at both ends of every corner, vctrl at both window ends
    for point in points[:-1]:
        for level in LEAK_LEVELS:
            figures, seconds = operating_point(point, level=level, label=f"_leak{level * 1e3:.0f}mV")
            cpu += seconds
            leaks[(point.name, point.temp, level)] = figures["vctrl_leak_a"]
    (name, temp, level), leak = mismatch.worst(leaks)
    print(f"# largest leak at {name} {temp:g} C with vctrl at {level:g} V; positive into vctrl")
    print(f"vctrl_leak_largest_na = {leak * 1e9:.5f}")
    hot = {key: value for key, value in leaks.items() if key[:2] == ("ff", 125.0)}
    print(f"vctrl_leak_ff_125c_na = {mismatch.worst(hot)[1] * 1e9:.5f}")

    # mismatch: the reading's move from -40 to 125 C over the fixed seeds at tt
    folder = ngspice.runs("tsense") / "mismatch"
    nominal = readings[("tt", TEMPERATURE_ENDS[1], None)] - readings[("tt", TEMPERATURE_ENDS[0], None)]
    seeded = {}
    for seed, netlist in seeded_netlists(folder).items():
        ends = []
        for temp in TEMPERATURE_ENDS:
            figures, seconds = operating_point(table["tt"].at(temp), netlist=netlist, label=f"_seed{seed}")
            cpu += seconds
            ends.append(as_code(figures["reading_v"]))
        seeded[seed] = ends[1] - ends[0]
        print(f"mismatch_seed{seed}_minus40c_code = {ends[0]:.3f}")
        print(f"mismatch_seed{seed}_125c_code = {ends[1]:.3f}")
        print(f"mismatch_seed{seed}_move_codes = {seeded[seed]:.3f}")
    low, high, mean, sigma = spread(seeded.values())
    print(f"mismatch_move_nominal_codes = {nominal:.3f}")
    print(f"mismatch_move_lowest_codes = {low:.3f}")
    print(f"mismatch_move_highest_codes = {high:.3f}")
    print(f"mismatch_move_sigma_pct = {sigma / mean * 100:.3f}")

    # start-up from en at every corner's temperature ends
    times = {}
    for point in points[:-1]:
        settled, moment, seconds = startup(point)
        cpu += seconds
        times[(point.name, point.temp)] = moment
        gap = settled - readings[(point.name, point.temp, None)]
        print(f"startup_{point.name}_{point_label(point.temp)}_us = {moment * 1e6:.3f}")
        print(f"startup_{point.name}_{point_label(point.temp)}_gap_codes = {gap:.4f}")
    (name, temp), moment = mismatch.worst(times)
    print(f"# slowest start-up at {name} {temp:g} C")
    print(f"startup_slowest_us = {moment * 1e6:.3f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    print(f"cpu_minutes = {(ngspice.own_cpu() + ngspice.spent()) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError, mismatch.MismatchError) as error:
        print(f"tsense bench failed: {error}", file=sys.stderr)
        sys.exit(1)
