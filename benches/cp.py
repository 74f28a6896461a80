import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from coctile import cpmeasure
from coctile.corners import ROOT, corner
from coctile.ngspice import header, kit_cells, netlist, read_columns, run, values

WINDOW = [0.32, 0.35, 0.39, 0.43, 0.46]
MIDDLE = 0.39
CODES = [1, 2, 4, 8, 14, 16, 31]
CODE_IN_USE = 14
FIRST_HOLD = 60e-9
HOLD = 40e-9
RAMP = 2e-9
AVERAGE = 5e-9
GUARD = 0.1e-9
PERIOD = 4e-9
RESET_PULSE = 60e-12
PHASE_ERROR = 500e-12
CYCLES = 24
SETTLED = 12
EDGE = 15e-12
IBIAS_WIRE = "2f"
ENABLE = 1e-9
STARTUP_CURRENT = 0.01
STARTUP_DUMP = 5e-3
INVERTER = "INVx2_ASAP7_75t_R"
DRIVER = "INVx4_ASAP7_75t_R"
C1 = 44e-12
C2 = 1.1e-12


def code_pins(code, high, low):
    return " ".join(high if code >> bit & 1 else low for bit in range(5))


def vbn_load(tag):
    return f"Nload{tag} load vbn{tag} 0 0 nmos_lvt nfin=8 l=42n $ regulator tail copy, 40 uA\n"


def plateaus():
    """(level, start, stop) of every held vctrl level, and the PWL that holds them."""
    points = [(0.0, WINDOW[0])]
    spans = []
    time = FIRST_HOLD
    spans.append((WINDOW[0], time - GUARD - AVERAGE, time - GUARD))
    for level in WINDOW[1:]:
        points.append((time, points[-1][1]))
        time += RAMP
        points.append((time, level))
        time += HOLD
        spans.append((level, time - GUARD - AVERAGE, time - GUARD))
    points.append((time, WINDOW[-1]))
    pwl = " ".join(f"{t:.4e} {v}" for t, v in points)
    return spans, pwl, time


def static_drive(chosen, dump):
    """Two logic levels, and an enable that rises after the start, each from a source through a kit inverter.

    The pump starts from standby in every run, because the operating point with the pump on does not always
    converge."""
    return (f"Vdrive drive 0 {{vdd}}\n"
            f"Vin_high in_high 0 0\n"
            f"Vin_low in_low 0 {{vdd}}\n"
            f"Xhigh 0 drive in_high logic_high {INVERTER}\n"
            f"Xlow 0 drive in_low logic_low {INVERTER}\n"
            f"Vin_enable in_enable 0 PWL(0 {{vdd}} {ENABLE:.3e} {{vdd}} {ENABLE + EDGE:.3e} 0)\n"
            f"Xenable 0 drive in_enable enable {INVERTER}\n"
            f"Vload load 0 0.2\n"
            # the operating point at ff needs the static levels and the floating dump node as a starting guess
            f".nodeset v(logic_high)={chosen.vdd} v(logic_low)=0 v(enable)=0 v(xcp.dump)={dump}\n")


def window_deck(chosen, code, direction):
    spans, pwl, stop = plateaus()
    high, low = "logic_high", "logic_low"
    up, upb = (high, low) if direction == "up" else (low, high)
    dn, dnb = (high, low) if direction == "dn" else (low, high)
    deck = (f"* cp window bench, corner {chosen.name}, code {code}, {direction} held on\n"
            + header(chosen) + netlist(["cp"]) + kit_cells([INVERTER]) + static_drive(chosen, WINDOW[0])
            + "Vsupply vdd 0 {vdd}\n"
            "Ibias vdd ibias 10u\n"
            f"Cibias ibias 0 {IBIAS_WIRE}\n"
            f"Vhold vctrl 0 PWL({pwl})\n"
            f"Xcp {up} {upb} {dn} {dnb} vctrl ibias {code_pins(code, high, low)} enable vbn vdd 0 cp\n"
            + vbn_load("")
            # trap integration rings from one step to the next on the held source's current
            + ".options method=gear\n"
            ".control\n"
            f"tran 10p {stop:.4e} 0 50p\n"
            f"wrdata window.txt {' '.join(SAVED)}\n"
            "echo coctile_run_complete\n"
            ".endc\n.end\n")
    return deck, spans


