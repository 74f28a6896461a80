import argparse
import dataclasses
import re
from pathlib import Path

import numpy as np

from benches import dac, loop, wake
from coctile import loopmodel, measure as waveform, ngspice, releasemeasure
from coctile.corners import ROOT, corner as find_corner

DECK = ROOT / "benches" / "wake_release.sp"
BLOCKS = loop.BLOCKS + ["coctile"]
SIGNALS = ("ref", "fb", "reg_en", "preset", "vctrl", "vc1", "tap", "vreg", "vbn", "clkout")
RUNS = ngspice.runs("wake_release")
RATIO = 12
PERIOD = 4e-9
# the request cycle and the wake cycles from the regulator's enable to the release, as the deck's defaults set them
REQUEST_CYCLES = 1
WAKE_CYCLES = 16
CYCLES = 20
# the state at the release is read once the preset's switches have opened, as the short runs read it
AFTER = wake.AFTER
# the tap's level over the stretch before the release
STRETCH = wake.STRETCH
# the loop decks' largest step; a run that stops with a time step too small goes again once at 3 ps, the cure of
# the ten-cycle loop deck at ff, and a failed operating point once with 1 gohm on every node in place of 10 gohm
STEP = 4e-12
RETRY_STEP = 3e-12
SHUNTS = (1e10, 1e9)


def compose(point, parameters):
    """The deck with the point's header, the blocks and the analog top, the kit cells, the bias source and the
    bench drivers after its title line, and the given values in place of its own .param entries."""
    text = ngspice.with_parameters(DECK.read_text(), parameters, DECK)
    title, _, body = text.partition("\n")
    parts = [title, ngspice.header(point), ngspice.netlist(BLOCKS), ngspice.kit_cells(loop.kit_cells_used()),
             ngspice.bias_source(), wake.DRIVERS.read_text()]
    return "\n".join(part.rstrip() for part in parts) + "\n" + body


def folder_of(point, band, code, held, stop=None):
    name = f"band{band}_held{held}_code{code}" + ("" if stop is None else f"_{stop * 1e9:g}ns")
    return RUNS / point.name / f"{point.temp:g}C" / name


def written(point, band, code, held):
    """The folder and log of the last whole run at the point, which must have reached its end."""
    folder = folder_of(point, band, code, held)
    log = folder / "release.log"
    if not log.is_file() or ngspice.DONE not in log.read_text():
        raise ngspice.SimulationError(f"there is no finished run in {folder}")
    return folder, log.read_text()


def simulate(point, band, code, pump, held, stop=None):
    """The run at the point, held on the DAC through standby with the held nodes at its tap, within 0.3 mV of where
    100 us of standby leave them, and the request loading code; stop, in s,
    cuts it short for a timing. Returns (folder, log, CPU seconds of its runs, step)."""
    parameters = {**wake.bits("band", band, 3), **wake.bits("icp", pump, 5), **wake.bits("d", code, 6),
                  **wake.bits("held", held, 6), "request": REQUEST_CYCLES, "wake": WAKE_CYCLES, "after": CYCLES + 0.5,
                  "vctrl_start": f"{dac.tap(held):.6f}", "vc1_start": f"{dac.tap(held):.6f}"}
    if stop is not None:
        parameters["tstop"] = f"{stop:.6e}"
    folder = folder_of(point, band, code, held, stop)
    spent = 0.0
    trials = [(STEP, SHUNTS[0])]
    while trials:
        step, shunt = trials.pop(0)
        text = compose(point, {**parameters, "tstep": f"{step:.3e}"})
        deck, found = re.subn(r"(?m)^(\.options .*rshunt=)\S+", rf"\g<1>{shunt:.0e}", text)
        if found != 1:
            raise ngspice.SimulationError(f"{DECK} sets rshunt on {found} .options lines, not one")
        before = ngspice.spent_here()
        try:
            log = ngspice.run(deck, folder, "release")
            spent += ngspice.spent_here() - before
            return folder, log, spent, step
        except ngspice.SimulationError:
            spent += ngspice.spent_here() - before
            written = folder / "release.log"
            text = written.read_text().lower() if written.exists() else ""
            if wake.NO_OPERATING_POINT in text and shunt != SHUNTS[-1]:
                trials.append((step, SHUNTS[-1]))
            elif "timestep too small" in text and wake.NO_OPERATING_POINT not in text and step != RETRY_STEP:
                trials.append((RETRY_STEP, shunt))
            else:
                raise


