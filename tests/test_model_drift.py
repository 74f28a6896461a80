import sys
import types
from dataclasses import replace

import numpy as np
import pytest

from benches import model as bench
from coctile import driftrule
from coctile import loopmodel as model
from coctile import ngspice
from coctile.corners import corner
from test_model_bench import parameters

LSB = 0.14 / 63


def rule(slope=1.0, curve=0.0):
    """The same rule at every ratio: slope codes of the entry per code of the reading, and curve per code squared."""
    constants = driftrule.Constants(round(slope * (1 << driftrule.CONSTANT_FRACTION)), 0, 0, 0,
                                    round(curve * (1 << driftrule.CURVE_CONSTANT_FRACTION)), 0, 0)
    return {ratio: constants for ratio in driftrule.RATIOS}


def ends(move=3, here_reading=17.5, other_reading=20.5, offset=0.0):
    """A tile at 25 C whose levels sit offset codes above mid-code 31.5, and its other end at -40 C, whose every
    band sits move codes higher, so that a rule of one code per code of the reading moves the other end's table
    onto this end's exactly when the readings differ by move codes."""
    here = parameters(release_delay=0.0, temperature_reading=here_reading)
    here = replace(here, bands=[[slope, value - slope * offset * LSB] for slope, value in here.bands])
    bands = [[slope, value - slope * move * LSB] for slope, value in here.bands]
    other = replace(here, temp=-40.0, bands=bands, temperature_reading=other_reading)
    return here, other


class Draws:
    """A random source that gives its dither from a list."""

    def __init__(self, values):
        self.values = list(values)

    def uniform(self, low, high):
        value = self.values.pop(0)
        assert low <= value <= high
        return value


# the reading

def test_the_sar_takes_the_highest_code_below_the_reading():
    assert bench.sensed(11.375) == 11 and bench.sensed(52.625) == 52
    # a reading on a tap is not above it
    assert bench.sensed(12.0) == 11
    assert bench.sensed(0.2) == 0 and bench.sensed(63.0) == 62 and bench.sensed(70.0) == 63


@pytest.mark.parametrize("reading", [float("nan"), None, "11.4", float("inf")])
def test_a_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        bench.sensed(reading)


def test_the_held_reading_moves_only_when_two_reads_agree():
    sensor = bench.Sensor()
    assert sensor.read(11.4) is None
    assert sensor.read(11.4) == 11
    assert [sensor.read(value) for value in (12.4, 11.4, 12.4, 12.4, 13.4)] == [11, 11, 11, 12, 12]


def test_the_dither_moves_a_read_across_a_code():
    sensor = bench.Sensor(Draws([0.2, -0.2, 0.2, 0.2, -0.2, -0.2]))
    assert [sensor.read(11.9) for _ in range(6)] == [None, None, None, 12, 12, 11]


def test_reads_that_never_agree_fail():
    sensor = bench.Sensor(Draws([0.2, -0.2] * bench.READS_TO_AGREE))
    with pytest.raises(ValueError):
        sensor.settle(11.9)
    assert bench.Sensor().settle(11.9) == 11


def test_the_parameters_keep_the_reading(tmp_path):
    here = parameters(temperature_reading=27.625)
    here.to_json(tmp_path / "p.json")
    assert model.Parameters.from_json(tmp_path / "p.json").temperature_reading == 27.625
    for garbled in ("27.6", float("nan"), -0.5, 63.5, True):
        with pytest.raises(ValueError):
            parameters(temperature_reading=garbled)


def test_between_moves_the_reading_in_both_orders():
    here, other = ends()
    for first, second in ((here, other), (other, here)):
        middle = bench.between(first, second, 0.25)
        assert middle.temperature_reading == pytest.approx(0.75 * first.temperature_reading
                                                           + 0.25 * second.temperature_reading)
    assert bench.between(here, replace(other, temperature_reading=None), 0.5).temperature_reading is None


def fake_sensor(monkeypatch, value):
    module = types.ModuleType("benches.tsense")
    module.reading = lambda point, vdd=None: value
    monkeypatch.setitem(sys.modules, "benches.tsense", module)
    import benches
    monkeypatch.setattr(benches, "tsense", module, raising=False)


def test_the_block_run_gives_the_reading(monkeypatch):
    fake_sensor(monkeypatch, 11.375)
    blocks = bench.Blocks(corner("ss", -40.0))
    assert blocks.reading() == 11.375 and "reading" in blocks.cpu


