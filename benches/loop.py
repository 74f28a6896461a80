import argparse
import math
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from coctile import loopmodel, measure, ngspice
from coctile.corners import ROOT, corner
from benches.timeline import Timeline, distinct_times, lock_figures, pwl_clock, pwl_step

BLOCKS = ["pfd", "cp", "lf", "reg", "ring", "buf", "div", "dac", "tsense", "cmp"]
BENCH_CELLS = ["BUFx12f_ASAP7_75t_R"]
DRIVERS = Path(__file__).resolve().parent / "loop_drivers.sp"
# clock-to-output delay of a flip-flop clocked by the reference, an estimate; the release source falls this late
RELEASE_DELAY = 30e-12
N = 12
TARGET = 3.0e9
R1 = 2.5e3
C1 = 44e-12
C2 = 1.1e-12
FIRST_BAND = 1
WINDOW = (0.32, 0.46)
MIDDLE = 0.39
STEPS_PER_CYCLE = 50
# the step deck of the regulator, which the model bench uses, stopped at 4 ps with a time step too small at ibias
BLOCK_STEP = 2e-12
REG_STEP = 10e-3
LONGEST_STEP = 4e-12
# the detector's edges move well under 1 fC each, so with ngspice's default charge tolerance of 10 fC its
# truncation-error control never shortens the step there and the lock point moves with the largest step; at
# 1e-18 C the control paces the step through each edge (see the design note on the lock point's step)
LOOP_OPTIONS = ".options method=trap chgtol=1e-18"


def tap(code, vdd=None):
    """DAC tap voltage of a code; the string hangs from vref, so the supply does not enter."""
    if not 0 <= code <= 63 or int(code) != code:
        raise ValueError(f"DAC code {code} is not a whole number from 0 to 63")
    return 0.32 + code * 0.14 / 63


def bits(code, width):
    """Static levels of a code, least significant bit first."""
    if not 0 <= code < 2**width or int(code) != code:
        raise ValueError(f"code {code} does not fit {width} bits")
    return ["vdd" if (int(code) >> k) & 1 else "0" for k in range(width)]


def band_line(band, samples, target=TARGET):
    """Slope and target level of the line through a band's (vctrl, hz) points."""
    samples = sorted((float(v), float(f)) for v, f in samples)
    if len(samples) < 2 or not all(math.isfinite(v) and math.isfinite(f) for v, f in samples):
        raise ValueError(f"band {band} needs at least two finite points, not {samples}")
    volts = np.array([v for v, _ in samples])
    hertz = np.array([f for _, f in samples])
    if np.any(np.diff(volts) <= 0):
        raise ValueError(f"band {band} has two points at one VCTRL")
    slope, offset = np.polyfit(volts, hertz, 1)
    if slope <= 0:
        raise ValueError(f"band {band} frequency falls with VCTRL ({slope / 1e9:.3f} GHz/V)")
    return slope, (target - offset) / slope


def band_choice(points, target=TARGET, middle=MIDDLE, window=WINDOW):
    """From {band: [(vctrl, hz), ...]} the band whose target level lies nearest middle, with that level and Kvco.

    The target level is interpolated (or extrapolated) on each band's line through its points, and a band
    whose target falls outside the window is not taken."""
    if not points:
        raise ValueError("no band was measured")
    best = None
    for band, samples in sorted(points.items()):
        slope, level = band_line(band, samples, target)
        if not window[0] <= level <= window[1]:
            continue
        if best is None or abs(level - middle) < abs(best[1] - middle):
            best = (band, level, slope)
    if best is None:
        raise ValueError(f"no measured band reaches {target / 1e9:g} GHz inside {window[0]} to {window[1]} V")
    return best


def next_band(points, target=TARGET, middle=MIDDLE, bands=8):
    """The band to measure next in the walk towards the target, or None once two bands bracket it."""
    levels = {band: band_line(band, samples, target)[1] for band, samples in points.items()}
    below = [band for band, level in levels.items() if level <= middle]
    above = [band for band, level in levels.items() if level > middle]
    if below and above:
        return None
    # a band that reaches the target below the middle is too fast, so the walk goes to slower (higher) codes
    candidate = max(below) + 1 if below else min(above) - 1
    return candidate if 0 <= candidate < bands and candidate not in points else None


