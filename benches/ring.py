import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from coctile import measure, ngspice, ringmeasure
from coctile.corners import ROOT, corner as find_corner

VCTRL = (0.32, 0.35, 0.39, 0.43, 0.46)
BANDS = tuple(range(8))
TARGETS_GHZ = tuple(1.5 + 0.25 * step for step in range(7))
AIM = (0.35, 0.43)
MIDDLE = 0.39
POWER_AT_GHZ = 3.0
STEPS_PER_CYCLE = 50
# above about 5 ps the regulator's bias node stops the run with a time step too small
LONGEST_STEP = 4e-12
MEASURED_CYCLES = 10
SETTLE = 4e-9
# the two halves of the measured stretch must agree this closely, or the rail has not settled
SETTLED = 0.01
KIT = ["BUFx12f_ASAP7_75t_R"]
BLOCKS = ["reg", "ring", "buf"]
RUNS = ngspice.runs("ring")
SIGNALS = ("clkout", "vreg", "pass", "buffer")


def ceiling(band, level):
    """A frequency above what the band can reach at level at any corner, which sets the largest time step."""
    # fitted loosely above the ff -40 C and ff 125 C runs; point() checks every run against it
    return 7.5e9 / (1 + 0.2 * band) * (0.6 + 0.4 * (level - VCTRL[0]) / (VCTRL[-1] - VCTRL[0]))


def divider_load():
    """A transistor copy of the divider's clock input: the clocked devices of its two 2/3 prescaler cells."""
    lines = ["* copy of the clk gates of the divider's two prescaler cells, each with its source at its rail"]
    for cell in (1, 2):
        lines += [
            f"Nload{cell}_in clkdiv_pull{cell} clkdiv vdd vdd pmos_lvt nfin=2",
            f"Nload{cell}_charge clkdiv_charge{cell} clkdiv vdd vdd pmos_lvt nfin=2",
            f"Nload{cell}_foot clkdiv_foot{cell} clkdiv 0 0 nmos_lvt nfin=2",
            f"Nload{cell}_out clkdiv_tail{cell} clkdiv 0 0 nmos_lvt nfin=2",
            f"Cload{cell}_pull clkdiv_pull{cell} 0 1f",
            f"Cload{cell}_charge clkdiv_charge{cell} 0 1f",
            f"Cload{cell}_foot clkdiv_foot{cell} 0 1f",
            f"Cload{cell}_tail clkdiv_tail{cell} 0 1f",
        ]
    return lines


def kit_used(blocks):
    """Kit cells called inside the given block files, which the deck must carry outside signoff."""
    found = set()
    for name in blocks:
        path = ROOT / "blocks" / f"{name}.sp"
        if path.exists():
            found |= set(re.findall(r"\b\w+_ASAP7_75t_R\b", path.read_text()))
    return sorted(found - set(KIT))


def deck(corner, band, level):
    step = min(1 / (STEPS_PER_CYCLE * ceiling(band, level)), LONGEST_STEP)
    # the slowest corner (ss -40 C) runs at a quarter of the ceiling, so a fifth leaves room
    stop = SETTLE + MEASURED_CYCLES * 5 / ceiling(band, level)
    load = divider_load()
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = [
        f"ring bench, band {band}, vctrl {level:g} V",
        ngspice.header(corner),
        ngspice.netlist(BLOCKS),
        ngspice.kit_cells(KIT + kit_used(BLOCKS)),
        "* supplies, the buffer on its own so that its power can be read",
        "Vsupply vdd 0 {vdd}",
        "Vbuffer vdd_buffer 0 {vdd}",
        "* bias diode at the ibias boundary, as the pump makes vbn",
        "Iibias vdd vbn 10u",
        "Nbias_diode vbn vbn 0 0 nmos_lvt nfin=2 l=42n",
        "* control voltage held as the preset buffer holds it",
        f"Vcontrol control_source 0 {level}",
        "Rcontrol control_source vctrl {100*rscale}",
        "* band bits from the logic, static full-supply levels",
    ]
    for bit, high in enumerate(bits):
        lines += [f"Vband{bit} band{bit}_source 0 {'{vdd}' if high else 0}",
                  f"Rband{bit} band{bit}_source band{bit} 1k"]
    lines += [
        "Xreg vctrl vreg vbn vdd vdd 0 reg",
        "Xring vreg band0 band1 band2 outp outn 0 ring",
        "Xbuf outp outn clkout clkdiv vdd_buffer 0 buf",
        "* tile clock load, a BUFx12f input and 10 fF of wire",
        "Xtile 0 vdd clkout tile BUFx12f_ASAP7_75t_R",
        "Cwire_tile clkout 0 {10f*cscale}",
        "Ctile tile 0 20f",
        *load,
        "* start from the ring's mid level with one stage kicked, so that the buffer's coupling",
        "* capacitors begin near their running charge; the initial conditions hold only for the operating point",
        f".ic v(outp)={level / 2:g} v(outn)={level / 2:g} v(xring.p1)=0",
        ".option method=trap",
        ".control",
        "save v(clkout) v(vreg) @n.xreg.npass[ids] i(vbuffer)",
        f"tran {step:.4g} {stop:.4g} {SETTLE - 1e-9:g} {step:.4g}",
        "wrdata point.txt v(clkout) v(vreg) @n.xreg.npass[ids] i(vbuffer)",
        "echo coctile_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def point(corner, band, level, folder):
    columns = ngspice.read_columns(folder / "point.txt", SIGNALS)
    time = columns["time"]
    threshold = corner.vdd / 2
    try:
        frequency, start, stop = ringmeasure.steady_frequency(time, columns["clkout"], threshold, SETTLE, SETTLED)
    except ValueError as problem:
        raise ngspice.SimulationError(f"clkout in {folder}: {problem}") from None
    if frequency > ceiling(band, level):
        raise ngspice.SimulationError(f"clkout runs at {frequency / 1e9:.3f} GHz in {folder}, above the "
                                      f"{ceiling(band, level) / 1e9:.3f} GHz that its time step allows")
    inside = (time >= start) & (time <= stop)
    vreg = float(np.mean(columns["vreg"][inside]))
    return {
        "f_ghz": frequency / 1e9,
        "duty_pct": ringmeasure.duty_cycle(time, columns["clkout"], threshold, start=SETTLE) * 100,
        "vreg": vreg,
        "ring_mw": vreg * measure.power(time, np.abs(columns["pass"]), 1.0, start, stop) * 1e3,
        "buffer_mw": measure.power(time, -columns["buffer"], corner.vdd, start, stop) * 1e3,
    }


def point_run(corner, band, level):
    folder = RUNS / corner.name / f"{corner.temp:g}C" / f"band{band}_{round(level * 1e3):03d}mv"
    ngspice.run(deck(corner, band, level), folder, "ring")
    return point(corner, band, level, folder)


def measure_all(corner):
    jobs = [(band, level) for band in BANDS for level in VCTRL]
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda job: point_run(corner, *job), jobs))
    return [found[band * len(VCTRL):(band + 1) * len(VCTRL)] for band in BANDS]


