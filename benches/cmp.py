import argparse
import re
from pathlib import Path

import numpy as np

from coctile import dacmeasure, ngspice
from coctile.corners import ROOT, corner as find_corner

KIT = ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
RUNS = ROOT / "build" / "runs" / "cmp"
PERIOD = 4e-9
EDGE = 20e-12
# the default tolerances stop the tran at the first steps with a timestep too small inside a kit inverter
TRAN_OPTIONS = "option method=trap xmu=0.45 abstol=1e-13 vntol=1e-7 gmin=1e-14"
COMMON_MODES = (0.32, 0.39, 0.46)
INPUTS = (0.5e-3, -0.5e-3, 1e-3, -1e-3)
DECISION_CYCLES = 4
SEEDS = (11, 12, 13)
SIGMA_ONE_FIN = 15e-3
SEARCH_SPAN = 40e-3
SEARCH_STEPS = 11
DECK_SIZE = 4
OFFSET_COMMON_MODE = 0.39
CANCELLED_LIMIT = 1e-3
POWER_LIMIT = 0.05e-3


def clock_wave(vdd):
    """Source of the kit clock inverter: the pin is low in the first half period and high in the second."""
    return f"pulse({vdd:.4f} 0 {PERIOD / 2:.4e} {EDGE:.2e} {EDGE:.2e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"


def swap_wave(vdd, toggling, level):
    """Source of the kit swap inverter; a toggling swap changes in the reset half of every cycle."""
    if not toggling:
        return f"dc {(1 - level) * vdd:.4f}"
    return f"pulse({vdd:.4f} 0 {PERIOD:.4e} {EDGE:.2e} {EDGE:.2e} {PERIOD - EDGE:.4e} {2 * PERIOD:.4e})"


def comparator_netlist(seeds):
    """The comparator as the netlist gives it, plus one copy a seed with delvtrand on every device."""
    source = Path(ngspice.netlist(["cmp"]).split(None, 1)[1].strip())
    text = source.read_text()
    match = re.search(r"(?ims)^\.subckt cmp\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ngspice.SimulationError(f"{source} holds no cmp subcircuit")
    body = match[0]
    copies = []
    for seed in seeds:
        generator = np.random.default_rng(seed)

        def shifted(line):
            fins = re.search(r"\bnfin=(\d+)", line[0])
            if not fins:
                raise ngspice.SimulationError(f"device without nfin in cmp: {line[0]}")
            shift = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(fins[1])))
            return f"{line[1]} delvtrand={shift:.6f}{line[2] or ''}"

        copy = re.sub(r"(?m)^(N\S+[^$\n]*?)\s*(\$.*)?$", lambda m: shifted((m[0], m[1], " " + m[2] if m[2] else "")),
                      body)
        copy = re.sub(r"(?im)^\.subckt cmp\b", f".subckt cmp_seed{seed}", copy)
        copy = re.sub(r"(?im)^\.ends cmp\b", f".ends cmp_seed{seed}", copy)
        copies.append(copy)
    return ngspice.netlist(["cmp"]) + "\n".join(copies) + "\n"


def instance(name, subckt, plus_source, minus_source, swap, vdd):
    """One comparator: inp through the filter's impedance, inn through the dac tap's, outputs into kit inverters."""
    return [f"Vplus_{name} plus_{name}_source 0 {plus_source}",
            f"Rplus_{name} plus_{name}_source inp_{name} {{2.5k*rscale}}",
            f"Cplus_{name} inp_{name} 0 {{1.1p*cscale}}",
            f"Vminus_{name} minus_{name}_source 0 {minus_source}",
            f"Rminus_{name} minus_{name}_source inn_{name} {{80k*rscale}}",
            f"Cminus_{name} inn_{name} 0 {{40f*cscale}}",
            f"Vclock_{name} clock_{name}_source 0 {clock_wave(vdd)}",
            f"Xclock_{name} 0 vdd clock_{name}_source clk_{name} INVx2_ASAP7_75t_R",
            f"Vswap_{name} swap_{name}_source 0 {swap}",
            f"Xswap_{name} 0 vdd swap_{name}_source swap_{name} INVx2_ASAP7_75t_R",
            f"X{name} inp_{name} inn_{name} clk_{name} swap_{name} outp_{name} outn_{name} vdd_cmp 0 {subckt}",
            f"Xload_p_{name} 0 vdd outp_{name} loadp_{name} INVx1_ASAP7_75t_R",
            f"Xload_n_{name} 0 vdd outn_{name} loadn_{name} INVx1_ASAP7_75t_R"] + \
        [f"Cw_{net}_{name} {net}_{name} 0 {{cwire}}" for net in ("inp", "inn", "clk", "swap", "outp", "outn")]