def preset_code(level, vdd=None):
    """Nearest DAC code to a VCTRL level."""
    code = round((level - 0.32) / (0.14 / 63))
    if not 0 <= code <= 63:
        raise ValueError(f"VCTRL {level:.4f} V lies outside the DAC's string")
    return code


def window_frequency(time, signal, level, start, stop):
    """Hz of the rising crossings between start and stop."""
    time, signal = distinct_times(time, signal)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"no samples between {start} and {stop} s")
    return measure.frequency(time[inside], signal[inside], level)


def regulator_f3db(time, vreg, step_time, period, size):
    """-3 dB frequency of a two-pole follower from the 10-90% rise of its step response, VREG averaged per cycle."""
    time, vreg = np.asarray(time, dtype=float), np.asarray(vreg, dtype=float)
    if time.ndim != 1 or time.shape != vreg.shape or len(time) < 10:
        raise ValueError("time and vreg must be one-dimensional and of one length")
    time, vreg = distinct_times(time, vreg)
    if len(time) < 10:
        raise ValueError("time and vreg must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vreg))) or np.any(np.diff(time) <= 0):
        raise ValueError("time or vreg is not finite and increasing")
    if period <= 0 or size == 0:
        raise ValueError("period must be positive and the step non-zero")
    grid = np.arange(time[0], time[-1], period / 20)
    samples = np.interp(grid, time, vreg)
    width = 20
    if len(grid) < 3 * width:
        raise ValueError("the run is too short for the averaging window")
    average = np.convolve(samples, np.ones(width) / width, mode="valid")
    centres = grid[:len(average)] + period / 2
    before = average[(centres > step_time - 5 * period) & (centres < step_time - period)]
    settled = average[centres > centres[-1] - 5 * period]
    if len(before) == 0 or len(settled) == 0:
        raise ValueError("no settled VREG before or after the step")
    start, end = float(np.mean(before)), float(np.mean(settled))
    moved = end - start
    if moved * size <= 0 or abs(moved) < 0.5 * abs(size):
        raise ValueError(f"VREG moved {moved * 1e3:.2f} mV for a {size * 1e3:.2f} mV step")
    share = (average - start) / moved
    # the cycle average starts to move half an averaging window before the step
    after = centres > step_time - period
    times = centres[after]
    low = measure.crossings(times, share[after], 0.1)
    high = measure.crossings(times, share[after], 0.9)
    if len(low) == 0 or len(high) == 0 or high[0] <= low[0]:
        raise ValueError("the VREG step has no clean 10% and 90% crossings")
    # for two coincident poles the 10-90% rise is 3.358 tau and f3db is 0.1024 / tau
    return 0.3440 / (high[0] - low[0])


def pulse_widths(time, signal, level, start):
    """(rise, width) of each high pulse that starts after start, in seconds."""
    time, signal = distinct_times(time, signal)
    rises = measure.crossings(time, signal, level, rising=True)
    falls = measure.crossings(time, signal, level, rising=False)
    rises = rises[rises > start]
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after) == 0:
            raise ValueError(f"the pulse that rises at {rise} s does not fall before the end")
        pulses.append((float(rise), float(after[0] - rise)))
    return pulses


class Simulations:
    """Runs decks in one folder and keeps wall and CPU seconds of each."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.times = []

    def run(self, deck, name):
        wall = clock.perf_counter()
        log, cpu = ngspice.timed_run(deck, self.folder, name)
        self.times.append((name, clock.perf_counter() - wall, cpu))
        print(f"sim_{name}_wall_s = {self.times[-1][1]:.1f}", flush=True)
        print(f"sim_{name}_cpu_s = {cpu:.1f}", flush=True)
        # the run's analysis time and points, as ngspice counts them
        for label, key in (("analysis_s", "Transient analysis time"), ("points", "Transient timepoints")):
            found = re.search(rf"(?m)^{key} = (\S+)$", log)
            if found:
                print(f"sim_{name}_{label} = {found[1]}", flush=True)
        return log


def bias_lines(code):
    """Supply, the 10 uA input bias and a pump with UP and DN off, for the block runs that need vbn."""
    icp = " ".join(bits(code, 5))
    return f"""Vdd vdd 0 {{vdd}}
