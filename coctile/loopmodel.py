import json
import math
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.linalg import expm

# chosen by margin from the jitter-against-bandwidth sweep at ss 125 C (make model-sweep)
TARGET_BANDWIDTH_HZ = 8.5e6
REFERENCE_HZ = 250e6
RATIOS = tuple(range(6, 13))
BANDS = 8
WINDOW = (0.32, 0.46)
AIM = (0.35, 0.43)
MIDDLE = 0.39
PUMP_CODES = (1, 31)
DAC_CODES = (0, 63)
KVCO_CODES = (13, 51)
MID_CODE = 32
AIM_CODES = (14, 49)
COUNT_CYCLES = 256
# the loop-gain reading holds vc1 at code 4 and runs pump code 12
GAIN_C1_CODE = 4
GAIN_PUMP_CODE = 12
DRIFT_CODES = (6, 58)
PRESET_CYCLES = 15
# reference cycles from the end of a hop request's register write to the first preset cycle, the worst that the
# logic bench reads: a hop whose target still owes its walk after a move of the reading waits while the unit
# computes that entry first (5 cycles at worst otherwise, in every cycle of a slot)
REQUEST_CYCLES = 21
# a wake holds the start-up and the preset together for this many reference cycles before the release; its first
# cycle follows the end of the wake request's register write by WAKE_REQUEST_CYCLES, the worst that the logic bench
# reads, since standby entry runs every owed walk before the gated clock stops
WAKE_CYCLES = 16
WAKE_REQUEST_CYCLES = 3
RELOCK_TOLERANCE = 1e-3
# a hop run stops once this many cycles in a row lie within a quarter of the tolerance
SETTLED_CYCLES = 40
BOLTZMANN = 1.380649e-23

# nominal filter values of the lf block, before the corner's rscale and cscale
R1_NOMINAL = 2.5e3
C1_NOMINAL = 44e-12
C2_NOMINAL = 1.1e-12


class MissingBand(ValueError):
    """The calibration needs the curve of a band that the parameters do not hold."""

    def __init__(self, band, parameters):
        super().__init__(f"band {band} has no curve at {parameters.corner} {parameters.temp:g} C")
        self.band = band
        self.parameters = parameters


