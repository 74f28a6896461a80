import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import wake as bench
from coctile import ngspice, wakemeasure

CASES = Path(__file__).parent / "cases"


def exponential(tau, final=0.37, start=1e-9, stop=200e-9, step=50e-12, initial=0.0):
    time = np.arange(0, stop, step)
    signal = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, signal


def ring(frequency, begin, stop=40e-9, step=2e-12, amplitude=0.4, growth=1e-9):
    """A differential ring output that starts growing at begin and runs at frequency from there."""
    time = np.arange(0, stop, step)
    envelope = np.where(time < begin, 0.0, amplitude * (1 - np.exp(-(time - begin) / growth)))
    return time, envelope * np.sin(2 * np.pi * frequency * (time - begin))


# settling to a band

def test_settling_time_of_an_exponential_is_tau_ln_of_the_band():
    tau = 12e-9
    time, signal = exponential(tau)
    found = wakemeasure.settling_time(time, signal, 0.37, 0.01 * 0.37, 1e-9)
    assert found == pytest.approx(tau * math.log(100), rel=0.002)
    # twice tau would read twice the time
    assert wakemeasure.settling_time(*exponential(2 * tau), 0.37, 0.01 * 0.37, 1e-9) == pytest.approx(2 * found, rel=0.005)


def test_settling_time_counts_the_last_exit_of_an_overshoot():
    time = np.arange(0, 100e-9, 10e-12)
    signal = np.where(time < 10e-9, 0.0, 0.39 + 0.05 * np.exp(-(time - 10e-9) / 5e-9) * np.cos(2 * np.pi * (time - 10e-9) / 8e-9))
    found = wakemeasure.settling_time(time, signal, 0.39, 1e-3, 10e-9)
    after = time >= 10e-9 + found + 20e-12
    assert np.all(np.abs(signal[after] - 0.39) <= 1e-3)
    assert np.abs(signal[np.searchsorted(time, 10e-9 + found) - 2] - 0.39) > 1e-3 * 0.99
    assert 15e-9 < found < 5e-9 * math.log(50) + 4e-9


def test_settling_time_fails_outside_the_band_at_the_end():
    time, signal = exponential(60e-9, stop=100e-9)
    with pytest.raises(ValueError):
        wakemeasure.settling_time(time, signal, 0.37, 0.001, 1e-9)


# final value

def test_final_value_of_a_settled_record_is_its_last_mean():
    time, signal = exponential(2e-9, stop=60e-9)
    assert wakemeasure.final_value(time, signal, 1e-9, 3.7e-3) == pytest.approx(0.37, abs=1e-6)


def test_final_value_extrapolates_a_decaying_tail():
    time, signal = exponential(15e-9, stop=100e-9)
    found = wakemeasure.final_value(time, signal, 1e-9, 3.7e-3)
    assert found == pytest.approx(0.37, abs=1e-5)
    assert abs(signal[-1] - 0.37) > 4e-4


def test_final_value_refuses_a_ramp_and_a_tail_far_from_its_limit():
    time = np.arange(0, 50e-9, 10e-12)
    with pytest.raises(ValueError):
        wakemeasure.final_value(time, 0.3 + 1e6 * time, 1e-9, 3e-3)
    with pytest.raises(ValueError):
        wakemeasure.final_value(*exponential(40e-9, stop=50e-9), 1e-9, 3.7e-3)


# oscillation, latch and period

def test_swings_find_every_cycle_of_a_ring_at_its_frequency():
    time, difference = ring(3e9, 10e-9)
    found = wakemeasure.swings(time, difference, 0.1)
    assert np.diff(found)[-10:] == pytest.approx(1 / 3e9, rel=1e-4)
    assert found[0] > 10e-9


def test_a_latched_ring_reads_latched():
    time = np.arange(0, 40e-9, 2e-12)
    # one side high and the other low, with a little numerical noise about it
    latched = 0.39 + 1e-4 * np.sin(2 * np.pi * 7e9 * time)
    assert not wakemeasure.oscillating(time, latched, 0.1, 30e-9, 8)
    # a common-mode state leaves the difference near zero; noise through zero is no swing
    common = 1e-3 * np.sin(2 * np.pi * 3e9 * time)
    assert len(wakemeasure.swings(time, common, 0.1)) == 0
    assert not wakemeasure.oscillating(time, common, 0.1, 30e-9, 8)
    assert wakemeasure.oscillating(*ring(3e9, 10e-9), 0.1, 30e-9, 8)


def test_a_ring_that_starts_late_starts_late():
    early = wakemeasure.ring_start(wakemeasure.swings(*ring(3e9, 5e-9, growth=0.2e-9), 0.1), 0.01, 8)
    late = wakemeasure.ring_start(wakemeasure.swings(*ring(3e9, 20e-9, growth=0.2e-9), 0.1), 0.01, 8)
    assert late[0] - early[0] == pytest.approx(15e-9, abs=0.4e-9)
    assert late[1] == pytest.approx(1 / 3e9, rel=1e-4)


