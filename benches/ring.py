import argparse
import math
import re
import sys
import os

import numpy as np

from benches import dac
from coctile import measure, ngspice, ringmeasure
from coctile.corners import ROOT, corner as find_corner

DECK = ROOT / "benches" / "ring_tuning.sp"
LEVELS = (0.32, 0.39, 0.46)
BANDS = tuple(range(8))
TARGETS_GHZ = tuple(1.5 + 0.25 * step for step in range(7))
AIM = (0.35, 0.43)
MIDDLE = 0.39
CODE_WINDOW = (6, 58)
TEMPERATURE_ENDS = (-40, 125)
POWER_AT_GHZ = 3.0
STEPS_PER_CYCLE = 50
# the buffer's full-supply edges into the divider last about 15 ps; at 10 ps steps they are crossed in one or two,
# the divider's dynamic nodes overshoot the rails and the run stops with a time step too small
LONGEST_STEP = 5e-12
SETTLE_CYCLES = 1.5
MEASURED_CYCLES = 4
# the two halves of the measured stretch must agree this closely, or the rail has not settled
SETTLED = 0.01
# a run is sized from a guessed frequency and accepted if the measured one lies within this factor of it
SPREAD = 1.1
FIRST_SPREAD = 1.35
KIT = ["BUFx12f_ASAP7_75t_R"]
BLOCKS = ["lf", "reg", "ring", "buf", "div"]
RUNS = ngspice.runs("ring")
SIGNALS = ("clkout", "vreg", "pass", "buffer", "divider")
POWERUP = 0.2e-9

# tt 25 C tuning of the ring bench in GHz (levels 0.32, 0.35, 0.39, 0.43, 0.46 V), used only to size each run
TYPICAL_LEVELS = (0.32, 0.35, 0.39, 0.43, 0.46)
TYPICAL_GHZ = (
    (2.47, 2.94, 3.55, 4.13, 4.54),
    (1.90, 2.32, 2.88, 3.43, 3.82),
    (1.52, 1.88, 2.38, 2.88, 3.24),
    (1.27, 1.59, 2.03, 2.47, 2.79),
    (1.09, 1.36, 1.75, 2.14, 2.43),
    (0.95, 1.20, 1.54, 1.90, 2.16),
    (0.84, 1.07, 1.38, 1.70, 1.94),
    (0.76, 0.96, 1.25, 1.54, 1.76),
)


def ceiling(band, level):
    """A frequency above what the band can reach at level at any corner."""
    # fitted loosely above the ff -40 C and ff 125 C runs
    return 7.5e9 / (1 + 0.2 * band) * (0.6 + 0.4 * (level - 0.32) / 0.14)


def typical(band, level):
    return float(np.interp(level, TYPICAL_LEVELS, TYPICAL_GHZ[band])) * 1e9


def opposite(temp):
    """The other end of the temperature range; a point between the ends is paired with the nearer one's opposite."""
    cold, hot = TEMPERATURE_ENDS
    return hot if temp - cold < hot - temp else cold


def code_window():
    return tuple(dac.tap(code) for code in CODE_WINDOW)


def compose(corner, parameters, start=()):
    """The tuning deck with the corner's header, the blocks, the kit cells and the starting guess after its title,
    and its parameters set."""
    text = DECK.read_text()
    for name, value in parameters.items():
        text, found = re.subn(rf"(?m)^(\.param .*?\b{name}=)\S+", lambda match: f"{match[1]}{value:.6g}", text)
        if found != 1:
            raise ngspice.SimulationError(f"{DECK} sets {name} on {found} .param lines, not one")
    title, _, body = text.partition("\n")
    parts = [title, ngspice.header(corner), ngspice.netlist(BLOCKS), ngspice.kit_cells(KIT), "\n".join(start)]
    return "\n".join(part.rstrip() for part in parts if part.strip()) + "\n" + body


def deck(corner, band, level, guess, spread, start_guess=(), prepare=False):
    """The run of one band at one level, sized so that a clock up to guess * spread gets STEPS_PER_CYCLE steps
    a cycle and one down to guess / spread shows SETTLE_CYCLES and then MEASURED_CYCLES + 1 rising edges."""
    step = min(1 / (STEPS_PER_CYCLE * guess * spread), LONGEST_STEP)
    start = max(SETTLE_CYCLES, 1 + POWERUP * guess / spread) * spread / guess
    stop = start + (MEASURED_CYCLES + 1) * spread / guess
    bits = {f"bit{bit}": (band >> bit) & 1 for bit in range(3)}
    parameters = {"level": level, **bits, "tstep": step, "tstop": stop, "tstart": start, "powerup": POWERUP,
                  "prepare": int(prepare)}
    return compose(corner, parameters, start_guess), start


