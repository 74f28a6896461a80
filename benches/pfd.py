import argparse

import numpy as np

from coctile import digitalmeasure as dm
from coctile import ngspice
from coctile.corners import ROOT, corner as find_corner

PERIOD = 2e-9
EDGE = 20e-12
HIGH = 0.6e-9
CLEAR_AT = 0.3e-9
OFFSETS = np.arange(-20, 21, 4) * 1e-12
DRIVER = """.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2
Nn1 mid in vss vss nmos_lvt nfin=2
Np2 out mid vdd vdd pmos_lvt nfin=3
Nn2 out mid vss vss nmos_lvt nfin=3
Cw_mid mid vss {cwire}
.ends driver
"""
RUNS = ROOT / "build" / "runs" / "pfd"
OUTPUTS = ["ref", "fb", "rst", "up", "upb", "dn", "dnb"]


def schedule():
    """Reference and feedback rising edges, rst changes, and what each cycle checks."""
    ref, fb, cycles = [], [], []
    start = 1e-9

    def cycle(offset, purpose):
        t = start + len(cycles) * PERIOD
        ref.append(t)
        fb.append(t + offset)
        cycles.append((t, offset, purpose))

    # held in reset, then released while ref and fb are high
    cycle(300e-12, "held")
    cycle(300e-12, "held")
    rst = [(0.0, 1), (start + PERIOD + 0.3e-9, 0)]
    cycle(300e-12, "first")
    cycle(-300e-12, "first")
    for offset in OFFSETS:
        cycle(offset, "sweep")
    cycle(0.0, "zero")
    # rst raised in the middle of an up pulse, dropped before the next edges
    cycle(0.8e-9, "cleared")
    t = cycles[-1][0]
    rst += [(t + CLEAR_AT, 1), (t + 1.2e-9, 0)]
    cycle(-0.4e-9, "after")
    return ref, fb, rst, cycles


def pwl(points):
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def clock_points(rising, high_time, stop):
    points = [(0.0, 0)]
    for t in rising:
        points += [(t - EDGE / 2, 0), (t + EDGE / 2, 1), (t + high_time - EDGE / 2, 1), (t + high_time + EDGE / 2, 0)]
    points.append((stop, 0))
    return [(t, f"{{vdd*{v}}}") for t, v in points]


def level_points(changes, stop):
    points, value = [], changes[0][1]
    points.append((0.0, value))
    for t, v in changes[1:]:
        points += [(t - EDGE / 2, value), (t + EDGE / 2, v)]
        value = v
    points.append((stop, value))
    return [(t, f"{{vdd*{v}}}") for t, v in points]


