import argparse
import re
from pathlib import Path

import numpy as np

from benches import dac, lock_point
from coctile import loopmodel, measure as waveform, ngspice, wakemeasure
from coctile.corners import ROOT, corner as find_corner

HELD_DECK = ROOT / "benches" / "held_nodes.sp"
WAKE_DECK = ROOT / "benches" / "wake.sp"
PRESET_DECK = ROOT / "benches" / "wake_preset.sp"
STARTUP_DECK = ROOT / "benches" / "wake_startup.sp"
DRIVERS = ROOT / "benches" / "loop_drivers.sp"
HELD_BLOCKS = ["cp", "lf", "dac", "reg", "ring", "tsense", "cmp"]
WAKE_BLOCKS = ["cp", "lf", "dac", "reg", "ring", "buf", "div", "tsense", "cmp"]
PRESET_BLOCKS = ["cp", "lf", "dac", "reg"]
STARTUP_BLOCKS = ["cp", "lf", "reg", "ring", "buf"]
KIT = ["BUFx12f_ASAP7_75t_R"]
RUNS = ngspice.runs("wake")
HOLD = 100e-6
REFERENCE_PERIOD = 4e-9
# the pump and the dac stay on through standby; the logic's request cycle raises the regulator's enable and the
# preset and loads the target code, and its 16 wake cycles hold the preset before the release (rtl/sequencer.sv),
# so the release follows the regulator's enable by 17 reference cycles
LEAD = REFERENCE_PERIOD
WAKE_CYCLES = 16
RELEASE = LEAD + WAKE_CYCLES * REFERENCE_PERIOD
# the ends of the window of dac codes, the farthest codes a ratio written in standby can be preset from
FAR_CODES = loopmodel.DRIFT_CODES
# the specification's supply range, 0.70 V +-5%: capture and wake each lie at either end
SUPPLY_RANGE = (0.665, 0.735)
EDGE = 0.5e-9
# the run ends 12 ns after the release: the last three stretches of 2 ns give the final values, the last eight ring
# periods the final frequency, and the last 3 ns the latch check
WINDOW = RELEASE + 12e-9
STRETCH = 2e-9
LAST = 3e-9
# the divider's edges in reset hold the step at 5 ps, as in the ring bench (doc/notes/ring-bench-timestep.md); a run
# that stops with a time step too small, a newton failure that moves with the time points (ff -40 c at 19.9 ns,
# at node high), is repeated once at 4 ps (doc/notes/wake-standby-operating-point.md)
STEP = 5e-12
RETRY_STEP = 4e-12
SIGNALS = ("reg_en", "vbn", "vreg", "vctrl", "vc1", "tap", "outp", "outn", "clkout", "dump")
PRESET_SIGNALS = ("reg_en", "vbn", "vreg", "vctrl", "vc1", "tap", "dump", "preset")
STARTUP_SIGNALS = ("reg_en", "vbn", "vreg", "vctrl", "outp", "outn", "dump")
# the preset run has no ring, so it takes a 200 ps largest step on the loop decks' charge tolerance; at ss 125 c it
# leaves the same release state as a 20 ps run with gear integration, within 0.01 mV
PRESET_STEP = 200e-12
# at -40 c the pump's bias core turns on some 20 ns after the enables within a few hundred ps, which the 200 ps step
# does not follow, and a run can stop there with a time step too small. It goes again once at its own step with
# trap's damping and a truncation tolerance of 3 in place of 7, since damping alone stopped again at tt -40 c and
# 1.05 of the supply; a second stop fails (doc/notes/wake-short-runs.md)
REPEAT_DAMPING = lock_point.DAMPING
REPEAT_TRTOL = 3
# the state at the release is read once the preset's switches have opened
AFTER = 1e-9
# the start-up run stops 48 ns after the enables, some 10 ns after the ring's start at ss; one that has not settled
# by then goes again to 96 ns. Its times are no charge balance, so it runs on ngspice's default charge tolerance at
# a 4 ps largest step, which halving moves by under 1 ns; a 5 ps step took as much cpu (doc/notes/wake-short-runs.md)
STARTUP_WINDOWS = (48e-9, 96e-9)
STARTUP_STEP = 4e-12
BIAS_SHARE = 0.01
RAIL_BAND = 2e-3
PERIOD_SHARE = 0.01
FINAL_PERIODS = 8
# the pump's start-up rule of its window bench: the dump node within 5 mV of vctrl
DUMP_BAND = 5e-3
# a differential swing counts from below -1/4 to above +1/4 of the rail, so noise about a latched or common-mode
# state makes none
SWING_SHARE = 0.25
LEAST_SWINGS = 8
CURRENTS = ("pump", "reg", "cmp", "dac", "dac_c1")
# the standby operating point converges or not with the point, supply and codes, not with any one node
# (doc/notes/wake-standby-operating-point.md), so a run whose operating point fails is repeated with the next
# resistance to ground on every node; they move the held levels after 100 us by at most 0.1 mV
SHUNTS = (1e12, 1e13, 1e11)
# the wake deck's own operating point, with the divider, takes 10 gohm and where that fails 1 gohm, 0.4 na on vctrl,
# under 1 uv over the run
WAKE_SHUNTS = (1e10, 1e9)
NO_OPERATING_POINT = "operating point could not be simulated"

