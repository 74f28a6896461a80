import math
import re

import numpy as np
import pytest

from benches import loop as bench
from benches.timeline import Timeline, distinct_times, lock_figures, pwl_clock, pwl_step


def line(slope, target_level, target=3.0e9):
    """Two points of a band whose frequency passes the target at target_level."""
    return [(level, target + slope * (level - target_level)) for level in (0.349, 0.433)]


def test_band_nearest_middle_wins_in_both_orders():
    near, far = line(6e9, 0.392), line(9e9, 0.36)
    assert bench.band_choice({2: near, 3: far})[0] == 2
    assert bench.band_choice({2: far, 3: near})[0] == 3


def test_band_choice_gives_level_and_gain():
    band, level, kvco = bench.band_choice({4: line(7e9, 0.40)})
    assert band == 4
    assert level == pytest.approx(0.40, abs=1e-9)
    assert kvco == pytest.approx(7e9, rel=1e-9)


def test_band_outside_window_is_not_taken():
    assert bench.band_choice({1: line(8e9, 0.47), 2: line(8e9, 0.44)})[0] == 2
    with pytest.raises(ValueError):
        bench.band_choice({1: line(8e9, 0.47), 2: line(8e9, 0.30)})


def test_band_choice_refuses_bad_data():
    with pytest.raises(ValueError):
        bench.band_choice({})
    with pytest.raises(ValueError):
        bench.band_choice({0: [(0.35, 3.0e9)]})
    with pytest.raises(ValueError):
        bench.band_choice({0: [(0.35, 3.2e9), (0.43, 2.9e9)]})
    with pytest.raises(ValueError):
        bench.band_choice({0: [(0.35, float("nan")), (0.43, 3.1e9)]})
    with pytest.raises(ValueError):
        bench.band_choice({0: [(0.35, 2.9e9), (0.35, 3.1e9)]})


def test_tap_and_preset_code_are_inverse():
    for vdd in (0.665, 0.70, 0.735):
        for code in (0, 13, 32, 51, 63):
            assert bench.preset_code(bench.tap(code, vdd), vdd) == code
    assert bench.tap(0, 0.70) == pytest.approx(0.32)
    assert bench.tap(63, 0.70) == pytest.approx(0.46)
    assert bench.preset_code(0.39 + 0.0012, 0.70) == 32
    assert bench.preset_code(0.39 - 0.0012, 0.70) == 31


def test_preset_code_outside_string_raises():
    with pytest.raises(ValueError):
        bench.preset_code(0.30, 0.70)
    with pytest.raises(ValueError):
        bench.tap(64, 0.70)


def test_bits_least_significant_first():
    assert bench.bits(12, 4) == ["0", "0", "vdd", "vdd"]
    assert bench.bits(14, 5) == ["0", "vdd", "vdd", "vdd", "0"]
    with pytest.raises(ValueError):
        bench.bits(8, 3)


def two_pole_step(f3db, size=0.01, start=0.40, step_time=20e-9, ripple=0.002, period=1 / 3e9):
    tau = math.sqrt(math.sqrt(2) - 1) / (2 * math.pi * f3db)
    time = np.arange(0, 50e-9, 2e-12)
    after = np.clip(time - step_time, 0, None) / tau
    vreg = start + size * (1 - (1 + after) * np.exp(-after)) + ripple * np.sin(2 * math.pi * time / period)
    return time, vreg, step_time, period, size


@pytest.mark.parametrize("f3db", [50e6, 100e6, 200e6])
def test_regulator_f3db_of_two_poles(f3db):
    assert bench.regulator_f3db(*two_pole_step(f3db)) == pytest.approx(f3db, rel=0.03)


def test_regulator_f3db_falling_step():
    time, vreg, step_time, period, size = two_pole_step(100e6, size=-0.01)
    assert bench.regulator_f3db(time, vreg, step_time, period, size) == pytest.approx(100e6, rel=0.03)