Vaux aux 0 {{vdd}}
Xbias ibias vdd 0 bias_source
Xcp 0 vdd 0 vdd vctrl ibias {icp} vdd vbn vdd 0 cp
"""


def oscillator_lines(band, level):
    """Regulator, ring and buffer with their real loads: the divider running at N = 12 and the tile clock input.

    The ring starts from mid-level with one stage kicked; initial conditions hold only for the operating point.
    A running TSPC divider has no DC solution, so the divider is held for the operating point and released at 1 ns."""
    band_bits = " ".join(bits(band, 3))
    ratio = " ".join(bits(N, 4))
    return f"""Xreg vctrl vreg vbn vdd vdd 0 reg
Xring vreg {band_bits} outp outn 0 ring
Xbuf outp outn clkout clkdiv vdd 0 buf
Vdivider_hold divider_hold_source 0 pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
Rdivider_hold divider_hold_source divider_hold 1k
Xdiv clkdiv divider_hold {ratio} fb vdd 0 div
Xtile 0 aux clkout tile BUFx12f_ASAP7_75t_R
Cwire_tile clkout 0 {{10f*cscale}}
Ctile tile 0 20f
.ic v(outp)={level / 2:.4f} v(outn)={level / 2:.4f} v(xring.p1)=0
"""


def loop_oscillator(band, level):
    """The oscillator lines with the divider's reset on the release flop, for a run without an operating point
    that starts the filter and the rail at the preset level."""
    lines = oscillator_lines(band, level)
    lines = re.sub(r"(?m)^[VR]divider_hold .*\n", "", lines).replace("Xdiv clkdiv divider_hold ", "Xdiv clkdiv rst ")
    return lines.replace(".ic ", f".ic v(vctrl)={level:.4f} v(vc1)={level:.4f} v(vreg)={level:.4f} ")


def max_step(frequency=TARGET, longest=LONGEST_STEP):
    # above about 5 ps the regulator's bias node stops the run with a time step too small
    return min(1 / (STEPS_PER_CYCLE * frequency), longest)


def kit_cells_used(blocks=BLOCKS):
    """Kit cells that the blocks instantiate, then the bench's own."""
    found = []
    for name in blocks:
        path = ngspice.BLOCKS / f"{name}.sp"
        if not path.exists():
            raise ngspice.SimulationError(f"there is no block file {path}")
        for cell in re.findall(r"\b(\w+_ASAP7_75t_R)\b", path.read_text()):
            if cell not in found:
                found.append(cell)
    return found + [cell for cell in BENCH_CELLS if cell not in found]


def header(point, title, blocks=BLOCKS):
    return (f"coctile {title}\n" + ngspice.header(point) + ngspice.netlist(blocks)
            + ngspice.kit_cells(kit_cells_used()) + ngspice.bias_source())


def pump_deck(point, code, level):
    icp = " ".join(bits(code, 5))
    return header(point, "pump current") + f"""Vdd vdd 0 {{vdd}}
Xup_bias ibias_up vdd 0 bias_source
Xdn_bias ibias_dn vdd 0 bias_source
Xup vdd 0 0 vdd out_up ibias_up {icp} vdd vbn_up vdd 0 cp
Xdn 0 vdd vdd 0 out_dn ibias_dn {icp} vdd vbn_dn vdd 0 cp
Vup out_up 0 {level:.6f}
Vdn out_dn 0 {level:.6f}
.control
op
let icp_up = i(vup)
let icp_dn = -i(vdn)
let bias = v(vbn_up)
echo "icp_up = $&icp_up"
echo "icp_dn = $&icp_dn"
echo "vbn = $&bias"
echo coctile_run_complete
.endc
.end
"""


def measure_pump(point, simulations, code, level):
    """(UP, DN) currents in A at a code with the output held at level."""
    return pump_point(point, simulations, code, level)[:2]


