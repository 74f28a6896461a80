import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import pfd
from coctile import dacmeasure, mismatch, ngspice
from coctile.corners import ROOT, corner as find_corner

# fixed seeds; their count is set by the bench's CPU budget of about 5 minutes at tt
SEEDS = (1, 2, 3, 4, 5, 6)
# seeded cells, each with its own generator (coctile.mismatch.generator); the decks' own drivers and loads stay
# nominal, but the detector's load is the seeded pump
CELLS = ("pfd", "cp", "reg", "cmp")
# the detector's deck is the model bench's, with the seeded pump on its outputs
DECKS = {name: ROOT / "benches" / f"mismatch_{name}.sp" for name in ("delvtrand", "pump", "reg", "cmp")}
DECKS["pfd"] = pfd.COINCIDENT
# the locked point at 3.0 GHz of the loop bench at tt (doc/design/settling.md): band 1, DAC code 36, pump code 9
LOCK_LEVEL = 0.399
PUMP_CODE = 9
WINDOW = (0.32, 0.35, 0.39, 0.43, 0.46)
WORKERS = 2
# the seed of the settling check: the static phase error row's worst seed at tt, the one whose pump and detector
# move the lock point most
SETTLING_SEED = 2
# its seeded cells: the pump's and detector's draws, the same as the row's; with the regulator's draw as well, the
# loop bench's one-pole fit missed the seeded regulator's response by more than its 5% at seed 5
SETTLING_CELLS = ("pfd", "cp")


def source_netlist():
    """The blocks' netlist: signoff's when it runs the bench, else blocks/*.sp."""
    if ngspice.under_signoff():
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join((ROOT / "blocks" / f"{name}.sp").read_text() + "\n" for name in CELLS)


def compose(path, corner, netlist, parameters=None):
    """A bench deck with the corner's header and the seeded netlist after its title, and its .param lines set."""
    text = Path(path).read_text()
    for name, value in (parameters or {}).items():
        text, found = re.subn(rf"(?m)^\.param {re.escape(name)}=.*$", f".param {name}={value}", text)
        if found != 1:
            raise ngspice.SimulationError(f"{path} has {found} .param lines for {name}, not one")
    title, _, body = text.partition("\n")
    return "\n".join([title, ngspice.header(corner).rstrip(), f".include {Path(netlist).resolve()}",
                      ngspice.bias_source().rstrip()]) + "\n" + body


def printed(log, names, folder):
    found = ngspice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the run printed no {', '.join(missing)}; see {folder}")
    return found


def delvtrand_check(corner, folder):
    """Fails unless a positive delvtrand raises an NMOS and a PMOS current as that much more gate drive does."""
    text = DECKS["delvtrand"].read_text()
    title, _, body = text.partition("\n")
    log = ngspice.run("\n".join([title, ngspice.header(corner).rstrip()]) + "\n" + body, folder, "delvtrand")
    names = [f"{kind}_{case}" for kind in "np" for case in ("plain", "shifted", "driven")]
    found = printed(log, names, folder)
    for kind in "np":
        plain, shifted, driven = (found[f"{kind}_{case}"] for case in ("plain", "shifted", "driven"))
        if not (0 < plain < shifted / 1.2 and abs(shifted / driven - 1) < 1e-3):
            raise ngspice.SimulationError(f"delvtrand = 50 mV gives {shifted:.4g} A where the {kind} device gives"
                                          f" {plain:.4g} A plain and {driven:.4g} A with 50 mV more drive")
        print(f"delvtrand check, {kind} device: {plain * 1e6:.3f} uA plain, {shifted * 1e6:.3f} uA with +50 mV,"
              f" {driven * 1e6:.3f} uA with 50 mV more gate drive")