def test_ring_start_waits_for_the_period_to_settle():
    # a period that falls from 20% long to its final value with a 3 ns time constant
    edges = [0.0]
    while edges[-1] < 40e-9:
        edges.append(edges[-1] + 333e-12 * (1 + 0.2 * math.exp(-edges[-1] / 3e-9)))
    start, period = wakemeasure.ring_start(edges, 0.01, 8)
    assert start == pytest.approx(3e-9 * math.log(20), abs=0.4e-9)
    assert period == pytest.approx(333e-12, rel=1e-3)
    with pytest.raises(ValueError):
        wakemeasure.ring_start(edges[:9], 0.01, 8)


def test_period_at_picks_the_period_around_the_moment_in_both_orders():
    edges = [0.0, 1.0, 3.0, 3.5]
    assert wakemeasure.period_at(edges, 2.0) == 2.0
    assert wakemeasure.period_at(edges, 3.2) == 0.5
    assert wakemeasure.period_at(edges, 0.5) == 1.0
    with pytest.raises(ValueError):
        wakemeasure.period_at(edges, 4.0)


def test_measures_refuse_garbled_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        wakemeasure.settling_time(time, np.array([0.0, math.nan, 0.3, 0.3]), 0.3, 1e-3, 0.0)
    with pytest.raises(ValueError):
        wakemeasure.swings(time[::-1], np.zeros(4), 0.1)
    with pytest.raises(ValueError):
        wakemeasure.ring_start([0.0, 1.0, 1.0, 2.0], 0.01, 1)


# the bench's reading of its run

def test_a_missing_or_garbled_record_fails():
    with pytest.raises(ngspice.SimulationError):
        bench.read_record(CASES / "wake_missing.txt")
    for name in ("wake_garbled.txt", "wake_short.txt"):
        with pytest.raises(ngspice.SimulationError):
            bench.read_record(CASES / name)


def synthetic_record(ring_begin=20e-9, stop=bench.EDGE + bench.WINDOW, latched=False):
    step = 2e-12
    time = np.arange(0, stop + step, step)
    on = time >= bench.EDGE
    rise = lambda tau, final: np.where(on, final * (1 - np.exp(-(time - bench.EDGE) / tau)), 0.0)
    vreg = 0.05 + rise(4e-9, 0.345)
    if latched:
        outp, outn = vreg * 1.0, 0 * vreg
    else:
        begin = bench.EDGE + ring_begin
        envelope = np.where(time < begin, 0.0, 1 - np.exp(-(time - begin) / 0.3e-9))
        phase = np.sin(2 * np.pi * 3e9 * (time - begin))
        outp, outn = vreg / 2 * (1 + envelope * phase), vreg / 2 * (1 - envelope * phase)
    columns = {"time": time, "reg_en": np.where(on, 0.7, 0.0), "vbn": 0.012 + rise(8e-9, 0.36),
               "vreg": vreg, "vctrl": np.full_like(time, 0.3978), "vc1": np.full_like(time, 0.3978),
               "tap": np.full_like(time, 0.3978), "outp": outp, "outn": outn, "clkout": np.zeros_like(time),
               "dump": np.where(on, 0.3978 - 0.2 * np.exp(-(time - bench.EDGE) / 10e-9), 0.3978)}
    return columns, stop


def test_the_bench_reads_start_up_times_from_a_known_record():
    columns, stop = synthetic_record()
    result = bench.measure(columns, 0.7, 35, stop)
    assert result["bias_ns"] == pytest.approx(8 * math.log(0.372 / 0.00372 * 0.36 / 0.372), rel=0.02)
    assert result["rail_ns"] == pytest.approx(4 * math.log(345 / 2), rel=0.02)
    assert result["dump_ns"] == pytest.approx(10 * math.log(200 / 5), rel=0.01)
    assert result["ring_ns"] == pytest.approx(20, abs=1.5)
    assert result["f_final_ghz"] == pytest.approx(3.0, rel=1e-3)
    assert result["f_release_ghz"] == pytest.approx(3.0, rel=1e-3)
    assert not result["latched"]
    assert result["inside_release"] == 1
    late = bench.measure(synthetic_record(ring_begin=50e-9)[0], 0.7, 35, stop)
    assert late["ring_ns"] - result["ring_ns"] == pytest.approx(30, abs=1.5)


def test_the_bench_reads_a_latched_ring_as_latched():
    columns, stop = synthetic_record(latched=True)
    result = bench.measure(columns, 0.7, 35, stop)
    assert result["latched"]
    assert "f_final_ghz" not in result


def test_the_bench_refuses_a_record_that_stops_early():
    columns, stop = synthetic_record()
    cut = columns["time"] < stop - 10e-9
    with pytest.raises(ngspice.SimulationError):
        bench.measure({name: value[cut] for name, value in columns.items()}, 0.7, 35, stop)


def test_a_preset_that_misses_the_record_has_no_time_and_fails_the_release():
    columns, stop = synthetic_record()
    slow = columns["time"] >= bench.EDGE
    columns["vctrl"] = np.where(slow, 0.3978 + 0.24 * np.exp(-(columns["time"] - bench.EDGE) / 40e-9), 0.6378)
    result = bench.measure(columns, 0.7, 35, stop)
    assert result["preset_vctrl_missed"] == 1
    assert result["preset_vctrl_ns"] is None
    assert result["startup_ns"] is None and result["inside_release"] == 0
    assert result["vctrl_error_release_lsb"] == pytest.approx(0.24 * math.exp(-bench.RELEASE / 40e-9) / (0.14 / 63),
                                                              rel=0.01)


