import argparse

import numpy as np

from coctile import digitalmeasure as dm
from coctile import ngspice
from coctile.corners import ROOT, corner as find_corner
from coctile.measure import power

EDGE = 20e-12
RATIOS = [6, 7, 8, 9, 10, 11, 12, 6]
CYCLES_EACH = 2
RELEASE_PHASES = (0.25, 0.5, 0.75)
TOGGLE_GHZ = (3.6, 4.2, 4.8, 5.4, 6.0)
SETTLED = 3
RUNS = ROOT / "build" / "runs" / "div"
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


def release_run(corner, frequency, ratio=12):
    """Releases at several clk phases; every one must give its first fb edge N edges after edge 0."""
    period = 1 / frequency
    rst, t = [(0.0, 1)], 5.5 * period
    for phase in RELEASE_PHASES:
        t = (np.floor(t / period) + 0.5 + phase) * period
        rst.append((t, 0))
        t += (2 * ratio + 3.3) * period
        rst.append((t, 1))
        t += 4 * period
    stop = t
    folder = RUNS / corner.name / f"release_{frequency / 1e9:.2f}ghz"
    run = simulate(corner, folder, period, stop, rst, [(0.0, ratio)])
    found = [release_count(run, r) for r in run["release"]]
    if len(found) != len(RELEASE_PHASES):
        raise ValueError(f"{len(found)} releases seen, {len(RELEASE_PHASES)} made")
    # power over whole output cycles of the second release
    second = run["fb"][run["fb"] > run["release"][1]][:2]
    watts = power(run["time"], run["supply"], corner.vdd, second[0], second[1])
    return {"release_counts": [c for c, _ in found], "fb_delay_ps": [d * 1e12 for _, d in found],
            "power_mw": watts * 1e3}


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
        found = release_run(corner, 3.0e9)
        print(f"# release counts at clk phases {RELEASE_PHASES}: {found['release_counts']}")
        print(f"release_count_min = {min(found['release_counts'])}")
        print(f"release_count_max = {max(found['release_counts'])}")
        print(f"release_delay_ps = {max(found['fb_delay_ps']):.6g}")
        print(f"power_mw = {found['power_mw']:.6g}")
    if "toggle" in args.parts:
        highest = 0.0
        for ghz in TOGGLE_GHZ:
            if not toggle_run(corner, ghz * 1e9):
                break
            highest = ghz
        print(f"toggle_max_ghz = {highest:.6g}")


if __name__ == "__main__":
    main()