def test_regulator_wrong_sign_or_missing_raises():
    time, vreg, step_time, period, size = two_pole_step(100e6)
    with pytest.raises(ValueError):
        bench.regulator_f3db(time, vreg, step_time, period, -size)
    with pytest.raises(ValueError):
        bench.regulator_f3db(time, np.full_like(vreg, 0.4), step_time, period, size)
    with pytest.raises(ValueError):
        bench.regulator_f3db(time[:5], vreg[:5], step_time, period, size)
    vreg[100] = np.nan
    with pytest.raises(ValueError):
        bench.regulator_f3db(time, vreg, step_time, period, size)


def two_pole_response(first, second, stop=10e9):
    frequency = np.logspace(6, math.log10(stop), 161)
    return frequency, 1 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


@pytest.mark.parametrize("first, second", [(80e6, 300e6), (300e6, 80e6), (150e6, 150e6)])
def test_regulator_poles_of_a_known_response(first, second):
    poles = bench.regulator_poles(*two_pole_response(first, second))
    assert poles == pytest.approx(sorted((first, second)), rel=0.02)


def test_one_pole_response_gives_one_pole():
    frequency = np.logspace(6, 10, 161)
    poles = bench.regulator_poles(frequency, 0.99 / (1 + 1j * frequency / 450e6))
    assert poles == pytest.approx([450e6], rel=0.02)


def test_one_pole_is_not_taken_for_a_doubled_one():
    poles = bench.regulator_poles(*two_pole_response(100e6, 200e6))
    assert poles[0] == pytest.approx(100e6, rel=0.02)
    assert not poles[0] == pytest.approx(50e6, rel=0.2)


def test_regulator_poles_refuses_bad_responses():
    frequency, response = two_pole_response(100e6, 300e6)
    with pytest.raises(ValueError):
        bench.regulator_poles(frequency, 2 * response)
    with pytest.raises(ValueError):
        bench.regulator_poles(*two_pole_response(100e6, 300e6, stop=20e6))
    with pytest.raises(ValueError):
        bench.regulator_poles(frequency[:5], response[:5])
    garbled = response.copy()
    garbled[40] = np.nan
    with pytest.raises(ValueError):
        bench.regulator_poles(frequency, garbled)
    with pytest.raises(ValueError):
        bench.regulator_poles(frequency, response / (1 + 1j * frequency / 20e6) ** 3 * (1 + 1j * frequency / 5e6) ** 3)


def test_window_frequency_reads_only_its_window():
    time = np.arange(0, 40e-9, 1e-12)
    phase = np.where(time < 20e-9, 2.5e9 * time, 2.5e9 * 20e-9 + 3.0e9 * (time - 20e-9))
    clock = 0.35 + 0.35 * np.sin(2 * math.pi * phase)
    assert bench.window_frequency(time, clock, 0.35, 5e-9, 19e-9) == pytest.approx(2.5e9, rel=1e-4)
    assert bench.window_frequency(time, clock, 0.35, 25e-9, 40e-9) == pytest.approx(3.0e9, rel=1e-4)
    with pytest.raises(ValueError):
        bench.window_frequency(time, clock, 0.35, 50e-9, 60e-9)


def test_pulse_widths():
    time = np.arange(0, 10e-9, 1e-12)
    signal = np.where(((time > 1e-9) & (time < 1.2e-9)) | ((time > 5e-9) & (time < 5.05e-9)), 0.7, 0.0)
    pulses = bench.pulse_widths(time, signal, 0.35, 0.5e-9)
    assert [width for _, width in pulses] == pytest.approx([200e-12, 50e-12], abs=2e-12)
    assert [rise for rise, _ in pulses] == pytest.approx([1e-9, 5e-9], abs=2e-12)
    assert bench.pulse_widths(time, signal, 0.35, 2e-9)[0][1] == pytest.approx(50e-12, abs=2e-12)
    with pytest.raises(ValueError):
        bench.pulse_widths(time, np.where(time > 9e-9, 0.7, 0.0), 0.35, 0.0)