def pump_reading(point, simulations, code, level):
    """(UP, DN, vbn) of the pump at a code with the output held at level, of whatever sign."""
    values = ngspice.values(simulations.run(pump_deck(point, code, level), f"pump_code{code}"))
    if not {"icp_up", "icp_dn", "vbn"} <= set(values):
        raise ngspice.SimulationError("the pump run printed no current or no vbn")
    return values["icp_up"], values["icp_dn"], values["vbn"]


def pump_point(point, simulations, code, level):
    """(UP, DN, vbn) of the pump at a code with the output held at level; both currents must flow."""
    up, down, vbn = pump_reading(point, simulations, code, level)
    if up <= 0 or down <= 0:
        raise ngspice.SimulationError(f"pump code {code} gives UP {up * 1e6:.2f} uA and DN {down * 1e6:.2f} uA")
    return up, down, vbn


PUMP_START_DECK = Path(__file__).resolve().parent / "loop_pump_start.sp"
PUMP_NODE = re.compile(r"(?m)^(xcp\.[a-z0-9_.]+|vbn|ibias) = (\S+)$")


def pump_start_deck(point, code, level):
    """The pump's operating-point deck at a code with vctrl held at level."""
    values = {"level": f"{level:.6f}", **{f"code{bit}": str((int(code) >> bit) & 1) for bit in range(5)}}
    text = ngspice.with_parameters(PUMP_START_DECK.read_text(), values, PUMP_START_DECK)
    title, _, body = text.partition("\n")
    return title + "\n" + ngspice.header(point) + ngspice.netlist(BLOCKS) + ngspice.bias_source() + body


def pump_start(point, simulations, code, level, name):
    """{node: volts} of the pump's own nodes, vbn and ibias in the operating point with the detector in reset and
    vctrl held at level, the state from which the loop decks start the pump."""
    log = simulations.run(pump_start_deck(point, code, level), name)
    found = {}
    for match in PUMP_NODE.finditer(log):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ngspice.SimulationError(f"the pump's operating point gives {match[1]} = {match[2]}") from None
    if not {"xcp.dump", "xcp.rep", "xcp.core_a", "vbn", "ibias"} <= set(found):
        raise ngspice.SimulationError(f"the pump's operating point at {level:.4f} V printed no dump, replica, core, "
                                      "vbn or ibias node")
    if not all(math.isfinite(volts) for volts in found.values()):
        raise ngspice.SimulationError(f"the pump's operating point at {level:.4f} V has a node that is not finite")
    print(f"{name}_nodes = {len(found)}")
    print(f"{name}_dump_offset_mv = {(found['xcp.dump'] - level) * 1e3:.3f}")
    print(f"{name}_vbn_v = {found['vbn']:.5f}")
    return found


REG_SETTLE = 25e-9
REG_AFTER = 20e-9


def regulator_deck(point, band, level, code):
    step = max_step(longest=BLOCK_STEP)
    stop = REG_SETTLE + REG_AFTER
    source = pwl_step(REG_SETTLE, level, level + REG_STEP, stop, edge=10e-12)
    return header(point, "regulator step") + bias_lines(code) + f"""Vctrl vctrl 0 pwl({source})
{oscillator_lines(band, level)}
.save v(vreg)
.options method=trap
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
wrdata regulator.txt v(vreg)
echo coctile_run_complete
.endc
.end
"""


def measure_regulator(point, simulations, band, level, code):
    simulations.run(regulator_deck(point, band, level, code), "regulator")
    columns = ngspice.read_columns(simulations.folder / "regulator.txt", ["vreg"])
    return regulator_f3db(columns["time"], columns["vreg"], REG_SETTLE, 1 / TARGET, REG_STEP)


REGULATOR_DECK = Path(__file__).resolve().parent / "loop_regulator.sp"
# the poles are fitted where the response keeps 90% of its low-frequency value, about twenty times the loop's
# bandwidth at tt; the rail capacitor's series resistance puts a zero higher up that real poles do not follow
POLE_FIT_FLOOR = 0.9


