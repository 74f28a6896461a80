import argparse
import math
import re
import sys

import numpy as np
from scipy import signal

from coctile import loopcalc, ngspice
from coctile.corners import ROOT, corner
from benches import loop as bench
from benches.timeline import Timeline, lock_figures, pwl_clock, pwl_step

STAGES = ["ideal", "pfd", "cp", "oscillator", "div"]
TRANSISTORS = {"ideal": [], "pfd": ["pfd"], "cp": ["cp", "lf"], "oscillator": ["reg", "ring", "buf"], "div": ["div"]}


def blocks(stage):
    """Blocks on transistors at a stage; each stage keeps the swaps before it."""
    found = []
    for name in STAGES[:STAGES.index(stage) + 1]:
        found += TRANSISTORS[name]
    return found


def ideal_pfd(vdd):
    return f"""* ideal pfd, 50 ps reset delay, held by rst
.model adc adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-13 fall_delay=1e-13)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=1e-11 t_fall=1e-11)
.model flop d_dff(clk_delay=1e-12 reset_delay=1e-12)
.model gate_and d_and(rise_delay=5e-11 fall_delay=1e-12)
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model high d_pullup
Abridge [ref fb rst] [dref dfb drst] adc
Aone one high
Aup one dref null clear dup dupb flop
Adn one dfb null clear ddn ddnb flop
Aboth [dup ddn] both gate_and
Aclear [both drst] clear gate_or
Aout [dup dupb ddn ddnb] [up upb dn dnb] dac
"""


def ideal_pump(icp, vdd):
    return f"""* ideal pump
Bpump 0 vctrl I={icp:.6e}*(v(up)-v(dn))/{vdd}
Xlf vctrl vc1 0 lf
"""


def transistor_pump(code):
    return f"""Xbias ibias vdd 0 bias_source
Xcp up upb dn dnb vctrl ibias {' '.join(bench.bits(code, 5))} vdd vbn vdd 0 cp
Xlf vctrl vc1 0 lf
"""


def ideal_oscillator(kvco, level, reg_f3db, n, release):
    # two coincident poles with the -3 dB point at reg_f3db
    pole = 2 * math.pi * reg_f3db / math.sqrt(math.sqrt(2) - 1)
    frequency = bench.TARGET
    return f"""* follower with two poles, phase-integrating vco, divider counting from the release
Efirst first_in 0 vctrl 0 1
Rfirst first_in first 1k
Cfirst first 0 {1 / (pole * 1e3):.6e}
Esecond second_in 0 first 0 1
Rsecond second_in vreg 1k
Csecond vreg 0 {1 / (pole * 1e3):.6e}
Bcount 0 count I=({frequency:.6e}+{kvco:.6e}*(v(vreg)-{level:.6f}))/{n}*u(time-{release:.6e})
Ccount count 0 1
Bfb fb 0 V={{vdd}}/2*(1+tanh(60*sin(2*pi*v(count))))*u(v(count)-0.75)
.ic v(count)=0 v(first)={level:.6f} v(vreg)={level:.6f}
"""


def counting_divider(n, vdd):
    return f"""* ideal divider on the transistor clock, its input gated by the release
.model clock_adc adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-13 fall_delay=1e-13)
.model clock_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1e-11 t_fall=1e-11)
.model gate_nor_in d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model divide d_fdiv(div_factor={n} high_cycles={n // 2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Aclock [clkdiv rst] [dclock dhold] clock_adc
Arun dhold drun invert
Agate [dclock drun] dgated gate_nor_in
Adivide dgated dfb divide
Afb [dfb] [fb] clock_dac
Cw_clkdiv clkdiv 0 0.5f
"""