# N = 12 entry at each point (band, DAC code, pump code): from the ring bench's levels for 3.0 GHz at the
# temperature ends (doc/design/ring.md) as the SAR captures them, and from the model's calibration of
# tests/cases/model/tt.json at tt 25 C
ENTRIES = {
    ("tt", -40): (1, 29, 10), ("tt", 25): (1, 35, 10), ("tt", 125): (0, 19, 9),
    ("ss", -40): (0, 20, 10), ("ss", 125): (0, 32, 10),
    ("ff", -40): (2, 29, 9), ("ff", 125): (1, 27, 8),
}


def entry(point):
    """(band, DAC code, pump code) of the N = 12 entry at the point."""
    key = (point.name, round(point.temp))
    if key not in ENTRIES:
        raise ValueError(f"no N = 12 entry recorded at {point.name} {point.temp:g} C")
    return ENTRIES[key]


def bits(prefix, value, count):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(count)}


def compose(path, point, blocks, parameters, kit=(), drivers=False):
    """A deck with the point's header, the blocks, the kit cells and the bench drivers after its title line, and
    the given values in place of its own .param entries."""
    text = ngspice.with_parameters(Path(path).read_text(), parameters, path)
    title, _, body = text.partition("\n")
    parts = [title, ngspice.header(point), ngspice.netlist(blocks), ngspice.kit_cells(kit)]
    if drivers:
        parts.append(DRIVERS.read_text())
    return "\n".join(part.rstrip() for part in parts if part.strip()) + "\n" + body


def folder_of(point, name, supply):
    return RUNS / point.name / f"{point.temp:g}C" / f"{name}_{round(supply * 1000):04d}"


def cpu_seconds():
    """CPU seconds of this thread's ngspice runs so far, each its own process's."""
    return ngspice.spent_here()


def read_values(log, names, folder):
    found = ngspice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the run in {folder} printed no {', '.join(missing)}")
    return found


def held_nodes(point, level, supply=1.0, codes=None, guess=None, buffer=False):
    """Held-node levels after 100 us of standby, and the currents that the blocks take from vctrl and vc1 at its
    start and end, in nA; codes is (band, DAC code, pump code), by default the point's N = 12 entry, and guess
    another held-node result whose standby state seeds the operating point. The DAC's buffer is parked and both
    nodes start at level and float; with buffer it holds them at the code's tap, which must lie within an LSB of
    level."""
    band, code, pump = entry(point) if codes is None else codes
    parameters = {"level": f"{level:.6f}", "supply": f"{supply:.6f}", "hold": f"{HOLD:.6e}", "preset": int(buffer),
                  **bits("band", band, 3), **bits("icp", pump, 5), **bits("d", code, 6)}
    folder = folder_of(point, "held_buffer" if buffer else "held", supply)
    before = cpu_seconds()
    text = compose(HELD_DECK, point, HELD_BLOCKS, parameters)
    if guess is not None:
        supplies = (point.vdd * guess["supply"], point.vdd * supply)
        text = ngspice.with_nodesets(text, standby_guess(guess["standby"], HELD_GUESS, supplies))
    for attempt, shunt in enumerate(SHUNTS):
        shunted, found = re.subn(r"(?m)^(\.options .*rshunt=)\S+", rf"\g<1>{shunt:.0e}", text)
        if found != 1:
            raise ngspice.SimulationError(f"{HELD_DECK} sets rshunt on {found} .options lines, not one")
        try:
            log = ngspice.run(shunted, folder, "held")
            break
        except ngspice.SimulationError:
            written = folder / "held.log"
            if attempt == len(SHUNTS) - 1 or NO_OPERATING_POINT not in (written.read_text() if written.exists() else ""):
                raise
    names = ["vctrl_start", "vc1_start", "vctrl_end", "vc1_end", "vreg_standby", "vbn_standby", "dump_standby"]
    names += [f"{block}_{moment}" for block in CURRENTS for moment in ("start", "end")]
    found = read_values(log, names, folder)
    allowed = dac.lsb() if buffer else 1e-4
    if abs(found["vctrl_start"] - level) > allowed or abs(found["vc1_start"] - level) > allowed:
        raise ngspice.SimulationError(f"the run in {folder} held {found['vctrl_start']:.4f} and "
                                      f"{found['vc1_start']:.4f} V, not the level {level:.4f} V")
    result = {"level": level, "supply": supply, "vctrl": found["vctrl_end"], "vc1": found["vc1_end"],
              "vctrl_move_mv": (found["vctrl_end"] - level) * 1e3, "vc1_move_mv": (found["vc1_end"] - level) * 1e3,
              "vreg_standby": found["vreg_standby"], "vbn_standby": found["vbn_standby"],
              "dump_offset_standby_mv": (found["dump_standby"] - found["vctrl_end"]) * 1e3, "shunt_ohm": shunt,
              "standby": str(folder / "standby.txt"), "cpu_s": cpu_seconds() - before}
    # the meters read the current from the held node into the block; the table gives what flows into the node
    for block in CURRENTS:
        for moment in ("start", "end"):
            result[f"{block}_{moment}_na"] = -found[f"{block}_{moment}"] * 1e9
    for moment in ("start", "end"):
        result[f"total_{moment}_na"] = sum(result[f"{block}_{moment}_na"] for block in CURRENTS)
    return result


