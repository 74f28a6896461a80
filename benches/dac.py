import argparse
import re
from pathlib import Path

import numpy as np

from coctile import dacmeasure, ngspice
from coctile.corners import ROOT, corner as find_corner

KIT = ["INVx2_ASAP7_75t_R"]
RUNS = ngspice.runs("dac")
SUPPLY_DECK = ROOT / "benches" / "dac_supply.sp"
IDLE_DECK = ROOT / "benches" / "dac_idle.sp"
# codes at both ends and the middle of the window the calibration uses
IDLE_CODES = (6, 32, 58)
REFERENCE_PERIOD = 4e-9
# under the loop's lowest pump current, 11.45 uA at ss -40 C (pump code 10), so the shift is an upper bound
IDLE_PUMP_CURRENT = 11e-6
IDLE_SHIFT_LIMIT = 0.5e-12
CODES = 64
WINDOW = (0.32, 0.46)
VREF = 0.5
# the soc's reference reaches the pin through its buffer and wiring, with a local decoupling capacitor
REFERENCE_LINES = ["Vreference vref_source 0 0.5", "Rreference vref_source vref 100", "Creference vref 0 2p",
                   "Cw_vref vref 0 {cwire}"]
NOMINAL_VDD = 0.70
SUPPLIES = (0.665, 0.70, 0.735)
SUPPLY_LIMIT_LSB = 0.25
EDGE = 20e-12
# the default tolerances stop the tran at the first steps with a timestep too small inside a kit inverter
TRAN_OPTIONS = "option method=trap xmu=0.45 abstol=1e-13 vntol=1e-7 gmin=1e-14"
STEP_CODES = (3, 60)
SETTLE = 60e-9
HOLD_CODES = (32, 0, 63, 16, 48, 5, 59, 24, 40, 12, 52, 28, 36, 2, 61, 20, 44, 8, 56, 30, 34, 1, 62, 31, 33)
CLOCK_PERIOD = 4e-9
LOGIC = ("d0", "d1", "d2", "d3", "d4", "d5", "en", "preset", "presetc1")


def lsb(corner=None):
    """Code step; the string hangs from vref, so it is one value at every corner and supply."""
    return (WINDOW[1] - WINDOW[0]) / (CODES - 1)