def regulator_ac_deck(point, level, ring_current):
    """The regulator's ac deck with the ring's fitted rail current (a parabola, highest power first) as its load."""
    text = REGULATOR_DECK.read_text()
    coefficients = list(ring_current)
    if len(coefficients) not in (2, 3):
        raise ValueError(f"the ring current needs two or three coefficients, not {coefficients}")
    coefficients = [0.0] * (3 - len(coefficients)) + coefficients
    values = {"level": level, "ring2": coefficients[0], "ring1": coefficients[1], "ring0": coefficients[2]}
    text = ngspice.with_parameters(text, values, REGULATOR_DECK, ".9e")
    title, _, body = text.partition("\n")
    return title + "\n" + ngspice.header(point) + ngspice.netlist(BLOCKS) + body


def regulator_poles(frequency, response):
    """Real poles in Hz, lowest first, of a unity-gain low-pass fitted to a response down to POLE_FIT_FLOOR of
    its low-frequency value: one or two, whichever follows the response more closely, within 5%.

    (1 + s a + s^2 b) H = g is solved for a, b and g by least squares, which is linear; a complex pair is taken
    as two coincident poles at its natural frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 8:
        raise ValueError("frequency and response must be one-dimensional, of one length and at least 8 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency or response is not finite and increasing")
    low = response[0]
    if not 0.9 < abs(low) < 1.1:
        raise ValueError(f"the response starts at {abs(low):.3f}, not near unity gain")
    inside = np.abs(response / low) >= POLE_FIT_FLOOR
    if np.all(inside) or np.count_nonzero(inside) < 8:
        raise ValueError(f"the response does not fall to {POLE_FIT_FLOOR} of its low-frequency value in the sweep")
    stop = np.flatnonzero(~inside)[0]
    # frequency in units of the last fitted point, which keeps the columns of one size
    scale = frequency[stop - 1]
    s, h = 1j * frequency[:stop] / scale, response[:stop]

    fits = []
    for order in (1, 2):
        columns = np.stack([s ** power * h for power in range(1, order + 1)] + [-np.ones_like(h)], axis=1)
        matrix = np.concatenate([columns.real, columns.imag])
        solution, *_ = np.linalg.lstsq(matrix, np.concatenate([-h.real, -h.imag]), rcond=None)
        *terms, gain = solution
        if any(term <= 0 for term in terms):
            continue
        if order == 1:
            poles = [1 / terms[0]]
        else:
            a, b = terms
            discriminant = a * a - 4 * b
            poles = sorted(2 / (a + sign * discriminant ** 0.5) for sign in (1, -1)) if discriminant >= 0 \
                else [b ** -0.5] * 2
        model = gain / np.prod([1 + s / pole for pole in poles], axis=0)
        fits.append((float(np.max(np.abs(model - h) / abs(gain))), poles))
    if not fits or min(fits)[0] > 0.05:
        raise ValueError("neither one nor two real poles follow the regulator's response within 5%")
    return [float(pole * scale) for pole in min(fits)[1]]


def measure_hreg(point, simulations, level, ring_current):
    """The regulator's closed-loop poles from its ac run loaded by the ring's fitted current."""
    simulations.run(regulator_ac_deck(point, level, ring_current), "regulator_ac")
    columns = ngspice.read_columns(simulations.folder / "regulator_ac.txt", ["real", "imag"])
    return regulator_poles(columns["time"], columns["real"] + 1j * columns["imag"])


def loop_sources(point, timeline):
    """Supplies, bias, reference and synchronous release."""
    vdd = point.vdd
    reference = pwl_clock(timeline.reference_edges(), timeline.period, timeline.stop, vdd)
    release = pwl_step(timeline.release + RELEASE_DELAY, vdd, 0.0, timeline.stop)
    # the whole loop has no operating point that ngspice finds, so it powers up from zero with the
    # supplies ramped over the first 0.5 ns and the filter and rail started at the preset level
    return f"""Vdd vdd 0 pwl(0 0 0.5n {{vdd}})
Vaux aux 0 pwl(0 0 0.5n {{vdd}})
Xbias ibias vdd 0 bias_source
.include {DRIVERS}

* reference and synchronous release
Vclock clock_source 0 pwl({reference})
Xclock clock_source ref aux 0 driver
Vrelease release_source 0 pwl({release})
Xrelease release_source rst aux 0 driver
"""


def loop_blocks(pump_code):
    return f"""Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl ibias {' '.join(bits(pump_code, 5))} vdd vbn vdd 0 cp
