import argparse

from coctile import digitalmeasure as dm
from coctile import ngspice
from coctile.corners import ROOT, corner as find_corner
from coctile.measure import power
from benches.dac import compose

EDGE = 20e-12
RATIOS = [6, 7, 8, 9, 10, 11, 12, 6]
CYCLES_EACH = 2
RELEASE_STEPS = 5
RELEASE_DECK = ROOT / "benches" / "div_release.sp"
REFERENCE = 250e6
RATIO_RANGE = (6, 12)
TOGGLE_GHZ = (3.6, 4.2, 4.8, 5.4, 6.0)
SETTLED = 3
RUNS = ngspice.runs("div")
SAVED = ["clk", "rst", "fb"]
DRIVER = """.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2
Nn1 mid in vss vss nmos_lvt nfin=2
Np2 out mid vdd vdd pmos_lvt nfin=6
Nn2 out mid vss vss nmos_lvt nfin=4
Cw_mid mid vss {cwire}
.ends driver
"""


def level_pwl(changes, stop):
    """PWL text of a logic level from (time, 0 or 1) changes, the first at time 0."""
    points, value = [(0.0, changes[0][1])], changes[0][1]
    for t, v in changes[1:]:
        points += [(t - EDGE / 2, value), (t + EDGE / 2, v)]
        value = v
    points.append((stop, value))
    return " ".join(f"{t:.6e} {{vdd*{v}}}" for t, v in points)


def clock_pwl(period, stop):
    points, t = [(0.0, 0)], period / 2
    while t + period < stop:
        points += [(t - EDGE / 2, 0), (t + EDGE / 2, 1), (t + period / 2 - EDGE / 2, 1), (t + period / 2 + EDGE / 2, 0)]
        t += period
    points.append((stop, 0))
    return " ".join(f"{t:.6e} {{vdd*{v}}}" for t, v in points)