def figures(table):
    vctrl = np.array(VCTRL)
    curves = [(vctrl, np.array([entry["f_ghz"] for entry in points])) for points in table]
    found = ringmeasure.tuning_figures(curves, TARGETS_GHZ, AIM)
    lines = {
        "f_min_ghz": found["f_min"],
        "f_max_ghz": found["f_max"],
        "overlap_min_pct": found["overlap_pct"],
        "aim_margin_mv": found["aim_margin_mv"],
    }
    for band, (levels, freq) in enumerate(curves):
        for level, value in zip(levels, freq):
            lines[f"band{band}_f{round(level * 1e3):03d}mv_ghz"] = value
        lines[f"band{band}_kvco_ghz_per_v"] = ringmeasure.slope(levels, freq, MIDDLE)
        reached = ringmeasure.vctrl_at(levels, freq, POWER_AT_GHZ)
        if reached is not None:
            lines[f"band{band}_kvco_at_3ghz_ghz_per_v"] = ringmeasure.slope(levels, freq, reached)
        for entry_index, level in enumerate(levels):
            lines[f"band{band}_vreg{round(level * 1e3):03d}mv_mv"] = table[band][entry_index]["vreg"] * 1e3
    duties = [entry["duty_pct"] for points in table for entry in points]
    lines["duty_min_pct"] = min(duties)
    lines["duty_max_pct"] = max(duties)
    lines["vreg_error_max_mv"] = max(abs(entry["vreg"] - level) * 1e3
                                     for points in table for entry, level in zip(points, VCTRL))

    # power and gain at 3.0 GHz, in the band that reaches it nearest mid-window
    try:
        band, level = ringmeasure.nearest_band(curves, POWER_AT_GHZ, MIDDLE)
    except ValueError:
        return lines
    freq = curves[band][1]
    lines["band_at_3ghz"] = band
    lines["vctrl_at_3ghz_v"] = level
    lines["kvco_at_3ghz_ghz_per_v"] = ringmeasure.slope(vctrl, freq, level)
    for name in ("ring_mw", "buffer_mw"):
        lines[f"{name.split('_')[0]}_power_at_3ghz_mw"] = float(np.interp(level, vctrl, [entry[name] for entry in table[band]]))
    return lines


def plot(corner, table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    for band, points in enumerate(table):
        axes.plot(VCTRL, [entry["f_ghz"] for entry in points], marker="o", markersize=3, label=f"band {band}")
    axes.axvspan(*AIM, color="0.9", zorder=0, label="aim window")
    for target in TARGETS_GHZ:
        axes.axhline(target, color="0.75", linewidth=0.5, zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("clkout frequency (GHz)")
    axes.set_title(f"ring tuning, {corner.name} {corner.vdd:g} V {corner.temp:g} C (schematic)", fontsize=9)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="ring, regulator and buffer tuning curves at one corner")
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    arguments = parser.parse_args()
    corner = find_corner(arguments.corner, arguments.temp)
    print(f"# {corner.name} {corner.vdd:g} V {corner.temp:g} C, schematic")
    table = measure_all(corner)
    lines = figures(table)
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        from pathlib import Path
        plot(corner, table, Path(arguments.plot))
    if not math.isfinite(lines["aim_margin_mv"]):
        print("a target frequency lies outside every band", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