def tap(code):
    """Tap voltage of a code with vref at its nominal value."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"DAC code {code} is not a whole number from 0 to {CODES - 1}")
    return WINDOW[0] + int(code) * lsb()


def compose(path, corner, blocks, kit=(), parameters=None):
    """A bench deck with the corner's header, the blocks and the kit cells placed after its title line,
    and the given values in place of its own .param lines."""
    text = Path(path).read_text()
    for name, value in (parameters or {}).items():
        text, found = re.subn(rf"(?m)^\.param {re.escape(name)}=.*$", f".param {name}={value}", text)
        if found != 1:
            raise ngspice.SimulationError(f"{path} has {found} .param lines for {name}, not one")
    title, _, body = text.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise ngspice.SimulationError(f"{path} does not begin with a title line")
    parts = [title, ngspice.header(corner).rstrip(), ngspice.netlist(blocks).rstrip(), ngspice.kit_cells(kit).rstrip()]
    return "\n".join(part for part in parts if part) + "\n" + body


def bits(code):
    return {f"d{k}": (code >> k) & 1 for k in range(6)}


def logic_source(name, events, vdd):
    """A kit inverter driven by a PWL source of the complement, so the pin sees a real gate edge."""
    level = events[0][1]
    points = [(0.0, level)]
    for time, new in events[1:]:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    wave = " ".join(f"{time:.5e} {(1 - value) * vdd:.4f}" for time, value in points)
    return [f"V{name} {name}_source 0 dc {(1 - events[0][1]) * vdd:.4f} pwl({wave})",
            f"Xdrive_{name} 0 vdd {name}_source {name} INVx2_ASAP7_75t_R",
            f"Cw_{name} {name} 0 {{cwire}}"]


def clock_source(name, period, stop, vdd, running):
    if not running:
        return logic_source(name, [(0.0, 0)], vdd)
    wave = f"pulse({vdd:.4f} 0 {period / 2:.5e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.5e} {period:.5e})"
    return [f"V{name} {name}_source 0 {wave}", f"Xdrive_{name} 0 vdd {name}_source {name} INVx2_ASAP7_75t_R",
            f"Cw_{name} {name} 0 {{cwire}}"]


def deck(corner, title, timelines, control, clock=False, stop=0.0):
    """The dac with the real filter on vctrl and vc1 and the comparator on vctrl, through the temperature sensor's
    select held low, and tap."""
    lines = [title, ngspice.header(corner).rstrip(), ngspice.netlist(["dac", "lf", "tsense", "cmp"]).rstrip(),
             ngspice.kit_cells(KIT).rstrip(),
             "Vsupply vdd 0 {vdd}",
             "Vdac vdd_dac 0 {vdd}"] + REFERENCE_LINES
    for name in LOGIC:
        lines += logic_source(name, timelines[name], corner.vdd)
    lines += logic_source("swap", [(0.0, 0)], corner.vdd)
    lines += clock_source("clk", CLOCK_PERIOD, stop, corner.vdd, clock)
    lines += ["Xdac d0 d1 d2 d3 d4 d5 en preset presetc1 vctrl vc1 tap vref vdd_dac 0 dac",
              "Xlf vctrl vc1 0 lf",
              "Xtsense vctrl 0 en vref cmp_inp vdd 0 tsense",
              "Xcmp cmp_inp tap clk swap cmp_outp cmp_outn vdd 0 cmp"]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("tap", "cmp_inp", "vctrl", "vc1", "cmp_outp", "cmp_outn")]
    lines += [".control"] + control + ["echo coctile_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_timeline(events):
    """Per-bit timelines from a list of (time, code)."""
    return {name: [(time, bits(code)[name]) for time, code in events] for name in bits(0)}


def supply_sweep(corner):
    """Every code at 0.665, 0.70 and 0.735 V from the operating point; each tap must hold within a quarter LSB."""
    folder = RUNS / corner.name / "supply"
    log = ngspice.run(compose(SUPPLY_DECK, corner, ["dac", "lf", "tsense", "cmp"], KIT), folder, "supply")
    taps = dacmeasure.read_sweep(log, "tap", CODES)
    buffered = dacmeasure.read_sweep(log, "vc1", CODES)
    if sorted(taps) != sorted(SUPPLIES):
        raise ngspice.SimulationError(f"the sweep ran at {sorted(taps)} V, not {list(SUPPLIES)} V")
    spread, supply, code = dacmeasure.supply_spread(taps, NOMINAL_VDD, lsb())
    held, held_supply, held_code = dacmeasure.supply_spread(buffered, NOMINAL_VDD, lsb())
    nominal = taps[NOMINAL_VDD]
    ideal = np.array([tap(k) for k in range(CODES)])
    step, inl, dnl = dacmeasure.inl_dnl(nominal)
    print(f"tap_code0_v = {nominal[0]:.6f}")
    print(f"tap_code63_v = {nominal[-1]:.6f}")
    print(f"lsb_mv = {step * 1e3:.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"tap_error_max_lsb = {np.max(np.abs(nominal - ideal)) / lsb():.4f}")
    print(f"buffer_error_max_mv = {np.max(np.abs(buffered[NOMINAL_VDD] - nominal)) * 1e3:.3f}")
    print(f"# worst tap move at {supply} V, code {code}; worst vc1 move at {held_supply} V, code {held_code}")
    print(f"tap_supply_error_max_lsb = {spread:.4f}")
    print(f"vc1_supply_error_max_lsb = {held:.4f}")
    return spread


def supplies(corner):
    """String current from vref with the buffer idle, and the block's standby currents from vdd and vref."""
    # a transient, because with preset low vctrl and vc1 have no dc path and the op does not converge
    ns = 1e-9
    timelines = code_timeline([(0.0, 32)])
    timelines.update(en=[(0.0, 1), (40 * ns, 0)], preset=[(0.0, 1), (5 * ns, 0)], presetc1=[(0.0, 0)])
    control = [TRAN_OPTIONS, "tran 1p 80n 0 10p",
               "meas tran string_supply avg i(vreference) from=30n to=38n",
               "meas tran standby_supply avg i(vdac) from=70n to=80n",
               "meas tran standby_reference avg i(vreference) from=70n to=80n",
               "print string_supply standby_supply standby_reference"]
    folder = RUNS / corner.name / "supplies"
    found = ngspice.values(ngspice.run(deck(corner, "dac supply currents", timelines, control), folder, "supplies"))
    names = ("string_supply", "standby_supply", "standby_reference")
    if any(name not in found for name in names):
        raise ngspice.SimulationError("the supply measures did not run")
    return tuple(-found[name] for name in names)


