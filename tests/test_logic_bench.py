import pytest

from benches.logic import lint_findings, names, reset_findings, rule_check_summary, rule_checks
from coctile.corners import ROOT
from tests.logic.runner import outcome

CASES = ROOT / "tests" / "cases" / "logic"


def test_results_count_failed_skipped_and_missing_tests():
    failures, messages = outcome(CASES / "results-mixed.xml", ["passes", "fails", "skipped", "missing"])
    assert failures == 3
    assert any("no lock within 600 cycles" in line for line in messages)
    assert any(line.startswith("missing") for line in messages)
    assert outcome(CASES / "results-mixed.xml", ["passes"]) == (0, [])


def test_missing_or_garbled_results_fail_every_test(tmp_path):
    assert outcome(tmp_path / "none.xml", ["a", "b"])[0] == 2
    garbled = tmp_path / "garbled.xml"
    garbled.write_text((CASES / "results-mixed.xml").read_text()[:150])
    assert outcome(garbled, ["a", "b", "c"])[0] == 3


def test_lint_counts_every_warning():
    text = ("%Warning-UNUSEDSIGNAL: sequencer.sv:119:18: Signal is not used: 'started'\n"
            "   119 |     logic started;\n"
            "%Warning-WIDTHEXPAND: sar.sv:3:1: Operator ADD expects 7 bits\n"
            "%Error: Exiting due to 2 warning(s)\n")
    assert len(lint_findings(text, 1)) == 2
    assert lint_findings("- V e r i l a t i o n   R e p o r t\n", 0) == []
    # a crash with nothing parsed is still a failure
    assert len(lint_findings("Segmentation fault", 139)) == 1


def test_reset_result_is_read_once():
    assert reset_findings("checked = 1542\nreset failures = 0\n", 0) == []
    assert len(reset_findings("unknown output at 4000 ps: 0x1\nreset failures = 7\n", 0)) == 1
    assert len(reset_findings("checked = 10\n", 0)) == 1
    assert len(reset_findings("reset failures = 0\nreset failures = 0\n", 0)) == 1
    assert len(reset_findings("reset failures = 0\n", 1)) == 1


def test_every_case_of_the_bench_is_found():
    found = names("tests.logic.cases")
    assert {"calibration_tt", "calibration_ss", "calibration_ff", "unreachable_ratio", "dead_ring", "every_hop",
            "drift_while_locked", "loss_of_lock", "feedback_edge_sweep", "watchdog", "ratio_written_in_standby",
            "registers"} <= set(found)
    assert names("tests.logic.arithmetic_cases") == ["rule_matches_the_model", "drift_rule_matches_the_reference"]


def test_rule_checks_take_the_worst_of_the_followed_captures(tmp_path):
    lines = ["12.0ns INFO cocotb.regression running", "rule check: N = 12 band 1 captured 35 predicted 36 error -1",
             "rule check: N = 8 band 3 captured 30 predicted 27 error +3 (reading behind)",
             "rule check: N = 9 band 2 captured 28 predicted 26 error +2",
             "rule check: N = 7 band 4 captured 20 predicted 30 error -10 (off the levels)",
             "rule check: N = 12 band 1 captured 35 predicted 20 error +15 (off its level)"]
    assert rule_checks("\n".join(lines)) == ([-1, 2], 3)
    log = tmp_path / "test.log"
    # the worst in magnitude, whichever order, and with its sign
    for order in (lines, lines[::-1]):
        log.write_text("\n".join(order))
        assert rule_check_summary(log) == (2, 2, 3)
    log.write_text("rule check: N = 6 band 5 captured 29 predicted 31 error -2\n"
                   "rule check: N = 7 band 4 captured 31 predicted 30 error +1\n")
    assert rule_check_summary(log) == (-2, 2, 0)


