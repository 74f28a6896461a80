import argparse
import math
import re
import sys

import numpy as np

from benches import dac
from coctile import measure, ngspice, ringmeasure
from coctile.corners import ROOT, corner as find_corner, corners

DECK = ROOT / "benches" / "ring_tuning.sp"
LEVELS = (0.32, 0.39, 0.46)
BANDS = tuple(range(8))
TARGETS_GHZ = tuple(1.5 + 0.25 * step for step in range(7))
AIM = (0.35, 0.43)
MIDDLE = 0.39
CODE_WINDOW = (6, 58)
TEMPERATURE_ENDS = (-40, 125)
POWER_AT_GHZ = 3.0
# pump code of the unit-current reading, and the ratio at which the code is chosen for 3.0 GHz
PUMP_PROBE = (16,)
PUMP_RATIO = 12
STEPS_PER_CYCLE = 50
# the buffer's full-supply edges last about 15 ps; with a 10 ps cap 5 of the 44 runs at tt -40 C stopped with a time
# step too small and went again at 4 ps, for no saving
LONGEST_STEP = 5e-12
# a run that stops is repeated once at 4 ps, and the band's later runs at that corner and temperature start at 4 ps;
# with the divider in the deck band 5 at ff -40 C stopped at every level, with its clock pins' charge none did
RETRY_STEP = 4e-12
# four crossings of the ring's differential output, up, down, up and down, give two periods in a cycle and a half
CROSSINGS = 4
# the two periods must agree this closely, or the rail has not settled
SETTLED = 0.005
# a run is sized from a guessed frequency and accepted if the measured one lies within this factor of it: two bands
# run at the level, one band run at the level, or neither
SPREAD = 1.07
NEIGHBOUR_SPREAD = 1.15
FIRST_SPREAD = 1.35
# the kicked start puts the ring's first rising crossing 20 to 30 ps into the run and its k-th about k cycles later
FIRST_EDGE = 40e-12
# the rail settles from the kick for about 0.4 ns: at tt -40 C, band 0, 0.39 V, the period starting 0.27 ns in is
# 0.25% long and those starting after 0.5 ns agree within 0.05%
SETTLE_TIME = 0.4e-9
KIT = ["BUFx12f_ASAP7_75t_R"]
BLOCKS = ["lf", "reg", "ring", "buf"]
RUNS = ngspice.runs("ring")
POINT = "curves"
SIGNALS = ("outp", "outn", "clkout", "vreg", "pass", "buffer")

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


def paired_end(temp):
    """The other temperature end that a point runs, or None at the hot end: a corner's two points would run the
    same two ends, so the figures that need both are made at the cold end's point alone."""
    if temp == TEMPERATURE_ENDS[-1]:
        return None
    return opposite(temp)


def code_window():
    return tuple(dac.tap(code) for code in CODE_WINDOW)


def compose(corner, parameters, start=()):
    """The tuning deck with the corner's header, the blocks, the kit cells and the starting guess after its title,
    and its parameters set."""
    text = ngspice.with_parameters(DECK.read_text(), parameters, DECK, ".6g")
    title, _, body = text.partition("\n")
    parts = [title, ngspice.header(corner), ngspice.netlist(BLOCKS), ngspice.kit_cells(KIT), ngspice.bias_source(),
             "\n".join(start)]
    return "\n".join(part.rstrip() for part in parts if part.strip()) + "\n" + body


def deck(corner, band, level, guess, spread, start_guess=(), prepare=False, longest=LONGEST_STEP):
    """The run of one band at one level, sized so that a clock up to guess * spread gets STEPS_PER_CYCLE steps
    a cycle and one down to guess / spread shows CROSSINGS crossings of the ring's output after start.

    The measured crossings start at the ring's first rising one that a fast clock puts SETTLE_TIME into the
    run, and start lies a quarter of a cycle before it, past the kicked
    first cycle. clkout's rise in the measured whole cycle follows its last ring crossing by 5 to 40 ps, well
    inside the half cycle left."""
    step = min(1 / (STEPS_PER_CYCLE * guess * spread), longest)
    fast, slow = 1 / (guess * spread), spread / guess
    first = max(1, math.ceil(SETTLE_TIME / fast))
    start = (first - 0.25) / guess
    stop = (first + (CROSSINGS - 1) / 2) * slow + FIRST_EDGE
    bits = {f"bit{bit}": (band >> bit) & 1 for bit in range(3)}
    parameters = {"level": level, **bits, "tstep": step, "tstop": stop, "tstart": start, "prepare": int(prepare)}
    return compose(corner, parameters, start_guess), start