Xlf vctrl vc1 0 lf
"""


# the analog top's instance in the loop decks, Xip, as ngspice names its inner nodes
TOP = "xip"


def inside(node):
    """A node of the analog top as the loop decks name it; the top's pins keep their own names there."""
    return node if node in TOP_PINS else f"{TOP}.{node}"


# the analog top's pins as the loop decks wire them
TOP_PINS = {"ref", "fb", "rst", "clkout", "ibias", "vref", "preset", "decision"}


def top_lines(band, dac_code, pump_code, level):
    """The analog top with its logic ports held as the loop runs them: the enables high, the comparator idle, the
    detector and divider released together by rst; the tile clock's load, and the ring started with one stage
    kicked and the filter and rail at level. dac_en is high from the start-up to standby, as the logic drives it,
    so the string holds the tap and the temperature sensor runs while the loop does; sense is low, so the
    comparator sees vctrl."""
    ports = " ".join(bits(band, 3) + bits(dac_code, 6) + ["vdd", "preset", "0"] + bits(pump_code, 5)
                     + ["vdd", "vdd", "rst", "rst"] + bits(N, 4) + ["0", "0", "0", "decision", "fb"])
    start = {"vctrl": level, "vc1": level, "vreg": level, "outp": level / 2, "outn": level / 2, "xring.p1": 0.0}
    return f"""Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p
Xip ref vref ibias clkout {ports} vdd 0 coctile
Xtile 0 aux clkout tile BUFx12f_ASAP7_75t_R
Cwire_tile clkout 0 {{10f*cscale}}
Ctile tile 0 20f
.ic {' '.join(f"v({inside(node)})={volts:.4f}" for node, volts in start.items())}
"""


def loop_deck(point, band, dac_code, pump_code, timeline, probes=("ref", "fb", "vctrl"), step=None,
              options=LOOP_OPTIONS):
    """Every block on transistors in the analog top, started from the preset codes, released on one reference
    edge."""
    step = max_step() if step is None else step
    saved = " ".join(f"v({inside(name)})" for name in probes)
    preset = pwl_step(timeline.preset_end, point.vdd, 0.0, timeline.stop)
    return header(point, "closed loop", BLOCKS + ["coctile"]) + loop_sources(point, timeline) + f"""
* preset
Vpreset preset_source 0 pwl({preset})
Rpreset preset_source preset 1k

* loop
{top_lines(band, dac_code, pump_code, tap(dac_code, point.vdd))}.save {saved} i(vdd)
{options}
.tran {step:.4e} {timeline.stop:.6e} 0 {step:.4e} uic
.control
run
wrdata loop.txt {saved} i(vdd)
rusage trantime tranpoints
echo coctile_run_complete
.endc
.end
"""


def block_measurements(point, simulations):
    """Band, preset code, pump code and the loop values measured at the corner: the ring bench's curves for the
    band walk and Kvco, the ring on a held rail for its current, Icp at the lock level and the regulator's poles
    with the ring's load."""
    from benches import settling

    ring = settling.ring_walk(point, simulations)
    band, level, kvco = ring["band"], ring["level"], ring["kvco"]
    dac_code = preset_code(level, point.vdd)
    r1 = R1 * point.rscale

    # unit current at a mid code first, then the code that the calibration's rule picks from it
    trial = 8
    up, down, vbn = pump_reading(point, simulations, trial, level)
    code = trial
    if up > 0 and down > 0:
        code = loopmodel.pump_code(kvco, (up + down) / 2 / trial * r1, N)
        if code != trial:
            up, down, vbn = pump_reading(point, simulations, code, level)
    # a pump side that gives no current leaves the rule nothing to pick a code from, so the loop is released at
    # the trial code, and the model, which needs both currents, is not built
    live = up > 0 and down > 0
    poles = measure_hreg(point, simulations, level, settling.fit_curve(ring["current"], "ring current"))

    values = {"band": band, "level": level, "kvco": kvco, "dac_code": dac_code, "pump_code": code,
              "icp": (up + down) / 2, "hreg_poles": poles, "r1": r1, "ring": ring, "vbn": vbn, "parameters": None}
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"band = {band}")
    print(f"preset_level_v = {level:.4f}")
    print(f"dac_code = {dac_code}")
    print(f"pump_code = {code}")
    print(f"pump_up_ua = {up * 1e6:.3f}")
    print(f"pump_dn_ua = {down * 1e6:.3f}")
    print(f"pump_live = {int(live)}")
    print(f"vbn_v = {vbn:.4f}")
    for index, pole in enumerate(poles):
        print(f"hreg_pole_{index + 1}_mhz = {pole / 1e6:.1f}")
    if live:
        values["icp_mismatch"] = (up - down) / values["icp"]
        values["pfd_reset"] = reset_pulse(point, simulations)
        print(f"icp_ua = {values['icp'] * 1e6:.3f}")
        print(f"icp_mismatch_pct = {values['icp_mismatch'] * 100:.2f}")
        values["parameters"] = model_parameters(point, values)
        bandwidth, margin = loopmodel.crossover(values["parameters"], N, band, code)
        print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
    return values