def starting_guess(corner, band, level):
    """.nodeset lines from the kicked operating point of one run, which spare the later runs the gmin stepping."""
    folder = RUNS / corner.name / f"{corner.temp:g}C" / "start"
    ngspice.run(deck(corner, band, level, typical(band, level), FIRST_SPREAD, prepare=True)[0], folder, "ring")
    lines = []
    for line in (folder / "start.txt").read_text().splitlines():
        match = re.match(r"^\.ic v\(([^)#]+)\) = (\S+)$", line)
        if match:
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if len(lines) < 100:
        raise ngspice.SimulationError(f"{folder / 'start.txt'} holds {len(lines)} node voltages")
    return lines


def read(corner, folder, start):
    columns = ngspice.read_columns(folder / "point.txt", SIGNALS)
    time = columns["time"]
    threshold = corner.vdd / 2
    try:
        frequency, first, last = ringmeasure.steady_frequency(time, columns["clkout"], threshold, start, SETTLED,
                                                                   MEASURED_CYCLES + 1)
    except ValueError as problem:
        try:
            rough = measure.frequency(time, columns["clkout"], threshold)
        except ValueError:
            raise ngspice.SimulationError(f"clkout in {folder}: {problem}") from None
        return {"f_hz": rough, "settled": False, "problem": str(problem)}
    inside = (time >= first) & (time <= last)
    longest = float(np.max(np.diff(time[inside])))
    vreg = float(np.mean(columns["vreg"][inside]))
    return {
        "f_hz": frequency,
        "settled": True,
        "steps_per_cycle": 1 / (longest * frequency),
        "duty_pct": ringmeasure.duty_cycle(time, columns["clkout"], threshold, start=start) * 100,
        "vreg": vreg,
        "ring_mw": vreg * measure.power(time, np.abs(columns["pass"]), 1.0, first, last) * 1e3,
        "buffer_mw": measure.power(time, -columns["buffer"], corner.vdd, first, last) * 1e3,
        "divider_mw": measure.power(time, -columns["divider"], corner.vdd, first, last) * 1e3,
    }


def run(corner, band, level, guess, spread, start_guess=()):
    """One band at one level; a run whose clock fell outside its guess is repeated once, sized from what it found."""
    folder = RUNS / corner.name / f"{corner.temp:g}C" / f"band{band}_{round(level * 1e3):03d}mv"
    for attempt in range(2):
        text, start = deck(corner, band, level, guess, spread, start_guess)
        ngspice.run(text, folder, "ring")
        found = read(corner, folder, start)
        within = guess / spread <= found["f_hz"] <= guess * spread
        if found["settled"] and within and found["steps_per_cycle"] >= STEPS_PER_CYCLE * 0.999:
            return found
        guess, spread = found["f_hz"], SPREAD
    raise ngspice.SimulationError(f"band {band} at {level:g} V in {folder} ran at {found['f_hz'] / 1e9:.4g} GHz, "
                                  f"outside the run sized for it, twice: {found.get('problem', 'too few steps a cycle')}")


def sweep(corner, bands, levels):
    """{band: [run at each level, in the order of levels]}; each run sized from the runs before it."""
    ratios = {}
    found = {}
    start_guess = starting_guess(corner, min(bands), max(levels))
    for band in sorted(bands):
        results = {}
        for level in sorted(levels, reverse=True):
            if level in ratios:
                ratio, spread = ratios[level], SPREAD
            elif ratios:
                ratio, spread = ratios[min(ratios, key=lambda known: abs(known - level))], FIRST_SPREAD
            else:
                ratio, spread = 1.0, FIRST_SPREAD
            results[level] = run(corner, band, level, typical(band, level) * ratio, spread, start_guess)
            ratios[level] = results[level]["f_hz"] / typical(band, level)
        found[band] = [results[level] for level in levels]
    return found


def curves(corner, bands, levels):
    """{band: [(vctrl_v, frequency_hz), ...]} at corner.temp for the given bands and levels."""
    levels = [float(level) for level in levels]
    if not levels or len(set(levels)) != len(levels):
        raise ValueError(f"levels {levels} must be distinct and at least one")
    table = sweep(corner, bands, levels)
    return {band: [(level, entry["f_hz"]) for level, entry in zip(levels, table[band])] for band in table}


def samples(table):
    """[(vctrl, frequency in GHz)] of every band in code order, for ringmeasure."""
    return [(np.array(LEVELS), np.array([entry["f_hz"] / 1e9 for entry in table[band]])) for band in BANDS]


