import argparse
import math
import re
import sys
from pathlib import Path

from benches import loop as bench
from coctile import loopmodel, measure, ngspice, spurmeasure
from coctile.corners import corner

DECKS = Path(__file__).resolve().parent
RIPPLE_DECK = DECKS / "spur.sp"
OFFSET_DECK = DECKS / "spur_offset.sp"
RIPPLE_BLOCKS = ["pfd", "cp", "lf", "reg", "ring", "buf"]
OFFSET_BLOCKS = ["pfd", "cp", "lf"]
KIT = ["BUFx12f_ASAP7_75t_R"]
FREF = 250e6
FIRST_EDGE = 1e-9
# the two offsets of the charge run, either side of the few picoseconds early at which the loop bench locks
OFFSETS = (-20e-12, 10e-12)
# the charge of the first edge is read from 0.5 ns before it to 1.5 ns after it; at tt the same span of the second
# edge and whole cycles agreed within 0.02 ps of offset
CHARGE_SPAN = (0.5e-9, 1.5e-9)
# the pump's charge in a pulse moves with the step (see the note on the offset's time step), so the offset run
# takes the ripple run's step and both integrate the pulses alike
OFFSET_STEP = 2e-12
# the kvco runs sit this far either side of the band walk's level
KVCO_SPAN = 0.01
# reference cycles for the ring's start and the rail's recovery, then the measured ones
SETTLE_CYCLES = 1
MEASURED_CYCLES = 2
HARMONICS = 4
# at 4 ps the detector's pulses left 51 aC a cycle on the filter at ff with the feedback at the offset run's
# zero, and 10 aC at 2 ps
RIPPLE_STEP = 2e-12


def compose(deck, point, parameters, blocks, kit=()):
    """A deck file with the corner's header, the blocks, the kit cells and the bench drivers after its title, and
    its parameters set."""
    text = ngspice.with_parameters(Path(deck).read_text(), parameters, deck, ".9g")
    title, _, body = text.partition("\n")
    return "\n".join([title, ngspice.header(point).rstrip(), ngspice.netlist(blocks).rstrip(),
                      ngspice.kit_cells(list(kit)).rstrip(), f".include {bench.DRIVERS}",
                      ngspice.bias_source().rstrip(), body])


def code_parameters(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(5)}


def band_parameters(band):
    return {f"bit{bit}": (band >> bit) & 1 for bit in range(3)}


def band_walk(point):
    """Band, 3.0 GHz level of VCTRL and Kvco of the loop bench's band walk, the ring bench's runs at its two fit
    levels from its first band until two bands bracket the middle of the window."""
    from benches import ring, settling

    curves = {}
    band = bench.FIRST_BAND
    while band is not None:
        curves[band] = [ring.curves(point, [band], [level])[band][0] for level in settling.FIT_LEVELS]
        for vctrl, hertz in curves[band]:
            print(f"band{band}_{vctrl:.3f}v_ghz = {hertz / 1e9:.4f}")
        band = bench.next_band(curves)
    return bench.band_choice(curves)


def pump_choice(point, simulations, kvco, level):
    """The loop bench's pump code: the unit current at code 8, then the code of the model's rule for it."""
    trial = 8
    up, down, _ = bench.pump_point(point, simulations, trial, level)
    code = loopmodel.pump_code(kvco, (up + down) / 2 / trial * bench.R1 * point.rscale, bench.N)
    if code != trial:
        up, down, _ = bench.pump_point(point, simulations, code, level)
    return code, (up + down) / 2, (up - down) / ((up + down) / 2)