def linearity(corner):
    spread = supply_sweep(corner)
    string, standby, reference = supplies(corner)
    print(f"string_current_ua = {string * 1e6:.3f}")
    print(f"standby_current_na = {standby * 1e9:.4f}")
    print(f"standby_reference_na = {reference * 1e9:.4f}")
    return spread


def review(corner):
    low, high = STEP_CODES
    ns = 1e-9
    rises = (20 * ns, 330 * ns)
    finals = (300 * ns, 600 * ns)
    stop = 610 * ns
    timelines = code_timeline([(0.0, low), (10 * ns, high), (320 * ns, low)])
    timelines.update(en=[(0.0, 1)], presetc1=[(0.0, 0)],
                     preset=[(0.0, 1), (5 * ns, 0), (rises[0], 1), (305 * ns, 0), (rises[1], 1)])
    control = [TRAN_OPTIONS, f"tran 1p {stop:.4e} 0 10p",
               "wrdata review.dat v(vc1) v(vctrl) v(preset) v(tap) i(vdac)"]
    folder = RUNS / corner.name / "review"
    ngspice.run(deck(corner, "dac preset into the loop filter", timelines, control), folder, "review")
    columns = ngspice.read_columns(folder / "review.dat", ["vc1", "vctrl", "preset", "tap", "supply"])
    time = columns["time"]
    half = 0.5 * lsb(corner)
    errors = {}
    for direction, rise, final in zip(("up", "down"), rises, finals):
        edge = first_rise(time, columns["preset"], corner.vdd, rise - 1 * ns)
        error = dacmeasure.settling_error(time, columns["vc1"], edge + SETTLE, final)
        errors[direction] = error
        vctrl = dacmeasure.settling_error(time, columns["vctrl"], edge + SETTLE, final)
        step = dacmeasure.value_at(time, columns["vc1"], final) - dacmeasure.value_at(time, columns["vc1"], edge)
        print(f"vc1_error_{direction}_mv = {error * 1e3:.4f}")
        print(f"vctrl_error_{direction}_mv = {vctrl * 1e3:.4f}")
        print(f"step_{direction}_mv = {step * 1e3:.2f}")
    inside = (time > rises[0]) & (time < rises[0] + SETTLE)
    print(f"supply_peak_ua = {np.max(-columns['supply'][inside]) * 1e6:.1f}")
    print(f"half_lsb_mv = {half * 1e3:.4f}")
    print(f"vc1_error_mv = {max(abs(e) for e in errors.values()) * 1e3:.4f}")
    return errors, half


def first_rise(time, signal, vdd, after):
    crossings = dacmeasure._crossings(time, signal, 0.5 * vdd, +1)
    crossings = crossings[crossings > after]
    if crossings.size == 0:
        raise ngspice.SimulationError(f"preset does not rise after {after:.4g} s")
    return float(crossings[0])