def parameters_of(values):
    """The model's parameters from the block runs; a pump side without current gives none."""
    if values["parameters"] is None:
        raise ValueError("a side of the pump gives no current, so the model has no parameters")
    return values["parameters"]


def reset_pulse(point, simulations):
    """The model's reset pulse from the detector's coincident-edge deck on the pump's switches."""
    from benches import pfd
    widths = pfd.coincident_widths(simulations.run(pfd.coincident_deck(point), "pfd"), simulations.folder)
    pulse = pfd.reset_pulse(widths)
    print(f"pfd_reset_ps = {pulse * 1e12:.2f}")
    return pulse


def model_parameters(point, values, release_delay=0.0):
    """The phase-domain model's parameters from this bench's own block runs; only the locked band has a curve."""
    from benches import settling

    bands = [None] * 8
    bands[values["band"]] = settling.fit_curve(values["ring"]["curve"], "VCO frequency")
    zero = tap(0, point.vdd)
    return loopmodel.Parameters(
        corner=point.name, temp=float(point.temp), fref=1 / Timeline().period, bands=bands,
        icp_unit=values["icp"] / values["pump_code"], icp_mismatch=values["icp_mismatch"], r1=values["r1"],
        c1=C1 * point.cscale, c2=C2 * point.cscale, hreg_poles_hz=list(values["hreg_poles"]), dac_zero=zero,
        dac_lsb=tap(1, point.vdd) - zero, comparator_offset=0.0, release_delay=release_delay,
        pfd_reset=values["pfd_reset"])


def read_loop(folder, names):
    """The loop run's columns with repeated time points dropped."""
    columns = ngspice.read_columns(Path(folder) / "loop.txt", names)
    values = distinct_times(columns["time"], *(columns[name] for name in names))
    return dict(zip(["time"] + names, values))


def timing(simulations, timeline):
    """CPU seconds per output cycle of the last run and the projection to the full run."""
    _, wall, cpu = simulations.times[-1]
    per_cycle = cpu / (timeline.stop * TARGET)
    projected = per_cycle * Timeline().stop * TARGET / 60
    print(f"loop_cpu_s_per_output_cycle = {per_cycle:.4f}")
    print(f"loop_projected_cpu_min = {projected:.1f}")
    if projected > 30:
        print("the full run would exceed 30 CPU minutes at this corner, so the two-run form is needed")
    return projected