def ring_gain(point, band, level):
    """(3.0 GHz level of VCTRL, Kvco per volt of VREG, Kvco per volt of VCTRL, VREG at the level) from the ring
    bench's runs of the band at two control levels around level."""
    from benches import ring

    levels = [round(level - KVCO_SPAN, 4), round(level + KVCO_SPAN, 4)]
    low, high = ring.sweep_at(point).run([band], levels)[band]
    for vctrl, found in zip(levels, (low, high)):
        print(f"kvco_run_{vctrl:.4f}v_ghz = {found['f_hz'] / 1e9:.5f}")
        print(f"kvco_run_{vctrl:.4f}v_vreg_v = {found['vreg']:.5f}")
    rise = high["f_hz"] - low["f_hz"]
    if rise <= 0 or high["vreg"] <= low["vreg"]:
        raise ValueError(f"band {band} does not speed up from {levels[0]} to {levels[1]} V")
    per_vctrl = rise / (levels[1] - levels[0])
    per_vreg = rise / (high["vreg"] - low["vreg"])
    locked = levels[0] + (bench.TARGET - low["f_hz"]) / per_vctrl
    if not levels[0] - KVCO_SPAN <= locked <= levels[1] + KVCO_SPAN:
        raise ValueError(f"band {band} reaches 3.0 GHz at {locked:.4f} V, far outside the runs at {levels} V")
    vreg = low["vreg"] + (locked - levels[0]) * (high["vreg"] - low["vreg"]) / (levels[1] - levels[0])
    return locked, per_vreg, per_vctrl, vreg


def locked_offset(point, simulations, code, level):
    """The reference-to-feedback offset (fb minus ref) at which the pump's net charge into the filter a cycle is
    zero, from the detector, pump and filter at two offsets with the filter started at level."""
    instants = [FIRST_EDGE - CHARGE_SPAN[0], FIRST_EDGE + CHARGE_SPAN[1]]
    parameters = {"level": level, "early": OFFSETS[0], "late": OFFSETS[1], **code_parameters(code),
                  "period": 1 / FREF, "first": FIRST_EDGE, "tstep": OFFSET_STEP, "tstop": instants[1] + 0.1e-9}
    simulations.run(compose(OFFSET_DECK, point, parameters, OFFSET_BLOCKS), "offset")
    names = ["vctrl_early", "vc1_early", "vctrl_late", "vc1_late"]
    columns = ngspice.read_columns(simulations.folder / "offset.txt", names)
    charges = [spurmeasure.filter_charges(columns["time"], columns[f"vctrl_{name}"], columns[f"vc1_{name}"],
                                          bench.C1 * point.cscale, bench.C2 * point.cscale, instants)[0]
               for name in ("early", "late")]
    for name, offset, charge in zip(("early", "late"), OFFSETS, charges):
        print(f"{name}_offset_ps = {offset * 1e12:.1f}")
        print(f"net_charge_{name}_fc = {charge * 1e15:.4f}")
    offset, slope = spurmeasure.zero_offset(OFFSETS, charges)
    print(f"charge_slope_ua = {slope * 1e6:.3f}")
    print(f"locked_offset_ps = {offset * 1e12:.3f}")
    return offset, slope


def net_charges(point, time, vctrl, vc1, begin, cycles):
    """Charge into the filter in each of cycles reference periods from begin."""
    instants = [begin + index / FREF for index in range(cycles + 1)]
    return spurmeasure.filter_charges(time, vctrl, vc1, bench.C1 * point.cscale, bench.C2 * point.cscale, instants)


def ripple_run(point, simulations, band, code, level, offset):
    """The ripple run from the settled state; returns its columns."""
    stop = FIRST_EDGE + (SETTLE_CYCLES + MEASURED_CYCLES + 0.3) / FREF
    parameters = {"level": level, "offset": offset, **band_parameters(band), **code_parameters(code),
                  "period": 1 / FREF, "first": FIRST_EDGE, "tstep": RIPPLE_STEP, "tstop": stop}
    simulations.run(compose(RIPPLE_DECK, point, parameters, RIPPLE_BLOCKS, KIT), "ripple")
    names = ["ref", "fb", "vctrl", "vc1", "vreg", "outp", "outn"]
    columns = ngspice.read_columns(simulations.folder / "ripple.txt", names)
    if columns["time"][-1] < stop * (1 - 1e-9):
        raise ngspice.SimulationError(f"the ripple run ends at {columns['time'][-1]} s, before {stop} s")
    return columns


