import math
from dataclasses import dataclass, replace

import numpy as np

from .loopmodel import Loop, Parameters

# the sensor's output rises from ground when dac_en rises, 3.6 us to within 0.1 code at ss -40 C
SENSOR_TIME_CONSTANT = 0.45e-6


@dataclass(frozen=True)
class Controls:
    band: int
    dac: int
    dac_en: bool
    preset: bool
    presetc1: bool
    icp: int
    cp_en: bool
    pfd_rst: bool
    div_rst: bool
    ratio: int
    cmp_clk: bool
    cmp_swap: bool
    reg_en: bool
    ring_en: bool
    sense: bool = False


@dataclass(frozen=True)
class Response:
    edges: tuple
    cmp_out: bool
    mode: str
    vctrl: float
    frequency: float
    # (code, sensed) in the cycle that a capture's second conversion ends: the SAR's (sum + 1) >> 1 of the
    # comparator's decisions, and whether it converted the temperature sensor
    capture: tuple = None


class Plant:
    """ring_alive=False is a dead ring whose divided clock never runs. The band curves are the parameters' own and
    the temperature sensor reads the levels table's reading at the parameters' corner and temperature, until
    temperature() puts both on a point of the levels table."""

    def __init__(self, parameters, ring_alive=True, levels=None):
        if not isinstance(parameters, Parameters):
            raise TypeError("the plant needs coctile.loopmodel.Parameters")
        self.parameters = parameters
        self.ring_alive = ring_alive
        self._levels = levels
        self.bands = list(parameters.bands)
        self.reading = None
        self.on_levels = False
        self.loop = Loop(parameters, 6, 0, parameters.dac_zero)
        self.period = 1 / parameters.fref
        self.hold = None
        self.held_presetc1 = False
        self.clocked = False
        self.cmp_out = False
        self.divided_phase = 0.0
        self.shift_volts = 0.0
        self.pump_dead = False
        self.forced_offset = None
        self.forced_next = None
        self.fixed_edge = None
        self.cycles = 0
        self.last_edge = None
        self.sensed = False
        self.enabled_at = None
        self.conversion = None
        self.first = None
        self.moved_at = 0
        self.reads = []
        self.checks = []

    @property
    def levels(self):
        if self._levels is None:
            from benches.slopes import Levels
            self._levels = Levels()
        return self._levels

    # stimuli that the bench applies between cycles

    def shift(self, volts):
        """Moves every band curve up in VCTRL by volts, a move that the temperature sensor does not see."""
        self.shift_volts += volts
        self._apply()

    def temperature(self, point, other=None, share=0.0):
        """Band curves and sensor at a point of the levels table, (corner, temperature), or a share of the way from
        point to other, each curve's coefficients and the reading taken linearly between the two."""
        levels = self.levels
        ends = [point] if other is None else [point, other]
        for end in ends:
            if end not in levels.points:
                raise ValueError(f"the levels table has no point {end}")
        weights = [1.0] if other is None else [1.0 - share, share]
        if not 0.0 <= share <= 1.0:
            raise ValueError(f"a share of {share} does not lie between two points")
        p = self.parameters
        # a curve in DAC codes becomes one in VCTRL through code = (v - dac_zero) / dac_lsb
        code = np.poly1d([1.0 / p.dac_lsb, -p.dac_zero / p.dac_lsb])
        bands = []
        for band in range(len(p.bands)):
            mixed = sum(weight * levels.curves[end + (band,)] for weight, end in zip(weights, ends))
            bands.append([float(value) for value in np.poly1d(mixed)(code).coeffs])
        self.bands = bands
        self.reading = float(sum(weight * levels.readings[end] for weight, end in zip(weights, ends)))
        self.shift_volts = 0.0
        self.on_levels = True
        self.moved_at = self.cycles
        self._apply()

    def sensor_step(self, codes):
        """Moves the temperature sensor's reading alone by codes, as a sensor that does not settle would."""
        self.reading = (self.reading if self.reading is not None else self._own_reading()) + codes
        self.moved_at = self.cycles

    def _own_reading(self):
        key = (self.parameters.corner, float(self.parameters.temp))
        if key not in self.levels.readings:
            raise ValueError(f"the levels table has no reading at {key}")
        return self.levels.readings[key]

    def sensor(self):
        """The temperature sensor's settled voltage, the tap of its reading in DAC codes."""
        reading = self.reading if self.reading is not None else self._own_reading()
        return self.parameters.dac_zero + reading * self.parameters.dac_lsb

    def sensor_output(self):
        """The sensor's output in this cycle: ground with dac_en low, then v (1 - exp(-t / tau)) from the cycle
        dac_en rose; a move of the reading while dac_en is high steps it at once."""
        if self.enabled_at is None:
            return 0.0
        elapsed = (self.cycles - self.enabled_at) * self.period
        return self.sensor() * -math.expm1(-elapsed / SENSOR_TIME_CONSTANT)

    def enabled_cycles(self):
        """Cycles since dac_en rose, None while it is low."""
        return None if self.enabled_at is None else self.cycles - self.enabled_at

    def check(self, predicted, ratio, band, code, referred=True):
        """Prints a VCTRL capture of the running entry less its predicted code, the rule's check. It is marked off
        the levels when the curves are not the levels table's, reading behind until two reads since the last move
        agree, since until then the logic's reading has not followed, and off its level when the entry's reference
        code was written away from its level (referred False)."""
        error = code - predicted
        on_levels = self.on_levels and self.shift_volts == 0.0
        reads = self.reads
        followed = len(reads) >= 2 and reads[-2][0] >= self.moved_at and reads[-1][1] == reads[-2][1]
        note = "" if on_levels and followed and referred else " (off the levels)" if not on_levels else \
            " (reading behind)" if not followed else " (off its level)"
        self.checks.append((self.cycles, ratio, band, code, predicted, error, not note))
        print(f"rule check: N = {ratio} band {band} captured {code} predicted {predicted} error {error:+d}{note}")
        return error

    def _apply(self):
        bands = []
        for coefficients in self.bands:
            if coefficients is None or self.shift_volts == 0.0:
                bands.append(coefficients)
                continue
            moved = np.poly1d(coefficients)(np.poly1d([1.0, -self.shift_volts]))
            bands.append([float(value) for value in moved.coeffs])
        self.loop.parameters = replace(self.parameters, bands=bands)

    def force_offset(self, share):
        """From now on the divided clock runs free at (1 + share) times the reference, from its last edge."""
        self.forced_offset = share
        self.forced_next = None

    def force_edge(self, offset):
        """From now on one divided edge lands offset seconds after every reference edge (negative: before)."""
        if abs(offset) >= self.period / 2:
            raise ValueError(f"an edge offset of {offset} s is not within half a reference period")
        self.fixed_edge = offset

    # one reference cycle

    def cycle(self, controls):
        c = controls
        p = self.parameters
        loop = self.loop
        self.cycles += 1
        if c.band != loop.band:
            loop.band = c.band
        if c.ratio != loop.ratio:
            if not 1 <= c.ratio <= 15:
                raise ValueError(f"ratio {c.ratio} is not a divider setting")
            loop.ratio = c.ratio
        tap = p.tap(c.dac) if c.dac_en else None
        if not c.dac_en:
            self.enabled_at = None
        elif self.enabled_at is None:
            self.enabled_at = self.cycles

        # comparator: decides on its clock's rising edge, holds through reset; with sense high its plus input is
        # the temperature sensor, which must have been on it for a cycle
        capture = None
        if c.cmp_clk and not self.clocked:
            if tap is None:
                raise ValueError("the comparator was clocked with the DAC off")
            if c.sense and not self.sensed:
                raise ValueError("the comparator was clocked on the sensor in the cycle that sense rose")
            offset = -p.comparator_offset if c.cmp_swap else p.comparator_offset
            level = self.sensor_output() if c.sense else loop.vctrl
            above = level + offset > p.tap(c.dac)
            self.cmp_out = not above if c.cmp_swap else above
            capture = self._convert(c, above)
        elif c.cmp_clk and c.sense != self.sensed:
            raise ValueError("sense changed while the comparator evaluated")
        self.clocked = c.cmp_clk
        self.sensed = c.sense

        # preset buffer: presetc1 samples the tap on its rising edge and then drives vc1 from the sample
        if c.presetc1 and not self.held_presetc1 and tap is not None:
            self.hold = tap
        self.held_presetc1 = c.presetc1
        if c.preset and tap is not None:
            loop.preset(tap, self.hold if c.presetc1 else tap)

        running = self.ring_alive and c.reg_en and c.ring_en
        released = not (c.pfd_rst or c.div_rst or c.preset or c.presetc1) and c.cp_en
        edges = ()
        if not running:
            mode = "off"
            self.divided_phase = 0.0
            frequency = 0.0
        elif released:
            mode = "released"
            edges, frequency = self._released(c)
        elif c.presetc1 and not c.preset and not c.pfd_rst and c.div_rst and c.cp_en:
            mode = "gain"
            frequency = loop.hold_up(c.icp, self.hold).frequency
        elif not c.div_rst:
            mode = "counting"
            frequency = loop.parameters.frequency(loop.band, loop.vctrl)
            edges = self._count(frequency)
        else:
            mode = "held"
            self.divided_phase = 0.0
            frequency = loop.step(c.icp, released=False).frequency
        if c.div_rst:
            self.forced_offset = None
            self.fixed_edge = None
        return Response(tuple(edges), self.cmp_out, mode, loop.vctrl, float(frequency), capture)

    def _convert(self, c, above):
        """Follows the SAR through its trials: each keeps the trial code when the input lies above its tap, and the
        six-bit conversion ends on the trial of the lowest bit."""
        trial = c.dac
        bit = trial & -trial
        if bit == 32:
            self.conversion = (c.cmp_swap, c.sense, 0)
        if self.conversion is None or self.conversion[:2] != (c.cmp_swap, c.sense) or trial == 0:
            self.conversion = None
            return None
        kept = trial if above else self.conversion[2]
        self.conversion = (c.cmp_swap, c.sense, kept)
        if bit != 1:
            return None
        self.conversion = None
        if not c.cmp_swap:
            self.first = (c.sense, kept)
            return None
        first, self.first = self.first, None
        if first is None or first[0] != c.sense:
            return None
        code = (first[1] + kept + 1) >> 1
        if c.sense:
            self.reads.append((self.cycles, code, self.enabled_cycles()))
        return code, c.sense

    def _count(self, frequency):
        turns = frequency * self.period / self.loop.ratio
        start = self.divided_phase
        self.divided_phase += turns
        edges = []
        k = math.floor(start) + 1
        while k <= self.divided_phase:
            edges.append((k - start) / turns * self.period)
            k += 1
        return edges

    def _released(self, c):
        loop = self.loop
        before_edges = loop.edges
        before_phase = float(loop.state[-1])
        cycle = loop.step(0 if self.pump_dead else c.icp, released=True)
        after_phase = float(loop.state[-1])
        start = (self.cycles - 1) * self.period
        if self.fixed_edge is not None:
            edges = self._fixed(start)
        elif self.forced_offset is not None:
            edges = self._free(start)
        else:
            count = loop.edges - before_edges
            edges = []
            if count > 0:
                if loop.divider_origin is None or after_phase <= before_phase:
                    raise RuntimeError("the loop model counted divider edges without a running divider")
                thresholds = [loop.divider_origin + loop.ratio * (before_edges + j + 1) for j in range(count)]
                edges = [min(max((threshold - before_phase) / (after_phase - before_phase) * self.period, 0.0),
                             self.period * (1 - 1e-6)) for threshold in thresholds]
        if edges:
            self.last_edge = start + edges[-1]
        return edges, cycle.frequency

    def _free(self, start):
        period = self.period / (1 + self.forced_offset)
        if self.forced_next is None:
            self.forced_next = start + period if self.last_edge is None else self.last_edge + period
        edges = []
        while self.forced_next < start + self.period:
            edges.append(max(self.forced_next - start, 1e-12))
            self.forced_next += period
        return edges

    def _fixed(self, start):
        # each reference edge owns the divided edge nearest it; one that the switch to a fixed offset would skip
        # comes at the opening of the cycle, so no edge is lost or counted twice
        here = round(start / self.period)
        last = here - 1 if self.last_edge is None else round(self.last_edge / self.period)
        edges = []
        for owner in (here, here + 1):
            moment = owner * self.period + self.fixed_edge
            if owner <= last or not start <= moment < start + self.period:
                continue
            edges += [1e-12 * (j + 1) for j in range(owner - last - 1)]
            edges.append(moment - start)
            last = owner
        return edges
