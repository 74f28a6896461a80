import math
from dataclasses import dataclass, replace

import numpy as np

from .loopmodel import Loop, Parameters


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


@dataclass(frozen=True)
class Response:
    edges: tuple
    cmp_out: bool
    mode: str
    vctrl: float
    frequency: float


class Plant:
    """ring_alive=False is a dead ring whose divided clock never runs."""

    def __init__(self, parameters, ring_alive=True):
        if not isinstance(parameters, Parameters):
            raise TypeError("the plant needs coctile.loopmodel.Parameters")
        self.parameters = parameters
        self.ring_alive = ring_alive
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

    # stimuli that the bench applies between cycles

    def shift(self, volts):
        """Moves every band curve up in VCTRL by volts, as a temperature move does."""
        self.shift_volts += volts
        bands = []
        for coefficients in self.parameters.bands:
            if coefficients is None:
                bands.append(None)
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

        # comparator: decides on its clock's rising edge, holds through reset
        if c.cmp_clk and not self.clocked:
            if tap is None:
                raise ValueError("the comparator was clocked with the DAC off")
            self.cmp_out = (not loop.compare(c.dac, swapped=True)) if c.cmp_swap else loop.compare(c.dac)
        self.clocked = c.cmp_clk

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
        return Response(tuple(edges), self.cmp_out, mode, loop.vctrl, float(frequency))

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
