import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from coctile import measure, ngspice
from coctile.corners import ROOT, corner as find_corner
from benches import loop

DECK = ROOT / "benches" / "lock_point.sp"
BLOCKS = ["pfd", "cp", "div"]
# reference delays that put the phase error near -12 and +3 ps at tt, either side of the lock point
DELAYS = (1.0837e-9, 1.0687e-9)
PERIOD = 4e-9
# the cycles after the release whose charges are averaged; the first ones carry the release's long pulse
FIRST_CYCLE = 2
# largest steps, each half the one before, and the most that halving may move a converged lock point
STEPS = (8e-12, 4e-12, 2e-12, 1e-12)
# how far past the lock point a third reference delay puts its error
BEYOND = 5e-12
CONVERGED = 0.2e-12


def deck(point, level, code, delay, lead, step):
    """The lock-point deck with the corner's header and blocks and its parameters set."""
    text = DECK.read_text()
    values = {"level": f"{level:.6f}", "delay": f"{delay:.6e}", "lead": f"{lead:.6f}"}
    values.update({f"c{k}": str((code >> k) & 1) for k in range(5)})
    for name, value in values.items():
        text, found = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        if found != 1:
            raise ngspice.SimulationError(f"{DECK} has {found} .param lines for {name}, not one")
    text, found = re.subn(r"(?m)^set largest = \S+$", f"set largest = {step:.4e}", text)
    if found != 1:
        raise ngspice.SimulationError(f"{DECK} has {found} lines setting the largest step, not one")
    title, _, body = text.partition("\n")
    return (title + "\n" + ngspice.header(point) + ngspice.netlist(BLOCKS) + f".include {loop.DRIVERS}\n"
            + ngspice.bias_source() + body)


def cycle_charges(time, ref, fb, current, vdd, period=PERIOD, first=FIRST_CYCLE):
    """(phase error, charge) of each whole reference cycle from the first-th after the first feedback edge: the
    error fb - ref at the pins, the charge the pump put into VCTRL from half a period before each reference edge to
    half a period after."""
    time, current = measure._samples(time, current, ("time", "current"))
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
    charges = []
    for edge in ref_edges:
        inside = (time >= edge - period / 2) & (time <= edge + period / 2)
        charges.append(np.trapezoid(current[inside], time[inside]))
    return errors, np.array(charges)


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


def third_delay(delays, errors, found):
    """The reference delay that puts the error BEYOND past the lock point found from two errors on one side of it,
    on its far side from the nearer of them, or None where the two errors already bracket it; the error falls one
    for one as the reference's delay grows."""
    errors = np.asarray(errors, float)
    if errors.min() <= found <= errors.max():
        return None
    nearest = int(np.argmin(np.abs(errors - found)))
    target = found + np.sign(found - errors[nearest]) * BEYOND
    return float(delays[nearest] - (target - errors[nearest])), nearest