def analyse(columns, vdd, count=CYCLES):
    """The cycles after the release and the state there, from the run's record."""
    time = columns["time"]
    enables = waveform.crossings(time, columns["reg_en"], vdd / 2, rising=True)
    falls = waveform.crossings(time, columns["preset"], vdd / 2, rising=False)
    if len(enables) != 1 or len(falls) != 1:
        raise ValueError(f"reg_en rose {len(enables)} times and preset fell {len(falls)} times, not once each")
    enable, fall = float(enables[0]), float(falls[0])
    reference = waveform.crossings(time, columns["ref"], vdd / 2, rising=True)
    before = reference[reference < fall]
    if not len(before) or fall - before[-1] > PERIOD / 4:
        raise ValueError("the preset does not fall just after a reference edge")
    release = float(before[-1])
    if abs(release - enable - (REQUEST_CYCLES + WAKE_CYCLES) * PERIOD) > PERIOD / 4:
        raise ValueError(f"the release edge lies {(release - enable) * 1e9:.3f} ns after the enable, not "
                         f"{(REQUEST_CYCLES + WAKE_CYCLES) * PERIOD * 1e9:.0f} ns")
    feedback = waveform.crossings(time, columns["fb"], vdd / 2, rising=True)
    found = releasemeasure.cycles(reference, feedback, release, PERIOD, count)
    ring = waveform.crossings(time, columns["clkout"], vdd / 2, rising=True)
    rings = releasemeasure.ring_errors(ring, release, PERIOD, RATIO, count)
    moment = fall + AFTER
    held = (time > fall - STRETCH) & (time < fall)
    if held.sum() < 2:
        raise ValueError("the record holds too few samples before the release")
    tap = float(np.mean(columns["tap"][held]))
    state = {name: float(np.interp(moment, time, columns[name])) for name in ("vctrl", "vc1", "vreg", "vbn")}
    last = releasemeasure.turns_over(ring, [release - PERIOD], [release])[0] / PERIOD
    return {"enable": enable, "release": release, "cycles": found, "ring_errors": rings, "tap": tap,
            "ring_before_release_ghz": last / 1e9, **state}


def settled(errors, ends, lead):
    """The model's rule on the cycles, with the time from the enable to the end of the last cycle outside; lead is
    the release edge's time after the enable."""
    rule = releasemeasure.settling(errors, ends, loopmodel.RELOCK_TOLERANCE, loopmodel.SETTLED_CYCLES)
    return rule, lead + rule.last_outside


def model_wake(path, band, code, pump, vctrl, vc1, count=CYCLES):
    """The model's wake on the parameters at path from the release state, VCTRL and vc1 less the code's tap in V,
    with the ring settled on its rail: (count + 1 cycles from the release, the last opening on the count-th
    reference edge after it, seconds from the release to within the tolerance for good, or None where the horizon
    ends first, and the parameters)."""
    parameters = loopmodel.Parameters.from_json(path)
    entry = dataclasses.replace(loopmodel.calibrate(parameters, RATIO), band=band, pump_code=pump)
    release = loopmodel.Release(vctrl=vctrl, vc1=vc1)
    horizon = 1.5e-6
    seconds, cycles = loopmodel.wake(parameters, entry, code, release, horizon=horizon, latency=0)
    after = seconds - loopmodel.WAKE_CYCLES / parameters.fref
    if len(cycles) < count + 1:
        raise ValueError(f"the model's wake gave {len(cycles)} cycles, not {count + 1}")
    return cycles[:count + 1], (None if after >= horizon * (1 - 1e-9) else after), parameters


def percent(value):
    return "none" if value is None else f"{value * 100:+.4f}"


