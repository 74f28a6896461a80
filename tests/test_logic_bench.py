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