def deck(point, stage, kvco, level, code, reg_f3db, timeline, band):
    """The loop with the blocks of a stage on transistors and the rest ideal, preset by initial condition."""
    vdd = point.vdd
    used = blocks(stage)
    lines = [f"coctile behavioural loop, {stage}\n", ngspice.header(point), ngspice.netlist(used + ([] if "lf" in used else ["lf"])),
             ngspice.kit_cells(bench.kit_cells_used(used)), ngspice.bias_source()]
    reference = pwl_clock(timeline.reference_edges(), timeline.period, timeline.stop, vdd)
    hold = pwl_step(timeline.release + 40e-12, vdd, 0.0, timeline.stop)
    lines.append(f"""Vdd vdd 0 {{vdd}}
Vaux aux 0 {{vdd}}
Vref ref 0 pwl({reference})
Vrst rst 0 pwl({hold})
""")
    lines.append("Xpfd ref fb rst up upb dn dnb vdd 0 pfd\n" if "pfd" in used else ideal_pfd(vdd))
    lines.append(transistor_pump(code) if "cp" in used else ideal_pump(code * loopcalc.PUMP_UNIT, vdd))
    if "ring" in used:
        if "div" in used:
            lines.append(bench.loop_oscillator(band, level))
        else:
            oscillator = bench.oscillator_lines(band, level)
            lines.append(re.sub(r"(?m)^([VR]divider_hold|Xdiv) .*\n", "", oscillator))
            lines.append(counting_divider(bench.N, vdd))
    else:
        lines.append(ideal_oscillator(kvco, level, reg_f3db, bench.N, timeline.release))
    step = bench.max_step()
    lines.append(f""".ic v(vctrl)={level:.6f} v(vc1)={level:.6f}
.save v(ref) v(fb) v(vctrl)
.options method=trap
.tran {step:.4e} {timeline.stop:.6e} 0 {step:.4e}
.control
run
wrdata behavioural.txt v(ref) v(fb) v(vctrl)
echo coctile_run_complete
.endc
.end
""")
    return "".join(lines)


def linear_errors(kvco, icp, n, reg_f3db, point, timeline, times):
    """Phase error of the linear loop to the step, fb minus reference, at the given times after the release."""
    r1, c1, c2 = bench.R1 * point.rscale, bench.C1 * point.cscale, bench.C2 * point.cscale
    tau_zero, tau_pole = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    pole = 2 * math.pi * reg_f3db / math.sqrt(math.sqrt(2) - 1)
    delay = timeline.period / 2
    gain = icp * kvco / n / (c1 + c2)
    # first-order Pade form of the half-period delay
    numerator = np.polymul([gain * tau_zero, gain], [-delay / 2, 1])
    denominator = np.polymul(np.polymul([tau_pole, 1, 0, 0], [1 / pole**2, 2 / pole, 1]), [delay / 2, 1])
    closed = signal.lti(denominator, np.polyadd(denominator, numerator))
    _, response = signal.step(closed, T=np.concatenate(([0.0], times)))
    return -timeline.step * response[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.behavioural")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--stage", choices=STAGES, default="ideal")
    parser.add_argument("--kvco", type=float, default=8.0, help="GHz/V at the lock point")
    parser.add_argument("--level", type=float, default=None, help="preset VCTRL in volts")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--pump-code", type=int, default=None)
    parser.add_argument("--reg-f3db", type=float, default=100.0, help="MHz")
    parser.add_argument("--stop", type=float, default=800.0, help="ns")
    args = parser.parse_args(argv)

    point = corner(args.corner)
    timeline = Timeline(stop=args.stop * 1e-9)
    kvco = args.kvco * 1e9
    level = args.level if args.level is not None else bench.MIDDLE * point.vdd / 0.70
    code = args.pump_code or loopcalc.pump_code(kvco, bench.R1 * point.rscale, bench.N)
    icp = code * loopcalc.PUMP_UNIT
    loop = loopcalc.Loop(icp, bench.R1 * point.rscale, bench.C1 * point.cscale, bench.C2 * point.cscale, kvco,
                         bench.N, reg_f3db=args.reg_f3db * 1e6)
    folder = ROOT / "build" / "runs" / "behavioural" / point.name / args.stage
    simulations = bench.Simulations(folder)
    simulations.run(deck(point, args.stage, kvco, level, code, args.reg_f3db * 1e6, timeline, args.band),
                    "behavioural")
    columns = ngspice.read_columns(folder / "behavioural.txt", ["ref", "fb", "vctrl"])
    figures = lock_figures(columns["time"], columns["ref"], columns["fb"], point.vdd, timeline)

    found = np.isfinite(figures["errors"])
    after = figures["edges"][found] - timeline.release
    predicted = linear_errors(kvco, icp, bench.N, args.reg_f3db * 1e6, point, timeline, after)
    gap = np.max(np.abs(figures["errors"][found] - predicted)) / abs(timeline.step) * 100

    print(f"pump_code = {code}")
    print(f"bandwidth_mhz = {loopcalc.unity_gain_frequency(loop) / 1e6:.3f}")
    print(f"phase_margin_deg = {loopcalc.phase_margin(loop):.2f}")
    print(f"lock_time_ns = {figures['lock_time'] * 1e9:.2f}")
    print(f"static_phase_error_ps = {figures['static_phase_error'] * 1e12:.3f}")
    print(f"first_error_ps = {figures['errors'][0] * 1e12:.1f}")
    print(f"largest_error_ps = {np.nanmax(np.abs(figures['errors'])) * 1e12:.1f}")
    print(f"linear_gap_pct = {gap:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        sys.exit(1)
