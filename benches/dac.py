import argparse

import numpy as np

from coctile import dacmeasure, ngspice
from coctile.corners import ROOT, corner as find_corner

KIT = ["INVx2_ASAP7_75t_R"]
RUNS = ROOT / "build" / "runs" / "dac"
CODES = 64
WINDOW = (0.32, 0.46)
NOMINAL_VDD = 0.70
EDGE = 20e-12
# the default tolerances stop the tran at the first steps with a timestep too small inside a kit inverter
TRAN_OPTIONS = "option method=trap xmu=0.45 abstol=1e-13 vntol=1e-7 gmin=1e-14"
STEP_CODES = (3, 60)
SETTLE = 60e-9
HOLD_CODES = (32, 0, 63, 16, 48, 5, 59, 24, 40, 12, 52, 28, 36, 2, 61, 20, 44, 8, 56, 30, 34, 1, 62, 31, 33)
CLOCK_PERIOD = 4e-9
LOGIC = ("d0", "d1", "d2", "d3", "d4", "d5", "en", "preset", "presetc1")


def lsb(corner):
    """Code step at the corner's supply; the string is ratiometric to vdd."""
    return (WINDOW[1] - WINDOW[0]) / (CODES - 1) * corner.vdd / NOMINAL_VDD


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
    """The dac with the real filter on vctrl and vc1 and the comparator on vctrl and tap."""
    lines = [title, ngspice.header(corner).rstrip(), ngspice.netlist(["dac", "lf", "cmp"]).rstrip(),
             ngspice.kit_cells(KIT).rstrip(),
             "Vsupply vdd 0 {vdd}",
             "Vdac vdd_dac 0 {vdd}"]
    for name in LOGIC:
        lines += logic_source(name, timelines[name], corner.vdd)
    lines += logic_source("swap", [(0.0, 0)], corner.vdd)
    lines += clock_source("clk", CLOCK_PERIOD, stop, corner.vdd, clock)
    lines += ["Xdac d0 d1 d2 d3 d4 d5 en preset presetc1 vctrl vc1 tap vdd_dac 0 dac",
              "Xlf vctrl vc1 0 lf",
              "Xcmp vctrl tap clk swap cmp_outp cmp_outn vdd 0 cmp"]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("tap", "vctrl", "vc1", "cmp_outp", "cmp_outn")]
    lines += [".control"] + control + ["echo coctile_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_timeline(events):
    """Per-bit timelines from a list of (time, code)."""
    return {name: [(time, bits(code)[name]) for time, code in events] for name in bits(0)}


def linearity(corner):
    # preset stays high through the code sweep so that vctrl and vc1 have a dc path and every op converges
    folder = RUNS / corner.name / "linearity"
    timelines = code_timeline([(0.0, 0)])
    timelines.update(en=[(0.0, 1)], preset=[(0.0, 1)], presetc1=[(0.0, 0)])
    control = []
    for code in range(CODES):
        for name, value in bits(code).items():
            control.append(f"alter v{name} dc = {(1 - value) * corner.vdd:.4f}")
        control += ["op", f"let tap_{code} = v(tap)", f"let vc1_{code} = v(vc1)", f"print tap_{code} vc1_{code}"]
    control += ["let preset_supply = -i(vdac)", "print preset_supply"]
    log = ngspice.run(deck(corner, "dac linearity", timelines, control), folder, "linearity")
    found = ngspice.values(log)
    levels = np.array([found[f"tap_{code}"] for code in range(CODES)])
    buffered = np.array([found[f"vc1_{code}"] for code in range(CODES)])
    step, inl, dnl = dacmeasure.inl_dnl(levels)
    print(f"tap_code0_v = {levels[0]:.5f}")
    print(f"tap_code63_v = {levels[-1]:.5f}")
    print(f"lsb_mv = {step * 1e3:.4f}")
    print(f"formula_lsb_mv = {lsb(corner) * 1e3:.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"buffer_error_max_mv = {np.max(np.abs(buffered - levels)) * 1e3:.3f}")
    print(f"buffer_error_code0_mv = {(buffered[0] - levels[0]) * 1e3:.3f}")
    print(f"buffer_error_code63_mv = {(buffered[-1] - levels[-1]) * 1e3:.3f}")
    print(f"preset_supply_ua = {found['preset_supply'] * 1e6:.2f}")
    string, standby = supplies(corner)
    print(f"string_current_ua = {string * 1e6:.3f}")
    print(f"standby_current_na = {standby * 1e9:.4f}")
    return levels


def supplies(corner):
    # a transient, because with preset low vctrl and vc1 have no dc path and the op does not converge
    ns = 1e-9
    timelines = code_timeline([(0.0, 32)])
    timelines.update(en=[(0.0, 1), (40 * ns, 0)], preset=[(0.0, 1), (5 * ns, 0)], presetc1=[(0.0, 0)])
    control = [TRAN_OPTIONS, "tran 1p 80n 0 10p",
               "meas tran string_supply avg i(vdac) from=30n to=38n",
               "meas tran standby_supply avg i(vdac) from=70n to=80n",
               "print string_supply standby_supply"]
    folder = RUNS / corner.name / "supplies"
    found = ngspice.values(ngspice.run(deck(corner, "dac supply currents", timelines, control), folder, "supplies"))
    if "string_supply" not in found or "standby_supply" not in found:
        raise ngspice.SimulationError("the supply measures did not run")
    return -found["string_supply"], -found["standby_supply"]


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


def main():
    parser = argparse.ArgumentParser(description="preset dac: string, switch tree and preset buffer")
    parser.add_argument("--corner", default=None, help="corner name from the limits file (default tt)")
    parser.add_argument("--linearity", action="store_true", help="tap at every code, string and standby current")
    parser.add_argument("--review", action="store_true", help="preset into the loop filter at tt, ss and ff")
    parser.add_argument("--presetc1", action="store_true", help="vc1 held while tap moves")
    arguments = parser.parse_args()
    if not (arguments.linearity or arguments.review or arguments.presetc1):
        parser.error("choose --linearity, --review or --presetc1")
    names = [arguments.corner] if arguments.corner else (["tt", "ss", "ff"] if arguments.review else ["tt"])
    failed = []
    for name in names:
        corner = find_corner(name)
        print(f"corner = {corner.name} ({corner.vdd} V, {corner.temp} C)")
        if arguments.linearity:
            linearity(corner)
        if arguments.review:
            errors, half = review(corner)
            failed += [f"{name} {d}" for d, e in errors.items() if abs(e) > half]
        if arguments.presetc1:
            if presetc1(corner) > 0.5 * lsb(corner):
                failed.append(f"{name} hold")
    if failed:
        raise SystemExit("over half an LSB: " + ", ".join(failed))


if __name__ == "__main__":
    main()