@pytest.mark.parametrize("value", [float("nan"), None, "11.4", -1.0, 64.0, True])
def test_a_garbled_block_reading_fails(monkeypatch, value):
    fake_sensor(monkeypatch, value)
    with pytest.raises(ngspice.SimulationError):
        bench.Blocks(corner("ss", -40.0)).reading()


def test_a_missing_sensor_bench_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "benches.tsense", None)
    import benches
    monkeypatch.delattr(benches, "tsense", raising=False)
    with pytest.raises(ImportError):
        bench.Blocks(corner("ss", -40.0)).reading()


# the rule

def test_the_rule_moves_every_entry_by_its_slope_and_the_reading():
    here, other = ends()
    table = {ratio: model.calibrate(other, ratio) for ratio in model.RATIOS}
    codes = bench.corrected(here, other, table, rule())
    assert codes == {ratio: entry.dac_code - 3 for ratio, entry in table.items()}
    # the reading the other way moves them the other way, and half the slope half as far
    warm, _ = ends(here_reading=23.5)
    assert bench.corrected(warm, other, table, rule()) == {ratio: e.dac_code + 3 for ratio, e in table.items()}
    assert bench.corrected(here, replace(other, temperature_reading=23.5), table, rule(0.5)) == {
        ratio: entry.dac_code - 3 for ratio, entry in table.items()}


def test_the_rule_without_a_reading_fails():
    here, other = ends()
    table = {12: model.calibrate(other, 12)}
    for first, second in ((replace(here, temperature_reading=None), other),
                          (here, replace(other, temperature_reading=None))):
        with pytest.raises(ValueError, match="no temperature reading"):
            bench.corrected(first, second, table, rule())


def test_the_preset_error_is_the_code_less_the_level():
    here, other = ends()
    errors = bench.rule_errors(here, other, rule())
    for ratio, (error, dithered) in errors.items():
        entry = model.calibrate(here, ratio)
        level = (model.lock_level(here, entry.band, ratio * 250e6) - here.dac_zero) / here.dac_lsb
        assert error == pytest.approx(entry.dac_code - level) and -1 < error <= 0
        assert dithered == pytest.approx(error)
    # a reading one code off moves every error by one code
    off = bench.rule_errors(replace(here, temperature_reading=18.5), other, rule())
    assert all(off[ratio][0] == pytest.approx(errors[ratio][0] + 1) for ratio in errors)
    # a reading on the edge of a code takes the dither's worst, one code away, where that is the larger
    here, other = ends(here_reading=17.9, offset=-0.2)
    edge = bench.rule_errors(here, other, rule())
    assert all(error == pytest.approx(-0.3) and dithered == pytest.approx(0.7) for error, dithered in edge.values())
    here, other = ends(here_reading=17.9, offset=0.2)
    edge = bench.rule_errors(here, other, rule())
    assert all(error == pytest.approx(-0.7) and dithered == pytest.approx(-0.7) for error, dithered in edge.values())


def test_the_rule_report_takes_the_worst_in_both_orders(capsys):
    here, other = ends()
    for errors, worst in (({6: (0.4, 0.4), 7: (-0.9, -1.2)}, 0.9), ({6: (-0.9, -1.2), 7: (0.4, 0.4)}, 0.9),
                          ({6: (1.3, 1.3), 7: (-0.9, -1.2)}, 1.3)):
        bench.report_rule(errors, other)
        assert ngspice.values(capsys.readouterr().out)["rule_preset_error_codes"] == pytest.approx(worst)
    with pytest.raises(ValueError):
        bench.report_rule({6: (0.4, 0.4), 7: None}, other)


def test_an_exact_rule_hops_as_the_same_table_does():
    here, other = ends()
    for ratio in model.RATIOS:
        mine, theirs = model.calibrate(here, ratio), model.calibrate(other, ratio)
        assert (theirs.band, theirs.pump_code, theirs.dac_code) == (mine.band, mine.pump_code, mine.dac_code + 3)
    found, _ = bench.hops(here, other, rule())
    table = {key[1:3]: value for key, value in found.items() if key[0] == "table from -40 C"}
    assert len(table) == 42
    assert all(value == found[("here",) + pair + (0.0,)] for pair, value in table.items())
    # a rule of the wrong sign presets six codes off and relocks far later
    wrong, _ = bench.hops(here, other, rule(-1.0))
    late = {key[1:3]: value for key, value in wrong.items() if key[0] == "table from -40 C"}
    assert all(late[pair] > table[pair] + 100e-9 for pair in table)