def release_check(point, simulations, band, dac_code, code):
    """Ten reference cycles after a synchronous release without a phase step; the first PFD pulse must be
    shorter than one output cycle."""
    timeline = Timeline(step=0.0, stop=Timeline().release + 10 * Timeline().period + 1e-9)
    names = ["ref", "fb", "up", "dn"]
    simulations.run(loop_deck(point, band, dac_code, code, timeline, probes=names), "loop")
    columns = read_loop(simulations.folder, names + ["supply"])
    widths = {}
    for name in ("up", "dn"):
        pulses = pulse_widths(columns["time"], columns[name], point.vdd / 2, timeline.release)
        if not pulses:
            raise ValueError(f"no {name} pulse after the release")
        widths[name] = pulses
        print(f"first_{name}_pulse_ps = {pulses[0][1] * 1e12:.1f}")
        print(f"{name}_pulses = {len(pulses)}")
    ref_edges = measure.crossings(columns["time"], columns["ref"], point.vdd / 2)
    fb_edges = measure.crossings(columns["time"], columns["fb"], point.vdd / 2)
    ref_edges = ref_edges[ref_edges > timeline.release + timeline.period / 4]
    fb_edges = fb_edges[fb_edges > timeline.release]
    if len(fb_edges) == 0:
        raise ValueError("the divider gave no feedback edge after the release")
    _, errors = measure.phase_errors(ref_edges, fb_edges, timeline.period)
    for index, error in enumerate(errors):
        print(f"phase_error_{index + 1}_ps = {error * 1e12:.1f}")
    first = max(widths["up"][0][1], widths["dn"][0][1])
    print(f"first_pulse_ps = {first * 1e12:.1f}")
    print(f"output_cycle_ps = {1e12 / TARGET:.1f}")
    if not first < 1 / TARGET:
        raise ValueError(f"the first PFD pulse, {first * 1e12:.1f} ps, is not shorter than one output cycle")
    return first


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="PNG of the lock transient")
    parser.add_argument("--cycles", type=int, default=None, help="a short loop run of this many output cycles")
    parser.add_argument("--release", action="store_true",
                        help="ten reference cycles after the release, without the phase step")
    parser.add_argument("--codes", type=int, nargs=3, metavar=("BAND", "DAC", "PUMP"), default=None,
                        help="design runs only: skip the block measurements and use these codes")
    parser.add_argument("--stop", type=float, default=None, help="design runs only: end of the loop run in ns")
    args = parser.parse_args(argv)

    point = corner(args.corner)
    folder = ROOT / "build" / "runs" / "loop" / point.name
    if args.release:
        folder = folder / "release"
    elif args.cycles:
        folder = folder / f"cycles{args.cycles}"
    simulations = Simulations(folder)

    if args.codes:
        band, dac_code, code = args.codes
        print(f"band = {band}")
        print(f"dac_code = {dac_code}")
        print(f"pump_code = {code}")
    else:
        values = block_measurements(point, simulations)
        band, dac_code, code = values["band"], values["dac_code"], values["pump_code"]

    if args.release:
        release_check(point, simulations, band, dac_code, code)
        return 0
    if args.cycles:
        timeline = Timeline(stop=args.cycles / TARGET)
        simulations.run(loop_deck(point, band, dac_code, code, timeline), "loop")
        read_loop(folder, ["ref", "fb", "vctrl", "supply"])
        timing(simulations, timeline)
        return 0

    # whole loop
    timeline = Timeline(stop=args.stop * 1e-9) if args.stop else Timeline()
    simulations.run(loop_deck(point, band, dac_code, code, timeline), "loop")
    columns = read_loop(folder, ["ref", "fb", "vctrl", "supply"])
    timing(simulations, timeline)
    figures = lock_figures(columns["time"], columns["ref"], columns["fb"], point.vdd, timeline)
    end = float(columns["time"][-1])
    power = measure.power(columns["time"], -columns["supply"], point.vdd, end - 100e-9, end)
    locked = window_frequency(columns["time"], columns["fb"], point.vdd / 2, end - 100e-9, end) * N
    print(f"locked_frequency_ghz = {locked / 1e9:.5f}")
    print(f"lock_time_ns = {figures['lock_time'] * 1e9:.2f}")
    print(f"static_phase_error_ps = {abs(figures['static_phase_error']) * 1e12:.3f}")
    print(f"static_phase_error_signed_ps = {figures['static_phase_error'] * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    found = np.isfinite(figures["errors"])
    if not args.codes:
        from benches import settling
        preset = tap(dac_code, point.vdd)
        gap, _ = settling.model_gap("transistors", parameters_of(values), band, code, preset, preset,
                                    figures["errors"][:np.flatnonzero(found)[-1] + 1],
                                    figures["static_phase_error"])
        print(f"model_error_pct = {gap * 100:.2f}")
    if args.plot:
        from coctile import plots
        plots.lock_transient(figures["edges"][found], figures["errors"][found], columns["time"],
                             columns["vctrl"], args.plot,
                             f"closed loop on transistors (schematic), {point.name}, {point.temp:g} C, N = {N}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