def read_record(path, signals=SIGNALS):
    """A wake run's waveforms; a missing, short or garbled file is a failed run."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"the wake run wrote no {path}")
    try:
        columns = ngspice.read_columns(path, signals)
    except ValueError as problem:
        raise ngspice.SimulationError(f"{path} is not a table of numbers: {problem}") from None
    if len(columns["time"]) < 100 or np.any(np.diff(columns["time"]) <= 0):
        raise ngspice.SimulationError(f"{path} holds {len(columns['time'])} samples out of time order or too few")
    return columns


def measure(columns, supply_v, code, stop):
    """Start-up times from the regulator's enable, the state at the release and the frequencies."""
    time = columns["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    start = enables_edge(columns, supply_v)
    release = start + RELEASE
    if release >= time[-1] - 3 * STRETCH:
        raise ngspice.SimulationError("the record ends before its final stretches follow the release")
    bias = wakemeasure.final_value(time, columns["vbn"], STRETCH, BIAS_SHARE * columns["vbn"][-1])
    rail = wakemeasure.final_value(time, columns["vreg"], STRETCH, RAIL_BAND)
    tap = wakemeasure.final_value(time, columns["tap"], STRETCH, dac.lsb() / 2)

    def settling(name, signal, final, band):
        # a signal still outside its band at the end of the record has no start-up time, and the release state says
        # where it was
        try:
            return wakemeasure.settling_time(time, signal, final, band, start) * 1e9
        except ValueError as problem:
            if "ends" not in str(problem):
                raise
            result[f"{name}_missed"] = 1
            return None

    result = {"vbn_final": bias, "vreg_final": rail, "tap_final": tap, "tap_ideal": dac.tap(code)}
    result["bias_ns"] = settling("bias", columns["vbn"], bias, BIAS_SHARE * bias)
    result["rail_ns"] = settling("rail", columns["vreg"], rail, RAIL_BAND)
    result["preset_vctrl_ns"] = settling("preset_vctrl", columns["vctrl"], tap, dac.lsb() / 2)
    result["preset_vc1_ns"] = settling("preset_vc1", columns["vc1"], tap, dac.lsb() / 2)
    result["dump_ns"] = settling("dump", columns["dump"] - columns["vctrl"], 0.0, DUMP_BAND)
    for name in ("vctrl", "vc1", "vreg", "vbn"):
        result[f"{name}_release"] = float(np.interp(release, time, columns[name]))
    result["dump_offset_release_mv"] = float(np.interp(release, time, columns["dump"] - columns["vctrl"])) * 1e3
    for name in ("vctrl", "vc1"):
        result[f"{name}_error_release_lsb"] = (result[f"{name}_release"] - tap) / dac.lsb()
    difference = columns["outp"] - columns["outn"]
    threshold = SWING_SHARE * rail
    swings = wakemeasure.swings(time, difference, threshold, start)
    result["latched"] = not wakemeasure.oscillating(time, difference, threshold, time[-1] - LAST, LEAST_SWINGS)
    if result["latched"]:
        return result
    ring, period = wakemeasure.ring_start(swings, PERIOD_SHARE, FINAL_PERIODS)
    tail = time >= swings[-FINAL_PERIODS - 1]
    result.update({
        "ring_first_ns": float(swings[0] - start) * 1e9,
        "ring_ns": (ring - start) * 1e9,
        "f_release_ghz": 1 / wakemeasure.period_at(swings, release) / 1e9,
        "f_final_ghz": 1 / period / 1e9,
        "swing_mv": float(np.max(difference[tail]) - np.min(difference[tail])) / 2 * 1e3,
        "common_mode_mv": float(np.max(np.abs(columns["outp"][tail] + columns["outn"][tail] - rail))) / 2 * 1e3,
    })
    result["f_release_error_pct"] = (result["f_release_ghz"] / result["f_final_ghz"] - 1) * 100
    times = [result[name] for name in ("bias_ns", "rail_ns", "preset_vctrl_ns", "preset_vc1_ns", "ring_ns")]
    result["startup_ns"] = None if None in times else max(times)
    result["inside_release"] = int(result["startup_ns"] is not None and result["startup_ns"] <= RELEASE * 1e9)
    return result


def wake(point, band, code, supply=1.0, start=None, pump=None):
    """Wake from settled standby: the standby operating point with the pump and the DAC on and vctrl and vc1 where
    start leaves them (a held_nodes result; by default one run from the code's tap at this supply), then the
    regulator's enable and the preset on the request cycle's edge. Times in ns from that edge, the state at the
    release RELEASE after it, and the ring's frequencies."""
    pump = entry(point)[2] if pump is None else pump
    before = cpu_seconds()
    if start is None:
        start = held_nodes(point, dac.tap(code), supply, (band, code, pump))
    stop = EDGE + WINDOW
    parameters = {"supply": f"{supply:.6f}", "vctrl_start": f"{start['vctrl']:.6f}", "vc1_start": f"{start['vc1']:.6f}",
                  "edge": f"{EDGE:.4e}", "tstop": f"{stop:.6e}",
                  **bits("band", band, 3), **bits("icp", pump, 5), **bits("d", code, 6)}
    folder = folder_of(point, f"wake_band{band}_code{code}", supply)
    trials = [(STEP, WAKE_SHUNTS[0])]
    while trials:
        step, shunt = trials.pop(0)
        parameters["tstep"] = f"{step:.3e}"
        text = compose(WAKE_DECK, point, WAKE_BLOCKS, parameters, KIT, drivers=True)
        deck, found = re.subn(r"(?m)^(\.options .*rshunt=)\S+", rf"\g<1>{shunt:.0e}", text)
        if found != 1:
            raise ngspice.SimulationError(f"{WAKE_DECK} sets rshunt on {found} .options lines, not one")
        try:
            ngspice.run(deck, folder, "wake")
            break
        except ngspice.SimulationError:
            written = folder / "wake.log"
            log = written.read_text().lower() if written.exists() else ""
            if NO_OPERATING_POINT in log and shunt != WAKE_SHUNTS[-1]:
                trials.append((step, WAKE_SHUNTS[WAKE_SHUNTS.index(shunt) + 1]))
            elif "timestep too small" in log and NO_OPERATING_POINT not in log and step != RETRY_STEP:
                trials.append((RETRY_STEP, shunt))
            else:
                raise
    columns = read_record(folder / "wake.txt")
    try:
        result = measure(columns, point.vdd * supply, code, stop)
    except ValueError as problem:
        raise ngspice.SimulationError(f"{folder / 'wake.txt'}: {problem}") from None
    result.update({"band": band, "code": code, "pump": pump, "supply": supply, "vctrl_start": start["vctrl"],
                   "vc1_start": start["vc1"], "step_ps": step * 1e12, "wake_shunt_ohm": shunt,
                   "cpu_s": cpu_seconds() - before})
    return result


# the held-node run's standby state at the end of the hold seeds the operating point of the preset and start-up
# runs, which otherwise take about 1,300 newton iterations of gmin stepping each; the preset run takes the blocks it
# shares with the held-node deck, the start-up run the pump, regulator and ring
PRESET_GUESS = ("xcp.", "xdac.", "xreg.", "vctrl", "vc1", "tap", "vbn", "vreg", "ibias")
STARTUP_GUESS = ("xcp.", "xreg.", "xring.", "vbn", "vreg", "ibias", "outp", "outn")
# a held-node run at another supply takes the blocks' standby state of the nominal one, which spares most of its gmin
# stepping; the held nodes themselves start from their switches
HELD_GUESS = ("xcp.", "xdac.", "xreg.", "xring.", "xcmp.", "vbn", "vreg", "tap", "outp", "outn")
# a node that sat at the written run's supply moves with the supply: left 33 mV low at ss -40 c and 1.05 of the
# supply, the operating point failed at 1 and 10 tohm and took the third shunt (doc/notes/wake-short-runs.md)
AT_SUPPLY = 1e-3


def standby_guess(path, names, supplies=None):
    """.nodeset lines for the nodes of a written standby state that are names or lie inside a block named by a
    prefix ending in a dot; with supplies (the written run's supply and this run's, in V), a node within AT_SUPPLY of
    the written run's supply moves with the supply. A missing or garbled file, or one without those nodes, fails."""
    lines, found = [], set()
    for node, volts in ngspice.written_state(path, "held-node run"):
        if supplies is not None and abs(volts - supplies[0]) < AT_SUPPLY:
            volts += supplies[1] - supplies[0]
        for name in names:
            if (name.endswith(".") and node.startswith(name)) or node == name:
                lines.append(f".nodeset v({node})={volts:.9g}")
                found.add(name)
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"{path} holds no {', '.join(missing)}")
    return lines