def main():
    parser = argparse.ArgumentParser(description="the whole IP's wake on transistors through the release")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--code", type=int, default=None, help="the target entry's code (default the N = 12 entry's)")
    parser.add_argument("--held", type=int, default=None, help="the code held through standby (default --code)")
    parser.add_argument("--parameters", type=Path, default=None,
                        help="model parameters of the point (JSON) for the model's wake beside the run")
    parser.add_argument("--stop", type=float, default=None, help="a run this many ns long, for its CPU alone")
    parser.add_argument("--reread", action="store_true",
                        help="measure the record of the last whole run at the point again instead of running it")
    arguments = parser.parse_args()
    point = find_corner(arguments.corner, arguments.temp)
    band, code, pump = wake.entry(point)
    code = code if arguments.code is None else arguments.code
    held = code if arguments.held is None else arguments.held
    print(f"# {point.name} {point.temp:g} C, band {band}, held code {held} ({dac.tap(held):.4f} V), "
          f"code {code} ({dac.tap(code):.4f} V), pump code {pump}")
    stop = None if arguments.stop is None else arguments.stop * 1e-9
    if arguments.reread:
        folder, log = written(point, band, code, held)
        spent = 0.0
        print(f"# the record in {folder} measured again; cpu_minutes below leaves out its run")
    else:
        folder, log, spent, step = simulate(point, band, code, pump, held, stop)
        print(f"step_ps = {step * 1e12:g}")
    points = re.search(r"(?m)^Transient timepoints = (\d+)$", log)
    if points:
        print(f"points = {int(points[1])}")
    if stop is not None:
        print(f"cpu_seconds_per_ns = {spent / (stop * 1e9):.4g}")
        print(f"cpu_minutes = {spent / 60:.3f}")
        return
    columns = wake.read_record(folder / "release.txt", SIGNALS)
    try:
        found = analyse(columns, point.vdd)
    except ValueError as problem:
        raise ngspice.SimulationError(f"{folder / 'release.txt'}: {problem}") from None
    lead = found["release"] - found["enable"]
    fed = found["cycles"]
    for name in ("vctrl", "vc1"):
        print(f"{name}_release = {found[name]:.6g}")
        print(f"{name}_error_release_lsb = {(found[name] - found['tap']) / dac.lsb():.4g}")
    print(f"tap_release = {found['tap']:.6g}")
    print(f"vreg_release = {found['vreg']:.6g}")
    print(f"ring_before_release_ghz = {found['ring_before_release_ghz']:.6g}")
    print(f"release_after_enable_ns = {lead * 1e9:.4f}")
    model = None
    if arguments.parameters is not None:
        model = model_wake(arguments.parameters, band, code, pump, found["vctrl"] - found["tap"],
                           found["vc1"] - found["tap"])
    print("# cycle, feedback period error (%), frequency error from the feedback period (%), ring's mean frequency "
          "error over the reference cycle (%), phase error (ps)" + (", model's frequency error (%), model's phase "
                                                                    "error (ps)" if model else ""))
    for cycle, ring in zip(fed, found["ring_errors"]):
        line = (f"# {cycle.index:2d} {percent(cycle.period_error):>9} {percent(cycle.frequency_error):>9} "
                f"{percent(ring):>9} {cycle.phase_error * 1e12:+9.2f}")
        if model:
            # the model's cycle k ends on the k-th reference edge, and its phase error is that of the next cycle,
            # which opens there
            modelled, opened = model[0][cycle.index - 1], model[0][cycle.index]
            target = RATIO * model[2].fref
            line += f" {percent(modelled.frequency / target - 1):>9} {opened.phase_error * 1e12:+9.2f}"
        print(line)
    for cycle, ring in zip(fed, found["ring_errors"]):
        tag = f"cycle{cycle.index:02d}"
        if cycle.period is not None:
            print(f"{tag}_period_error_pct = {cycle.period_error * 100:.6g}")
            print(f"{tag}_frequency_error_pct = {cycle.frequency_error * 100:.6g}")
        print(f"{tag}_ring_error_pct = {ring * 100:.6g}")
        print(f"{tag}_phase_error_ps = {cycle.phase_error * 1e12:.6g}")
    for name, errors in (("", [cycle.frequency_error for cycle in fed]), ("ring_", found["ring_errors"])):
        rule, moment = settled(errors, [cycle.end for cycle in fed], lead)
        print(f"{name}last_outside_ns = {moment * 1e9:.4g}")
        print(f"{name}cycles_outside = {rule.outside}")
        print(f"{name}final_cycles_within_quarter = {rule.inside_quarter}")
        print(f"{name}settled_for_good = {int(rule.for_good)}")
        if rule.for_good:
            print(f"{name}wake_ns = {moment * 1e9:.4g}")
        else:
            print(f"# {name or 'feedback '}cycles: the run is too short to show the frequency within "
                  f"{loopmodel.RELOCK_TOLERANCE * 100:g}% for good, which the model's rule takes from "
                  f"{loopmodel.SETTLED_CYCLES} cycles in a row within a quarter of it")
    if model:
        cycles, after, parameters = model
        target = RATIO * parameters.fref
        for index, cycle in enumerate(cycles[:-1]):
            print(f"model_cycle{index + 1:02d}_frequency_error_pct = {(cycle.frequency / target - 1) * 100:.6g}")
            print(f"model_cycle{index + 1:02d}_phase_error_ps = {cycles[index + 1].phase_error * 1e12:.6g}")
        cycles = cycles[:-1]
        errors = [cycle.frequency / target - 1 for cycle in cycles]
        rule, moment = settled(errors, [cycle.time for cycle in cycles], (REQUEST_CYCLES + WAKE_CYCLES) * PERIOD)
        print(f"model_last_outside_ns = {moment * 1e9:.4g}")
        print(f"model_final_cycles_within_quarter = {rule.inside_quarter}")
        if after is None:
            print("# the model's wake does not settle inside its horizon")
        else:
            print(f"model_wake_ns = {((REQUEST_CYCLES + WAKE_CYCLES) * PERIOD + after) * 1e9:.4g}")
    else:
        print("# no model parameters given, so no model wake beside the run")
    print(f"cpu_minutes = {(spent + ngspice.own_cpu()) / 60:.3f}")


if __name__ == "__main__":
    main()