# frequency against a level

def test_frequency_against_a_level_recovers_its_slope_in_both_signs():
    time = np.linspace(0, 50e-9, 5001)
    level = 0.38 - 0.02 * np.exp(-time / 20e-9)
    for slope in (3e9, -3e9):
        frequency = 2.95e9 + slope * (level - 0.38)
        edges = [10e-9]
        while edges[-1] < 49e-9:
            edges.append(edges[-1] + 1 / np.interp(edges[-1], time, frequency))
        found, at_end = wakemeasure.frequency_against(edges[:-1], time, level, 20e-9)
        assert found == pytest.approx(slope, rel=0.02)
        assert at_end == pytest.approx(2.95e9 + slope * (level[-1] - 0.38), rel=2e-5)


def test_frequency_against_a_still_level_has_no_slope_and_refuses_garbled_edges():
    time = np.linspace(0, 10e-9, 101)
    edges = np.arange(1e-9, 9e-9, 1 / 3e9)
    slope, frequency = wakemeasure.frequency_against(edges, time, np.full_like(time, 0.38), 0.0)
    assert slope == 0.0 and frequency == pytest.approx(3e9, rel=1e-9)
    for bad in (edges[::-1], np.array([1e-9, 2e-9, 3e-9]), np.append(edges, 20e-9)):
        with pytest.raises(ValueError):
            wakemeasure.frequency_against(bad, time, np.full_like(time, 0.38), 0.0)


# the preset run

def preset_record(held=0.63, tap=0.3911, tau=5e-9, offset=-0.3e-3, after_fall=0.05e-3):
    step = 100e-12
    stop = bench.EDGE + bench.RELEASE + 2 * bench.AFTER
    time = np.arange(0, stop + step / 2, step)
    on = time >= bench.EDGE
    since = np.where(on, time - bench.EDGE, 0.0)
    fall = bench.EDGE + bench.RELEASE + 15e-12
    vctrl = np.where(on, tap + offset + (held - tap - offset) * np.exp(-since / tau), held)
    vctrl = vctrl + np.where(time > fall, after_fall, 0.0)
    columns = {"time": time, "reg_en": np.where(on, 0.7, 0.0), "vbn": np.where(on, 0.386 * (1 - np.exp(-since / 8e-9)), 0),
               "vreg": np.full_like(time, 0.5), "vctrl": vctrl, "vc1": vctrl - 1e-3 * np.exp(-since / 10e-9),
               "tap": np.where(on, tap * (1 - np.exp(-since / 3e-9)), 0.03),
               "dump": vctrl + np.where(on, 0.05 * np.exp(-since / 25e-9), 0.0),
               "preset": np.where((time > bench.EDGE) & (time < fall), 0.7, 0.0)}
    return columns, stop


def test_the_preset_run_reads_the_release_state_and_the_times():
    columns, stop = preset_record()
    result = bench.measure_preset(columns, 0.7, stop)
    lsb = bench.dac.lsb()
    assert result["tap_final"] == pytest.approx(0.3911, abs=1e-5)
    # the state is read after the preset's switches open, with their kick
    assert result["vctrl_error_release_lsb"] == pytest.approx((-0.3e-3 + 0.05e-3) / lsb, abs=0.01)
    assert result["vc1_release"] == pytest.approx(0.3911 - 0.25e-3, abs=1e-5)
    assert result["dump_offset_release_mv"] == pytest.approx(50 * math.exp(-(bench.RELEASE + bench.AFTER) / 25e-9), abs=0.02)
    assert result["bias_ns"] == pytest.approx(8 * math.log(100), rel=0.02)
    assert result["vbn_final"] == pytest.approx(0.386, rel=1e-4)
    # from 0.63 V the preset takes 5 ns times ln(239 mV over its band less the offset)
    band = lsb / 2
    assert result["preset_vctrl_ns"] == pytest.approx(5 * math.log((0.63 - 0.3911 + 0.3e-3) / (band + 0.3e-3)), rel=0.02)
    slow = bench.measure_preset(preset_record(tau=10e-9)[0], 0.7, stop)
    assert slow["preset_vctrl_ns"] == pytest.approx(2 * result["preset_vctrl_ns"], rel=0.03)
    high = bench.measure_preset(preset_record(offset=+0.3e-3)[0], 0.7, stop)
    assert high["vctrl_error_release_lsb"] > 0 > result["vctrl_error_release_lsb"]


def test_a_preset_that_misses_or_a_record_without_the_release_fails():
    columns, stop = preset_record(tau=80e-9)
    result = bench.measure_preset(columns, 0.7, stop)
    assert result["preset_vctrl_missed"] == 1 and result["preset_vctrl_ns"] is None
    still = dict(columns, preset=np.where(columns["time"] > bench.EDGE, 0.7, 0.0))
    with pytest.raises(ngspice.SimulationError):
        bench.measure_preset(still, 0.7, stop)
    cut = columns["time"] < stop - 1.5e-9
    with pytest.raises(ngspice.SimulationError):
        bench.measure_preset({name: value[cut] for name, value in columns.items()}, 0.7, stop)



