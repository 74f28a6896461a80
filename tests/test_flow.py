import pytest

from benches.flow import (FlowError, clock_gates, group_slacks, printed, route_violations, section,
                          synthesis_figures, total_power, worst_slack)
from coctile.corners import ROOT

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_worst_slack_of_each_section():
    text = read("flow_timing.txt")
    assert worst_slack(section(text, "setup"), "setup") == 379.84
    # a violated hold reads negative
    assert worst_slack(section(text, "hold"), "hold") == -13.55


def test_worst_slack_in_either_order_of_the_groups():
    for name in ("flow_timing.txt", "flow_timing_swapped.txt"):
        text = read(name)
        assert worst_slack(section(text, "setup"), "setup") == 379.84
        assert worst_slack(section(text, "hold"), "hold") == -13.55


def test_missing_section_fails():
    text = read("flow_timing_no_hold.txt")
    assert worst_slack(section(text, "setup"), "setup") == 379.84
    with pytest.raises(FlowError, match="no hold section"):
        section(text, "hold")


def test_garbled_row_fails():
    text = read("flow_timing_garbled.txt")
    with pytest.raises(FlowError, match="unparsed line"):
        worst_slack(section(text, "hold"), "hold")


def test_section_without_paths_fails():
    with pytest.raises(FlowError, match="unparsed line"):
        worst_slack(section(read("flow_timing_no_paths.txt"), "hold"), "hold")
    with pytest.raises(FlowError, match="no endpoint"):
        worst_slack("\nmin_delay/hold group ref_clock\n\n", "hold")


def test_route_violations_are_the_last_count():
    assert route_violations(read("flow_route.log")) == 0
    assert route_violations(read("flow_route_violations.log")) == 3


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="no final violation count"):
        route_violations(read("flow_route_unfinished.log"))
    with pytest.raises(FlowError):
        route_violations("")


def test_flow_variables_are_read():
    text = "SLOW_LIB_FILES: /kit/a_SS.lib /kit/b_SS.lib\nRCX_RULES: /kit/rules\nFAST_LIB_FILES: \n"
    assert printed("SLOW_LIB_FILES", text) == ["/kit/a_SS.lib", "/kit/b_SS.lib"]
    assert printed("RCX_RULES", text) == ["/kit/rules"]
    with pytest.raises(FlowError):
        printed("FAST_LIB_FILES", text)
    with pytest.raises(FlowError):
        printed("TYP_LIB_FILES", text)


def test_standby_power_is_the_total_line():
    text = (CASES / "flow_power.txt").read_text()
    assert total_power(section(text, "power")) == pytest.approx(113.176e-6, rel=1e-6)
    # a total twice its parts does not add up
    doubled = text.replace("0.000113176 100.0%", "0.000226352 100.0%")
    with pytest.raises(FlowError):
        total_power(section(doubled, "power"))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Total               ", "Sum                 "),
    lambda text: text.replace("0.000074600 0.000038300 0.000000276", "0.0000746OO 0.000038300 0.000000276"),
    lambda text: text.replace("end power", ""),
])
def test_garbled_power_fails(change):
    text = change((CASES / "flow_power.txt").read_text())
    with pytest.raises(FlowError):
        total_power(section(text, "power"))


def test_register_slack_of_each_clock():
    for name in ("flow_register_setup.txt", "flow_register_setup_swapped.txt"):
        slacks = group_slacks(section(read(name), "register_setup"), "register_setup")
        assert slacks == {"ref_clock": 975.70, "divided_clock": -494.21}
        assert min(slacks, key=slacks.get) == "divided_clock"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("-494.21 (VIOLATED)", "-494.2l (VIOLATED)"), "unparsed line"),
    (lambda text: text.replace("counter.binary[7]$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R)  -33.24  460.97 -494.21 "
                               "(VIOLATED)", "No paths found."), "unparsed line"),
    (lambda text: text.replace("counter.binary[7]$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R)  -33.24  460.97 -494.21 "
                               "(VIOLATED)", ""), "no endpoint in group divided_clock"),
    (lambda text: text.replace("max_delay/setup group ref_clock\n", "no register data pins on ref_clock\n"),
     "unparsed line"),
    (lambda text: text.replace("max_delay/setup group ref_clock\n", ""), "before any group"),
])
def test_garbled_register_slack_fails(change, message):
    text = change(read("flow_register_setup.txt"))
    with pytest.raises(FlowError, match=message):
        group_slacks(section(text, "register_setup"), "register_setup")


def test_missing_register_section_fails():
    with pytest.raises(FlowError, match="no register_setup section"):
        section(read("flow_register_setup.txt").replace("end register_setup", ""), "register_setup")


def test_synthesis_figures():
    figures = synthesis_figures(read("flow_synth_stat.txt"))
    assert figures == {"cells": 5247, "flip_flops": 631, "area_um2": 676.70154}


def test_clock_gate_is_no_flip_flop():
    gate = "      858   37.529   INVx1_ASAP7_75t_R\n        1    0.262   ICGx1_ASAP7_75t_R\n"
    text = read("flow_synth_stat.txt").replace("      858   37.529   INVx1_ASAP7_75t_R\n", gate)
    text = text.replace("5247  676.702 cells", "5248  676.964 cells").replace("676.701540", "676.963980")
    assert synthesis_figures(text) == {"cells": 5248, "flip_flops": 631, "area_um2": 676.96398}


def test_garbled_synthesis_report_fails():
    with pytest.raises(FlowError, match="unparsed line"):
        synthesis_figures(read("flow_synth_stat_garbled.txt"))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("5247  676.702 cells", "5248  676.702 cells"), "do not add up"),
    (lambda text: text.replace("   Chip area for module '\\coctile_logic': 676.701540\n", ""), "no cell count"),
    (lambda text: text.replace("      266    23.27   AND2x2_ASAP7_75t_R", "      266    23.27   $_AND_"),
     "unparsed line"),
    (lambda text: text.replace("=== coctile_logic ===", "=== sequencer ===\n\n=== coctile_logic ==="), "modules"),
    (lambda text: "", "modules"),
])
def test_changed_synthesis_report_fails(change, message):
    with pytest.raises(FlowError, match=message):
        synthesis_figures(change(read("flow_synth_stat.txt")))


def test_clock_gates_are_stated_once():
    assert clock_gates("[INFO] read\nclock_gates 0\nsection power\n") == 0
    assert clock_gates("clock_gates 3\n") == 3
    for text in ("", "clock_gates 3\nclock_gates 3\n", "clock_gates three\n"):
        with pytest.raises(FlowError):
            clock_gates(text)