def pump(corner, netlist, folder, level=LOCK_LEVEL, code=PUMP_CODE):
    """UP and DN currents of the seeded pump at the lock level and pump code."""
    codes = {f"c{bit}": (code >> bit) & 1 for bit in range(5)}
    log = ngspice.run(compose(DECKS["pump"], corner, netlist, {"level": f"{level:.4f}", **codes}), folder, "pump")
    found = printed(log, ("icp_up", "icp_dn"), folder)
    if not (found["icp_up"] > 0 and found["icp_dn"] > 0):
        raise ngspice.SimulationError(f"the pump gives UP {found['icp_up']} A and DN {found['icp_dn']} A; see {folder}")
    return found["icp_up"], found["icp_dn"]


def detector(corner, netlist, folder):
    """On-times of the UP and DN switches with coincident inputs, each the mean of its output pair's widths."""
    widths = pfd.coincident_widths(ngspice.run(compose(DECKS["pfd"], corner, netlist), folder, "pfd"), folder)
    return (widths["up_width"] + widths["upb_width"]) / 2, (widths["dn_width"] + widths["dnb_width"]) / 2


def regulator(corner, netlist, folder):
    """{(load, level): VREG - VCTRL} over the window, from the run's lines in their order."""
    log = ngspice.run(compose(DECKS["reg"], corner, netlist), folder, "reg")
    rows, level = {}, None
    for line in log.splitlines():
        match = ngspice.VALUE.match(line)
        if not match:
            continue
        if match[1] == "level":
            level = float(match[2])
        elif match[1] in ("error_min", "error_max"):
            if level is None:
                raise ngspice.SimulationError(f"a tracking error comes before its level; see {folder}")
            rows[(match[1][6:], level)] = float(match[2])
    expected = {(load, level) for load in ("min", "max") for level in WINDOW}
    if set(rows) != expected:
        raise ngspice.SimulationError(f"the regulator run printed {len(rows)} of {len(expected)} errors; see {folder}")
    return rows


def comparator(corner, netlist, folder, source=None):
    """Thresholds with swap low and high, and the offset left after the two swapped conversions; source gives
    inn another (resistance, capacitance) than the DAC tap's."""
    parameters = {} if source is None else {"rminus": source[0], "cminus": source[1]}
    log = ngspice.run(compose(DECKS["cmp"], corner, netlist, parameters), folder, "cmp")
    found = printed(log, ("threshold_straight", "threshold_swapped", "resolution", "unresolved", "outside"), folder)
    if found["unresolved"] != 0:
        raise ngspice.SimulationError(f"{found['unresolved']:.0f} decisions did not resolve; see {folder}")
    if found["outside"] != 0:
        raise ngspice.SimulationError(f"a threshold lies outside the search span; see {folder}")
    straight, swapped = found["threshold_straight"], found["threshold_swapped"]
    return straight, swapped, dacmeasure.cancelled_offset(straight, swapped), found["resolution"]


def seeded_netlist(text, seed, folder, cells=CELLS):
    """The netlist of one copy of the blocks, its cells seeded when seed is a number, nominal when it is None, and
    its device count."""
    folder.mkdir(parents=True, exist_ok=True)
    if seed is None:
        seeded, devices = text, []
    else:
        seeded, devices = mismatch.mismatched(text, cells, seed)
    path = folder / "netlist.sp"
    path.write_text(seeded)
    return path, len(devices)