def folder_of(corner, name, place=POINT):
    """A run's folder; a point run by hand keeps its own, since its two ends are the other point's two ends, and a
    run at a supply other than the corner's own goes under its supply."""
    supply = f"_{corner.vdd * 1000:.0f}mV" if corner.vdd != corners()[corner.name].vdd else ""
    return RUNS / place / corner.name / f"{corner.temp:g}C{supply}" / name


def starting_guess(corner, band, level, place=POINT):
    """.nodeset lines from the kicked operating point of one run, which spare the later runs the gmin stepping."""
    folder = folder_of(corner, "start", place)
    ngspice.run(deck(corner, band, level, typical(band, level), FIRST_SPREAD, prepare=True)[0], folder, "ring")
    lines = []
    for line in (folder / "start.txt").read_text().splitlines():
        match = re.match(r"^\.ic v\(([^)#]+)\) = (\S+)$", line)
        if match:
            if not math.isfinite(float(match[2])):
                raise ngspice.SimulationError(f"{folder / 'start.txt'} gives {match[1]} as {match[2]}")
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if len(lines) < 100:
        raise ngspice.SimulationError(f"{folder / 'start.txt'} holds {len(lines)} node voltages")
    return lines


def read(corner, folder, start):
    """Frequency from the ring's differential crossings, and clkout must rise once in each whole measured cycle.

    A ring edge spans a quarter of its cycle and many steps, so its crossing is read to a fraction of a picosecond;
    clkout's edges last about 4 ps and cross in one or two steps, and the buffer's self-bias is still settling."""
    columns = ngspice.read_columns(folder / "point.txt", SIGNALS)
    time = columns["time"]
    threshold = corner.vdd / 2
    difference = columns["outp"] - columns["outn"]
    try:
        frequency, first, last = ringmeasure.symmetric_frequency(time, difference, 0.0, start, SETTLED, CROSSINGS)
    except ValueError as problem:
        # a rough frequency from every crossing after the kick, to size the repeat
        edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, rising=rising)
                                        for rising in (True, False)]))
        edges = edges[edges > FIRST_EDGE]
        if len(edges) < 3:
            raise ngspice.SimulationError(f"outp - outn in {folder}: {problem}") from None
        return {"f_hz": 1 / (2 * float(np.mean(np.diff(edges)))), "settled": False, "problem": str(problem)}
    clock = measure.crossings(time, columns["clkout"], threshold, rising=True)
    cycles = round((last - first) * frequency)
    passed = int(np.count_nonzero((clock > first) & (clock <= last)))
    if passed != cycles:
        raise ngspice.SimulationError(f"clkout in {folder} rose {passed} times in {cycles} ring cycles")
    inside = (time >= first) & (time <= last)
    longest = float(np.max(np.diff(time[inside])))
    vreg = float(np.mean(columns["vreg"][inside]))
    return {
        "f_hz": frequency,
        "settled": True,
        "steps_per_cycle": 1 / (longest * frequency),
        "duty_pct": ringmeasure.duty_cycle(time, columns["clkout"], threshold, first, least=2) * 100,
        "vreg": vreg,
        "ring_mw": vreg * measure.power(time, np.abs(columns["pass"]), 1.0, first, last) * 1e3,
        "buffer_mw": measure.power(time, -columns["buffer"], corner.vdd, first, last) * 1e3,
    }


def run(corner, band, level, guess, spread, start_guess=(), longest=LONGEST_STEP, place=POINT):
    """One band at one level; a run whose clock fell outside its guess is repeated once, sized from what it found,
    and one that stopped with a time step too small is repeated once at RETRY_STEP."""
    folder = folder_of(corner, f"band{band}_{round(level * 1e3):03d}mv", place)
    for attempt in range(2):
        text, start = deck(corner, band, level, guess, spread, start_guess, longest=longest)
        try:
            ngspice.run(text, folder, "ring")
        except ngspice.SimulationError:
            log = (folder / "ring.log").read_text() if (folder / "ring.log").exists() else ""
            stopped = ngspice.stop_time(log)
            if attempt or stopped is None:
                raise
            if longest == RETRY_STEP:
                raise
            else:
                longest = RETRY_STEP
            continue
        found = read(corner, folder, start)
        within = guess / spread <= found["f_hz"] <= guess * spread
        if found["settled"] and within and found["steps_per_cycle"] >= STEPS_PER_CYCLE * 0.999:
            return {**found, "repeated": attempt, "longest": longest}
        guess, spread = found["f_hz"], SPREAD
    raise ngspice.SimulationError(f"band {band} at {level:g} V in {folder} ran at {found['f_hz'] / 1e9:.4g} GHz, "
                                  f"outside the run sized for it, twice: {found.get('problem', 'too few steps a cycle')}")