def ripple_figures(point, columns, kvco_vreg, kvco_vctrl, slope):
    """Ripple at the reference and its harmonics over the measured cycles, and the sidebands they give."""
    # the window starts a quarter period after a reference edge and holds whole periods
    start = FIRST_EDGE + (SETTLE_CYCLES + 0.25) / FREF
    stop = start + MEASURED_CYCLES / FREF
    time = columns["time"]
    figures = {}
    for name in ("vctrl", "vreg"):
        amplitudes, drift = spurmeasure.harmonics(time, columns[name], FREF, start, stop, HARMONICS, name)
        figures[name] = amplitudes
        for k, amplitude in enumerate(amplitudes, start=1):
            print(f"{name}_ripple_k{k}_mv = {amplitude * 1e3:.5f}")
        print(f"{name}_drift_uv_per_cycle = {drift / FREF * 1e6:.4f}")
    each, total = spurmeasure.sideband_dbc(kvco_vreg, figures["vreg"], FREF)
    for k, value in enumerate(each, start=1):
        print(f"spur_k{k}_dbc = {value:.2f}")
    _, from_vctrl = spurmeasure.sideband_dbc(kvco_vctrl, figures["vctrl"], FREF)

    ring = measure.frequency(time, columns["outp"] - columns["outn"], 0.0, start)
    ref_edges = measure.crossings(time, columns["ref"], point.vdd / 2)
    fb_edges = measure.crossings(time, columns["fb"], point.vdd / 2)
    ref_edges, fb_edges = ref_edges[ref_edges > start - 1 / FREF], fb_edges[fb_edges > start - 1 / FREF]
    count = min(len(ref_edges), len(fb_edges))
    if count == 0:
        raise ValueError("no reference or feedback edge in the measured cycles")
    skew = float(sum(fb - ref for fb, ref in zip(fb_edges[:count], ref_edges[:count])) / count)

    # what the measured cycles still add to the filter, and the offset error that it stands for
    charge = sum(net_charges(point, time, columns["vctrl"], columns["vc1"], start, MEASURED_CYCLES)) / MEASURED_CYCLES
    print(f"ripple_net_charge_fc = {charge * 1e15:.4f}")
    print(f"ripple_offset_error_ps = {-charge / slope * 1e12:.3f}")
    print(f"ring_frequency_ghz = {ring / 1e9:.5f}")
    print(f"pfd_input_offset_ps = {skew * 1e12:.3f}")
    print(f"vctrl_mean_v = {measure.power(time, columns['vctrl'], 1.0, start, stop):.5f}")
    print(f"vreg_mean_v = {measure.power(time, columns['vreg'], 1.0, start, stop):.5f}")
    print(f"kvco_vreg_ghz_per_v = {kvco_vreg / 1e9:.4f}")
    print(f"kvco_vctrl_ghz_per_v = {kvco_vctrl / 1e9:.4f}")
    print(f"vctrl_ripple_mv = {figures['vctrl'][0] * 1e3:.5f}")
    print(f"vreg_ripple_mv = {figures['vreg'][0] * 1e3:.5f}")
    print(f"ref_spur_vctrl_dbc = {from_vctrl:.2f}")
    print(f"ref_spur_dbc = {total:.2f}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.spur")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--codes", type=int, nargs=2, metavar=("BAND", "PUMP"), default=None,
                        help="design runs only: skip the band walk and the pump's code choice")
    parser.add_argument("--level", type=float, default=None, help="design runs only: the band walk's level in V")
    args = parser.parse_args(argv)

    point = corner(args.corner)
    simulations = bench.Simulations(ngspice.runs("spur") / point.name)
    before = ngspice.spent()
    if args.codes:
        if args.level is None:
            raise ValueError("--codes needs --level")
        band, code = args.codes
        level = args.level
    else:
        band, level, kvco = band_walk(point)
        code, icp, mismatch = pump_choice(point, simulations, kvco, level)
        print(f"kvco_walk_ghz_per_v = {kvco / 1e9:.4f}")
        print(f"icp_ua = {icp * 1e6:.3f}")
        print(f"icp_mismatch_pct = {mismatch * 100:.2f}")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"walk_level_v = {level:.4f}")

    locked, kvco_vreg, kvco_vctrl, vreg = ring_gain(point, band, level)
    print(f"sim_ring_runs_cpu_s = {ngspice.spent() - before:.1f}", flush=True)
    print(f"locked_level_v = {locked:.4f}")
    print(f"locked_vreg_v = {vreg:.4f}")

    offset, slope = locked_offset(point, simulations, code, locked)
    columns = ripple_run(point, simulations, band, code, locked, offset)
    total = ripple_figures(point, columns, kvco_vreg, kvco_vctrl, slope)
    if not math.isfinite(total):
        raise ValueError("the sideband is not a number")
    used = ngspice.own_cpu() + ngspice.spent()
    print(f"bench_cpu_min = {used / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
