import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from coctile import measure, ngspice
from coctile.corners import ROOT, corner as find_corner
from benches import loop

DECK = ROOT / "benches" / "lock_point.sp"
BLOCKS = ["pfd", "cp", "lf", "dac", "tsense", "cmp", "reg", "div"]
PERIOD = 4e-9
# the cycles after the first feedback edge whose charges are averaged; a cycle's charge takes in what C2 gained over
# it, so the ripple that VCTRL has not yet settled over R1 C2 is not lost, and from the first whole cycle on the
# point lies within 0.1 ps of that of the fifth and sixth at tt (without C2's share the third lay 0.18 ps short)
FIRST_CYCLE = 1
# the reference delay at which the error would be zero with no divider delay, less the divider's prescaled delay of
# the held-rail runs and the settling run's own output stage delay, and the errors' distance either side of the
# target: in runs of this deck at tt with nothing changed but the delays, the origin came out at 1.0208 ns, as in
# the deck that held VCTRL (1.0210 ns at tt and ss, 1.0205 ns at ff), or 11 ps earlier (see the design note on the
# lock point's leak), so the bench takes the middle and a distance that brackets the target in both cases
ORIGIN = 1.0153e-9
SPREAD = 16e-12
# the most that halving the step may move a converged lock point
CONVERGED = 0.2e-12
# trap's damping for a run that stops with a time step too small, as the wake's start-up runs use it
DAMPING = 0.45


def deck(point, level, code, dac_code, ring_current, delay, lead, step):
    """The lock-point deck with the corner's header and blocks and its parameters set; ring_current holds the
    ring's fitted rail current against VREG, highest power first, a line or a parabola."""
    ring_current = [float(value) for value in ring_current]
    if len(ring_current) not in (2, 3) or not all(np.isfinite(ring_current)):
        raise ValueError(f"the ring's current needs two or three finite coefficients, not {ring_current}")
    ring_current = [0.0] * (3 - len(ring_current)) + ring_current
    values = {"level": f"{level:.6f}", "delay": f"{delay:.6e}", "lead": f"{lead:.6f}"}
    values.update({f"c{k}": str((code >> k) & 1) for k in range(5)})
    values.update({f"d{k}": str((dac_code >> k) & 1) for k in range(6)})
    values.update({f"ring{2 - k}": f"{value:.9e}" for k, value in enumerate(ring_current)})
    text = ngspice.with_parameters(DECK.read_text(), values, DECK)
    text, found = re.subn(r"(?m)^set largest = \S+$", f"set largest = {step:.4e}", text)
    if found != 1:
        raise ngspice.SimulationError(f"{DECK} has {found} lines setting the largest step, not one")
    title, _, body = text.partition("\n")
    return (title + "\n" + ngspice.header(point) + ngspice.netlist(BLOCKS) + f".include {loop.DRIVERS}\n"
            + ngspice.bias_source() + body)


def whole_cycles(time, ref, fb, vdd, period=PERIOD, first=FIRST_CYCLE):
    """(reference edges, phase errors) of each whole reference cycle from the first-th after the first feedback
    edge, the error fb - ref at the pins."""
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    if len(fb_edges) == 0:
        raise ValueError("no feedback edge")
    ref_edges = ref_edges[ref_edges > fb_edges[0] - period / 2]
    ref_edges = ref_edges[first:]
    ref_edges = ref_edges[ref_edges + period / 2 < time[-1]]
    if len(ref_edges) < 2:
        raise ValueError(f"{len(ref_edges)} whole reference cycles after the first feedback edges; two are needed")
    _, errors = measure.phase_errors(ref_edges, fb_edges, period)
    if not np.all(np.isfinite(errors)):
        raise ValueError("a reference edge has no feedback edge within half a period")
    return ref_edges, errors


def vctrl_capacitance(point):
    """The filter's C2 at the corner with the wire on VCTRL."""
    return loop.C2 * point.cscale + point.cwire