def test_rule_checks_fail_when_missing_or_garbled(tmp_path):
    log = tmp_path / "test.log"
    with pytest.raises(ValueError):
        rule_check_summary(log)
    log.write_text("rule check: N = 12 band 1 captured 35 predicted 36 error -1 (reading behind)\n")
    with pytest.raises(ValueError):
        rule_check_summary(log)
    with pytest.raises(ValueError):
        rule_checks("rule check: N = 12 band 1 captured 35 predicted\n")
    # an error that is not the capture less the prediction, as a swapped sign would print it
    with pytest.raises(ValueError):
        rule_checks("rule check: N = 12 band 1 captured 35 predicted 36 error +1\n")


def episode(target=(8, 3, 30, 8), held=35, request_cycles=1, standby_rows=6):
    """Rows of a standby entry from lock at N = 12 and a wake at target (ratio, band, dac, icp) as the sequencer
    drives them, with the running entry's code at held."""
    names = ("pfd_rst", "div_rst", "preset", "presetc1", "cp_en", "dac_en", "reg_en", "ring_en", "cmp_clk", "sense")

    def row(levels, state, codes=(12, 1, held, 9), running=held):
        found = dict(zip(names, levels))
        found.update(zip(("ratio", "band", "dac", "icp"), codes), running=running, state=state)
        return found

    locked = (0, 0, 0, 0, 1, 1, 1, 1, 0, 0)
    rows = [row(locked, 5), row(locked, 7)]
    rows += [row((1, 0, 0, 0, 1, 1, 1, 1, 0, 0), 7), row((1, 1, 0, 0, 1, 1, 1, 1, 0, 0), 7)]
    rows += [row((1, 1, 0, 0, 1, 1, 0, 0, 0, 0), 7) for _ in range(standby_rows)]
    rows[-1]["state"] = 3
    waking = (1, 1, 1, 0, 1, 1, 1, 1, 0, 0)
    rows += [row(waking, 3) for _ in range(request_cycles - 1)]
    rows += [row(waking, 3, target) for _ in range(17)]
    rows[-1]["state"] = 4
    rows += [row(locked, 4, target) for _ in range(3)]
    return rows


def test_entry_and_wake_reads_the_sequence():
    from tests.logic.cases import entry_and_wake, wake_latencies

    figures, misses = entry_and_wake(episode(), (8, 3, 30, 8))
    assert misses == []
    assert figures == {"entry": 2, "wake": 10, "load": 10, "release": 27}
    assert wake_latencies(figures, 19) == {"wake_cycles": 2, "load_cycles": 2, "release_cycles": 19}
    # a request that waits for its target's walk loads it later under the preset, and the release follows the load
    figures, misses = entry_and_wake(episode(request_cycles=4), (8, 3, 30, 8))
    assert misses == [] and figures["load"] - figures["wake"] == 3 and figures["release"] - figures["load"] == 17


def test_entry_and_wake_catches_a_wrong_sequence():
    from tests.logic.cases import entry_and_wake

    target = (8, 3, 30, 8)

    def broken(change):
        rows = episode()
        change(rows)
        return entry_and_wake(rows, target)[1]

    def divider_first(rows):
        rows[2]["pfd_rst"], rows[2]["div_rst"] = 0, 1

    def early_ring(rows):
        rows[3]["reg_en"], rows[3]["ring_en"] = 0, 0

    def pump_off(rows):
        rows[6]["cp_en"] = 0

    def held_filter(rows):
        for row in rows[2:10]:
            row["preset"] = 1

    def early_preset(rows):
        rows[9]["preset"] = 1

    def late_preset(rows):
        rows[10]["preset"] = 0

    def preset_drop(rows):
        rows[15]["preset"] = 0

    def late_divider(rows):
        rows[27]["div_rst"] = 1

    def stale_code(rows):
        for row in rows[5:10]:
            row["running"] = 37

    def short_wake(rows):
        del rows[20]

    def status_off(rows):
        rows[6]["state"] = 0

    def wrong_target(rows):
        for row in rows[10:]:
            row["dac"] = 31

    for change in (divider_first, early_ring, pump_off, held_filter, early_preset, late_preset, preset_drop,
                   late_divider, stale_code, short_wake, status_off, wrong_target):
        assert broken(change), change.__name__
    # no standby entry, or none that ends in a release
    assert entry_and_wake(episode()[:2], target)[1]
    assert entry_and_wake(episode()[:12], target)[1]