def test_a_rule_that_leaves_the_window_marks_every_pair_stale():
    here, other = ends(here_reading=50.5)
    found, _ = bench.hops(here, other, rule())
    assert sum(key[0] == "stale" for key in found) == 42
    assert not any(key[0].startswith("table from") for key in found)


def test_the_temperature_move_presets_the_rule_at_the_reading_it_reached():
    here, other = ends()
    seconds, error = bench.temperature_move(here, other, 12, 7, rule())
    entry = model.calibrate(here, 7)
    level = (model.lock_level(here, entry.band, 7 * 250e6) - here.dac_zero) / here.dac_lsb
    assert error == pytest.approx(entry.dac_code - level)
    same, _ = model.relock(here, entry, entry.dac_code, start=model.lock_level(here, 0, 3e9))
    assert seconds == pytest.approx(same, abs=8e-9)
    _, off = bench.temperature_move(here, other, 12, 7, rule(2.0))
    assert off == pytest.approx(error - 3)
    assert bench.temperature_move(ends(here_reading=50.5)[0], other, 12, 7, rule())[0] is None


# wakes

OWN, MOVED, LATCHED = (0.70, 0.70), (0.665, 0.735), (0.735, 0.665)
RELEASE = {OWN: bench.Woken(model.Release(), (), 0.0), MOVED: bench.Woken(model.Release(vctrl=1e-3, vc1=1e-3), (), 0.0)}


def test_a_written_wake_with_an_exact_rule_wakes_as_its_own_capture():
    here, other = ends()
    found = bench.wakes(here, other, RELEASE, rule())
    written = {key: value for key, value in found.items() if key[0] == "written after the table of -40 C"}
    assert len(written) == 2 * 7 and all(key[2] is None for key in written)
    for (_, supply, _, target), seconds in written.items():
        assert seconds == found[("same ratio", supply, target, target)]
        assert seconds == found[("same ratio after the table of -40 C", supply, target, target)]
    # a reading two codes off slows every written wake
    off = bench.wakes(replace(here, temperature_reading=19.5), other, RELEASE, rule())
    assert all(off[key] > value for key, value in written.items())


def test_the_cold_wake_after_idling_presets_the_rule():
    here, other = ends()
    results, code, error = bench.cold_wake(here, other, {**RELEASE, LATCHED: None}, rule())
    entry = model.calibrate(here, 12)
    assert code == entry.dac_code
    assert error == pytest.approx(entry.dac_code - (model.lock_level(here, 0, 3e9) - here.dac_zero) / LSB)
    scenario = "idle at N = 6 while cooling from -40 C, written in standby"
    assert results[(scenario, OWN, 6, 12)] == model.wake(here, entry, code, horizon=bench.HORIZON)[0]
    assert results[("latched", LATCHED, 6, 12)] > 1.5e-6
    with pytest.raises(ValueError):
        bench.cold_wake(here, replace(other, temperature_reading=None), RELEASE, rule())


def test_the_wake_report_names_a_written_target(capsys):
    here, other = ends()
    from test_model_bench import preset_run, short_runs, startup_run
    runs = short_runs({0.70: preset_run()}, startup_run())
    found = bench.releases(runs, [OWN])
    bench.report_wake(runs, found, bench.wakes(here, other, found, rule()))
    assert "written after the table of -40 C: worst" in capsys.readouterr().out


# the chain

class Runs:
    """model.relock and model.wake replaced by a record of their presets, each taking 100 ns plus 10 ns a code."""

    def __init__(self, monkeypatch):
        self.hops, self.wakes = [], []
        monkeypatch.setattr(model, "relock", self.relock)
        monkeypatch.setattr(model, "wake", self.wake)

    def relock(self, parameters, entry, code, start=None, **options):
        self.hops.append((parameters.temp, entry.ratio, code, start))
        return 100e-9 + code * 10e-9, []

    def wake(self, parameters, entry, code, release=model.Release(), **options):
        self.wakes.append((parameters.temp, entry.ratio, code, release))
        return 100e-9 + code * 10e-9, []