def cycle_charges(time, ref, fb, current, vctrl, capacitance, vdd, period=PERIOD, first=FIRST_CYCLE):
    """(phase error, charge) of each whole reference cycle (whole_cycles): the charge that the holding source
    took from half a period before each reference edge to half a period after, and what the capacitance on VCTRL
    gained over the same stretch."""
    time, current = measure._samples(time, current, ("time", "current"))
    _, vctrl = measure._samples(time, vctrl, ("time", "vctrl"))
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise ValueError(f"the capacitance on VCTRL, {capacitance}, is not positive")
    ref_edges, errors = whole_cycles(time, ref, fb, vdd, period, first)
    charges = []
    for edge in ref_edges:
        inside = (time >= edge - period / 2) & (time <= edge + period / 2)
        gained = np.interp(edge + period / 2, time, vctrl) - np.interp(edge - period / 2, time, vctrl)
        charges.append(np.trapezoid(current[inside], time[inside]) + capacitance * gained)
    return errors, np.array(charges)


def cycle_mean(time, ref, fb, signal, vdd, period=PERIOD, first=FIRST_CYCLE):
    """Mean of a node over the same whole reference cycles."""
    time, signal = measure._samples(time, signal, ("time", "signal"))
    ref_edges, _ = whole_cycles(time, ref, fb, vdd, period, first)
    inside = (time >= ref_edges[0] - period / 2) & (time <= ref_edges[-1] + period / 2)
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def lock_point(errors, charges):
    """The phase error at which the pump's net charge a cycle is zero, by a line through (error, charge) points at
    two or more errors; it is the static phase error of a loop whose filter takes no other current."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise ValueError("errors and charges must be one-dimensional, of one length and at least two")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("an error or a charge is not a number")
    if np.ptp(errors) < 1e-12:
        raise ValueError("the errors must spread over at least 1 ps")
    slope, offset = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise ValueError("the pump's charge does not rise with the phase error")
    return float(-offset / slope), float(slope)


def bracket_delays(target, divider_delay, origin=ORIGIN, spread=SPREAD):
    """The two reference delays that put the error spread either side of target, the first below it; the error
    falls one for one as the reference's delay grows, and is zero at the origin plus the divider's delay."""
    for name, value in (("target", target), ("divider delay", divider_delay)):
        if not np.isfinite(value):
            raise ValueError(f"the {name} is not a number")
    if not 0 < divider_delay < PERIOD / 4:
        raise ValueError(f"a divider delay of {divider_delay * 1e12:.1f} ps is not between 0 and a quarter period")
    zero = origin + divider_delay
    return zero - (target - spread), zero - (target + spread)


def implied_point(error, charge, slope):
    """The lock point that one delay's (error, charge) gives on a line of the slope."""
    if not (np.isfinite(error) and np.isfinite(charge)) or not slope > 0:
        raise ValueError("an error or charge is not a number, or the slope is not positive")
    return float(error - charge / slope)


def halving_move(full, half, slope):
    """How far the lock point moves when one delay's (error, charge) at a step is replaced by its run at half the
    step, on the slope of the full step's line."""
    return abs(implied_point(*half, slope) - implied_point(*full, slope))


def at_point(errors, values, found):
    """A value read at the lock point along the line through its values at the two errors."""
    errors, values = np.asarray(errors, float), np.asarray(values, float)
    if errors.shape != (2,) or values.shape != (2,) or abs(errors[1] - errors[0]) < 1e-12:
        raise ValueError("two values at two errors at least 1 ps apart are needed")
    return float(values[0] + (values[1] - values[0]) * (found - errors[0]) / (errors[1] - errors[0]))


def delay_run(point, simulations, level, code, dac_code, ring_current, lead, delay, step, name):
    """One delay at one largest step: (error, charge a cycle, VCTRL, VREG); a run that stops with a time step too
    small goes again at the same step with trap's damping."""
    runs = loop.Simulations(simulations.folder / name)
    text = deck(point, level, code, dac_code, ring_current, delay, lead, step)
    try:
        runs.run(text, name)
    except ngspice.SimulationError:
        if not ngspice.stopped_on_step(runs.folder, name):
            raise
        print(f"{name}_repeated_with_damping = {DAMPING:g}", flush=True)
        runs.run(ngspice.damped(text, f"xmu={DAMPING:g}", DECK), name)
    columns = ngspice.read_columns(runs.folder / "lock_point.txt", ["ref", "fb", "current", "vctrl", "vreg"])
    keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
    columns = {key: values[keep] for key, values in columns.items()}
    errors, charges = cycle_charges(columns["time"], columns["ref"], columns["fb"], columns["current"],
                                    columns["vctrl"], vctrl_capacitance(point), point.vdd)
    vctrl, vreg = (cycle_mean(columns["time"], columns["ref"], columns["fb"], columns[key], point.vdd)
                   for key in ("vctrl", "vreg"))
    error, charge_a_cycle = float(np.mean(errors)), float(np.mean(charges))
    print(f"{name}_error_ps = {error * 1e12:.3f}")
    print(f"{name}_charge_fc = {charge_a_cycle * 1e15:.4f}", flush=True)
    return error, charge_a_cycle, vctrl, vreg