class Sweep:
    """Runs at one corner and temperature, each sized from the runs before it, all from one starting guess."""

    def __init__(self, corner, place=POINT):
        self.corner = corner
        self.place = place
        self.start_guess = None
        self.found = {}
        self.repeats = 0
        # bands that stopped once at LONGEST_STEP, which stop again at their other levels
        self.stopped = set()
        self.at_retry_step = 0

    def guess(self, band, level):
        """(frequency, spread) to size a run: each band code adds the same bank capacitance, so the period is close
        to linear in the code, and two bands run at the level give the next one to a few percent; one band run at
        the level scales the typical curve to within several percent."""
        known = sorted(other for other, at in self.found if at == level)
        if len(known) >= 2:
            first, second = sorted(known, key=lambda other: abs(other - band))[:2]
            periods = [1 / self.found[other, level]["f_hz"] for other in (first, second)]
            period = periods[0] + (periods[1] - periods[0]) * (band - first) / (second - first)
            if period > 0:
                return 1 / period, SPREAD
        if known:
            nearest = min(known, key=lambda other: abs(other - band))
            ratio = self.found[nearest, level]["f_hz"] / typical(nearest, level)
            return typical(band, level) * ratio, NEIGHBOUR_SPREAD
        nearest = min(self.found, key=lambda key: (key[0] != band, abs(key[1] - level)), default=None)
        ratio = 1.0 if nearest is None else self.found[nearest]["f_hz"] / typical(*nearest)
        return typical(band, level) * ratio, FIRST_SPREAD

    def run(self, bands, levels):
        """{band: [run at each level, in the order of levels]}; a band and level already run is not run again."""
        if self.start_guess is None:
            self.start_guess = starting_guess(self.corner, min(bands), max(levels), self.place)
        for band in sorted(bands):
            for level in sorted(levels, reverse=True):
                if (band, level) not in self.found:
                    longest = RETRY_STEP if band in self.stopped else LONGEST_STEP
                    found = run(self.corner, band, level, *self.guess(band, level), self.start_guess, longest,
                                self.place)
                    self.repeats += found.pop("repeated")
                    if found.pop("longest") == RETRY_STEP:
                        self.stopped.add(band)
                        self.at_retry_step += 1
                    self.found[band, level] = found
        return {band: [self.found[band, level] for level in levels] for band in bands}

    def found_at(self, band, levels):
        return [self.found[band, level] for level in levels]

    def table(self, levels):
        """Every band run at all of levels."""
        bands = {band for band, _ in self.found}
        return {band: [self.found[band, level] for level in levels] for band in sorted(bands)
                if all((band, level) in self.found for level in levels)}


# one sweep for each corner and temperature in this process, so that calls band by band share the starting guess
SWEEPS = {}


def sweep_at(corner):
    if corner not in SWEEPS:
        SWEEPS[corner] = Sweep(corner)
    return SWEEPS[corner]


def curves(corner, bands, levels):
    """{band: [(vctrl_v, frequency_hz), ...]} at corner.temp for the given bands and levels."""
    levels = [float(level) for level in levels]
    bands = [int(band) for band in bands]
    if not levels or len(set(levels)) != len(levels):
        raise ValueError(f"levels {levels} must be distinct and at least one")
    if not bands or not set(bands) <= set(BANDS):
        raise ValueError(f"bands {bands} must be codes 0 to {BANDS[-1]}")
    table = sweep_at(corner).run(bands, levels)
    return {band: [(level, entry["f_hz"]) for level, entry in zip(levels, table[band])] for band in table}


def samples(table):
    """[(vctrl, frequency in GHz)] of every band in code order, None for a band not run, for ringmeasure."""
    return [(np.array(LEVELS), np.array([entry["f_hz"] / 1e9 for entry in table[band]])) if band in table else None
            for band in BANDS]


def complete(sweep, needed):
    """Run needed bands at every level, then any band that the choice of a band for a target still leaves open."""
    while needed - set(sweep.table(LEVELS)):
        sweep.run(needed - set(sweep.table(LEVELS)), LEVELS)
        for target in TARGETS_GHZ:
            needed |= ringmeasure.needed_bands(samples(sweep.table(LEVELS)), target, MIDDLE)
    return sweep.table(LEVELS)


