import argparse
import math
import sys
import threading
import time as clock
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from coctile import driftrule
from coctile import loopmodel as model
from coctile import ngspice
from coctile.corners import corner as find_corner

RUNS = ngspice.runs("model")
TEMPERATURE_ENDS = (-40.0, 125.0)
# the band curves are quadratics through the taps of these codes: the calibration's two and mid-window
LEVEL_CODES = (13, 32, 51)
PUMP_LEVELS = (0.32, 0.39, 0.46)
# the first ring run is sized from the kit's typical tuning; band 2 at code 32 lies inside its spread at every corner
# and temperature end, while band 4 at code 51 lies outside it at ff -40 C and ss 125 C
FIRST_RUN = (2, 32)
# the loop-gain reading's level may move this far from its value with the current held at mid-window
READING_SPARE_V = 2e-3
BOX = (0.8, 1.0, 1.2)
GAIN_ERROR = (0.9, 1.0, 1.1)
MOVE_CYCLES = 2500
MOVE_STEPS = 25
LOCK_CYCLES = 150
JITTER_POINT = ("ss", 125.0)
MARGIN_DEG = 50.0
SPARE_DEG = 3.0
# the sweep runs at one corner, so the bandwidth keeps a little room for the others
SPARE_SHARE = 0.03
BANDWIDTH_HZ = (5e6, 12e6)
SWEEP_HZ = tuple(float(f) for f in np.arange(5e6, 14.01e6, 0.5e6))
# the wake's short runs go at the N = 12 entry, with the largest rail current, at the point's own supply and at the
# ends of the specification's range (benches.wake.SUPPLY_RANGE); a table captured at one end is woken at either end
WAKE_RATIO = 12
# the wake's tolerance: the preset error, in codes either way from the level, searched by halving up to its
# largest, to within WAKE_LIMIT of the request
WAKE_LIMIT = 300e-9
TOLERANCE_CODES = 4.0
TOLERANCE_HALVINGS = 6
# a wake that does not settle, or whose ring latched, counts as this long after its request's fixed cycles
HORIZON = 1.5e-6
# the SAR's dither on the temperature reading, in codes either way, and the sensor's reads at each step of a
# temperature move
READING_DITHER = 0.3
READS_A_STEP = 2
# at most this many reads for two that agree
READS_TO_AGREE = 64
# at ss the level of N = 6 barely moves with temperature, so a tile calibrated hot idles there while it cools
IDLE_RATIO = 6
# the chain of hops: its seed, its hop requests and the odds of each event at this end, where the wake's short
# runs give the release, and at the other end
CHAIN_SEED = 1
CHAIN_HOPS = 1000
CHAIN_ODDS = {"hop": 0.75, "standby": 0.15, "move": 0.10}
CHAIN_ODDS_AWAY = {"hop": 0.90, "move": 0.10}
# two ngspice runs at once, one thread each, so that a machine of two cores runs the bench in about half its CPU
RUNS_AT_ONCE = 2
# one thread each for the noise process's slot, the divider and detector, the other end and the wake's two chains
LANES = 5


class Blocks:
    """The block measurements of one corner and temperature, each run in the point's own folder and timed."""

    def __init__(self, point):
        self.point = point
        self.cpu = {}
        # own Python CPU of a child process that ran part of the point's work
        self.python = 0.0
        self.notes = []
        self.runs = {"ring": set(), "pump": set()}
        self.warm = {}
        self.lock = threading.Lock()

    def timed(self, name, function, *arguments):
        """function's result, its runs' CPU added under name; the runs are those of the calling thread, so the runs
        of the point's other threads stay out of it."""
        before = ngspice.spent_here()
        result = function(*arguments)
        seconds = ngspice.spent_here() - before
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + seconds
        return result

    def note(self, text):
        if text not in self.notes:
            self.notes.append(text)
            print(f"# note: {text}", flush=True)

    def taps(self):
        from benches import dac
        zero, top = dac.tap(0), dac.tap(63)
        if not 0 < zero < top:
            raise ngspice.SimulationError(f"the DAC's taps run from {zero} to {top} V")
        return zero, (top - zero) / 63

    def curve(self, band, levels):
        from benches import ring
        self.runs["ring"].update((band, round(level, 6)) for level in levels)
        try:
            samples = self.timed("ring", ring.curves, self.point, [band], list(levels))[band]
        except ngspice.SimulationError as problem:
            # the ring bench sizes each run from the one before it, which has stopped a run at ff
            self.note(f"band {band} in one call stopped ({problem}); each level is run in a call of its own")
            samples = [self.timed("ring", ring.curves, self.point, [band], [level])[band][0] for level in levels]
        samples = sorted(samples)
        if len(samples) != len(levels):
            raise ngspice.SimulationError(f"band {band} gave {len(samples)} points for {len(levels)} levels")
        volts = np.array([v for v, _ in samples])
        hertz = np.array([f for _, f in samples])
        if np.any(np.diff(hertz) <= 0):
            raise ngspice.SimulationError(f"band {band} does not rise with VCTRL: {hertz}")
        return [float(c) for c in np.polyfit(volts, hertz, len(levels) - 1)]

    def pump(self, code, levels=PUMP_LEVELS):
        """Rows of (vctrl, up A per code, down A per code) at the levels, a side without current or of the wrong
        sign as read."""
        from benches import cp
        rows = []
        for level in sorted(levels):
            self.runs["pump"].add(level)
            if hasattr(cp, "pump_currents"):
                # the later levels start from the state that the first level's wake left
                found = self.timed("pump", lambda: cp.pump_currents(self.point, [code], level, any_sign=True,
                                                                    warm=self.warm.get(code)))
                self.warm.setdefault(code, cp.current_state(self.point, code, level))
                up, down = found[code]
            else:
                from benches import loop
                self.note("benches.cp has no pump_currents; the pump is measured by benches.loop.measure_pump")
                runs = loop.Simulations(RUNS / label(self.point) / "pump")
                up, down = self.timed("pump", loop.measure_pump, self.point, runs, code, level)
            if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in (up, down)):
                raise ngspice.SimulationError(f"pump code {code} at {level} V gives {up!r} and {down!r} A")
            rows.append([level, up / code, down / code])
        return rows

    def regulator(self, load, level):
        from benches import reg
        if hasattr(reg, "hreg"):
            try:
                poles = self.timed("regulator", reg.hreg, self.point, load, level)
            except ngspice.SimulationError as problem:
                self.note(f"benches.reg.hreg failed ({problem}); its ac deck is fitted by the real pole of its "
                          f"phase up to {PHASE_FIT_HZ / 1e6:g} MHz")
                from benches.dac import compose
                folder = RUNS / label(self.point) / "regulator"
                deck = compose(reg.AC_DECK, self.point, ["reg"], (), {"level": f"{level:.6g}", "load": f"{load:.6g}"})
                self.timed("regulator", ngspice.run, deck, folder, "hreg")
                columns = ngspice.read_columns(folder / "regulator_ac.txt", ["real", "imag"])
                poles = phase_pole(columns["time"], columns["real"] + 1j * columns["imag"])
        else:
            from benches import loop
            self.note("benches.reg has no hreg; the regulator's response comes from the loop bench's ac deck with a "
                      "resistive load drawing the light load at the level, as the real pole of its phase up to "
                      f"{PHASE_FIT_HZ / 1e6:g} MHz")
            runs = loop.Simulations(RUNS / label(self.point) / "regulator")
            self.timed("regulator", runs.run, loop.regulator_ac_deck(self.point, level, [load / level, 0.0]),
                       "regulator_ac")
            columns = ngspice.read_columns(runs.folder / "regulator_ac.txt", ["real", "imag"])
            poles = phase_pole(columns["time"], columns["real"] + 1j * columns["imag"])
        poles = [float(pole) for pole in poles]
        if not poles or any(not np.isfinite(pole) or pole <= 0 for pole in poles):
            raise ngspice.SimulationError(f"the regulator gave poles {poles}")
        return poles

    def reading(self):
        """The temperature sensor's reading at the point, a continuous DAC code."""
        from benches import tsense
        value = self.timed("reading", tsense.reading, self.point)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not model.DAC_CODES[0] <= value <= model.DAC_CODES[1]:
            raise ngspice.SimulationError(f"the temperature reading at {label(self.point)} is {value!r}")
        return float(value)

    def release(self, ratio):
        from benches import div
        return float(self.timed("divider", div.release_delay, self.point, ratio))

    def reset_pulse(self):
        """Mean width of UP and DN at a coincident pair of edges on the pump's switches, the PFD's reset pulse."""
        from benches import pfd
        folder = RUNS / label(self.point) / "pfd"
        log = self.timed("pfd", ngspice.run, pfd.coincident_deck(self.point), folder, "pfd")
        return pfd.reset_pulse(pfd.coincident_widths(log, folder))

    def timing(self):
        """(release delay at N = 12, reset pulse), which the other temperature end borrows, with a slot kept for
        both runs."""
        with ngspice.SLOTS.kept():
            return self.release(12), self.reset_pulse()