@dataclass
class Parameters:
    corner: str
    temp: float
    fref: float
    bands: list
    icp_unit: float
    icp_mismatch: float
    r1: float
    c1: float
    c2: float
    hreg_poles_hz: list
    dac_zero: float
    dac_lsb: float
    comparator_offset: float
    release_delay: float
    pfd_reset: float
    # rows of (vctrl, up A per code, down A per code); empty means icp_unit and icp_mismatch at every level
    pump_curve: list = field(default_factory=list)
    # the temperature sensor's reading as a continuous DAC code, or None where it was not measured
    temperature_reading: float = None

    def __post_init__(self):
        self.validate()

    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner must be a name, not {self.corner!r}")
        _number("temp", self.temp, low=-273.15)
        for name in ("fref", "icp_unit", "r1", "c1", "c2", "dac_lsb"):
            _number(name, getattr(self, name), positive=True)
        for name in ("icp_mismatch", "dac_zero", "comparator_offset", "release_delay"):
            _number(name, getattr(self, name))
        _number("pfd_reset", self.pfd_reset, low=0.0)
        if abs(self.icp_mismatch) >= 1:
            raise ValueError(f"icp_mismatch {self.icp_mismatch} is not a share of the current")
        if not isinstance(self.bands, list) or len(self.bands) != BANDS:
            raise ValueError(f"bands must list {BANDS} entries, one a band code, not {self.bands!r}")
        for code, coefficients in enumerate(self.bands):
            if coefficients is None:
                continue
            if not isinstance(coefficients, list) or not coefficients:
                raise ValueError(f"band {code} must be a list of coefficients or null")
            for value in coefficients:
                _number(f"band {code} coefficient", value)
        if not any(entry is not None for entry in self.bands):
            raise ValueError("no band has a curve")
        if not isinstance(self.hreg_poles_hz, list):
            raise ValueError("hreg_poles_hz must be a list")
        for pole in self.hreg_poles_hz:
            _number("regulator pole", pole, positive=True)
        if not isinstance(self.pump_curve, list):
            raise ValueError("pump_curve must be a list of [vctrl, up, down] rows")
        for row in self.pump_curve:
            if not isinstance(row, list) or len(row) != 3:
                raise ValueError(f"pump_curve row {row!r} is not [vctrl, up, down]")
            for value in row:
                _number("pump_curve value", value)
            if row[1] <= 0 or row[2] <= 0:
                raise ValueError(f"pump_curve row {row!r} has a current that is not positive")
        levels = [row[0] for row in self.pump_curve]
        if levels != sorted(set(levels)):
            raise ValueError("pump_curve levels must rise")
        if self.temperature_reading is not None:
            _number("temperature_reading", self.temperature_reading, low=DAC_CODES[0])
            if self.temperature_reading > DAC_CODES[1]:
                raise ValueError(f"temperature_reading {self.temperature_reading} lies above code {DAC_CODES[1]}")

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        if not isinstance(data, dict):
            raise ValueError(f"{path} does not hold an object of parameters")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.name not in ("pump_curve", "temperature_reading")}
        missing, unknown = required - set(data), set(data) - names
        if missing or unknown:
            raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**data)

    def frequency(self, band, vctrl):
        value = 0.0
        for coefficient in self._curve(band):
            value = value * vctrl + coefficient
        return value

    def kvco(self, band, vctrl):
        coefficients = self._curve(band)
        value, power = 0.0, len(coefficients) - 1
        for coefficient in coefficients[:-1]:
            value = value * vctrl + power * coefficient
            power -= 1
        return value

    def _curve(self, band):
        entry = self.bands[band] if isinstance(band, int) and 0 <= band < BANDS else None
        if entry is None:
            return tuple(self._band(band))
        return tuple(entry)

    def tap(self, code):
        if isinstance(code, bool) or int(code) != code or not DAC_CODES[0] <= code <= DAC_CODES[1]:
            raise ValueError(f"DAC code {code} is not a whole number from 0 to 63")
        return self.dac_zero + code * self.dac_lsb

    def code(self, level):
        """Nearest DAC code to a level, held to the string."""
        return int(min(max(math.floor((level - self.dac_zero) / self.dac_lsb + 0.5), DAC_CODES[0]), DAC_CODES[1]))

    def pump(self, code, vctrl):
        """(up, down) pump currents in A at a code and VCTRL level."""
        if not self.pump_curve:
            unit = code * self.icp_unit
            return unit * (1 + self.icp_mismatch / 2), unit * (1 - self.icp_mismatch / 2)
        table = np.array(self.pump_curve)
        return (code * float(np.interp(vctrl, table[:, 0], table[:, 1])),
                code * float(np.interp(vctrl, table[:, 0], table[:, 2])))

    def _band(self, band):
        if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
            raise ValueError(f"band {band} is not a code from 0 to {BANDS - 1}")
        if self.bands[band] is None:
            raise MissingBand(band, self)
        return np.array(self.bands[band], dtype=float)


def _number(name, value, positive=False, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or (positive and value <= 0) or (low is not None and value < low):
        raise ValueError(f"{name} = {value} is out of range")


def lock_level(parameters, band, frequency, window=WINDOW):
    """VCTRL at which the band runs at frequency, inside the window; ValueError if it does not get there."""
    coefficients = parameters._band(band).copy()
    coefficients[-1] -= frequency
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-9 and window[0] <= r.real <= window[1]]
    if not roots:
        raise ValueError(f"band {band} does not reach {frequency / 1e9:.3f} GHz inside {window[0]} to {window[1]} V")
    return min(roots, key=lambda r: abs(r - MIDDLE))


def started_at(parameters, band, vctrl, frequency):
    """The parameters with the band's curve moved by a constant so that it runs at frequency at vctrl: a ring whose
    own frequency at a start lies off its band line, by the same amount at every level."""
    _number("start frequency", frequency, positive=True)
    _number("start level", vctrl)
    coefficients = parameters._band(band).copy()
    coefficients[-1] += frequency - parameters.frequency(band, vctrl)
    bands = list(parameters.bands)
    bands[band] = [float(value) for value in coefficients]
    return replace(parameters, bands=bands)


# pump-code rule of the loop-gain calibration

def pump_code(kvco_hz_per_v, icp_r1_per_code_v, ratio, target_hz=TARGET_BANDWIDTH_HZ):
    """Code that puts the crossover of Icp R1 Kvco / (N w) at the target, rounded half up, held to 1..31."""
    for name, value in (("kvco", kvco_hz_per_v), ("icp_r1_per_code", icp_r1_per_code_v), ("ratio", ratio),
                        ("target", target_hz)):
        _number(name, value, positive=True)
    exact = 2 * math.pi * target_hz * ratio / (kvco_hz_per_v * icp_r1_per_code_v)
    return int(min(max(math.floor(exact + 0.5), PUMP_CODES[0]), PUMP_CODES[1]))


@dataclass(frozen=True)
class Entry:
    ratio: int
    band: int
    dac_code: int
    pump_code: int
    kvco: float
    icp_r1_per_code: float