def test_reference_edges_carry_the_step_after_the_release():
    timeline = Timeline()
    edges = timeline.reference_edges()
    assert edges[0] == pytest.approx(1e-9)
    release = np.argmin(np.abs(edges - timeline.release))
    assert edges[release] == pytest.approx(timeline.release)
    assert edges[release + 1] - edges[release] == pytest.approx(4.5e-9)
    assert edges[release + 2] - edges[release + 1] == pytest.approx(4e-9)
    assert edges[release - 1] == pytest.approx(timeline.release - 4e-9)


def test_timeline_refuses_disorder():
    with pytest.raises(ValueError):
        Timeline(release=66e-9)
    with pytest.raises(ValueError):
        Timeline(request=70e-9)
    with pytest.raises(ValueError):
        Timeline(step=3e-9)


def test_pwl_sources():
    points = [float(x) for x in pwl_clock([1e-9, 5e-9], 4e-9, 10e-9, 0.7).split()]
    times, levels = points[0::2], points[1::2]
    assert np.all(np.diff(times) > 0)
    assert np.interp(1.5e-9, times, levels) == pytest.approx(0.7)
    assert np.interp(3.5e-9, times, levels) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        pwl_clock([5e-9, 1e-9], 4e-9, 10e-9, 0.7)
    step = [float(x) for x in pwl_step(61e-9, 0.7, 0.0, 800e-9).split()]
    assert step[1] == 0.7 and step[-1] == 0.0
    assert [float(x) for x in pwl_step(61e-9, 0.7, 0.0, 20e-9).split()][-1] == 0.7


def synthetic_lock(final_error=-5e-12, decay=60e-9, timeline=Timeline()):
    """PFD inputs of a loop whose feedback edge error decays from the step to final_error."""
    ref_edges = timeline.reference_edges()
    after = ref_edges > timeline.release + timeline.period / 4
    errors = final_error + (-timeline.step - final_error) * np.exp(-(ref_edges - ref_edges[after][0]) / decay)
    fb_edges = ref_edges[after] + errors[after]
    time = np.arange(0, timeline.stop, 2e-12)

    def clock(edges):
        phase = np.zeros_like(time)
        for edge in edges:
            phase += (time >= edge) & (time < edge + timeline.period / 2)
        return 0.7 * phase

    return time, clock(ref_edges), clock(fb_edges), timeline


def test_lock_figures_of_a_decaying_error():
    time, ref, fb, timeline = synthetic_lock()
    figures = lock_figures(time, ref, fb, 0.7, timeline)
    assert figures["static_phase_error"] == pytest.approx(-5e-12, abs=0.5e-12)
    assert figures["errors"][0] == pytest.approx(-500e-12, abs=3e-12)
    # |error - final| falls to 25 ps after ln(495 / 25) time constants
    expected = 60e-9 * math.log(495 / 25) + 4.5e-9
    assert figures["lock_time"] == pytest.approx(expected, abs=4.1e-9)


def test_lock_figures_with_a_bound_of_a_locked_run():
    time, ref, fb, timeline = synthetic_lock()
    plain = lock_figures(time, ref, fb, 0.7, timeline)
    bounded = lock_figures(time, ref, fb, 0.7, timeline, bound=True)
    assert bounded["locked"] and bounded["lock_time"] == plain["lock_time"]
    assert bounded["static_phase_error"] == plain["static_phase_error"]


def test_lock_figures_of_a_run_that_does_not_lock():
    timeline = Timeline()
    ref_edges = timeline.reference_edges()
    after = ref_edges[ref_edges > timeline.release + timeline.period / 4]
    # the feedback 0.5% fast: it slips a whole reference period every 200 cycles
    fb_edges = after[0] + np.arange(len(after) + 1) * timeline.period * 0.995
    time = np.arange(0, timeline.stop, 2e-12)

    def clock(edges):
        before = np.searchsorted(edges, time, side="right") - 1
        return 0.7 * ((before >= 0) & (time - edges[np.clip(before, 0, None)] < 1e-9))

    with pytest.raises(ValueError):
        lock_figures(time, clock(ref_edges), clock(fb_edges), 0.7, timeline)
    figures = lock_figures(time, clock(ref_edges), clock(fb_edges), 0.7, timeline, bound=True)
    assert not figures["locked"] and figures["static_phase_error"] is None
    # the opening of the last 40 reference cycles, counted from the release
    assert figures["lock_time"] == pytest.approx(after[-40] - timeline.release, abs=5e-12)