def phase_pole(frequency, response, top=None):
    """The real pole whose phase follows the response's up to top, in Hz. The rail capacitor's series resistor
    puts a zero near the regulator's pole, which no set of poles alone follows in magnitude, while the loop's
    margin needs only the phase well below the pole."""
    from scipy.optimize import minimize_scalar
    top = PHASE_FIT_HZ if top is None else top
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency and response must be one-dimensional, of one length and rising")
    inside = frequency <= top
    if inside.sum() < 5 or not np.all(np.isfinite(response[inside])):
        raise ValueError(f"the response has too few finite points below {top / 1e6:g} MHz")
    if not 0.9 < abs(response[0]) < 1.1:
        raise ValueError(f"the response starts at {abs(response[0]):.3f}, not near unity gain")
    lag = -np.unwrap(np.angle(response[inside]))
    if lag[-1] <= 0:
        raise ValueError("the response has no phase lag")
    f = frequency[inside]
    fit = minimize_scalar(lambda x: float(np.sum((np.arctan(f / 10**x) - lag) ** 2)), bounds=(6, 12),
                          method="bounded", options={"xatol": 1e-6})
    pole = 10 ** fit.x
    worst = float(np.max(np.abs(np.arctan(f / pole) - lag)))
    if worst > np.radians(1.0):
        raise ValueError(f"one real pole misses the phase by {np.degrees(worst):.2f} deg below {top / 1e6:g} MHz")
    return [pole]


class NoPumpGain(Exception):
    """The pump's weaker side gives no current, or current of the wrong sign, at a level of its rows."""

    def __init__(self, point, rows, blocks):
        dead = ", ".join(f"UP {up:.3g} and DN {down:.3g} A a code at {level:g} V"
                         for level, up, down in rows if not min(up, down) > 0)
        super().__init__(f"the pump at {point.name} {point.temp:g} C gives {dead}")
        self.blocks = blocks


def without_gain(rows):
    """True where the weaker side of a pump row is not positive at some level. At the lock point the detector's
    reset pulse holds both sides on together and the weaker side's pulse lengthens to balance the stronger's
    charge, so a small phase error moves that pulse alone, and the loop's gain is the weaker side's current
    (loopmodel.loop_values). The rows lie at the ends and the middle of the window that VCTRL must work in, so a
    side without current at any of them leaves the loop without gain in its window."""
    for row in rows:
        if len(row) != 3 or not all(isinstance(value, (int, float)) and np.isfinite(value) for value in row):
            raise ValueError(f"the pump row {row!r} is not three numbers")
    return any(not min(up, down) > 0 for _, up, down in rows)


def report_no_gain(broken):
    """The figures of a loop without gain: its crossover and margin fall to zero with the gain, so the rows of
    bandwidth and margin fail on their own figures; no calibration, hop, wake or jitter follows."""
    print(f"# note: {broken}, so the loop has no gain; its crossover and margin are the limit as the gain falls to "
          f"zero, and no calibration, hop, wake or jitter runs")
    print("bw_min_mhz = 0.000")
    print("bw_max_mhz = 0.000")
    print("pm_min_deg = 0.00")


def label(point):
    return f"{point.name}_{point.temp:g}C"


def opposite(temp):
    cold, hot = TEMPERATURE_ENDS
    if temp not in TEMPERATURE_ENDS:
        return None
    return hot if temp == cold else cold


def reading_sides(row, tap, rscales=BOX):
    """The pump levels either side of mid-window that the loop-gain reading reaches at each R of the box, with the
    current at mid-window; the reading interpolates between mid-window and these."""
    if not row[1] > 0:
        raise ValueError(f"the pump row {row} has no UP current")
    held = tap(model.GAIN_C1_CODE)
    reached = [held + model.GAIN_PUMP_CODE * row[1] * model.R1_NOMINAL * rscale for rscale in rscales]
    sides = set()
    if min(reached) - READING_SPARE_V < model.MIDDLE:
        sides.add(PUMP_LEVELS[0])
    if max(reached) + READING_SPARE_V > model.MIDDLE:
        sides.add(PUMP_LEVELS[-1])
    return sides


def measure(point, beside, all_bands=False, other_end=True):
    """Parameters of the point from its own block runs, with the band curves that the calibration visits, and a
    future of the other temperature end's (None away from the ends or without other_end). Once the pump shows gain,
    the divider and detector runs and the other end's measurement go in beside, an executor, beside this end's
    runs, which keep a slot of their own, since every later part of the bench waits on them."""
    blocks = Blocks(point)
    with ngspice.SLOTS.kept():
        rows = blocks.pump(model.GAIN_PUMP_CODE)
        if without_gain(rows):
            raise NoPumpGain(point, rows, blocks)
        timing = beside.submit(blocks.timing)
        away = opposite(float(point.temp)) if other_end else None
        other = beside.submit(measure_other, point.at(temp=away), timing) if away is not None else None
        levels, bands = curves(blocks)
        # the regulator's light load, the slowest band in use near 1.5 GHz, has its lowest poles
        poles = blocks.regulator(LIGHT_LOAD_A, model.MIDDLE)
        reading = blocks.reading()
    release, reset = timing.result()
    with ngspice.SLOTS.kept():
        return calibrated(blocks, rows, levels, bands, poles, release, reset, all_bands, reading), other


def measure_other(point, timing):
    """The other end's parameters from its block runs. They serve only its calibration and the temperature move,
    where no release happens, so they borrow the release delay and reset pulse of timing, a future of this end's,
    instead of running the divider and the PFD, and its pump is measured only where the loop-gain reading lies,
    mid-window and the window end on that side."""
    blocks = Blocks(point)
    zero, lsb = blocks.taps()
    middle = blocks.pump(model.GAIN_PUMP_CODE, [model.MIDDLE])[0]
    if without_gain([middle]):
        raise NoPumpGain(point, [middle], blocks)
    sides = reading_sides(middle, lambda code: zero + code * lsb)
    rows = sorted(blocks.pump(model.GAIN_PUMP_CODE, sides) + [middle])
    if without_gain(rows):
        raise NoPumpGain(point, rows, blocks)
    levels, bands = curves(blocks)
    poles = blocks.regulator(LIGHT_LOAD_A, model.MIDDLE)
    reading = blocks.reading()
    release, reset = timing.result()
    return calibrated(blocks, rows, levels, bands, poles, release, reset, reading=reading)


def curves(blocks):
    """(the levels of LEVEL_CODES, the band curves with the first run's band at them)."""
    zero, lsb = blocks.taps()
    levels = [zero + code * lsb for code in LEVEL_CODES]
    band, code = FIRST_RUN
    bands = [None] * model.BANDS
    blocks.curve(band, [zero + code * lsb])
    bands[band] = blocks.curve(band, levels)
    return levels, bands


def calibrated(blocks, rows, levels, bands, poles, release, reset, all_bands=False, reading=None):
    """The parameters of the block runs, with the temperature reading, calibrated at every ratio with each band
    curve that it asks for."""
    point = blocks.point
    zero, lsb = blocks.taps()
    middle = next(row for row in rows if row[0] == model.MIDDLE)
    unit = (middle[1] + middle[2]) / 2
    parameters = model.Parameters(
        corner=point.name, temp=float(point.temp), fref=model.REFERENCE_HZ, bands=bands, icp_unit=unit,
        icp_mismatch=(middle[1] - middle[2]) / unit, r1=model.R1_NOMINAL * point.rscale,
        c1=model.C1_NOMINAL * point.cscale, c2=model.C2_NOMINAL * point.cscale, hreg_poles_hz=poles,
        dac_zero=zero, dac_lsb=lsb, comparator_offset=0.0, release_delay=release, pfd_reset=reset, pump_curve=rows,
        temperature_reading=reading)
    parameters.blocks = blocks
    parameters.levels = levels
    for band in range(model.BANDS) if all_bands else ():
        fill(parameters, band)
    for ratio in model.RATIOS:
        with_bands(lambda: model.calibrate(parameters, ratio))
    return parameters


# the ring's lowest rail current over the window at any corner, from the regulator's design record
LIGHT_LOAD_A = 0.19e-3
# the regulator's phase is fitted up to about twice the highest bandwidth the loop may have
PHASE_FIT_HZ = 25e6


def fill(parameters, band):
    if parameters.bands[band] is None:
        parameters.bands[band] = parameters.blocks.curve(band, parameters.levels)


def with_bands(function):
    """Run function, measuring each band curve that it asks for on the way."""
    for _ in range(4 * model.BANDS):
        try:
            return function()
        except model.MissingBand as missing:
            if not hasattr(missing.parameters, "blocks"):
                raise
            fill(missing.parameters, missing.band)
    raise RuntimeError("the band curves did not settle")