def own_end(corner):
    """Every band at the window ends, for range and overlap, and the middle level where the aim rule needs it:
    the bands that a line through the window ends puts nearest mid-window for a target, then any band that the
    choice still leaves open."""
    sweep = sweep_at(corner)
    ends = (LEVELS[0], LEVELS[-1])
    sweep.run(BANDS, ends)
    lines = [(np.array(ends), np.array([entry["f_hz"] / 1e9 for entry in sweep.found_at(band, ends)])) for band in BANDS]
    nearest = set()
    for target in TARGETS_GHZ:
        chosen = ringmeasure.choose_band(lines, target, MIDDLE)
        if chosen is not None:
            nearest.add(chosen[0])
    complete(sweep, nearest)
    return sweep


def other_end(corner, chosen):
    """The runs at the opposite temperature end that the aim rule needs: the bands chosen at this end, then any
    band that the choice at that end still leaves open."""
    return complete(sweep_at(corner), set(chosen))


def figures(corner, own_sweep, other=None, other_temp=None):
    """The point's figures; with other, the table of the other temperature end at other_temp, also those that
    need both ends."""
    ends = (LEVELS[0], LEVELS[-1])
    spans = [tuple(entry["f_hz"] / 1e9 for entry in own_sweep.found_at(band, ends)) for band in BANDS]
    own = own_sweep.table(LEVELS)
    own_curves = samples(own)
    lines = {
        "f_min_ghz": min(low for low, _ in spans),
        "f_max_ghz": max(high for _, high in spans),
        "overlap_min_pct": measure.overlap_pct(spans),
    }
    if other is not None:
        cold, hot = (own, other) if corner.temp < other_temp else (other, own)
        other_curves = samples(other)
        window = code_window()
        lines.update({
            "aim_margin_mv": ringmeasure.temperature_margin_mv(samples(cold), samples(hot), TARGETS_GHZ, AIM, window,
                                                               MIDDLE),
            "aim_margin_cold_chosen_mv": ringmeasure.carried_margin_mv(samples(cold), samples(hot), TARGETS_GHZ, AIM,
                                                                       window, MIDDLE),
            "aim_margin_hot_chosen_mv": ringmeasure.carried_margin_mv(samples(hot), samples(cold), TARGETS_GHZ, AIM,
                                                                      window, MIDDLE),
            "other_temp_c": other_temp,
        })
    for band in BANDS:
        for level in LEVELS:
            if (band, level) in own_sweep.found:
                lines[f"band{band}_f{round(level * 1e3):03d}mv_ghz"] = own_sweep.found[band, level]["f_hz"] / 1e9
        for level, entry in zip(LEVELS, (other or {}).get(band, ())):
            lines[f"band{band}_f{round(level * 1e3):03d}mv_other_ghz"] = entry["f_hz"] / 1e9
    entries = list(own_sweep.found.values())
    lines["duty_min_pct"] = min(entry["duty_pct"] for entry in entries)
    lines["duty_max_pct"] = max(entry["duty_pct"] for entry in entries)
    lines["vreg_error_max_mv"] = max(abs(entry["vreg"] - level) * 1e3 for (_, level), entry in own_sweep.found.items())

    # gain and power at 3.0 GHz in the band chosen at this end, and that band's gain at the other end
    chosen = ringmeasure.choose_band(own_curves, POWER_AT_GHZ, MIDDLE)
    if chosen is None:
        return lines
    band, level = chosen
    lines["band_at_3ghz"] = band
    lines["vctrl_at_3ghz_v"] = level
    gains = {"own": ringmeasure.gain_at(*own_curves[band], level)}
    carried = None if other is None else ringmeasure.level_at(*other_curves[band], POWER_AT_GHZ)
    if carried is not None:
        lines["vctrl_at_3ghz_other_v"] = carried
        gains["other"] = ringmeasure.gain_at(*other_curves[band], carried)
    for end, gain in gains.items():
        lines[f"kvco_at_3ghz_{'' if end == 'own' else 'other_'}ghz_per_v"] = gain
    if "other" in gains:
        lines["kvco_at_3ghz_cold_to_hot"] = (gains["own"] / gains["other"] if corner.temp < other_temp
                                             else gains["other"] / gains["own"])
    for name in ("ring_mw", "buffer_mw"):
        power = np.polyfit(LEVELS, [entry[name] for entry in own[band]], 2)
        lines[f"{name.split('_')[0]}_power_at_3ghz_mw"] = float(np.polyval(power, level))
    if other is None:
        lines.update(pump_gain(corner, level, gains["own"]))
    elif "other" in gains:
        lines.update(pump_gain(corner, level, gains["own"], (other_temp, carried, gains["other"])))
    return lines