def test_the_chain_presets_every_entry_from_its_references(monkeypatch):
    runs = Runs(monkeypatch)
    here, other = ends()
    chain = bench.hop_chain(here, other, RELEASE, rule(), hops=300, seed=3)
    assert chain.counts["hops"] == 300 and chain.counts["moves"] > 10 and chain.counts["wakes"] > 10
    codes = {temp: {ratio: model.calibrate(p, ratio).dac_code for ratio in model.RATIOS}
             for temp, p in ((25.0, here), (-40.0, other))}
    levels = {(temp, ratio): model.lock_level(p, model.calibrate(p, ratio).band, ratio * 250e6)
              for temp, p in ((25.0, here), (-40.0, other)) for ratio in model.RATIOS}
    assert {temp for temp, _, _, _ in runs.hops} == {25.0, -40.0}
    for temp, ratio, code, start in runs.hops:
        assert code == codes[temp][ratio]
        assert any(start == pytest.approx(levels[(temp, source)]) for source in model.RATIOS if source != ratio)
    # wakes only at this end, each at its own code
    assert runs.wakes and all(temp == 25.0 and code == codes[25.0][ratio] for temp, ratio, code, _ in runs.wakes)
    # each pair at each end with its code relocks once, the rest from the cache
    assert len(runs.hops) == chain.counts["relocks"] <= 2 * 42
    worst = max(value for key, value in chain.hops.items() if key[0] == 25.0)
    assert worst == pytest.approx(100e-9 + max(codes[25.0].values()) * 10e-9)
    assert abs(chain.error[0]) < 1


def test_the_chain_is_reproducible_from_its_seed(monkeypatch):
    Runs(monkeypatch)
    here, other = ends(here_reading=17.95)
    first, again = (bench.hop_chain(here, other, RELEASE, rule(), hops=200, seed=5) for _ in range(2))
    assert (first.hops, first.wakes, first.error, first.counts) == (again.hops, again.wakes, again.error,
                                                                     again.counts)
    other_seed = bench.hop_chain(here, other, RELEASE, rule(), hops=200, seed=6)
    assert (other_seed.counts, other_seed.hops) != (first.counts, first.hops)


def test_the_chain_follows_the_dither_across_a_code(monkeypatch):
    runs = Runs(monkeypatch)
    # 17.95 reads 17 or 18 with the dither, so the held reading and every code here take both
    here, other = ends(here_reading=17.95)
    bench.hop_chain(here, other, RELEASE, rule(), hops=400, seed=2)
    codes = {ratio: model.calibrate(here, ratio).dac_code for ratio in model.RATIOS}
    moved = {code - codes[ratio] for temp, ratio, code, _ in runs.hops if temp == 25.0}
    assert moved == {0, 1}
    assert {code - model.calibrate(other, ratio).dac_code for temp, ratio, code, _ in runs.hops
            if temp == -40.0} == {0}


def test_the_chain_refuses_stale_entries_and_wakes_latched_at_the_horizon(monkeypatch):
    runs = Runs(monkeypatch)
    here, other = ends(here_reading=50.5)
    chain = bench.hop_chain(here, other, {OWN: None}, rule(), hops=100, seed=1)
    assert chain.counts["stale"] > 0 and all(temp == -40.0 for temp, _, _, _ in runs.hops)
    # a wake presets the running entry's corrected code too, so every entry here is refused
    assert not chain.wakes
    here, other = ends()
    latched = list(bench.hop_chain(here, other, {OWN: None}, rule(), hops=100, seed=1).wakes.values())
    assert latched and all(value == pytest.approx(bench.latched_wake(here)) for value in latched)


def test_the_chain_without_release_states_has_no_standby(monkeypatch):
    runs = Runs(monkeypatch)
    here, other = ends()
    chain = bench.hop_chain(here, other, None, rule(), hops=100, seed=1)
    assert chain.counts["wakes"] == 0 and not runs.wakes and not chain.wakes


def test_a_chain_without_a_reading_fails():
    here, other = ends()
    with pytest.raises(ValueError, match="no temperature reading"):
        bench.hop_chain(here, replace(other, temperature_reading=None), RELEASE, rule(), hops=10)


def test_the_chain_runs_the_model_and_an_exact_rule_hops_as_the_same_table(monkeypatch):
    here, other = ends()
    chain = bench.hop_chain(here, other, None, rule(), hops=40, seed=4)
    entries = {ratio: model.calibrate(here, ratio) for ratio in model.RATIOS}
    for (temp, source, target), seconds in chain.hops.items():
        if temp == 25.0:
            start = model.lock_level(here, entries[source].band, source * 250e6)
            assert seconds == model.relock(here, entries[target], entries[target].dac_code, start=start)[0]


