import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

REFERENCE = 250e6
BANDWIDTH = 7.5e6
PUMP_UNIT = 2e-6
PUMP_CODES = (1, 31)


@dataclass(frozen=True)
class Loop:
    """Open-loop values in SI units; kvco in Hz/V, reg_f3db None for an ideal regulator."""
    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    n: float
    tref: float = 1 / REFERENCE
    reg_f3db: float | None = None
    reg_q: float = 0.5

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "kvco", "n"):
            _positive(name, getattr(self, name))
        for name in ("c2", "tref"):
            _positive(name, getattr(self, name), zero=True)
        if self.reg_f3db is not None:
            _positive("reg_f3db", self.reg_f3db)
        _positive("reg_q", self.reg_q)


def _positive(name, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} must be {'non-negative' if zero else 'positive'} and finite, not {value}")


def filter_impedance(s, r1, c1, c2):
    """R1 in series with C1, shunted by C2."""
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def regulator_response(s, f3db, q=0.5):
    """Two-pole low pass with its -3 dB point at f3db; q = 0.5 gives two coincident real poles."""
    b = 1 / q**2 - 2
    x3 = math.sqrt((-b + math.sqrt(b * b + 4)) / 2)
    w0 = 2 * math.pi * f3db / x3
    return 1 / (1 + s / (q * w0) + (s / w0) ** 2)


def open_loop(frequency, loop):
    """G(j 2 pi f) of the architecture's loop."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = loop.icp / (2 * np.pi) * filter_impedance(s, loop.r1, loop.c1, loop.c2)
    if loop.reg_f3db is not None:
        gain = gain * regulator_response(s, loop.reg_f3db, loop.reg_q)
    return gain * 2 * np.pi * loop.kvco / s / loop.n * np.exp(-s * loop.tref / 2)


def unity_gain_frequency(loop):
    """The first frequency, in Hz, where |G| falls through one."""
    grid = np.logspace(2, 11, 2000)
    magnitude = np.abs(open_loop(grid, loop))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise ValueError("the open loop does not cross unity gain between 100 Hz and 100 GHz")
    index = below[0]
    return brentq(lambda f: abs(open_loop(f, loop)) - 1, grid[index - 1], grid[index], xtol=1e-3, rtol=1e-12)


def phase_margin(loop):
    """180 degrees plus the open-loop phase at the unity-gain frequency."""
    crossing = unity_gain_frequency(loop)
    grid = np.linspace(0, 1, 400) * crossing
    grid[0] = crossing * 1e-6
    phase = np.unwrap(np.angle(open_loop(grid, loop)))
    return 180 + math.degrees(phase[-1])


def pump_current(kvco, r1, n, bandwidth=BANDWIDTH):
    """Icp that puts the crossover of Icp R1 Kvco / (N w) at the bandwidth."""
    for name, value in (("kvco", kvco), ("r1", r1), ("n", n), ("bandwidth", bandwidth)):
        _positive(name, value)
    return 2 * math.pi * bandwidth * n / (r1 * kvco)


def pump_code(kvco, r1, n, bandwidth=BANDWIDTH, unit=PUMP_UNIT, codes=PUMP_CODES):
    """Nearest pump code to that current, as the loop-gain calibration rounds it."""
    _positive("unit", unit)
    code = round(pump_current(kvco, r1, n, bandwidth) / unit)
    if not codes[0] <= code <= codes[1]:
        raise ValueError(f"pump code {code} for {bandwidth / 1e6:g} MHz is outside {codes[0]} to {codes[1]}")
    return code
