import argparse
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import ring as ring_bench
from coctile import ngspice, regmeasure
from coctile.corners import ROOT, corner as find_corner

WINDOW = (0.32, 0.35, 0.39, 0.43, 0.46)
MIDDLE = 0.39
LOAD_CURRENT = {"min": 0.2e-3, "max": 1e-3}
RING_TARGET = {"n6": 1.5e9, "n12": 3.0e9}
BANDS = range(8)
STEP_AT, STEP_SIZE, STEP_END = 10e-9, 1e-3, 50e-9
SOURCE_RESISTANCE = 100
BAND_RUN, POINT_RUN, AVERAGE_OVER = 8e-9, 9e-9, 4e-9
KIT = ["BUFx12f_ASAP7_75t_R"]
RUNS = ROOT / "build" / "runs" / "reg"
WORKERS = 2
LONGEST_STEP = 2e-12
WAKE_AT, WAKE_END, WAKE_TOLERANCE = 5e-9, 150e-9, 1e-3
AC_DECK = ROOT / "benches" / "reg_ac.sp"
# the ring's current at the window's levels in the review runs, lightest at ss 125 C and heaviest at ff -40 C
RING_CURRENT = {"min": (0.19e-3, 0.25e-3, 0.35e-3, 0.46e-3, 0.56e-3), "max": (0.21e-3, 0.33e-3, 0.53e-3, 0.77e-3, 0.99e-3)}
# the rail capacitor's series resistor puts a zero near the 3 dB point at light load, which no pair of real poles
# follows, so the poles are fitted where the loop's phase margin is set, up to a few times its bandwidth
HREG_LIMIT = 25e6


def kit_cells_of(blocks):
    """Kit cells that the bench or the named block files instantiate."""
    found = set(KIT)
    for name in blocks:
        path = ROOT / "blocks" / f"{name}.sp"
        if path.exists():
            found |= set(re.findall(r"\b\w+_ASAP7_75t_R\b", path.read_text()))
    return sorted(found)


def surroundings(corner, control, blocks=("reg",), enable="{vdd}"):
    """Supply, bias, enable and control source around one regulator."""
    return "\n".join([
        ngspice.header(corner),
        ngspice.netlist(list(blocks)),
        ngspice.kit_cells(kit_cells_of(blocks)),
        "* supplies, the regulator on its own so that its current can be read",
        "Vsupply vdd 0 {vdd}",
        "Vregulator vdd_reg 0 {vdd}",
        "* bias as the pump makes it: 10 uA from a source with 10 Mohm and 100 fF, through the 2 kohm line into",
        "* its diode with 0.1 pF of decoupling, and the enable as the logic gives it",
        "Iibias vdd ibias 10u",
        "Rbias_source vdd ibias 10meg",
        "Cibias ibias 0 {100f*cscale}",
        "Rbias_line ibias vbn {2k*rscale}",
        "Nbias_diode vbn vbn 0 0 nmos_lvt nfin=2 l=42n",
        "Cbias vbn 0 {100f*cscale}",
        f"Venable enable_source 0 {enable}",
        "Renable enable_source en 1k",
        "* control voltage through a source resistance",
        f"Vcontrol control_source 0 {control}",
        f"Rcontrol control_source vctrl {{{SOURCE_RESISTANCE}*rscale}}",
    ]) + "\n"


def resistor_load(load):
    return ("* ring stand-in, a fixed resistor for its current at 0.4 V, so it is not scaled by rscale\n"
            f"Rload vreg 0 {0.4 / LOAD_CURRENT[load]:.6g}\n")


def ring_load(band, start):
    """The ring with its band code, followed by the buffer, the tile clock load and the divider."""
    lines = ["* band bits from the logic, static full-supply levels"]
    for bit in range(3):
        lines += [f"Vband{bit} band{bit}_source 0 {'{vdd}' if (band >> bit) & 1 else 0}",
                  f"Rband{bit} band{bit}_source band{bit} 1k"]
    lines += ["Xring vreg band0 band1 band2 outp outn 0 ring",
              "Xbuf outp outn clkout clkdiv vdd 0 buf",
              "* tile clock load, a BUFx12f input and 10 fF of wire",
              "Xtile 0 vdd clkout tile BUFx12f_ASAP7_75t_R",
              "Cwire_tile clkout 0 {10f*cscale}",
              "Ctile tile 0 {20f*cscale}",
              "* divider input, a transistor copy of the clock gates of its first TSPC stage, because with",
              "* the whole divider the deck found no operating point; the divider draws nothing from vreg",
              "Ndivider_p divider_a clkdiv vdd vdd pmos_lvt nfin=2",
              "Ndivider_n1 divider_b clkdiv 0 0 nmos_lvt nfin=2",
              "Ndivider_n2 divider_c clkdiv 0 0 nmos_lvt nfin=2",
              "Rdivider_a divider_a 0 10k",
              "Rdivider_b divider_b vdd 10k",
              "Rdivider_c divider_c vdd 10k",
              "* start from the ring's mid level with one stage kicked",
              f".ic v(outp)={start / 2:g} v(outn)={start / 2:g} v(xring.p1)=0"]
    return "\n".join(lines) + "\n"