def boxed(parameters, rscale, cscale):
    box = replace(parameters, r1=model.R1_NOMINAL * rscale, c1=model.C1_NOMINAL * cscale,
                  c2=model.C2_NOMINAL * cscale, bands=parameters.bands)
    for name in ("blocks", "levels"):
        if hasattr(parameters, name):
            setattr(box, name, getattr(parameters, name))
    return box


def dynamics(here, other=None, target=None):
    """Bandwidth and margin over every ratio, the passive box, the calibration's error and, with other, the
    pump code and band carried from the other temperature end, as a list of cases."""
    target = model.TARGET_BANDWIDTH_HZ if target is None else target
    cases = []
    for rscale in BOX:
        for cscale in BOX:
            box = boxed(here, rscale, cscale)
            away = boxed(other, rscale, cscale) if other is not None else None
            for ratio in model.RATIOS:
                entry = model.calibrate(box, ratio, target)
                plans = [("calibrated here", entry.band, entry.pump_code)]
                if away is not None:
                    carried = model.calibrate(away, ratio, target)
                    plans.append((f"carried from {other.temp:g} C", carried.band, carried.pump_code))
                for source, band, code in plans:
                    icp, kvco = model.loop_values(box, ratio, band, code)
                    for error in GAIN_ERROR:
                        bandwidth, margin = model.crossover(box, ratio, band, code, icp=icp * error)
                        cases.append(dict(ratio=ratio, band=band, code=code, source=source, rscale=rscale,
                                          cscale=cscale, error=error, kvco=kvco, icp=icp, bandwidth=bandwidth,
                                          margin=margin))
    return cases


def hops(here, other=None, rule=None):
    """Relock of every ordered pair from this end's table and from the other end's table corrected by the drift
    rule, and of every target with its level at either edge of the drift window, as
    {(scenario, from, to, phase): seconds}; then, apart, each target preset at the window's edge codes
    wherever its level lies, {(code, to): seconds}."""
    found, far = {}, {}
    entries = {ratio: model.calibrate(here, ratio) for ratio in model.RATIOS}
    levels = {ratio: model.lock_level(here, entry.band, ratio * here.fref) for ratio, entry in entries.items()}
    cache = {}

    def run(entry, code, start, phase=0.0, parameters=here):
        key = (entry, code, round(start, 6), phase, id(parameters))
        if key not in cache:
            cache[key] = model.relock(parameters, entry, code, phase=phase, start=start)[0]
        return cache[key]

    for source in model.RATIOS:
        for target in model.RATIOS:
            if source == target:
                continue
            entry = entries[target]
            period = 1 / (target * here.fref)
            for phase in (0.0, period):
                found[("here", source, target, phase)] = run(entry, entry.dac_code, levels[source], phase)
    for target in model.RATIOS:
        for code in model.DRIFT_CODES:
            shifted = at_code(here, entries[target], code)
            level = model.lock_level(shifted, entries[target].band, target * here.fref)
            stored = model.captured(shifted, level)
            found[(f"level at code {code}", None, target, 0.0)] = run(entries[target], stored, levels[target],
                                                                   parameters=shifted)
            far[(code, target)] = run(entries[target], code, levels[target])
    if other is not None:
        rule = driftrule.load() if rule is None else rule
        table = {ratio: model.calibrate(other, ratio) for ratio in model.RATIOS}
        codes = corrected(here, other, table, rule)
        for source in model.RATIOS:
            # the source ran here with the other end's band, so the hop starts from its level here
            level = model.lock_level(here, table[source].band, source * here.fref)
            for target in model.RATIOS:
                if source == target:
                    continue
                if stale(codes[target]):
                    found[("stale", source, target, 0.0)] = float("nan")
                    continue
                found[(f"table from {other.temp:g} C", source, target, 0.0)] = run(table[target], codes[target],
                                                                                  level)
    return found, far


def sensed(reading):
    """The SAR's code of a temperature reading, a continuous DAC code: the highest code whose tap lies below it."""
    model._number("temperature reading", reading)
    return int(min(max(math.ceil(reading) - 1, model.DAC_CODES[0]), model.DAC_CODES[1]))


class Sensor:
    """The logic's temperature reading: each read is the SAR's code of the reading plus a dither drawn from random
    (none without it), and the held code moves only when two successive reads agree."""

    def __init__(self, random=None, dither=READING_DITHER):
        self.random = random
        self.dither = dither
        self.last = None
        self.held = None

    def read(self, reading):
        error = self.random.uniform(-self.dither, self.dither) if self.random is not None else 0.0
        code = sensed(reading + error)
        if code == self.last:
            self.held = code
        self.last = code
        return self.held

    def settle(self, reading):
        """The held code after reads at one reading until two in a row agree."""
        for _ in range(READS_TO_AGREE):
            before = self.last
            self.read(reading)
            if self.last == before:
                return self.held
        raise ValueError(f"no two of {READS_TO_AGREE} reads of {reading} agreed")


def rule_code(rule, entry, reference, held):
    """The entry's corrected code: its calibrated code, referred to the reading at its calibration, moved by the
    rule to the held reading and rounded once; unclamped."""
    return driftrule.predicted(rule[entry.ratio], entry.band, entry.dac_code, reference, held)


def stale(code):
    return not model.DRIFT_CODES[0] <= code <= model.DRIFT_CODES[1]


def readings(*ends):
    """The temperature readings of the parameters; a missing one fails, since no entry can be corrected without
    it."""
    for parameters in ends:
        if parameters.temperature_reading is None:
            raise ValueError(f"the parameters of {parameters.corner} {parameters.temp:g} C hold no temperature "
                             f"reading")
    return [parameters.temperature_reading for parameters in ends]


def corrected(here, other, table, rule):
    """The drift rule's corrected code of each entry of a table calibrated at the other temperature end, every
    entry referred to the SAR's reading there and moved to its reading here: {ratio: code}, unclamped; a code
    outside the drift window is stale. The code does not depend on the ratio that runs."""
    there, now = readings(other, here)
    return {ratio: rule_code(rule, entry, sensed(there), sensed(now)) for ratio, entry in table.items()}


def level_code(parameters, entry):
    """The entry's lock level at the parameters as a continuous DAC code, anywhere on the string; None where its band
    does not reach the target there."""
    string = (parameters.tap(model.DAC_CODES[0]), parameters.tap(model.DAC_CODES[1]))
    try:
        level = model.lock_level(parameters, entry.band, entry.ratio * parameters.fref, string)
    except ValueError:
        return None
    return (level - parameters.dac_zero) / parameters.dac_lsb


def rule_errors(here, other, rule, dither=READING_DITHER):
    """The rule's preset error of each entry of the other end's table here, its corrected code less its level here in
    codes: {ratio: (error at the two readings, worst over each reading moved by the dither either way)}, None where
    the band has no level on the string."""
    there, now = readings(other, here)
    table = {ratio: model.calibrate(other, ratio) for ratio in model.RATIOS}
    moves = (-dither, 0.0, dither)
    found = {}
    for ratio, entry in table.items():
        level = level_code(here, entry)
        if level is None:
            found[ratio] = None
            continue
        errors = [rule_code(rule, entry, sensed(there + a), sensed(now + b)) - level for a in moves for b in moves]
        found[ratio] = (rule_code(rule, entry, sensed(there), sensed(now)) - level, max(errors, key=abs))
    return found


def at_code(parameters, entry, code):
    """The parameters with the entry's band moved in frequency so that its target level is the tap of code, as a
    temperature swing moves it to the edge of the drift window."""
    target = entry.ratio * parameters.fref
    bands = [list(c) if c is not None else None for c in parameters.bands]
    bands[entry.band][-1] += target - parameters.frequency(entry.band, parameters.tap(code))
    return replace(parameters, bands=bands)


def between(first, second, share):
    """Parameters a share of the way from first to second, for the bands that both hold, with the temperature
    reading where both hold one."""
    data = asdict(first)
    other = asdict(second)
    for name in ("temp", "icp_unit", "icp_mismatch", "release_delay", "pfd_reset"):
        data[name] = (1 - share) * data[name] + share * other[name]
    if data["temperature_reading"] is not None and other["temperature_reading"] is not None:
        data["temperature_reading"] = ((1 - share) * data["temperature_reading"]
                                       + share * other["temperature_reading"])
    else:
        data["temperature_reading"] = None
    data["bands"] = [None if a is None or b is None else
                     list((1 - share) * np.array(a) + share * np.array(b)) for a, b in zip(data["bands"],
                                                                                           other["bands"])]
    # the other end's pump holds fewer levels, so both curves are taken at every level of either
    if data["pump_curve"] and other["pump_curve"]:
        tables = np.array(data["pump_curve"]), np.array(other["pump_curve"])
        levels = sorted(set(tables[0][:, 0]) | set(tables[1][:, 0]))
        mixed = [(1 - share) * np.interp(levels, tables[0][:, 0], tables[0][:, column])
                 + share * np.interp(levels, tables[1][:, 0], tables[1][:, column]) for column in (1, 2)]
        data["pump_curve"] = [[float(level), float(up), float(down)] for level, up, down in zip(levels, *mixed)]
    else:
        data["pump_curve"] = []
    poles = sorted(data["hreg_poles_hz"]), sorted(other["hreg_poles_hz"])
    if len(poles[0]) == len(poles[1]):
        data["hreg_poles_hz"] = [(1 - share) * a + share * b for a, b in zip(*poles)]
    return model.Parameters(**data)


