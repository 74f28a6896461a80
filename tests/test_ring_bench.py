import re

import pytest

from benches import ring
from coctile.corners import corner


@pytest.fixture
def sweep(monkeypatch):
    """A sweep whose runs are recorded instead of simulated: band 5 stops at the longest step, once."""
    calls = []

    def fake_run(point, band, level, guess, spread, start_guess=(), longest=ring.LONGEST_STEP):
        calls.append((band, level, longest))
        stopped = band == 5 and longest == ring.LONGEST_STEP
        used = ring.RETRY_STEP if stopped else longest
        return {"f_hz": ring.typical(band, level), "repeated": int(stopped), "longest": used}

    monkeypatch.setattr(ring, "run", fake_run)
    monkeypatch.setattr(ring, "starting_guess", lambda *arguments: [])
    found = ring.Sweep(corner("ff", -40))
    found.calls = calls
    return found


def test_a_band_that_stopped_runs_its_other_levels_at_the_retry_step(sweep):
    sweep.run([4, 5, 6], ring.LEVELS)
    steps = {(band, level): longest for band, level, longest in sweep.calls}
    first = max(ring.LEVELS)
    assert steps[5, first] == ring.LONGEST_STEP
    assert all(steps[5, level] == ring.RETRY_STEP for level in ring.LEVELS if level != first)
    assert all(steps[band, level] == ring.LONGEST_STEP for band in (4, 6) for level in ring.LEVELS)
    assert sweep.repeats == 1 and sweep.at_retry_step == len(ring.LEVELS)


def test_a_run_holds_the_measured_crossings_of_any_clock_within_its_spread():
    point = corner("tt", -40)
    for guess in (0.5e9, 2.0e9, 5.0e9):
        for spread in (ring.SPREAD, ring.FIRST_SPREAD):
            text, start = ring.deck(point, 3, 0.39, guess, spread)
            stop = float(re.search(r"(?m)^\.param .*\btstop=(\S+)", text)[1])
            for period in (0.999 / (guess * spread), 1 / guess, 0.999 * spread / guess):
                # the kicked ring's first upward crossing comes 25 ps in, then one each way every half period
                crossings = [25e-12 + half * period / 2 for half in range(200)]
                inside = [time for time in crossings if start <= time <= stop]
                assert len(inside) >= ring.CROSSINGS
            # no longer than the settling time and the crossings of the slowest clock need
            assert stop <= ring.SETTLE_TIME * spread ** 2 + 2.5 * spread / guess + ring.FIRST_EDGE
            assert start >= ring.SETTLE_TIME - 0.25 / guess


def test_the_stop_time_is_read_from_the_log():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 1.21311e-10, timestep = 4.84778e-24: trouble with node "band0"'
    assert ring.stop_time(log) == pytest.approx(1.21311e-10)
    assert ring.stop_time("Error: no such vector v(outp)") is None
    assert ring.stop_time("timestep too small; time = garbled") is None


@pytest.mark.parametrize("stopped, powerup, longest", [
    (1.21e-10, ring.SLOW_POWERUP, ring.LONGEST_STEP),
    (0.9e-9, ring.POWERUP, ring.RETRY_STEP),
])
def test_a_stop_is_repeated_with_the_slower_power_up_only_inside_it(monkeypatch, tmp_path, stopped, powerup, longest):
    decks = []

    def fake_deck(point, band, level, guess, spread, start_guess=(), prepare=False, longest=ring.LONGEST_STEP,
                  powerup=ring.POWERUP):
        decks.append((powerup, longest))
        return "deck", 1e-9

    def fake_run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) == 1:
            (folder / "ring.log").write_text(f"Timestep too small; time = {stopped:.5e}, timestep = 1e-24")
            raise ring.ngspice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(ring, "deck", fake_deck)
    monkeypatch.setattr(ring.ngspice, "run", fake_run)
    monkeypatch.setattr(ring, "folder_of", lambda point, name: tmp_path / name)
    monkeypatch.setattr(ring, "read", lambda point, folder, start: {"f_hz": 2e9, "settled": True,
                                                                   "steps_per_cycle": ring.STEPS_PER_CYCLE})
    found = ring.run(corner("ff", -40), 1, 0.46, 2e9, ring.SPREAD)
    assert decks == [(ring.POWERUP, ring.LONGEST_STEP), (powerup, longest)]
    assert found["repeated"] == 1 and found["longest"] == longest


def test_a_second_stop_fails(monkeypatch, tmp_path):
    def fake_run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ring.log").write_text("Timestep too small; time = 1.2e-10, timestep = 1e-24")
        raise ring.ngspice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(ring, "deck", lambda *arguments, **options: ("deck", 1e-9))
    monkeypatch.setattr(ring.ngspice, "run", fake_run)
    monkeypatch.setattr(ring, "folder_of", lambda point, name: tmp_path / name)
    with pytest.raises(ring.ngspice.SimulationError):
        ring.run(corner("ff", -40), 1, 0.46, 2e9, ring.SPREAD)