class NotSettled(ngspice.SimulationError):
    pass


class Latched(NotSettled):
    pass


def enables_edge(columns, supply_v):
    edges = waveform.crossings(columns["time"], columns["reg_en"], supply_v / 2, rising=True)
    if len(edges) != 1:
        raise ngspice.SimulationError(f"reg_en rose {len(edges)} times, not once")
    return float(edges[0])


def measure_preset(columns, supply_v, stop):
    """The preset run's times from the regulator's enable, and its state AFTER the release with the preset's
    switches open: VCTRL and vc1 against the level the tap settles to before the release, the dump node against
    VCTRL, and vbn; vbn's settled value and time come from the whole record, since the release does not move it."""
    time = columns["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    start = enables_edge(columns, supply_v)
    falls = waveform.crossings(time, columns["preset"], supply_v / 2, rising=False)
    if len(falls) != 1 or abs(falls[0] - start - RELEASE) > 0.2e-9:
        raise ngspice.SimulationError(f"the preset fell at {np.asarray(falls) * 1e9} ns, not once "
                                      f"{RELEASE * 1e9:.0f} ns after the enables")
    release = float(falls[0])
    moment = release + AFTER
    if time[-1] < moment * (1 - 1e-9) or release - start < 3 * STRETCH:
        raise ngspice.SimulationError("the record does not reach past the release")
    held = time <= release
    before = {name: columns[name][held] for name in columns}
    bias = wakemeasure.final_value(time, columns["vbn"], STRETCH, BIAS_SHARE * columns["vbn"][-1])
    tap = wakemeasure.final_value(before["time"], before["tap"], STRETCH, dac.lsb() / 2)
    result = {"vbn_final": bias, "tap_final": tap}

    def settling(name, record, signal, final, band):
        try:
            return wakemeasure.settling_time(record, signal, final, band, start) * 1e9
        except ValueError as problem:
            if "ends" not in str(problem):
                raise
            result[f"{name}_missed"] = 1
            return None

    result["bias_ns"] = settling("bias", time, columns["vbn"], bias, BIAS_SHARE * bias)
    result["preset_vctrl_ns"] = settling("preset_vctrl", before["time"], before["vctrl"], tap, dac.lsb() / 2)
    result["preset_vc1_ns"] = settling("preset_vc1", before["time"], before["vc1"], tap, dac.lsb() / 2)
    result["dump_ns"] = settling("dump", before["time"], before["dump"] - before["vctrl"], 0.0, DUMP_BAND)
    for name in ("vctrl", "vc1", "vbn"):
        result[f"{name}_release"] = float(np.interp(moment, time, columns[name]))
    result["dump_offset_release_mv"] = float(np.interp(moment, time, columns["dump"] - columns["vctrl"])) * 1e3
    for name in ("vctrl", "vc1"):
        result[f"{name}_error_release_lsb"] = (result[f"{name}_release"] - tap) / dac.lsb()
    return result


def measure_startup(columns, supply_v, stop):
    """The start-up run's rail and ring from the enables' edge, and the ring's frequency against vbn over the
    last three stretches; NotSettled where the rail or the ring has not settled by the end of the record."""
    time = columns["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    start = enables_edge(columns, supply_v)
    try:
        rail = wakemeasure.final_value(time, columns["vreg"], STRETCH, RAIL_BAND)
        rail_ns = wakemeasure.settling_time(time, columns["vreg"], rail, RAIL_BAND, start) * 1e9
    except ValueError as problem:
        raise NotSettled(f"the rail has not settled: {problem}") from None
    difference = columns["outp"] - columns["outn"]
    threshold = SWING_SHARE * rail
    if not wakemeasure.oscillating(time, difference, threshold, time[-1] - LAST, LEAST_SWINGS):
        raise Latched("the ring makes too few swings at the end of the record, latched or not yet started")
    swings = wakemeasure.swings(time, difference, threshold, start)
    try:
        ring, period = wakemeasure.ring_start(swings, PERIOD_SHARE, FINAL_PERIODS)
    except ValueError as problem:
        raise NotSettled(f"the ring's period has not settled: {problem}") from None
    # over the last stretches only vbn still moves the ring; before them the rail's own settling does too
    slope, frequency = wakemeasure.frequency_against(swings, time, columns["vbn"], max(ring, time[-1] - 3 * STRETCH))
    tail = time >= swings[-FINAL_PERIODS - 1]
    return {
        "vreg_final": rail, "rail_ns": rail_ns, "ring_first_ns": float(swings[0] - start) * 1e9,
        "ring_ns": (ring - start) * 1e9, "f_final_ghz": 1 / period / 1e9, "f_end_ghz": frequency / 1e9,
        "f_vbn_slope_ghz_per_v": slope / 1e9, "vbn_end": float(columns["vbn"][-1]),
        "swing_mv": float(np.max(difference[tail]) - np.min(difference[tail])) / 2 * 1e3,
        "common_mode_mv": float(np.max(np.abs(columns["outp"][tail] + columns["outn"][tail] - rail))) / 2 * 1e3,
        "latched": False,
    }


def ring_share(startup, preset):
    """The ring's frequency at the release over its settled frequency: the start-up run's ring taken along its
    frequency against vbn from the run's end to vbn at the release and settled, as the preset run gives them."""
    base = startup["f_end_ghz"]
    slope = startup["f_vbn_slope_ghz_per_v"]
    at_release = base + slope * (preset["vbn_release"] - startup["vbn_end"])
    settled = base + slope * (preset["vbn_final"] - startup["vbn_end"])
    if not (base > 0 and at_release > 0 and settled > 0):
        raise ValueError(f"the ring's frequency along vbn reaches {at_release:.4g} and {settled:.4g} GHz")
    return at_release / settled


def preset(point, code, pump, supply, start, held_code=None):
    """The preset from where start (a held_nodes result) leaves VCTRL and vc1 to the release, with no ring: the
    request cycle's edge raises the regulator's enable and the preset and puts code in place of held_code (by
    default code itself, an unchanged ratio), the preset falls at the release, and the state is read just after it.
    A run that stops with a time step too small goes again once, damped at its own step."""
    held_code = code if held_code is None else held_code
    before = cpu_seconds()
    # the record runs on past the moment of the state, since the drivers delay the preset's fall
    stop = EDGE + RELEASE + 2 * AFTER
    parameters = {"supply": f"{supply:.6f}", "vctrl_start": f"{start['vctrl']:.6f}", "vc1_start": f"{start['vc1']:.6f}",
                  "edge": f"{EDGE:.4e}", "release": f"{RELEASE:.6e}", "after": f"{2 * AFTER:.4e}",
                  "tstep": f"{PRESET_STEP:.3e}", **bits("icp", pump, 5), **bits("h", held_code, 6),
                  **bits("d", code, 6)}
    name = f"preset_code{code}" if held_code == code else f"preset_code{held_code}_to{code}"
    folder = folder_of(point, name, supply)
    guess = standby_guess(start["standby"], PRESET_GUESS)
    text = ngspice.with_nodesets(compose(PRESET_DECK, point, PRESET_BLOCKS, parameters, drivers=True), guess)
    stopped = None
    try:
        log = ngspice.run(text, folder, "preset")
    except ngspice.SimulationError:
        if not ngspice.stopped_on_step(folder, "preset"):
            raise
        stopped = ngspice.stop_time((folder / "preset.log").read_text())
        if stopped is None:
            raise ngspice.SimulationError(f"the preset run's log in {folder} gives no time of its stop") from None
        log = ngspice.run(damped(text), folder, "preset")
    columns = read_record(folder / "preset.txt", PRESET_SIGNALS)
    try:
        result = measure_preset(columns, point.vdd * supply, stop)
    except ValueError as problem:
        raise ngspice.SimulationError(f"{folder / 'preset.txt'}: {problem}") from None
    points = re.search(r"(?m)^Transient timepoints = (\d+)$", log)
    result.update({"code": code, "held_code": held_code, "supply": supply, "vctrl_start": start["vctrl"],
                   "vc1_start": start["vc1"],
                   "step_ps": PRESET_STEP * 1e12, "damped": int(stopped is not None),
                   "stopped_ns": None if stopped is None else stopped * 1e9,
                   "points": int(points[1]) if points else None, "cpu_s": cpu_seconds() - before})
    return result


def damped(text):
    """The preset deck with trap's damping and the repeat's truncation tolerance on its options line."""
    return ngspice.damped(text, f"xmu={REPEAT_DAMPING:g} trtol={REPEAT_TRTOL:g}", PRESET_DECK)


def startup(point, band, pump, level, standby, step=STARTUP_STEP):
    """The start-up of the pump's bias, the regulator, the rail and the ring from settled standby at the nominal
    supply (standby, a held_nodes result there), VCTRL held at level, to the first of STARTUP_WINDOWS at which the
    rail and the ring have settled, at the given largest step; a run that stops is a failure."""
    before = cpu_seconds()
    guess = standby_guess(standby["standby"], STARTUP_GUESS)
    name = f"startup_band{band}" if step == STARTUP_STEP else f"startup_band{band}_{step * 1e12:g}ps"
    folder = folder_of(point, name, 1.0)
    for window in STARTUP_WINDOWS:
        stop = EDGE + window
        parameters = {"supply": "1", "level": f"{level:.6f}", "edge": f"{EDGE:.4e}", "tstop": f"{stop:.6e}",
                      "tstep": f"{step:.3e}", **bits("band", band, 3), **bits("icp", pump, 5)}
        text = ngspice.with_nodesets(compose(STARTUP_DECK, point, STARTUP_BLOCKS, parameters, KIT, drivers=True), guess)
        log = ngspice.run(text, folder, "startup")
        columns = read_record(folder / "startup.txt", STARTUP_SIGNALS)
        try:
            result = measure_startup(columns, point.vdd, stop)
            break
        except NotSettled as problem:
            if window == STARTUP_WINDOWS[-1]:
                if isinstance(problem, Latched):
                    result = {"latched": True}
                    break
                raise ngspice.SimulationError(f"{folder / 'startup.txt'}: {problem}") from None
        except ValueError as problem:
            raise ngspice.SimulationError(f"{folder / 'startup.txt'}: {problem}") from None
    points = re.search(r"(?m)^Transient timepoints = (\d+)$", log)
    result.update({"band": band, "level": level, "window_ns": window * 1e9,
                   "step_ps": step * 1e12, "points": int(points[1]) if points else None,
                   "cpu_s": cpu_seconds() - before})
    return result


# the start-up's times and the ring's frequencies that the halving rule holds
HALVED = ("rail_ns", "ring_first_ns", "ring_ns", "f_final_ghz", "f_end_ghz")
HALVED_MOVE_NS = 1.0


def halving(started, halved, presets):
    """{figure: move} from the start-up run to the same run at half its step: the times in ns, the frequencies in
    GHz and the ring's share at the release at each supply of presets ({supply: preset result}), and the largest
    time's move as moved_ns; a ring that latched in one run and not the other, or a time missing from either, fails."""
    if started["latched"] or halved["latched"]:
        if started["latched"] != halved["latched"]:
            raise ValueError("the ring latched in one of the two runs alone")
        return {"moved_ns": 0.0}
    moves = {}
    for name in HALVED:
        if started.get(name) is None or halved.get(name) is None:
            raise ValueError(f"the start-up gives no {name} in both runs")
        moves[name] = halved[name] - started[name]
    for supply, run in presets.items():
        moves[f"share_{round(supply * 1000):04d}"] = ring_share(halved, run) - ring_share(started, run)
    moves["moved_ns"] = max(abs(moves[name]) for name in HALVED if name.endswith("_ns"))
    return moves


def far_start(held, code):
    """The start of a preset from the far held code: both held nodes at its tap, moved as the held-node run at the
    entry's code moved them over the hold, with that run's standby state as the starting guess."""
    return {"vctrl": dac.tap(code) + held["vctrl_move_mv"] * 1e-3, "vc1": dac.tap(code) + held["vc1_move_mv"] * 1e-3,
            "standby": held["standby"]}


def short_wake(point, band, code, pump, supplies, timed=None, beside=None):
    """The wake's short runs at the point, with supplies in volts, the point's own first: the held nodes over
    100 us and the preset at each supply, the preset at the point's supply from each of FAR_CODES held in standby
    to code, and the start-up at the point's supply with VCTRL where its preset leaves it; the held-node run at the
    point's supply goes first and seeds the others. Returns {"held": {volts: result}, "presets": {volts: result},
    "far": {held code: result}, "startup": result}. timed(name, function, *arguments) runs each, by default
    directly; with beside (an executor's submit), the other supplies' runs and the far presets go beside the
    point's preset and start-up."""
    timed = timed or (lambda name, function, *arguments: function(*arguments))
    supplies = [float(volts) for volts in supplies]
    if not supplies or abs(supplies[0] - point.vdd) > 1e-9:
        raise ValueError(f"the first supply must be the point's own, {point.vdd:g} V, not {supplies[:1]}")
    if len(set(supplies)) != len(supplies):
        raise ValueError(f"the supplies {supplies} name one twice")
    own, others = supplies[0], supplies[1:]
    codes = (band, code, pump)
    seed = timed("held nodes", held_nodes, point, dac.tap(code), 1.0, codes)

    def supplied(volts):
        share = volts / point.vdd
        held = timed("held nodes", held_nodes, point, dac.tap(code), share, codes, seed)
        return held, timed("wake preset", preset, point, code, pump, share, held)

    def away():
        found = [supplied(volts) for volts in others]
        far = [timed("wake preset", preset, point, code, pump, 1.0, far_start(seed, held), held) for held in FAR_CODES]
        return found, far

    waiting = beside(away) if beside else None
    nominal = timed("wake preset", preset, point, code, pump, 1.0, seed)
    started = timed("wake start-up", startup, point, band, pump, nominal["vctrl_release"], seed)
    found, far = waiting.result() if waiting else away()
    return {"held": {own: seed, **{volts: run[0] for volts, run in zip(others, found)}},
            "presets": {own: nominal, **{volts: run[1] for volts, run in zip(others, found)}},
            "far": dict(zip(FAR_CODES, far)), "startup": started}


def print_figures(result, tag, skip=()):
    for name, value in result.items():
        if name in skip or value is None or isinstance(value, str):
            continue
        print(f"{name}{tag} = {float(value):.6g}")


def point_supplies(point):
    """The point's own supply and the ends of the specification's range that differ from it, in volts."""
    return [point.vdd, *(volts for volts in SUPPLY_RANGE if abs(volts - point.vdd) > 1e-9)]


def tagged(volts, point):
    """The figure names' tag of a supply: none at the point's own, else its millivolts."""
    return "" if abs(volts - point.vdd) < 1e-9 else f"_{round(volts * 1000):04d}"


def main():
    parser = argparse.ArgumentParser(description="held-node leakage over 100 us of standby and the wake from it")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--code", type=int, default=None)
    parser.add_argument("--supply", type=float, action="append", default=None,
                        help="supply in volts, repeatable (default the point's own and the specification's range "
                             "ends)")
    parser.add_argument("--held", action="store_true", help="the held-node runs alone")
    parser.add_argument("--buffer", action="store_true",
                        help="with --held, the buffer holding both nodes in place of the parked buffer")
    parser.add_argument("--halving", action="store_true",
                        help="with the short runs, the start-up again at half its step and each figure's move")
    parser.add_argument("--whole", action="store_true",
                        help="the whole IP's wake on transistors at each supply, 13 to 19 CPU minutes a supply, in "
                             "place of the preset and start-up runs")
    arguments = parser.parse_args()
    point = find_corner(arguments.corner, arguments.temp)
    band, code, pump = entry(point)
    band = band if arguments.band is None else arguments.band
    code = code if arguments.code is None else arguments.code
    supplies = arguments.supply or ([point.vdd] if arguments.whole else point_supplies(point))
    before = cpu_seconds() + ngspice.own_cpu()
    print(f"# {point.name} {point.temp:g} C, band {band}, code {code} ({dac.tap(code):.4f} V), pump code {pump}")
    if not (arguments.held or arguments.whole):
        found = short_wake(point, band, code, pump, supplies)
        for volts in supplies:
            tag = tagged(volts, point)
            print_figures({f"held_{name}": value for name, value in found["held"][volts].items()}, tag,
                          ("held_level", "held_supply"))
            print_figures({f"preset_{name}": value for name, value in found["presets"][volts].items()}, tag,
                          ("preset_code", "preset_held_code", "preset_supply"))
        for held, run in found["far"].items():
            print_figures({f"far{held}_{name}": value for name, value in run.items()}, "",
                          (f"far{held}_code", f"far{held}_supply"))
        started = found["startup"]
        print(f"latched = {int(started['latched'])}")
        print_figures({f"startup_{name}": value for name, value in started.items()}, "",
                      ("startup_latched", "startup_band"))
        if not started["latched"]:
            for volts in supplies:
                print(f"ring_release_share{tagged(volts, point)} = {ring_share(started, found['presets'][volts]):.6g}")
            for held, run in found["far"].items():
                print(f"far{held}_ring_release_share = {ring_share(started, run):.6g}")
        if arguments.halving:
            halved = startup(point, band, pump, started["level"], found["held"][point.vdd], STARTUP_STEP / 2)
            print(f"halved_latched = {int(halved['latched'])}")
            print_figures({f"halved_{name}": value for name, value in halved.items()}, "",
                          ("halved_latched", "halved_band"))
            moves = halving(started, halved, found["presets"])
            print_figures({f"halving_{name}": value for name, value in moves.items()}, "")
            print(f"halving_ok = {int(moves['moved_ns'] < HALVED_MOVE_NS)}")
        print(f"cpu_minutes = {(cpu_seconds() + ngspice.own_cpu() - before) / 60:.3f}")
        return
    for volts in supplies:
        tag = tagged(volts, point)
        held = held_nodes(point, dac.tap(code), volts / point.vdd, (band, code, pump),
                          buffer=arguments.held and arguments.buffer)
        for name in ("vctrl", "vc1", "vctrl_move_mv", "vc1_move_mv", "total_start_na", "total_end_na", "shunt_ohm",
                     "vbn_standby", "dump_offset_standby_mv", *(f"{block}_start_na" for block in CURRENTS)):
            print(f"held_{name}{tag} = {held[name]:.6g}")
        if arguments.held:
            continue
        result = wake(point, band, code, volts / point.vdd, start=held, pump=pump)
        print(f"latched{tag} = {int(result['latched'])}")
        for name, value in result.items():
            if name in ("latched", "band", "code", "pump", "supply", "cpu_s") or value is None:
                continue
            print(f"{name}{tag} = {value:.6g}")
    print(f"cpu_minutes = {(cpu_seconds() + ngspice.own_cpu() - before) / 60:.3f}")


if __name__ == "__main__":
    main()