SAVED = ["i(vhold)", "v(xcp.dump)", "v(vctrl)", "i(vsupply)"]


def window_case(chosen, folder, code, direction):
    """Held currents, dump offsets and supply power of one code and direction over the window."""
    deck, spans = window_deck(chosen, code, direction)
    case = folder / f"{direction}{code}"
    run(deck, case, "window")
    columns = read_columns(case / "window.txt", SAVED)
    time = columns["time"]
    current = {}
    offset = {}
    power = {}
    for level, start, stop in spans:
        current[level] = cpmeasure.held_current(time, columns["i(vhold)"], start, stop)
        dump = cpmeasure.held_voltage(time, columns["v(xcp.dump)"], start, stop)
        vctrl = cpmeasure.held_voltage(time, columns["v(vctrl)"], start, stop)
        offset[level] = 1e3 * (dump - vctrl)
        power[level] = -chosen.vdd * cpmeasure.held_current(time, columns["i(vsupply)"], start, stop)

    # start-up from en rising, first plateau
    first = current[WINDOW[0]]
    error = (columns["i(vhold)"] - first) / abs(first)
    gap = columns["v(xcp.dump)"] - columns["v(vctrl)"] - 1e-3 * offset[WINDOW[0]]
    end = spans[0][2]
    startup = max(cpmeasure.settle_time(time, error, STARTUP_CURRENT, ENABLE, end),
                  cpmeasure.settle_time(time, gap, STARTUP_DUMP, ENABLE, end))
    return current, offset, power, startup


def window(chosen, folder, codes):
    cases = [(code, direction) for code in codes for direction in ("up", "dn")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda case: window_case(chosen, folder, *case), cases))
    current = {}
    offset = {}
    power = {}
    startup = {}
    for (code, direction), (currents, offsets, powers, startup[code, direction]) in zip(cases, results):
        for level in WINDOW:
            current[code, direction, level] = currents[level]
            offset[code, direction, level] = offsets[level]
        power[code, direction] = powers[MIDDLE]

    deviation = {}
    mismatch = {}
    for code in codes:
        for direction in ("up", "dn"):
            reference = current[code, direction, MIDDLE]
            for level in WINDOW:
                deviation[code, direction, level] = cpmeasure.deviation_pct(current[code, direction, level], reference)
        for level in WINDOW:
            mismatch[code, level] = cpmeasure.mismatch_pct(current[code, "up", level], current[code, "dn", level])

    for code in codes:
        print(f"icp_up_ua_code{code} = {1e6 * current[code, 'up', MIDDLE]:.4f}")
        print(f"icp_dn_ua_code{code} = {-1e6 * current[code, 'dn', MIDDLE]:.4f}")
    for code in codes:
        key, value = cpmeasure.worst({k: v for k, v in deviation.items() if k[0] == code})
        print(f"deviation_pct_code{code} = {value:.3f}")
        key, value = cpmeasure.worst({k: v for k, v in mismatch.items() if k[0] == code})
        print(f"mismatch_pct_code{code} = {value:.3f}")
    key, value = cpmeasure.worst(deviation)
    print(f"# worst deviation at code {key[0]}, {key[1]}, vctrl {key[2]} V")
    print(f"deviation_pct = {value:.3f}")
    key, value = cpmeasure.worst(mismatch)
    print(f"# worst mismatch at code {key[0]}, vctrl {key[1]} V")
    print(f"mismatch_pct = {value:.3f}")
    key, value = cpmeasure.worst(offset)
    print(f"# worst dump offset at code {key[0]}, {key[1]}, vctrl {key[2]} V")
    print(f"dump_offset_mv = {value:.3f}")
    key, value = cpmeasure.worst(startup)
    print(f"# slowest start-up at code {key[0]}, {key[1]}, vctrl {WINDOW[0]} V")
    print(f"startup_ns = {1e9 * value:.3f}")
    for code in codes:
        print(f"power_mw_code{code} = {1e3 * max(power[code, d] for d in ('up', 'dn')):.4f}")
    if CODE_IN_USE in codes:
        print(f"icp_ua = {1e6 * current[CODE_IN_USE, 'up', MIDDLE]:.4f}")
        print(f"icp_up_ua = {1e6 * current[CODE_IN_USE, 'up', MIDDLE]:.4f}")
        print(f"icp_dn_ua = {-1e6 * current[CODE_IN_USE, 'dn', MIDDLE]:.4f}")