STOP = "doAnalyses: TRAN:  Timestep too small; time = 2.13063e-08, timestep = 2.5e-22: trouble with node \"ibias\"\n"


def recorded_runs(monkeypatch, tmp_path, logs, record, signals, points):
    """ngspice.run replaced by one that keeps each deck, writes each of logs in turn and fails on it, then writes the
    synthetic record of the signals; returns the kept decks."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) <= len(logs):
            (folder / f"{name}.log").write_text(logs[len(decks) - 1])
            raise ngspice.SimulationError("ngspice exited with 1")
        columns, _ = record()
        table = np.column_stack([value for signal in signals for value in (columns["time"], columns[signal])])
        np.savetxt(folder / f"{name}.txt", table)
        return f"Transient timepoints = {points}\ncoctile_run_complete\n"

    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(ngspice, "run", run)
    return decks


def preset_runs(monkeypatch, tmp_path, logs):
    """recorded_runs on the synthetic preset record."""
    decks = recorded_runs(monkeypatch, tmp_path, logs, preset_record, bench.PRESET_SIGNALS, 1039)
    path = tmp_path / "standby.txt"
    path.write_text("".join(f".ic v({node}) = 0.1\n" for node in
                            ("xcp.dump", "xdac.tapb", "xreg.tail", "vctrl", "vc1", "tap", "vbn", "vreg", "ibias")))
    start = {"vctrl": 0.63, "vc1": 0.63, "standby": str(path)}
    return decks, start


def options(deck):
    return re.search(r"(?m)^\.options .*$", deck)[0]


def test_a_preset_that_runs_through_runs_once_undamped_at_its_step(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks, start = preset_runs(monkeypatch, tmp_path, [])
    result = bench.preset(corner("tt", -40), 29, 10, 1.0, start)
    assert len(decks) == 1 and "tstep=2.000e-10" in decks[0]
    assert options(decks[0]) == ".options method=trap chgtol=1e-18 itl1=1000 rshunt=1e10"
    assert result["damped"] == 0 and result["stopped_ns"] is None and result["step_ps"] == pytest.approx(200)
    assert result["points"] == 1039 and result["tap_final"] == pytest.approx(0.3911, abs=1e-5)


def test_a_preset_that_stops_goes_again_once_damped_at_its_own_step(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks, start = preset_runs(monkeypatch, tmp_path, [STOP])
    result = bench.preset(corner("tt", -40), 29, 10, 1.05, start)
    assert len(decks) == 2
    assert all("tstep=2.000e-10" in deck for deck in decks)
    assert "xmu" not in decks[0]
    assert options(decks[1]) == ".options method=trap xmu=0.45 trtol=3 chgtol=1e-18 itl1=1000 rshunt=1e10"
    assert bench.REPEAT_DAMPING == bench.lock_point.DAMPING
    assert decks[1] == bench.damped(decks[0])
    assert result["damped"] == 1 and result["stopped_ns"] == pytest.approx(21.3063)
    assert result["step_ps"] == pytest.approx(200) and result["vctrl_release"] == pytest.approx(0.3911 - 0.25e-3, abs=1e-5)


def test_a_preset_that_stops_again_damped_fails(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks, start = preset_runs(monkeypatch, tmp_path, [STOP, STOP])
    with pytest.raises(ngspice.SimulationError):
        bench.preset(corner("ss", -40), 20, 10, 0.95, start)
    assert len(decks) == 2 and "xmu=0.45" in decks[1]


@pytest.mark.parametrize("log", ["Error: unknown subckt cp\n", "", "doAnalyses: TRAN:  Timestep too small; time = garbled\n"])
def test_a_preset_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path, log):
    from coctile.corners import corner
    decks, start = preset_runs(monkeypatch, tmp_path, [log])
    with pytest.raises(ngspice.SimulationError):
        bench.preset(corner("tt", -40), 29, 10, 1.0, start)
    assert len(decks) == 1


def test_a_deck_without_its_trap_options_line_cannot_be_damped():
    with pytest.raises(ngspice.SimulationError):
        bench.damped("title\n.options method=gear chgtol=1e-18\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        bench.damped("title\n.options method=trap a=1\n.options method=trap b=2\n.end\n")

# the start-up run

def startup_record(begin=25e-9, stop=bench.EDGE + bench.STARTUP_WINDOWS[0], latched=False, slope=3e9):
    step = 2e-12
    time = np.arange(0, stop + step / 2, step)
    on = time >= bench.EDGE
    since = np.where(on, time - bench.EDGE, 0.0)
    vbn = np.where(on, 0.386 * (1 - np.exp(-since / 20e-9)), 0.0)
    vreg = np.where(time < begin, 0.057, 0.364 - 0.307 * np.exp(-np.maximum(time - begin, 0) / 2e-9))
    frequency = 2.95e9 + slope * (vbn - 0.386)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    envelope = np.where(time < begin, 0.0, 1 - np.exp(-np.maximum(time - begin, 0) / 0.5e-9))
    difference = 0.0 * vreg + (vreg if latched else envelope * vreg * np.sin(phase))
    columns = {"time": time, "reg_en": np.where(on, 0.7, 0.0), "vbn": vbn, "vreg": vreg,
               "vctrl": np.full_like(time, 0.3644), "outp": vreg / 2 + difference / 2, "outn": vreg / 2 - difference / 2,
               "dump": np.full_like(time, 0.3644)}
    return columns, stop


def test_the_start_up_run_reads_the_rail_the_ring_and_its_slope_on_vbn():
    columns, stop = startup_record()
    result = bench.measure_startup(columns, 0.7, stop)
    assert result["rail_ns"] == pytest.approx(24.5 + 2 * math.log(307 / 2), abs=0.3)
    assert result["ring_first_ns"] == pytest.approx(24.5, abs=1.0)
    assert result["f_vbn_slope_ghz_per_v"] == pytest.approx(3.0, rel=0.05)
    assert result["f_end_ghz"] == pytest.approx(2.95 + 3.0 * (columns["vbn"][-1] - 0.386), abs=2e-4)
    later = bench.measure_startup(startup_record(begin=35e-9)[0], 0.7, stop)
    assert later["rail_ns"] - result["rail_ns"] == pytest.approx(10, abs=0.3)
    falling = bench.measure_startup(startup_record(slope=-3e9)[0], 0.7, stop)
    assert falling["f_vbn_slope_ghz_per_v"] == pytest.approx(-3.0, rel=0.05)


def test_a_start_up_that_has_not_settled_or_latched_is_not_a_result():
    columns, stop = startup_record(begin=44e-9)
    with pytest.raises(bench.NotSettled):
        bench.measure_startup(columns, 0.7, stop)
    with pytest.raises(bench.Latched):
        bench.measure_startup(startup_record(latched=True)[0], 0.7, stop)
    cut = columns["time"] < stop - 2e-9
    with pytest.raises(ngspice.SimulationError):
        bench.measure_startup({name: value[cut] for name, value in columns.items()}, 0.7, stop)


def test_the_ring_share_follows_vbn_from_the_run_to_the_release():
    started = {"f_end_ghz": 2.95, "f_vbn_slope_ghz_per_v": 3.0, "vbn_end": 0.37}
    assert bench.ring_share(started, {"vbn_release": 0.38, "vbn_final": 0.38}) == pytest.approx(1.0)
    low = bench.ring_share(started, {"vbn_release": 0.37, "vbn_final": 0.38})
    assert low == pytest.approx(2.95 / 2.98)
    assert bench.ring_share(dict(started, f_vbn_slope_ghz_per_v=-3.0), {"vbn_release": 0.37, "vbn_final": 0.38}) > 1
    with pytest.raises(ValueError):
        bench.ring_share(dict(started, f_end_ghz=0.0), {"vbn_release": 0.37, "vbn_final": 0.38})


# the starting guess from the held-node run

def test_the_standby_guess_takes_the_named_nodes_and_blocks(tmp_path):
    path = tmp_path / "standby.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 0.665\n.ic v(vctrl) = 0.62806\n"
                    ".ic v(xcp.dump) = 0.629627\n.ic v(xcmp.outp) = 0.1\n.ic v(vctrl_source) = 0.3\n")
    lines = bench.standby_guess(path, ("xcp.", "vctrl"))
    assert lines == [".nodeset v(vctrl)=0.62806", ".nodeset v(xcp.dump)=0.629627"]
    deck = ngspice.with_nodesets("title\nR1 a 0 1\n.control\nop\n.endc\n.end\n", lines)
    assert deck.index(".nodeset v(vctrl)") < deck.index(".control")


def test_the_standby_guess_moves_the_nodes_at_the_written_supply_to_this_runs_supply(tmp_path):
    path = tmp_path / "standby.txt"
    path.write_text(".ic v(xcp.enb) = 0.665\n.ic v(xcp.vbpr) = 0.6645\n.ic v(xcp.near) = 0.663\n"
                    ".ic v(xcp.dump) = 0.364\n.ic v(vbn) = 0.0142\n")
    up = bench.standby_guess(path, ("xcp.", "vbn"), (0.665, 0.69825))
    assert up == [".nodeset v(xcp.enb)=0.69825", ".nodeset v(xcp.vbpr)=0.69775", ".nodeset v(xcp.near)=0.663",
                  ".nodeset v(xcp.dump)=0.364", ".nodeset v(vbn)=0.0142"]
    down = bench.standby_guess(path, ("xcp.",), (0.665, 0.63175))
    assert down[:3] == [".nodeset v(xcp.enb)=0.63175", ".nodeset v(xcp.vbpr)=0.63125", ".nodeset v(xcp.near)=0.663"]
    # a state written at another supply than the one given keeps its levels
    assert bench.standby_guess(path, ("xcp.",), (0.735, 0.77175))[0] == ".nodeset v(xcp.enb)=0.665"
    assert bench.standby_guess(path, ("xcp.",), (0.665, 0.665)) == bench.standby_guess(path, ("xcp.",))


def test_a_held_node_run_at_another_supply_takes_the_nominal_state_at_its_own_supply(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        raise Stop

    class Stop(Exception):
        pass

    path = tmp_path / "standby.txt"
    path.write_text("".join(f".ic v({node}) = {volts}\n" for node, volts in
                            (("xcp.enb", 0.665), ("xdac.out", 0.142), ("xreg.drive", 0.665), ("xring.a", 0.03),
                             ("xcmp.high", 0.665), ("vbn", 0.0142), ("vreg", 0.057), ("tap", 0.046), ("outp", 0.027),
                             ("outn", 0.027))))
    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(ngspice, "run", run)
    point = corner("ss", -40)
    with pytest.raises(Stop):
        bench.held_nodes(point, 0.364, 1.05, (0, 20, 10), {"supply": 1.0, "standby": str(path)})
    assert f".nodeset v(xcp.enb)={point.vdd * 1.05:.9g}" in decks[0]
    assert ".nodeset v(xdac.out)=0.142" in decks[0] and ".nodeset v(vbn)=0.0142" in decks[0]
    with pytest.raises(Stop):
        bench.held_nodes(point, 0.364, 0.95, (0, 20, 10), {"supply": 1.0, "standby": str(path)})
    assert f".nodeset v(xcmp.high)={point.vdd * 0.95:.9g}" in decks[1]


def test_a_missing_garbled_or_short_standby_state_fails(tmp_path):
    path = tmp_path / "standby.txt"
    with pytest.raises(ngspice.SimulationError):
        bench.standby_guess(path, ("vctrl",))
    for text in (".ic v(vctrl) = nan\n", ".ic v(vctrl) = 0.3x\n", ".ic vctrl 0.3\n", ".ic v(vbn) = 0.3\n"):
        path.write_text(text)
        with pytest.raises(ngspice.SimulationError):
            bench.standby_guess(path, ("vctrl",))
    with pytest.raises(ngspice.SimulationError):
        ngspice.with_nodesets("title\nR1 a 0 1\n.end\n", [".nodeset v(a)=0"])


# the start-up run's settings

def standby_file(tmp_path):
    path = tmp_path / "standby.txt"
    path.write_text("".join(f".ic v({node}) = 0.1\n" for node in
                            ("xcp.dump", "xreg.tail", "xring.a", "vbn", "vreg", "ibias", "outp", "outn")))
    return {"standby": str(path)}


def fake_runs(monkeypatch, tmp_path, stop=False):
    """ngspice.run replaced by one that keeps each deck and writes the synthetic start-up record, or stops on every
    run."""
    logs = ["doAnalyses: TRAN:  Timestep too small; time = 2.8e-08\n"] * (100 if stop else 0)
    return recorded_runs(monkeypatch, tmp_path, logs, startup_record, bench.STARTUP_SIGNALS, 12139)


def test_the_start_up_runs_on_the_default_charge_tolerance_at_its_step(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks = fake_runs(monkeypatch, tmp_path)
    standby = standby_file(tmp_path)
    result = bench.startup(corner("ss", 125), 0, 10, 0.3644, standby)
    assert len(decks) == 1
    assert "chgtol" not in decks[0] and "xmu" not in decks[0]
    assert "tstep=4.000e-12" in decks[0] and "Cdivider_clock clkdiv 0 0.86f" in decks[0]
    assert result["step_ps"] == pytest.approx(4.0) and result["points"] == 12139
    assert result["rail_ns"] == pytest.approx(24.5 + 2 * math.log(307 / 2), abs=0.3)
    halved = bench.startup(corner("ff", -40), 2, 9, 0.3644, standby, bench.STARTUP_STEP / 2)
    assert "tstep=2.000e-12" in decks[-1] and halved["step_ps"] == pytest.approx(2.0)
    assert (tmp_path / "runs" / "ff" / "-40C" / "startup_band2_2ps_1000").is_dir()


def test_a_start_up_that_stops_fails_and_is_not_run_again(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks = fake_runs(monkeypatch, tmp_path, stop=True)
    with pytest.raises(ngspice.SimulationError):
        bench.startup(corner("tt", -40), 1, 10, 0.3644, standby_file(tmp_path))
    assert len(decks) == 1


def started_at(rail, first, ring, frequency=2.95, slope=3.0):
    return {"latched": False, "rail_ns": rail, "ring_first_ns": first, "ring_ns": ring, "f_final_ghz": frequency,
            "f_end_ghz": frequency, "f_vbn_slope_ghz_per_v": slope, "vbn_end": 0.37}


def test_the_halving_move_is_the_halved_run_less_the_run_and_takes_the_largest_time():
    presets = {1.0: {"vbn_release": 0.371, "vbn_final": 0.38}}
    moves = bench.halving(started_at(41.1, 22.6, 36.5), started_at(41.4, 21.9, 36.6), presets)
    assert moves["rail_ns"] == pytest.approx(0.3)
    assert moves["ring_first_ns"] == pytest.approx(-0.7)
    assert moves["moved_ns"] == pytest.approx(0.7)
    backwards = bench.halving(started_at(41.4, 21.9, 36.6), started_at(41.1, 22.6, 36.5), presets)
    assert backwards["ring_first_ns"] == pytest.approx(0.7) and backwards["moved_ns"] == pytest.approx(0.7)
    late = bench.halving(started_at(41.1, 22.6, 36.5), started_at(41.1, 22.6, 38.5), presets)
    assert late["moved_ns"] == pytest.approx(2.0)
    sloped = bench.halving(started_at(41.1, 22.6, 36.5), started_at(41.1, 22.6, 36.5, slope=6.0), presets)
    assert sloped["share_1000"] == pytest.approx(2.956 / 3.01 - 2.953 / 2.98, abs=1e-9)
    assert sloped["share_1000"] < 0


def test_a_halving_with_a_missing_time_or_one_latched_run_fails():
    presets = {1.0: {"vbn_release": 0.371, "vbn_final": 0.38}}
    missing = dict(started_at(41.1, 22.6, 36.5), ring_ns=None)
    with pytest.raises(ValueError):
        bench.halving(started_at(41.1, 22.6, 36.5), missing, presets)
    with pytest.raises(ValueError):
        bench.halving(started_at(41.1, 22.6, 36.5), {"latched": True}, presets)
    assert bench.halving({"latched": True}, {"latched": True}, presets)["moved_ns"] == 0.0


# the preset from a held code, and the short runs' contract

def test_the_preset_loads_the_target_code_in_place_of_the_held_one(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks, start = preset_runs(monkeypatch, tmp_path, [])
    result = bench.preset(corner("tt", -40), 29, 10, 1.0, start, held_code=6)
    codes = re.search(r"(?m)^\.param h0=.*$", decks[0])[0], re.search(r"(?m)^\.param d0=.*$", decks[0])[0]
    assert codes == (".param h0=0 h1=1 h2=1 h3=0 h4=0 h5=0", ".param d0=1 d1=0 d2=1 d3=1 d4=1 d5=0")
    assert result["held_code"] == 6 and result["code"] == 29
    assert (tmp_path / "runs" / "tt" / "-40C" / "preset_code6_to29_1000").is_dir()
    same = bench.preset(corner("tt", -40), 29, 10, 1.0, start)
    assert re.search(r"(?m)^\.param h0=.*$", decks[1])[0] == ".param h0=1 h1=0 h2=1 h3=1 h4=1 h5=0"
    assert same["held_code"] == 29 and (tmp_path / "runs" / "tt" / "-40C" / "preset_code29_1000").is_dir()


def test_the_preset_deck_stops_two_nanoseconds_past_the_release(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks, start = preset_runs(monkeypatch, tmp_path, [])
    bench.preset(corner("ss", 125), 32, 10, 1.0, start)
    found = re.search(r"(?m)^\.param edge=\S+ release=(\S+) after=(\S+)$", decks[0])
    assert float(found[1]) == pytest.approx(68e-9) and float(found[2]) == pytest.approx(2e-9)


def test_a_bias_still_rising_at_the_end_of_the_preset_record_fails():
    columns, stop = preset_record()
    since = np.maximum(columns["time"] - bench.EDGE, 0.0)
    columns["vbn"] = np.where(columns["time"] >= bench.EDGE, 0.386 * (1 - np.exp(-since / 30e-9)), 0.0)
    with pytest.raises(ValueError):
        bench.measure_preset(columns, 0.7, stop)


def test_the_release_comes_seventeen_cycles_after_the_regulators_enable():
    assert bench.RELEASE == pytest.approx(68e-9)
    assert bench.LEAD + bench.WAKE_CYCLES * bench.REFERENCE_PERIOD == pytest.approx(bench.RELEASE)


def held_log(level, start_offset=0.0, dump_offset=-5e-3):
    values = {"vctrl_start": level + start_offset, "vc1_start": level + start_offset, "vctrl_end": level - 1e-4,
              "vc1_end": level - 2e-4, "vreg_standby": 0.1, "vbn_standby": 0.23, "dump_standby": level - 1e-4 + dump_offset}
    values.update({f"{block}_{moment}": -1e-11 for block in bench.CURRENTS for moment in ("start", "end")})
    return "".join(f"{name} = {value:.9g}\n" for name, value in values.items()) + "coctile_run_complete\n"


def test_held_nodes_float_behind_the_parked_buffer_or_hold_on_it(monkeypatch, tmp_path):
    from coctile.corners import corner
    decks = []
    offset = {"value": 0.0}

    def run(deck, folder, name):
        decks.append((deck, folder))
        return held_log(0.3911, offset["value"])

    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(ngspice, "run", run)
    point = corner("ss", 125)
    floating = bench.held_nodes(point, 0.3911, 1.0, (0, 32, 10))
    assert ".param preset=0" in decks[0][0] and decks[0][1].name == "held_1000"
    assert floating["vctrl_move_mv"] == pytest.approx(-0.1) and floating["vc1_move_mv"] == pytest.approx(-0.2)
    assert floating["dump_offset_standby_mv"] == pytest.approx(-5.0) and floating["vbn_standby"] == pytest.approx(0.23)
    assert floating["total_start_na"] == pytest.approx(0.05)
    held = bench.held_nodes(point, 0.3911, 1.0, (0, 32, 10), buffer=True)
    assert ".param preset=1" in decks[1][0] and decks[1][1].name == "held_buffer_1000"
    assert held["vctrl"] == pytest.approx(0.3910)
    # the buffer's static error is allowed at the start of a held run, never a floating one
    offset["value"] = 0.5e-3
    assert bench.held_nodes(point, 0.3911, 1.0, (0, 32, 10), buffer=True)["vctrl_move_mv"] == pytest.approx(-0.1)
    with pytest.raises(ngspice.SimulationError):
        bench.held_nodes(point, 0.3911, 1.0, (0, 32, 10))
    offset["value"] = 3e-3
    with pytest.raises(ngspice.SimulationError):
        bench.held_nodes(point, 0.3911, 1.0, (0, 32, 10), buffer=True)


def test_held_nodes_that_print_a_figure_short_fail(monkeypatch, tmp_path):
    from coctile.corners import corner
    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: held_log(0.3911).replace("dump_standby", "dump"))
    with pytest.raises(ngspice.SimulationError):
        bench.held_nodes(corner("ss", 125), 0.3911, 1.0, (0, 32, 10))


def test_a_far_preset_starts_at_the_far_codes_tap_moved_as_the_entrys_held_nodes():
    held = {"vctrl_move_mv": -0.12, "vc1_move_mv": +0.04, "standby": "standby.txt"}
    start = bench.far_start(held, 6)
    assert start["vctrl"] == pytest.approx(bench.dac.tap(6) - 0.12e-3)
    assert start["vc1"] == pytest.approx(bench.dac.tap(6) + 0.04e-3)
    assert start["standby"] == "standby.txt"
    assert bench.far_start(held, 58)["vctrl"] - start["vctrl"] == pytest.approx(52 * bench.dac.lsb())


def short_runs(monkeypatch):
    """held_nodes, preset and startup replaced by recorders of their calls."""
    calls = []

    def held_nodes(point, level, supply, codes, guess=None):
        calls.append(("held", supply, guess is not None))
        return {"supply": supply, "vctrl": level, "vc1": level, "vctrl_move_mv": -0.1, "vc1_move_mv": -0.1,
                "standby": f"held_{supply:.4f}"}

    def preset(point, code, pump, supply, start, held_code=None):
        calls.append(("preset", supply, held_code, round(start["vctrl"], 6)))
        return {"supply": supply, "held_code": code if held_code is None else held_code, "vctrl_release": 0.39 + supply / 100}

    def startup(point, band, pump, level, standby):
        calls.append(("startup", level, standby["standby"]))
        return {"latched": False, "level": level}

    monkeypatch.setattr(bench, "held_nodes", held_nodes)
    monkeypatch.setattr(bench, "preset", preset)
    monkeypatch.setattr(bench, "startup", startup)
    return calls


def test_the_short_runs_take_supplies_in_volts_and_give_the_far_presets(monkeypatch):
    from coctile.corners import corner
    calls = short_runs(monkeypatch)
    point = corner("ss", 125)
    found = bench.short_wake(point, 0, 32, 10, (0.665, 0.735))
    assert set(found) == {"held", "presets", "far", "startup"}
    assert list(found["held"]) == [0.665, 0.735] and list(found["presets"]) == [0.665, 0.735]
    assert list(found["far"]) == [6, 58]
    assert found["held"][0.735]["supply"] == pytest.approx(0.735 / 0.665)
    assert found["presets"][0.665]["supply"] == 1.0 and found["far"][58]["held_code"] == 58
    assert calls[0] == ("held", 1.0, False)
    # the other supplies' held-node runs are seeded by the point's own
    assert ("held", pytest.approx(0.735 / 0.665), True) in calls
    far = [call for call in calls if call[0] == "preset" and call[2] is not None]
    assert far == [("preset", 1.0, 6, round(bench.dac.tap(6) - 1e-4, 6)),
                   ("preset", 1.0, 58, round(bench.dac.tap(58) - 1e-4, 6))]
    assert found["startup"]["level"] == pytest.approx(0.40) and ("startup", 0.40, "held_1.0000") in calls


def test_the_short_runs_go_beside_and_refuse_supplies_without_the_points_own_first(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    from coctile.corners import corner
    calls = short_runs(monkeypatch)
    point = corner("tt", 125)
    with ThreadPoolExecutor(1) as pool:
        found = bench.short_wake(point, 0, 19, 9, (0.70, 0.665, 0.735), beside=pool.submit)
    assert list(found["presets"]) == [0.70, 0.665, 0.735] and list(found["far"]) == [6, 58]
    assert len([call for call in calls if call[0] == "preset"]) == 5
    for supplies in ((0.665, 0.70), (0.735,), (), (0.70, 0.665, 0.665)):
        with pytest.raises(ValueError):
            bench.short_wake(point, 0, 19, 9, supplies)


def test_the_command_line_runs_the_points_supply_and_the_ends_of_the_range():
    from coctile.corners import corner
    assert bench.point_supplies(corner("tt", 25)) == [0.70, 0.665, 0.735]
    assert bench.point_supplies(corner("ss", -40)) == [0.665, 0.735]
    assert bench.point_supplies(corner("ff", 125)) == [0.735, 0.665]
    assert bench.tagged(0.735, corner("ss", 125)) == "_0735" and bench.tagged(0.665, corner("ss", 125)) == ""