def test_lock_figures_without_feedback_raise():
    time, ref, _, timeline = synthetic_lock()
    with pytest.raises(ValueError):
        lock_figures(time, ref, np.zeros_like(ref), 0.7, timeline)


def test_walk_goes_to_slower_bands_while_too_fast():
    assert bench.next_band({1: line(8e9, 0.36)}) == 2
    assert bench.next_band({1: line(8e9, 0.36), 2: line(7e9, 0.37)}) == 3


def test_walk_goes_to_faster_bands_while_too_slow():
    assert bench.next_band({3: line(8e9, 0.45)}) == 2
    assert bench.next_band({0: line(8e9, 0.45)}) is None


def test_walk_stops_once_bracketed_in_either_order():
    assert bench.next_band({1: line(8e9, 0.36), 2: line(7e9, 0.42)}) is None
    assert bench.next_band({2: line(7e9, 0.42), 1: line(8e9, 0.36)}) is None
    assert bench.next_band({7: line(8e9, 0.30)}) is None


def test_repeated_time_points_are_dropped():
    time, signal = distinct_times([0.0, 1.0, 1.0, 2.0], [0.0, 0.5, 0.6, 1.0])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(signal) == [0.0, 0.6, 1.0]
    with pytest.raises(ValueError):
        distinct_times([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        distinct_times([0.0, float("nan")], [0.0, 1.0])


def test_regulator_f3db_with_repeated_time_points():
    time, vreg, step_time, period, size = two_pole_step(100e6)
    time = np.insert(time, 5000, time[5000])
    vreg = np.insert(vreg, 5000, vreg[5000])
    assert bench.regulator_f3db(time, vreg, step_time, period, size) == pytest.approx(100e6, rel=0.03)


class Logged:
    """Simulations that return a fixed log in place of a run."""

    def __init__(self, log):
        self.log, self.decks = log, []

    def run(self, deck, name):
        self.decks.append(deck)
        return self.log


PUMP_LOG = """No. of Data Rows : 1
ibias = 3.918199e-01
vbn = 3.717587e-01
vctrl = 3.988000e-01
xcp.core_a = 4.618201e-01
xcp.dump = 3.987920e-01
xcp.rep = 4.055915e-01
xcp.xb0.psum = 4.101882e-01
n.xcp.nbd#di = 1.003054e-08
vctrl#branch = -1.2e-09
coctile_run_complete
"""


def test_pump_start_reads_the_pump_nodes_alone():
    point = bench.corner("tt")
    simulations = Logged(PUMP_LOG)
    found = bench.pump_start(point, simulations, 9, 0.3988, "cycles_pump")
    assert found == {"ibias": 0.3918199, "vbn": 0.3717587, "xcp.core_a": 0.4618201, "xcp.dump": 0.398792,
                     "xcp.rep": 0.4055915, "xcp.xb0.psum": 0.4101882}
    deck = simulations.decks[0]
    assert ".param level=0.398800" in deck
    # code 9 sets the units of weight 1 and 8
    assert ".param code0=1 code1=0 code2=0 code3=1 code4=0" in deck
    assert "bias_source.sp" in deck


@pytest.mark.parametrize("log", [
    PUMP_LOG.replace("xcp.dump = 3.987920e-01\n", ""),
    PUMP_LOG.replace("vbn = 3.717587e-01\n", ""),
    PUMP_LOG.replace("xcp.rep = 4.055915e-01", "xcp.rep = nan"),
])
def test_pump_start_refuses_a_missing_or_garbled_node(log):
    with pytest.raises(bench.ngspice.SimulationError):
        bench.pump_start(bench.corner("tt"), Logged(log), 9, 0.3988, "cycles_pump")


def top_ports():
    text = (bench.ngspice.BLOCKS / "coctile.sp").read_text()
    header = re.search(r"(?ms)^\.subckt coctile (.*?)\n(?!\+)", text)[1]
    return header.replace("\n+", " ").split()


def test_the_loop_deck_wires_every_port_of_the_analog_top():
    ports = top_ports()
    line = re.search(r"(?m)^Xip (.*) coctile$", bench.top_lines(1, 36, 9, 0.399))[1].split()
    assert len(line) == len(ports)
    wired = dict(zip(ports, line))
    # band 1, code 36 = 100100, pump code 9 = 01001 and N = 12 = 1100, least significant bit first
    assert [wired[f"band{k}"] for k in range(3)] == ["vdd", "0", "0"]
    assert [wired[f"d{k}"] for k in range(6)] == ["0", "0", "vdd", "0", "0", "vdd"]
    assert [wired[f"icp{k}"] for k in range(5)] == ["vdd", "0", "0", "vdd", "0"]
    assert [wired[f"r{k}"] for k in range(4)] == ["0", "0", "vdd", "vdd"]
    assert (wired["pfd_rst"], wired["div_rst"], wired["divided_clock"], wired["ref"]) == ("rst", "rst", "fb", "ref")
    assert (wired["vdd"], wired["vss"], wired["cmp_clk"], wired["preset"]) == ("vdd", "0", "0", "preset")
    # the sensor's select low, so the comparator sees vctrl, and its enable the dac's
    assert (wired["sense"], wired["dac_en"]) == ("0", "vdd")


def unloaded_nets(text):
    """Nets of the analog top that join two or more of its blocks, or that no pin reaches, without {cwire} to vss."""
    ports = re.search(r"(?ms)^\.subckt coctile (.*?)\n(?!\+)", text)[1].replace("\n+", " ").split()
    joined = {}
    for line in re.findall(r"(?m)^X\S+ (.*) \S+$", text):
        for net in set(line.split()):
            joined[net] = joined.get(net, 0) + 1
    between = {net for net, count in joined.items() if count > 1 or net not in ports} - {"vdd", "vss"}
    loaded = set(re.findall(r"(?m)^C\S+ (\S+) vss \{cwire\}$", text))
    return between - loaded, between


def test_every_net_between_the_blocks_of_the_top_carries_wire():
    text = (bench.ngspice.BLOCKS / "coctile.sp").read_text()
    missing, between = unloaded_nets(text)
    assert missing == set()
    assert between == {"up", "upb", "dn", "dnb", "vctrl", "vc1", "vbn", "tap", "cmp_inp", "dac_en", "vref", "vreg",
                       "outp", "outn", "clkdiv", "divided_clock", "cmp_outn"}
    assert unloaded_nets(text.replace("Cw_vc1 vc1 vss {cwire}\n", ""))[0] == {"vc1"}
    assert unloaded_nets(text.replace("Cw_outn outn vss {cwire}", "Cw_outn outn vss 0.15f"))[0] == {"outn"}


def test_inner_nodes_of_the_top_are_named_through_its_instance():
    assert bench.inside("vctrl") == "xip.vctrl" and bench.inside("xcp.dump") == "xip.xcp.dump"
    assert bench.inside("fb") == "fb" and bench.inside("ibias") == "ibias"


def test_a_time_step_stop_is_read_from_the_run_log(tmp_path):
    (tmp_path / "settling.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.8e-07\n")
    (tmp_path / "cycles.log").write_text("Error: The operating point could not be simulated successfully.\n")
    assert bench.ngspice.stopped_on_step(tmp_path, "settling")
    assert not bench.ngspice.stopped_on_step(tmp_path, "cycles")
    assert not bench.ngspice.stopped_on_step(tmp_path, "missing")
