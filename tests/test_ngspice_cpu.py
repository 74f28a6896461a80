import os
import stat
import sys
import threading
from concurrent.futures import ProcessPoolExecutor

import pytest
from dataclasses import replace

from benches import model
from coctile import ngspice
from coctile.corners import corners

# a child that burns the CPU seconds of its argument and says so
BURN = "import sys, time\nstart = time.process_time()\nwhile time.process_time() - start < float(sys.argv[1]):\n    pass\nprint('burnt')"


def burn(seconds, name="burn"):
    return ngspice.execute([sys.executable, "-c", BURN, str(seconds)], name)


def shim(folder, body):
    """An ngspice on PATH that runs the given shell lines in place of the simulator."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def test_known_burn_reads_its_own_cpu():
    code, output, seconds = burn(0.6)
    assert code == 0 and output.strip() == "burnt"
    # python's start adds a little; half or twice the burn is far outside
    assert 0.58 < seconds < 0.9


def test_exit_code_and_output_of_a_failing_command():
    code, output, seconds = ngspice.execute([sys.executable, "-c", "import sys; print('gone'); sys.exit(3)"], "fail")
    assert code == 3 and "gone" in output and seconds >= 0


@pytest.mark.parametrize("long_first", [True, False])
def test_a_run_ending_in_another_thread_is_not_counted(long_first):
    found = {}

    def one(label, seconds):
        found[label] = burn(seconds, label)[2]

    long, short = threading.Thread(target=one, args=("long", 1.2)), threading.Thread(target=one, args=("short", 0.4))
    order = (long, short) if long_first else (short, long)
    for thread in order:
        thread.start()
    for thread in order:
        thread.join()
    # the children's usage of the whole process across the long run would read 1.6 s or more
    assert 1.18 < found["long"] < 1.5
    assert 0.38 < found["short"] < 0.7


def test_ledger_holds_every_run_of_every_thread():
    mark = ngspice.LEDGER.mark()
    threads = [threading.Thread(target=burn, args=(0.1 * (k + 1), f"run{k}")) for k in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    entries = ngspice.LEDGER.since(mark)
    assert sorted(name for name, _ in entries) == ["run0", "run1", "run2", "run3"]
    assert 0.95 < ngspice.spent(mark) < 1.6
    assert ngspice.spent(mark) == pytest.approx(sum(seconds for _, seconds in entries))


def test_ledger_add_is_safe_across_threads():
    ledger = ngspice.Ledger()
    threads = [threading.Thread(target=lambda: [ledger.add("x", 0.5) for _ in range(1000)]) for _ in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert ledger.mark() == 8000 and ledger.total() == 4000.0
    assert ledger.total(7999) == 0.5


def test_own_cpu_counts_this_process_alone():
    before = ngspice.own_cpu()
    burn(0.5)
    assert ngspice.own_cpu() - before < 0.2


def test_timed_run_returns_the_log_and_its_cpu(tmp_path, monkeypatch):
    burner = tmp_path / "burn.py"
    burner.write_text(BURN)
    folder = shim(tmp_path / "bin", f"{sys.executable} {burner} 0.5 >/dev/null\necho {ngspice.DONE}")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    mark = ngspice.LEDGER.mark()
    log, seconds = ngspice.timed_run("title\n.end\n", tmp_path / "run", "deck")
    assert ngspice.DONE in log and 0.48 < seconds < 0.8
    assert ngspice.LEDGER.since(mark) == [(str(tmp_path / "run" / "deck.sp"), seconds)]
    assert ngspice.run("title\n.end\n", tmp_path / "run", "again") == log


def test_failed_ngspice_raises_and_its_cpu_is_kept(tmp_path, monkeypatch):
    burner = tmp_path / "burn.py"
    burner.write_text(BURN)
    folder = shim(tmp_path / "bin", f"{sys.executable} {burner} 0.3 >/dev/null\necho failed\nexit 1")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    mark = ngspice.LEDGER.mark()
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.run("title\n.end\n", tmp_path / "run", "deck")
    (_, seconds), = ngspice.LEDGER.since(mark)
    assert 0.28 < seconds < 0.6


def test_ngspice_stopping_early_raises(tmp_path, monkeypatch):
    folder = shim(tmp_path / "bin", "echo 'doAnalyses: TRAN:  Timestep too small'")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.run("title\n.end\n", tmp_path / "run", "deck")
    folder = shim(tmp_path / "other", "echo half a run")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ngspice.SimulationError, match="before the end"):
        ngspice.run("title\n.end\n", tmp_path / "run", "deck")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FileNotFoundError):
        ngspice.run("title\n.end\n", tmp_path / "run", "deck")


def child_work(point):
    """In place of the noise runs: 0.3 s of Python and a 0.5 s child."""
    import time
    start = time.process_time()
    while time.process_time() - start < 0.3:
        pass
    burn(0.5, "child run")
    return {"cpu_s": 0.5}


def test_child_process_runs_come_back_to_the_parent(monkeypatch):
    from benches import noise
    monkeypatch.setattr(noise, "measure", child_work)
    mark = ngspice.LEDGER.mark()
    with ProcessPoolExecutor(max_workers=1) as pool:
        results, runs, own = pool.submit(model.measure_noise, None).result()
    assert results == {"cpu_s": 0.5}
    (name, seconds), = runs
    assert name == "child run" and 0.48 < seconds < 0.8
    assert 0.28 < own < 0.5
    # the parent's ledger gets them only from the bench, which adds them
    assert ngspice.LEDGER.since(mark) == []


def test_a_thread_counts_its_own_runs_alone():
    found = {}

    def one(label, seconds):
        before = ngspice.spent_here()
        burn(seconds, label)
        found[label] = ngspice.spent_here() - before

    threads = [threading.Thread(target=one, args=("long", 0.8)), threading.Thread(target=one, args=("short", 0.3))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert 0.78 < found["long"] < 1.1 and 0.28 < found["short"] < 0.55


def test_a_kept_slot_serves_every_run_of_its_thread_and_holds_off_the_others():
    order = []

    def keeper(started):
        with ngspice.SLOTS.kept():
            started.set()
            # a run inside kept() takes no second slot, which would never come with a limit of one
            for _ in range(2):
                burn(0.2, "kept")
                order.append("kept")

    def other():
        burn(0.05, "other")
        order.append("other")

    with ngspice.side_by_side(1):
        started = threading.Event()
        keeping = threading.Thread(target=keeper, args=(started,))
        keeping.start()
        assert started.wait(5)
        waiting = threading.Thread(target=other)
        waiting.start()
        keeping.join(10)
        waiting.join(10)
        assert not keeping.is_alive() and not waiting.is_alive()
    # per run, the other would come between the kept runs; with no limit, before them
    assert order == ["kept", "kept", "other"]


def test_a_limit_is_never_set_twice_and_goes_with_an_error():
    with pytest.raises(ValueError):
        with ngspice.side_by_side(2):
            with pytest.raises(RuntimeError):
                with ngspice.side_by_side(2):
                    pass
            raise ValueError("inside")
    assert ngspice.SLOTS.free is None


def test_parameters_take_their_one_param_line_in_the_given_form():
    from coctile.ngspice import SimulationError, with_parameters
    deck = "* title\n.param level=0.3 code=1\n.param step=1e-12\nR1 a b 1k\n"
    text = with_parameters(deck, {"level": 0.123456789, "step": 4e-12}, "deck", ".6g")
    assert ".param level=0.123457 code=1\n" in text and ".param step=4e-12\n" in text
    assert ".param level=0.45 code=1" in with_parameters(deck, {"level": "0.45"}, "deck")
    for values in ({"missing": 1}, {"evel": 1}):
        with pytest.raises(SimulationError):
            with_parameters(deck, values, "deck")
    with pytest.raises(SimulationError):
        with_parameters(deck + ".param level=0.5\n", {"level": 1}, "deck")


def test_the_sign_off_header_takes_the_point_s_supply_and_one_without_a_supply_line_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=0.665\n.param cwire=1.5e-16\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    point = replace(corners()["ss"], vdd=0.735, temp=-40.0)
    text = ngspice.header(point)
    assert ".param vdd=0.735" in text and "0.665" not in text and ".temp -40.0" in text
    header.write_text(".temp 125\n.param cwire=1.5e-16\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.header(point)