def pulse_source(name, node, edges, stop, invert):
    """A PWL source through a kit inverter onto a pin; edges are (rise, fall) times of the pin."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [f"0 {low}"]
    for rise, fall in edges:
        points += [f"{rise - EDGE / 2:.5e} {low}", f"{rise + EDGE / 2:.5e} {high}",
                   f"{fall - EDGE / 2:.5e} {high}", f"{fall + EDGE / 2:.5e} {low}"]
    points.append(f"{stop:.5e} {low}")
    return (f"Vpulse_{name} in_{name} 0 PWL({' '.join(points)})\n"
            f"Xdrive_{name} 0 drive in_{name} {node} {DRIVER}\n")


def pulse_deck(chosen, tag, up_width):
    stop = CYCLES * PERIOD
    up_edges = []
    dn_edges = []
    for cycle in range(CYCLES):
        end = cycle * PERIOD + PERIOD / 2 + RESET_PULSE
        up_edges.append((end - up_width, end))
        dn_edges.append((end - RESET_PULSE, end))
    # each inverter turns its source over, so every source carries the complement of its pin
    return (f"* cp pulse bench, corner {chosen.name}, {tag}\n"
            + header(chosen) + netlist(["cp", "lf"]) + kit_cells([INVERTER, DRIVER]) + static_drive(chosen, MIDDLE)
            + pulse_source("up", "up", up_edges, stop, invert=True)
            + pulse_source("upb", "upb", up_edges, stop, invert=False)
            + pulse_source("dn", "dn", dn_edges, stop, invert=True)
            + pulse_source("dnb", "dnb", dn_edges, stop, invert=False)
            + "Vsupply vdd 0 {vdd}\n"
            "Ibias vdd ibias 10u\n"
            f"Cibias ibias 0 {IBIAS_WIRE}\n"
            f"Xcp up upb dn dnb vctrl ibias {code_pins(CODE_IN_USE, 'logic_high', 'logic_low')} enable vbn vdd 0 cp\n"
            "Xlf vctrl vc1 0 lf\n"
            + vbn_load("")
            + f".ic v(vctrl)={MIDDLE} v(vc1)={MIDDLE}\n"
            ".options method=trap\n"
            ".control\n"
            f"tran 1p {stop:.4e} 0 2p\n"
            f"wrdata pulse.txt {' '.join(PULSE_SAVED)}\n"
            "echo coctile_run_complete\n"
            ".endc\n.end\n")


PULSE_SAVED = ["v(vctrl)", "v(vc1)", "v(xcp.dump)", "i(vsupply)"]


def at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def pulse_case(chosen, folder, tag, up_width):
    case = folder / tag
    run(pulse_deck(chosen, tag, up_width), case, "pulse")
    columns = read_columns(case / "pulse.txt", PULSE_SAVED)
    time = columns["time"]
    vctrl = columns["v(vctrl)"]
    vc1 = columns["v(vc1)"]
    dump = columns["v(xcp.dump)"]
    start = SETTLED * PERIOD
    stop = CYCLES * PERIOD - 1e-12
    charge = cpmeasure.net_charge(C1 * chosen.cscale, C2 * chosen.cscale, at(time, vc1, start), at(time, vc1, stop),
                                  at(time, vctrl, start), at(time, vctrl, stop))
    found = {"charge_fc": 1e15 * charge / ((stop - start) / PERIOD),
             "ripple_mv": 1e3 * cpmeasure.ripple(time, vctrl, stop - PERIOD, stop)}
    inside = (time >= start) & (time <= stop)
    gap = dict(enumerate(1e3 * (dump[inside] - vctrl[inside])))
    found["dump_peak_mv"] = cpmeasure.worst(gap)[1]
    found["dump_mean_mv"] = 1e3 * (cpmeasure.held_voltage(time, dump, start, stop)
                                   - cpmeasure.held_voltage(time, vctrl, start, stop))
    found["vctrl_end_v"] = at(time, vctrl, stop)
    found["power_mw"] = -1e3 * chosen.vdd * cpmeasure.held_current(time, columns["i(vsupply)"], start, stop)
    return found


def pulse(chosen, folder):
    cases = [("locked", RESET_PULSE), ("error", RESET_PULSE + PHASE_ERROR)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda case: pulse_case(chosen, folder, *case), cases))
    for (tag, _), found in zip(cases, results):
        for name, value in found.items():
            print(f"{name}_{tag} = {value:.4f}")


def standby(chosen, folder):
    """en low with every other input as in lock: supply power, vbn and the current taken from VCTRL."""
    high, low = "logic_high", "logic_low"
    deck = (f"* cp standby bench, corner {chosen.name}\n"
            + header(chosen) + netlist(["cp"]) + kit_cells([INVERTER]) + static_drive(chosen, MIDDLE)
            + "Vsupply vdd 0 {vdd}\n"
            "Ibias vdd ibias 10u\n"
            f"Cibias ibias 0 {IBIAS_WIRE}\n"
            f"Vhold vctrl 0 {MIDDLE}\n"
            f"Xcp {low} {high} {low} {high} vctrl ibias {code_pins(CODE_IN_USE, high, low)} {low} vbn vdd 0 cp\n"
            + vbn_load("")
            + ".options method=gear\n"
            ".control\n"
            "tran 10p 10n\n"
            "meas tran supply avg i(vsupply) from=5n to=10n\n"
            "meas tran held avg i(vhold) from=5n to=10n\n"
            "meas tran bias avg v(vbn) from=5n to=10n\n"
            "meas tran rail avg v(vdd) from=5n to=10n\n"
            "let standby_power_uw = -1e6 * rail * supply\n"
            "let vctrl_leak_pa = 1e12 * held\n"
            "let vbn_standby_mv = 1e3 * bias\n"
            "print standby_power_uw vctrl_leak_pa vbn_standby_mv\n"
            "echo coctile_run_complete\n"
            ".endc\n.end\n")
    found = values(run(deck, folder, "standby"))
    for name in ("standby_power_uw", "vctrl_leak_pa", "vbn_standby_mv"):
        if name not in found:
            raise RuntimeError(f"the standby run printed no {name}")
        print(f"{name} = {found[name]:.4f}")


def main():
    parser = argparse.ArgumentParser(description="charge pump benches")
    parser.add_argument("--corner", action="append", help="corner name, may repeat; default tt")
    parser.add_argument("--window", action="store_true", help="held-vctrl currents over the control window")
    parser.add_argument("--pulse", action="store_true", help="locked reset pulses and a phase error on the real filter")
    parser.add_argument("--standby", action="store_true", help="en low: supply power, vbn and VCTRL leakage")
    parser.add_argument("--codes", type=int, nargs="+", default=CODES, help="pump codes of the window run")
    arguments = parser.parse_args()
    if not (arguments.window or arguments.pulse or arguments.standby):
        parser.error("choose at least one of --window, --pulse, --standby")
    for name in arguments.corner or ["tt"]:
        chosen = corner(name)
        base = ROOT / "build" / "runs" / "cp" / name
        print(f"# corner {chosen.name}, {chosen.vdd} V, {chosen.temp} C, schematic")
        if arguments.window:
            window(chosen, base / "window", arguments.codes)
        if arguments.pulse:
            pulse(chosen, base / "pulse")
        if arguments.standby:
            standby(chosen, base / "standby")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