def moved_lock(here, other, ratio, entry, sensor):
    """A loop locked at ratio with the other end's entry while the parameters move from the other end's to here's
    over MOVE_CYCLES, the sensor reading the temperature at every step; the loop after LOCK_CYCLES more here."""
    loop = model.Loop(other, ratio, entry.band, model.lock_level(other, entry.band, ratio * other.fref))
    for _ in range(LOCK_CYCLES):
        loop.step(entry.pump_code)
    for index in range(1, MOVE_STEPS + 1):
        loop.parameters = between(other, here, index / MOVE_STEPS)
        for _ in range(READS_A_STEP):
            sensor.read(loop.parameters.temperature_reading)
        for _ in range(MOVE_CYCLES // MOVE_STEPS):
            loop.step(entry.pump_code)
    loop.parameters = here
    for _ in range(LOCK_CYCLES):
        loop.step(entry.pump_code)
    return loop


def temperature_move(here, other, source, target, rule=None):
    """Locked at source with the other end's table while the parameters and the temperature reading move to here's,
    then a hop to target from the loop's own VCTRL, preset at the rule's code at the held reading; returns (relock
    seconds, or None where the code is stale, and the preset error in codes, the code less the level here)."""
    rule = driftrule.load() if rule is None else rule
    there, now = readings(other, here)
    table = {ratio: model.calibrate(other, ratio) for ratio in (source, target)}
    sensor = Sensor()
    reference = sensor.settle(there)
    loop = moved_lock(here, other, source, table[source], sensor)
    entry = table[target]
    code = rule_code(rule, entry, reference, sensor.settle(now))
    level = level_code(here, entry)
    error = None if level is None else code - level
    if stale(code):
        return None, error
    return model.relock(here, entry, code, start=loop.vctrl)[0], error


def wake_start(point, here, beside, behind=None):
    """A future of the wake's short runs on transistors at the model's own N = 12 entry (benches.wake.short_wake):
    the held nodes over 100 us and the preset at each supply, and the start-up at the nominal supply. They need
    the entry alone, so they go in beside, an executor, while the model runs. The other supplies' runs go beside
    the nominal chain to the start-up, the longest run of the point, once behind (a future: the other end's
    measurement, which the model waits on, while only the report waits on them) is done."""
    entry = model.calibrate(here, WAKE_RATIO)

    def supplies(function):
        return beside.submit(after, behind, function)

    return beside.submit(wake_runs, point, entry, here.blocks.timed, supplies)


def after(first, function):
    """function's result once first, a future or None, is done, whatever its outcome."""
    if first is not None:
        wait([first])
    return function()


def wake_supplies(point):
    from benches import wake
    return tuple(wake.point_supplies(point))


def supply_pairs(point):
    """(capture, wake) supplies in V: the point's own at both, and each end of the range at the capture with either
    end at the wake."""
    from benches import wake
    pairs = [(point.vdd, point.vdd)]
    for capture in wake.SUPPLY_RANGE:
        for woken in wake.SUPPLY_RANGE:
            if not any(math.isclose(capture, a) and math.isclose(woken, b) for a, b in pairs):
                pairs.append((capture, woken))
    return pairs


def wake_runs(point, entry, timed, beside=None):
    """The wake's short runs at each supply of wake_supplies, and the ring's frequency in the entry's band at the
    release level of the own supply's preset run at each of them."""
    from benches import wake
    supplies = wake_supplies(point)
    runs = wake.short_wake(point, entry.band, entry.dac_code, entry.pump_code, supplies, timed, beside)
    level = runs["presets"][point.vdd]["tap_final"]
    runs["ring"] = {volts: timed("wake ring", ring_frequency, point, entry.band, level, volts) for volts in supplies}
    return runs


def ring_frequency(point, band, level, volts):
    """The ring's frequency in Hz with VCTRL held at level and the supply at volts, regulator and ring on
    transistors (the ring bench's deck), in a sweep of its own so that it shares no run with the point's curves."""
    from benches import ring
    at = replace(point, vdd=volts)
    found = ring.Sweep(at, place=f"wake_{round(volts * 1000)}mV").run([band], [level])[band][0]["f_hz"]
    if not (isinstance(found, float) and math.isfinite(found) and found > 0):
        raise ngspice.SimulationError(f"the ring at {volts:g} V and {level:.4f} V gave {found!r} Hz")
    return found


def wake_point(started, here, other, rule=None):
    """(runs, release states, relocks) of the wake from started, a future of its short runs, or None where a short
    run failed; the failure is printed and no wake_relock_ns follows, so the wake row fails while the point's other
    figures stand."""
    try:
        runs = started.result()
        found = releases(runs, supply_pairs(find_corner(here.corner, here.temp)))
    except (ngspice.SimulationError, ValueError) as problem:
        print(f"# note: the wake's short runs failed, so no wake relock is printed: {problem}", flush=True)
        return None
    return runs, found, with_bands(lambda: wakes(here, other, found, rule))


@dataclass(frozen=True)
class Woken:
    """The wake at one pair of capture and wake supplies: the release state of an unchanged ratio, from the preset run
    at the wake supply, those of a ratio written in standby, from the preset runs from the window's far codes, and
    the share by which the supply move shifts every band, the ring's frequency at the release level at the wake
    supply over that at the capture supply, less 1."""
    release: model.Release
    written: tuple
    share: float

    def states(self, written):
        """The release states to wake from, the unchanged ratio's and, written, those of the far codes that differ
        from every one before them by more than SAME_STATE, since the same state gives the same wake."""
        found = [self.release]
        for release in self.written if written else ():
            if not any(same_state(release, kept) for kept in found):
                found.append(release)
        return tuple(found)


# release states closer than this in V, and in the ring's share, wake alike
SAME_STATE = 1e-6


def same_state(first, second):
    return all(abs(getattr(first, name) - getattr(second, name)) < SAME_STATE for name in ("vctrl", "vc1", "ring"))


def same_wake(first, second):
    """Two pairs' wakes are alike: the same supply move and the same release states, within SAME_STATE."""
    states = first.states(True), second.states(True)
    return (abs(first.share - second.share) < SAME_STATE and len(states[0]) == len(states[1])
            and all(same_state(a, b) for a, b in zip(*states)))


def release_state(run, started):
    from benches import wake
    settled = run["tap_final"]
    return model.Release(vctrl=run["vctrl_release"] - settled, vc1=run["vc1_release"] - settled,
                         ring=wake.ring_share(started, run))


def at_supply(runs, volts):
    return next((run for supply, run in runs.items() if math.isclose(supply, volts)), None)


def releases(runs, pairs):
    """{(capture, wake): Woken} for every pair of supplies, or None at every pair where the ring latched. A supply of
    a pair without its preset or ring run fails."""
    started = runs["startup"]
    written = () if started["latched"] else tuple(release_state(run, started) for _, run in sorted(runs["far"].items()))
    found = {}
    for capture, woken in pairs:
        if started["latched"]:
            found[(capture, woken)] = None
            continue
        preset = at_supply(runs["presets"], woken)
        ring_woken, ring_captured = at_supply(runs["ring"], woken), at_supply(runs["ring"], capture)
        if preset is None or ring_woken is None or ring_captured is None:
            raise ValueError(f"the wake's short runs hold no preset or ring run at {capture:g} or {woken:g} V")
        found[(capture, woken)] = Woken(release_state(preset, started), written, ring_woken / ring_captured - 1)
    return found


def latched_wake(parameters):
    return (model.WAKE_REQUEST_CYCLES + model.WAKE_CYCLES) / parameters.fref + HORIZON


def woken_at(parameters, entry, code, state, written):
    """The wake's relock at code from the worst of state's release states, an unchanged ratio's or, written, also
    those from the window's far codes, with every band moved by the supply's share."""
    moved = model.supplied(parameters, state.share)
    return max(model.wake(moved, entry, code, release, horizon=HORIZON)[0] for release in state.states(written))


def wakes(here, other, found, rule=None):
    """Relock from the wake request, {(scenario, (capture, wake), from, to): seconds}: every ratio woken at its own
    captured code, and with other, every ratio of the other end's table woken at its capture here, and every target
    written during standby with that table here, at the drift rule's corrected code, which no source moves (from
    None), from the worst of the release states from the window's far codes; each at every pair of supplies of the
    wake runs, whose release states and frequency move serve every entry. A ring that latched gives the horizon."""
    results = {}
    entries = {ratio: model.calibrate(here, ratio) for ratio in model.RATIOS}
    table, codes, captures = None, {}, {}
    if other is not None:
        rule = driftrule.load() if rule is None else rule
        table = {ratio: model.calibrate(other, ratio) for ratio in model.RATIOS}
        codes = corrected(here, other, table, rule)
        # the capture at standby entry of a ratio that ran here with the other end's band
        captures = {ratio: model.captured(here, model.lock_level(here, entry.band, ratio * here.fref))
                    for ratio, entry in table.items()}
    for pair, state in found.items():
        if state is None:
            results[("latched", pair, WAKE_RATIO, WAKE_RATIO)] = latched_wake(here)
            continue
        for ratio, entry in entries.items():
            results[("same ratio", pair, ratio, ratio)] = woken_at(here, entry, entry.dac_code, state, False)
        for ratio, code in captures.items():
            results[(f"same ratio after the table of {other.temp:g} C", pair, ratio, ratio)] = woken_at(
                here, table[ratio], code, state, False)
        for target, code in codes.items():
            if stale(code):
                results[("stale", pair, None, target)] = float("nan")
                continue
            results[(f"written after the table of {other.temp:g} C", pair, None, target)] = woken_at(
                here, table[target], code, state, True)
    return results


def cold_wake(here, other, found, rule=None):
    """At the cold end: a table calibrated at the hot end, the tile idling at IDLE_RATIO while the parameters and the
    temperature reading cool to here's, WAKE_RATIO written in standby and woken here at every supply of the wake
    runs. Returns ({(scenario, supply, from, to): seconds}, the preset code, its error in codes against the level
    here)."""
    rule = driftrule.load() if rule is None else rule
    there, now = readings(other, here)
    table = {ratio: model.calibrate(other, ratio) for ratio in (IDLE_RATIO, WAKE_RATIO)}
    sensor = Sensor()
    reference = sensor.settle(there)
    moved_lock(here, other, IDLE_RATIO, table[IDLE_RATIO], sensor)
    entry = table[WAKE_RATIO]
    code = rule_code(rule, entry, reference, sensor.settle(now))
    level = level_code(here, entry)
    scenario = f"idle at N = {IDLE_RATIO} while cooling from {other.temp:g} C, written in standby"
    results = {}
    for pair, state in found.items():
        if state is None:
            results[("latched", pair, IDLE_RATIO, WAKE_RATIO)] = latched_wake(here)
        elif stale(code):
            results[("stale", pair, IDLE_RATIO, WAKE_RATIO)] = float("nan")
        else:
            results[(scenario, pair, IDLE_RATIO, WAKE_RATIO)] = woken_at(here, entry, code, state, True)
    return results, code, None if level is None else code - level


@dataclass
class Chain:
    """What a chain of hops gave: the worst relock of each ordered pair at each end, {(temp, from, to): seconds};
    the worst wake of each case, {(scenario, supply, from, to): seconds}; the worst preset error, (codes, event,
    target, temp); the counts of its events and of the runs that it made; and its CPU seconds."""
    hops: dict = field(default_factory=dict)
    wakes: dict = field(default_factory=dict)
    error: tuple = None
    counts: dict = field(default_factory=dict)
    seconds: float = 0.0


def hop_chain(here, other, found=None, rule=None, hops=CHAIN_HOPS, seed=CHAIN_SEED):
    """A tile's chain of events with a table calibrated at the other temperature end, drawn from seed until hops hop
    requests: hops between random ordered ratio pairs; at this end, with found (the wake's release states), standby
    entries, each woken at a ratio written in standby or at the same ratio, at a random pair of supplies of the
    wake runs; and temperature moves between the two ends, along which the parameters move with between and the
    sensor reads the temperature with its dither at every step. Every preset is the logic's, the rule's corrected code from the
    entry's references at the held reading, for the same ratio as for a ratio written in standby, and every relock
    runs through model.relock or the wake, cached by end, target, preset code and start level or supplies. The
    tile runs at each end at the static level of its ratio there."""
    started = clock.process_time()
    rule = driftrule.load() if rule is None else rule
    there, _ = readings(other, here)
    random = np.random.default_rng(seed)
    ends = (here, other)
    table = {ratio: model.calibrate(other, ratio) for ratio in model.RATIOS}
    sensor = Sensor(random)
    reference = sensor.settle(there)
    at, running = 1, int(random.choice(model.RATIOS))
    chain = Chain(counts=dict(hops=0, wakes=0, moves=0, stale=0))
    levels, relocks, woken = {}, {}, {}

    def level(ratio):
        if (at, ratio) not in levels:
            levels[(at, ratio)] = level_code(ends[at], table[ratio])
            if levels[(at, ratio)] is None:
                raise ValueError(f"band {table[ratio].band} of N = {ratio} has no level at {ends[at].temp:g} C")
        return levels[(at, ratio)]

    def preset(target, code):
        error = code - level(target)
        if chain.error is None or abs(error) > abs(chain.error[0]):
            chain.error = (error, event, target, ends[at].temp)
        return not stale(code)

    def kept(results, key, seconds):
        results[key] = max(results.get(key, 0.0), seconds)

    event = 0
    while chain.counts["hops"] < hops:
        event += 1
        parameters = ends[at]
        odds = CHAIN_ODDS if at == 0 and found else CHAIN_ODDS_AWAY
        kind = str(random.choice(list(odds), p=list(odds.values())))
        if kind == "move":
            for index in range(1, MOVE_STEPS + 1):
                moving = between(parameters, ends[1 - at], index / MOVE_STEPS)
                for _ in range(READS_A_STEP):
                    sensor.read(moving.temperature_reading)
            at = 1 - at
            chain.counts["moves"] += 1
            continue
        start = parameters.dac_zero + level(running) * parameters.dac_lsb
        others = [ratio for ratio in model.RATIOS if ratio != running]
        if kind == "hop":
            chain.counts["hops"] += 1
            target = int(random.choice(others))
            code = rule_code(rule, table[target], reference, sensor.held)
            if not preset(target, code):
                chain.counts["stale"] += 1
                continue
            key = (at, running, target, code)
            if key not in relocks:
                relocks[key] = model.relock(parameters, table[target], code, start=start)[0]
            kept(chain.hops, (parameters.temp, running, target), relocks[key])
            running = target
            continue
        chain.counts["wakes"] += 1
        pairs = sorted(found)
        pair = pairs[int(random.integers(len(pairs)))]
        if random.random() < 0.5:
            scenario, target = "written in standby in the chain", int(random.choice(others))
        else:
            scenario, target = "same ratio in the chain", running
        code = rule_code(rule, table[target], reference, sensor.held)
        if not preset(target, code):
            chain.counts["stale"] += 1
            continue
        if found[pair] is None:
            seconds = latched_wake(parameters)
        else:
            written = target != running
            key = (pair, target, code, written)
            if key not in woken:
                woken[key] = woken_at(parameters, table[target], code, found[pair], written)
            seconds = woken[key]
        kept(chain.wakes, (scenario, pair, running, target), seconds)
        running = target
    chain.counts.update(events=event, relocks=len(relocks), woken=len(woken))
    chain.seconds = clock.process_time() - started
    return chain


def report_chain(chain, here, other):
    counts = chain.counts
    away = {key: value for key, value in chain.hops.items() if key[0] != here.temp}
    print(f"# chain of {counts['hops']} hop requests from the table of {other.temp:g} C, seed {CHAIN_SEED}: "
          f"{counts['events']} events, {counts['wakes']} wakes at {here.temp:g} C, {counts['moves']} temperature "
          f"moves, {counts['stale']} refused as stale; {counts['relocks']} relocks and {counts['woken']} wakes run, "
          f"the rest from the cache, in {chain.seconds:.1f} CPU seconds, "
          f"{chain.seconds / max(counts['relocks'] + counts['woken'], 1):.3f} a run")
    for name, part in ((f"at {here.temp:g} C", {k: v for k, v in chain.hops.items() if k[0] == here.temp}),
                       (f"at {other.temp:g} C, the other end's, not held here", away)):
        if part:
            (_, source, target), seconds = model.worst(part)
            print(f"# chain hops {name}: worst {seconds * 1e9:.1f} ns, N = {source} to N = {target}, over "
                  f"{len(part)} ordered pairs")
    if chain.error is not None:
        error, event, target, temp = chain.error
        print(f"# chain preset error: worst {error:+.2f} codes, N = {target} at {temp:g} C, event {event}")
        print(f"chain_preset_error_codes = {abs(error):.3f}")
    here_hops = {k: v for k, v in chain.hops.items() if k[0] == here.temp}
    if here_hops:
        print(f"chain_hop_relock_ns = {model.worst(here_hops)[1] * 1e9:.1f}")
    if chain.wakes:
        (scenario, pair, source, target), seconds = model.worst(chain.wakes)
        print(f"# chain wakes: worst {seconds * 1e9:.1f} ns, {scenario}, N = {source} to N = {target}, "
              f"{supplies_shown(pair)}")
        print(f"chain_wake_relock_ns = {seconds * 1e9:.1f}")
    elif not counts["wakes"]:
        print("# note: the chain has no standby entries without the release states of the wake's short runs")
    print(f"chain_stale = {counts['stale']}")


# the start-up times that the release must follow; the dump node's matters to the pump's first pulses after it
PRESET_TIMES = ("bias_ns", "preset_vctrl_ns", "preset_vc1_ns")
STARTUP_TIMES = ("rail_ns", "ring_ns")


def supplies_shown(pair):
    capture, woken = pair
    return f"captured at {capture:.3f} V and woken at {woken:.3f} V"


def tolerance(here, found, limit=WAKE_LIMIT):
    """{(pair, ratio): (under, over)}: at each pair of supplies whose ring did not latch and each ratio of here's own
    table, the largest preset error in codes below and above the entry's level at the wake supply that still
    relocks within limit of the wake request from every release state of the pair, found by halving up to
    TOLERANCE_CODES; 0 where the level itself misses it."""
    entries = {ratio: model.calibrate(here, ratio) for ratio in model.RATIOS}
    found_here, searched = {}, []
    for pair, state in found.items():
        if state is None:
            continue
        # pairs of the same supply move and release states tolerate alike
        alike = next((done for done in searched if same_wake(found[done], state)), None)
        if alike is not None:
            found_here.update({(pair, ratio): found_here[(alike, ratio)] for ratio in model.RATIOS})
            continue
        searched.append(pair)
        moved = model.supplied(here, state.share)
        for ratio, entry in entries.items():
            level = model.lock_level(moved, entry.band, ratio * here.fref)

            def inside(error):
                offset = level + error * here.dac_lsb - here.tap(entry.dac_code)
                return all(model.wake(moved, entry, entry.dac_code,
                                      replace(release, vctrl=release.vctrl + offset, vc1=release.vc1 + offset),
                                      horizon=HORIZON)[0] <= limit for release in state.states(True))

            sides = []
            for sign in (-1, 1):
                low, high = 0.0, TOLERANCE_CODES
                if not inside(0.0):
                    sides.append(0.0)
                    continue
                if inside(sign * high):
                    sides.append(high)
                    continue
                for _ in range(TOLERANCE_HALVINGS):
                    middle = (low + high) / 2
                    low, high = (middle, high) if inside(sign * middle) else (low, middle)
                sides.append(low)
            found_here[(pair, ratio)] = tuple(sides)
    return found_here


def report_tolerance(tolerances, errors):
    """The least tolerance over the pairs and ratios, its pair and ratio, and beside it the drift rule's written-ratio
    preset error at this point; errors is rule_errors' {ratio: (error, dithered)} or None away from a pair of ends."""
    if not tolerances:
        print("# note: every ring of the wake's start-up latched, so no wake tolerance is printed")
        return
    (pair, ratio), sides = min(tolerances.items(), key=lambda item: min(item[1]))
    by_ratio = " ".join(f"N = {r} -{u:.2f}/+{o:.2f}" for (p, r), (u, o) in sorted(tolerances.items()) if p == pair)
    print(f"# wake tolerance, {supplies_shown(pair)}: {by_ratio} codes")
    print(f"wake_tolerance_codes = {min(sides):.3f}")
    settled = {r: e for r, e in (errors or {}).items() if e is not None}
    if settled:
        worst = max(settled, key=lambda r: abs(settled[r][0]))
        error, dithered = settled[worst]
        print(f"# wake tolerance {min(sides):.2f} codes (N = {ratio}, {supplies_shown(pair)}) beside the drift rule's "
              f"written-ratio preset error {error:+.2f} codes at N = {worst}, {dithered:+.2f} with the reading's "
              f"dither")


def report_wake(runs, found, results):
    def shown(run, name):
        value = run.get(name)
        return "missed" if value is None else f"{value:.1f} ns"

    started = runs["startup"]
    if started["latched"]:
        print(f"# wake start-up: the ring latched or had not started {started['window_ns']:.0f} ns after the enables")
    else:
        print(f"# wake start-up at the point's supply, VCTRL held at {started['level']:.4f} V: rail "
              f"{started['rail_ns']:.1f} ns, ring first swing {started['ring_first_ns']:.1f} ns and settled "
              f"{started['ring_ns']:.1f} ns at {started['f_final_ghz']:.4f} GHz, {started['window_ns']:.0f} ns run")
    own = next(iter(runs["presets"]))
    for volts, run in runs["presets"].items():
        held = at_supply(runs["held"], volts)
        print(f"# wake at {volts:.3f} V: held nodes {held['vctrl']:.4f} / {held['vc1']:.4f} V after 100 us, bias "
              f"{shown(run, 'bias_ns')}, preset {shown(run, 'preset_vctrl_ns')} / {shown(run, 'preset_vc1_ns')}, dump "
              f"{shown(run, 'dump_ns')}; at the release {run['vctrl_error_release_lsb']:+.2f} / "
              f"{run['vc1_error_release_lsb']:+.2f} LSB from the tap {run['tap_final']:.4f} V, dump "
              f"{run['dump_offset_release_mv']:+.2f} mV; ring at the release level "
              f"{(at_supply(runs['ring'], volts) / at_supply(runs['ring'], own) - 1) * 100:+.3f}% from {own:.3f} V")
    for code, run in sorted(runs["far"].items()):
        print(f"# wake at {own:.3f} V from code {code} held: preset {shown(run, 'preset_vctrl_ns')} / "
              f"{shown(run, 'preset_vc1_ns')}, dump {shown(run, 'dump_ns')}; at the release "
              f"{run['vctrl_error_release_lsb']:+.2f} / {run['vc1_error_release_lsb']:+.2f} LSB from the tap, dump "
              f"{run['dump_offset_release_mv']:+.2f} mV")
    for pair, state in found.items():
        if state is not None:
            print(f"# wake {supplies_shown(pair)}: bands moved {state.share * 100:+.3f}%, ring at the release "
                  f"{(state.release.ring - 1) * 100:+.3f}%")
    print(f"wake_latched = {int(started['latched'])}")
    presets = [*runs["presets"].values(), *runs["far"].values()]
    times = [run.get(name) for run in presets for name in PRESET_TIMES]
    times += [started.get(name) for name in STARTUP_TIMES] if not started["latched"] else [None]
    if all(value is not None for value in times):
        print(f"wake_startup_ns = {max(times):.1f}")
    else:
        print("# a start-up of the wake runs missed its band by the end of its run, so no wake_startup_ns")
    dumps = [run.get("dump_ns") for run in presets]
    if all(value is not None for value in dumps):
        print(f"wake_dump_ns = {max(dumps):.1f}")
    else:
        print("# the dump node of a preset run never came within 5 mV of VCTRL, so no wake_dump_ns")
    print(f"wake_dump_offset_mv = {max(abs(run['dump_offset_release_mv']) for run in presets):.3f}")
    settled = {key: value for key, value in results.items() if key[0] != "stale"}
    for scenario in sorted({key[0] for key in settled}):
        (_, pair, source, target), seconds = model.worst({k: v for k, v in settled.items() if k[0] == scenario})
        ratios = f"N = {target}" if source is None else f"N = {source} to N = {target}"
        print(f"# wake {scenario}: worst {seconds * 1e9:.1f} ns, {ratios}, {supplies_shown(pair)}")
    stale = sorted({(key[2], key[3]) for key in results if key[0] == "stale"}, key=str)
    if stale:
        print(f"# stale after the drift rule (no wake): {stale}")
    print(f"wake_relock_ns = {model.worst(settled)[1] * 1e9:.1f}")


def step_response(parameters, ratio, band, code, preset, first_error, cycles=150):
    """Phase error of every reference cycle after a release from preset (VCTRL and vc1) whose first comparison
    sees first_error, as in the transistor loop run: [seconds, ...] from the first comparison on."""
    period = 1 / parameters.fref
    delay = first_error - (ratio / parameters.frequency(band, preset) - period)
    loop = model.Loop(replace(parameters, release_delay=delay), ratio, band, preset)
    errors = [loop.step(code).phase_error for _ in range(cycles + 1)]
    return errors[1:]


def overshoot(errors):
    """Largest excursion past zero after the first crossing, as a share of the first error."""
    first = errors[0]
    past = [-error / first for error in errors if error * first < 0]
    return max(past) if past else 0.0


def step_cases(parameters, band, code, dac_code, first_error, ratio=12):
    """The transistor run's phase step in the model, with the candidates for the overshoot gap moved one at a
    time: {name: (overshoot share, cycles to within 25 ps of the end)}."""
    level = model.lock_level(parameters, band, ratio * parameters.fref)
    preset = parameters.tap(dac_code)
    low, high = (parameters.tap(c) for c in model.KVCO_CODES)
    secant = (parameters.frequency(band, high) - parameters.frequency(band, low)) / (high - low)
    straight = [list(c) if c is not None else None for c in parameters.bands]
    straight[band] = [secant, ratio * parameters.fref - secant * level]
    cases = {
        "preset at the lock level": (parameters, level),
        "preset at the DAC code, as on transistors": (parameters, preset),
        "the DAC code, mid-window secant for the local gain": (replace(parameters, bands=straight), preset),
        "the DAC code, no PFD reset pulse": (replace(parameters, pfd_reset=0.0), preset),
        "the DAC code, regulator at 100 MHz (two poles)": (replace(parameters, hreg_poles_hz=[155.4e6] * 2),
                                                           preset),
        "lock level, regulator at 100 MHz (two poles)": (replace(parameters, hreg_poles_hz=[155.4e6] * 2), level),
    }
    found = {}
    for name, (case, start) in cases.items():
        errors = step_response(case, ratio, band, code, start, first_error)
        end = errors[-1]
        settled = next(i for i in range(len(errors)) if all(abs(e - end) <= 25e-12 for e in errors[i:]))
        found[name] = (overshoot(errors), settled, errors)
    return found


def noise_start(point, pool, beside):
    """The impulse and .noise runs at the point, in pool's process beside the block runs, while a thread of beside
    keeps one of the bench's slots for that process. The process starts before any thread of the bench, since a
    process forked beside running threads can inherit a lock that one of them holds."""
    started = pool.submit(measure_noise, point)

    def kept():
        with ngspice.SLOTS.kept():
            return started.result()

    return beside.submit(kept)


def measure_noise(point):
    """The impulse and .noise runs, in the pool's process: their results, that process's ngspice runs and its own
    Python CPU, for the parent to count."""
    from benches import noise as noise_bench
    mark, own = ngspice.LEDGER.mark(), ngspice.own_cpu()
    results = noise_bench.measure(point)
    return results, ngspice.LEDGER.since(mark), ngspice.own_cpu() - own


def noise_sources(here, started):
    """The noise part's sources from its impulse and .noise runs at the point."""
    from coctile import noise
    if not hasattr(here, "blocks"):
        raise ngspice.SimulationError("the noise runs need the block runs of the point, not a parameters file")
    results, runs, own = started.result()
    for name, seconds in runs:
        ngspice.LEDGER.add(name, seconds)
    here.blocks.cpu["noise"] = here.blocks.cpu.get("noise", 0.0) + results["cpu_s"]
    here.blocks.python += own
    return noise.sources(results)


def jitter(here, sources):
    entry = model.calibrate(here, 12)
    return model.jitter(here, 12, entry.band, entry.pump_code, sources)


def sweep(here, other, targets, sources=None):
    """For each bandwidth target: the spread of bandwidth and margin, and with sources the jitter at N = 12."""
    rows = []
    for target in targets:
        cases = with_bands(lambda: dynamics(here, other, target))
        row = dict(target=target, bw_min=min(c["bandwidth"] for c in cases),
                   bw_max=max(c["bandwidth"] for c in cases), pm_min=min(c["margin"] for c in cases))
        if sources is not None:
            entry = model.calibrate(here, 12, target)
            row["jitter"] = model.jitter(here, 12, entry.band, entry.pump_code, sources)
        rows.append(row)
    return rows


def choose(rows, spare=SPARE_DEG, share=SPARE_SHARE):
    """The highest target whose whole spread holds the margin with spare degrees, and the bandwidth inside 5 to
    12 MHz with a share of each end to spare."""
    fitting = [row for row in rows if row["pm_min"] >= MARGIN_DEG + spare
               and row["bw_min"] >= BANDWIDTH_HZ[0] * (1 + share) and row["bw_max"] <= BANDWIDTH_HZ[1] * (1 - share)]
    if not fitting:
        raise ValueError("no bandwidth target holds the margin and the bandwidth window over the spread")
    return max(fitting, key=lambda row: row["target"])


def plot_sweep(rows, chosen, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    targets = np.array([row["target"] for row in rows]) / 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    names = [name for name in rows[0]["jitter"] if name != "total"]
    for name in names:
        upper.plot(targets, [row["jitter"][name] for row in rows], marker=".", linewidth=0.8, label=name)
    upper.plot(targets, [row["jitter"]["total"] for row in rows], color="k", linewidth=1.6, label="total")
    upper.set_ylabel("rms jitter at 3.0 GHz (ps), estimate")
    upper.legend(fontsize="small", ncol=3)
    lower.plot(targets, [row["pm_min"] for row in rows], marker=".", label="lowest margin over the spread")
    lower.axhline(MARGIN_DEG, color="0.4", linestyle="--", linewidth=0.8)
    lower.set_ylabel("phase margin (deg)")
    lower.set_xlabel("bandwidth target of the calibration (MHz)")
    for axes in (upper, lower):
        axes.axvline(chosen["target"] / 1e6, color="0.5", linestyle=":", linewidth=1.0)
        axes.grid(True, alpha=0.3)
    upper.set_title(title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_phase_noise(here, entry, sources, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    grid = np.logspace(4, 8, 401)
    densities = model.output_noise(here, 12, entry.band, entry.pump_code, sources, grid)
    figure, axes = plt.subplots(figsize=(8, 5))
    for name, density in densities.items():
        axes.semilogx(grid, 10 * np.log10(np.maximum(density, 1e-300) / 2), linewidth=0.9, label=name)
    total = sum(densities.values())
    axes.semilogx(grid, 10 * np.log10(total / 2), color="k", linewidth=1.6, label="total")
    axes.set_xlabel("offset from 3.0 GHz (Hz)")
    axes.set_ylabel("closed-loop phase noise (dBc/Hz), estimate")
    axes.set_ylim(bottom=max(10 * np.log10(total.min() / 2) - 40, -200))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    axes.set_title(title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(here, other, cases, relocks, far, moved, noise, errors=None):
    worst_bw_low = min(cases, key=lambda case: case["bandwidth"])
    worst_bw_high = max(cases, key=lambda case: case["bandwidth"])
    worst_pm = min(cases, key=lambda case: case["margin"])
    for name, case in (("lowest bandwidth", worst_bw_low), ("highest bandwidth", worst_bw_high),
                       ("lowest margin", worst_pm)):
        print(f"# {name}: N = {case['ratio']}, band {case['band']}, pump code {case['code']} {case['source']}, "
              f"R x {case['rscale']}, C x {case['cscale']}, gain x {case['error']}, "
              f"{case['bandwidth'] / 1e6:.2f} MHz, {case['margin']:.1f} deg")
    print(f"bw_min_mhz = {worst_bw_low['bandwidth'] / 1e6:.3f}")
    print(f"bw_max_mhz = {worst_bw_high['bandwidth'] / 1e6:.3f}")
    print(f"pm_min_deg = {worst_pm['margin']:.2f}")
    # the rows' bandwidth is the open loop's crossover; the closed loop's -3 dB point and peaking stand beside it
    closed = {}
    for name, case in (("low", worst_bw_low), ("high", worst_bw_high), ("margin", worst_pm)):
        box = boxed(here, case["rscale"], case["cscale"])
        closed[name] = model.closed_loop(box, case["ratio"], case["band"], case["code"],
                                         icp=case["icp"] * case["error"])
    print(f"closed_bw_min_mhz = {closed['low'][0] / 1e6:.3f}")
    print(f"closed_bw_max_mhz = {closed['high'][0] / 1e6:.3f}")
    print(f"closed_peaking_db = {max(peaking for _, peaking in closed.values()):.2f}")
    settled = {key: value for key, value in relocks.items() if key[0] != "stale"}
    stale = sorted({(key[1], key[2]) for key in relocks if key[0] == "stale"})
    if moved is not None:
        if moved[1] is None:
            stale.append(moved[0][:2])
        else:
            settled[("temperature move",) + moved[0]] = moved[1]
    key, seconds = model.worst(settled)
    for scenario in sorted({key[0] for key in settled}):
        part = {k: v for k, v in settled.items() if k[0] == scenario}
        k, v = model.worst(part)
        print(f"# hop {scenario}: worst {v * 1e9:.1f} ns, from N = {k[1]} to N = {k[2]}")
    if errors:
        report_rule(errors, other)
    if stale:
        print(f"# stale after the drift rule (no hop): {stale}")
    print(f"hops_stale = {len(stale)}")
    (code, target), slowest = model.worst(far)
    print(f"# preset at the window's edge code whatever the level: worst {slowest * 1e9:.1f} ns, code {code} "
          f"to N = {target}")
    print(f"hop_edge_preset_ns = {slowest * 1e9:.1f}")
    print(f"hop_relock_ns = {seconds * 1e9:.1f}")
    if noise is not None:
        for name, value in noise.items():
            if name != "total":
                print(f"jitter_{name}_ps = {value:.3f}")
        print(f"jitter_rms_ps = {noise['total']:.3f}")


def shown_error(error):
    return "none, the band has no level here" if error is None else f"{error:+.2f} codes"


def report_rule(errors, other):
    """The drift rule's preset error of each entry of the other end's table here, and its worst."""
    missing = sorted(ratio for ratio, error in errors.items() if error is None)
    if missing:
        raise ValueError(f"the bands of the table of {other.temp:g} C have no level here at N = {missing}")
    shown = ", ".join(f"N = {ratio} {error[0]:+.2f}" for ratio, error in sorted(errors.items()))
    ratio, worst = max(((r, e[0]) for r, e in errors.items()), key=lambda item: abs(item[1]))
    dithered = max((e[1] for e in errors.values()), key=abs)
    print(f"# drift rule, table from {other.temp:g} C, corrected code less the level here: {shown} codes; worst "
          f"{worst:+.2f} at N = {ratio}, {dithered:+.2f} with either reading moved by its dither of "
          f"{READING_DITHER:g} code")
    print(f"rule_preset_error_codes = {abs(worst):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs at the corner, then the phase-domain model")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--write", type=Path, help="write the measured parameters here and stop")
    parser.add_argument("--all-bands", action="store_true", help="measure all eight band curves")
    parser.add_argument("--from", dest="saved", type=Path, help="parameters file in place of the block runs")
    parser.add_argument("--other", type=Path, help="the other temperature end's parameters file, with --from")
    parser.add_argument("--jitter", action="store_true", help="the noise runs and jitter at any point")
    parser.add_argument("--sweep", action="store_true", help="jitter and margin against the bandwidth target")
    parser.add_argument("--plots", type=Path, help="folder for the sweep's plots")
    parser.add_argument("--step", nargs=4, type=float, metavar=("BAND", "PUMP", "DAC", "FIRST_PS"),
                        help="with --from, the transistor run's phase step at N = 12 and the overshoot candidates")
    args = parser.parse_args(argv)
    started = (ngspice.LEDGER.mark(), ngspice.own_cpu())
    if args.step:
        if not args.saved:
            parser.error("--step needs --from")
        band, code, dac_code, first = args.step
        here = model.Parameters.from_json(args.saved)
        for name, (share, settled, errors) in step_cases(here, int(band), int(code), int(dac_code),
                                                         first * 1e-12).items():
            shown = " ".join(f"{error * 1e12:.0f}" for error in errors[:60:5])
            print(f"# {name}: overshoot {share * 100:.1f}%, within 25 ps of the end after {settled} cycles; "
                  f"every fifth cycle (ps) {shown}")
        return 0

    with ngspice.side_by_side(RUNS_AT_ONCE), ThreadPoolExecutor(max_workers=LANES) as beside:
        return run_bench(args, started, beside)


def run_bench(args, started, beside):
    """The bench from its parsed arguments, with beside, an executor, for the runs that go side by side."""
    pool, noise_runs, wake_started = None, None, None
    if args.saved:
        here = model.Parameters.from_json(args.saved)
        other = model.Parameters.from_json(args.other) if args.other else None
    else:
        point = find_corner(args.corner, args.temp)
        if not args.write and (args.jitter or args.sweep or (point.name, float(point.temp)) == JITTER_POINT):
            pool = ProcessPoolExecutor(max_workers=1)
            noise_runs = noise_start(point, pool, beside)
        folder = RUNS / label(point)
        folder.mkdir(parents=True, exist_ok=True)
        here = None
        try:
            here, other_runs = measure(point, beside, args.all_bands, other_end=not args.write)
            here.to_json(folder / "parameters.json")
            if args.write:
                args.write.parent.mkdir(parents=True, exist_ok=True)
                here.to_json(args.write)
                print_cpu([here.blocks], started)
                return 0
            if here.temp in TEMPERATURE_ENDS:
                wake_started = wake_start(point, here, beside, other_runs)
            other = other_runs.result() if other_runs is not None else None
        except NoPumpGain as broken:
            if pool is not None:
                pool.shutdown(cancel_futures=True)
            if wake_started is not None:
                # the wake's runs, once started, go to their end and are counted
                wake_started.cancel()
                wait([wake_started])
            if args.write:
                print(f"# {broken}; no parameters are written", file=sys.stderr)
                return 1
            report_no_gain(broken)
            print_cpu(([here.blocks] if here is not None else []) + [broken.blocks], started)
            return 0
        if other is not None:
            other.to_json(folder / "parameters_other.json")
    print(f"# model {here.corner} {here.temp:g} C" + (f", other end {other.temp:g} C" if other else ""), flush=True)

    cases = with_bands(lambda: dynamics(here, other))
    rule, errors = None, None
    if other is not None:
        rule = driftrule.load()
        errors = with_bands(lambda: rule_errors(here, other, rule))
    relocks, far = with_bands(lambda: hops(here, other, rule))
    moved, chain = None, None
    if other is not None:
        stale_free = {k: v for k, v in relocks.items() if k[0].startswith("table from")}
        if stale_free:
            (_, source, target, _), _ = model.worst(stale_free)
            seconds, error = with_bands(lambda: temperature_move(here, other, source, target, rule))
            print(f"# temperature move from {other.temp:g} C while locked at N = {source}, then the hop to N = "
                  f"{target}: preset error {shown_error(error)}" + (", stale" if seconds is None else ""))
            moved = ((source, target, 0.0), seconds)
    wake_figures = None
    if wake_started is not None:
        wake_figures = wake_point(wake_started, here, other, rule)
    else:
        # the wake row is held at the temperature ends, where the short runs go with the block runs
        print("# note: no wake runs away from a temperature end or from a parameters file, so no wake relock")
    if other is not None:
        found = wake_figures[1] if wake_figures is not None else None
        chain = with_bands(lambda: hop_chain(here, other, found, rule))
        for (temp, source, target), seconds in chain.hops.items():
            if temp == here.temp:
                relocks[(f"chain at {temp:g} C", source, target, 0.0)] = seconds
        if wake_figures is not None:
            wake_figures[2].update(chain.wakes)
        if wake_figures is not None and (here.temp, other.temp) == TEMPERATURE_ENDS:
            results, code, error = with_bands(lambda: cold_wake(here, other, found, rule))
            wake_figures[2].update(results)
            settled = {key: value for key, value in results.items() if key[0] != "stale"}
            shown = f"worst {model.worst(settled)[1] * 1e9:.1f} ns" if settled else "stale, no wake"
            print(f"# cold wake: idle at N = {IDLE_RATIO} while cooling from {other.temp:g} C, N = {WAKE_RATIO} "
                  f"written in standby, preset at code {code}, error {shown_error(error)}, {shown}")
    if not args.saved:
        # again, now with every band that the model asked for on the way
        here.to_json(folder / "parameters.json")
        if other is not None:
            other.to_json(folder / "parameters_other.json")
    noise, sources = None, None
    at_jitter_point = (here.corner, here.temp) == JITTER_POINT and not args.saved
    if args.saved and not (args.jitter or args.sweep):
        print("# note: a parameters file has no noise runs, so no jitter is printed")
    if args.jitter or args.sweep or at_jitter_point:
        sources = noise_sources(here, noise_runs)
        pool.shutdown()
        noise = jitter(here, sources)
    report(here, other, cases, relocks, far, moved, noise, errors)
    if chain is not None:
        report_chain(chain, here, other)
    if wake_figures is not None:
        report_wake(*wake_figures)
        report_tolerance(with_bands(lambda: tolerance(here, wake_figures[1])), errors)
    if args.sweep:
        rows = sweep(here, other, SWEEP_HZ, sources)
        chosen = choose(rows)
        for row in rows:
            print(f"# target {row['target'] / 1e6:.1f} MHz: bandwidth {row['bw_min'] / 1e6:.2f} to "
                  f"{row['bw_max'] / 1e6:.2f} MHz, margin {row['pm_min']:.1f} deg, jitter "
                  f"{row['jitter']['total']:.3f} ps")
        print(f"target_choice_mhz = {chosen['target'] / 1e6:.1f}")
        if args.plots:
            title = f"{here.corner}, {here.temp:g} C, N = 12, model estimate from simulated sensitivities and noise"
            plot_sweep(rows, chosen, args.plots / "jitter_bandwidth.png", title)
            entry = model.calibrate(here, 12)
            plot_phase_noise(here, entry, sources, args.plots / f"phase_noise_{here.corner}.png",
                             f"{title}, target {model.TARGET_BANDWIDTH_HZ / 1e6:g} MHz")
    print_cpu([parameters.blocks for parameters in (here, other) if hasattr(parameters, "blocks")], started)
    return 0


def print_cpu(measured, started):
    mark, own = started
    own = ngspice.own_cpu() - own
    for blocks in measured:
        temp = blocks.point.temp
        for name, seconds in blocks.cpu.items():
            print(f"# cpu {temp:g} C {name}: {seconds:.1f} s")
        print(f"# runs {temp:g} C: ring {len(blocks.runs['ring'])} band levels, pump {len(blocks.runs['pump'])} levels")
        own += blocks.python
    print(f"cpu_simulation_s = {ngspice.spent(mark):.1f}")
    print(f"cpu_model_s = {own:.1f}")


if __name__ == "__main__":
    sys.exit(main())