def figures(corner, own, other, other_temp):
    cold, hot = (own, other) if corner.temp < other_temp else (other, own)
    own_curves, other_curves = samples(own), samples(other)
    found = ringmeasure.tuning_figures(own_curves, TARGETS_GHZ, AIM)
    window = code_window()
    lines = {
        "f_min_ghz": found["f_min"],
        "f_max_ghz": found["f_max"],
        "overlap_min_pct": found["overlap_pct"],
        "aim_margin_mv": ringmeasure.temperature_margin_mv(samples(cold), samples(hot), TARGETS_GHZ, AIM, window, MIDDLE),
        "aim_margin_cold_chosen_mv": ringmeasure.carried_margin_mv(samples(cold), samples(hot), TARGETS_GHZ, AIM,
                                                                   window, MIDDLE),
        "aim_margin_hot_chosen_mv": ringmeasure.carried_margin_mv(samples(hot), samples(cold), TARGETS_GHZ, AIM,
                                                                  window, MIDDLE),
        "aim_window_margin_mv": found["aim_margin_mv"],
        "other_temp_c": other_temp,
    }
    for band in BANDS:
        for level, entry in zip(LEVELS, own[band]):
            lines[f"band{band}_f{round(level * 1e3):03d}mv_ghz"] = entry["f_hz"] / 1e9
        for level, entry in zip(LEVELS, other[band]):
            lines[f"band{band}_f{round(level * 1e3):03d}mv_other_ghz"] = entry["f_hz"] / 1e9
    entries = [entry for band in BANDS for entry in own[band]]
    lines["duty_min_pct"] = min(entry["duty_pct"] for entry in entries)
    lines["duty_max_pct"] = max(entry["duty_pct"] for entry in entries)
    lines["vreg_error_max_mv"] = max(abs(entry["vreg"] - level) * 1e3
                                     for band in BANDS for entry, level in zip(own[band], LEVELS))

    # gain and power at 3.0 GHz in the band chosen at this end, and that band's gain at the other end
    chosen = ringmeasure.choose_band(own_curves, POWER_AT_GHZ, MIDDLE)
    if chosen is None:
        return lines
    band, level = chosen
    lines["band_at_3ghz"] = band
    lines["vctrl_at_3ghz_v"] = level
    gains = {"own": ringmeasure.gain_at(*own_curves[band], level)}
    carried = ringmeasure.level_at(*other_curves[band], POWER_AT_GHZ)
    if carried is not None:
        lines["vctrl_at_3ghz_other_v"] = carried
        gains["other"] = ringmeasure.gain_at(*other_curves[band], carried)
    for end, gain in gains.items():
        lines[f"kvco_at_3ghz_{'' if end == 'own' else 'other_'}ghz_per_v"] = gain
    if "other" in gains:
        lines["kvco_at_3ghz_cold_to_hot"] = (gains["own"] / gains["other"] if corner.temp < other_temp
                                             else gains["other"] / gains["own"])
    for name in ("ring_mw", "buffer_mw", "divider_mw"):
        power = np.polyfit(LEVELS, [entry[name] for entry in own[band]], 2)
        lines[f"{name.split('_')[0]}_power_at_3ghz_mw"] = float(np.polyval(power, level))
    return lines


def plot(corner, table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    levels = np.linspace(LEVELS[0], LEVELS[-1], 57)
    for band, (vctrl, freq) in enumerate(samples(table)):
        coefficients, _ = ringmeasure.fit(vctrl, freq)
        line, = axes.plot(levels, np.polyval(coefficients, levels), linewidth=1, label=f"band {band}")
        axes.plot(vctrl, freq, linestyle="none", marker="o", markersize=3, color=line.get_color())
    axes.axvspan(*AIM, color="0.9", zorder=0, label="aim window")
    for edge in code_window():
        axes.axvline(edge, color="0.6", linewidth=0.6, linestyle=":", zorder=0)
    for target in TARGETS_GHZ:
        axes.axhline(target, color="0.75", linewidth=0.5, zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("clkout frequency (GHz)")
    axes.set_title(f"ring tuning, {corner.name} {corner.vdd:g} V {corner.temp:g} C (schematic, quadratic through "
                   f"the runs)", fontsize=8)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="ring, regulator, buffer and divider tuning at one corner and "
                                                 "the opposite temperature end")
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--plot", help="write the tuning curves at the corner's own temperature to this PNG")
    arguments = parser.parse_args()
    corner = find_corner(arguments.corner, arguments.temp)
    other_temp = opposite(corner.temp)
    print(f"# {corner.name} {corner.vdd:g} V {corner.temp:g} C and {other_temp:g} C, schematic")
    own = sweep(corner, BANDS, LEVELS)
    other = sweep(corner.at(temp=other_temp), BANDS, LEVELS)
    lines = figures(corner, own, other, other_temp)
    spent = os.times()
    lines["ngspice_cpu_minutes"] = (spent.children_user + spent.children_system) / 60
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        from pathlib import Path
        plot(corner, own, Path(arguments.plot))
    if not all(math.isfinite(value) for value in lines.values()):
        print("a target frequency lies outside every band, or outside the chosen band at the other end", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