def presetc1(corner):
    ns = 1e-9
    sample, release, start = 5 * ns, 6 * ns, 10 * ns
    events = [(0.0, HOLD_CODES[0])] + [(start + k * CLOCK_PERIOD, code) for k, code in enumerate(HOLD_CODES[1:])]
    stop = start + len(HOLD_CODES) * CLOCK_PERIOD
    timelines = code_timeline(events)
    timelines.update(en=[(0.0, 1)], preset=[(0.0, 1), (release, 0)], presetc1=[(0.0, 0), (sample, 1)])
    control = [TRAN_OPTIONS, f"tran 1p {stop:.4e} 0 5p", "wrdata hold.dat v(vc1) v(tap) v(presetc1)"]
    folder = RUNS / corner.name / "presetc1"
    ngspice.run(deck(corner, "dac vc1 hold while tap moves", timelines, control, clock=True, stop=stop),
                folder, "hold")
    columns = ngspice.read_columns(folder / "hold.dat", ["vc1", "tap", "presetc1"])
    time = columns["time"]
    edge = first_rise(time, columns["presetc1"], corner.vdd, 0.0)
    sampled = dacmeasure.value_at(time, columns["vc1"], edge)
    excursion = dacmeasure.largest_excursion(time, columns["vc1"], edge, stop, sampled)
    swing = np.ptp(columns["tap"][time > start])
    print(f"tap_swing_mv = {swing * 1e3:.2f}")
    print(f"vc1_hold_error_mv = {excursion * 1e3:.4f}")
    print(f"half_lsb_mv = {0.5 * lsb(corner) * 1e3:.4f}")
    return excursion


def idle(corner):
    """Current into VCTRL and vc1 from the DAC and the comparator in lock, the string on and the buffer idle, with
    the filter held at the tap, at the ends and the middle of the window; the largest shift of the static phase
    error that it gives through the pump."""
    currents = []
    for code in IDLE_CODES:
        parameters = {"level": f"{tap(code):.6f}", **{name: str(value) for name, value in bits(code).items()}}
        folder = RUNS / f"{corner.name}_{corner.temp:g}" / "idle"
        log = ngspice.run(compose(IDLE_DECK, corner, ["dac", "cmp"], parameters=parameters), folder, f"code{code}")
        values = ngspice.values(log)
        into = dacmeasure.idle_current(values)
        currents.append(into)
        print(f"idle_code{code}_current_na = {into * 1e9:.4f}")
        if "tap_level" not in values:
            raise ngspice.SimulationError("the idle run printed no tap level")
        print(f"idle_code{code}_tap_error_mv = {(values['tap_level'] - tap(code)) * 1e3:.4f}")
    shift = dacmeasure.phase_shift(currents, REFERENCE_PERIOD, IDLE_PUMP_CURRENT)
    print(f"idle_phase_shift_ps = {shift * 1e12:.4f}")
    return shift


def main():
    parser = argparse.ArgumentParser(description="preset dac: string, switch tree and preset buffer")
    parser.add_argument("--corner", default=None, help="corner name from the limits file (default tt)")
    parser.add_argument("--linearity", action="store_true",
                        help="tap at every code and three supplies, string and standby currents")
    parser.add_argument("--review", action="store_true", help="preset into the loop filter at tt, ss and ff")
    parser.add_argument("--presetc1", action="store_true", help="vc1 held while tap moves")
    parser.add_argument("--idle", action="store_true", help="current into the filter with the buffer idle")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default the corner's own)")
    arguments = parser.parse_args()
    if not (arguments.linearity or arguments.review or arguments.presetc1 or arguments.idle):
        parser.error("choose --linearity, --review, --presetc1 or --idle")
    names = [arguments.corner] if arguments.corner else (["tt", "ss", "ff"] if arguments.review else ["tt"])
    failed = []
    for name in names:
        corner = find_corner(name, arguments.temp)
        print(f"corner = {corner.name} ({corner.vdd} V, {corner.temp} C)")
        if arguments.linearity and linearity(corner) > SUPPLY_LIMIT_LSB:
            failed.append(f"{name} supply")
        if arguments.review:
            errors, half = review(corner)
            failed += [f"{name} {d}" for d, e in errors.items() if abs(e) > half]
        if arguments.presetc1:
            if presetc1(corner) > 0.5 * lsb(corner):
                failed.append(f"{name} hold")
        if arguments.idle and abs(idle(corner)) >= IDLE_SHIFT_LIMIT:
            failed.append(f"{name} idle")
    if failed:
        raise SystemExit("over the limit: " + ", ".join(failed))


if __name__ == "__main__":
    main()
