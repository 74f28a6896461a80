import numpy as np
import pytest

from coctile import ngspice

DECK = """pause test
V1 in 0 pulse(0 1 0 10p 10p 0.5n 1n)
R1 in out 1k
C1 out 0 100f
.tran 1p 10n 0 5p
.control
stop when time > 4n
run
wrdata part.txt v(out)
echo coctile_run_paused
.endc
.end
"""
ENDING = ["wrdata whole.txt v(out)", "echo coctile_run_complete"]


def end_time(path):
    return float(np.loadtxt(path, ndmin=2)[-1, 0])


def test_a_run_that_is_judged_done_ends_at_its_pause(tmp_path):
    log, more = ngspice.run_paused(DECK, tmp_path, "rc", lambda: False, ENDING)
    assert not more
    assert end_time(tmp_path / "part.txt") == pytest.approx(4e-9, abs=5e-12)
    assert not (tmp_path / "whole.txt").exists()


def test_a_run_that_goes_on_reaches_its_end_once(tmp_path):
    log, more = ngspice.run_paused(DECK, tmp_path, "rc", lambda: True, ENDING)
    assert more
    assert end_time(tmp_path / "whole.txt") == pytest.approx(10e-9, abs=1e-15)
    time, out = np.loadtxt(tmp_path / "whole.txt", ndmin=2).T
    assert np.all(np.diff(time) > 0)
    # across the pause the pulse train goes on: near the top of the pulse from 4 ns, near zero 0.45 ns after it
    assert np.interp(4.45e-9, time, out) > 0.95
    assert np.interp(4.95e-9, time, out) < 0.05


def test_a_deck_without_its_pause_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="pause"):
        ngspice.run_paused(DECK.replace("echo coctile_run_paused\n", ""), tmp_path, "rc", lambda: True, ENDING)


def test_an_ending_that_does_not_finish_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="end of the run"):
        ngspice.run_paused(DECK, tmp_path, "rc", lambda: True, ENDING[:1])


def test_an_error_before_the_pause_fails_without_judging(tmp_path):
    judged = []
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_paused(DECK.replace("R1 in out 1k", "R1 in out {nothing}"), tmp_path, "rc",
                           lambda: judged.append(1), ENDING)
    assert not judged