def sar(parameters, level):
    """Sum of the SAR's two conversions, comparator inputs swapped between them, in half LSBs: each keeps the
    highest code whose tap lies below VCTRL plus the comparator's offset."""
    total = 0
    for offset in (parameters.comparator_offset, -parameters.comparator_offset):
        code = math.floor((level + offset - parameters.dac_zero) / parameters.dac_lsb)
        if parameters.tap(min(max(code, 0), 63)) >= level + offset:
            code -= 1
        total += min(max(code, 0), 63)
    return total


def captured(parameters, level):
    """The DAC code that the SAR stores for a locked VCTRL."""
    return (sar(parameters, level) + 1) >> 1


def count(parameters, band, level, ratio):
    """Divided-clock edges over the count window with VCTRL at level."""
    if parameters.bands[band] is None:
        raise MissingBand(band, parameters)
    return math.floor(parameters.frequency(band, level) * COUNT_CYCLES / (ratio * parameters.fref))


def loop_gain_reading(parameters):
    """SAR rise in half LSBs with vc1 held at code 4, pump code 12 and UP on."""
    held = parameters.tap(GAIN_C1_CODE)
    level = held
    for _ in range(4):
        up, _ = parameters.pump(GAIN_PUMP_CODE, level)
        level = held + up * parameters.r1
    return sar(parameters, level) - 2 * GAIN_C1_CODE