def balance(point, simulations, level, code, lead, step, label=None):
    """The lock point at one largest step, from the two reference delays run side by side, and from a third delay
    where the two errors lie on one side of it."""
    label = label or f"{step * 1e12:g}ps"

    def charge(index, delay):
        name = f"delay{index}_{label}"
        runs = loop.Simulations(simulations.folder / name)
        try:
            runs.run(deck(point, level, code, delay, lead, step), name)
        except ngspice.SimulationError:
            if not ngspice.stopped_on_step(runs.folder, name):
                raise
            # at ff the 8 ps run stopped with a time step too small at ibias, the Newton failure at a detector
            # event that moves with the time points; half the step holds the lock point as well
            print(f"lock_point_{label}_delay{index}_repeated_with_step_ps = {step / 2 * 1e12:g}", flush=True)
            runs.run(deck(point, level, code, delay, lead, step / 2), name)
        columns = ngspice.read_columns(runs.folder / "lock_point.txt", ["ref", "fb", "current"])
        keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
        errors, charges = cycle_charges(columns["time"][keep], columns["ref"][keep], columns["fb"][keep],
                                        columns["current"][keep], point.vdd)
        error, charge_a_cycle = float(np.mean(errors)), float(np.mean(charges))
        print(f"lock_point_{label}_error_{index}_ps = {error * 1e12:.3f}")
        print(f"lock_point_{label}_charge_{index}_fc = {charge_a_cycle * 1e15:.4f}", flush=True)
        return error, charge_a_cycle

    with ThreadPoolExecutor(max_workers=len(DELAYS)) as pool:
        found = list(pool.map(charge, range(len(DELAYS)), DELAYS))
    errors, charges = [error for error, _ in found], [charge_a_cycle for _, charge_a_cycle in found]
    point_error, slope = lock_point(errors, charges)
    # two errors on one side of the lock point put it 1.5 ps off at ff, where the pump's charge bends
    third = third_delay(DELAYS, errors, point_error)
    if third is not None:
        delay, nearest = third
        print(f"lock_point_{label}_outside_ps = {point_error * 1e12:.3f}")
        error, charge_a_cycle = charge(len(DELAYS), delay)
        errors, charges = [errors[nearest], error], [charges[nearest], charge_a_cycle]
        point_error, slope = lock_point(errors, charges)
        if not min(errors) <= point_error <= max(errors):
            raise ValueError(f"the lock point, {point_error * 1e12:.3f} ps, lies outside the errors "
                             f"{errors[0] * 1e12:.3f} and {errors[1] * 1e12:.3f} ps of its third delay")
    print(f"lock_point_{label}_pump_current_ua = {slope * 1e6:.3f}")
    print(f"lock_point_{label}_ps = {point_error * 1e12:.3f}", flush=True)
    return point_error


def halving_moves(steps, points):
    """How far the lock point moves from each step to its half; the steps must halve one after another."""
    steps, points = np.asarray(steps, float), np.asarray(points, float)
    if steps.ndim != 1 or steps.shape != points.shape or steps.size < 2:
        raise ValueError("steps and lock points must be one-dimensional, of one length and at least two")
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(points))):
        raise ValueError("a step or a lock point is not a number")
    if not np.allclose(steps[1:], steps[:-1] / 2, rtol=1e-6, atol=0):
        raise ValueError(f"the steps {steps} do not halve one after another")
    return np.abs(np.diff(points))


def converged_step(steps, points, limit=CONVERGED):
    """The largest step from which every further halving moves the lock point by less than the limit, or None."""
    moves = halving_moves(steps, points)
    found = None
    for step, move in zip(list(steps[:-1])[::-1], moves[::-1]):
        if move >= limit:
            break
        found = float(step)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.lock_point")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--level", type=float, required=True, help="VCTRL in lock, V")
    parser.add_argument("--code", type=int, required=True, help="pump code")
    parser.add_argument("--prescaled-delay", type=float, default=30.0,
                        help="clock to prescaled clock delay of the divider, ps (the phase's lead)")
    parser.add_argument("--steps", type=float, nargs="+", default=[step * 1e12 for step in STEPS],
                        help="largest steps, ps, each half the one before")
    args = parser.parse_args(argv)
    point = find_corner(args.corner, args.temp)
    if not 0 < args.code < 32:
        raise ValueError(f"pump code {args.code} is not 1 to 31")
    lead = args.prescaled_delay * 1e-12 * loop.TARGET / loop.N
    steps = [step * 1e-12 for step in args.steps]
    simulations = loop.Simulations(ngspice.runs("lock_point") / f"{point.name}_{point.temp:g}")
    points = [balance(point, simulations, args.level, args.code, lead, step) for step in steps]
    for step, move in zip(steps, halving_moves(steps, points)):
        print(f"lock_point_halving_from_{step * 1e12:g}ps_moves_ps = {move * 1e12:.3f}")
    found = converged_step(steps, points)
    print(f"lock_point_converged_step_ps = {found * 1e12:g}" if found else "lock_point_converged_step_ps = none")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError) as error:
        print(f"lock point bench failed: {error}", file=sys.stderr)
        sys.exit(1)
