import json
import threading
from dataclasses import replace

import pytest

from benches import cp, div, wake
from benches import model as bench
from coctile import ngspice
from test_model_bench import preset_run, startup_run

# a child that prints when it starts and ends, with a sleep of its argument between
CHILD = ["bash", "-c", "echo $EPOCHREALTIME; sleep $0; echo $EPOCHREALTIME"]


class Record:
    """The fake runs of one bench call: (name, start, end) of each child, from the child's own clock."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = []
        self.failing = None

    def child(self, name, seconds=0.01):
        if name == self.failing:
            raise ngspice.SimulationError(f"the {name} run failed")
        code, output, _ = ngspice.execute(CHILD + [str(seconds)], name)
        start, end = (float(value) for value in output.split())
        with self.lock:
            self.runs.append((name, start, end))

    def named(self, prefix):
        """The runs named prefix or prefix and more words."""
        found = [run for run in self.runs if run[0] == prefix or run[0].startswith(prefix + " ")]
        assert found, f"no run named {prefix}"
        return found

    def first_start(self, prefix):
        return min(start for _, start, _ in self.named(prefix))

    def last_end(self, prefix):
        return max(end for _, _, end in self.named(prefix))

    def most_at_once(self, extra=()):
        moments = sorted([(start, 1) for _, start, _ in self.runs + list(extra)]
                         + [(end, -1) for _, _, end in self.runs + list(extra)])
        running, most = 0, 0
        for _, step in moments:
            running += step
            most = max(most, running)
        return most


def band_curve(band):
    return [14e9, (12 - band) * 250e6 - 14e9 * 0.39]


def held_run(supply):
    return dict(vctrl=0.39, vc1=0.39, vctrl_move_mv=-0.1, vc1_move_mv=-0.1, standby="standby.txt", supply=supply)


@pytest.fixture
def record(monkeypatch, tmp_path):
    """The model bench with every block and wake run replaced by a child that sleeps, and the model's own
    dynamics, hops and reports left out."""
    found = Record()
    monkeypatch.setattr(bench, "RUNS", tmp_path)
    monkeypatch.setattr(bench.Blocks, "taps", lambda self: (0.32, 0.14 / 63))

    def pump(point, codes, level, any_sign=False, warm=None):
        found.child(f"pump {point.temp:g} {level:g}")
        return {codes[0]: (codes[0] * 1.97e-6, codes[0] * 1.96e-6)}

    def curve(self, band, levels):
        return self.timed("ring", lambda: found.child(f"ring {self.point.temp:g} {band} {len(levels)}")
                          or band_curve(band))

    def regulator(self, load, level):
        return self.timed("regulator", lambda: found.child(f"regulator {self.point.temp:g}") or [150e6])

    def release_delay(point, ratio):
        found.child("divider")
        return 100e-12

    def reset_pulse(self):
        return self.timed("pfd", lambda: found.child("pfd") or 50e-12)

    def reading(self):
        temp = self.point.temp
        return self.timed("reading", lambda: found.child(f"reading {temp:g}") or 11.375 + 0.25 * (temp + 40))

    def held_nodes(point, level, supply=1.0, codes=None, guess=None):
        found.child(f"held {supply:g}")
        return held_run(supply)

    def preset(point, code, pump, supply, start, held_code=None):
        found.child(f"preset {supply:g}" if held_code is None else f"far {held_code}")
        return preset_run()

    def ring_frequency(point, band, level, volts):
        found.child(f"wake ring {volts:g}")
        return 2.95e9

    def startup(point, band, pump, level, standby):
        found.child("startup", 0.1)
        return startup_run()

    monkeypatch.setattr(cp, "pump_currents", pump)
    monkeypatch.setattr(bench.Blocks, "curve", curve)
    monkeypatch.setattr(bench.Blocks, "regulator", regulator)
    monkeypatch.setattr(div, "release_delay", release_delay)
    monkeypatch.setattr(bench.Blocks, "reset_pulse", reset_pulse)
    monkeypatch.setattr(bench.Blocks, "reading", reading)
    monkeypatch.setattr(wake, "held_nodes", held_nodes)
    monkeypatch.setattr(wake, "preset", preset)
    monkeypatch.setattr(wake, "startup", startup)
    monkeypatch.setattr(bench, "ring_frequency", ring_frequency)
    monkeypatch.setattr(bench, "dynamics", lambda here, other=None, target=None: [])
    monkeypatch.setattr(bench, "hops", lambda here, other=None, rule=None: ({}, {}))
    monkeypatch.setattr(bench, "wakes", lambda here, other, found, rule=None: {})
    monkeypatch.setattr(bench, "hop_chain", lambda here, other, found=None, rule=None: bench.Chain())
    monkeypatch.setattr(bench, "report_chain", lambda chain, here, other: None)
    monkeypatch.setattr(bench, "cold_wake", lambda here, other, found, rule=None: ({}, 20, 0.0))
    monkeypatch.setattr(bench, "report", lambda *arguments: print("bw_min_mhz = 7.000"))
    monkeypatch.setattr(bench, "report_wake", lambda runs, found, results: print("wake_relock_ns = 400.0"))
    return found


def cpu_lines(printed):
    return [float(line.rsplit(": ", 1)[1].removesuffix(" s")) for line in printed.splitlines()
            if line.startswith("# cpu ")]


def test_a_temperature_end_runs_two_at_once_and_each_after_what_it_needs(record, capsys):
    assert bench.main(["--corner", "tt", "--temp", "-40"]) == 0
    printed = capsys.readouterr().out
    assert record.most_at_once() == 2
    # the other end's calibration borrows this end's release delay and reset pulse
    timing = max(record.last_end("divider"), record.last_end("pfd"))
    other_fills = [start for name, start, _ in record.named("ring 125") if name.split()[2] != "2"]
    assert other_fills and min(other_fills) > timing
    assert record.first_start("pump 125") < record.last_end("ring -40")
    # the wake takes this end's N = 12 entry, seeds the other supplies with the nominal held nodes, and starts up
    # from where the nominal preset leaves VCTRL
    assert record.first_start("held 1") > record.last_end("ring -40")
    assert min(record.first_start("held 0.95"), record.first_start("held 1.05")) > record.last_end("held 1")
    assert record.first_start("startup") > record.last_end("preset 1")
    assert record.first_start("preset 0.95") > record.last_end("held 0.95")
    # the other supplies, which only the report waits on, go after the other end, which the model waits on
    other_end = max(record.last_end(name) for name in ("pump 125", "ring 125", "regulator 125"))
    assert min(record.first_start("held 0.95"), record.first_start("held 1.05")) > other_end
    assert record.first_start("preset 1.05") > record.last_end("held 1.05")
    assert min(record.first_start("far 6"), record.first_start("far 58")) > record.last_end("held 1")
    # the ring at each supply of the wake, at the level where the point's own preset leaves the tap
    assert {name for name, _, _ in record.runs if name.startswith("wake ring")} == \
        {"wake ring 0.7", "wake ring 0.665", "wake ring 0.735"}
    assert record.first_start("wake ring") > record.last_end("preset 1")
    assert "wake_relock_ns = 400.0" in printed
    # each end's temperature reading is one of its block runs and goes into its parameters
    assert record.first_start("reading -40") >= record.last_end("regulator -40")
    assert record.first_start("reading 125") >= record.last_end("regulator 125")
    for name, reading in (("parameters", 11.375), ("parameters_other", 52.625)):
        saved = json.loads((bench.RUNS / "tt_-40C" / f"{name}.json").read_text())
        assert saved["temperature_reading"] == pytest.approx(reading)
    assert "# cpu -40 C reading" in printed and "# cpu 125 C reading" in printed
    # each run's CPU in one line of its block
    total = ngspice.values(printed)["cpu_simulation_s"]
    assert total > 0 and sum(cpu_lines(printed)) == pytest.approx(total, abs=0.05 * len(cpu_lines(printed)))


def test_one_run_at_a_time_makes_the_same_runs(record, monkeypatch, capsys):
    assert bench.main(["--corner", "tt", "--temp", "-40"]) == 0
    side_by_side, record.runs = sorted(name for name, _, _ in record.runs), []
    figures = [line for line in capsys.readouterr().out.splitlines() if "cpu" not in line]
    monkeypatch.setattr(bench, "RUNS_AT_ONCE", 1)
    assert bench.main(["--corner", "tt", "--temp", "-40"]) == 0
    assert record.most_at_once() == 1
    assert sorted(name for name, _, _ in record.runs) == side_by_side and len(side_by_side) > 30
    assert [line for line in capsys.readouterr().out.splitlines() if "cpu" not in line] == figures


def test_the_jitter_point_keeps_a_slot_for_the_noise_process(record, monkeypatch, capsys):
    from benches import noise as noise_bench
    from coctile import noise

    def noise_runs(point):
        code, output, _ = ngspice.execute(CHILD + ["0.3"], "noise")
        return {"cpu_s": 0.0, "interval": tuple(float(value) for value in output.split())}

    monkeypatch.setattr(noise_bench, "measure", noise_runs)
    monkeypatch.setattr(noise, "sources", lambda results: results)
    monkeypatch.setattr(bench, "jitter", lambda here, sources: {"total": 3.0, "interval": sources["interval"]})
    found = {}
    monkeypatch.setattr(bench, "report", lambda here, other, cases, relocks, far, moved, noise, errors:
                        found.update(noise) or print("jitter_rms_ps = 3.000"))
    assert bench.main(["--corner", "ss", "--temp", "125"]) == 0
    assert "jitter_rms_ps = 3.000" in capsys.readouterr().out
    start, end = found["interval"]
    assert record.most_at_once([("noise", start, end)]) == 2
    # this end's runs keep the other slot, so the other end's wait for one
    assert record.first_start("pump -40") > min(end, record.last_end("regulator 125"))


@pytest.mark.parametrize("failing", ["pump 125 0.39", "regulator 125", "divider", "pfd", "ring -40 4 3"])
def test_a_failed_run_fails_the_bench(record, failing):
    record.failing = failing
    with pytest.raises(ngspice.SimulationError, match=f"the {failing} run failed"):
        bench.main(["--corner", "tt", "--temp", "-40"])
    # no run of the bench is left going
    assert ngspice.SLOTS.free is None and threading.active_count() == 1


@pytest.mark.parametrize("failing", ["held 0.95", "startup"])
def test_a_failed_wake_run_leaves_the_wake_row_without_its_figure(record, capsys, failing):
    # the wake row fails on its missing figure while the point's other figures stand
    record.failing = failing
    assert bench.main(["--corner", "tt", "--temp", "125"]) == 0
    printed = capsys.readouterr().out
    assert f"the {failing} run failed" in printed and "wake_relock_ns" not in printed
    assert "bw_min_mhz = 7.000" in printed and "cpu_simulation_s" in printed


def test_the_runs_that_go_side_by_side_write_in_folders_of_their_own():
    from benches import ring
    from coctile.corners import corner
    here, other = corner("ss", 125.0), corner("ss", -40.0)
    folders = [ring.folder_of(point, "band2_391mv") for point in (here, other)]
    folders += [cp.current_folder(point, 12, 0.39) for point in (here, other)]
    supplies = [volts / here.vdd for volts in bench.wake_supplies(here)]
    folders += [wake.folder_of(here, name, supply) for name in ("held", "preset_code32") for supply in supplies]
    folders += [wake.folder_of(here, f"preset_code{held}_to32", 1.0) for held in wake.FAR_CODES]
    folders.append(wake.folder_of(here, "startup_band0", 1.0))
    folders += [ring.folder_of(replace(here, vdd=volts), "start", f"wake_{round(volts * 1000)}mV")
                for volts in bench.wake_supplies(here)]
    assert len(set(folders)) == len(folders) == 13


def test_the_other_end_without_pump_gain_prints_failing_figures(record, monkeypatch, capsys):
    def pump(point, codes, level, any_sign=False, warm=None):
        record.child(f"pump {point.temp:g} {level:g}")
        return {codes[0]: (codes[0] * 1.97e-6, -1e-9 if point.temp == 125 else codes[0] * 1.96e-6)}

    monkeypatch.setattr(cp, "pump_currents", pump)
    assert bench.main(["--corner", "tt", "--temp", "-40"]) == 0
    printed = capsys.readouterr().out
    figures = ngspice.values(printed)
    assert figures["bw_min_mhz"] == 0 and "wake_relock_ns" not in figures
    # a wake that had started ran to its end before the figures, and one that had not never starts
    names = [name for name, _, _ in record.runs]
    assert ("held 1" in names) == ("startup" in names) == ("# cpu -40 C wake start-up" in printed)
    assert threading.active_count() == 1