def test_the_chain_report_holds_this_end_in_both_orders(capsys):
    here, other = ends()
    counts = dict(hops=2, wakes=1, moves=1, stale=0, events=4, relocks=2, woken=1)
    for hops, held in (({(25.0, 6, 7): 300e-9, (-40.0, 7, 6): 400e-9}, 300.0),
                       ({(25.0, 6, 7): 400e-9, (-40.0, 7, 6): 300e-9}, 400.0)):
        chain = bench.Chain(hops=hops, wakes={("same ratio in the chain", OWN, 7, 7): 250e-9,
                                              ("written in standby in the chain", MOVED, 7, 9): 280e-9},
                            error=(-0.9, 3, 7, 25.0), counts=counts)
        bench.report_chain(chain, here, other)
        figures = ngspice.values(capsys.readouterr().out)
        assert figures["chain_hop_relock_ns"] == held and figures["chain_wake_relock_ns"] == 280.0
        assert figures["chain_preset_error_codes"] == pytest.approx(0.9)


def test_the_latency_is_read_at_each_call(monkeypatch):
    here = parameters(release_delay=0.0)
    entry = model.calibrate(here, 12)
    hop, wake = model.relock(here, entry, entry.dac_code)[0], model.wake(here, entry, entry.dac_code)[0]
    latency = model.REQUEST_CYCLES
    monkeypatch.setattr(model, "REQUEST_CYCLES", model.REQUEST_CYCLES + 5)
    monkeypatch.setattr(model, "WAKE_REQUEST_CYCLES", model.WAKE_REQUEST_CYCLES + 2)
    assert model.relock(here, entry, entry.dac_code)[0] == pytest.approx(hop + 20e-9)
    assert model.wake(here, entry, entry.dac_code)[0] == pytest.approx(wake + 8e-9)
    assert np.isclose(model.relock(here, entry, entry.dac_code, latency=0)[0], hop - latency * 4e-9)


# the bench from parameter files

CASES = driftrule.ROOT / "tests" / "cases" / "model"


def saved(tmp_path, here, other):
    here.to_json(tmp_path / "here.json")
    other.to_json(tmp_path / "other.json")
    return ["--from", str(tmp_path / "here.json"), "--other", str(tmp_path / "other.json")]


@pytest.fixture
def small_box(monkeypatch):
    monkeypatch.setattr(bench, "BOX", (1.0,))
    monkeypatch.setattr(bench, "GAIN_ERROR", (1.0,))


def test_the_bench_holds_the_chain_and_prints_the_rule(tmp_path, monkeypatch, capsys, small_box):
    Runs(monkeypatch)
    monkeypatch.setattr(driftrule, "load", rule)
    here, other = ends(here_reading=18.5)
    assert bench.main(saved(tmp_path, here, other)) == 0
    printed = capsys.readouterr().out
    figures = ngspice.values(printed)
    # the readings one code apart put every corrected code one code above this end's
    assert figures["rule_preset_error_codes"] == pytest.approx(0.5)
    assert "# hop chain at 25 C: worst" in printed and figures["chain_stale"] == 0
    assert figures["hop_relock_ns"] >= figures["chain_hop_relock_ns"] > 0
    assert "wake_relock_ns" not in figures and "the chain has no standby entries" in printed


def test_the_bench_from_files_without_a_reading_fails(tmp_path, small_box):
    here, other = ends()
    for first, second in ((here, replace(other, temperature_reading=None)),
                          (replace(here, temperature_reading=None), other)):
        with pytest.raises(ValueError, match="no temperature reading"):
            bench.main(saved(tmp_path, first, second))


def test_a_garbled_or_missing_rule_table_fails_the_bench(tmp_path, monkeypatch, small_box):
    load = driftrule.load
    here, other = ends()
    arguments = saved(tmp_path, here, other)
    monkeypatch.setattr(driftrule, "load", lambda: load(CASES / "drift_rule_garbled.csv"))
    with pytest.raises(ValueError, match="drift_rule_garbled"):
        bench.main(arguments)
    monkeypatch.setattr(driftrule, "load", lambda: load(tmp_path / "none.csv"))
    with pytest.raises(FileNotFoundError):
        bench.main(arguments)