def calibrate(parameters, ratio, target_hz=TARGET_BANDWIDTH_HZ):
    """The table entry that the calibration writes, step by step as the logic makes it: the loop-gain reading,
    a binary band search by counts at code 32, counts of the found band and its slower neighbour at codes 13 and
    51, the interpolated code nearest code 32 inside codes 14 to 49, the pump code by the rule, and the DAC code
    that the SAR captures once the loop has locked. MissingBand names a band whose curve is needed."""
    gain = loop_gain_reading(parameters)
    if gain <= 0:
        raise ValueError("the SAR reads no Icp R1")
    middle = parameters.tap(MID_CODE)
    kept, step, trial = 0, 4, 4
    while True:
        decided = trial if count(parameters, trial, middle, ratio) >= COUNT_CYCLES else kept
        kept = decided
        if step == 1:
            break
        step >>= 1
        trial = decided | step
    low_tap, high_tap = (parameters.tap(code) for code in KVCO_CODES)
    span = KVCO_CODES[1] - KVCO_CODES[0]
    found = []
    for band in (kept, kept + 1) if kept < BANDS - 1 else (kept,):
        low, high = count(parameters, band, low_tap, ratio), count(parameters, band, high_tap, ratio)
        if not (high > low and low <= COUNT_CYCLES <= high):
            continue
        code = KVCO_CODES[0] + ((COUNT_CYCLES - low) * span + (high - low) // 2) // (high - low)
        if AIM_CODES[0] <= code <= AIM_CODES[1]:
            found.append((abs(code - MID_CODE), band, code, high - low))
    if not found:
        raise ValueError(f"no band brings {ratio * parameters.fref / 1e9:.3f} GHz into the aim window at "
                         f"{parameters.corner} {parameters.temp:g} C")
    # the first candidate wins a tie, as in the logic
    _, band, code, counts = min(found, key=lambda item: item[0])
    kvco = counts * ratio * parameters.fref / COUNT_CYCLES / (high_tap - low_tap)
    per_code = gain * parameters.dac_lsb / 2 / GAIN_PUMP_CODE
    rule = pump_code(kvco, per_code, ratio, target_hz)
    stored = captured(parameters, lock_level(parameters, band, ratio * parameters.fref))
    return Entry(ratio, band, stored, rule, kvco, per_code)


# open loop

def loop_values(parameters, ratio, band, pump_code, vctrl=None):
    """(Icp, Kvco) at the lock level of the ratio in the band, or at vctrl. Icp is the weaker side's current: in lock
    the PFD's reset pulse holds both sides on together and the weaker side's pulse lengthens until its charge
    balances the stronger's, so a small phase error moves that pulse alone."""
    level = lock_level(parameters, band, ratio * parameters.fref) if vctrl is None else vctrl
    up, down = parameters.pump(pump_code, level)
    return min(up, down), parameters.kvco(band, level)


def open_loop(parameters, ratio, band, pump_code, f, icp=None, kvco=None, r1=None, c1=None, c2=None, delay=None):
    """G(j 2 pi f) = (Icp / 2 pi) Z Hreg (2 pi Kvco / s) (1 / N) exp(-s Tref / 2); any value may be overridden."""
    measured_icp, measured_kvco = loop_values(parameters, ratio, band, pump_code)
    icp = measured_icp if icp is None else icp
    kvco = measured_kvco if kvco is None else kvco
    r1, c1, c2 = (parameters.r1 if r1 is None else r1, parameters.c1 if c1 is None else c1,
                  parameters.c2 if c2 is None else c2)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (icp / (2 * np.pi) * impedance(s, r1, c1, c2) * regulator(s, parameters.hreg_poles_hz)
            * 2 * np.pi * kvco / s / ratio * np.exp(-s * _delay(parameters, delay)))


def _delay(parameters, delay):
    return 1 / parameters.fref / 2 if delay is None else delay


def impedance(s, r1, c1, c2):
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def regulator(s, poles):
    response = np.ones_like(s)
    for pole in poles:
        response = response / (1 + s / (2 * np.pi * pole))
    return response


def closed_loop_poles(icp, kvco, ratio, r1, c1, c2, regulator_poles_hz, delay):
    """Poles of G / (1 + G) in rad/s, slowest first: the roots of the denominator of G plus its numerator, with the
    delay in its first-order Pade form (1 - s d / 2) / (1 + s d / 2)."""
    values = [icp, kvco, ratio, r1, c1, c2, delay, *regulator_poles_hz]
    if not all(math.isfinite(value) for value in values) or min(icp, kvco, ratio, r1, c1) <= 0 or min(c2, delay) < 0:
        raise ValueError("the loop's values must be finite, positive and C2 and the delay not negative")
    total = c1 + c2
    numerator = icp * kvco / ratio * np.polymul([r1 * c1, 1.0], [-delay / 2, 1.0])
    denominator = np.polymul([r1 * c1 * c2, total, 0.0, 0.0], [delay / 2, 1.0])
    for pole in regulator_poles_hz:
        denominator = np.polymul(denominator, [1 / (2 * math.pi * pole), 1.0])
    roots = np.roots(np.polyadd(denominator, numerator))
    return roots[np.argsort(np.abs(roots))]


def slow_time_constant(parameters, ratio, band, pump_code, vctrl=None):
    """The time constant of the closed loop's slowest pole, the tail that the filter's zero leaves; a loop whose
    slowest poles are a complex pair has no such tail."""
    icp, kvco = loop_values(parameters, ratio, band, pump_code, vctrl)
    poles = closed_loop_poles(icp, kvco, ratio, parameters.r1, parameters.c1, parameters.c2,
                              parameters.hreg_poles_hz, _delay(parameters, None))
    if np.any(poles.real >= 0):
        raise ValueError(f"the closed loop is unstable: {poles}")
    if abs(poles[0].imag) > 1e-9 * abs(poles[0]):
        raise ValueError(f"the closed loop's slowest poles are a complex pair, {poles[0]:.4g} rad/s")
    return float(1 / abs(poles[0].real))


def crossover(parameters, ratio, band, pump_code, **values):
    """(bandwidth Hz, phase margin deg) at the first unity crossing of |G|."""
    grid = np.logspace(3, 10, 1401)
    magnitude = np.abs(open_loop(parameters, ratio, band, pump_code, grid, **values))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise ValueError("the open loop does not cross unity between 1 kHz and 10 GHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(open_loop(parameters, ratio, band, pump_code, middle, **values)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    shape = {key: value for key, value in values.items() if key in ("r1", "c1", "c2", "delay")}
    return crossing, 180 + _phase(parameters, crossing, **shape)


def closed_loop(parameters, ratio, band, pump_code, **values):
    """(-3 dB bandwidth Hz, peaking dB) of the closed loop G / (1 + G) from the reference to the output, over N."""
    grid = np.logspace(3, 10, 2801)
    return transfer_figures(grid, open_loop(parameters, ratio, band, pump_code, grid, **values))


def transfer_figures(f, g):
    """(-3 dB frequency, peaking dB) of G / (1 + G) sampled at rising f: the first frequency where the magnitude
    falls below 1 / sqrt(2) of its low-frequency value, interpolated in log f, and the peak over that value."""
    f, g = np.asarray(f, dtype=float), np.asarray(g, dtype=complex)
    if f.ndim != 1 or f.shape != g.shape or f.size < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("the closed loop needs rising positive frequencies and one response a frequency")
    if not np.all(np.isfinite(g)):
        raise ValueError("the open loop holds a value that is not finite")
    magnitude = np.abs(g / (1 + g))
    start = magnitude[0]
    if not 0.99 < start < 1.01:
        raise ValueError(f"the closed loop is {start:.3f}, not 1, at {f[0]:.3g} Hz")
    below = np.nonzero(magnitude < start / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop does not fall 3 dB inside the grid")
    index = below[0]
    level = start / math.sqrt(2)
    share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    corner = math.exp(math.log(f[index - 1]) + share * (math.log(f[index]) - math.log(f[index - 1])))
    return corner, 20 * math.log10(float(np.max(magnitude[:index + 1])) / start)


def _phase(parameters, f, r1=None, c1=None, c2=None, delay=None):
    """Open-loop phase in degrees, summed term by term so that it never wraps."""
    r1 = parameters.r1 if r1 is None else r1
    c1 = parameters.c1 if c1 is None else c1
    c2 = parameters.c2 if c2 is None else c2
    w = 2 * math.pi * f
    radians = -math.pi + math.atan(w * r1 * c1) - math.atan(w * r1 * c1 * c2 / (c1 + c2))
    radians -= sum(math.atan(f / pole) for pole in parameters.hreg_poles_hz)
    radians -= w * _delay(parameters, delay)
    return math.degrees(radians)


# cycle-by-cycle loop

@dataclass(frozen=True)
class Cycle:
    vctrl: float
    frequency: float
    phase_error: float
    fb_edges: float
    vc1: float = 0.0
    vreg: float = 0.0
    time: float = 0.0


class Loop:
    """The loop one reference cycle at a time, from one rising reference edge to the next.

    The filter and the regulator's poles are integrated exactly between PFD events, the ring's phase with its
    band curve linearised at the start of each piece of at most a quarter period. Cycle.frequency is the mean
    output frequency over the cycle, Cycle.phase_error the PFD's net UP minus DN time in the half periods either
    side of the cycle's opening reference edge (t_fb - t_ref for an ordinary pair), and fb_edges the ring's
    cycles over the cycle divided by N, which is what a running divider counts. parameters, ratio and band may
    be assigned between steps (a temperature move, a hop)."""

    def __init__(self, parameters, ratio, band, vctrl, vc1=None):
        self.parameters = parameters
        self.ratio = ratio
        self.band = band
        regulator_states = len(parameters.hreg_poles_hz)
        self.state = np.array([vctrl, vctrl if vc1 is None else vc1] + [vctrl] * regulator_states + [0.0])
        self.time = 0.0
        self.released = False
        self.up = self.down = False
        self.reset_end = None
        self.divider_start = None
        self.divider_origin = None
        self.edges = 0
        self.carry = 0.0
        self._cache = {}

    @property
    def vctrl(self):
        return float(self.state[0])

    @property
    def vc1(self):
        return float(self.state[1])

    @property
    def vreg(self):
        return float(self.state[-2])

    def preset(self, vctrl, vc1=None):
        """VCTRL and vc1 as the DAC's preset buffer leaves them; the regulator follows through its poles."""
        self.state[0] = vctrl
        self.state[1] = vctrl if vc1 is None else vc1

    def compare(self, code, swapped=False):
        """The comparator's decision, VCTRL above the tap of code, with its offset (sign changes when swapped)."""
        offset = -self.parameters.comparator_offset if swapped else self.parameters.comparator_offset
        return self.vctrl + offset > self.parameters.tap(code)

    def hold_up(self, pump_code, vc1):
        """One cycle of the loop-gain calibration: vc1 held by the preset buffer, divider in reset, UP on."""
        self._enter_reset()
        period = 1 / self.parameters.fref
        self.state[1] = vc1
        up, _ = self.parameters.pump(pump_code, self.vctrl)
        start = self.state[-1]
        self.state = self._advance(self.state, period, up, hold_vc1=True)
        self.time += period
        return Cycle(self.vctrl, (self.state[-1] - start) / period, 0.0, (self.state[-1] - start) / self.ratio,
                     self.vc1, self.vreg, self.time)

    def step(self, pump_code, released=True):
        period = 1 / self.parameters.fref
        start, end = self.time, self.time + period
        middle = start + period / 2
        phase_start = self.state[-1]
        if not released:
            self._enter_reset()
        elif not self.released:
            # release on this edge: the PFD does not see it, the divider counts from release_delay after it
            self.released = True
            self.edges = 0
            delay = self.parameters.release_delay
            if delay > 0:
                self.divider_start = start + delay
            else:
                self.divider_origin = self.state[-1] + delay * self._slope(self.state)
        else:
            self._reference_edge(start)
        window = [self.carry, 0.0]
        while self.time < end - 1e-18:
            if self.divider_start is not None and self.time >= self.divider_start - 1e-18:
                self.divider_origin = self.state[-1]
                self.divider_start = None
            stop = min(end, self.time + period / 4)
            if self.reset_end is not None:
                stop = min(stop, self.reset_end)
            if self.divider_start is not None and self.divider_start > self.time:
                stop = min(stop, self.divider_start)
            if self.time < middle < stop:
                stop = middle
            up, down = self.parameters.pump(pump_code, self.vctrl) if self.released else (0.0, 0.0)
            current = up * self.up - down * self.down
            following = self._advance(self.state, stop - self.time, current)
            crossing = self._fb_crossing(following, stop, current)
            if crossing is not None:
                stop = crossing
                following = self._advance(self.state, stop - self.time, current)
            net = (stop - self.time) * (float(self.up and not self.down) - float(self.down and not self.up))
            window[0 if stop <= middle + 1e-18 else 1] += net
            self.state, self.time = following, stop
            if crossing is not None:
                self._feedback_edge(self.time)
            if self.reset_end is not None and self.time >= self.reset_end - 1e-18:
                self.up = self.down = False
                self.reset_end = None
        self.time = end
        self.carry = window[1]
        turns = self.state[-1] - phase_start
        return Cycle(self.vctrl, turns / period, window[0], turns / self.ratio, self.vc1, self.vreg, self.time)

    def _enter_reset(self):
        self.released = False
        self.up = self.down = False
        self.reset_end = None
        self.divider_start = None
        self.divider_origin = None
        self.carry = 0.0

    def _reference_edge(self, time):
        if self.reset_end is None and not self.up:
            self.up = True
            self._both(time)

    def _feedback_edge(self, time):
        self.edges += 1
        if self.reset_end is None and not self.down:
            self.down = True
            self._both(time)

    def _both(self, time):
        if self.up and self.down:
            self.reset_end = time + self.parameters.pfd_reset

    def _fb_crossing(self, following, stop, current):
        """Time of the next divider edge inside the piece, or None."""
        if self.divider_origin is None:
            return None
        threshold = self.divider_origin + self.ratio * (self.edges + 1)
        if following[-1] < threshold:
            return None
        # newton on the phase, whose slope is the frequency, kept inside the piece
        low, high = 0.0, stop - self.time
        guess = high * (threshold - self.state[-1]) / (following[-1] - self.state[-1])
        for _ in range(40):
            value = self._advance(self.state, guess, current)
            error = value[-1] - threshold
            if error < 0:
                low = guess
            else:
                high = guess
            if abs(error) < 1e-9 or high - low < 1e-17:
                break
            slope = self._slope(value)
            guess = guess - error / slope if slope > 0 else (low + high) / 2
            if not low < guess < high:
                guess = (low + high) / 2
        return self.time + guess

    def _slope(self, state):
        level = float(state[-2])
        return self.parameters.frequency(self.band, level)

    def _propagator(self, hold_vc1):
        key = (id(self.parameters), tuple(self.parameters.hreg_poles_hz), hold_vc1)
        if self._cache.get(key) is None:
            self._cache = {key: Propagator(self.parameters, hold_vc1)}
        return self._cache[key]

    def _advance(self, state, duration, current, hold_vc1=False):
        if duration <= 0:
            return state.copy()
        level = float(state[-2])
        slope = self.parameters.kvco(self.band, level)
        offset = self.parameters.frequency(self.band, level) - slope * level
        return self._propagator(hold_vc1).advance(state, duration, current, offset, slope)


class Propagator:
    """Exact solution of the filter and regulator states and the ring's phase over a piece with constant
    pump current and a ring linearised as offset + slope * vreg, through the eigenvalues of the linear part."""

    def __init__(self, parameters, hold_vc1=False):
        p = parameters
        poles = sorted(2 * math.pi * pole for pole in p.hreg_poles_hz)
        # coincident poles would make the system defective; a part in 1e5 apart changes nothing measurable
        for index in range(1, len(poles)):
            if poles[index] <= poles[index - 1] * (1 + 1e-5):
                poles[index] = poles[index - 1] * (1 + 1e-5)
        size = 2 + len(poles)
        matrix = np.zeros((size, size))
        matrix[0, 0], matrix[0, 1] = -1 / (p.r1 * p.c2), 1 / (p.r1 * p.c2)
        if not hold_vc1:
            matrix[1, 0], matrix[1, 1] = 1 / (p.r1 * p.c1), -1 / (p.r1 * p.c1)
        source = 0
        for index, pole in enumerate(poles):
            matrix[2 + index, 2 + index] = -pole
            matrix[2 + index, source] = pole
            source = 2 + index
        self.source = source
        values, vectors = np.linalg.eig(matrix)
        vectors = vectors.real
        inverse = np.linalg.inv(vectors)
        self.values = [float(v) for v in values.real]
        self.vectors = vectors.tolist()
        self.inverse = inverse.tolist()
        self.drive = (inverse[:, 0] / p.c2).tolist()
        self.output = vectors[source].tolist()

    def advance(self, state, duration, current, offset, slope):
        size = len(self.values)
        modal = [sum(self.inverse[i][j] * state[j] for j in range(size)) for i in range(size)]
        moved, integral = [0.0] * size, 0.0
        for i, value in enumerate(self.values):
            x = value * duration
            if abs(x) < 1e-4:
                first = (1 + x / 2 + x * x / 6) * duration
                second = (0.5 + x / 6 + x * x / 24) * duration * duration
            else:
                grown = math.expm1(x)
                first = grown / x * duration
                second = (grown - x) / (x * x) * duration * duration
            drive = self.drive[i] * current
            moved[i] = (grown + 1 if abs(x) >= 1e-4 else math.exp(x)) * modal[i] + first * drive
            integral += self.output[i] * (first * modal[i] + second * drive)
        following = [sum(self.vectors[i][j] * moved[j] for j in range(size)) for i in range(size)]
        following.append(state[-1] + offset * duration + slope * integral)
        return np.array(following)


# relock after a hop

def relock(parameters, entry, preset_code, pump_code=None, horizon=1.5e-6, phase=0.0, start=None, latency=None):
    """Time from the hop request to within 0.1% of the target for good, in s: latency reference cycles at the old
    ratio from the request to the preset (REQUEST_CYCLES, read at the call, unless given), 60 ns of preset at
    preset_code with the PFD and divider in reset, then release. phase adds to the release delay (the divider's
    restart), start is VCTRL before the request (the old ratio's level), from which the regulator follows the
    preset. Returns (seconds, cycles from the preset on), with the horizon when the loop has not settled by then."""
    code = entry.pump_code if pump_code is None else pump_code
    if phase:
        parameters = _with(parameters, release_delay=parameters.release_delay + phase)
    level = parameters.tap(preset_code)
    loop = Loop(parameters, entry.ratio, entry.band, level if start is None else start)
    loop.preset(level)
    cycles = []
    for _ in range(PRESET_CYCLES):
        cycles.append(loop.step(code, released=False))
    latency = REQUEST_CYCLES if latency is None else latency
    return _settle(loop, entry, code, cycles, latency / parameters.fref, horizon)


def _settle(loop, entry, code, cycles, waited, horizon):
    """Steps the released loop until SETTLED_CYCLES in a row lie within a quarter of the tolerance, and returns
    waited plus the end of the last cycle outside the tolerance, or waited plus the horizon."""
    target = entry.ratio * loop.parameters.fref
    settled = 0
    while loop.time < horizon - 1e-15 and settled < SETTLED_CYCLES:
        cycles.append(loop.step(code, released=True))
        inside = abs(cycles[-1].frequency - target) <= RELOCK_TOLERANCE * target / 4
        settled = settled + 1 if inside else 0
    outside = [index for index, cycle in enumerate(cycles)
               if abs(cycle.frequency - target) > RELOCK_TOLERANCE * target]
    if settled < SETTLED_CYCLES:
        return waited + horizon, cycles
    return waited + (cycles[outside[-1]].time if outside else 0.0), cycles


# relock after standby

@dataclass(frozen=True)
class Release:
    """The loop at the release that ends a wake, as the transistor wake runs leave it: VCTRL and vc1 less the
    level that the preset settles to, in V, and the ring's frequency over its settled frequency at the VCTRL of the
    release."""
    vctrl: float = 0.0
    vc1: float = 0.0
    ring: float = 1.0

    def __post_init__(self):
        for name in ("vctrl", "vc1"):
            _number(f"release {name}", getattr(self, name))
        _number("release ring share", self.ring, positive=True)


def wake(parameters, entry, preset_code, release=Release(), pump_code=None, horizon=1.5e-6, latency=None):
    """Time from the wake request to within 0.1% of the target for good, in s: latency reference cycles to the
    wake's first cycle (WAKE_REQUEST_CYCLES, read at the call, unless given), WAKE_CYCLES of start-up and preset
    with the PFD and divider in reset, which the transistor wake runs cover, then release from the state that they
    leave at preset_code. The rail has followed VCTRL through the preset, so its state is the level at which the
    band runs at the release's share of its frequency at the VCTRL of the release. Returns (seconds, cycles from
    the release on), with the horizon when the loop has not settled by then."""
    code = entry.pump_code if pump_code is None else pump_code
    level = parameters.tap(preset_code)
    loop = Loop(parameters, entry.ratio, entry.band, level)
    loop.preset(level + release.vctrl, level + release.vc1)
    followed = level + release.vctrl
    running = parameters.frequency(entry.band, followed)
    loop.state[2:-1] = followed + (release.ring - 1) * running / parameters.kvco(entry.band, followed)
    latency = WAKE_REQUEST_CYCLES if latency is None else latency
    waited = (latency + WAKE_CYCLES) / parameters.fref
    return _settle(loop, entry, code, [], waited, horizon)


def supplied(parameters, share):
    """The parameters with every band's frequency moved by share, as a supply move shifts the ring at one
    VCTRL."""
    _number("supply share", share, low=-0.5)
    bands = [None if c is None else [value * (1 + share) for value in c] for c in parameters.bands]
    return _with(parameters, bands=bands)


def _with(parameters, **changes):
    data = asdict(parameters)
    data.update(changes)
    return Parameters(**data)


def worst(results):
    """(key, value) of the largest value of {key: value}; ValueError on an empty or garbled set."""
    if not results:
        raise ValueError("no result to take the worst of")
    for key, value in results.items():
        _number(f"result {key}", value)
    key = max(results, key=lambda k: results[k])
    return key, results[key]


# noise

def integrate(frequency, density, f1=1e4, f2=1e8, carrier=3.0e9):
    """rms jitter in s of a single-sided phase-noise density (rad^2/Hz) from f1 to f2 at the carrier."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise ValueError("frequency and density must be one-dimensional and of one length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("density must be finite and non-negative on a rising grid")
    if frequency[0] > f1 * (1 + 1e-9) or frequency[-1] < f2 * (1 - 1e-9):
        raise ValueError(f"the grid does not cover {f1:g} to {f2:g} Hz")
    inside = (frequency >= f1 * (1 - 1e-12)) & (frequency <= f2 * (1 + 1e-12))
    # integrate on log frequency, where these densities are smooth
    x = np.log(frequency[inside])
    variance = trapezoid(density[inside] * frequency[inside], x)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def transfers(parameters, ratio, band, pump_code, f):
    """Closed-loop transfers to the output phase at f: {'vco', 'pump' (rad/A), 'reference', 'resistor' (rad/V)}."""
    icp, kvco = loop_values(parameters, ratio, band, pump_code)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = open_loop(parameters, ratio, band, pump_code, f)
    oscillator = regulator(s, parameters.hreg_poles_hz) * 2 * np.pi * kvco / s
    p = parameters
    return {
        "vco": 1 / (1 + gain),
        "reference": ratio * gain / (1 + gain),
        "pump": impedance(s, p.r1, p.c1, p.c2) * oscillator / (1 + gain),
        "resistor": p.c1 / (p.c1 + p.c2 + s * p.r1 * p.c1 * p.c2) * oscillator / (1 + gain),
    }


def output_noise(parameters, ratio, band, pump_code, sources, f):
    """{name: single-sided output phase noise in rad^2/Hz at f}, with the filter resistor under 'r1'."""
    weight = {name: np.abs(value) ** 2 for name, value in transfers(parameters, ratio, band, pump_code, f).items()}
    kind_weight = {"vco": weight["vco"], "pump": weight["pump"], "reference": weight["reference"],
                   "divider": weight["reference"]}
    found = {}
    for name, source in sources.items():
        if source.kind not in kind_weight:
            raise ValueError(f"source {name} has an unknown kind {source.kind!r}")
        density = np.asarray(source.psd(np.asarray(f, dtype=float)), dtype=float)
        if density.shape != np.shape(f):
            raise ValueError(f"source {name} gives {density.shape} values for {np.shape(f)} frequencies")
        found[name] = density * kind_weight[source.kind]
    if "r1" in found:
        raise ValueError("the model adds the filter resistor's noise itself; no source may be named r1")
    kelvin = parameters.temp + 273.15
    found["r1"] = 4 * BOLTZMANN * kelvin * parameters.r1 * weight["resistor"]
    return found


def jitter(parameters, ratio, band, pump_code, sources, f1=1e4, f2=1e8, points=801):
    """{source name: ps rms} from f1 to f2 at the output, with 'total'; an estimate from simulated sensitivities."""
    grid = np.logspace(math.log10(f1), math.log10(f2), points)
    densities = output_noise(parameters, ratio, band, pump_code, sources, grid)
    carrier = ratio * parameters.fref
    found = {name: integrate(grid, density, f1, f2, carrier) * 1e12 for name, density in densities.items()}
    found["total"] = integrate(grid, sum(densities.values()), f1, f2, carrier) * 1e12
    return found


@dataclass(frozen=True)
class Source:
    """A noise source given as a callable density; kind as in coctile.noise."""
    kind: str
    density: object

    def psd(self, f):
        return self.density(f)
