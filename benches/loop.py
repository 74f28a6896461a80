import argparse
import math
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from coctile import loopcalc, measure, ngspice
from coctile.corners import ROOT, corner
from benches.timeline import Timeline, distinct_times, lock_figures, pwl_clock, pwl_step

BLOCKS = ["pfd", "cp", "lf", "reg", "ring", "buf", "div", "dac", "cmp"]
BENCH_CELLS = ["BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"]
N = 12
TARGET = 3.0e9
R1 = 2.5e3
C1 = 44e-12
C2 = 1.1e-12
IBIAS = 10e-6
FIRST_BAND = 1
KVCO_CODES = (13, 51)
WINDOW = (0.32, 0.46)
MIDDLE = 0.39
STEPS_PER_CYCLE = 50
LONGEST_STEP = 4e-12
# the ring-gain run at tt stopped at 4 ps with a time step too small at ibias
BLOCK_STEP = 2e-12
REG_STEP = 10e-3


def tap(code, vdd):
    """DAC tap voltage of a code; the string is ratiometric to the supply."""
    if not 0 <= code <= 63 or int(code) != code:
        raise ValueError(f"DAC code {code} is not a whole number from 0 to 63")
    return (0.32 + code * 0.14 / 63) * vdd / 0.70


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


def preset_code(level, vdd):
    """Nearest DAC code to a VCTRL level."""
    code = round((level * 0.70 / vdd - 0.32) / (0.14 / 63))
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
        wall, before = clock.perf_counter(), os.times()
        log = ngspice.run(deck, self.folder, name)
        after = os.times()
        cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.times.append((name, clock.perf_counter() - wall, cpu))
        print(f"sim_{name}_wall_s = {self.times[-1][1]:.1f}", flush=True)
        print(f"sim_{name}_cpu_s = {cpu:.1f}", flush=True)
        return log


def bias_lines(code):
    """Supply, the 10 uA input bias and a pump with UP and DN off, for the block runs that need vbn."""
    icp = " ".join(bits(code, 5))
    return f"""Vdd vdd 0 {{vdd}}
Vaux aux 0 {{vdd}}
Ibias vdd ibias {IBIAS}
Cibias ibias 0 2f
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


def header(point, title):
    return (f"coctile {title}\n" + ngspice.header(point) + ngspice.netlist(BLOCKS)
            + ngspice.kit_cells(kit_cells_used()))


KVCO_SETTLE = 25e-9
KVCO_MEASURE = 10e-9


def kvco_deck(point, band, levels, code):
    edges = []
    for index, level in enumerate(levels):
        start = index * (KVCO_SETTLE + KVCO_MEASURE)
        edges += [f"{start:.6e} {level:.6f}" if index == 0 else f"{start + 20e-12:.6e} {level:.6f}",
                  f"{start + KVCO_SETTLE + KVCO_MEASURE:.6e} {level:.6f}"]
    stop = len(levels) * (KVCO_SETTLE + KVCO_MEASURE)
    step = max_step(longest=BLOCK_STEP)
    return header(point, f"ring gain, band {band}") + bias_lines(code) + f"""Vctrl vctrl 0 pwl({' '.join(edges)})
{oscillator_lines(band, levels[0])}
.save v(clkout)
.options method=trap
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
wrdata kvco_band{band}.txt v(clkout)
echo coctile_run_complete
.endc
.end
"""


def measure_bands(point, simulations, code, start=FIRST_BAND):
    """Walk the bands from start until two measured bands bracket the middle of the window."""
    levels = [tap(c, point.vdd) for c in KVCO_CODES]
    points = {}
    band = start
    while band is not None:
        simulations.run(kvco_deck(point, band, levels, code), f"kvco_band{band}")
        columns = ngspice.read_columns(simulations.folder / f"kvco_band{band}.txt", ["clkout"])
        points[band] = []
        for index, level in enumerate(levels):
            stop = (index + 1) * (KVCO_SETTLE + KVCO_MEASURE)
            hertz = window_frequency(columns["time"], columns["clkout"], point.vdd / 2, stop - KVCO_MEASURE, stop)
            points[band].append((level, hertz))
            print(f"band{band}_f_{KVCO_CODES[index]}_ghz = {hertz / 1e9:.4f}")
        band = next_band(points)
    return points


def pump_deck(point, code, level):
    icp = " ".join(bits(code, 5))
    return header(point, "pump current") + f"""Vdd vdd 0 {{vdd}}