def deck(corner, title, netlist, instances, stop, vectors):
    lines = [title, ngspice.header(corner).rstrip(), netlist.rstrip(), ngspice.kit_cells(KIT).rstrip(),
             "Vsupply vdd 0 {vdd}", "Vcmp vdd_cmp 0 {vdd}"]
    for item in instances:
        lines += item
    lines += [".control", TRAN_OPTIONS, f"tran 1p {stop:.4e} 0 5p",
              "wrdata cmp.dat " + " ".join(vectors),
              f"meas tran supply avg i(vcmp) from={PERIOD:.4e} to={stop:.4e}", "print supply",
              "echo coctile_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions(corner):
    """Every common mode and input with swap toggling each cycle: decision, delay and current.

    Each common mode is its own deck; one deck of all twelve comparators ran over ten times slower than the four."""
    vdd = corner.vdd
    wrong, delays, supplies = [], [], []
    stop = DECISION_CYCLES * PERIOD
    reads = [(k + 1) * PERIOD - 0.2e-9 for k in range(DECISION_CYCLES)]
    for i, common in enumerate(COMMON_MODES):
        cases, items, vectors = [], [], []
        for j, difference in enumerate(INPUTS):
            name = f"c{i}d{j}"
            cases.append((name, difference))
            items.append(instance(name, "cmp", f"dc {common + difference / 2:.6f}", f"dc {common - difference / 2:.6f}",
                                  swap_wave(vdd, True, 0), vdd))
            vectors += [f"v(clk_{name})", f"v(outp_{name})", f"v(outn_{name})"]
        folder = RUNS / corner.name / f"decisions_{int(round(common * 1000))}mv"
        log = ngspice.run(deck(corner, "comparator decisions", ngspice.netlist(["cmp"]), items, stop, vectors),
                          folder, "decisions")
        columns = ngspice.read_columns(folder / "cmp.dat", [v[2:-1] for v in vectors])
        time = columns["time"]
        for name, difference in cases:
            found = dacmeasure.decisions_at(time, columns[f"outp_{name}"], columns[f"outn_{name}"], reads, vdd)
            for k, value in enumerate(found):
                swapped = k % 2 == 1
                expected = 1 if (difference > 0) != swapped else -1
                if value != expected:
                    wrong.append(f"{common:.2f} V {difference * 1e3:+.1f} mV swap {int(swapped)}")
            for k in range(1, DECISION_CYCLES):
                if found[k] == found[k - 1]:
                    continue
                delays.append(dacmeasure.clock_to_output(time, columns[f"clk_{name}"], columns[f"outp_{name}"], vdd,
                                                         k * PERIOD))
        found = ngspice.values(log)
        if "supply" not in found:
            raise ngspice.SimulationError(f"no supply measure in {folder}")
        supplies.append(-found["supply"] / len(cases))
    supply = max(supplies)
    print(f"decisions = {len(COMMON_MODES) * len(INPUTS) * DECISION_CYCLES}")
    print(f"wrong_decisions = {len(wrong)}")
    for item in wrong:
        print(f"wrong: {item}")
    print(f"delay_max_ps = {max(delays) * 1e12:.1f}")
    print(f"delay_min_ps = {min(delays) * 1e12:.1f}")
    print(f"supply_current_ua = {supply * 1e6:.3f}")
    print(f"power_uw = {supply * vdd * 1e6:.3f}")
    return wrong, max(delays), supply * vdd


def decide(corner, label, differences):
    """Decision read as inp > inn in the second cycle, for each (name, subckt, swap, inp - inn) with a dc input."""
    vdd = corner.vdd
    items, vectors = [], []
    for name, subckt, swap, difference in differences:
        items.append(instance(name, subckt, f"dc {OFFSET_COMMON_MODE + difference:.7f}", f"dc {OFFSET_COMMON_MODE:.6f}",
                              swap_wave(vdd, False, swap), vdd))
        vectors += [f"v(outp_{name})", f"v(outn_{name})"]
    folder = RUNS / corner.name / label
    ngspice.run(deck(corner, f"comparator offset, {label}", comparator_netlist(SEEDS), items, 2 * PERIOD, vectors),
                folder, "offset")
    columns = ngspice.read_columns(folder / "cmp.dat", [v[2:-1] for v in vectors])
    result = {}
    for name, subckt, swap, difference in differences:
        value = dacmeasure.decisions_at(columns["time"], columns[f"outp_{name}"], columns[f"outn_{name}"],
                                        [2 * PERIOD - 0.2e-9], vdd)[0]
        result[name] = value if swap == 0 else -value
    return result


def offsets(corner):
    """Input threshold of every comparator copy with swap low and high, by bisection over short runs."""
    subckts = [("nominal", "cmp")] + [(f"seed{seed}", f"cmp_seed{seed}") for seed in SEEDS]
    searches = {f"{title}_s{swap}": (subckt, swap) for title, subckt in subckts for swap in (0, 1)}
    bounds = {name: [-SEARCH_SPAN, SEARCH_SPAN] for name in searches}
    names = list(searches)
    for iteration in range(SEARCH_STEPS + 1):
        trial = {name: (0.5 * sum(bounds[name]) if iteration else None) for name in names}
        for start in range(0, len(names), DECK_SIZE):
            group = names[start:start + DECK_SIZE]
            if iteration == 0:
                for edge in (0, 1):
                    found = decide(corner, f"offset_edge{edge}_{start}",
                                   [(n, *searches[n], bounds[n][edge]) for n in group])
                    for n in group:
                        if found[n] != (1 if edge else -1):
                            raise ngspice.SimulationError(f"{n} threshold lies outside +-{SEARCH_SPAN * 1e3:.0f} mV")
                continue
            found = decide(corner, f"offset_{start}", [(n, *searches[n], trial[n]) for n in group])
            for n in group:
                bounds[n][1 if found[n] > 0 else 0] = trial[n]
    thresholds = {name: 0.5 * sum(bounds[name]) for name in names}
    worst = 0.0
    for title, _ in subckts:
        straight, swapped = thresholds[f"{title}_s0"], thresholds[f"{title}_s1"]
        left = dacmeasure.cancelled_offset(straight, swapped)
        print(f"{title}_offset_mv = {straight * 1e3:.3f}")
        print(f"{title}_swapped_offset_mv = {swapped * 1e3:.3f}")
        print(f"{title}_cancelled_mv = {left * 1e3:.3f}")
        worst = max(worst, abs(left))
    print(f"resolution_mv = {2 * SEARCH_SPAN / 2 ** SEARCH_STEPS * 1e3:.3f}")
    print(f"cancelled_offset_max_mv = {worst * 1e3:.3f}")
    return worst


def main():
    parser = argparse.ArgumentParser(description="strongarm comparator with swap")
    parser.add_argument("--corner", default=None, help="corner name from the limits file (default tt, ss and ff)")
    parser.add_argument("--offset", action="store_true", help="also the offset of the nominal and the seeded copies, with swap low and high")
    arguments = parser.parse_args()
    names = [arguments.corner] if arguments.corner else ["tt", "ss", "ff"]
    failed = []
    for name in names:
        corner = find_corner(name)
        print(f"corner = {corner.name} ({corner.vdd} V, {corner.temp} C)")
        wrong, delay, power = decisions(corner)
        if wrong:
            failed.append(f"{name}: {len(wrong)} wrong decisions")
        if delay > PERIOD / 2:
            failed.append(f"{name}: delay {delay * 1e12:.0f} ps")
        if power > POWER_LIMIT:
            failed.append(f"{name}: power {power * 1e6:.1f} uW")
        if arguments.offset and offsets(corner) > CANCELLED_LIMIT:
            failed.append(f"{name}: cancelled offset over 1 mV")
    if failed:
        raise SystemExit("; ".join(failed))


if __name__ == "__main__":
    main()