def deck(corner):
    ref, fb, rst, cycles = schedule()
    stop = cycles[-1][0] + PERIOD
    lines = [
        "pfd bench",
        ngspice.header(corner),
        ngspice.netlist(["pfd"]),
        DRIVER,
        "Vsupply vdd 0 {vdd}",
        "* inputs through two-inverter drivers",
        f"Vref ref_source 0 pwl({pwl(clock_points(ref, HIGH, stop))})",
        f"Vfb fb_source 0 pwl({pwl(clock_points(fb, HIGH, stop))})",
        f"Vrst rst_source 0 pwl({pwl(level_points(rst, stop))})",
        "Xref_driver ref_source ref vdd 0 driver",
        "Xfb_driver fb_source fb vdd 0 driver",
        "Xrst_driver rst_source rst vdd 0 driver",
        "Xpfd ref fb rst up upb dn dnb vdd 0 pfd",
        "* pump switch gates, two nmos_lvt nfin=2 on every output",
    ]
    for net in ("up", "upb", "dn", "dnb"):
        lines += [f"Nload_{net}_{k} 0 {net} 0 0 nmos_lvt nfin=2" for k in (1, 2)]
    lines += [
        ".control",
        f"save {' '.join(f'v({n})' for n in OUTPUTS)}",
        f"tran 1p {stop:.6e} 0 1p",
        f"wrdata waves.txt {' '.join(f'v({n})' for n in OUTPUTS)}",
        "echo coctile_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", cycles


def measure(columns, cycles, vdd):
    time = columns["time"]
    found = {name: dm.pulses(time, columns[name], vdd) for name in ("up", "dn")}
    ref_edges = dm.edges(time, columns["ref"], vdd)
    fb_edges = dm.edges(time, columns["fb"], vdd)
    up_edges = dm.edges(time, columns["up"], vdd)
    dn_edges = dm.edges(time, columns["dn"], vdd)
    result = {}

    def window(t, offset):
        return t - 0.2e-9 + min(offset, 0), t + 0.2e-9 + max(offset, 0)

    held = [c for c in cycles if c[2] == "held"]
    result["held_pulses"] = sum(
        dm.cycles_between(up_edges, t - 0.5e-9, t + PERIOD / 2) + dm.cycles_between(dn_edges, t - 0.5e-9, t + PERIOD / 2)
        for t, _, _ in held)

    first = [c for c in cycles if c[2] == "first"][0]
    t = first[0]
    up_first, dn_first = up_edges[up_edges > t - 0.5e-9], dn_edges[dn_edges > t - 0.5e-9]
    ref_first, fb_first = ref_edges[ref_edges > t - 0.5e-9][0], fb_edges[fb_edges > t - 0.5e-9][0]
    result["release_up_delay_ps"] = (up_first[0] - ref_first) * 1e12
    result["release_dn_delay_ps"] = (dn_first[0] - fb_first) * 1e12

    errors, areas = [], []
    for t, offset, purpose in cycles:
        if purpose != "sweep":
            continue
        lo, hi = window(t, offset)
        ref_t = ref_edges[(ref_edges >= lo) & (ref_edges < hi)]
        fb_t = fb_edges[(fb_edges >= lo) & (fb_edges < hi)]
        if len(ref_t) != 1 or len(fb_t) != 1:
            raise ValueError(f"cycle at {t} s: {len(ref_t)} ref and {len(fb_t)} fb edges")
        errors.append(fb_t[0] - ref_t[0])
        areas.append(dm.pulse_in(found["up"], lo, hi) - dm.pulse_in(found["dn"], lo, hi))
    errors, areas = np.array(errors), np.array(areas)
    slopes = np.diff(areas) / np.diff(errors)
    result["deadzone_slope_min"] = float(np.min(slopes))
    result["deadzone_slope_max"] = float(np.max(slopes))

    t = [c for c in cycles if c[2] == "zero"][0][0]
    lo, hi = window(t, 0.0)
    up_width = dm.pulse_in(found["up"], lo, hi)
    dn_width = dm.pulse_in(found["dn"], lo, hi)
    result["reset_pulse_up_ps"] = up_width * 1e12
    result["reset_pulse_dn_ps"] = dn_width * 1e12
    up_rise = up_edges[(up_edges >= lo) & (up_edges < hi)][0]
    dn_rise = dn_edges[(dn_edges >= lo) & (dn_edges < hi)][0]
    ref_t = ref_edges[(ref_edges >= lo) & (ref_edges < hi)][0]
    fb_t = fb_edges[(fb_edges >= lo) & (fb_edges < hi)][0]
    result["input_skew_ps"] = (fb_t - ref_t) * 1e12
    result["up_dn_skew_ps"] = abs((up_rise - ref_t) - (dn_rise - fb_t)) * 1e12
    result["clk_to_up_ps"] = (up_rise - ref_t) * 1e12

    result["up_pair_skew_ps"] = dm.crossing_skew(time, columns["up"], columns["upb"], vdd) * 1e12
    result["dn_pair_skew_ps"] = dm.crossing_skew(time, columns["dn"], columns["dnb"], vdd) * 1e12

    t = [c for c in cycles if c[2] == "cleared"][0][0]
    cleared = [begin + width for begin, width in found["up"] if t <= begin < t + CLEAR_AT]
    if len(cleared) != 1:
        raise ValueError(f"{len(cleared)} up pulses in the cycle that rst clears; one is expected")
    result["rst_to_up_low_ps"] = (cleared[0] - (t + CLEAR_AT)) * 1e12
    result["rst_dn_pulses"] = dm.cycles_between(dn_edges, t, t + 1.2e-9)
    after = [c for c in cycles if c[2] == "after"][0][0]
    result["after_dn_width_ps"] = dm.pulse_in(found["dn"], after - 0.5e-9, after + 0.3e-9) * 1e12
    return result


def run(corner_name):
    corner = find_corner(corner_name)
    folder = RUNS / corner.name
    text, cycles = deck(corner)
    ngspice.run(text, folder, "pfd")
    columns = ngspice.read_columns(folder / "waves.txt", OUTPUTS)
    return corner, measure(columns, cycles, corner.vdd)


def main():
    parser = argparse.ArgumentParser(description="PFD reset pulse, skew, dead zone and rst behaviour")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: the signoff corner, else tt)")
    args = parser.parse_args()
    corner, result = run(args.corner)
    print(f"# pfd {corner.name} {corner.temp:g} C {corner.vdd:g} V")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