def chosen_bands(table):
    curves = samples(table)
    found = (ringmeasure.choose_band(curves, target, MIDDLE) for target in TARGETS_GHZ)
    return {chosen[0] for chosen in found if chosen is not None}


def pump_gain(corner, level, gain, other=None):
    """The pump code chosen at this end for the bandwidth target at N = 12 and its current here, and with other,
    (temperature, level, gain) at the other end, Icp Kvco at both ends with that code."""
    from benches import cp
    from coctile import loopmodel

    if not hasattr(cp, "pump_currents"):
        print("# benches.cp has no pump_currents yet, so Icp Kvco is not printed", file=sys.stderr)
        return {}
    ends = {"own": (corner, level, gain)}
    if other is not None:
        other_temp, carried, carried_gain = other
        ends["other"] = (corner.at(temp=other_temp), carried, carried_gain)
    # the unit current is read at this end alone, where the code is chosen
    found = cp.pump_currents(corner, list(PUMP_PROBE), level)
    currents = {"own": {code: (up + down) / 2 for code, (up, down) in found.items()}, "other": {}}
    unit = currents["own"][PUMP_PROBE[-1]] / PUMP_PROBE[-1]
    code = loopmodel.pump_code(gain * 1e9, unit * loopmodel.R1_NOMINAL * corner.rscale, PUMP_RATIO)
    for end, (point, at, _) in ends.items():
        if code not in currents[end]:
            found = cp.pump_currents(point, [code], at)
            currents[end][code] = sum(found[code]) / 2
    lines = {"pump_code_at_3ghz": code, "icp_at_3ghz_ua": currents["own"][code] * 1e6}
    if other is None:
        return lines
    products = {end: currents[end][code] * ends[end][2] * 1e6 for end in ends}
    cold, hot = (products["own"], products["other"]) if corner.temp < other_temp else (products["other"], products["own"])
    return {**lines, "icp_at_3ghz_other_ua": currents["other"][code] * 1e6,
            "icp_kvco_cold_ua_ghz_per_v": cold, "icp_kvco_hot_ua_ghz_per_v": hot, "icp_kvco_cold_to_hot": cold / hot}


def plot(corner, sweep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    levels = np.linspace(LEVELS[0], LEVELS[-1], 57)
    for band in BANDS:
        vctrl = np.array([level for level in LEVELS if (band, level) in sweep.found])
        freq = np.array([sweep.found[band, level]["f_hz"] / 1e9 for level in vctrl])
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
    axes.set_title(f"ring tuning, {corner.name} {corner.vdd:g} V {corner.temp:g} C (schematic; lines through the runs, "
                   f"dotted at DAC codes 6 and 58)", fontsize=7)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="ring, regulator, buffer and divider tuning at one corner, and at "
                                                 "the other temperature end for the figures that need both ends")
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--plot", help="write the tuning curves at the corner's own temperature to this PNG")
    arguments = parser.parse_args()
    corner = find_corner(arguments.corner, arguments.temp)
    other_temp = paired_end(corner.temp)
    global POINT
    POINT = f"{corner.name}_{corner.temp:g}C"
    if other_temp is None:
        print(f"# {corner.name} {corner.vdd:g} V {corner.temp:g} C, schematic")
        print(f"# note: this point runs its own end alone; the aim margins, the other end's bands and the gain and "
              f"pump lines of both ends are printed at the {TEMPERATURE_ENDS[0]:g} C point, which runs this end as "
              f"its other end")
    else:
        print(f"# {corner.name} {corner.vdd:g} V {corner.temp:g} C and {other_temp:g} C, schematic")
    own = own_end(corner)
    other = None
    if other_temp is not None:
        other = other_end(corner.at(temp=other_temp), chosen_bands(own.table(LEVELS)))
        complete(own, chosen_bands(other))
    lines = figures(corner, own, other, other_temp)
    lines["ngspice_cpu_minutes"] = ngspice.spent() / 60
    lines["runs"] = sum(len(sweep.found) for sweep in SWEEPS.values())
    lines["repeated_runs"] = sum(sweep.repeats for sweep in SWEEPS.values())
    lines["runs_at_retry_step"] = sum(sweep.at_retry_step for sweep in SWEEPS.values())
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