def track_deck(corner, load):
    lines = [f"reg tracking, {load} load", surroundings(corner, f"dc {WINDOW[0]}"), resistor_load(load),
             "Xreg vctrl vreg vbn en vdd_reg 0 reg", ".control"]
    for index, level in enumerate(WINDOW):
        lines += [
            f"alter vcontrol dc={level}",
            "op",
            f"let vreg_{index} = v(vreg)",
            f"let vctrl_{index} = v(vctrl)",
            f"let tail_{index} = v(xreg.tail)",
            f"let mirror_{index} = v(xreg.mirror)",
            f"let drive_{index} = v(xreg.drive)",
            f"let supply_{index} = -i(vregulator)",
            f"let pass_{index} = abs(@n.xreg.npass[ids])",
            f"let bleed_{index} = abs(@n.xreg.nbleed[ids])",
            f"print vreg_{index} vctrl_{index} tail_{index} mirror_{index} drive_{index} supply_{index} pass_{index}"
            f" bleed_{index}",
        ]
    lines += ["echo coctile_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def track(corner, load):
    folder = RUNS / corner.name / f"track_{load}_{corner.temp:g}"
    found = ngspice.values(ngspice.run(track_deck(corner, load), folder, "track"))
    try:
        table = {name: np.array([found[f"{name}_{index}"] for index in range(len(WINDOW))])
                 for name in ("vreg", "vctrl", "tail", "mirror", "drive", "supply", "pass", "bleed")}
    except KeyError as missing:
        raise ngspice.SimulationError(f"tracking run printed no {missing}; see {folder}") from None
    table["error"] = regmeasure.tracking_error(table["vreg"], table["vctrl"])
    return own_current(table)


def own_current(table):
    """Load current (through the pass device less the standing load) and the regulator's own current."""
    table["load"] = table["pass"] - table["bleed"]
    table["own"] = table["supply"] - table["load"]
    return table


def print_points(corner, title, name, table, headroom=False):
    print(f"# {corner.name} {corner.temp:g} C, {title}")
    for index, level in enumerate(WINDOW):
        line = f"vctrl {level:.2f} V  vreg {table['vreg'][index]:.4f} V  error {table['error'][index] * 1e3:+.2f} mV"
        if "frequency" in table:
            line += (f"  ring {table['frequency'][index] / 1e9:.3f} GHz"
                     f"  vreg drift {table['drift'][index] * 1e3:+.2f} mV")
        line += f"  load {table['load'][index] * 1e3:.3f} mA  own {table['own'][index] * 1e6:.1f} uA"
        if headroom:
            line += (f"  tail vds {table['tail'][index] * 1e3:.0f} mV"
                     f"  pair vds {(table['mirror'][index] - table['tail'][index]) * 1e3:.0f}"
                     f"/{(table['drive'][index] - table['tail'][index]) * 1e3:.0f} mV"
                     f"  pass vsd {(corner.vdd - table['vreg'][index]) * 1e3:.0f} mV"
                     f"  pass vsg {(corner.vdd - table['drive'][index]) * 1e3:.0f} mV")
        print(line)
    error, _ = regmeasure.worst(table["error"])
    print(f"track_error_{name}_mv = {error * 1e3:.3f}")
    print(f"amplifier_current_{name}_ua = {np.max(table['supply'] - table['pass']) * 1e6:.2f}")
    print(f"own_current_{name}_ua = {np.max(table['own']) * 1e6:.2f}")


def standby_deck(corner, load):
    return "\n".join([
        f"reg in standby, {load} load", surroundings(corner, f"dc {MIDDLE}", enable="0"), resistor_load(load),
        "Xreg vctrl vreg vbn en vdd_reg 0 reg",
        ".control",
        "op",
        "let standby_vreg_mv = 1000*v(vreg)",
        "let standby_drive_mv = 1000*v(xreg.drive)",
        "let standby_tail_gate_mv = 1000*v(xreg.bias)",
        "let standby_current_na = -1e9*i(vregulator)",
        "print standby_vreg_mv standby_drive_mv standby_tail_gate_mv standby_current_na",
        "echo coctile_run_complete",
        ".endc", ".end",
    ]) + "\n"


def wake_deck(corner, load, folder):
    enable = f"pwl(0 0 {WAKE_AT:g} 0 {WAKE_AT + 20e-12:g} {{vdd}})"
    return "\n".join([
        f"reg wake, {load} load", surroundings(corner, f"dc {MIDDLE}", enable=enable), resistor_load(load),
        "Xreg vctrl vreg vbn en vdd_reg 0 reg",
        ".control",
        "option method=trap",
        f"tran 10p {WAKE_END:g} 0 10p",
        f"wrdata {folder / 'wake.txt'} v(vctrl) v(vreg)",
        "echo coctile_run_complete",
        ".endc", ".end",
    ]) + "\n"


def standby(corner):
    folder = RUNS / corner.name / f"standby_{corner.temp:g}"
    found = ngspice.values(ngspice.run(standby_deck(corner, "min"), folder, "standby"))
    names = ("standby_vreg_mv", "standby_drive_mv", "standby_tail_gate_mv", "standby_current_na")
    if not all(name in found for name in names):
        raise ngspice.SimulationError(f"standby run printed no figures; see {folder}")
    print(f"# {corner.name} {corner.temp:g} C, en low")
    for name in names:
        print(f"{name} = {found[name]:.3f}")
    for load in LOAD_CURRENT:
        folder = RUNS / corner.name / f"wake_{load}_{corner.temp:g}"
        ngspice.run(wake_deck(corner, load, folder), folder, "wake")
        record = ngspice.read_columns(folder / "wake.txt", ["vctrl", "vreg"])
        target = record["vreg"][-1]
        wake = regmeasure.settling_time(record["time"], record["vreg"], target, WAKE_TOLERANCE, WAKE_AT)
        print(f"wake_{load}_ns = {wake * 1e9:.2f}")


def step_deck(corner, load, folder):
    edge = 10e-12
    source = f"pwl(0 {MIDDLE} {STEP_AT:g} {MIDDLE} {STEP_AT + edge:g} {MIDDLE + STEP_SIZE:g}) dc {MIDDLE} ac 1"
    return "\n".join([
        f"reg step, {load} load", surroundings(corner, source), resistor_load(load),
        "Xreg vctrl vreg vbn en vdd_reg 0 reg",
        ".control",
        "option method=trap",
        f"tran 2p {STEP_END:g} 0 2p",
        f"wrdata {folder / 'step.txt'} v(vctrl) v(vreg)",
        "ac dec 40 1e5 2e10",
        "let closed_re = real(v(vreg)/v(vctrl))",
        "let closed_im = imag(v(vreg)/v(vctrl))",
        f"wrdata {folder / 'closed.txt'} closed_re closed_im",
        "echo coctile_run_complete",
        ".endc", ".end",
    ]) + "\n"


def open_loop_copy(netlist_text):
    """The reg subcircuit as reg_open, with the gate that senses vreg moved to a new port sense."""
    match = re.search(r"(?ims)^\.subckt reg\s.*?^\.ends reg\b", netlist_text)
    if not match:
        raise ngspice.SimulationError("the netlist holds no subcircuit reg")
    lines = match[0].splitlines()
    sensing = [k for k, line in enumerate(lines)
               if line[:1].lower() == "n" and len(line.split()) > 2 and line.split()[2].lower() == "vreg"]
    if len(sensing) != 1:
        raise ngspice.SimulationError(f"reg has {len(sensing)} devices with their gate on vreg, not one")
    fields = lines[sensing[0]].split()
    fields[2] = "sense"
    lines[sensing[0]] = " ".join(fields)
    lines[0] = lines[0].replace(".subckt reg ", ".subckt reg_open ", 1).rstrip() + " sense"
    lines[-1] = ".ends reg_open"
    return "\n".join(lines) + "\n"


def reg_source():
    if ngspice.under_signoff():
        return open(os.environ["SIGNOFF_NETLIST"]).read()
    return (ROOT / "blocks" / "reg.sp").read_text()


def loop_deck(corner, load, folder):
    return "\n".join([
        f"reg loop gain, {load} load", surroundings(corner, f"dc {MIDDLE}", blocks=()), resistor_load(load),
        open_loop_copy(reg_source()),
        "Xreg vctrl vreg vbn en vdd_reg 0 sense reg_open",
        "* the loop is broken for ac only: the inductor closes it at dc and opens it at every analysed frequency,",
        "* and the capacitor carries the test signal onto the sensing gate",
        "Lbreak vreg sense 1k",
        "Cinject sense inject 1",
        "Vinject inject 0 dc 0 ac 1",
        ".control",
        "ac dec 40 1e5 2e10",
        "let loop_re = real(-v(vreg)/v(sense))",
        "let loop_im = imag(-v(vreg)/v(sense))",
        f"wrdata {folder / 'loop.txt'} loop_re loop_im",
        "echo coctile_run_complete",
        ".endc", ".end",
    ]) + "\n"


def step(corner, load):
    folder = RUNS / corner.name / f"step_{load}_{corner.temp:g}"
    ngspice.run(step_deck(corner, load, folder), folder, "step")
    record = ngspice.read_columns(folder / "step.txt", ["vctrl", "vreg"])
    rise, overshoot = regmeasure.step_response(record["time"], record["vreg"], STEP_AT)
    estimate = regmeasure.f3db_from_step(record["time"], record["vctrl"], record["vreg"])
    closed = ngspice.read_columns(folder / "closed.txt", ["re", "im"])
    direct = regmeasure.f3db(closed["time"], closed["re"] + 1j * closed["im"])

    folder = RUNS / corner.name / f"loop_{load}_{corner.temp:g}"
    ngspice.run(loop_deck(corner, load, folder), folder, "loop")
    loop = ngspice.read_columns(folder / "loop.txt", ["re", "im"])
    gain = loop["re"] + 1j * loop["im"]
    unity, margin = regmeasure.phase_margin(loop["time"], gain)

    print(f"# {corner.name} {corner.temp:g} C, {load} load ({LOAD_CURRENT[load] * 1e3:g} mA at 0.4 V)")
    print(f"rise_{load}_ps = {rise * 1e12:.1f}")
    print(f"overshoot_{load}_pct = {overshoot:.2f}")
    print(f"f3db_step_{load}_mhz = {estimate / 1e6:.1f}")
    print(f"f3db_ac_{load}_mhz = {direct / 1e6:.1f}")
    print(f"loop_dc_gain_{load}_db = {20 * np.log10(abs(gain[0])):.1f}")
    print(f"unity_gain_{load}_mhz = {unity / 1e6:.1f}")
    print(f"phase_margin_{load}_deg = {margin:.1f}")


RING_VECTORS = ["v(outp)", "v(vreg)", "v(vctrl)", "v(xreg.tail)", "v(xreg.mirror)", "v(xreg.drive)",
                "i(vregulator)", "@n.xreg.npass[ids]", "@n.xreg.nbleed[ids]"]
RING_NAMES = ["outp", "vreg", "vctrl", "tail", "mirror", "drive", "supply", "pass", "bleed"]


def ring_deck(corner, band, level, stop, folder):
    # with trap integration a step above 2 ps stops some ring runs with a time step too small at vbn
    step = min(1 / (ring_bench.STEPS_PER_CYCLE * ring_bench.ceiling(band, level)), LONGEST_STEP)
    return "\n".join([
        f"reg with the ring, band {band}, vctrl {level}",
        surroundings(corner, f"dc {level}", blocks=["reg", "ring", "buf"]), ring_load(band, level),
        "Xreg vctrl vreg vbn en vdd_reg 0 reg",
        ".control",
        "option method=trap",
        "save " + " ".join(RING_VECTORS),
        f"tran {step:.4g} {stop:g} 0 {step:.4g}",
        f"wrdata {folder / 'ring.txt'} " + " ".join(RING_VECTORS),
        "echo coctile_run_complete",
        ".endc", ".end",
    ]) + "\n"


def ring_point(corner, band, level, stop):
    folder = RUNS / corner.name / f"ring_b{band}_{level:.2f}_{corner.temp:g}_{stop * 1e9:g}ns"
    ngspice.run(ring_deck(corner, band, level, stop, folder), folder, "ring")
    record = ngspice.read_columns(folder / "ring.txt", RING_NAMES)
    start = max(stop - AVERAGE_OVER, stop / 2)
    edges = regmeasure.rising_crossings(record["time"], record["outp"], start)
    found = {"frequency": regmeasure.frequency(record["time"], record["outp"], start, least=2)}
    half = edges.size // 2
    found["drift"] = (regmeasure.cycle_mean(record["time"], record["vreg"], edges[half:])
                      - regmeasure.cycle_mean(record["time"], record["vreg"], edges[:half + 1]))
    for name in RING_NAMES[1:]:
        found[name] = regmeasure.cycle_mean(record["time"], record[name], edges)
    found["supply"] = -found["supply"]
    found["pass"] = abs(found["pass"])
    found["bleed"] = abs(found["bleed"])
    return own_current(found)


def parallel(function, jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def review(corner):
    frequencies = [point["frequency"] for point in
                   parallel(ring_point, [(corner, band, MIDDLE, BAND_RUN) for band in BANDS])]
    for band, value in zip(BANDS, frequencies):
        print(f"# {corner.name} {corner.temp:g} C, band {band} at vctrl {MIDDLE} V: {value / 1e9:.3f} GHz")
    for name, target in RING_TARGET.items():
        band = int(np.argmin(np.abs(np.log(np.array(frequencies) / target))))
        points = parallel(ring_point, [(corner, band, level, POINT_RUN) for level in WINDOW])
        table = {key: np.array([point[key] for point in points]) for key in points[0]}
        table["error"] = regmeasure.tracking_error(table["vreg"], table["vctrl"])
        print_points(corner, f"ring in band {band} for {target / 1e9:g} GHz ({name})", name, table, headroom=True)


def hreg(corner, load_current_a, level):
    """Poles in Hz (lower first) of VREG/VCTRL, fitted as real poles up to HREG_LIMIT to an ac run at corner.temp
    with the rail capacitor and a ring stand-in that draws load_current_a at level."""
    return response(corner, load_current_a, level)[0]


def response(corner, load_current_a, level):
    """(poles, f-3dB in Hz) of the closed loop at one load and level."""
    from benches.dac import compose

    if not load_current_a > 0 or not 0.2 < level < 0.6:
        raise ValueError(f"a load of {load_current_a} A at {level} V is outside what the regulator serves")
    folder = ngspice.runs("reg") / "hreg" / f"{corner.name}_{corner.temp:g}C_{load_current_a * 1e6:.0f}ua_{level * 1e3:.0f}mv"
    parameters = {"level": f"{level:.6g}", "load": f"{load_current_a:.6g}"}
    log = ngspice.run(compose(AC_DECK, corner, ["reg", "cp"], (), parameters), folder, "hreg")
    dc = ngspice.values(log).get("vreg_dc")
    if dc is None or abs(dc - level) > 0.02:
        raise ngspice.SimulationError(f"the regulator's operating point puts vreg at {dc} V for {level} V; see {folder}")
    record = ngspice.read_columns(folder / "regulator_ac.txt", ["real", "imag"])
    transfer = record["real"] + 1j * record["imag"]
    try:
        return (regmeasure.two_poles(record["time"], transfer, limit=HREG_LIMIT),
                regmeasure.f3db(record["time"], transfer))
    except regmeasure.MeasurementError as problem:
        raise ngspice.SimulationError(f"regulator response in {folder}: {problem}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--track", action="store_true")
    parser.add_argument("--step", action="store_true")
    parser.add_argument("--review", action="store_true")
    parser.add_argument("--standby", action="store_true")
    parser.add_argument("--hreg", action="store_true", help="closed-loop poles at both loads over the window")
    options = parser.parse_args()
    if not (options.track or options.step or options.review or options.standby or options.hreg):
        parser.error("choose --track, --step, --review, --standby or --hreg")

    if options.hreg:
        corner = find_corner(options.corner, options.temp)
        for load, currents in RING_CURRENT.items():
            for level, current in zip(WINDOW, currents):
                poles, corner_hz = response(corner, current, level)
                tag = f"{load}_{round(level * 1e3)}mv"
                print(f"# {corner.name} {corner.temp:g} C, {load} load at {level:.2f} V: poles "
                      + ", ".join(f"{pole / 1e6:.1f}" for pole in poles) + " MHz")
                print(f"hreg_pole_{tag}_mhz = {poles[0] / 1e6:.2f}")
                print(f"f3db_{tag}_mhz = {corner_hz / 1e6:.2f}")

    if options.standby:
        standby(find_corner(options.corner, options.temp))
    if options.track or options.step:
        corner = find_corner(options.corner, options.temp)
        for load in LOAD_CURRENT:
            if options.track:
                title = f"{load} load ({LOAD_CURRENT[load] * 1e3:g} mA at 0.4 V)"
                print_points(corner, title, load, track(corner, load), headroom=True)
            if options.step:
                step(corner, load)
    if options.review:
        for name in ("ff", "ss"):
            review(find_corner(name))


if __name__ == "__main__":
    main()