def deck(corner, period, stop, rst_changes, ratio_changes):
    """Divider driven by clk and ratio sources through inverter drivers, fb loaded by the pfd."""
    lines = [
        "div bench",
        ngspice.header(corner),
        ngspice.netlist(["div", "pfd"]),
        DRIVER,
        "Vsupply vdd 0 {vdd}",
        "Vdivider vdd_div 0 {vdd}",
        f"Vclk clk_source 0 pwl({clock_pwl(period, stop)})",
        "Xclk_driver clk_source clk vdd 0 driver",
        f"Vrst rst_source 0 pwl({level_pwl(rst_changes, stop)})",
        "Xrst_driver rst_source rst vdd 0 driver",
    ]
    for bit in range(4):
        changes = [(t, (ratio >> bit) & 1) for t, ratio in ratio_changes]
        lines += [f"Vr{bit} r{bit}_source 0 pwl({level_pwl(changes, stop)})",
                  f"Xr{bit}_driver r{bit}_source r{bit} vdd 0 driver"]
    lines += [
        "Xdiv clk rst r0 r1 r2 r3 fb vdd_div 0 div",
        "* the pfd it drives, its reference input idle",
        "Xpfd 0 fb rst up upb dn dnb vdd 0 pfd",
        ".control",
        f"save {' '.join(f'v({n})' for n in SAVED)} i(vdivider)",
        # the clocked nodes of the tspc cells float at dc with clk low, and at ff -40 C no operating point is found,
        # so the run starts from zero with rst high and settles for ten clk cycles before any release
        f"tran 1p {stop:.6e} 0 1p uic",
        f"wrdata waves.txt {' '.join(f'v({n})' for n in SAVED)} i(vdivider)",
        "echo coctile_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, folder, period, stop, rst_changes, ratio_changes):
    ngspice.run(deck(corner, period, stop, rst_changes, ratio_changes), folder, "div")
    columns = ngspice.read_columns(folder / "waves.txt", SAVED + ["supply"])
    time = columns["time"]
    return {
        "time": time,
        "clk": dm.edges(time, columns["clk"], corner.vdd),
        "fb": dm.edges(time, columns["fb"], corner.vdd),
        "release": dm.edges(time, columns["rst"], corner.vdd, rising=False),
        "supply": -columns["supply"],
    }


def release_count(run, release):
    return dm.release_count(run["clk"], run["fb"], release)


def ratio_run(corner, frequency):
    """Release at N = 6, then each ratio of RATIOS in turn, changed in the middle of an output cycle."""
    period = 1 / frequency
    release = 10.3 * period
    changes, t = [(0.0, RATIOS[0])], release
    for previous, ratio in zip(RATIOS, RATIOS[1:]):
        t += (CYCLES_EACH + 0.4) * previous * period
        changes.append((t, ratio))
    stop = t + (CYCLES_EACH + 1) * RATIOS[-1] * period
    folder = RUNS / corner.name / f"ratios_{frequency / 1e9:.2f}ghz"
    run = simulate(corner, folder, period, stop, [(0.0, 1), (release, 0)], changes)
    first, delay = release_count(run, run["release"][0])
    # the run starts from zero, so fb may cross once before rst has settled the flops
    held = dm.cycles_between(run["fb"], SETTLED * period, run["release"][0])
    fb = run["fb"][run["fb"] > run["release"][0]]
    counts = dm.counts(run["clk"], fb)
    bad = dm.unexpected_cycles(fb, counts, changes)
    seen = sorted(set(counts))
    return {"held_fb_edges": held, "release_count": first, "fb_delay_ps": delay * 1e12, "wrong_cycles": bad,
            "ratios_seen": len(seen), "cycles": len(counts)}, counts


def release_sweep(corner, ratio=12, releases=RELEASE_STEPS, first_phase=0.0, name="release", low_cycles=None):
    """Releases stepped across one clk cycle at N times the reference; each first fb edge, less the release
    and N clk periods, in clk periods."""
    period = 1 / (ratio * REFERENCE)
    folder = RUNS / corner.name / f"{name}_n{ratio}"
    parameters = {"ratio": ratio, "period": f"{period:.6e}", "releases": releases, "first_phase": first_phase}
    if low_cycles is not None:
        parameters["low_cycles"] = low_cycles
    ngspice.run(compose(RELEASE_DECK, corner, ["div", "pfd"], parameters=parameters), folder, "release")
    columns = ngspice.read_columns(folder / "release.txt", SAVED + ["supply"])
    time = columns["time"]
    clk = dm.edges(time, columns["clk"], corner.vdd)
    fb = dm.edges(time, columns["fb"], corner.vdd)
    falls = dm.edges(time, columns["rst"], corner.vdd, rising=False)
    rises = dm.edges(time, columns["rst"], corner.vdd)
    if len(falls) != releases:
        raise ngspice.SimulationError(f"{len(falls)} releases seen, {releases} made")
    # the run starts from zero, so fb may cross once before rst has settled the flops
    windows = [(fall, next((rise for rise in rises if rise > fall), time[-1])) for fall in falls]
    held = [edge for edge in fb[fb > SETTLED * period] if not any(fall < edge <= rise for fall, rise in windows)]
    if held:
        raise ngspice.SimulationError(f"fb rose at {held[0]:.4e} s while rst was high")
    found = []
    for fall in falls:
        place = dm.release_place(fb, fall, period, ratio)
        after = fb[fb > fall][:2]
        count = dm.counts(clk, after)[0] if len(after) == 2 else None
        if count != ratio and low_cycles is None:
            raise ngspice.SimulationError(f"the output cycle after the release at {fall:.4e} s counts {count}, not {ratio}")
        found.append({"phase": dm.phase_after(clk, fall, period), "place": place, "edges": dm.cycles_between(clk, fall, after[0])})
    last = fb[fb > falls[-1]][:2]
    watts = power(time, -columns["supply"], corner.vdd, last[0], last[1]) if len(last) == 2 else None
    return found, watts


def release_delay(corner, ratio):
    """Seconds from a release at a rising clk edge to the first fb edge, less N clk periods, clk at N times
    the reference."""
    found, _ = release_sweep(corner, ratio, releases=1, first_phase=0.0, name="delay", low_cycles=ratio + 2)
    return found[0]["place"] / (ratio * REFERENCE)


def toggle_run(corner, frequency, ratio=7):
    """N = 7 exercises the swallow of the 2/3 cell; the count must stay exact."""
    period = 1 / frequency
    release = 4.3 * period
    stop = release + 6 * ratio * period
    folder = RUNS / corner.name / f"toggle_{frequency / 1e9:.2f}ghz"
    run = simulate(corner, folder, period, stop, [(0.0, 1), (release, 0)], [(0.0, ratio)])
    fb = run["fb"][run["fb"] > run["release"][0]]
    counts = dm.counts(run["clk"], fb) if len(fb) >= 2 else []
    return len(counts) >= 4 and all(c == ratio for c in counts)


def main():
    parser = argparse.ArgumentParser(description="divider counts, release, ratio change, toggle limit and power")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: the signoff corner, else tt)")
    parser.add_argument("--ghz", type=float, nargs="+", default=[3.0, 3.6], help="clk frequencies of the ratio run")
    parser.add_argument("--parts", nargs="+", default=["ratios", "release"], choices=["ratios", "release", "toggle"])
    args = parser.parse_args()
    corner = find_corner(args.corner)
    print(f"# div {corner.name} {corner.temp:g} C {corner.vdd:g} V")
    if "ratios" in args.parts:
        for ghz in args.ghz:
            result, counts = ratio_run(corner, ghz * 1e9)
            tag = f"{ghz:.1f}".replace(".", "p")
            print(f"# {ghz:.1f} GHz counts {' '.join(map(str, counts))}")
            for name, value in result.items():
                print(f"{name}_{tag}ghz = {value:.6g}")
    if "release" in args.parts:
        found, watts = release_sweep(corner)
        for release in found:
            print(f"# release {release['phase']:.3f} of a cycle after a clk edge: first fb {release['edges']} clk edges "
                  f"later, {release['place']:+.3f} cycles from its place")
        places = [release["place"] for release in found]
        print(f"release_place_min_cycles = {min(places):.4f}")
        print(f"release_place_max_cycles = {max(places):.4f}")
        print(f"release_spread_cycles = {dm.spread(places):.4f}")
        print(f"power_mw = {watts * 1e3:.6g}")
        for ratio in RATIO_RANGE:
            print(f"release_delay_n{ratio}_ps = {release_delay(corner, ratio) * 1e12:.2f}")
        if max(abs(place) for place in places) >= 1:
            raise SystemExit("a first fb edge lies a cycle or more from its place")
    if "toggle" in args.parts:
        highest = 0.0
        for ghz in TOGGLE_GHZ:
            if not toggle_run(corner, ghz * 1e9):
                break
            highest = ghz
        print(f"toggle_max_ghz = {highest:.6g}")


if __name__ == "__main__":
    main()