def balance(point, simulations, level, code, dac_code, ring_current, lead, delays, step):
    """The lock point at one largest step from the two reference delays run side by side, the delay nearest it run
    again at half the step, and the lock point's state; the two errors must bracket the point and the halving must
    move it by less than CONVERGED for it to stand."""

    def run(index, delay, at=step):
        return delay_run(point, simulations, level, code, dac_code, ring_current, lead, delay, at,
                         f"lock_point_{at * 1e12:g}ps_delay{index}")

    with ThreadPoolExecutor(max_workers=len(delays)) as pool:
        found = list(pool.map(run, range(len(delays)), delays))
    errors, charges = [run[0] for run in found], [run[1] for run in found]
    point_error, slope = lock_point(errors, charges)
    nearest = int(np.argmin(np.abs(np.array(errors) - point_error)))
    half = run(nearest, delays[nearest], step / 2)
    move = halving_move(found[nearest][:2], half[:2], slope)
    inside = min(errors) <= point_error <= max(errors)
    result = {"point": point_error, "slope": slope, "move": move, "inside": inside,
              "converged": move < CONVERGED, "errors": errors, "level": level,
              "origin": float(np.mean([error + delay for error, delay in zip(errors, delays)])),
              "vctrl": at_point(errors, [run[2] for run in found], point_error),
              "vreg": at_point(errors, [run[3] for run in found], point_error)}
    print(f"lock_point_origin_ns = {result['origin'] * 1e9:.5f}")
    print(f"lock_point_pump_current_ua = {slope * 1e6:.3f}")
    print(f"lock_point_inside = {int(inside)}")
    print(f"lock_point_halving_move_ps = {move * 1e12:.3f}")
    print(f"lock_point_vctrl_v = {result['vctrl']:.6f}")
    print(f"lock_point_vreg_v = {result['vreg']:.6f}")
    print(f"lock_point_ps = {point_error * 1e12:.3f}", flush=True)
    if not inside:
        print(f"the lock point, {point_error * 1e12:.3f} ps, lies outside its delays' errors "
              f"{min(errors) * 1e12:.3f} to {max(errors) * 1e12:.3f} ps", file=sys.stderr)
    if not result["converged"]:
        print(f"halving the step from {step * 1e12:g} ps moves the lock point by {move * 1e12:.3f} ps, "
              f"{CONVERGED * 1e12:g} ps or more", file=sys.stderr)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.lock_point")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--level", type=float, required=True, help="vc1 in lock, V")
    parser.add_argument("--code", type=int, required=True, help="pump code")
    parser.add_argument("--dac-code", type=int, required=True, help="the DAC's preset code")
    parser.add_argument("--ring-current", type=float, nargs="+", required=True,
                        help="the ring's rail current against VREG, A, highest power first")
    parser.add_argument("--prescaled-delay", type=float, default=30.0,
                        help="clock to prescaled clock delay of the divider, ps (the phase's lead)")
    parser.add_argument("--stage-delay", type=float, default=21.0, help="the divider's output stage delay, ps")
    parser.add_argument("--target", type=float, default=0.0, help="the error that the delays bracket, ps")
    parser.add_argument("--step", type=float, default=8.0, help="largest step, ps; its half is run too")
    args = parser.parse_args(argv)
    point = find_corner(args.corner, args.temp)
    if not 0 < args.code < 32:
        raise ValueError(f"pump code {args.code} is not 1 to 31")
    lead = args.prescaled_delay * 1e-12 * loop.TARGET / loop.N
    delays = bracket_delays(args.target * 1e-12, (args.prescaled_delay + args.stage_delay) * 1e-12)
    simulations = loop.Simulations(ngspice.runs("lock_point") / f"{point.name}_{point.temp:g}")
    balance(point, simulations, args.level, args.code, args.dac_code, args.ring_current, lead, delays,
            args.step * 1e-12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError) as error:
        print(f"lock point bench failed: {error}", file=sys.stderr)
        sys.exit(1)