def copy(corner, text, seed, folder):
    """The comparator's and the regulator's figures of one copy of the blocks."""
    path, devices = seeded_netlist(text, seed, folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        parts = {name: pool.submit(function, corner, path, folder / name)
                 for name, function in (("cmp", comparator), ("reg", regulator))}
        results = {name: part.result() for name, part in parts.items()}
    return {"devices": devices, "tracking": results["reg"], "cmp": results["cmp"]}


def report(label, figures):
    straight, swapped, cancelled, _ = figures["cmp"]
    load, level = max(figures["tracking"], key=lambda key: abs(figures["tracking"][key]))
    print(f"{label}: devices {figures['devices']}, comparator {straight * 1e3:+.3f} / {swapped * 1e3:+.3f} mV,"
          f" cancelled {cancelled * 1e3:+.3f} mV; tracking worst {figures['tracking'][(load, level)] * 1e3:+.3f} mV"
          f" ({load} load, {level:.2f} V)")


def lock_copy(corner, text, seed, folder, level, code):
    """UP and DN currents and pulse widths of one copy of the pump and detector at the loop's lock level and pump
    code, and the lock equation's offset."""
    path, devices = seeded_netlist(text, seed, folder)
    up, down = pump(corner, path, folder / "pump", level, code)
    up_width, down_width = detector(corner, path, folder / "pfd")
    return {"devices": devices, "up": up, "down": down, "up_width": up_width, "down_width": down_width,
            "static": mismatch.static_phase_error(up, down, up_width, down_width)}


def lock_copies(corner, level, code, folder):
    """The nominal and every seeded copy of the pump and detector, one after the other; {None or seed: figures}, a
    copy that fails as its error text, so that the loop bench goes on to print its own figures."""
    text = source_netlist()
    found = {}
    for seed in (None, *SEEDS):
        try:
            found[seed] = lock_copy(corner, text, seed, folder / ("nominal" if seed is None else f"seed{seed}"),
                                    level, code)
        except (ngspice.SimulationError, mismatch.MismatchError, ValueError) as error:
            found[seed] = str(error)
    return found


def spread_figures(name, unit, scale, spread):
    """The worst seed of a row's spread, and with three seeds or more its mean, sigma and |mean| + 3 sigma."""
    seed, value = mismatch.worst(spread)
    print(f"{name}_worst_seed = {seed}")
    print(f"{name}_worst_{unit} = {abs(value) * scale:.3f}")
    print(f"{name}_worst_signed_{unit} = {value * scale:.3f}")
    if len(spread) >= 3:
        print(f"{name}_mean_{unit} = {np.mean(list(spread.values())) * scale:.3f}")
        print(f"{name}_sigma_{unit} = {np.std(list(spread.values()), ddof=1) * scale:.3f}")
        print(f"{name}_{unit} = {mismatch.three_sigma(spread.values()) * scale:.3f}")


def static_row(offset, copies):
    """The static phase error row: each seed's shift of the lock equation from the nominal copy, added to the
    settled loop's own signed offset; |mean| + 3 sigma over the seeds, the worst seed beside it. False where a
    seed missed."""
    nominal = copies[None]
    if isinstance(nominal, str):
        print(f"miss: the nominal copy: {nominal}")
        return False
    for seed, figures in copies.items():
        label = "nominal" if seed is None else f"seed {seed}"
        if isinstance(figures, str):
            print(f"miss: seed {seed}: {figures}")
            continue
        print(f"{label}: devices {figures['devices']}, UP {figures['up'] * 1e6:.3f} uA, DN {figures['down'] * 1e6:.3f}"
              f" uA, mismatch {(figures['up'] - figures['down']) / (figures['up'] + figures['down']) * 200:+.2f}%,"
              f" UP width {figures['up_width'] * 1e12:.2f} ps, DN width {figures['down_width'] * 1e12:.2f} ps,"
              f" equation {figures['static'] * 1e12:+.3f} ps")
    seeded = {seed: figures["static"] for seed, figures in copies.items()
              if seed is not None and not isinstance(figures, str)}
    moved = mismatch.with_offset(offset, seeded, nominal["static"])
    print(f"mismatch_nominal_equation_ps = {nominal['static'] * 1e12:.3f}")
    print(f"mismatch_loop_offset_ps = {offset * 1e12:.3f}")
    missed = len(SEEDS) - len(moved)
    print(f"mismatch_seeds_missed = {missed}")
    if missed or len(moved) < 3:
        seed, value = mismatch.worst(moved)
        print(f"mismatch_static_phase_error_worst_seed = {seed}")
        print(f"mismatch_static_phase_error_worst_signed_ps = {value * 1e12:.3f}")
        return False
    spread_figures("mismatch_static_phase_error", "ps", 1e12, moved)
    return True


def pump_shares(corner, level=LOCK_LEVEL, code=PUMP_CODE):
    """Each pump device's share of the UP/DN mismatch spread: the pump run with that device alone at +1 sigma."""
    folder = ngspice.runs("mismatch") / corner.name / "pump_shares"
    text = source_netlist()
    _, devices = mismatch.mismatched(text, ["cp"], SEEDS[0])

    def share(index):
        def one(plan):
            return [mismatch.sigma(fins) if k == index else 0.0 for k, (_, fins) in enumerate(plan)]
        case = folder / (devices[index][0] if index is not None else "nominal")
        case.mkdir(parents=True, exist_ok=True)
        seeded = mismatch.mismatched(text, ["cp"], SEEDS[0], one if index is not None else lambda plan: [0.0] * len(plan))
        (case / "netlist.sp").write_text(seeded[0])
        up, down = pump(corner, case / "netlist.sp", case, level, code)
        return (up - down) / ((up + down) / 2), (up + down) / 2

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        base, _ = share(None)
        moved = list(pool.map(share, range(len(devices))))
    effects = [(path, fins, change - base, current) for (path, fins, _), (change, current) in zip(devices, moved)]
    total = sum(effect ** 2 for _, _, effect, _ in effects)
    print(f"pump mismatch sigma from the devices' shares = {np.sqrt(total) * 100:.2f} %")
    for path, fins, effect, current in sorted(effects, key=lambda item: -abs(item[2])):
        if effect ** 2 < 0.005 * total:
            break
        print(f"  {path} ({fins} fins): {effect * 100:+.2f} % at +1 sigma, {effect ** 2 / total * 100:.1f} % of the"
              f" variance, Icp {current * 1e6:.2f} uA")
    print(f"cpu_minutes = {(ngspice.own_cpu() + ngspice.spent()) / 60:.2f}")
    return 0


def comparator_study(corner, source=None, nominal=None):
    """The comparator of every seed with inn driven through inp's source impedance (source), or with the
    comparator's devices whose names hold the text nominal left without offset."""
    label = "equal_sources" if source else f"nominal_{nominal}"
    folder = ngspice.runs("mismatch") / corner.name / label
    text = source_netlist()

    def one(seed):
        case = folder / f"seed{seed}"
        case.mkdir(parents=True, exist_ok=True)
        drawn = mismatch.mismatched(text, CELLS, seed)[1]
        kept = [0.0 if nominal and path.startswith("cmp.") and nominal in path else shift for path, _, shift in drawn]
        (case / "netlist.sp").write_text(mismatch.mismatched(text, CELLS, seed, lambda plan: kept)[0])
        return comparator(corner, case / "netlist.sp", case, source)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for seed, (straight, swapped, cancelled, _) in zip(SEEDS, pool.map(one, SEEDS)):
            print(f"seed {seed}, {label}: {straight * 1e3:+.3f} / {swapped * 1e3:+.3f} mV, cancelled"
                  f" {cancelled * 1e3:+.3f} mV")
    print(f"cpu_minutes = {(ngspice.own_cpu() + ngspice.spent()) / 60:.2f}")
    return 0


def settling_copy(corner, seed, folder):
    """The loop bench's block runs and settling run on one copy of the blocks, and the equation's lock point
    from this bench's pump and detector runs at the pump code and level that the block runs chose."""
    import dataclasses

    from benches import loop, settling
    from benches.timeline import Timeline

    text = "".join((ROOT / "blocks" / f"{name}.sp").read_text() + "\n" for name in loop.BLOCKS)
    path, _ = seeded_netlist(text, seed, folder, SETTLING_CELLS)
    # every deck of the loop bench includes the copy in place of blocks/*.sp; the kit cells come as before
    ngspice.netlist = lambda blocks: f".include {path.resolve()}\n"

    values = loop.block_measurements(corner, loop.Simulations(folder / "blocks"))
    band, dac_code, pump_code, ring = values["band"], values["dac_code"], values["pump_code"], values["ring"]
    up, down = pump(corner, path, folder / "pump", ring["level"], pump_code)
    up_width, down_width = detector(corner, path, folder / "pfd")
    print(f"equation_static_phase_error_ps = {mismatch.static_phase_error(up, down, up_width, down_width) * 1e12:.3f}")

    timeline = Timeline(**settling.SETTLING_TIMELINE)
    preset = loop.tap(dac_code, corner.vdd)
    _, settled = settling.predicted_times(loop.parameters_of(values), band, pump_code, preset,
                                          settling.expected_first_error(ring, timeline))
    timeline = dataclasses.replace(timeline, stop=settling.settling_stop(timeline, settled))
    start = loop.pump_start(corner, loop.Simulations(folder / "pump_start"), pump_code, preset, "settling_pump")
    settling.settle(corner, loop.Simulations(folder / "settling"), band, dac_code, pump_code, ring, timeline, start,
                    settling.settling_step(corner))
    return 0


def settling_check(corner, seed):
    """The seeded and the nominal settling copies side by side, each its own process, and their comparison."""
    folder = ngspice.runs("mismatch") / corner.name / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    copies = {"nominal": "nominal", f"seed{seed}": str(seed)}

    # each copy's CPU, its ngspice runs included, goes in the ledger as one run
    def one(label):
        command = [sys.executable, "-m", "benches.mismatch", "--corner", corner.name, "--settling-copy", copies[label]]
        return ngspice.execute(command, folder / label, cwd=ROOT)

    with ThreadPoolExecutor(max_workers=len(copies)) as pool:
        running = dict(zip(copies, pool.map(one, copies)))
    found = {}
    for label, (code, output, _) in running.items():
        (folder / f"{label}.txt").write_text(output)
        if code != 0:
            print(output)
            raise ngspice.SimulationError(f"the {label} settling copy failed; see {folder / (label + '.txt')}")
        found[label] = ngspice.values(output)
        for name in ("pump_code", "preset_level_v", "icp_mismatch_pct", "equation_static_phase_error_ps",
                     "settling_static_phase_error_signed_ps", "settling_final_drift_ps_per_cycle",
                     "settling_lock_time_ns"):
            if name not in found[label]:
                raise ngspice.SimulationError(f"the {label} settling copy printed no {name}")
            print(f"{label}_{name} = {found[label][name]:g}")
    nominal, seeded = found["nominal"], found[f"seed{seed}"]
    run_shift = seeded["settling_static_phase_error_signed_ps"] - nominal["settling_static_phase_error_signed_ps"]
    equation_shift = seeded["equation_static_phase_error_ps"] - nominal["equation_static_phase_error_ps"]
    print(f"settling_shift_ps = {run_shift:.3f}")
    print(f"equation_shift_ps = {equation_shift:.3f}")
    print(f"shift_gap_ps = {run_shift - equation_shift:.3f}")
    print(f"cpu_minutes = {(ngspice.own_cpu() + ngspice.spent()) / 60:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.mismatch")
    parser.add_argument("--corner", default=None, help="corner name (default tt; the rows are held at tt alone)")
    parser.add_argument("--settling", action="store_true",
                        help=f"the settling check instead: loop bench settling runs of seed {SETTLING_SEED} and nominal")
    parser.add_argument("--settling-copy", default=None, help=argparse.SUPPRESS)
    parser.add_argument("--pump-shares", action="store_true",
                        help="each pump device's share of the UP/DN mismatch spread, one device at +1 sigma a run")
    parser.add_argument("--level", type=float, default=LOCK_LEVEL, help="VCTRL of the pump-shares run")
    parser.add_argument("--code", type=int, default=PUMP_CODE, help="pump code of the pump-shares run")
    parser.add_argument("--equal-sources", action="store_true",
                        help="the comparator of every seed with inn driven through inp's source impedance")
    parser.add_argument("--cmp-nominal", default=None,
                        help="the comparator of every seed with its devices whose names hold this text nominal")
    arguments = parser.parse_args(argv)
    corner = find_corner(arguments.corner)
    if arguments.settling_copy is not None:
        seed = None if arguments.settling_copy == "nominal" else int(arguments.settling_copy)
        label = arguments.settling_copy if seed is None else f"seed{seed}"
        return settling_copy(corner, seed, ngspice.runs("mismatch") / corner.name / "settling" / label)
    if arguments.settling:
        return settling_check(corner, SETTLING_SEED)
    if arguments.pump_shares:
        return pump_shares(corner, arguments.level, arguments.code)
    if arguments.equal_sources:
        return comparator_study(corner, source=("2.5k", "1.1p"))
    if arguments.cmp_nominal:
        return comparator_study(corner, nominal=arguments.cmp_nominal.lower())
    folder = ngspice.runs("mismatch") / corner.name
    text = source_netlist()
    print(f"mismatch: sigma {mismatch.SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin) on delvtrand of every device of"
          f" {', '.join(CELLS)}; the decks' drivers and loads nominal")
    print(f"seeds = {len(SEEDS)}")
    print(f"seed list: {' '.join(str(seed) for seed in SEEDS)}")
    delvtrand_check(corner, folder / "delvtrand")

    nominal = copy(corner, text, None, folder / "nominal")
    report("nominal", nominal)
    figures, misses = {}, {}
    for seed in SEEDS:
        try:
            figures[seed] = copy(corner, text, seed, folder / f"seed{seed}")
        except (ngspice.SimulationError, mismatch.MismatchError, ValueError) as error:
            misses[seed] = str(error)
            print(f"miss: seed {seed}: {error}")
            continue
        report(f"seed {seed}", figures[seed])
    if not figures:
        print("mismatch bench failed: no seed ran", file=sys.stderr)
        return 1

    # the rows are 3 sigma about the mean over the seeds: each figure spreads over the parts, and the worst of a
    # few seeds lies near one sigma of it
    cancelled = {seed: values["cmp"][2] for seed, values in figures.items()}
    points = sorted(nominal["tracking"])
    tracking = {point: {seed: values["tracking"][point] for seed, values in figures.items()} for point in points}
    spread_figures("cancelled_offset", "mv", 1e3, cancelled)
    seed_point, value = mismatch.worst({(seed, *point): tracking[point][seed] for point in points for seed in figures})
    print(f"tracking_error_worst_seed = {seed_point[0]}")
    print(f"tracking_error_worst_mv = {abs(value) * 1e3:.3f}")
    print(f"tracking_error_worst_signed_mv = {value * 1e3:.3f}")
    if len(figures) >= 3:
        spread = {point: mismatch.three_sigma(tracking[point].values()) for point in points}
        load, level = max(spread, key=spread.get)
        print(f"tracking 3 sigma largest at the {load} load, {level:.2f} V: mean"
              f" {np.mean(list(tracking[(load, level)].values())) * 1e3:+.3f} mV, sigma"
              f" {np.std(list(tracking[(load, level)].values()), ddof=1) * 1e3:.3f} mV")
        print(f"tracking_error_mv = {spread[(load, level)] * 1e3:.3f}")
    print(f"nominal_cancelled_offset_mv = {nominal['cmp'][2] * 1e3:.3f}")
    print(f"nominal_tracking_error_mv = {mismatch.worst(nominal['tracking'])[1] * 1e3:.3f}")
    print(f"comparator_resolution_mv = {nominal['cmp'][3] * 1e3:.4f}")
    print(f"seeds_run = {len(figures)}")
    print(f"seeds_missed = {len(misses)}")
    print(f"cpu_minutes = {(ngspice.own_cpu() + ngspice.spent()) / 60:.2f}")
    if misses:
        print(f"mismatch bench failed: {len(misses)} of {len(SEEDS)} seeds missed ({', '.join(map(str, misses))})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