Iup_bias vdd ibias_up {IBIAS}
Idn_bias vdd ibias_dn {IBIAS}
Cup_bias ibias_up 0 2f
Cdn_bias ibias_dn 0 2f
Xup vdd 0 0 vdd out_up ibias_up {icp} vdd vbn_up vdd 0 cp
Xdn 0 vdd vdd 0 out_dn ibias_dn {icp} vdd vbn_dn vdd 0 cp
Vup out_up 0 {level:.6f}
Vdn out_dn 0 {level:.6f}
.control
op
let icp_up = i(vup)
let icp_dn = -i(vdn)
echo "icp_up = $&icp_up"
echo "icp_dn = $&icp_dn"
echo coctile_run_complete
.endc
.end
"""


def measure_pump(point, simulations, code, level):
    values = ngspice.values(simulations.run(pump_deck(point, code, level), f"pump_code{code}"))
    if "icp_up" not in values or "icp_dn" not in values:
        raise ngspice.SimulationError("the pump run printed no current")
    up, down = values["icp_up"], values["icp_dn"]
    if up <= 0 or down <= 0:
        raise ngspice.SimulationError(f"pump code {code} gives UP {up * 1e6:.2f} uA and DN {down * 1e6:.2f} uA")
    return up, down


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


def loop_front(point, dac_code, pump_code, timeline):
    """Supplies, bias, reference, synchronous release, preset, and the blocks ahead of the regulator."""
    vdd = point.vdd
    reference = pwl_clock(timeline.reference_edges(), timeline.period, timeline.stop, vdd)
    preset = pwl_step(timeline.preset_end, vdd, 0.0, timeline.stop)
    request = pwl_step(timeline.request, 0.0, vdd, timeline.stop)
    # the whole loop has no operating point that ngspice finds, so it powers up from zero with the
    # supplies ramped over the first 0.5 ns and the filter and rail started at the preset level
    return f"""Vdd vdd 0 pwl(0 0 0.5n {{vdd}})
Vaux aux 0 pwl(0 0 0.5n {{vdd}})
Ibias vdd ibias {IBIAS}
Cibias ibias 0 2f

* reference and synchronous release
Vreference reference_source 0 pwl({reference})
Xreference_first 0 aux reference_source reference_mid BUFx2_ASAP7_75t_R
Xreference_second 0 aux reference_mid ref BUFx2_ASAP7_75t_R
Vrequest request_source 0 pwl({request})
Rrequest request_source request 1k
Xrelease 0 aux ref request rst DFFHQNx1_ASAP7_75t_R

* preset
Vpreset preset_source 0 pwl({preset})
Rpreset preset_source preset 1k

* loop
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl ibias {' '.join(bits(pump_code, 5))} vdd vbn vdd 0 cp
Xlf vctrl vc1 0 lf
Xdac {' '.join(bits(dac_code, 6))} preset preset 0 vctrl vc1 tap vdd 0 dac
Xcmp tap vctrl 0 0 decision decisionb vdd 0 cmp
"""


def loop_deck(point, band, dac_code, pump_code, timeline, probes=("ref", "fb", "vctrl")):
    """Every block on transistors, started from the preset codes, released on one reference edge."""
    step = max_step()
    saved = " ".join(f"v({name})" for name in probes)
    return header(point, "closed loop") + loop_front(point, dac_code, pump_code, timeline) + f"""\
{loop_oscillator(band, tap(dac_code, point.vdd))}
.save {saved} i(vdd)
.options method=trap
.tran {step:.4e} {timeline.stop:.6e} 0 {step:.4e} uic
.control
run
wrdata loop.txt {saved} i(vdd)
echo coctile_run_complete
.endc
.end
"""


def block_measurements(point, simulations):
    """Band, preset code and pump code from Kvco, Icp and Hreg measured at the corner."""
    first_code = 14
    points = measure_bands(point, simulations, first_code)
    band, level, kvco = band_choice(points)
    dac_code = preset_code(level, point.vdd)
    r1 = R1 * point.rscale
    code = loopcalc.pump_code(kvco, r1, N)
    up, down = measure_pump(point, simulations, code, level)
    # the measured unit current replaces the nominal one, as the loop-gain calibration would see it
    unit = (up + down) / 2 / code
    measured_code = loopcalc.pump_code(kvco, r1, N, unit=unit)
    if measured_code != code:
        code = measured_code
        up, down = measure_pump(point, simulations, code, level)
    icp = (up + down) / 2
    reg_f3db = measure_regulator(point, simulations, band, level, code)
    loop = loopcalc.Loop(icp, r1, C1 * point.cscale, C2 * point.cscale, kvco, N, reg_f3db=reg_f3db)
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"band = {band}")
    print(f"preset_level_v = {level:.4f}")
    print(f"dac_code = {dac_code}")
    print(f"pump_code = {code}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"icp_mismatch_pct = {(up - down) / icp * 100:.2f}")
    print(f"reg_f3db_mhz = {reg_f3db / 1e6:.1f}")
    print(f"bandwidth_mhz = {loopcalc.unity_gain_frequency(loop) / 1e6:.3f}")
    print(f"phase_margin_deg = {loopcalc.phase_margin(loop):.2f}")
    return band, dac_code, code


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
        band, dac_code, code = block_measurements(point, simulations)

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
    if args.plot:
        from coctile import plots
        found = np.isfinite(figures["errors"])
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
